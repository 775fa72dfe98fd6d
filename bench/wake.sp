mallard-drive wake bench
.include spice/mallard_drive.spice

* supply and trim code 4
.csparam half={vdd/2}
vdd vdd 0 {vdd}
rtrim2 trim2 vdd 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* reference from a kit PMOS copy on its own supply, present throughout
vrefs refs 0 {vdd}
irefd refd 0 20u
.include bench/reference.inc

* en rises at 5 us and falls at 45 us, 10 ns edges through 10 kOhm
ven enable 0 pwl(0 0 5u 0 5.01u {vdd} 45u {vdd} 45.01u 0)
ren enable en 10k

* +100 mV differential DC input for the wake run, 1 kOhm source each side
vsp sp 0 {vdd/2+0.05}
vsn sn 0 {vdd/2-0.05}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* pads and tissue load
cpadp outp 0 1p
cpadn outn 0 1p
rload outp load 1k
vsense load outn 0

.control
set num_threads=1
save i(vsense) i(vdd) v(outp) v(outn)

* wake: last time after en rises that the current is off its final value by 1 %, or
* the common mode by 30 mV, both finals taken over the last 5 us before en falls
tran 10n 45u 0 50n
write wake.raw i(vsense) i(vdd)
let cm = (v(outp) + v(outn))/2
meas tran iout_final avg i(vsense) from=40u to=45u
meas tran cm_final avg cm from=40u to=45u
let awake = time gt 5u
let iout_off = abs(i(vsense) - iout_final) gt 0.01*abs(iout_final)
let cm_off = abs(cm - cm_final) gt 0.03
let last = vecmax(awake*((iout_off + cm_off) gt 0)*time)
let wake_us = 0
if last > 5u
  let wake_us = 1e6*(last - 5u)
end
let iout_final_ua = iout_final*1e6
print iout_final_ua cm_final wake_us

* mode charge: inputs at mid-supply, the load's charge over 20 us after each edge of
* en, less the settled current over that time, which is taken over the last 5 us
* before the next edge or the end
alter vsp dc = $&half
alter vsn dc = $&half
tran 10n 85u 0 50n
meas tran q_rise integ i(vsense) from=5.01u to=25.01u
meas tran q_fall integ i(vsense) from=45.01u to=65.01u
meas tran i_on avg i(vsense) from=40u to=45u
meas tran i_off avg i(vsense) from=80u to=85u
let charge_rise_nc = 1e9*(q_rise - 20u*i_on)
let charge_fall_nc = 1e9*(q_fall - 20u*i_off)
let mode_charge_nc = (abs(charge_rise_nc) + abs(charge_fall_nc) + abs(abs(charge_rise_nc) - abs(charge_fall_nc)))/2
print charge_rise_nc charge_fall_nc mode_charge_nc
.endc
.end
