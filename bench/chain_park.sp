mallard-sine park bench, 100 kHz
.include spice/mallard_sine.spice
.include bench/phase_last_steps.inc
.include bench/sine_supply.inc
.include bench/sine_nodeset.inc
.include bench/sine_refs.inc
ren en vdd 10k

* The phases take the counter's last steps into the park state at a 3.2 MHz clock,
* as the counter does when run falls two steps before park, and then hold.
.param fsine=100k
.param tstep={1/(32*fsine)}
.param tfirst=1u
.param tfall={tfirst + 1.5*tstep}
.csparam tfall={tfall}
.csparam fsine={fsine}
vrun run 0 {vddd}
vrst rst_n 0 {vddd}
vclk clk 0 0

xdut vdd 0 vddd clk rst_n run en iref irefs trim2 trim1 trim0 outp outn mallard_sine

* tissue load
rload outp load 1k
vsense load outn 0

.option trtol=1

.control
set num_threads=1

* Direct iteration and gmin and source stepping never find this operating point,
* and the transient operating point finds it from vss with a 10 ns step.
optran 0 0 0 10n 10u 0
save i(vsense)

* differential current two periods after run falls, and its peak before
let tpark = tfall + 2/fsine
let tpark_end = tpark + 1u
tran 10n $&tpark_end 0 20n
meas tran peak_a min i(vsense) from=1u to=$&tfall
meas tran dc_a avg i(vsense) from=$&tpark to=$&tpark_end
let peak_ua = peak_a*1e6
let dc_ua = dc_a*1e6
print peak_ua dc_ua
.endc
.end
