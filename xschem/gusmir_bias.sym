v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -60 100 -60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 100 -60 100 60 {}
L 7 0 -80 0 -60 {}
L 7 0 80 0 60 {}
L 7 -120 0 -100 0 {}
L 7 120 -20 100 -20 {}
L 7 120 20 100 20 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSSA dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=IREF dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=VPED dir=out}
B 5 117.5 17.5 122.5 22.5 {name=VBN dir=out}
T {VDDA} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSSA} 0 44 0 0 0.2 0.2 {hcenter=true}
T {IREF} -95 -6 0 0 0.2 0.2 {}
T {VPED} 95 -26 0 1 0.2 0.2 {}
T {VBN} 95 14 0 1 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -105 0 0 0.25 0.25 {}
