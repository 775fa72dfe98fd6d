md_sine DC bench
.include spice/md_sine.spice

* supply through its own pin
.param full=0
.csparam supply={vdd}
vdd vdd 0 {vdd}
vpin vdd vdd_pin 0

* reference from a kit PMOS copy on its own supply, present throughout
vrefs refs 0 {vdd}
irefd refd 0 20u
.include bench/reference.inc

* en falls at 10 us of the power-down run, through 10 kOhm
.param en_fall=1
ven enable 0 pwl(0 {vdd} 10u {vdd} 10.01u {vdd*(1-en_fall)})
ren enable en 10k

* Switch gates from ideal sources at vss or at the cell's own vsh. Cells 0 to 7
* stay on dacp, and full=1 steers cells 8 to 15 to dacp as well.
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
es8 s8 0 high 0 {1-full}
esb8 sb8 0 high 0 {full}
es9 s9 0 high 0 {1-full}
esb9 sb9 0 high 0 {full}
es10 s10 0 high 0 {1-full}
esb10 sb10 0 high 0 {full}
es11 s11 0 high 0 {1-full}
esb11 sb11 0 high 0 {full}
es12 s12 0 high 0 {1-full}
esb12 sb12 0 high 0 {full}
es13 s13 0 high 0 {1-full}
esb13 sb13 0 high 0 {full}
es14 s14 0 high 0 {1-full}
esb14 sb14 0 high 0 {full}
es15 s15 0 high 0 {1-full}
esb15 sb15 0 high 0 {full}

xdut vdd_pin 0 iref en s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15
+ dacp dacn vsh vbn md_sine

* The operating point has several high-impedance loops through vcm, so its search
* starts near the working levels.
.nodeset v(xdut.vcm)={vdd/2-0.05} v(xdut.k3)={0.74*vdd} v(xdut.k1)={0.24*vdd}
.nodeset v(vsh)={vdd-0.55} v(xdut.x)={vdd-0.6} v(xdut.vr)={vdd-1.3} v(xdut.pu)={vdd}
.nodeset v(xdut.vbp)={vdd-1.15} v(xdut.vbc)={vdd-1.65} v(xdut.nb)=0.8 v(xdut.pdp)=0

.control
save v(dacp) v(dacn) v(vsh) v(vbn) i(vpin)

* park state, en high
alterparam en_fall=0
reset
op
let cm_v = (v(dacp) + v(dacn))/2
let cm_offset_mv = 1e3*(cm_v - (supply/2 + 0.05))
let vdiff_park_uv = 1e6*(v(dacp) - v(dacn))
let vsh_v = v(vsh)
let vbn_v = v(vbn)
let idd_ua = 1e6*i(vpin)
print cm_v cm_offset_mv vdiff_park_uv vsh_v vbn_v idd_ua

* full scale
alterparam full=1
reset
op
let cm_fs_v = (v(dacp) + v(dacn))/2
let vdiff_fs_mv = 1e3*(v(dacp) - v(dacn))
let idd_fs_ua = 1e6*i(vpin)
print cm_fs_v vdiff_fs_mv idd_fs_ua

* Power-down from a transient, because the settled state hangs several nodes on
* subthreshold currents. en falls at 10 us, parked, and the run ends 1 ms later.
alterparam full=0
alterparam en_fall=1
reset
tran 1u 1.01m 0 10u
meas tran pd_idd find i(vpin) at=1.01m
meas tran pd_dacp_v find v(dacp) at=1.01m
meas tran pd_dacn_v find v(dacn) at=1.01m
meas tran pd_vsh_v find v(vsh) at=1.01m
meas tran pd_vbn_v find v(vbn) at=1.01m
let pd_idd_ua = 1e6*pd_idd
print pd_idd_ua pd_dacp_v pd_dacn_v pd_vsh_v pd_vbn_v
.endc
.end
