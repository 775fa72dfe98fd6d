* md_mirror_n regulated cascode sink

.subckt md_mirror_n vdd vss in out vbp vcmc

* input cascoded diode
* 4 units of 6.5u x 3.2u, gm/I 4.2, area for 0.4 % ratio sigma
xm3 a in vss vss sg13_hv_nmos w=26u l=3.2u ng=4
* 9x xm2bb density, high gm keeps vds(xm3) steady with signal
xm2 in vc2 a vss sg13_hv_nmos w=72u l=0.45u ng=18

* output device and cascode
* 20 units, ratio 5
xm4 x in vss vss sg13_hv_nmos w=130u l=3.2u ng=20
* Vdsat 0.13 V at 500 uA
xm5 out g5 x vss sg13_hv_nmos w=360u l=0.45u ng=36

* common-mode injection, 50 uA at balance
xminj x vcmc vss vss sg13_hv_nmos w=16u l=1u ng=2

* regulation amplifier
* weak inversion at 10 uA
xm6 g5 x vss vss sg13_hv_nmos w=48u l=0.6u ng=6
* 10 uA load
xm6l g5 vbp vdd vdd sg13_hv_pmos w=23u l=2u ng=2

* balancing stack
* same size and current as xm6
xm6bb b b vss vss sg13_hv_nmos w=48u l=0.6u ng=6
* xm2 density at 10 uA
xm2bb vc2 vc2 b vss sg13_hv_nmos w=8u l=0.45u ng=2
* 10 uA feed
xm2bbl vc2 vbp vdd vdd sg13_hv_pmos w=23u l=2u ng=2

* cascode gate clamp
* The two diodes hold g5 within about 2 Vth of x when the output clips, so
* vgs(xm5) stays below 3.3 V. They leak below 0.1 nA in normal operation.
xmc1 g5 g5 c vss sg13_hv_nmos w=2u l=1u ng=1
xmc2 c c x vss sg13_hv_nmos w=2u l=1u ng=1

.ends md_mirror_n
