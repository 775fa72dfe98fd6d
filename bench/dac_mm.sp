md_sine weight mismatch bench
.include spice/md_sine.spice

* supply through its own pin
.csparam supply={vdd}
vdd vdd 0 {vdd}
vpin vdd vdd_pin 0

* reference from a kit PMOS copy on its own supply, present throughout
vrefs refs 0 {vdd}
irefd refd 0 20u
.include bench/reference.inc

* enabled through 10 kOhm
ren en vdd 10k

* Switch gates from ideal sources at vss or at the cell's own vsh, park state:
* cells 0 to 7 on dacp, 8 to 15 on dacn.
eh high 0 vsh 0 1
vs0 s0 0 0
esb0 sb0 0 high 0 1
vs1 s1 0 0
esb1 sb1 0 high 0 1
vs2 s2 0 0
esb2 sb2 0 high 0 1
vs3 s3 0 0
esb3 sb3 0 high 0 1
vs4 s4 0 0
esb4 sb4 0 high 0 1
vs5 s5 0 0
esb5 sb5 0 high 0 1
vs6 s6 0 0
esb6 sb6 0 high 0 1
vs7 s7 0 0
esb7 sb7 0 high 0 1
es8 s8 0 high 0 1
vsb8 sb8 0 0
es9 s9 0 high 0 1
vsb9 sb9 0 0
es10 s10 0 high 0 1
vsb10 sb10 0 0
es11 s11 0 high 0 1
vsb11 sb11 0 0
es12 s12 0 high 0 1
vsb12 sb12 0 0
es13 s13 0 high 0 1
vsb13 sb13 0 0
es14 s14 0 high 0 1
vsb14 sb14 0 0
es15 s15 0 high 0 1
vsb15 sb15 0 0

xdut vdd_pin 0 iref en s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ dacp dacn vsh vbn md_sine

* The operating point has several high-impedance loops through vcm, so its search
* starts near the working levels.
.nodeset v(xdut.vcm)={vdd/2-0.05} v(xdut.k3)={0.74*vdd} v(xdut.k1)={0.24*vdd}
.nodeset v(vsh)={vdd-0.55} v(xdut.x)={vdd-0.6} v(xdut.vr)={vdd-1.3} v(xdut.pu)={vdd}
.nodeset v(xdut.vbp)={vdd-1.15} v(xdut.vbc)={vdd-1.65} v(xdut.nb)=0.8 v(xdut.pdp)=0

.control
save v(dacp) v(dacn)
save @n.xdut.xc0.nsg13_hv_pmos[ids] @n.xdut.xc1.nsg13_hv_pmos[ids] @n.xdut.xc2.nsg13_hv_pmos[ids] @n.xdut.xc3.nsg13_hv_pmos[ids] @n.xdut.xc4.nsg13_hv_pmos[ids] @n.xdut.xc5.nsg13_hv_pmos[ids] @n.xdut.xc6.nsg13_hv_pmos[ids] @n.xdut.xc7.nsg13_hv_pmos[ids] @n.xdut.xc8.nsg13_hv_pmos[ids] @n.xdut.xc9.nsg13_hv_pmos[ids] @n.xdut.xc10.nsg13_hv_pmos[ids] @n.xdut.xc11.nsg13_hv_pmos[ids] @n.xdut.xc12.nsg13_hv_pmos[ids] @n.xdut.xc13.nsg13_hv_pmos[ids] @n.xdut.xc14.nsg13_hv_pmos[ids] @n.xdut.xc15.nsg13_hv_pmos[ids]

* Each cell's current is read from its cascode. The post script sums the signed
* currents into the staircase.
op
write dac_mm.raw
let cm_v = (v(dacp) + v(dacn))/2
let cm_offset_mv = 1e3*(cm_v - (supply/2 + 0.05))
let vdiff_park_uv = 1e6*(v(dacp) - v(dacn))
let source_cm_mv = 1e3*(cm_v - supply/2)
print cm_v cm_offset_mv vdiff_park_uv source_cm_mv
.endc
.end
