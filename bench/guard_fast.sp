mallard-drive sine source guard bench at the fastest clock

* supplies, vsh from its stand-in level
.param vsh={vdd*4/3-1.6}
.csparam vsh={vdd*4/3-1.6}
vsh vsh 0 {vsh}
ven en 0 {vdd}

* vbn from the diode that md_sine holds, on its own supply
vbs bs 0 {vdd}
ibn bs vbn 2u
xmbn vbn vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1

* tick toggling every 31.25 ns, a 32 MHz clock
vt tick 0 pulse(0 {vsh} 100n 1n 1n 30.25n 62.5n)

xg vdd 0 vsh en tick park_n vbn md_guard
cpark park_n 0 0.5p
vdd vdd 0 {vdd}

.control
set num_threads=1
save v(park_n) i(vsh) i(ven)
tran 1n 4u 0 1n

* park_n held high, and the supply current from vsh and en
meas tran fast_low min v(park_n) from=1u to=4u
let false_park_fast = fast_low lt vsh/2
meas tran fast_vsh avg i(vsh) from=1u to=4u
meas tran fast_en avg i(ven) from=1u to=4u
let idd_fast_ua = -(fast_vsh + fast_en)*1e6
print false_park_fast idd_fast_ua
.endc
.end
