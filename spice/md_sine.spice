* md_sine weighted current source

.subckt md_sine vdd vss irefs en s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 dacp dacn vsh vbn

* reference input and enable, as in md_bias
* pin resistor, keeps pad charge off the gate line
xr0 irefs pin vss rppd w=1u l=4u
* path device, gate on the keeper's upper tap, holds the switch's drain off vdd
xmt pin k3 sw vss sg13_hv_nmos w=32u l=0.6u ng=4
xms sw eng nb vss sg13_hv_nmos w=8u l=0.6u ng=1

* Divider on en to 0.9 and 0.8 of its level, so that no gate takes the whole
* supply. The 0.9 tap turns the power-down pull-down of pu fully off.
xren en eng9 vss rhigh w=0.5u l=58u
xren2 eng9 eng vss rhigh w=0.5u l=58u
xrg eng vss vss rhigh w=0.5u l=464u

* reference diode, 20 uA
xmr nb nb vss vss sg13_hv_nmos w=16u l=2u ng=2

* NMOS copies, cascoded from vcm
* The cascode gates sit on vcm, present in both modes, so the copy into the PMOS
* reference and the sink see the same drain voltage at every corner.
* copy into the PMOS reference, 20 uA
xn1 n1 nb vss vss sg13_hv_nmos w=16u l=2u ng=2
xn1c vbp vcm n1 vss sg13_hv_nmos w=16u l=1u ng=2
* sink at vcm, 200 uA, ten copies of the reference
xns ns nb vss vss sg13_hv_nmos w=160u l=2u ng=20
xnsc vcm vcm ns vss sg13_hv_nmos w=160u l=1u ng=20
* 2 uA for the cascode bias, 5 uA for the vsh regulator, 1 uA for its reference
xnb nbb nb vss vss sg13_hv_nmos w=1.6u l=2u ng=1
xnbc vbc vcm nbb vss sg13_hv_nmos w=1.6u l=1u ng=1
xnx nx nb vss vss sg13_hv_nmos w=4u l=2u ng=1
xnxc x vcm nx vss sg13_hv_nmos w=4u l=1u ng=1
xnr nr nb vss vss sg13_hv_nmos w=0.8u l=2u ng=1
xnrc vr vcm nr vss sg13_hv_nmos w=0.8u l=1u ng=1

* PMOS reference, 71 units through a cascode, so 0.282 uA a unit
* Its diode is closed through the cascode, so its units run at the cells' drain voltage.
xpr pr vbp vdd vdd sg13_hv_pmos w=71u l=12u ng=71
xprc vbp vbc pr vdd sg13_hv_pmos w=71u l=1u ng=71

* cascode bias, about 0.6 V of drain for the units at every corner
xpb vbc vbc vdd vdd sg13_hv_pmos w=1u l=7u ng=1

* guard bias, 7 units into the diode
xpv pv vbp vdd vdd sg13_hv_pmos w=7u l=12u ng=7
xpvc pv2 vbc pv vdd sg13_hv_pmos w=7u l=1u ng=7
* Holds the cascode's drain a threshold above k1 while vbn is pulled to vss in
* power-down, so that the cascode's gate at vdd never faces vss.
xvc vbn k1 pv2 vdd sg13_hv_pmos w=2u l=0.5u ng=1
xmv vbn vbn vss vss sg13_hv_nmos w=4u l=4u ng=1

* vsh regulator, vdd less the difference of two PMOS gate voltages
* vr is vdd less a strongly inverted diode, and vsh sits one weakly inverted gate
* voltage above it, 2.6 V to 3.1 V over 3.0 V to 3.6 V. xm1 senses vsh and steers
* the 5 uA at x between the diode xmd and itself, so the pass device mirrors the
* shortfall ten times, up to about 50 uA of load.
xmrr vr vr vdd vdd sg13_hv_pmos w=1u l=6u ng=1
* well on vdd: on vsh, x would clamp one junction above vsh in power-down
xm1 x vr vsh vdd sg13_hv_pmos w=40u l=1u ng=4
xmd x x vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xmp vsh x vdd vdd sg13_hv_pmos w=20u l=0.5u ng=2
* 10 pF carries the shifters' edge charge, 30 uA of 3 ns pulses dip vsh under 0.2 V
xcsh vsh vss cap_cmim w=80u l=80u

* vsh clamp in power-down
* With the regulator stopped, leakage would lift vsh towards vdd. This path holds
* it one threshold above vcm. xkq is long because its gate sits only 0.1 V to
* 0.2 V under vsh while enabled.
xkp kq vcm vsh vsh sg13_hv_pmos w=2u l=1u ng=1
xkq vss eng kq vdd sg13_hv_pmos w=0.5u l=10u ng=1

