v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -950 300 -950 {}
N 300 -950 460 -950 {}
N 460 -950 500 -950 {}
N 500 -950 500 -830 {}
N 300 -950 300 -830 {}
N 460 -800 500 -800 {}
N 460 -950 460 -800 {}
N 300 -770 300 -600 {}
N 300 -600 420 -600 {}
N 420 -600 500 -600 {}
N 420 -450 460 -450 {}
N 420 -450 420 -340 {}
N 420 -340 420 -200 {}
N 420 -200 460 -200 {}
N 500 -420 500 -270 {}
N 500 -270 500 -230 {}
N 500 -170 500 150 {}
N 920 -450 960 -450 {}
N 920 -450 920 -340 {}
N 920 -340 920 -200 {}
N 920 -200 960 -200 {}
N 1000 -420 1000 -270 {}
N 1000 -270 1000 -230 {}
N 1000 -170 1000 150 {}
N 1720 -450 1760 -450 {}
N 1720 -450 1720 -340 {}
N 1720 -340 1720 -200 {}
N 1720 -200 1760 -200 {}
N 1800 -420 1800 -270 {}
N 1800 -270 1800 -230 {}
N 1800 -170 1800 150 {}
N 420 -340 920 -340 {}
N 920 -340 1720 -340 {}
N 500 -770 500 -680 {}
N 500 -680 500 -600 {}
N 500 -600 500 -480 {}
N 420 -600 420 -450 {}
N 1000 -1200 1000 -1080 {}
N 1000 -1020 1000 -800 {}
N 1000 -800 1000 -760 {}
N 1000 -760 1000 -480 {}
N 920 -1050 960 -1050 {}
N 920 -1050 920 -800 {}
N 920 -800 1000 -800 {}
N 540 -800 760 -800 {}
N 760 -800 920 -800 {}
N 1220 -700 1260 -700 {}
N 1000 -760 1300 -760 {}
N 1300 -760 1300 -730 {}
N 1220 -620 1260 -620 {}
N 1300 -670 1300 -650 {}
N 1220 -540 1260 -540 {}
N 1300 -590 1300 -570 {}
N 1220 -460 1260 -460 {}
N 1300 -510 1300 -490 {}
N 1220 -380 1260 -380 {}
N 1300 -430 1300 -410 {}
N 1220 -300 1260 -300 {}
N 1300 -350 1300 -330 {}
N 1220 -220 1260 -220 {}
N 1300 -270 1300 -250 {}
N 1220 -140 1260 -140 {}
N 1300 -190 1300 -170 {}
N 1220 -60 1260 -60 {}
N 1300 -110 1300 -90 {}
N 1220 20 1260 20 {}
N 1300 -30 1300 -10 {}
N 1300 50 1300 150 {}
N 1220 -700 1220 -620 {}
N 1220 -620 1220 -540 {}
N 1220 -540 1220 -460 {}
N 1220 -460 1220 -380 {}
N 1220 -380 1220 -300 {}
N 1220 -300 1220 -220 {}
N 1220 -220 1220 -140 {}
N 1220 -140 1220 -60 {}
N 1220 -60 1220 20 {}
N 1220 20 1220 100 {}
N 1120 100 1220 100 {}
N 1800 -1200 1800 -1080 {}
N 2300 -1200 2300 -1080 {}
N 1800 -1020 1800 -975 {}
N 1800 -975 1800 -930 {}
N 2300 -1020 2300 -975 {}
N 2300 -975 2300 -930 {}
N 1800 -870 1800 -700 {}
N 1800 -700 1800 -480 {}
N 1720 -1050 1760 -1050 {}
N 1720 -1050 1720 -900 {}
N 1720 -900 1760 -900 {}
N 1720 -900 1720 -700 {}
N 1720 -700 1800 -700 {}
N 1800 -700 2000 -700 {}
N 2000 -700 2220 -700 {}
N 2220 -900 2220 -700 {}
N 2220 -1050 2220 -900 {}
N 2220 -1050 2260 -1050 {}
N 2220 -900 2260 -900 {}
N 2300 -870 2300 -620 {}
N 2300 -620 2560 -620 {}
N 100 -1200 1000 -1200 {}
N 1000 -1200 1800 -1200 {}
N 1800 -1200 2300 -1200 {}
N 100 150 500 150 {}
N 500 150 1000 150 {}
N 1000 150 1300 150 {}
N 1300 150 1800 150 {}
N 2300 -1200 3140 -1200 {}
N 3140 -1200 3420 -1200 {}
N 1800 150 3040 150 {}
N 3040 150 3140 150 {}
N 2900 -630 3000 -630 {}
N 3000 -630 3060 -630 {}
N 3060 -700 3100 -700 {}
N 3060 -560 3100 -560 {}
N 3060 -700 3060 -630 {}
N 3060 -630 3060 -560 {}
N 3000 -630 3000 -300 {}
N 3040 -330 3040 -400 {}
N 3040 -270 3040 150 {}
N 3140 -530 3140 150 {}
N 3140 -730 3140 -1200 {}
N 3140 -670 3140 -630 {}
N 3140 -630 3140 -590 {}
N 3140 -630 3260 -630 {}
N 3260 -630 3260 -760 {}
N 3260 -760 3260 -900 {}
N 3260 -900 3380 -900 {}
N 3420 -930 3420 -1200 {}
N 3420 -870 3420 -800 {}
T {gusmir_cmi: current-mirroring-integration input} 0 -1420 0 0 0.6 0.6 {}
C {devices/iopin.sym} 100 -1200 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} 100 150 0 1 {name=p2 lab=VSSA}
C {devices/iopin.sym} 100 -950 0 1 {name=p3 lab=IN}
C {devices/opin.sym} 2560 -620 0 0 {name=p4 lab=IOUT}
C {devices/ipin.sym} 1120 100 0 0 {name=p5 lab=VPED}
T {input device} 420 -1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -800 0 1 {name=P1 L=10 W=14 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=pfet_01v8 spiceprefix=X}
T {P1: 140 um2 for matching; L = 10 for low DIBL;
narrower than P2 to centre V_det.
Own n-well, on IN.} 560 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -800 0 0 {name=CD model=cap_mim_m3_1 W=28 L=28 MF=8 spiceprefix=X}
T {damping} 150 -1010 0 0 0.3 0.3 {}
T {CD across P1: damps the loop,
and carries X1 up with IN when
light returns. Bottom plate on X1.} 100 -720 0 0 0.2 0.2 {}
T {nMOS mirror, self-cascoded} 420 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 480 -450 0 0 {name=N1C body=VSSA L=1 W=150 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 480 -200 0 0 {name=N1 body=VSSA L=7 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 980 -450 0 0 {name=N2C body=VSSA L=1 W=150 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 980 -200 0 0 {name=N2 body=VSSA L=7 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1780 -450 0 0 {name=N3C body=VSSA L=1 W=150 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1780 -200 0 0 {name=N3 body=VSSA L=7 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
T {N1C to N3C: lvt, wide and short for
a low V_GS, which leaves N1 to N3
their V_DS.} 520 -530 0 0 0.2 0.2 {}
T {N1 to N3: 280 um2 for matching;
W/L keeps them weakly inverted
at the top current.} 520 -150 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 500 -680 0 0 {name=w1 sig_type=std_logic lab=X1}
C {devices/lab_wire.sym} 500 -270 0 0 {name=w2 sig_type=std_logic lab=Y1}
C {devices/lab_wire.sym} 1000 -270 0 0 {name=w3 sig_type=std_logic lab=Y2}
C {devices/lab_wire.sym} 1800 -270 0 0 {name=w4 sig_type=std_logic lab=Y3}
T {feedback diode} 900 -1150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 980 -1050 0 0 {name=P2 body=VDDA L=10 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=pfet_01v8 spiceprefix=X}
T {P2: 160 um2 for matching;
carries the pedestal too.} 1040 -1110 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 760 -800 0 0 {name=w5 sig_type=std_logic lab=GP}
T {pedestal} 1240 -840 0 0 0.3 0.3 {}
T {MX1 to MX10: ten bias-bank units in
series; the pedestal flows through
P2 alone and sets the loop gain.} 1400 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -700 0 0 {name=MX10 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=39.4 sb=0.34 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -620 0 0 {name=MX9 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=35.06 sb=4.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -540 0 0 {name=MX8 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=30.72 sb=9.02 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -460 0 0 {name=MX7 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=26.38 sb=13.36 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -380 0 0 {name=MX6 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=22.04 sb=17.7 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -300 0 0 {name=MX5 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=17.7 sb=22.04 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -220 0 0 {name=MX4 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=13.36 sb=26.38 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -140 0 0 {name=MX3 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=9.02 sb=30.72 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -60 0 0 {name=MX2 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=35.06 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 20 0 0 {name=MX1 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=39.4 sd=0.34 model=nfet_01v8 spiceprefix=X}
T {output mirror, self-cascoded} 1700 -1150 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1780 -1050 0 0 {name=P3D body=VDDA L=1 W=800 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1780 -900 0 0 {name=P3DC body=VDDA L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=2.68 sb=2.68 sd=0.34 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 -1050 0 0 {name=P3 body=VDDA L=1 W=800 nf=40 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2280 -900 0 0 {name=P3C body=VDDA L=2 W=40 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=2.68 sb=2.68 sd=0.34 model=pfet_01v8_lvt spiceprefix=X}
T {P3D, P3: wide, so gm/I stays
flat and matched at the top
current; area for matching.} 1900 -1110 0 0 0.2 0.2 {}
T {P3DC, P3C: lvt self-cascodes,
long for low DIBL; P3C stays
saturated with IOUT near VDDA.} 1900 -840 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 2000 -700 0 0 {name=w6 sig_type=std_logic lab=GO}
C {devices/lab_wire.sym} 1800 -975 0 0 {name=w7 sig_type=std_logic lab=M3D}
C {devices/lab_wire.sym} 2300 -975 0 0 {name=w8 sig_type=std_logic lab=M3}
C {devices/ipin.sym} 2900 -630 0 0 {name=p6 lab=PRE}
T {preset during reset} 2640 -1010 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3400 -900 0 0 {name=MPRE body=VDDA L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=0.34 sd=0 model=pfet_01v8 spiceprefix=X}
T {MPRE 2/0.5: fills IN within 1 us at ss;
off, with only the detector bias across
it, leaks femtoamps. Own n-well on VDDA.} 3460 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3120 -700 0 0 {name=MPI body=VDDA L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=0.34 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3120 -560 0 0 {name=MNI body=VSSA L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=0.34 sd=0 model=nfet_01v8 spiceprefix=X}
T {MPI 0.42/0.5, MNI 0.42/1: inverter on
VDDA, so MPRE's gate reaches VDDA at any
digital supply; minimum width.} 3180 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3020 -300 0 0 {name=MXR body=VSSA L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=0.34 sd=0 model=nfet_01v8 spiceprefix=X}
T {MXR 0.42/4: long and narrow for sub-pA
leakage on X1 at ff, 70 C; slow to empty
CD, so the controller holds PRE longer.} 2640 -280 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3040 -400 0 1 {name=l1 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 3420 -800 0 0 {name=l2 sig_type=std_logic lab=IN}
C {devices/lab_wire.sym} 3260 -760 0 0 {name=w9 sig_type=std_logic lab=PB}
T {sa, sb, sd on every MOS: the drawn values, through the dummy gates; the preset's lone islands 0.34, 0.34, 0 (layout/gusmir_cmi.tcl).} 100 220 0 0 0.25 0.25 {}
