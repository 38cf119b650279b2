v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -70 100 -70 {}
L 4 -100 70 100 70 {}
L 4 -100 -70 -100 70 {}
L 4 100 -70 100 70 {}
L 7 0 -90 0 -70 {}
L 7 0 90 0 70 {}
L 7 -120 -20 -100 -20 {}
L 7 120 -20 100 -20 {}
L 7 -120 40 -100 40 {}
L 7 120 40 100 40 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDDA dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSSA dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=IN dir=inout}
B 5 117.5 -22.5 122.5 -17.5 {name=IOUT dir=out}
B 5 -122.5 37.5 -117.5 42.5 {name=VPED dir=in}
B 5 117.5 37.5 122.5 42.5 {name=PRE dir=in}
T {VDDA} 0 -66 0 0 0.2 0.2 {hcenter=true}
T {VSSA} 0 54 0 0 0.2 0.2 {hcenter=true}
T {IN} -95 -26 0 0 0.2 0.2 {}
T {IOUT} 95 -26 0 1 0.2 0.2 {}
T {VPED} -95 34 0 0 0.2 0.2 {}
T {PRE} 95 34 0 1 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -115 0 0 0.25 0.25 {}
