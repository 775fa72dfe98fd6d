mallard-drive start-up bench
.include spice/mallard_drive.spice

* supply ramp over 10 us with the reference present
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref 20u
rtrim2 trim2 vdd 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
cpadp outp 0 1p
cpadn outn 0 1p

* inputs follow the mid-supply of the source
vsp sp 0 pwl(0 0 10u {vdd/2})
vsn sn 0 pwl(0 0 10u {vdd/2})
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 mallard_drive

* tissue load
rload outp outn 1k

.control
save v(outp) v(outn) v(vdd) i(vdd)
tran 10n 40u
let cm = (v(outp) + v(outn))/2
meas tran cm_final avg cm from=38u to=40u
meas tran idd_final avg i(vdd) from=38u to=40u
meas tran supply avg v(vdd) from=38u to=40u

* last time after the ramp that the common mode is more than 10 mV off its final value
let late = time gt 10u
let off = abs(cm - cm_final) gt 0.01
let settle_us = 1e6*(vecmax(late*off*time) - 10u)
if settle_us < 0
  let settle_us = 0
end
let cm_final_error_mv = 1e3*(cm_final - supply/2)
let idd_final_ma = -idd_final*1e3
print settle_us cm_final_error_mv idd_final_ma
.endc
.end
