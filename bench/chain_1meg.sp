mallard-sine chain bench, 1 MHz
.include spice/mallard_sine.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include build/spice/md_phase.spice
.include bench/sine_supply.inc
.include bench/sine_nodeset.inc
.include bench/sine_refs.inc
ren en vdd 10k

* clock at 32 times the sine frequency, reset for the first 200 ns, run high
.param fsine=1meg
.param tclk={1/(32*fsine)}
.csparam fsine={fsine}
.csparam supply={vdd}
vclk clk_src 0 pulse(0 {vddd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 200n 0 201n {vddd})
rrst rst_src rst_n 100
vrun run_src 0 {vddd}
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
save i(vsense) i(vdd) v(xdut.dacp) v(xdut.dacn)

* one period to settle and one to measure
let period = 1/fsine
let tstop = 2*period + 200n
tran 0.5n $&tstop 0 1n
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
