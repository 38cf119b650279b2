v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 700 -800 700 -630 {}
N 1100 -800 1100 -630 {}
N 700 -570 700 -500 {}
N 700 -500 700 -400 {}
N 700 -400 700 -350 {}
N 700 -350 700 -230 {}
N 1100 -570 1100 -400 {}
N 1100 -400 1100 -300 {}
N 1100 -300 1100 -230 {}
N 740 -600 780 -600 {}
N 780 -600 1060 -600 {}
N 780 -600 780 -500 {}
N 700 -500 780 -500 {}
N 100 -200 660 -200 {}
N 1140 -200 1220 -200 {}
N 700 -170 700 -100 {}
N 700 -100 820 -100 {}
N 820 -100 900 -100 {}
N 900 -100 1000 -100 {}
N 1000 -100 1100 -100 {}
N 1100 -170 1100 -100 {}
N 900 -100 900 20 {}
N 100 50 860 50 {}
N 900 80 900 300 {}
N 380 -680 380 -630 {}
N 380 -800 380 -680 {}
N 320 -600 340 -600 {}
N 320 -680 320 -600 {}
N 320 -680 380 -680 {}
N 380 -570 380 -500 {}
N 540 -680 540 -630 {}
N 540 -800 540 -680 {}
N 480 -600 500 -600 {}
N 480 -680 480 -600 {}
N 480 -680 540 -680 {}
N 540 -570 540 -500 {}
N 380 -500 540 -500 {}
N 540 -500 700 -500 {}
N 1300 -680 1300 -630 {}
N 1300 -800 1300 -680 {}
N 1240 -600 1260 -600 {}
N 1240 -680 1240 -600 {}
N 1240 -680 1300 -680 {}
N 1300 -570 1300 -400 {}
N 1460 -680 1460 -630 {}
N 1460 -800 1460 -680 {}
N 1400 -600 1420 -600 {}
N 1400 -680 1400 -600 {}
N 1400 -680 1460 -680 {}
N 1460 -570 1460 -400 {}
N 1000 -40 1000 -20 {}
N 1000 -20 1000 300 {}
N 940 -70 960 -70 {}
N 940 -70 940 -20 {}
N 940 -20 1000 -20 {}
N 1100 -400 1300 -400 {}
N 1300 -400 1460 -400 {}
N 1460 -400 1700 -400 {}
N 1700 -600 1700 -400 {}
N 1700 -600 1760 -600 {}
N 1800 -800 1800 -630 {}
N 1800 -570 1800 -300 {}
N 1800 -300 1800 -200 {}
N 1800 -200 1800 -30 {}
N 1800 30 1800 300 {}
N 1800 -300 2200 -300 {}
N 2200 -600 2260 -600 {}
N 2200 -600 2200 -300 {}
N 2200 -300 2200 -200 {}
N 2200 -200 2260 -200 {}
N 2300 -800 2300 -630 {}
N 2300 -570 2300 -400 {}
N 2300 -400 2300 -230 {}
N 2300 -400 2640 -400 {}
N 2300 -170 2300 -40 {}
N 2300 -40 2300 0 {}
N 2300 0 2300 70 {}
N 2300 130 2300 300 {}
N 2300 -40 2480 -40 {}
N 2480 20 2480 40 {}
N 2480 40 2480 300 {}
N 2420 -10 2440 -10 {}
N 2420 -10 2420 40 {}
N 2420 40 2480 40 {}
N 100 -800 380 -800 {}
N 380 -800 540 -800 {}
N 540 -800 700 -800 {}
N 700 -800 1100 -800 {}
N 1100 -800 1300 -800 {}
N 1300 -800 1460 -800 {}
N 1460 -800 1800 -800 {}
N 1800 -800 2300 -800 {}
N 100 300 900 300 {}
N 900 300 1000 300 {}
N 1000 300 1800 300 {}
N 1800 300 2300 300 {}
N 2300 300 2480 300 {}
T {gusmir_cmp: two-stage continuous-time comparator} 0 -1020 0 0 0.6 0.6 {}
C {devices/iopin.sym} 100 -800 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} 100 300 0 1 {name=p2 lab=VSSA}
C {devices/ipin.sym} 100 -200 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} 1220 -200 0 1 {name=p4 lab=INM}
C {devices/opin.sym} 2640 -400 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} 100 50 0 0 {name=p6 lab=VBN}
T {input stage} 560 -930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 720 -600 0 1 {name=M3 body=VDDA W=2 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=4.68 sd=0.34 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 -600 0 0 {name=M4 body=VDDA W=2 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=4.68 sd=0.34 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 680 -200 0 0 {name=M1 body=VSSA W=4 L=1 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 -200 0 1 {name=M2 body=VSSA W=4 L=1 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 50 0 0 {name=M5 body=VSSA W=4 L=4 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=4.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 700 -350 0 0 {name=w1 sig_type=std_logic lab=N1}
C {devices/lab_wire.sym} 820 -100 0 0 {name=w2 sig_type=std_logic lab=TAIL}
C {devices/lab_wire.sym} 1100 -300 0 0 {name=w3 sig_type=std_logic lab=OUT1}
T {M1, M2: 8 um2 each for matching; W/L = 8 for
weak inversion and high gm/I. Separate instances
for separate mismatch draws; drain in the middle
of each island, so no dummy touches N1 or OUT1.} 120 -140 0 0 0.2 0.2 {}
T {M3, M4: 8 um2 for matching; L no longer,
or V_SG eats the pair's V_DS at ss.} 820 -760 0 0 0.2 0.2 {}
T {M5: eight units, the tail
current sets the delay.} 940 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 360 -600 0 0 {name=MDL1 body=VDDA W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 520 -600 0 0 {name=MDL2 body=VDDA W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -600 0 0 {name=MDL3 body=VDDA W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1440 -600 0 0 {name=MDL4 body=VDDA W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=pfet_01v8 spiceprefix=X}
T {MDL1 to MDL4, MDP, MDS1: island ends, off;
gate and outer strip on the rail.} 120 -930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 980 -70 0 0 {name=MDP body=VSSA W=2 L=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=4.36 sd=0 model=nfet_01v8 spiceprefix=X}
T {second stage} 1700 -930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1780 -600 0 0 {name=M6 body=VDDA W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0.34 sb=0.34 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1780 0 0 0 {name=M7 body=VSSA W=4 L=4 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=4.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l1 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 1800 -200 0 0 {name=w4 sig_type=std_logic lab=OUT2}
T {M6: minimum width for little load
on OUT1; L = 2 bounds its V_T spread.} 1860 -760 0 0 0.2 0.2 {}
T {M7: four units, to pull
OUT2 down quickly.} 1860 60 0 0 0.2 0.2 {}
T {output inverter} 2200 -930 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 -600 0 0 {name=M8 body=VDDA W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0.34 sb=0.34 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2280 -200 0 0 {name=M9 body=VSSA W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0.34 sb=0.34 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2280 100 0 0 {name=M10 body=VSSA W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 100 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {devices/lab_wire.sym} 2300 0 0 0 {name=w5 sig_type=std_logic lab=NS}
C {sky130_fd_pr/nfet3_01v8.sym} 2460 -10 0 0 {name=MDS1 body=VSSA W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
T {M8: pull-up for the timed edge;
M9: pull-down; L = 1, long channel.
M10: one unit, bounds the crowbar
current on a slow ramp.} 2380 -760 0 0 0.2 0.2 {}
T {sa, sb, sd on every MOS: as drawn in layout/gusmir_cmp.tcl; hence the fingers and m= of M1, M2, M3, M4, M5, M7.} 100 380 0 0 0.25 0.25 {}
