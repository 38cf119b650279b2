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
L 7 0 80 0 60 {}
L 7 0 -80 0 -60 {}
L 7 120 -30 100 -30 {}
L 7 120 -10 100 -10 {}
L 7 120 10 100 10 {}
L 7 120 30 100 30 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSSA dir=inout}
B 5 -2.5 -82.5 2.5 -77.5 {name=VINT dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=RST dir=in}
B 5 117.5 -12.5 122.5 -7.5 {name=RSTB dir=in}
B 5 117.5 7.5 122.5 12.5 {name=HI dir=in}
B 5 117.5 27.5 122.5 32.5 {name=HIB dir=in}
T {VSSA} 0 44 0 0 0.2 0.2 {hcenter=true}
T {VINT} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {RST} 95 -36 0 1 0.2 0.2 {}
T {RSTB} 95 -16 0 1 0.2 0.2 {}
T {HI} 95 4 0 1 0.2 0.2 {}
T {HIB} 95 24 0 1 0.2 0.2 {}
T {@symname} 0 -12 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -105 0 0 0.25 0.25 {}
