mallard-drive start-up bench
.include spice/mallard_drive.spice

* supply ramp time, and the time at which iref steps in (0: present from the start)
.param ramp=10u iref_at=0
.param iref_start={iref_at > 0 ? 0 : 20u}
.csparam ramp={ramp} iref_at={iref_at}

* supply ramp, then the reference from a kit PMOS copy on the ramping supply
vdd vdd 0 pwl(0 0 {ramp} {vdd})
irefd refd 0 pwl(0 {iref_start} {iref_at + 1n} {iref_start} {iref_at + 1u} 20u)
vrefs refs vdd 0
.include bench/reference.inc
ren en vdd 10k
rtrim2 trim2 vdd 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
cpadp outp 0 1p
cpadn outn 0 1p

* inputs follow the mid-supply of the source
vsp sp 0 pwl(0 0 {ramp} {vdd/2})
vsn sn 0 pwl(0 0 {ramp} {vdd/2})
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* tissue load
rload outp outn 1k

.control
save v(outp) v(outn) v(vdd) i(vdd)

* run 30 us past the later of the ramp's end and the reference's arrival
let start = ramp
if iref_at > ramp
  let start = iref_at
end
let stop = start + 30u
let final = stop - 2u
tran 50n $&stop 0 50n
let cm = (v(outp) + v(outn))/2
meas tran cm_final avg cm from=$&final to=$&stop
meas tran idd_final avg i(vdd) from=$&final to=$&stop
meas tran supply avg v(vdd) from=$&final to=$&stop

* last time after that start that the common mode is more than 10 mV off its final value
let late = time gt start
let off = abs(cm - cm_final) gt 0.01
let settle_us = 1e6*(vecmax(late*off*time) - start)
if settle_us < 0
  let settle_us = 0
end
let cm_final_error_mv = 1e3*(cm_final - supply/2)
let idd_final_ma = -idd_final*1e3
print settle_us cm_final_error_mv idd_final_ma
.endc
.end
