* md_input degenerated input pair

.subckt md_input vss inp inn da db vbn

* pair, gm/I near 9 at 100 uA, gm1 R/2 near 3
* 1 um long because the kit's 3 nm dl mismatch is 0.6 % of beta at 0.5 um
xm1a da inp sa vss sg13_hv_nmos w=320u l=1u ng=32
xm1b db inn sb vss sg13_hv_nmos w=320u l=1u ng=32

* degeneration, 2 x 3.5 kOhm in series between the sources, sets Gm to 1 mS
xrda sa sm vss rppd w=2u l=26.5u
xrdb sm sb vss rppd w=2u l=26.5u

* split tails, 100 uA each at Vdsat near 0.2 V
* Each tail is two 2 um devices in series, so every part matches the reference
* diode in length while the area grows four times for 0.3 % tail mismatch.
xm2a sa vbn ta vss sg13_hv_nmos w=160u l=2u ng=20
xm2as ta vbn vss vss sg13_hv_nmos w=160u l=2u ng=20
xm2b sb vbn tb vss sg13_hv_nmos w=160u l=2u ng=20
xm2bs tb vbn vss vss sg13_hv_nmos w=160u l=2u ng=20

.ends md_input
