md_mirror_n output impedance bench
.include spice/md_bias.spice
.include spice/md_mirror_n.spice

vdd vdd 0 {vdd}

* reference, 20 uA into md_bias as in the driver
iref vdd iref 20u
xbias vdd 0 iref vdd vbn vbp md_bias

* input current from a kit PMOS on vbp, which tracks the corner and has a real output resistance
* It has 17 units of the md_bias diode, not 18, because it sits at 2.2 V source-drain
* against the diode's 0.9 V.
xmcopy feed vbp vdd vdd sg13_hv_pmos w=195.5u l=2u ng=17
vfeed feed in 0

* injection gate from a diode of its size at 50 uA, as md_cmfb sets it
iinj vdd vcmc 50u
xmvcmc vcmc vcmc 0 0 sg13_hv_nmos w=16u l=1u ng=2

xdut vdd 0 in out vbp vcmc md_mirror_n

* hold the output at mid-supply, open above 1 Hz
vhold hold 0 {vdd/2}
lhold hold out 1G

* 1 A test current into the output, so v(out) reads the impedance
itest 0 out dc 0 ac 1

.control
save v(out) vhold#branch vfeed#branch

* take the DC current from the end of a short transient
* The transient stops at its first step with 1 GH, so it runs with 1 mH, which is the
* same short at DC.
alter lhold 1m
tran 10n 5u
alter lhold 1G
meas tran iout avg vhold#branch from=4u to=5u
meas tran iin avg vfeed#branch from=4u to=5u
let iout_ua = -iout*1e6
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
