* md_input degenerated input pair

.subckt md_input vss inp inn da db vbn

* pair, gm/I near 9 at 100 uA, gm1 R/2 near 3
xm1a da inp sa vss sg13_hv_nmos w=160u l=0.5u ng=16
xm1b db inn sb vss sg13_hv_nmos w=160u l=0.5u ng=16

* degeneration, 2 x 3.6 kOhm in series between the sources
xrda sa sm vss rppd w=2u l=27.5u
xrdb sm sb vss rppd w=2u l=27.5u

* split tails, 5 x the reference diode, 100 uA each at Vdsat near 0.2 V
xm2a sa vbn vss vss sg13_hv_nmos w=80u l=2u ng=10
xm2b sb vbn vss vss sg13_hv_nmos w=80u l=2u ng=10

* wire loads
xcw0 sa vss cparasitic c=15f
xcw1 sb vss cparasitic c=15f
xcw2 da vss cparasitic c=30f
xcw3 db vss cparasitic c=30f

.ends md_input
