mallard-drive gate stress bench
.include spice/mallard_drive.spice
.include bench/supply.inc

* drive 400 mV peak-to-peak differential at 10 kHz, 1 kOhm source each side
vsp sp 0 sin({vdd/2} 0.1 10k)
vsn sn 0 sin({vdd/2} -0.1 10k)
rsp sp inp 1k
rsn sn inn 1k

* The outputs are left open with only their pads, as with an open electrode.
* Each one then clips at both rails every period.
xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 mallard_drive

.control
save v(outp) v(outn) v(trim0) v(trim1) v(trim2)
save v(xdut.xmna.g5) v(xdut.xmna.x) v(xdut.xmnb.g5) v(xdut.xmnb.x)
save v(xdut.xmpa.g5) v(xdut.xmpa.x) v(xdut.xmpb.g5) v(xdut.xmpb.x)
save v(xdut.xcmfb.tap0) v(xdut.xcmfb.tap1) v(xdut.xcmfb.tap2) v(xdut.xcmfb.tap3)
save v(xdut.xcmfb.tap4) v(xdut.xcmfb.tap5) v(xdut.xcmfb.tap6) v(xdut.xcmfb.tap7)
save v(xdut.xcmfb.sel0) v(xdut.xcmfb.sel1) v(xdut.xcmfb.sel2) v(xdut.xcmfb.sel3)
save v(xdut.xcmfb.sel4) v(xdut.xcmfb.sel5) v(xdut.xcmfb.vref)

* run three periods
tran 20n 300u 0 50n

* check the output swing
meas tran outp_min_v min v(outp)
meas tran outp_max_v max v(outp)
meas tran outn_min_v min v(outn)
meas tran outn_max_v max v(outn)

* elementwise maximum
define larger(a, b) (a + b + abs(a - b))/2

* compare each cascode gate g5 with its source x and its output
let na = larger(abs(v(xdut.xmna.g5) - v(xdut.xmna.x)), abs(v(xdut.xmna.g5) - v(outn)))
let nb = larger(abs(v(xdut.xmnb.g5) - v(xdut.xmnb.x)), abs(v(xdut.xmnb.g5) - v(outp)))
let pa = larger(abs(v(xdut.xmpa.g5) - v(xdut.xmpa.x)), abs(v(xdut.xmpa.g5) - v(outp)))
let pb = larger(abs(v(xdut.xmpb.g5) - v(xdut.xmpb.x)), abs(v(xdut.xmpb.g5) - v(outn)))
let vgs_cascode_n_v = vecmax(larger(na, nb))
let vgs_cascode_p_v = vecmax(larger(pa, pb))

* compare each trim pin with the nets that its switches pass
let switch = 0*time
foreach net tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 sel0 sel1 sel2 sel3
  let switch = larger(switch, abs(v(trim0) - v(xdut.xcmfb.$net)))
end
foreach net sel0 sel1 sel2 sel3 sel4 sel5
  let switch = larger(switch, abs(v(trim1) - v(xdut.xcmfb.$net)))
end
foreach net sel4 sel5 vref
  let switch = larger(switch, abs(v(trim2) - v(xdut.xcmfb.$net)))
end
let vgs_switch_v = vecmax(switch)

* report the largest of the groups
let vgs_max_v = larger(larger(vgs_cascode_n_v, vgs_cascode_p_v), vgs_switch_v)
print vgs_cascode_n_v vgs_cascode_p_v vgs_switch_v vgs_max_v
.endc
.end
