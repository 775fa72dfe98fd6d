* md_guard missing-tick timer

.subckt md_guard vdd vss vsh en tick_hv park_n vbn

* vdd reaches no device. The cell runs on vsh, which stops with en.

* Divider on en to 0.8 of its level, so that no gate sees more than 2.9 V.
* About 1 uA from en when high.
xren en eng vss rhigh w=0.5u l=240u
xrg eng vss vss rhigh w=0.5u l=960u

* edge detector
* Each inverter drives the gates below through about 100 kOhm, which slows their
* edges. With the sharp edges of tick_hv at those gates, the gate-drain charge
* pulled the pulse nodes 0.15 V below vss, past the gate rating of the reset
* devices at ff_hot. Slower edges would cost crowbar current at a 32 MHz clock.
xtip tb0 tick_hv vsh vsh sg13_hv_pmos w=0.5u l=0.5u ng=1
xtin tb0 tick_hv vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xtbr tb0 tb vss rhigh w=0.5u l=37u
xtkp tk0 tb vsh vsh sg13_hv_pmos w=0.5u l=0.5u ng=1
xtkn tk0 tb vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xtkr tk0 tk vss rhigh w=0.5u l=37u

* One-shot for each edge: a node precharged while its input is low, then drained
* by a current from vbn. The starved sink keeps the current low when tick_hv runs
* faster than the pulse.
xrpc rd tk vsh vsh sg13_hv_pmos w=0.5u l=0.5u ng=1
xrsw rd tk rs vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xrsk rs vbn vss vss sg13_hv_nmos w=0.5u l=4u ng=1
xrdc rd vss cap_cmim w=5u l=5u
xfpc fd tb vsh vsh sg13_hv_pmos w=0.5u l=0.5u ng=1
xfsw fd tb fs vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xfsk fs vbn vss vss sg13_hv_nmos w=0.5u l=4u ng=1
xfdc fd vss cap_cmim w=5u l=5u

* rising edge: tk high while rd is still high
* Long devices on rd, which passes its threshold slowly.
xrap rr tk vsh vsh sg13_hv_pmos w=0.5u l=0.5u ng=1
xrbp rr rd vsh vsh sg13_hv_pmos w=0.5u l=2u ng=1
xran rr tk ra vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xrbn ra rd vss vss sg13_hv_nmos w=0.5u l=2u ng=1

* falling edge: tb high while fd is still high
xfap rf tb vsh vsh sg13_hv_pmos w=0.5u l=0.5u ng=1
xfbp rf fd vsh vsh sg13_hv_pmos w=0.5u l=2u ng=1
xfan rf tb fa vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xfbn fa fd vss vss sg13_hv_nmos w=0.5u l=2u ng=1

* timer
xmt tn vbn vss vss sg13_hv_nmos w=0.5u l=25u ng=1
xct tn vss cap_cmim w=36u l=36u
xmrr tn rr vsh vsh sg13_hv_pmos w=2u l=0.5u ng=1
xmrf tn rf vsh vsh sg13_hv_pmos w=2u l=0.5u ng=1

* threshold, with feedback that snaps tn down once it is crossed
* The capacitor keeps x1 within vsh when a reset lifts tn in a few ns.
xt1p x1 tn vsh vsh sg13_hv_pmos w=0.5u l=1u ng=1
xt1n x1 tn vss vss sg13_hv_nmos w=0.5u l=1u ng=1
xt1c x1 vss cap_cmim w=6u l=6u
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
