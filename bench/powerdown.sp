mallard-drive power-down bench
.include spice/mallard_drive.spice

* driver supply through its own pin, trim code 4
.csparam supply={vdd}
.param pd_end=1.01m
.csparam pd_end={pd_end}
vdd vdd 0 {vdd}
vpin vdd vdd_pin 0
rtrim2 trim2 vdd 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* reference from a kit PMOS copy on its own supply, present throughout
vrefs refs 0 {vdd}
irefd refd 0 20u
.include bench/reference.inc

* en falls at 10 us, through 10 kOhm
ven enable 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
ren enable en 10k

* inputs parked at mid-supply
vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd_pin 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* pads, tissue load, and the output holds, open for the supply run
cpadp outp 0 1p
cpadn outn 0 1p
rload outp outn 1k
vholdp holdp 0 0.9
vholdn holdn 0 0.9
rholdp holdp outp 1e15
rholdn holdn outn 1e15

* With every cell extracted, the run with the outputs held at VDD - 0.9 V stopped on
* a too-small step 1 us after en falls, while the floating string swings down from
* vdd. The tighter truncation-error bound keeps the steps short there.
.option trtol=1

.control
set num_threads=1
save i(vpin) vholdp#branch vholdn#branch v(outp) v(outn)

* supply current 1 ms after en falls, and at the end of the run
* The run ends at pd_end, 1 ms after en falls unless a sweep sets it longer.
tran 1u $&pd_end 0 10u
write powerdown.raw i(vpin)
meas tran idd_on find i(vpin) at=9.9u
meas tran idd_1ms find i(vpin) at=1.01m
meas tran idd_end find i(vpin) at=$&pd_end
meas tran outp_end find v(outp) at=$&pd_end
meas tran outn_end find v(outn) at=$&pd_end
let pd_idd_ua = idd_1ms*1e6
let pd_idd_end_ua = idd_end*1e6
let pd_on_ma = idd_on*1e3
print pd_on_ma pd_idd_ua pd_idd_end_ua outp_end outn_end

* current into each output 1 ms after en falls, both held at 0.9 V, then at VDD - 0.9 V
* The hold sources take the current that leaves each output, so the sign is turned
* to give the current into the output. Each level runs in its own plot, so its
* figures are kept in variables.
alter rload resistance = 1e15
alter rholdp resistance = 1
alter rholdn resistance = 1
tran 1u 1.01m 0 10u
meas tran ileak_p find vholdp#branch at=1.01m
meas tran ileak_n find vholdn#branch at=1.01m
let leak_p_low_na = -ileak_p*1e9
let leak_n_low_na = -ileak_n*1e9
print leak_p_low_na leak_n_low_na
let low = (abs(leak_p_low_na) + abs(leak_n_low_na) + abs(abs(leak_p_low_na) - abs(leak_n_low_na)))/2
set worst_low = "$&low"
alter vholdp dc = $&supply - 0.9
alter vholdn dc = $&supply - 0.9
tran 1u 1.01m 0 10u
meas tran ileak_p find vholdp#branch at=1.01m
meas tran ileak_n find vholdn#branch at=1.01m
let leak_p_high_na = -ileak_p*1e9
let leak_n_high_na = -ileak_n*1e9
print leak_p_high_na leak_n_high_na

* largest magnitude of the four
let high = (abs(leak_p_high_na) + abs(leak_n_high_na) + abs(abs(leak_p_high_na) - abs(leak_n_high_na)))/2
let low = $worst_low
let pd_leak_na = (low + high + abs(low - high))/2
print pd_leak_na
.endc
.end
