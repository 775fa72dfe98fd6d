mallard-drive common-mode error and differential offset current bench
.include spice/mallard_drive.spice
.include bench/supply.inc

* inputs at mid-supply through the source resistance, +10 mV differential step at 6 us
vsp sp 0 pwl(0 {vdd/2} 6u {vdd/2} 6.01u {vdd/2+0.005})
vsn sn 0 pwl(0 {vdd/2} 6u {vdd/2} 6.01u {vdd/2-0.005})
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* tissue load
rload outp load 1k
vsense load outn 0

.control
save i(vsense) v(outp) v(outn) v(vdd)

* Output common mode and DC output current before the step, and the signed
* transconductance from the step. All come from one transient, because each
* analysis of a mismatch sample costs a whole operating-point search.
tran 100n 10u
meas tran outp_avg avg v(outp) from=4u to=6u
meas tran outn_avg avg v(outn) from=4u to=6u
meas tran supply avg v(vdd) from=4u to=6u
meas tran idc avg i(vsense) from=4u to=6u
meas tran istep avg i(vsense) from=8u to=10u
let cm_error_mv = 1e3*((outp_avg + outn_avg)/2 - supply/2)
let gm_ms = 1e3*(istep - idc)/0.01
let idc_ua = idc*1e6
let null_offset_mv = -idc_ua/gm_ms
print cm_error_mv gm_ms idc_ua null_offset_mv
.endc
.end
