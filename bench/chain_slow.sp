mallard-sine bench, slowest clock
.include spice/mallard_sine.spice
.include bench/phase_to_full.inc
.include bench/sine_supply.inc
.include bench/sine_nodeset.inc
.include bench/sine_refs.inc
ren en vdd 10k

* The phases step at a 32 kHz clock, one step every 31.25 us, from the park state
* up, with run high. The guard must not park a source that runs this slowly.
.param tfirst=10u
.param tstep=31.25u
.csparam tfirst={tfirst}
vrun run 0 {vddd}
vrst rst_n 0 {vddd}
vclk clk 0 0

xdut vdd 0 vddd clk rst_n run en iref irefs trim2 trim1 trim0 outp outn mallard_sine

* tissue load
rload outp load 1k
vsense load outn 0

* Hold the truncation error tighter than ngspice's default, which lost its step
* when the guard parked the shifters or the phases stepped.
.option trtol=1

.control
set num_threads=1

* Direct iteration and gmin and source stepping never find this operating point,
* and the transient operating point finds it from vss with a 10 ns step.
optran 0 0 0 10n 10u 0
save i(vsense) v(xdut.park_n) v(xdut.vsh)

* lowest park_n from 2 us after the first step to the end
let tfrom = tfirst + 2u
tran 20n 200u 0 200n
meas tran park_min min v(xdut.park_n) from=$&tfrom to=200u
meas tran vsh_min min v(xdut.vsh) from=$&tfrom to=200u
let false_park = park_min lt 0.5*vsh_min
print park_min vsh_min false_park
.endc
.end
