mallard-drive common-mode loop bench
.include spice/mallard_drive.spice

* supply, reference and trim code 4
vdd vdd 0 {vdd}
iref vdd iref 20u
rtrim2 trim2 vdd 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* inputs held at mid-supply through the source resistance
vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}
rsp sp inp 1k
rsn sn inn 1k

* driver cells as in mallard_drive, with vcmc opened between md_cmfb and the injection gates
xbias vdd 0 iref vbn vbp md_bias
xinput 0 inp inn da db vbn md_input
xmpa vdd 0 da outp copya vbn md_mirror_p
xmpb vdd 0 db outn copyb vbn md_mirror_p
xmna vdd 0 copya outn vbp vcmc_gate md_mirror_n
xmnb vdd 0 copyb outp vbp vcmc_gate md_mirror_n
xcmfb vdd 0 outp outn trim2 trim1 trim0 vcmc vbn vbp md_cmfb
xcw0 outp 0 cparasitic c=40f
xcw1 outn 0 cparasitic c=40f
xcw2 copya 0 cparasitic c=30f
xcw3 copyb 0 cparasitic c=30f
xcw4 vcmc 0 cparasitic c=40f

* Tian injection at the break, zero at DC so the operating point stays
vinject vcmc vcmc_gate dc 0 ac 1
iinject 0 vcmc dc 0 ac 0

* output load under test, DC path for the differential mode
.param cload=1p
cloadp outp 0 {cload}
cloadn outn 0 {cload}
ldc outp outn 1G

.control
save v(vcmc) vinject#branch
ac dec 40 1k 1g
let vx1 = v(vcmc)
let ix1 = vinject#branch
alter vinject acmag=0
alter iinject acmag=1
ac dec 40 1k 1g
let vx2 = v(vcmc)
let ix2 = vinject#branch

* loop gain by Tian's two injections
let loop = -1/(1 - 1/(2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2))
let loop_mag = mag(loop)
let loop_phase = cph(loop)*180/pi
meas ac unity_hz when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=unity_hz
meas ac dc_gain find loop_mag at=1e3
let phase_margin_deg = 180 + phase_unity
let unity_mhz = unity_hz/1e6
print phase_margin_deg unity_mhz dc_gain
.endc
.end
