* system reference, a kit PMOS copy on the supply node refs
* The bench sets refs and draws the diode current from refd. The copy is high
* impedance while that current is zero.
xmrefd refd refd refs refs sg13_hv_pmos w=10u l=4u ng=1
xmrefc iref refd refs refs sg13_hv_pmos w=10u l=4u ng=1

* The operating point can settle with the pin near vss, where the path stops, so it
* starts the search at the pin's working level.
.nodeset v(iref)=1
