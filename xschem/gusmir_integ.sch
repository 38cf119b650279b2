v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {gusmir_integ: integrator with reset} 40 -620 0 0 0.4 0.4 {}
T {integrating capacitor} 160 -320 0 0 0.3 0.3 {}
T {reset switch and dummy} 760 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -420 0 0 {name=p1 lab=VSSA}
C {devices/iopin.sym} 60 -390 0 0 {name=p2 lab=VINT}
C {devices/ipin.sym} 60 -360 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} 60 -330 0 0 {name=p4 lab=RSTB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C_INT model=cap_mim_m3_1 W=15.66 L=15.66 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l1 sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l2 sig_type=std_logic lab=VSSA}
T {C_INT 4 x 15.66/15.66: 2.000 pF at tt;
units under the kit's 30 um maximum.} 40 -130 0 0 0.25 0.25 {}
C {devices/capa.sym} 420 -200 0 0 {name=C_WIRE
m=1
value=5f}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l3 sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l4 sig_type=std_logic lab=VSSA}
T {C_WIRE 5 fF: estimated wire load
until the cell is drawn.} 420 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=M_RST
L=1
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l5 sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l6 sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l7 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l8 sig_type=std_logic lab=VSSA}
T {M_RST 0.84/1: R_on 5 kOhm at ss (budget 40 kOhm);
W = 0.84 for a minimum-width half dummy.} 760 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=M_DUM
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l9 sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l10 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l11 sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l12 sig_type=std_logic lab=VSSA}
T {M_DUM 0.42/1: half of M_RST, to take back
its charge at release (+0.1 mV, not -2.9 mV).} 1140 -130 0 0 0.25 0.25 {}
