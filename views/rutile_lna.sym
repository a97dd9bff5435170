v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** rutile_lna: circuit/rutile_lna.spice, or build/extract/rutile_lna.spice for the drawn LNA"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
L 4 -120 -70 -100 -70 {}
L 4 -120 -50 -100 -50 {}
L 4 120 -20 100 -20 {}
L 4 120 20 100 20 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 70 -100 70 {}
L 4 0 -110 0 -90 {}
L 4 0 110 0 90 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=rfin dir=in}
B 5 -122.5 -52.5 -117.5 -47.5 {name=rfin_cs dir=in}
B 5 117.5 -22.5 122.5 -17.5 {name=outp dir=out}
B 5 117.5 17.5 122.5 22.5 {name=outn dir=out}
B 5 -122.5 -12.5 -117.5 -7.5 {name=iref dir=in}
B 5 -122.5 7.5 -117.5 12.5 {name=trim0 dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=trim1 dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=trim2 dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=pd dir=in}
B 5 -2.5 -112.5 2.5 -107.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
T {rfin} -95 -74 0 0 0.2 0.2 {}
T {rfin_cs} -95 -54 0 0 0.2 0.2 {}
T {outp} 95 -24 0 1 0.2 0.2 {}
T {outn} 95 16 0 1 0.2 0.2 {}
T {iref} -95 -14 0 0 0.2 0.2 {}
T {trim0} -95 6 0 0 0.2 0.2 {}
T {trim1} -95 26 0 0 0.2 0.2 {}
T {trim2} -95 46 0 0 0.2 0.2 {}
T {pd} -95 66 0 0 0.2 0.2 {}
T {vdd} -8 -86 0 0 0.2 0.2 {}
T {vss} -8 74 0 0 0.2 0.2 {}
T {@symname} -30 -30 0 0 0.3 0.3 {}
T {@name} 105 -105 0 0 0.2 0.2 {}
