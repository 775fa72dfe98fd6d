mallard-sine chain bench, 1 MHz
.include spice/mallard_sine.spice
.include bench/phase_running.inc
.include bench/sine_supply.inc
.include bench/sine_nodeset.inc
.include bench/sine_refs.inc
ren en vdd 10k

* The phases run from the park state, one step a clock at 32 times the sine
* frequency from 1 us on, with run high.
.param fsine=1meg
.param tstep={1/(32*fsine)}
.param tfirst=1u
.csparam fsine={fsine}
.csparam tfirst={tfirst}
.csparam supply={vdd}
vrun run 0 {vddd}
vrst rst_n 0 {vddd}
vclk clk 0 0

xdut vdd 0 vddd clk rst_n run en iref irefs trim2 trim1 trim0 outp outn mallard_sine

* tissue load
rload outp load 1k
vsense load outn 0

* Hold the truncation error tighter than ngspice's default, which lost its step at
* the first steps of the phases.
.option trtol=1

.control
set num_threads=1

* Direct iteration and gmin and source stepping never find this operating point,
* and the transient operating point finds it from vss with a 10 ns step.
optran 0 0 0 10n 10u 0
save i(vsense) i(vdd) v(xdut.dacp) v(xdut.dacn)

* Half a period to settle and one to measure. At tt this gives the figures of a
* whole period's settling within 0.01 dB and 0.01 uA, and a quarter period's
* settling moved the THD by 0.1 dB.
let period = 1/fsine
let tstop = 1.5*period + tfirst
tran 1n $&tstop 0 2n
write chain.raw i(vsense)
let tfrom = tstop - period
meas tran idd_avg avg i(vdd) from=$&tfrom to=$&tstop
meas tran dacp_avg avg v(xdut.dacp) from=$&tfrom to=$&tstop
meas tran dacn_avg avg v(xdut.dacn) from=$&tfrom to=$&tstop
let idd_ma = -idd_avg*1e3
let source_cm_v = (dacp_avg + dacn_avg)/2
let source_cm_mv = (source_cm_v - supply/2)*1e3
print idd_ma source_cm_v source_cm_mv
.endc
.end
