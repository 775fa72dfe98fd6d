mallard-drive output impedance bench
.include spice/mallard_drive.spice
.include bench/supply.inc

* inputs held at mid-supply through the source resistance
vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 mallard_drive

* DC path for the differential mode, open above 1 Hz
ldc outp outn 1G

* 1 A differential test current into outp
itest outn outp dc 0 ac 1

.control
save v(outp) v(outn)
ac dec 20 100 10meg
write zout.raw v(outp) v(outn)
.endc
.end
