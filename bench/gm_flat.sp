mallard-drive transconductance flatness bench
.include spice/mallard_drive.spice
.include bench/supply.inc

* differential AC input, 1 V in all, 1 kOhm source each side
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
ac dec 50 1k 10meg
let gm = mag(i(vsense))
meas ac gm_10k find gm at=10e3
meas ac gm_1meg find gm at=1e6
let gm_10k_ms = gm_10k*1e3
let gm_droop_pct = 100*abs(gm_1meg/gm_10k - 1)
print gm_10k_ms gm_droop_pct
.endc
.end
