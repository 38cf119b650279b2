v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {gusmir_integ: integrator of the GUSMIR channel.
I_OUT of gusmir_cmi charges C_INT from VSSA; gusmir_cmp trips at VINT = VTH = 0.8 V.
M_RST holds VINT at VSSA while RST is high (8 clocks, 400 ns); P3 keeps sourcing into it.
M_DUM (gate RSTB) takes back half of M_RST's channel charge at release.
Ports, in order: VSSA VINT RST RSTB.} 40 -620 0 0 0.3 0.3 {}
C {devices/iopin.sym} 60 -420 0 0 {name=p1 lab=VSSA}
C {devices/iopin.sym} 60 -390 0 0 {name=p2 lab=VINT}
C {devices/ipin.sym} 60 -360 0 0 {name=p3 lab=RST}
C {devices/ipin.sym} 60 -330 0 0 {name=p4 lab=RSTB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C_INT model=cap_mim_m3_1 W=15.66 L=15.66 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 200 -230 0 0 {name=l1 sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 200 -170 0 0 {name=l2 sig_type=std_logic lab=VSSA}
T {C_INT: 4 square units, 2x2 array, top plate (c0) on VINT.
Kit model: C = 2.0 fF/um2 * (W + 0.15)(L + 0.15) per unit
(no perimeter term; the 0.15 um edge growth acts as one).
4 * 2.0f * 15.81^2 = 2.000 pF at tt; ss (cap high) 2.256 pF,
ff (cap low) 1.758 pF. Units below the kit's 30 um maximum.} 40 -130 0 0 0.25 0.25 {}
C {devices/capa.sym} 420 -200 0 0 {name=C_WIRE
m=1
value=5f}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l3 sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l4 sig_type=std_logic lab=VSSA}
T {C_WIRE: estimated wire load, removed once the cell is drawn
(VINT to the comparator and P3c, a few fF).} 420 -100 0 0 0.25 0.25 {}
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
T {M_RST 0.84/1: R_on about 5 kOhm at ss, 1.62 V, 0 C (budget
40 kOhm): VINT in reset about 1.4 mV at 250 nA, settled from
VDDA well inside 400 ns. Off leakage at ff, 70 C about 0.9 pA,
nearly all subthreshold; the kit's binned model gives about the
same at L = 2 to 4 um (it does not fall as W/L), while the
dummy's channel capacitance on VINT and the charge to cancel
grow with L. W = 0.84 so that the half-size dummy is 0.42
(the minimum).} 760 -130 0 0 0.25 0.25 {}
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
T {M_DUM 0.42/1: half of M_RST (same L, half W), drain and
source on VINT, gate on RSTB. Turning on as M_RST turns off,
it takes back the half of M_RST's channel charge that lands
on VINT (same L, same total overlap width): the step at
release is -2.2 mV (tt) to -2.9 mV (ff) without it, about
+0.1 mV with it. Its channel adds about 5 fF to VINT while
RSTB is high.} 1140 -130 0 0 0.25 0.25 {}
