mallard-sine power-down bench
.include spice/mallard_sine.spice
.include bench/phase_to_full.inc
.include bench/sine_supply.inc
.include bench/sine_nodeset.inc

* The source and driver draw from vdd through their own pin. The references come
* from kit PMOS copies on their own supply, so that each pin can stop.
vpin vdd vdd_pin 0
vrefd refs_diode 0 {vdd}
irefd refd 0 20u
xmrefd refd refd refs_diode refs_diode sg13_hv_pmos w=10u l=4u ng=1
xmrefc iref_copy refd refs_diode refs_diode sg13_hv_pmos w=10u l=4u ng=1
xmrefcs irefs_copy refd refs_diode refs_diode sg13_hv_pmos w=10u l=4u ng=1
.nodeset v(iref_copy)=1 v(irefs_copy)=1

* The phases step at a 3.2 MHz clock with run high, en falls through 10 kOhm
* between the third and fourth step, and the clock runs on for five more steps
* before it is held at full scale.
.param tfirst=1u
.param tstep=312.5n
.param ten={tfirst + 2.5*tstep}
.csparam ten={ten}
ven enable 0 pwl(0 {vdd} {ten} {vdd} {ten+10n} 0)
ren enable en 10k
vrun run 0 {vddd}
vrst rst_n 0 {vddd}
vclk clk 0 0

xdut vdd_pin 0 vddd clk rst_n run en iref_copy irefs_copy trim2 trim1 trim0 outp outn mallard_sine

* tissue load
rload outp outn 1k

* Hold the truncation error tighter than ngspice's default, which lost its step
* when the guard parked the shifters or the phases stepped.
.option trtol=1

.control
set num_threads=1

* Direct iteration and gmin and source stepping never find this operating point,
* and the transient operating point finds it from vss with a 10 ns step.
optran 0 0 0 10n 10u 0
save i(vpin) v(outp) v(outn)

* supply current 1 ms after en falls
let tjudge = ten + 1m
let tend = tjudge + 10u
tran 100n $&tend 0 2u
meas tran idd_on find i(vpin) at=0.9u
meas tran idd_pd avg i(vpin) from=$&tjudge to=$&tend
let pd_on_ma = idd_on*1e3
let pd_idd_ua = idd_pd*1e6
print pd_on_ma pd_idd_ua
.endc
.end
