* md_bias reference mirror

.subckt md_bias vdd vss iref en vbn vbp

* pin resistor, keeps pad charge off the gate line (20 mV at 20 uA)
xr0 iref pin vss rppd w=1u l=4u

* Path device, gate on the high tap. With the reference on and en low, the pin rises
* to the reference's supply and this device holds the switch's drain near
* 0.75 VDD - Vth. Wide, because at ss_cold its gate is only 1.3 V above the path. Its gate is not at vdd because with en high and the reference
* off the whole path falls to vss.
xmt pin vt sw vss sg13_hv_nmos w=32u l=0.6u ng=4

* enable switch, VGS near 1.5 V at ss_cold when on
xms sw eng vbn vss sg13_hv_nmos w=8u l=0.6u ng=1

* Divider on en to 0.8 of its level, so the switch's gate stays under 2.9 V while
* vbn is still at vss. It draws 2 to 6 uA from en when high and nothing when low.
xren en eng vss rhigh w=0.5u l=58u
xrg eng vss vss rhigh w=0.5u l=232u

* high tap, four stacked PMOS diodes in their own wells, 0.75 VDD
* Long devices keep the stack near 30 nA at tt, and four rather than more keep it
* out of deep subthreshold at ss_cold, where the tap must still hold xmt on.
xmk1 vt vt vdd vdd sg13_hv_pmos w=0.5u l=5u ng=1
xmk2 k2 k2 vt vt sg13_hv_pmos w=0.5u l=5u ng=1
xmk3 k3 k3 k2 k2 sg13_hv_pmos w=0.5u l=5u ng=1
xmk4 vss vss k3 k3 sg13_hv_pmos w=0.5u l=5u ng=1
* Decoupling to vdd, so that the pin's 2.9 V step when en falls does not lift the
* tap through xmt's gate overlap.
xck vt vdd cap_cmim w=26u l=26u

* reference diode, Vov near 0.2 V so that the tails keep Vdsat low
xmn0 vbn vbn vss vss sg13_hv_nmos w=16u l=2u ng=2

* copy into the PMOS diode, same size, 20 uA
xmn1 vbp1 vbn vss vss sg13_hv_nmos w=16u l=2u ng=2
* Gate at vdd, so that the stopped copy's drain stops a threshold below vdd
* while vbp rises to vdd in power-down.
xmn1c vbp vdd vbp1 vss sg13_hv_nmos w=8u l=0.6u ng=1

* PMOS reference, W/L 23 for Vov near 0.25 V at 20 uA
xmp0 vbp vbp vdd vdd sg13_hv_pmos w=46u l=2u ng=4

.ends md_bias
