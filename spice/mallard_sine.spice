* mallard_sine sine source and driver

.subckt mallard_sine vdd vss vddd clk rst_n run en iref irefs trim2 trim1 trim0 outp outn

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

* driver
xdrive vdd vss dacp dacn outp outn iref trim2 trim1 trim0 en mallard_drive

.ends mallard_sine
