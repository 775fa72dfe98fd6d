mallard-drive THD at 10 kHz, 5 kOhm bench
.include spice/mallard_drive.spice
.include bench/supply.inc

* differential sine, amplitude set below for 400 uA peak-to-peak
.param amp=0.1
vsp sp 0 dc {vdd/2} sin({vdd/2} {amp} 10k) ac 0.5
vsn sn 0 dc {vdd/2} sin({vdd/2} {-amp} 10k) ac 0.5 180
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* tissue load
rload outp load 5k
vsense load outn 0

.control
save i(vsense)

* scale the input from the small-signal transconductance
ac lin 1 10k 10k
let amp_v = 100e-6/mag(i(vsense))
set amp_val = $&amp_v
alterparam amp = $amp_val
reset

tran 100n 220u 0 100n
write thd.raw i(vsense)
meas tran iout_pp pp i(vsense) from=120u to=220u
let iout_pp_ua = iout_pp*1e6
let amp_mv = $amp_val*1e3
print iout_pp_ua amp_mv
.endc
.end
