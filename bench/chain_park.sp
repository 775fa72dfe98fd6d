mallard-sine park bench, 100 kHz
.include spice/mallard_sine.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/spice/md_phase.spice
.include bench/sine_supply.inc
.include bench/sine_nodeset.inc
.include bench/sine_refs.inc
ren en vdd 10k

* Step n of the counter falls on the clock's rising edge at tclk/2 + n tclk. run
* falls between steps 30 and 31, two steps before the park state, and the clock is
* held low once the counter has parked. run rises again two periods later with the
* clock, and rst_n falls four steps after that.
.param fsine=100k
.param tclk={1/(32*fsine)}
.param tfall={tclk/2 + 30.5*tclk}
.param thold={tclk/2 + 34.75*tclk}
.param trise={tfall + 2/fsine + 2u}
.param treset={trise + 4.75*tclk}
.csparam tfall={tfall}
.csparam treset={treset}
.csparam fsine={fsine}
vclkraw clk_raw 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
bclk clk_src 0 v = v(clk_raw) * ((time < {thold}) || (time > {trise - tclk/4}))
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 200n 0 201n {vddd} {treset} {vddd} {treset+1n} 0)
rrst rst_src rst_n 100
vrun run_src 0 pwl(0 {vddd} {tfall} {vddd} {tfall+1n} 0 {trise} 0 {trise+1n} {vddd})
rrun run_src run 100

xdut vdd 0 vddd clk rst_n run en iref irefs trim2 trim1 trim0 outp outn mallard_sine

* tissue load
rload outp load 1k
vsense load outn 0

* First-order integration, because with the second order the step control lost
* its step at the standard cells' clock edges.
.option maxord=1

.control
set num_threads=1
save i(vsense)

* differential current two periods after run falls, and after the reset
let tpark = tfall + 2/fsine
let tpark_end = tpark + 1u
let treset_from = treset + 10u
let treset_end = treset_from + 1u
tran 2n $&treset_end 0 10n
meas tran dc_a avg i(vsense) from=$&tpark to=$&tpark_end
meas tran reset_a avg i(vsense) from=$&treset_from to=$&treset_end
let dc_ua = dc_a*1e6
let dc_reset_ua = reset_a*1e6
print dc_ua dc_reset_ua
.endc
.end
