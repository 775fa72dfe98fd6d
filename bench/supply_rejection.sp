mallard-drive supply rejection bench
.include spice/mallard_drive.spice
.include bench/supply.inc

* inputs at mid-supply through the source resistance
vsp sp 0 {vdd/2}
vsn sn 0 {vdd/2}
rsp sp inp 1k
rsn sn inn 1k

xdut vdd 0 inp inn outp outn iref trim2 trim1 trim0 en mallard_drive

* tissue load
rload outp load 1k
vsense load outn 0

.control
* 1 V of ripple on the supply of bench/supply.inc, which the trim and enable ties follow
alter vdd acmag=1
save i(vsense) v(outp) v(outn)
ac dec 20 100 10meg
write supply_rejection.raw i(vsense) v(outp) v(outn)

* Differential current and output common mode per volt of ripple. The common
* mode is set from VDD/2 at code 4, so cm_dev is its departure from half the ripple.
let dm = mag(i(vsense))
let cm = mag((v(outp) + v(outn))/2)
let cm_dev = mag((v(outp) + v(outn))/2 - 0.5)
meas ac dm_1k find dm at=1e3
meas ac dm_100k find dm at=1e5
meas ac dm_1meg find dm at=1e6
meas ac cm_1k find cm at=1e3
meas ac cm_100k find cm at=1e5
meas ac cm_1meg find cm at=1e6
meas ac cm_dev_1k find cm_dev at=1e3
meas ac cm_dev_100k find cm_dev at=1e5
meas ac cm_dev_1meg find cm_dev at=1e6
let dm_1k_nav = dm_1k*1e9
let dm_100k_nav = dm_100k*1e9
let dm_1meg_nav = dm_1meg*1e9
let cm_1k_mvv = cm_1k*1e3
let cm_100k_mvv = cm_100k*1e3
let cm_1meg_mvv = cm_1meg*1e3
let cm_dev_1k_mvv = cm_dev_1k*1e3
let cm_dev_100k_mvv = cm_dev_100k*1e3
let cm_dev_1meg_mvv = cm_dev_1meg*1e3
print dm_1k_nav dm_100k_nav dm_1meg_nav cm_1k_mvv cm_100k_mvv cm_1meg_mvv
print cm_dev_1k_mvv cm_dev_100k_mvv cm_dev_1meg_mvv
.endc
.end
