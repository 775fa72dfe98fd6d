mallard-drive output noise bench
.include spice/mallard_drive.spice
.include bench/supply.inc

* inputs at mid-supply through the source resistance, vsp as the noise input
vsp sp 0 dc {vdd/2} ac 1
vsn sn 0 dc {vdd/2}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* tissue load
rload outp load 1k
vsense load outn 0

* .noise needs a voltage output, so hsense gives the load current as v(isense)
* at 1 V/A, and the output noise in V/rtHz reads as A/rtHz.
hsense isense 0 vsense 1

.control
noise v(isense) vsp dec 20 100 10meg
setplot noise1
write noise.raw onoise_spectrum
.endc
.end