* keeper, four PMOS diodes in their own wells, taps at 1/4, 1/2 and 3/4 of vdd
* It holds vcm, and so dacp and dacn, at VDD/2 in power-down. Long devices keep
* it under 0.1 uA at ff_hot.
xk4 k3 k3 vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
xk3 vcm vcm k3 k3 sg13_hv_pmos w=0.5u l=10u ng=1
xk2 k1 k1 vcm vcm sg13_hv_pmos w=0.5u l=10u ng=1
xk1 vss vss k1 k1 sg13_hv_pmos w=0.5u l=10u ng=1
* decoupling, so that the pin's step when en falls does not lift the tap
xck k3 vdd cap_cmim w=26u l=26u

* vcm divider, 9.8 kOhm Thevenin to VDD/2 - 0.05 V
* The upper switch sits between the resistor and vcm, so its gate at vss sees
* under 2 V when on. pdp rises to vdd in power-down through xq1 and xq2.
xpd1 pdp k3 q vss sg13_hv_nmos w=2u l=0.6u ng=1
xpd2 q eng vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xrt vdd t vss rppd w=2u l=153.8u
* wide for 0.2 kOhm, counted in the upper resistor
xdp vcm pdp t t sg13_hv_pmos w=60u l=0.5u ng=6
xrb vcm b vss rppd w=2u l=146u
xdn b eng vss vss sg13_hv_nmos w=20u l=0.6u ng=2

* bias pull-downs in power-down
* q rises to a threshold under k3 in power-down and sits at vss while enabled. The
* sink stops here as the cells stop, not some 20 ns later through the diode.
xnq nb q vss vss sg13_hv_nmos w=2u l=0.6u ng=1
xvq vbn q vss vss sg13_hv_nmos w=2u l=0.6u ng=1

* bias pull-ups in power-down
* pu is vdd while enabled and falls to the lower tap when en falls, which turns
* the cascodes and the units off at once. The cells would otherwise run on for
* microseconds after the sink stops and drive vcm to vdd.
* gate on x, which only the NMOS chain pulls down, so pu cannot latch low
xb pu x vdd vdd sg13_hv_pmos w=2u l=1u ng=1
* wide, so that the cascodes turn off within tens of nanoseconds of en
xpk k1 eng9 pu vdd sg13_hv_pmos w=8u l=0.5u ng=2
xq1 pq pu vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
* cascode, keeps the whole supply off xq1 while pdp is at vss
xq2 pdp k1 pq vdd sg13_hv_pmos w=2u l=0.5u ng=1
xup vbp pu vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
xuc vbc pu vdd vdd sg13_hv_pmos w=8u l=0.5u ng=2

* loads, 1 kOhm rppd each, and the image filter, pole near 5 MHz with 2 kOhm
xrlp dacp vcm vss rppd w=2u l=7.47u
xrln dacn vcm vss rppd w=2u l=7.47u
xcf dacp dacn cap_cmim w=103u l=103u
* 10 pF on vcm takes up the charge while the cells and the sink stop or start
* at different instants, about 3 pC at the mode edges.
xcv vcm vss cap_cmim w=82u l=82u

* Cells: unit sources 1u/12u a unit, 0.6 % sigma a unit from the kit's mismatch
* (12 um2 a unit), cascodes 1u/1u a unit, switches 0.5u/0.5u a unit.

* cell 0, 7 units
xu0 a0 vbp vdd vdd sg13_hv_pmos w=7u l=12u ng=7
xc0 c0 vbc a0 vdd sg13_hv_pmos w=7u l=1u ng=7
xp0 dacp s0 c0 vdd sg13_hv_pmos w=3.5u l=0.5u ng=7
xn0 dacn sb0 c0 vdd sg13_hv_pmos w=3.5u l=0.5u ng=7

* cell 1, 20 units
xu1 a1 vbp vdd vdd sg13_hv_pmos w=20u l=12u ng=20
xc1 c1 vbc a1 vdd sg13_hv_pmos w=20u l=1u ng=20
xp1 dacp s1 c1 vdd sg13_hv_pmos w=10u l=0.5u ng=20
xn1 dacn sb1 c1 vdd sg13_hv_pmos w=10u l=0.5u ng=20

* cell 2, 33 units
xu2 a2 vbp vdd vdd sg13_hv_pmos w=33u l=12u ng=33
xc2 c2 vbc a2 vdd sg13_hv_pmos w=33u l=1u ng=33
xp2 dacp s2 c2 vdd sg13_hv_pmos w=16.5u l=0.5u ng=33
xn2 dacn sb2 c2 vdd sg13_hv_pmos w=16.5u l=0.5u ng=33

* cell 3, 44 units
xu3 a3 vbp vdd vdd sg13_hv_pmos w=44u l=12u ng=44
xc3 c3 vbc a3 vdd sg13_hv_pmos w=44u l=1u ng=44
xp3 dacp s3 c3 vdd sg13_hv_pmos w=22u l=0.5u ng=44
xn3 dacn sb3 c3 vdd sg13_hv_pmos w=22u l=0.5u ng=44

* cell 4, 54 units
xu4 a4 vbp vdd vdd sg13_hv_pmos w=54u l=12u ng=54
xc4 c4 vbc a4 vdd sg13_hv_pmos w=54u l=1u ng=54
xp4 dacp s4 c4 vdd sg13_hv_pmos w=27u l=0.5u ng=54
xn4 dacn sb4 c4 vdd sg13_hv_pmos w=27u l=0.5u ng=54

