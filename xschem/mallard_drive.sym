v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @@vdd @@vss @@inp @@inn @@outp @@outn @@iref @@trim2 @@trim1 @@trim0 @@en @symname"
template="name=x1"
spice_sym_def="** mallard_drive is defined in spice/mallard_drive.spice of mallard-drive"
}
V {}
S {}
E {}
L 4 -120 -110 120 -110 {}
L 4 120 -110 120 110 {}
L 4 120 110 -120 110 {}
L 4 -120 110 -120 -110 {}
L 4 0 -130 0 -110 {}
L 4 0 110 0 130 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 60 -120 60 {}
L 4 -140 90 -120 90 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
B 5 -2.5 -132.5 2.5 -127.5 {name=vdd dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=inp dir=in}
B 5 -142.5 -62.5 -137.5 -57.5 {name=inn dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=outp dir=out}
B 5 137.5 17.5 142.5 22.5 {name=outn dir=out}
B 5 -142.5 -22.5 -137.5 -17.5 {name=iref dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=trim2 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=trim1 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=trim0 dir=in}
B 5 -142.5 87.5 -137.5 92.5 {name=en dir=in}
T {vdd} -10 -105 0 0 0.2 0.2 {}
T {vss} -10 92 0 0 0.2 0.2 {}
T {inp} -115 -87 0 0 0.2 0.2 {}
T {inn} -115 -67 0 0 0.2 0.2 {}
T {iref} -115 -27 0 0 0.2 0.2 {}
T {trim2} -115 13 0 0 0.2 0.2 {}
T {trim1} -115 33 0 0 0.2 0.2 {}
T {trim0} -115 53 0 0 0.2 0.2 {}
T {en} -115 83 0 0 0.2 0.2 {}
T {outp} 115 -27 0 1 0.2 0.2 {}
T {outn} 115 13 0 1 0.2 0.2 {}
T {@symname} -60 -10 0 0 0.3 0.3 {}
T {@name} 125 -130 0 0 0.2 0.2 {}
