* md_mirror_p regulated cascode source

.subckt md_mirror_p vdd vss in out copy vbn

* input cascoded diode
* 10 units of 6.4u x 3.3u. The 1:5 ratio is the second largest part of the
* differential DC current, and the longer units cut its share by a third while
* the input pole keeps the transconductance within 1 % from 10 kHz to 1 MHz.
xm3 a in vdd vdd sg13_hv_pmos w=64u l=3.3u ng=10
* 10x xm2bb density, high gm keeps vds(xm3) steady with signal, rated length
xm2 in vc2 a vdd sg13_hv_pmos w=200u l=0.5u ng=20

* output device and cascode
* 50 units, ratio 5
xm4 x in vdd vdd sg13_hv_pmos w=320u l=3.3u ng=50
* 50 units of 10 uA at the rated length, width kept so the output capacitance stays
xm5 out g5 x vdd sg13_hv_pmos w=400u l=0.5u ng=50

* copy device and cascode
* 9 units, ratio 0.9
xm4c xc in vdd vdd sg13_hv_pmos w=57.6u l=3.3u ng=9
* 9 units at xm2bb density on the still vc2, so xc sits at the level of x and a,
* rated length
xm5c xcc vc2 xc vdd sg13_hv_pmos w=180u l=0.5u ng=18
* Gate at vss, so that the copy cascode's drain stops a threshold above vss when
* the NMOS mirror input falls to vss in power-down. 90 uA with under 0.1 V drop.
xm5cc copy vss xcc vdd sg13_hv_pmos w=64u l=0.5u ng=8

* regulation amplifier
* weak inversion at 10 uA
xm6 g5 x vdd vdd sg13_hv_pmos w=72u l=0.6u ng=8
* 10 uA load
xm6l g6 vbn vss vss sg13_hv_nmos w=8u l=2u ng=2
* Gate on in, which rises to vdd in power-down, so that the stopped load's drain
* stops a threshold below vdd instead of facing vbn at vss. With the gate at vdd,
* g5 and g6 fell to vss as an open output left its upper clip, and the gate saw
* the whole supply. in sits a Vsg below vdd in operation.
xm6lc g5 in g6 vss sg13_hv_nmos w=4u l=0.6u ng=1

* balancing stack
* same size and current as xm6
xm6bb b b vdd vdd sg13_hv_pmos w=72u l=0.6u ng=8
* xm2 density at 10 uA, rated length
xm2bb vc2 vc2 b vdd sg13_hv_pmos w=20u l=0.5u ng=2
* 10 uA feed
xm2bbl vc2l vbn vss vss sg13_hv_nmos w=8u l=2u ng=2
* series device with its gate at vdd for power-down, since vc2 stays clear of vss
xm2blc vc2 vdd vc2l vss sg13_hv_nmos w=4u l=0.6u ng=1

* cascode gate clamp
* The two diodes hold g5 within about 2 Vth of x when the output clips, so
* vsg(xm5) stays below 3.3 V. They leak below 0.1 nA in normal operation.
xmc1 c c x vdd sg13_hv_pmos w=8u l=1u ng=1
xmc2 g5 g5 c vdd sg13_hv_pmos w=8u l=1u ng=1

* power-down clamp of g5
* When en falls with the output clipped low, g5 rises towards vdd while the
* stopping NMOS mirror still holds the output near vss. Four stacked NMOS diodes
* from g5 to the output hold g5 within about 3 V of it, so vgd(xm5) stays under
* 3.3 V, and they lift the output as they conduct. They go to the output rather
* than to vss, because g5 rests near vdd in power-down and a clamp to vss would
* draw 0.5 uA there. In normal operation g5 sits at most 1.8 V above the output,
* where they pass under 1 nA.
xmd1 g5 g5 d1 vss sg13_hv_nmos w=2u l=1u ng=1
xmd2 d1 d1 d2 vss sg13_hv_nmos w=2u l=1u ng=1
xmd3 d2 d2 d3 vss sg13_hv_nmos w=2u l=1u ng=1
xmd4 d3 d3 out vss sg13_hv_nmos w=2u l=1u ng=1

.ends md_mirror_p
