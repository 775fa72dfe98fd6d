md_bias wake bench
.include spice/md_bias.spice

.csparam half={vdd/2}
vdd vdd 0 {vdd}

* reference from a kit PMOS copy on its own supply, present throughout
vrefs refs 0 {vdd}
irefd refd 0 20u
.include bench/reference.inc

* en rises at 20 us after the power-down, 10 ns edge through 10 kOhm
ven enable 0 pwl(0 0 20u 0 20.01u {vdd})
ren enable en 10k

xdut vdd 0 iref en vbn vbp md_bias

* Loads on vbn, the gates that it feeds in the driver. md_input has four tails
* of 160u/2u ng20, two in series on each side under the pair's sources. md_cmfb
* has four tails of 40u/2u ng5 under its pairs' sources and the string's foot
* switch of 16u/0.5u ng2. Each md_mirror_p has xm6l and xm2bbl of 8u/2u ng2.
vsa sa 0 0.9
vsb sb 0 0.9
xm2a sa vbn ta 0 sg13_hv_nmos w=160u l=2u ng=20
xm2as ta vbn 0 0 sg13_hv_nmos w=160u l=2u ng=20
xm2b sb vbn tb 0 sg13_hv_nmos w=160u l=2u ng=20
xm2bs tb vbn 0 0 sg13_hv_nmos w=160u l=2u ng=20
vcs cs 0 0.9
xm3 cs vbn 0 0 sg13_hv_nmos w=40u l=2u ng=5
xm4 cs vbn 0 0 sg13_hv_nmos w=40u l=2u ng=5
xm7 cs vbn 0 0 sg13_hv_nmos w=40u l=2u ng=5
xm8 cs vbn 0 0 sg13_hv_nmos w=40u l=2u ng=5
xmfoot foot vbn 0 0 sg13_hv_nmos w=16u l=0.5u ng=2
vpl pl 0 {vdd-1}
xm6la pl vbn 0 0 sg13_hv_nmos w=8u l=2u ng=2
xm2bbla pl vbn 0 0 sg13_hv_nmos w=8u l=2u ng=2
xm6lb pl vbn 0 0 sg13_hv_nmos w=8u l=2u ng=2
xm2bblb pl vbn 0 0 sg13_hv_nmos w=8u l=2u ng=2

* Loads on vbp. Each md_mirror_n has xm6l and xm2bbl of 23u/2u ng2, and md_cmfb
* has the string's head switch of 40u/0.5u ng4. The string of 160 units of
* 3.55 kOhm joins the head and foot switches.
vnl nl 0 1.2
xm6la_n nl vbp vdd vdd sg13_hv_pmos w=23u l=2u ng=2
xm2bbla_n nl vbp vdd vdd sg13_hv_pmos w=23u l=2u ng=2
xm6lb_n nl vbp vdd vdd sg13_hv_pmos w=23u l=2u ng=2
xm2bblb_n nl vbp vdd vdd sg13_hv_pmos w=23u l=2u ng=2
xmhead head vbp vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4
rstring head foot 568k

.control
save v(en) v(vbn) v(vbp)

* wake: last time after en crosses VDD/2 that vbn or vbp is off its final value by
* 1 %, both finals taken over the last 2 us
tran 5n 40u
meas tran t_en when v(en)=half rise=1
meas tran vbn_final avg v(vbn) from=38u to=40u
meas tran vbp_final avg v(vbp) from=38u to=40u
let awake = time gt t_en
let vbn_off = abs(v(vbn) - vbn_final) gt 0.01*abs(vbn_final)
let vbp_off = abs(v(vbp) - vbp_final) gt 0.01*abs(vbp_final)
let last = vecmax(awake*((vbn_off + vbp_off) gt 0)*time)
let wake_us = 1e6*(last - t_en)
print vbn_final vbp_final wake_us
.endc
.end
