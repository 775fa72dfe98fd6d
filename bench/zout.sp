mallard-drive output impedance bench
.include spice/mallard_drive.spice
.include bench/supply.inc

* inputs held at mid-supply through the source resistance
vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* DC path for the differential mode, open above 1 Hz
ldc outp outn 1G

* 1 A differential test current into outp
itest outn outp dc 0 ac 1

.control
save v(outp) v(outn)
ac dec 20 100 10meg
write zout.raw v(outp) v(outn)

* phase of the differential impedance at 1 MHz, for the error budget
let zdiff_phase = cph(v(outp) - v(outn))
meas ac zdiff_1meg_rad find zdiff_phase at=1e6
let zdiff_1meg_deg = zdiff_1meg_rad*180/pi
print zdiff_1meg_deg
.endc
.end
