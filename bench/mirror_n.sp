md_mirror_n output impedance bench
.include spice/md_mirror_n.spice

vdd vdd 0 {vdd}

* feed the copy current into the input
icopy vdd in 90u

* bias the injection gate from a diode of its size at 50 uA, as md_cmfb does
iinj vdd vcmc 50u
xmd1 vcmc vcmc 0 0 sg13_hv_nmos w=16u l=1u ng=2

* take vbp from the md_bias diode at 20 uA
xmd2 vbp vbp vdd vdd sg13_hv_pmos w=46u l=2u ng=4
ibp vbp 0 20u

xdut vdd 0 in out vbp vcmc md_mirror_n

* hold the output at mid-supply, 1 V AC
vout out 0 dc {vdd/2} ac 1

.control
save vout#branch

* take the DC current from the end of a short transient
tran 10n 5u
meas tran iout avg vout#branch from=4u to=5u
let iout_ua = -iout*1e6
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
