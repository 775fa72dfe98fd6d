mallard-sine bench, clock stopped at full scale
.include spice/mallard_sine.spice
.include bench/phase_to_full.inc
.include bench/sine_supply.inc
.include bench/sine_nodeset.inc
.include bench/sine_refs.inc
ren en vdd 10k

* The phases step from the park state to full scale (ph = 16'hffff) at a 3.2 MHz
* clock and hold there with run high, as they do when the clock stops.
.param tfirst=1u
.param tstep=312.5n
.param toff={tfirst + 7*tstep}
.csparam toff={toff}
vrun run 0 {vddd}
vrst rst_n 0 {vddd}
vclk clk 0 0

xdut vdd 0 vddd clk rst_n run en iref irefs trim2 trim1 trim0 outp outn mallard_sine

* tissue load
rload outp load 1k
vsense load outn 0

* Hold the truncation error tighter than ngspice's default, which lost its step
* when the guard parked the shifters.
.option trtol=1

.control
set num_threads=1

* Direct iteration and gmin and source stepping never find this operating point,
* and the transient operating point finds it from vss with a 10 ns step.
optran 0 0 0 10n 10u 0
save i(vsense) v(xdut.park_n)

* differential current 200 us after the last step, and at full scale before
let tjudge = toff + 200u
let tjudge_end = tjudge + 1u
let tfull = toff + 0.8u
tran 10n $&tjudge_end 0 100n
meas tran full_a find i(vsense) at=$&tfull
meas tran dc_a avg i(vsense) from=$&tjudge to=$&tjudge_end
let full_ua = full_a*1e6
let dc_ua = dc_a*1e6
print full_ua dc_ua
.endc
.end
