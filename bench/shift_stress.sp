mallard-drive sine source gate stress bench, shifters and guard

* supplies, vsh from its stand-in level
* vddd falls to 0 at 10 us with the source running, returns at 150 us, falls again
* at 190 us with en low and returns at 230 us.
vdd vdd 0 {vdd}
vsh vsh 0 {vdd*4/3-1.6}
vddd vddd 0 pwl(0 {vddd} 10u {vddd} 10.001u 0 150u 0 150.001u {vddd}
+ 190u {vddd} 190.001u 0 230u 0 230.001u {vddd})

* en low from 170 us to 210 us, with vbn stopped meanwhile
ven en 0 pwl(0 {vdd} 170u {vdd} 170.001u 0 210u 0 210.001u {vdd})
ibn vdd vbn pwl(0 2u 170u 2u 170.001u 0 210u 0 210.001u 2u)
xmbn vbn vbn 0 0 sg13_hv_nmos w=4u l=4u ng=1

* phase and tick from vddd logic, 1 ns edges through 100 Ohm, toggling every 1 us
vclk clock 0 pulse(0 1 1u 1n 1n 999n 2u)
bdrive drive 0 v = v(vddd)*v(clock)
rinh drive inh 100
rinl drive inl 100
rint drive intick 100

xh vddd vsh 0 inh park_n sh sbh md_shift_h units=69
xl vddd vsh 0 inl park_n sl sbl md_shift_l units=69
xt vddd vsh 0 intick vsh tick_hv tickb md_shift_l units=7
xg vdd 0 vsh en tick_hv park_n vbn md_guard

* gate capacitance of the largest cells' switch pairs
* Kit devices here, with their channels held at the common node's level, stalled the
* step control at the outputs' edges.
csh sh 0 0.15p
csbh sbh 0 0.15p
csl sl 0 0.15p
csbl sbl 0 0.15p

* the other 14 shifters' park inputs
cpark park_n 0 0.4p

* The configuration's tighter relative tolerance stalled this run on a too-small
* step at the shifters' output edges, at a different edge at each corner.
.option reltol=1e-3



.control
set num_threads=1

* every net of the three cells
save v(vddd) v(vsh) v(en) v(vbn) v(inh) v(inl) v(intick) v(sh)
save v(sbh) v(sl) v(sbl) v(tick_hv) v(tickb) v(park_n) v(xh.dq) v(xh.d2)
save v(xh.dp) v(xh.p) v(xh.q) v(xh.np) v(xh.nq) v(xh.park) v(xh.p1) v(xh.q1)
save v(xl.dq) v(xl.d2) v(xl.dp) v(xl.p) v(xl.q) v(xl.np) v(xl.nq) v(xl.park)
save v(xl.p1) v(xl.q1) v(xt.dq) v(xt.d2) v(xt.dp) v(xt.p) v(xt.q) v(xt.np)
save v(xt.nq) v(xt.park) v(xt.p1) v(xt.q1) v(xg.eng) v(xg.tb0) v(xg.tb) v(xg.tk0) v(xg.tk) v(xg.rd) v(xg.rs)
save v(xg.fd) v(xg.fs) v(xg.rr) v(xg.ra) v(xg.rf) v(xg.fa) v(xg.tn) v(xg.x1)
save v(xg.x2) v(xg.y) v(xg.ya)

* The run stalled on a too-small step at an input edge 5 us after vddd returned,
* with a 20 ns step limit and with 10 ns; 50 ns passes.
tran 10n 260u 0 50n
write stress.raw
.endc
.end
