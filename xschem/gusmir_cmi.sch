v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {gusmir_cmi: current mirroring integration (CMI) input of the GUSMIR channel.
The detector (anode on IN, cathode on DETCOM at the VDDA level) drives the source of P1. P1's drain
feeds the diode N1C/N1 of an nMOS mirror; its copy N2C/N2 feeds the pMOS diode P2, whose gate line GP
drives P1 back, so IN sits at the level of P2's source (VDDA) and the detector bias is set by mismatch
(CMI paper, Eq. 1). A third copy N3C/N3 feeds the output diode P3DC/P3D, mirrored by P3C/P3 into IOUT.
Loop gain, the named mechanism (design review R2): a pedestal current I_x (about 0.4 nA, set by the
bias bank through VPED and the ten-unit stack MX1..MX10) flows through P2 but not through P1, so
gm(P2) is taken at I + I_x while gm(P1) is taken at I: gamma = I / (I + I_x), 0.96 at 10 nA, and
1 - gamma falls with current, so the detector-bias span over 2 to 200 nA stays near
n U_T ln(1 + I_x / 2 nA) (about 15 mV at 70 C) instead of growing with it. P1 is sized 12% narrower than
P2 to centre that span and to keep gamma below 1 at 200 nA, where moderate inversion lowers gm(P1).
Output gain (R1): the pedestal stays out of the output path; N1:N3 and P3D:P3 are unit copies, so
I_OUT / I_IN does not follow gamma. Cascodes (R3, R4): every cascode gate comes from the signal
branch: N1C/N2C/N3C share the gate of N1 (self-cascode, V_DS of N1..N3 = U_T ln(1 + S_c/S) of about
0.12 V at every current), P3DC/P3C share the gate of P3D (V_SD(P3) = V_SD(P3D) at every current).
The plan's VCN input is therefore not used; the fifth port is VPED, the pedestal gate.
P1 sits in its own n-well tied to IN (R9). All mirror devices W x L >= 40 um2 for matching.
Ports, in order: VDDA VSSA IN IOUT VPED. Probe nodes: GP, X1 (N1's gate), Y1/Y2/Y3 (drains of N1..N3).} -40 -1400 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -900 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 -870 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} 0 -840 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 0 -810 0 0 {name=p4 lab=IOUT}
C {devices/ipin.sym} 0 -780 0 0 {name=p5 lab=VPED}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=P1 L=10 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l_P1_t lab=IN}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l_P1_g lab=GP}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l_P1_b lab=X1}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l_P1_w lab=IN}
T {P1 3.5/10: regular V_T (V_SG 0.5 to 0.95 V keeps it out of the off state at ff, 70 C,
2 nA); L = 10 for little DIBL, so V_det moves under 2 mV over the supply range;
12% narrower than P2 to centre the detector bias. Own n-well on IN (R9).} 260 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=P2 L=10 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l_P2_t lab=VDDA}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l_P2_g lab=GP}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l_P2_b lab=GP}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l_P2_w lab=VDDA}
T {P2 4/10: feedback diode on GP, W x L = 40 um2 for
sigma(V_det) near 1 mV; carries I + I_x.} 660 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -400 0 0 {name=N1C L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l_N1C_t lab=X1}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l_N1C_g lab=X1}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l_N1C_b lab=Y1}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l_N1C_w lab=VSSA}
T {N1C 20/2: self-cascode top, S = 10, 100 x N1's S:
V_DS(N1) = U_T ln(101), 116 mV at ss 0 C (R4: >= 100 mV).} 260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=N1 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l_N1_t lab=Y1}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l_N1_g lab=X1}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l_N1_b lab=VSSA}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l_N1_w lab=VSSA}
T {N1 2/20: mirror unit, W x L = 40 um2; weak inversion at 200 nA.} 260 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=N2C L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l_N2C_t lab=GP}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l_N2C_g lab=X1}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l_N2C_b lab=Y2}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l_N2C_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=N2 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l_N2_t lab=Y2}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l_N2_g lab=X1}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l_N2_b lab=VSSA}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l_N2_w lab=VSSA}
T {N2C/N2: unit copy of N1C/N1 into P2.} 660 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=N3C L=2 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l_N3C_t lab=GO}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l_N3C_g lab=X1}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l_N3C_b lab=Y3}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l_N3C_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=N3 L=20 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l_N3_t lab=Y3}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l_N3_g lab=X1}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l_N3_b lab=VSSA}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l_N3_w lab=VSSA}
T {N3C/N3: unit copy of N1C/N1 into the output diode.} 1060 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -750 0 0 {name=P3D L=10 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -780 0 1 {name=l_P3D_t lab=VDDA}
C {devices/lab_pin.sym} 980 -750 0 0 {name=l_P3D_g lab=GO}
C {devices/lab_pin.sym} 1020 -720 0 1 {name=l_P3D_b lab=M3D}
C {devices/lab_pin.sym} 1020 -750 0 1 {name=l_P3D_w lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=P3DC L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l_P3DC_t lab=M3D}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l_P3DC_g lab=GO}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l_P3DC_b lab=GO}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l_P3DC_w lab=VDDA}
T {P3D 4/10 under P3DC 40/1: output diode, self-cascode on GO.
P3DC S = 40, 100 x P3D's: V_SD(P3D) about 0.12 V at every current.} 1060 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -750 0 0 {name=P3 L=10 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l_P3_t lab=VDDA}
C {devices/lab_pin.sym} 1380 -750 0 0 {name=l_P3_g lab=GO}
C {devices/lab_pin.sym} 1420 -720 0 1 {name=l_P3_b lab=M3}
C {devices/lab_pin.sym} 1420 -750 0 1 {name=l_P3_w lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -600 0 0 {name=P3C L=1 W=40 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l_P3C_t lab=M3}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l_P3C_g lab=GO}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l_P3C_b lab=IOUT}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l_P3C_w lab=VDDA}
T {P3 4/10, P3C 40/1: unit copy of P3D/P3DC into IOUT;
P3C saturated up to IOUT = VDDA - 0.3 V, far above VTH = 0.8 V.} 1460 -700 0 0 0.2 0.2 {}
T {MX1..MX10 2/4: pedestal sink on GP, ten bias-bank units in series
(L = 40 in effect) on VPED: I_x = 20 nA / (6 x 10), about 0.4 nA at every corner.} 200 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=MX1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l_MX1_t lab=px1}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l_MX1_g lab=VPED}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l_MX1_b lab=VSSA}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l_MX1_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=MX2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l_MX2_t lab=px2}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l_MX2_g lab=VPED}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l_MX2_b lab=px1}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l_MX2_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MX3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l_MX3_t lab=px3}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l_MX3_g lab=VPED}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l_MX3_b lab=px2}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l_MX3_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=MX4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l_MX4_t lab=px4}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l_MX4_g lab=VPED}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l_MX4_b lab=px3}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l_MX4_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=MX5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l_MX5_t lab=px5}
C {devices/lab_pin.sym} 980 -40 0 0 {name=l_MX5_g lab=VPED}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l_MX5_b lab=px4}
C {devices/lab_pin.sym} 1020 -40 0 1 {name=l_MX5_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=MX6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l_MX6_t lab=px6}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l_MX6_g lab=VPED}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l_MX6_b lab=px5}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l_MX6_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=MX7 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l_MX7_t lab=px7}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l_MX7_g lab=VPED}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l_MX7_b lab=px6}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l_MX7_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -40 0 0 {name=MX8 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l_MX8_t lab=px8}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l_MX8_g lab=VPED}
C {devices/lab_pin.sym} 1620 -10 0 1 {name=l_MX8_b lab=px7}
C {devices/lab_pin.sym} 1620 -40 0 1 {name=l_MX8_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -40 0 0 {name=MX9 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l_MX9_t lab=px9}
C {devices/lab_pin.sym} 1780 -40 0 0 {name=l_MX9_g lab=VPED}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l_MX9_b lab=px8}
C {devices/lab_pin.sym} 1820 -40 0 1 {name=l_MX9_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -40 0 0 {name=MX10 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l_MX10_t lab=GP}
C {devices/lab_pin.sym} 1980 -40 0 0 {name=l_MX10_g lab=VPED}
C {devices/lab_pin.sym} 2020 -10 0 1 {name=l_MX10_b lab=px9}
C {devices/lab_pin.sym} 2020 -40 0 1 {name=l_MX10_w lab=VSSA}
C {devices/capa.sym} 1800 -600 0 0 {name=C_GP m=1 value=10f}
C {devices/lab_pin.sym} 1800 -630 0 0 {name=l_cgp_t lab=GP}
C {devices/lab_pin.sym} 1800 -570 0 0 {name=l_cgp_b lab=VSSA}
C {devices/capa.sym} 2000 -600 0 0 {name=C_GO m=1 value=10f}
C {devices/lab_pin.sym} 2000 -630 0 0 {name=l_cgo_t lab=GO}
C {devices/lab_pin.sym} 2000 -570 0 0 {name=l_cgo_b lab=VSSA}
T {C_GP, C_GO 10 fF: estimated wire loads on the gate lines, removed once the cell is drawn.} 1800 -520 0 0 0.2 0.2 {}
