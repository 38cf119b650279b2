v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {gusmir_integ: integrator with reset and range switch} 40 -620 0 0 0.4 0.4 {}
T {integrating capacitors} 160 -320 0 0 0.3 0.3 {}
T {reset switch and dummy} 760 -320 0 0 0.3 0.3 {}
T {range switch and hold switch} 1560 -320 0 0 0.3 0.3 {}
T {Every switch a lone island as drawn: sa = sb = 0.34, sd = 0, but M_HI sb = 2.} 760 -20 0 0 0.25 0.25 {}
T {The layout's ring of 32 dummy units, both plates on VSSA, is not drawn here:
LVS drops shorted devices.} 40 -20 0 0 0.25 0.25 {}
C {devices/iopin.sym} 60 -480 0 0 {name=p1 lab=VSSA}
C {devices/iopin.sym} 60 -450 0 0 {name=p2 lab=VINT}
C {devices/ipin.sym} 60 -420 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} 60 -390 0 0 {name=p4 lab=RSTB}
C {devices/ipin.sym} 60 -360 0 0 {name=p5 lab=HI}
C {devices/ipin.sym} 60 -330 0 0 {name=p6 lab=HIB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C1 model=cap_mim_m3_1 W=15.66 L=15.66 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l_C1_t sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l_C1_b sig_type=std_logic lab=VSSA}
T {C1 4 x 15.66/15.66: 2.000 pF at tt; units under
the kit's 30 um maximum. Top plate on VINT.} 40 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 -200 0 0 {name=C2 model=cap_mim_m3_1 W=15.66 L=15.66 MF=36 spiceprefix=X}
C {devices/lab_pin.sym} 520 -230 0 0 {name=l_C2_t sig_type=std_logic lab=VC2}
C {devices/lab_pin.sym} 520 -170 0 0 {name=l_C2_b sig_type=std_logic lab=VSSA}
T {C2 36 units, nine times C1: 18 pF, so that the
high range's C1 + C2 ratio follows the units' match.} 360 -130 0 0 0.25 0.25 {}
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
sa=0.34 sb=0.34 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l_M_RST_d sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l_M_RST_g sig_type=std_logic lab=RST}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l_M_RST_s sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l_M_RST_b sig_type=std_logic lab=VSSA}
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
sa=0.34 sb=0.34 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l_M_DUM_d sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l_M_DUM_g sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l_M_DUM_s sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l_M_DUM_b sig_type=std_logic lab=VSSA}
T {M_DUM 0.42/1: half of M_RST, to take back
its charge at release (+0.1 mV, not -2.9 mV).} 1160 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=M_HI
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
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l_M_HI_d sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l_M_HI_g sig_type=std_logic lab=HI}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l_M_HI_s sig_type=std_logic lab=VC2}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l_M_HI_b sig_type=std_logic lab=VC2}
T {M_HI 2.5/0.2 in its own p-well (deep n-well on HI), body on
its source: no body effect, so 4.3 kOhm at 0.8 V and ss with the
drawn stress (budget 5 kOhm; its VC2 side 2 um long, 5.2 kOhm at
0.34) from a device small enough for 3 fF on VINT and 4 pA of
leakage at ff, 70 C (budgets 8 fF, 5 pA). L = 0.2
keeps it out of the short, leaky narrow bin.} 1560 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=M_HOLD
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
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l_M_HOLD_d sig_type=std_logic lab=VC2}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l_M_HOLD_g sig_type=std_logic lab=HIB}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l_M_HOLD_s sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l_M_HOLD_b sig_type=std_logic lab=VSSA}
T {M_HOLD 2/1: empties C2 to microvolts in the high range's
650 ns of hold (budget 0.5 mV); L = 1 for 2 pA of leakage at
ff, 70 C in the high range (budget 5 pA).} 2060 -130 0 0 0.25 0.25 {}
