mallard-drive common-mode error bench
.include spice/mallard_drive.spice
.include bench/supply.inc

* inputs at mid-supply through the source resistance
vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* tissue load
rload outp outn 1k

.control
save v(outp) v(outn) v(vdd)
tran 100n 10u
meas tran outp_avg avg v(outp) from=8u to=10u
meas tran outn_avg avg v(outn) from=8u to=10u
meas tran supply avg v(vdd) from=8u to=10u
let cm_error_mv = 1e3*((outp_avg + outn_avg)/2 - supply/2)
print cm_error_mv
.endc
.end
