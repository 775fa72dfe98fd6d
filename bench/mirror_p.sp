md_mirror_p output impedance bench
.include spice/md_mirror_p.spice

vdd vdd 0 {vdd}

* sink the pair branch current from the input
ipair in 0 100u

* load the copy with a diode of the NMOS mirror's input device, which sets its level
xmd1 copy copy 0 0 sg13_hv_nmos w=26u l=3.2u ng=4

* take vbn from the md_bias diode at 20 uA
ibn vdd vbn 20u
xmd2 vbn vbn 0 0 sg13_hv_nmos w=16u l=2u ng=2

xdut vdd 0 in out copy vbn md_mirror_p

* hold the output at mid-supply, 1 V AC
vout out 0 dc {vdd/2} ac 1

.control
save vout#branch

* take the DC current from the end of a short transient
tran 10n 5u
meas tran iout avg vout#branch from=4u to=5u
let iout_ua = iout*1e6
print iout_ua

* measure the impedance at 1 kHz and 1 MHz
ac dec 20 100 10meg
meas ac iout_1k find vm(vout#branch) at=1e3
meas ac iout_1meg find vm(vout#branch) at=1e6
let zout_1k_mohm = 1e-6/iout_1k
let zout_1meg_kohm = 1e-3/iout_1meg
print zout_1k_mohm zout_1meg_kohm
.endc
.end
