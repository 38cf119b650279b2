v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {gusmir_cmi: CMI input cell} -40 -1400 0 0 0.4 0.4 {}
T {sa, sb, sd on every MOS: the drawn values (um), through the dummy gates (layout/gusmir_cmi.tcl)} -40 -1330 0 0 0.2 0.2 {}
T {feedback pair} 160 -760 0 0 0.3 0.3 {}
T {nMOS mirror, self-cascoded} 160 -500 0 0 0.3 0.3 {}
T {output mirror} 960 -900 0 0 0.3 0.3 {}
T {pedestal} 160 -180 0 0 0.3 0.3 {}
T {damping} 1800 -760 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -900 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 -870 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} 0 -840 0 0 {name=p3 lab=IN}
C {devices/opin.sym} 0 -810 0 0 {name=p4 lab=IOUT}
C {devices/ipin.sym} 0 -780 0 0 {name=p5 lab=VPED}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=P1 L=10 W=14 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l_P1_t lab=IN}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l_P1_g lab=GP}
C {devices/lab_pin.sym} 220 -570 0 1 {name=l_P1_b lab=X1}
C {devices/lab_pin.sym} 220 -600 0 1 {name=l_P1_w lab=IN}
T {P1 14/10, 4 fingers: 140 um2, sigma(V_det) under 1 mV; L = 10 for little DIBL;
12% narrower than P2 to centre V_det. Own n-wells on IN (R9).} 260 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -600 0 0 {name=P2 L=10 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 1 {name=l_P2_t lab=VDDA}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l_P2_g lab=GP}
C {devices/lab_pin.sym} 620 -570 0 1 {name=l_P2_b lab=GP}
C {devices/lab_pin.sym} 620 -600 0 1 {name=l_P2_w lab=VDDA}
T {P2 16/10, 4 fingers: 160 um2 for matching; carries I + I_x.} 660 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -400 0 0 {name=N1C L=1 W=150 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l_N1C_t lab=X1}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l_N1C_g lab=X1}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l_N1C_b lab=Y1}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l_N1C_w lab=VSSA}
T {N1C 150/1 lvt, 6 fingers: S 150 with the lower V_T,
V_DS of N1 to N3 above 100 mV from 2 to 200 nA (R4, detbias vds_min_mv).} 260 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=N1 L=7 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l_N1_t lab=Y1}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l_N1_g lab=X1}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l_N1_b lab=VSSA}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l_N1_w lab=VSSA}
T {N1 40/7, 4 fingers: 280 um2 for matching;
S = 5.7 keeps gm/I flat to 200 nA (R13).} 260 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=N2C L=1 W=150 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l_N2C_t lab=GP}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l_N2C_g lab=X1}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l_N2C_b lab=Y2}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l_N2C_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -250 0 0 {name=N2 L=7 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l_N2_t lab=Y2}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l_N2_g lab=X1}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l_N2_b lab=VSSA}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l_N2_w lab=VSSA}
T {N2C/N2: copy into P2.} 660 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -400 0 0 {name=N3C L=1 W=150 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l_N3C_t lab=GO}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l_N3C_g lab=X1}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l_N3C_b lab=Y3}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l_N3C_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=N3 L=7 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l_N3_t lab=Y3}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l_N3_g lab=X1}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l_N3_b lab=VSSA}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l_N3_w lab=VSSA}
T {N3C/N3: copy into the output diode.} 1060 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -750 0 0 {name=P3D L=1 W=800 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -780 0 1 {name=l_P3D_t lab=VDDA}
C {devices/lab_pin.sym} 980 -750 0 0 {name=l_P3D_g lab=GO}
C {devices/lab_pin.sym} 1020 -720 0 1 {name=l_P3D_b lab=M3D}
C {devices/lab_pin.sym} 1020 -750 0 1 {name=l_P3D_w lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -600 0 0 {name=P3DC L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=2.68 sb=2.68 sd=0.34 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l_P3DC_t lab=M3D}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l_P3DC_g lab=GO}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l_P3DC_b lab=GO}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l_P3DC_w lab=VDDA}
T {P3D 800/1, 40 fingers: S = 800 and 800 um2,
so gm/I stays flat and matched to 200 nA (R13).
P3DC 40/2 lvt, 4 fingers: self-cascode, long for low DIBL.} 1060 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -750 0 0 {name=P3 L=1 W=800 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -780 0 1 {name=l_P3_t lab=VDDA}
C {devices/lab_pin.sym} 1380 -750 0 0 {name=l_P3_g lab=GO}
C {devices/lab_pin.sym} 1420 -720 0 1 {name=l_P3_b lab=M3}
C {devices/lab_pin.sym} 1420 -750 0 1 {name=l_P3_w lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -600 0 0 {name=P3C L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=2.68 sb=2.68 sd=0.34 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -630 0 1 {name=l_P3C_t lab=M3}
C {devices/lab_pin.sym} 1380 -600 0 0 {name=l_P3C_g lab=GO}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l_P3C_b lab=IOUT}
C {devices/lab_pin.sym} 1420 -600 0 1 {name=l_P3C_w lab=VDDA}
T {P3 800/1, P3C 40/2 lvt: copy of P3D/P3DC into IOUT;
P3C saturated up to IOUT = VDDA - 0.3 V.} 1460 -700 0 0 0.2 0.2 {}
T {MX1..MX10 2/4: ten bias-bank units in series on VPED,
I_x = 20 nA / 60, about 0.4 nA: gamma = I / (I + I_x).} 200 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=MX1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=39.4 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l_MX1_t lab=px1}
C {devices/lab_pin.sym} 180 -40 0 0 {name=l_MX1_g lab=VPED}
C {devices/lab_pin.sym} 220 -10 0 1 {name=l_MX1_b lab=VSSA}
C {devices/lab_pin.sym} 220 -40 0 1 {name=l_MX1_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 -40 0 0 {name=MX2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=35.06 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l_MX2_t lab=px2}
C {devices/lab_pin.sym} 380 -40 0 0 {name=l_MX2_g lab=VPED}
C {devices/lab_pin.sym} 420 -10 0 1 {name=l_MX2_b lab=px1}
C {devices/lab_pin.sym} 420 -40 0 1 {name=l_MX2_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -40 0 0 {name=MX3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=9.02 sb=30.72 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l_MX3_t lab=px3}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l_MX3_g lab=VPED}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l_MX3_b lab=px2}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l_MX3_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 -40 0 0 {name=MX4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=13.36 sb=26.38 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l_MX4_t lab=px4}
C {devices/lab_pin.sym} 780 -40 0 0 {name=l_MX4_g lab=VPED}
C {devices/lab_pin.sym} 820 -10 0 1 {name=l_MX4_b lab=px3}
C {devices/lab_pin.sym} 820 -40 0 1 {name=l_MX4_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -40 0 0 {name=MX5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=17.7 sb=22.04 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l_MX5_t lab=px5}
C {devices/lab_pin.sym} 980 -40 0 0 {name=l_MX5_g lab=VPED}
C {devices/lab_pin.sym} 1020 -10 0 1 {name=l_MX5_b lab=px4}
C {devices/lab_pin.sym} 1020 -40 0 1 {name=l_MX5_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -40 0 0 {name=MX6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=22.04 sb=17.7 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l_MX6_t lab=px6}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l_MX6_g lab=VPED}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l_MX6_b lab=px5}
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l_MX6_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -40 0 0 {name=MX7 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=26.38 sb=13.36 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l_MX7_t lab=px7}
C {devices/lab_pin.sym} 1380 -40 0 0 {name=l_MX7_g lab=VPED}
C {devices/lab_pin.sym} 1420 -10 0 1 {name=l_MX7_b lab=px6}
C {devices/lab_pin.sym} 1420 -40 0 1 {name=l_MX7_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -40 0 0 {name=MX8 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=30.72 sb=9.02 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l_MX8_t lab=px8}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l_MX8_g lab=VPED}
C {devices/lab_pin.sym} 1620 -10 0 1 {name=l_MX8_b lab=px7}
C {devices/lab_pin.sym} 1620 -40 0 1 {name=l_MX8_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -40 0 0 {name=MX9 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=35.06 sb=4.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l_MX9_t lab=px9}
C {devices/lab_pin.sym} 1780 -40 0 0 {name=l_MX9_g lab=VPED}
C {devices/lab_pin.sym} 1820 -10 0 1 {name=l_MX9_b lab=px8}
C {devices/lab_pin.sym} 1820 -40 0 1 {name=l_MX9_w lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -40 0 0 {name=MX10 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=39.4 sb=0.34 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -70 0 1 {name=l_MX10_t lab=GP}
C {devices/lab_pin.sym} 1980 -40 0 0 {name=l_MX10_g lab=VPED}
C {devices/lab_pin.sym} 2020 -10 0 1 {name=l_MX10_b lab=px9}
C {devices/lab_pin.sym} 2020 -40 0 1 {name=l_MX10_w lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -600 0 0 {name=CD model=cap_mim_m3_1 W=28 L=28 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -630 0 0 {name=l_CD_t sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1800 -570 0 0 {name=l_CD_b sig_type=std_logic lab=X1}
T {CD 8 x 28 x 28 MIM, 12.7 pF, across P1 (X1 to IN): damps the loop (R12),
and after dark a rise of IN lifts X1 with it, so N2 pulls GP down sooner (R19).
Bottom plate on X1, the plate over the devices.} 1860 -700 0 0 0.2 0.2 {}
