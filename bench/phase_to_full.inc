* md_phase stand-in: from the park state up to full scale, then held
* The outputs follow vddd, as the counter's would, and each step has a 1 ns edge.
* The deck sets tfirst, the time of the first step, and tstep.

.subckt md_phase vddd vss clk rst_n run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 tick

* bits 0 to 7 high in the park state and at full scale
bph0 n0 vss v = v(vddd, vss)
rph0 n0 ph0 100
bph1 n1 vss v = v(vddd, vss)
rph1 n1 ph1 100
bph2 n2 vss v = v(vddd, vss)
rph2 n2 ph2 100
bph3 n3 vss v = v(vddd, vss)
rph3 n3 ph3 100
bph4 n4 vss v = v(vddd, vss)
rph4 n4 ph4 100
bph5 n5 vss v = v(vddd, vss)
rph5 n5 ph5 100
bph6 n6 vss v = v(vddd, vss)
rph6 n6 ph6 100
bph7 n7 vss v = v(vddd, vss)
rph7 n7 ph7 100

* bits 8 to 15 rise one a step
vc8 c8 vss pwl(0 0 {tfirst + 0*tstep} 0 {tfirst + 0*tstep + 1n} 1)
bph8 n8 vss v = v(vddd, vss)*v(c8, vss)
rph8 n8 ph8 100
vc9 c9 vss pwl(0 0 {tfirst + 1*tstep} 0 {tfirst + 1*tstep + 1n} 1)
bph9 n9 vss v = v(vddd, vss)*v(c9, vss)
rph9 n9 ph9 100
vc10 c10 vss pwl(0 0 {tfirst + 2*tstep} 0 {tfirst + 2*tstep + 1n} 1)
bph10 n10 vss v = v(vddd, vss)*v(c10, vss)
rph10 n10 ph10 100
vc11 c11 vss pwl(0 0 {tfirst + 3*tstep} 0 {tfirst + 3*tstep + 1n} 1)
bph11 n11 vss v = v(vddd, vss)*v(c11, vss)
rph11 n11 ph11 100
vc12 c12 vss pwl(0 0 {tfirst + 4*tstep} 0 {tfirst + 4*tstep + 1n} 1)
bph12 n12 vss v = v(vddd, vss)*v(c12, vss)
rph12 n12 ph12 100
vc13 c13 vss pwl(0 0 {tfirst + 5*tstep} 0 {tfirst + 5*tstep + 1n} 1)
bph13 n13 vss v = v(vddd, vss)*v(c13, vss)
rph13 n13 ph13 100
vc14 c14 vss pwl(0 0 {tfirst + 6*tstep} 0 {tfirst + 6*tstep + 1n} 1)
bph14 n14 vss v = v(vddd, vss)*v(c14, vss)
rph14 n14 ph14 100
vc15 c15 vss pwl(0 0 {tfirst + 7*tstep} 0 {tfirst + 7*tstep + 1n} 1)
bph15 n15 vss v = v(vddd, vss)*v(c15, vss)
rph15 n15 ph15 100

* tick, the parity, toggles on every step
vct ct vss pwl(0 0 {tfirst + 0*tstep} 0 {tfirst + 0*tstep + 1n} 1 {tfirst + 1*tstep} 1 {tfirst + 1*tstep + 1n} 0 {tfirst + 2*tstep} 0 {tfirst + 2*tstep + 1n} 1 {tfirst + 3*tstep} 1 {tfirst + 3*tstep + 1n} 0 {tfirst + 4*tstep} 0 {tfirst + 4*tstep + 1n} 1 {tfirst + 5*tstep} 1 {tfirst + 5*tstep + 1n} 0 {tfirst + 6*tstep} 0 {tfirst + 6*tstep + 1n} 1 {tfirst + 7*tstep} 1 {tfirst + 7*tstep + 1n} 0)
bt nt vss v = v(vddd, vss)*v(ct, vss)
rt nt tick 100

.ends md_phase
