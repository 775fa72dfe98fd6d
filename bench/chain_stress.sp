mallard-sine gate stress bench, the sine source
.include bench/phase_running.inc
.include bench/sine_nodeset.inc

* The source's blocks as in mallard_sine, with a stand-in of md_phase. The
* driver's own gate stress bench judges the driver, whose inputs load dacp and
* dacn here with a capacitance of the order of its input pair's gates.
.subckt source vdd vss vddd clk rst_n run en irefs dacp dacn

* phases and tick, on vddd
xphase vddd vss clk rst_n run ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 tick md_phase

* shifters to vsh, cells 0 to 7 park on dacp and 8 to 15 on dacn
* Each shifter's output stage scales with its cell's weight.
xshift0 vddd vsh vss ph0 park_n s0 sb0 md_shift_h units=7
xshift1 vddd vsh vss ph1 park_n s1 sb1 md_shift_h units=20
xshift2 vddd vsh vss ph2 park_n s2 sb2 md_shift_h units=33
xshift3 vddd vsh vss ph3 park_n s3 sb3 md_shift_h units=44
xshift4 vddd vsh vss ph4 park_n s4 sb4 md_shift_h units=54
xshift5 vddd vsh vss ph5 park_n s5 sb5 md_shift_h units=61
xshift6 vddd vsh vss ph6 park_n s6 sb6 md_shift_h units=67
xshift7 vddd vsh vss ph7 park_n s7 sb7 md_shift_h units=69
xshift8 vddd vsh vss ph8 park_n s8 sb8 md_shift_l units=69
xshift9 vddd vsh vss ph9 park_n s9 sb9 md_shift_l units=67
xshift10 vddd vsh vss ph10 park_n s10 sb10 md_shift_l units=61
xshift11 vddd vsh vss ph11 park_n s11 sb11 md_shift_l units=54
xshift12 vddd vsh vss ph12 park_n s12 sb12 md_shift_l units=44
xshift13 vddd vsh vss ph13 park_n s13 sb13 md_shift_l units=33
xshift14 vddd vsh vss ph14 park_n s14 sb14 md_shift_l units=20
xshift15 vddd vsh vss ph15 park_n s15 sb15 md_shift_l units=7

* tick for the guard
* Its force input stays at vsh, because a tick held by the guard's own park could
* never release it.
xshifttick vddd vsh vss tick vsh tick_hv tick_hvb md_shift_l units=7

* missing-tick guard
xguard vdd vss vsh en tick_hv park_n vbn md_guard

* weighted cells, loads, vcm, vsh and the guard's bias
xsine vdd vss irefs en s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 dacp dacn vsh vbn md_sine

cinp dacp vss 1p
cinn dacn vss 1p
.ends source

* The phases step every 2 us (a 500 kHz clock) from 1 us on, a whole period
* before vddd first falls, so that every cell switches both ways while vddd is
* present and the quiet stretches between the cases cost few points.
.param tfirst=1u
.param tstep=2u
vdd vdd 0 {vdd}

* vddd falls with the source running and returns 110 us later, once the guard has
* parked at every corner; it falls again with en low and returns after en has risen,
* each edge in 1 us
vddd vddd 0 pwl(0 {vddd} 66u {vddd} 67u 0 176u 0 177u {vddd}
+ 200u {vddd} 201u 0 220u 0 221u {vddd})

* en falls with vddd present and the phases stepping, rises with vddd absent, falls
* again and rises 20 us before the reference returns, with 10 ns edges through
* 10 kOhm and 1 pF of wiring
ven enable 0 pwl(0 {vdd} 190u {vdd} 190.01u 0 210u 0 210.01u {vdd}
+ 236u {vdd} 236.01u 0 251u 0 251.01u {vdd})
ren enable en 10k
cen en 0 1p

* reference, a kit PMOS copy on its own supply as in the driver's stress bench,
* off from 241 us to 271 us; the copy stops at refs when the pin is open
vrefs refs 0 {vdd}
xmrefd refd refd refs refs sg13_hv_pmos w=10u l=4u ng=1
xmrefc irefs refd refs refs sg13_hv_pmos w=10u l=4u ng=1
irefd refd 0 pwl(0 20u 241u 20u 241.1u 0 271u 0 271.1u 20u)

vrun run 0 {vddd}
vrst rst_n 0 {vddd}
vclk clk 0 0

xdut vdd 0 vddd clk rst_n run en irefs dacp dacn source

* Hold the truncation error tighter than ngspice's default, which lost its step
* when the guard parked the shifters or the phases stepped. With a 100 ns step limit
* the run stopped with a time step too small at a step of the phases after vddd had
* returned, with trapezoidal and with Gear integration; 20 ns carries it.
.option trtol=1

.control
set num_threads=1

* Direct iteration and gmin and source stepping never find this operating point,
* and the transient operating point finds it from vss with a 10 ns step.
optran 0 0 0 10n 10u 0

tran 10n 285u 0 20n
write stress.raw
.endc
.end
