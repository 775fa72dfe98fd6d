mallard-drive drive bench
.include spice/mallard_drive.spice
.include bench/supply.inc

* 400 mV peak-to-peak differential at 100 kHz, 1 kOhm source each side
vsp sp 0 sin({vdd/2} 0.1 100k)
vsn sn 0 sin({vdd/2} -0.1 100k)
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* tissue load
rload outp load 1k
vsense load outn 0

.control
save i(vsense) v(outp) v(outn)
tran 50n 50u 0 50n
meas tran iout_pp pp i(vsense) from=30u to=50u
meas tran outp_avg avg v(outp) from=30u to=50u
meas tran outn_avg avg v(outn) from=30u to=50u
let iout_pp_ua = iout_pp*1e6
let out_cm_v = (outp_avg + outn_avg)/2
print iout_pp_ua out_cm_v
.endc
.end
