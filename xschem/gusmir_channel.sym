v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -90 120 -90 {}
L 4 -120 90 120 90 {}
L 4 -120 -90 -120 90 {}
L 4 120 -90 120 90 {}
L 7 0 -110 0 -90 {}
L 7 0 110 0 90 {}
L 7 -140 -40 -120 -40 {}
L 7 -140 0 -120 0 {}
L 7 -140 40 -120 40 {}
L 7 140 -60 120 -60 {}
L 7 140 -40 120 -40 {}
L 7 140 -20 120 -20 {}
L 7 140 0 120 0 {}
L 7 140 20 120 20 {}
L 7 140 60 120 60 {}
B 5 -2.5 -112.5 2.5 -107.5 {name=VDDA dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=VSSA dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=IN dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=IREF dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=VTH dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=RST dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=RSTB dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=HI dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=HIB dir=in}
B 5 137.5 57.5 142.5 62.5 {name=CMP dir=out}
B 5 137.5 17.5 142.5 22.5 {name=PRE dir=in}
T {VDDA} 0 -86 0 0 0.2 0.2 {hcenter=true}
T {VSSA} 0 74 0 0 0.2 0.2 {hcenter=true}
T {IN} -115 -46 0 0 0.2 0.2 {}
T {IREF} -115 -6 0 0 0.2 0.2 {}
T {VTH} -115 34 0 0 0.2 0.2 {}
T {RST} 115 -66 0 1 0.2 0.2 {}
T {RSTB} 115 -46 0 1 0.2 0.2 {}
T {HI} 115 -26 0 1 0.2 0.2 {}
T {HIB} 115 -6 0 1 0.2 0.2 {}
T {CMP} 115 54 0 1 0.2 0.2 {}
T {PRE} 115 14 0 1 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} -120 -135 0 0 0.25 0.25 {}
