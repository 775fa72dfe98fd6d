mallard-drive differential offset current bench
.include spice/mallard_drive.spice
.include bench/supply.inc

* inputs at mid-supply through the source resistance, 1 V differential AC
vsp sp 0 dc {vdd/2} ac 0.5
vsn sn 0 dc {vdd/2} ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* tissue load
rload outp load 1k
vsense load outn 0

.control
save i(vsense)

* transconductance at 10 kHz, signed
ac lin 1 10k 10k
let gm_ms = 1e3*re(i(vsense))
print gm_ms
set gm_value = $&gm_ms

* DC output current from the settled end of the transient
tran 100n 10u
meas tran idc avg i(vsense) from=8u to=10u
let idc_ua = idc*1e6
let null_offset_mv = -idc_ua/$gm_value
print idc_ua null_offset_mv
.endc
.end
