* md_phase stand-in: the Johnson sequence from the park state, running
* Each bit is a square wave of 32 steps, and its edges fall on the steps that the
* counter would take, with 1 ns edges and the counter's 100 Ohm. The deck sets
* tfirst, the time of the first step, and tstep.

.subckt md_phase vddd vss clk rst_n run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 tick

* bits 8 to 15 rise on steps 1 to 8 and fall 16 steps later
vc8 c8 vss pulse(0 1 {tfirst + 0*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc9 c9 vss pulse(0 1 {tfirst + 1*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc10 c10 vss pulse(0 1 {tfirst + 2*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc11 c11 vss pulse(0 1 {tfirst + 3*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc12 c12 vss pulse(0 1 {tfirst + 4*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc13 c13 vss pulse(0 1 {tfirst + 5*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc14 c14 vss pulse(0 1 {tfirst + 6*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc15 c15 vss pulse(0 1 {tfirst + 7*tstep} 1n 1n {16*tstep - 1n} {32*tstep})

* bits 0 to 7 fall on steps 9 to 16 and rise 16 steps later
vc0 c0 vss pulse(1 0 {tfirst + 8*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc1 c1 vss pulse(1 0 {tfirst + 9*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc2 c2 vss pulse(1 0 {tfirst + 10*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc3 c3 vss pulse(1 0 {tfirst + 11*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc4 c4 vss pulse(1 0 {tfirst + 12*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc5 c5 vss pulse(1 0 {tfirst + 13*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc6 c6 vss pulse(1 0 {tfirst + 14*tstep} 1n 1n {16*tstep - 1n} {32*tstep})
vc7 c7 vss pulse(1 0 {tfirst + 15*tstep} 1n 1n {16*tstep - 1n} {32*tstep})

* tick, the parity, toggles on every step
vct ct vss pulse(0 1 {tfirst} 1n 1n {tstep - 1n} {2*tstep})

* outputs on vddd
bph0 n0 vss v = v(vddd, vss)*v(c0, vss)
rph0 n0 ph0 100
bph1 n1 vss v = v(vddd, vss)*v(c1, vss)
rph1 n1 ph1 100
bph2 n2 vss v = v(vddd, vss)*v(c2, vss)
rph2 n2 ph2 100
bph3 n3 vss v = v(vddd, vss)*v(c3, vss)
rph3 n3 ph3 100
bph4 n4 vss v = v(vddd, vss)*v(c4, vss)
rph4 n4 ph4 100
bph5 n5 vss v = v(vddd, vss)*v(c5, vss)
rph5 n5 ph5 100
bph6 n6 vss v = v(vddd, vss)*v(c6, vss)
rph6 n6 ph6 100
bph7 n7 vss v = v(vddd, vss)*v(c7, vss)
rph7 n7 ph7 100
bph8 n8 vss v = v(vddd, vss)*v(c8, vss)
rph8 n8 ph8 100
bph9 n9 vss v = v(vddd, vss)*v(c9, vss)
rph9 n9 ph9 100
bph10 n10 vss v = v(vddd, vss)*v(c10, vss)
rph10 n10 ph10 100
bph11 n11 vss v = v(vddd, vss)*v(c11, vss)
rph11 n11 ph11 100
bph12 n12 vss v = v(vddd, vss)*v(c12, vss)
rph12 n12 ph12 100
bph13 n13 vss v = v(vddd, vss)*v(c13, vss)
rph13 n13 ph13 100
bph14 n14 vss v = v(vddd, vss)*v(c14, vss)
rph14 n14 ph14 100
bph15 n15 vss v = v(vddd, vss)*v(c15, vss)
rph15 n15 ph15 100
bt nt vss v = v(vddd, vss)*v(ct, vss)
rt nt tick 100

.ends md_phase
