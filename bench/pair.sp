md_input pair distortion bench
.include spice/md_bias.spice
.include spice/md_input.spice

vdd vdd 0 {vdd}

* reference, 20 uA into md_bias as in the driver
iref vdd iref 20u
xbias vdd 0 iref vdd vbn vbp md_bias

* 400 mV peak-to-peak differential at 100 kHz on a mid-supply common mode,
* through the 1 kOhm source resistance of the driver's benches
vsp sp 0 dc {vdd/2} sin({vdd/2} 0.1 100k)
vsn sn 0 dc {vdd/2} sin({vdd/2} -0.1 100k)
rsp sp inp 1k
rsn sn inn 1k

xdut 0 inp inn da db vbn md_input

* hold the drains at the mirror input level, reading their currents
vhold hold 0 {vdd-1}
vda hold da 0
vdb hold db 0

.control
save i(vda) i(vdb)

* settle for two periods, then keep four at a fixed 10 ns step
tran 10n 60u 0 10n
write pair.raw i(vda) i(vdb)
meas tran ida avg i(vda) from=20u to=60u
meas tran idb avg i(vdb) from=20u to=60u
let ida_ua = ida*1e6
let idb_ua = idb*1e6
print ida_ua idb_ua
.endc
.end
