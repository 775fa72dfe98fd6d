mallard-drive supply current bench
.include spice/mallard_drive.spice
.include bench/supply.inc

* inputs at mid-supply through the source resistance
vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}
rsp sp inp 1k
rsn sn inn 1k

* driver supply pin alone, without the bench's reference current
vpin vdd vdd_pin 0
xdut vdd_pin 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* tissue load
rload outp outn 1k

.control
save i(vpin)
tran 10n 10u
meas tran ipin avg i(vpin) from=8u to=10u
let idd_ma = ipin*1e3
print idd_ma
.endc
.end