* cell 5, 61 units
xu5 a5 vbp vdd vdd sg13_hv_pmos w=61u l=12u ng=61
xc5 c5 vbc a5 vdd sg13_hv_pmos w=61u l=1u ng=61
xp5 dacp s5 c5 vdd sg13_hv_pmos w=30.5u l=0.5u ng=61
xn5 dacn sb5 c5 vdd sg13_hv_pmos w=30.5u l=0.5u ng=61

* cell 6, 67 units
xu6 a6 vbp vdd vdd sg13_hv_pmos w=67u l=12u ng=67
xc6 c6 vbc a6 vdd sg13_hv_pmos w=67u l=1u ng=67
xp6 dacp s6 c6 vdd sg13_hv_pmos w=33.5u l=0.5u ng=67
xn6 dacn sb6 c6 vdd sg13_hv_pmos w=33.5u l=0.5u ng=67

* cell 7, 69 units
xu7 a7 vbp vdd vdd sg13_hv_pmos w=69u l=12u ng=69
xc7 c7 vbc a7 vdd sg13_hv_pmos w=69u l=1u ng=69
xp7 dacp s7 c7 vdd sg13_hv_pmos w=34.5u l=0.5u ng=69
xn7 dacn sb7 c7 vdd sg13_hv_pmos w=34.5u l=0.5u ng=69

* cell 8, 69 units
xu8 a8 vbp vdd vdd sg13_hv_pmos w=69u l=12u ng=69
xc8 c8 vbc a8 vdd sg13_hv_pmos w=69u l=1u ng=69
xp8 dacp s8 c8 vdd sg13_hv_pmos w=34.5u l=0.5u ng=69
xn8 dacn sb8 c8 vdd sg13_hv_pmos w=34.5u l=0.5u ng=69

* cell 9, 67 units
xu9 a9 vbp vdd vdd sg13_hv_pmos w=67u l=12u ng=67
xc9 c9 vbc a9 vdd sg13_hv_pmos w=67u l=1u ng=67
xp9 dacp s9 c9 vdd sg13_hv_pmos w=33.5u l=0.5u ng=67
xn9 dacn sb9 c9 vdd sg13_hv_pmos w=33.5u l=0.5u ng=67

* cell 10, 61 units
xu10 a10 vbp vdd vdd sg13_hv_pmos w=61u l=12u ng=61
xc10 c10 vbc a10 vdd sg13_hv_pmos w=61u l=1u ng=61
xp10 dacp s10 c10 vdd sg13_hv_pmos w=30.5u l=0.5u ng=61
xn10 dacn sb10 c10 vdd sg13_hv_pmos w=30.5u l=0.5u ng=61

* cell 11, 54 units
xu11 a11 vbp vdd vdd sg13_hv_pmos w=54u l=12u ng=54
xc11 c11 vbc a11 vdd sg13_hv_pmos w=54u l=1u ng=54
xp11 dacp s11 c11 vdd sg13_hv_pmos w=27u l=0.5u ng=54
xn11 dacn sb11 c11 vdd sg13_hv_pmos w=27u l=0.5u ng=54

* cell 12, 44 units
xu12 a12 vbp vdd vdd sg13_hv_pmos w=44u l=12u ng=44
xc12 c12 vbc a12 vdd sg13_hv_pmos w=44u l=1u ng=44
xp12 dacp s12 c12 vdd sg13_hv_pmos w=22u l=0.5u ng=44
xn12 dacn sb12 c12 vdd sg13_hv_pmos w=22u l=0.5u ng=44

* cell 13, 33 units
xu13 a13 vbp vdd vdd sg13_hv_pmos w=33u l=12u ng=33
xc13 c13 vbc a13 vdd sg13_hv_pmos w=33u l=1u ng=33
xp13 dacp s13 c13 vdd sg13_hv_pmos w=16.5u l=0.5u ng=33
xn13 dacn sb13 c13 vdd sg13_hv_pmos w=16.5u l=0.5u ng=33

* cell 14, 20 units
xu14 a14 vbp vdd vdd sg13_hv_pmos w=20u l=12u ng=20
xc14 c14 vbc a14 vdd sg13_hv_pmos w=20u l=1u ng=20
xp14 dacp s14 c14 vdd sg13_hv_pmos w=10u l=0.5u ng=20
xn14 dacn sb14 c14 vdd sg13_hv_pmos w=10u l=0.5u ng=20

* cell 15, 7 units
xu15 a15 vbp vdd vdd sg13_hv_pmos w=7u l=12u ng=7
xc15 c15 vbc a15 vdd sg13_hv_pmos w=7u l=1u ng=7
xp15 dacp s15 c15 vdd sg13_hv_pmos w=3.5u l=0.5u ng=7
xn15 dacn sb15 c15 vdd sg13_hv_pmos w=3.5u l=0.5u ng=7
.ends md_sine
