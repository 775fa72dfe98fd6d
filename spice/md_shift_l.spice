* md_shift_l level shifter, parks low

.subckt md_shift_l vddd vsh vss in park_n s sb units=69

* input inverter, drives the leg of q
* Weak pull-down, so that the falling edge at the leg's gate is slow and couples
* less charge into a latch node that sits at vss.
xi1p dq in vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xi1n dq in vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* buffer for the leg of p
* Two stages against the single inverter above. The first stage is small and the
* second as large as that inverter, so that both legs switch at the same time.
xi2p d2 in vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xi2n d2 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xi3p dp d2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xi3n dp d2 vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1

* Ballast on the legs' gates. With vddd at 0 V they float, and the step of np when
* park_n rises took dp 0.13 V below vss, with p at vsh above it.
xcdp dp vss cap_cmim w=4u l=4u
xcdq dq vss cap_cmim w=4u l=4u

* latch
xmpp p q vsh vsh sg13_hv_pmos w=0.5u l=1u ng=1
xmpq q p vsh vsh sg13_hv_pmos w=0.5u l=1u ng=1
xmip p dp np vss sg13_hv_nmos w=4u l=0.6u ng=1
xmiq q dq nq vss sg13_hv_nmos w=4u l=0.6u ng=1
* Below the input devices, so that the edges of park_n do not couple into a latch
* node that vddd at 0 V leaves without a driver.
xmnp np park_n vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xmnq nq park_n vss vss sg13_hv_nmos w=4u l=0.6u ng=1
* Keepers, so that the low node is held while vddd is at 0 V. Without them it
* floated and was pulled 0.7 V below vss by the fall of park_n. They are off on the
* side being pulled down, so they do not slow the latch.
xmkp p q vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xmkq q p vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* force to park, and its dummy on p
xmfq q park vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xmfp p vss vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xpkp park park_n vsh vsh sg13_hv_pmos w=1u l=0.5u ng=1
xpkn park park_n vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

* output buffers
xbpp p1 p vsh vsh sg13_hv_pmos w=2u l=0.5u ng=1
xbpn p1 p vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xbqp q1 q vsh vsh sg13_hv_pmos w=2u l=0.5u ng=1
xbqn q1 q vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xosn s p1 vss vss sg13_hv_nmos w={0.1u*units} l=0.6u ng=1
xosp s p1 vsh vsh sg13_hv_pmos w={0.2u*units} l=0.5u ng=1
xobn sb q1 vss vss sg13_hv_nmos w={0.1u*units} l=0.6u ng=1
xobp sb q1 vsh vsh sg13_hv_pmos w={0.2u*units} l=0.5u ng=1

* Gate loads that top the output inverters up to 71 units, so that the buffers
* above see the same load in every cell and the delay does not depend on units.
xdsn vss p1 vss vss sg13_hv_nmos w={0.1u*(71-units)} l=0.6u ng=1
xdsp vsh p1 vsh vsh sg13_hv_pmos w={0.2u*(71-units)} l=0.5u ng=1
xdbn vss q1 vss vss sg13_hv_nmos w={0.1u*(71-units)} l=0.6u ng=1
xdbp vsh q1 vsh vsh sg13_hv_pmos w={0.2u*(71-units)} l=0.5u ng=1

.ends md_shift_l
