md_cmfb phase lag bench
.include spice/md_bias.spice
.include spice/md_cmfb.spice

vdd vdd 0 {vdd}

* reference, 20 uA into md_bias as in the driver, enabled
iref vdd iref 20u
xbias vdd 0 iref vdd vbn vbp md_bias

* trim code 4
rtrim2 trim2 vdd 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* both outputs at mid-supply, common-mode AC signal
vcm out 0 dc {vdd/2} ac 1

xdut vdd 0 out out trim2 trim1 trim0 vcmc vbn vbp md_cmfb

* The two injection devices of the NMOS mirrors, drains held at the level of
* their node x, 0.62 V in a transient operating point of the driver's schematic
* at tt with the inputs at mid-supply.
vx x 0 0.62
xminja x vcmc 0 0 sg13_hv_nmos w=16u l=1u ng=2
xminjb x vcmc 0 0 sg13_hv_nmos w=16u l=1u ng=2

.control
save v(vcmc)
ac dec 20 1k 200meg
let phase = cph(v(vcmc))*180/pi
meas ac phase_low find phase at=10e3
meas ac phase_50meg find phase at=50e6
let lag_50meg_deg = phase_low - phase_50meg
print lag_50meg_deg
.endc
.end
