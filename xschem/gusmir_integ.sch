v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 400 -350 400 -180 {}
N 400 -120 400 250 {}
N 560 -150 660 -150 {}
N 700 -350 700 -180 {}
N 700 -120 700 250 {}
N 900 -150 1000 -150 {}
N 1040 -350 1040 -180 {}
N 1040 -120 1040 -80 {}
N 1040 -80 1120 -80 {}
N 1120 -350 1120 -80 {}
N 1360 -150 1400 -150 {}
N 1440 -350 1440 -180 {}
N 1440 -150 1480 -150 {}
N 1480 -150 1480 -80 {}
N 1440 -80 1480 -80 {}
N 1440 -120 1440 -80 {}
N 1440 -80 1440 0 {}
N 1440 0 1560 0 {}
N 1560 0 1700 0 {}
N 1700 0 2000 0 {}
N 1700 0 1700 70 {}
N 1700 130 1700 250 {}
N 1900 100 1960 100 {}
N 2000 0 2000 70 {}
N 2000 130 2000 250 {}
N 100 -350 400 -350 {}
N 400 -350 700 -350 {}
N 700 -350 1040 -350 {}
N 1040 -350 1120 -350 {}
N 1120 -350 1440 -350 {}
N 100 250 400 250 {}
N 400 250 700 250 {}
N 700 250 1040 250 {}
N 1040 250 1700 250 {}
N 1700 250 2000 250 {}
T {gusmir_integ: integrator with reset and range switch} 0 -620 0 0 0.6 0.6 {}
C {devices/iopin.sym} 100 250 0 1 {name=p1 lab=VSSA}
C {devices/iopin.sym} 100 -350 0 1 {name=p2 lab=VINT}
C {devices/ipin.sym} 560 -150 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} 900 -150 0 0 {name=p4 lab=RSTB}
C {devices/ipin.sym} 1360 -150 0 0 {name=p5 lab=HI}
C {devices/ipin.sym} 1900 100 0 0 {name=p6 lab=HIB}
T {integrating capacitors} 300 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -150 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=4 spiceprefix=X}
T {C1: four units under the kit's
maximum size; top plate on VINT.} 200 300 0 0 0.25 0.25 {}
T {reset switch and dummy} 640 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 680 -150 0 0 {name=M_RST body=VSSA
L=1
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0.34 sb=0.34 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 -150 0 0 {name=M_DUM body=VSSA
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0.34 sb=0.34 sd=0
model=nfet_01v8
spiceprefix=X
}
T {M_RST: R_on low enough for the reset
at ss; L = 1 for little channel charge;
W twice the minimum, for a minimum-
width half dummy.} 620 300 0 0 0.25 0.25 {}
T {M_DUM: half of M_RST, takes
back its channel charge
at release.} 960 40 0 0 0.25 0.25 {}
T {range switch and hold switch} 1400 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -150 0 0 {name=M_HI
L=0.2
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0.34 sb=2 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_wire.sym} 1560 0 0 0 {name=w1 sig_type=std_logic lab=VC2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=36 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 100 0 0 {name=M_HOLD body=VSSA
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0.34 sb=0.34 sd=0
model=nfet_01v8
spiceprefix=X
}
T {M_HI: own p-well, body on its source: no body effect,
so R_on meets its budget with a device small in load
and leakage on VINT. L = 0.2 keeps it out of the short,
leaky narrow bin; its VC2 side drawn long (sb = 2).} 1500 -300 0 0 0.25 0.25 {}
T {C2: 36 units, nine times C1, so that
the range ratio follows the units' match.} 1400 300 0 0 0.25 0.25 {}
T {M_HOLD: empties C2 within
the hold; L = 1 for low leakage.} 2060 20 0 0 0.25 0.25 {}
T {The layout's 32 dummy capacitor units are not drawn: LVS drops shorted devices.
sa, sb, sd on every MOS: as drawn in layout/gusmir_integ.tcl.} 100 450 0 0 0.25 0.25 {}
