* two-level netlist for the flattening tests

.subckt leaf a b vss
xm1 a g vss vss sg13_hv_nmos w=1u l=1u
xr1 g b vss rppd w=1u l=2u
c1 a b 1f
.ends leaf

.subckt mallard_drive in out vss
xa in mid vss leaf
xb mid out 0 leaf
xw mid vss cparasitic c=10f
.ends mallard_drive

* a second definition, which ngspice ignores
.subckt leaf a b vss
xm9 a b vss vss sg13_hv_pmos w=1u l=1u
.ends leaf
