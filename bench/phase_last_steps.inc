* md_phase stand-in: the counter's last four steps into the park state, then held
* It starts at 16'h000f and sets bits 4 to 7 one a step. The guard holds the
* shifters parked until the first edge of tick, so the first step releases them
* and the source runs three steps before it parks. The outputs follow vddd with
* 1 ns edges and the counter's 100 Ohm. The deck sets tfirst, the time of the
* first step, and tstep.

.subckt md_phase vddd vss clk rst_n run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 tick

* bits 0 to 3 high, 8 to 15 low
bph0 n0 vss v = v(vddd, vss)
bph1 n1 vss v = v(vddd, vss)
bph2 n2 vss v = v(vddd, vss)
bph3 n3 vss v = v(vddd, vss)
bph8 n8 vss v = 0
bph9 n9 vss v = 0
bph10 n10 vss v = 0
bph11 n11 vss v = 0
bph12 n12 vss v = 0
bph13 n13 vss v = 0
bph14 n14 vss v = 0
bph15 n15 vss v = 0

* bits 4 to 7 rise on the four steps
vc4 c4 vss pwl(0 0 {tfirst + 0*tstep} 0 {tfirst + 0*tstep + 1n} 1)
bph4 n4 vss v = v(vddd, vss)*v(c4, vss)
vc5 c5 vss pwl(0 0 {tfirst + 1*tstep} 0 {tfirst + 1*tstep + 1n} 1)
bph5 n5 vss v = v(vddd, vss)*v(c5, vss)
vc6 c6 vss pwl(0 0 {tfirst + 2*tstep} 0 {tfirst + 2*tstep + 1n} 1)
bph6 n6 vss v = v(vddd, vss)*v(c6, vss)
vc7 c7 vss pwl(0 0 {tfirst + 3*tstep} 0 {tfirst + 3*tstep + 1n} 1)
bph7 n7 vss v = v(vddd, vss)*v(c7, vss)

* tick, the parity, toggles on each step
vct ct vss pulse(0 1 {tfirst} 1n 1n {tstep - 1n} {2*tstep} 2)
bt nt vss v = v(vddd, vss)*v(ct, vss)

* outputs through the counter's resistance
rph0 n0 ph0 100
rph1 n1 ph1 100
rph2 n2 ph2 100
rph3 n3 ph3 100
rph4 n4 ph4 100
rph5 n5 ph5 100
rph6 n6 ph6 100
rph7 n7 ph7 100
rph8 n8 ph8 100
rph9 n9 ph9 100
rph10 n10 ph10 100
rph11 n11 ph11 100
rph12 n12 ph12 100
rph13 n13 ph13 100
rph14 n14 ph14 100
rph15 n15 ph15 100
rt nt tick 100

.ends md_phase
