md_mirror_p output impedance bench
.include spice/md_bias.spice
.include spice/md_input.spice
.include spice/md_mirror_p.spice

vdd vdd 0 {vdd}

* reference, 20 uA into md_bias as in the driver
iref vdd iref 20u
xbias vdd 0 iref vdd vbn vbp md_bias

* input current from one branch of md_input at zero input, the driver's own source (tail on vbn, pair device as cascode)
vcm cm 0 {vdd/2}
xinput 0 cm cm feed vdd vbn md_input
vfeed in feed 0

xdut vdd 0 in out copy vbn md_mirror_p

* copy into a diode of the NMOS mirror's input device, which sets its level
xmcopy copy copy 0 0 sg13_hv_nmos w=26u l=3.2u ng=4

* hold the output at mid-supply, open above 1 Hz
vhold hold 0 {vdd/2}
lhold hold out 1G

* 1 A test current into the output, so v(out) reads the impedance
itest 0 out dc 0 ac 1

.control
save v(out) vhold#branch vfeed#branch

* take the DC currents from the end of a short transient
* The transient stops at its first step with 1 GH, so it runs with 1 mH, which is the
* same short at DC.
alter lhold 1m
tran 10n 5u
alter lhold 1G
meas tran iout avg vhold#branch from=4u to=5u
meas tran iin avg vfeed#branch from=4u to=5u
let iout_ua = iout*1e6
let iin_ua = iin*1e6
print iout_ua iin_ua

* read the impedance at 1 kHz and 1 MHz
ac dec 20 100 10meg
meas ac zout_1k find vm(out) at=1e3
meas ac zout_1meg find vm(out) at=1e6
let zout_1k_mohm = zout_1k/1e6
let zout_1meg_kohm = zout_1meg/1e3
print zout_1k_mohm zout_1meg_kohm
.endc
.end
