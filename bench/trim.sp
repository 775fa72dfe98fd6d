mallard-drive trim step bench
.include spice/mallard_drive.spice

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 20u
ren en vdd 10k

* trim code counts from 0 to 7, 5 us on each code, 10 ns edges
.param dwell=5u
vcode0 code0 0 pulse(0 {vdd} {dwell} 10n 10n {dwell-10n} {2*dwell})
vcode1 code1 0 pulse(0 {vdd} {2*dwell} 10n 10n {2*dwell-10n} {4*dwell})
vcode2 code2 0 pulse(0 {vdd} {4*dwell} 10n 10n {4*dwell-10n} {8*dwell})
rtrim0 code0 trim0 10k
rtrim1 code1 trim1 10k
rtrim2 code2 trim2 10k

* inputs at mid-supply through the source resistance
vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* pads and tissue load
cpadp outp 0 1p
cpadn outn 0 1p
rload outp outn 1k

.control
save v(outp) v(outn) v(vdd)
tran 50n 40u 0 50n
let cm = (v(outp) + v(outn))/2

* common mode over the last microsecond of each code
* The windows are written out for a 5 us dwell and must move with it.
meas tran supply avg v(vdd) from=0 to=40u
meas tran cm0 avg cm from=4u to=5u
meas tran cm1 avg cm from=9u to=10u
meas tran cm2 avg cm from=14u to=15u
meas tran cm3 avg cm from=19u to=20u
meas tran cm4 avg cm from=24u to=25u
meas tran cm5 avg cm from=29u to=30u
meas tran cm6 avg cm from=34u to=35u
meas tran cm7 avg cm from=39u to=40u
let cm_code0_mv = 1e3*(cm0 - supply/2)
let cm_code1_mv = 1e3*(cm1 - supply/2)
let cm_code2_mv = 1e3*(cm2 - supply/2)
let cm_code3_mv = 1e3*(cm3 - supply/2)
let cm_code4_mv = 1e3*(cm4 - supply/2)
let cm_code5_mv = 1e3*(cm5 - supply/2)
let cm_code6_mv = 1e3*(cm6 - supply/2)
let cm_code7_mv = 1e3*(cm7 - supply/2)
print cm_code0_mv cm_code1_mv cm_code2_mv cm_code3_mv
print cm_code4_mv cm_code5_mv cm_code6_mv cm_code7_mv

* seven steps against one string unit each
let level = vector(8)
let level[0] = cm_code0_mv
let level[1] = cm_code1_mv
let level[2] = cm_code2_mv
let level[3] = cm_code3_mv
let level[4] = cm_code4_mv
let level[5] = cm_code5_mv
let level[6] = cm_code6_mv
let level[7] = cm_code7_mv
let step = level[1,7] - level[0,6]
let unit_mv = 1e3*supply/160
let step_min_mv = vecmin(step)
let step_max_mv = vecmax(step)
let step_error_pct = 100*vecmax(abs(step/unit_mv - 1))
print step_min_mv step_max_mv step_error_pct
.endc
.end
