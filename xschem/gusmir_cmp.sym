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
L 7 -120 20 -100 20 {}
L 7 120 20 100 20 {}
L 7 -120 60 -100 60 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDDA dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSSA dir=inout}
B 5 -122.5 -22.5 -117.5 -17.5 {name=INP dir=in}
B 5 -122.5 17.5 -117.5 22.5 {name=INM dir=in}
B 5 117.5 17.5 122.5 22.5 {name=OUT dir=out}
B 5 -122.5 57.5 -117.5 62.5 {name=VBN dir=in}
T {VDDA} 0 -66 0 0 0.2 0.2 {hcenter=true}
T {VSSA} 0 54 0 0 0.2 0.2 {hcenter=true}
T {INP} -95 -26 0 0 0.2 0.2 {}
T {INM} -95 14 0 0 0.2 0.2 {}
T {OUT} 95 14 0 1 0.2 0.2 {}
T {VBN} -95 54 0 0 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -115 0 0 0.25 0.25 {}
