mallard-sine park bench, 100 kHz
.include spice/mallard_sine.spice
.include bench/phase_one_period.inc
.include bench/sine_supply.inc
.include bench/sine_nodeset.inc
.include bench/sine_refs.inc
ren en vdd 10k

* The phases run one period at a 3.2 MHz clock from the park state and back, as
* the counter does when run falls between its 30th and 31st step, and then hold.
.param fsine=100k
.param tstep={1/(32*fsine)}
.param tfirst=1u
.param tfall={tfirst + 29.5*tstep}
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
save i(vsense)

* differential current two periods after run falls, and its peak before
let tpark = tfall + 2/fsine
let tpark_end = tpark + 1u
tran 10n $&tpark_end 0 20n
meas tran peak_a max i(vsense) from=1u to=$&tfall
meas tran dc_a avg i(vsense) from=$&tpark to=$&tpark_end
let peak_ua = peak_a*1e6
let dc_ua = dc_a*1e6
print peak_ua dc_ua
.endc
.end
