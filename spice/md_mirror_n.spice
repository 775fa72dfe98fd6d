* md_mirror_n regulated cascode sink

.subckt md_mirror_n vdd vss in out vbp vcmc

* input cascoded diode
* 4 units of 6.5u x 4.8u, long for a low gm/I, since the 1:5 ratio is the third
* largest part of the differential DC current
xm3 a in vss vss sg13_hv_nmos w=26u l=4.8u ng=4
* 9x xm2bb density, high gm keeps vds(xm3) steady with signal, rated length
xm2 in vc2 a vss sg13_hv_nmos w=72u l=0.6u ng=18

* output device and cascode
* 20 units, ratio 5
xm4 x in vss vss sg13_hv_nmos w=130u l=4.8u ng=20
* rated length, width kept so the output capacitance stays
xm5 out g5 x vss sg13_hv_nmos w=360u l=0.6u ng=36

* common-mode injection, 50 uA at balance
xminj x vcmc vss vss sg13_hv_nmos w=16u l=1u ng=2

* regulation amplifier
* weak inversion at 10 uA
xm6 g5 x vss vss sg13_hv_nmos w=48u l=0.6u ng=6
* 10 uA load
xm6l g6 vbp vdd vdd sg13_hv_pmos w=23u l=2u ng=2
* Gate on in, which falls to vss in power-down, so that the stopped load's drain
* stops a threshold above vss instead of facing vbp at vdd. With the gate at vss,
* g5 and g6 rose towards vdd as an open output left its lower clip. in sits a
* Vgs above vss in operation.
xm6lc g5 in g6 vdd sg13_hv_pmos w=8u l=0.5u ng=1

* balancing stack
* same size and current as xm6
xm6bb b b vss vss sg13_hv_nmos w=48u l=0.6u ng=6
* xm2 density at 10 uA, rated length
xm2bb vc2 vc2 b vss sg13_hv_nmos w=8u l=0.6u ng=2
* 10 uA feed
xm2bbl vc2l vbp vdd vdd sg13_hv_pmos w=23u l=2u ng=2
* series device with its gate at vss for power-down, since vc2 stays clear of vdd
xm2blc vc2 vss vc2l vdd sg13_hv_pmos w=8u l=0.5u ng=1

* cascode gate clamp
* The two diodes hold g5 within about 2 Vth of x when the output clips, so
* vgs(xm5) stays below 3.3 V. They leak below 0.1 nA in normal operation.
xmc1 g5 g5 c vss sg13_hv_nmos w=2u l=1u ng=1
xmc2 c c x vss sg13_hv_nmos w=2u l=1u ng=1

* power-down clamp of g5
* When en falls with the output clipped high, g5 falls towards vss while the
* stopping PMOS mirror still holds the output near vdd. Four stacked PMOS diodes
* hold g5 near VDD - 3 V, so vgd(xm5) stays under 3.3 V. g5 sits near 0.35 VDD
* in normal operation, where they pass under 1 nA.
xmd1 d1 d1 vdd vdd sg13_hv_pmos w=2u l=1u ng=1
xmd2 d2 d2 d1 vdd sg13_hv_pmos w=2u l=1u ng=1
xmd3 d3 d3 d2 vdd sg13_hv_pmos w=2u l=1u ng=1
xmd4 g5 g5 d3 vdd sg13_hv_pmos w=2u l=1u ng=1

.ends md_mirror_n
