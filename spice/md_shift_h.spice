* md_shift_h level shifter, parks high

.subckt md_shift_h vddd vsh vss in park_n s sb units=69

* input inverter, drives the leg of q
xi1p dq in vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xi1n dq in vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* buffer for the leg of p
* Two stages against the single inverter above. The first stage is small and the
* second as wide as that inverter, so that both legs switch at the same time.
xi2p d2 in vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=1
xi2n d2 in vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xi3p dp d2 vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xi3n dp d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* latch
xmpp p q vsh vsh sg13_hv_pmos w=0.5u l=1u ng=1
xmpq q p vsh vsh sg13_hv_pmos w=0.5u l=1u ng=1
xmnp p park_n np vss sg13_hv_nmos w=4u l=0.6u ng=1
xmnq q park_n nq vss sg13_hv_nmos w=4u l=0.6u ng=1
xmip np dp vss vss sg13_hv_nmos w=4u l=0.6u ng=1
xmiq nq dq vss vss sg13_hv_nmos w=4u l=0.6u ng=1

* force to park, and its dummy on q
xmfp p park vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xmfq q vss vss vss sg13_hv_nmos w=1u l=0.6u ng=1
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

.ends md_shift_h
