mallard-drive step bench
.include spice/mallard_drive.spice
.include bench/supply.inc

* differential step from -100 mV to +100 mV at 2 us and back at 4 us, 10 ns edges
vsp sp 0 pulse({vdd/2-0.05} {vdd/2+0.05} 2u 10n 10n 2u 10u)
vsn sn 0 pulse({vdd/2+0.05} {vdd/2-0.05} 2u 10n 10n 2u 10u)
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* tissue load
rload outp load 1k
vsense load outn 0

.control
save i(vsense)
tran 1n 6u 0 5n
write step.raw i(vsense)
.endc
.end
