mallard-drive sine source level shifter bench

* supplies, vsh from its stand-in level
vdd vdd 0 {vdd}
vddd vddd 0 {vddd}
vshh vshh 0 {vdd*4/3-1.6}
vshl vshl 0 {vdd*4/3-1.6}
vshs vshs 0 {vdd*4/3-1.6}

* input, 1 ns edges through 100 Ohm: two pulses, then one more after park_n falls
.csparam half={vddd/2}
vin drive 0 pwl(0 0 20n 0 21n {vddd} 120n {vddd} 121n 0 220n 0 221n {vddd} 320n {vddd} 321n 0
+ 550n 0 551n {vddd} 650n {vddd} 651n 0)
rinh drive inh 100
rinl drive inl 100
rins drive ins 100

* park_n falls at 450 ns, after the timed edges
vpark park_n 0 pwl(0 {vdd*4/3-1.6} 450n {vdd*4/3-1.6} 451n 0)

xh vddd vshh 0 inh park_n sh sbh md_shift_h units=69
xl vddd vshl 0 inl park_n sl sbl md_shift_l units=69
xs vddd vshs 0 ins park_n ss sbs md_shift_h units=7

* switch pair of the largest cell on each shifter
.csparam vcm={vdd/2+0.05}
vcm cm 0 {vdd/2+0.05}
* The current sources' nodes carry the cascodes' drain capacitance, without which
* the step control stalled there at ff_hot.
ich vdd ch 19.5u
cch ch 0 100f
xswph dph sh ch ch sg13_hv_pmos w=34.5u l=0.5u ng=69
xswnh dnh sbh ch ch sg13_hv_pmos w=34.5u l=0.5u ng=69
vdph dph dph1 0
vdnh dnh dnh1 0
rdph dph1 cm 1k
rdnh dnh1 cm 1k
icl vdd cl 19.5u
ccl cl 0 100f
xswpl dpl sl cl cl sg13_hv_pmos w=34.5u l=0.5u ng=69
xswnl dnl sbl cl cl sg13_hv_pmos w=34.5u l=0.5u ng=69
vdpl dpl dpl1 0
vdnl dnl dnl1 0
rdpl dpl1 cm 1k
rdnl dnl1 cm 1k

* smallest cell, for the spread of delay between cells
ics vdd cs 1.974u
ccs cs 0 10f
xswps dps ss cs cs sg13_hv_pmos w=3.5u l=0.5u ng=7
xswns dns sbs cs cs sg13_hv_pmos w=3.5u l=0.5u ng=7
vdps dps dps1 0
vdns dns dns1 0
rdps dps1 cm 1k
rdns dns1 cm 1k

* The 69-finger gates switch in about a nanosecond at ff_hot, where the default
* truncation error bound lost the step on the switches' common node.
.option trtol=1

.control
set num_threads=1
save v(inh) v(inl) v(sh) v(sbh) v(sl) v(sbl) i(vdph) i(vdnh) i(vdpl) i(vdnl) i(vdps) i(vdns) i(vshh) i(vshl)
tran 20p 800n 0 0.2n

* second rising and falling edges of in, against the switch currents at half
meas tran in_rise_h when v(inh)=half rise=2
meas tran in_fall_h when v(inh)=half fall=2
meas tran in_rise_l when v(inl)=half rise=2
meas tran in_fall_l when v(inl)=half fall=2
* The gate edges couple through each switch's overlap capacitance into its drain
* current, which crosses half its level more than once, so the last crossing counts.
meas tran dacp_h when i(vdph)=9.75u rise=last from=220n to=300n
meas tran dacn_h when i(vdnh)=9.75u rise=last from=320n to=400n
meas tran dacp_l when i(vdpl)=9.75u rise=last from=220n to=300n
meas tran dacn_l when i(vdnl)=9.75u rise=last from=320n to=400n
meas tran dacp_s when i(vdps)=0.987u rise=last from=220n to=300n
meas tran dacn_s when i(vdns)=0.987u rise=last from=320n to=400n
let delay_dacp_h_ns = (dacp_h - in_rise_h)*1e9
let delay_dacn_h_ns = (dacn_h - in_fall_h)*1e9
let delay_dacp_l_ns = (dacp_l - in_rise_l)*1e9
let delay_dacn_l_ns = (dacn_l - in_fall_l)*1e9
let asym_h_ns = abs(delay_dacp_h_ns - delay_dacn_h_ns)
let asym_l_ns = abs(delay_dacp_l_ns - delay_dacn_l_ns)
print delay_dacp_h_ns delay_dacn_h_ns asym_h_ns delay_dacp_l_ns delay_dacn_l_ns asym_l_ns

* smallest cell against the largest, same variant
let delay_dacp_7_ns = (dacp_s - in_rise_h)*1e9
let delay_dacn_7_ns = (dacn_s - in_fall_h)*1e9
let spread_ns = max(abs(delay_dacp_7_ns - delay_dacp_h_ns), abs(delay_dacn_7_ns - delay_dacn_h_ns))
print delay_dacp_7_ns delay_dacn_7_ns spread_ns

* static supply current after the last timed edge
meas tran ish_h avg i(vshh) from=400n to=440n
meas tran ish_l avg i(vshl) from=400n to=440n
let ish_static_na = max(abs(ish_h), abs(ish_l))*1e9
print ish_static_na

* parked levels with in still toggling
meas tran park_sh avg v(sh) from=560n to=800n
meas tran park_sbh avg v(sbh) from=560n to=800n
meas tran park_sl avg v(sl) from=560n to=800n
meas tran park_sbl avg v(sbl) from=560n to=800n
print park_sh park_sbh park_sl park_sbl
.endc
.end
