* md_guard missing-tick timer

.subckt md_guard vdd vss vsh en tick_hv park_n vbn

* Divider on en to 0.8 of its level, so that no gate sees more than 2.9 V.
* About 1 uA from en when high.
xren en eng vss rhigh w=0.5u l=240u
xrg eng vss vss rhigh w=0.5u l=960u

* edge detector
xtip tb tick_hv vsh vsh sg13_hv_pmos w=0.5u l=0.5u ng=1
xtin tb tick_hv vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

* One-shot for each edge: a node precharged while its input is low, then drained
* by a current from vbn. The starved sink keeps the current low when tick_hv runs
* faster than the pulse.
xrpc rd tick_hv vsh vsh sg13_hv_pmos w=0.5u l=0.5u ng=1
xrsw rd tick_hv rs vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xrsk rs vbn vss vss sg13_hv_nmos w=0.5u l=4u ng=1
xrdc rd vss cap_cmim w=5u l=5u
xfpc fd tb vsh vsh sg13_hv_pmos w=0.5u l=0.5u ng=1
xfsw fd tb fs vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xfsk fs vbn vss vss sg13_hv_nmos w=0.5u l=4u ng=1
xfdc fd vss cap_cmim w=5u l=5u

* rising edge: tick_hv high while rd is still high
* Long devices on rd, which passes its threshold slowly.
xrap rr tick_hv vsh vsh sg13_hv_pmos w=0.5u l=0.5u ng=1
xrbp rr rd vsh vsh sg13_hv_pmos w=0.5u l=2u ng=1
xran rr tick_hv ra vss sg13_hv_nmos w=1u l=0.6u ng=1
xrbn ra rd vss vss sg13_hv_nmos w=1u l=2u ng=1

* falling edge: tb high while fd is still high
xfap rf tb vsh vsh sg13_hv_pmos w=0.5u l=0.5u ng=1
xfbp rf fd vsh vsh sg13_hv_pmos w=0.5u l=2u ng=1
xfan rf tb fa vss sg13_hv_nmos w=1u l=0.6u ng=1
xfbn fa fd vss vss sg13_hv_nmos w=1u l=2u ng=1

* timer
xmt tn vbn vss vss sg13_hv_nmos w=0.5u l=25u ng=1
xct tn vss cap_cmim w=36u l=36u
xmrr tn rr vsh vsh sg13_hv_pmos w=2u l=0.5u ng=1
xmrf tn rf vsh vsh sg13_hv_pmos w=2u l=0.5u ng=1

* threshold, with feedback that snaps tn down once it is crossed
xt1p x1 tn vsh vsh sg13_hv_pmos w=0.5u l=4u ng=1
xt1n x1 tn vss vss sg13_hv_nmos w=0.5u l=4u ng=1
xmh tn x1 vss vss sg13_hv_nmos w=0.3u l=2u ng=1
xt2p x2 x1 vsh vsh sg13_hv_pmos w=0.5u l=0.5u ng=1
xt2n x2 x1 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1

* park_n high only while the timer runs and en is high
xnap y x2 vsh vsh sg13_hv_pmos w=0.5u l=0.5u ng=1
xnbp y eng vsh vsh sg13_hv_pmos w=0.5u l=0.5u ng=1
xnan y x2 ya vss sg13_hv_nmos w=1u l=0.6u ng=1
xnbn ya eng vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xpkp park_n y vsh vsh sg13_hv_pmos w=4u l=0.5u ng=1
xpkn park_n y vss vss sg13_hv_nmos w=2u l=0.6u ng=1

.ends md_guard
