* md_bias reference mirror

.subckt md_bias vdd vss iref vbn vbp

* pin resistor, keeps pad charge off the gate line (20 mV at 20 uA)
xr0 iref vbn vss rppd w=1u l=4u

* reference diode, Vov near 0.2 V so that the tails keep Vdsat low
xmn0 vbn vbn vss vss sg13_hv_nmos w=16u l=2u ng=2

* copy into the PMOS diode, same size, 20 uA
xmn1 vbp vbn vss vss sg13_hv_nmos w=16u l=2u ng=2

* PMOS reference, W/L 23 for Vov near 0.25 V at 20 uA
xmp0 vbp vbp vdd vdd sg13_hv_pmos w=46u l=2u ng=4

* wire loads
xcw0 iref vss cparasitic c=20f
xcw1 vbn vss cparasitic c=30f
xcw2 vbp vss cparasitic c=30f

.ends md_bias
