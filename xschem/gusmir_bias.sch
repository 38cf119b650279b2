v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {gusmir_bias: bias bank} -40 -1000 0 0 0.4 0.4 {}
T {reference diode} 140 -600 0 0 0.3 0.3 {}
T {20 nA copy} 420 -640 0 0 0.3 0.3 {}
T {IREF / 10 sink} 700 -280 0 0 0.3 0.3 {}
T {pedestal diodes} 700 -10 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -700 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} 0 -670 0 0 {name=p2 lab=VSSA}
C {devices/iopin.sym} 0 -640 0 0 {name=p3 lab=IREF}
C {devices/opin.sym} 0 -610 0 0 {name=p4 lab=VPED}
C {devices/opin.sym} 0 -580 0 0 {name=p5 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 200 -500 0 0 {name=MB0C L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=0.34 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -530 0 1 {name=l1 lab=IREF}
C {devices/lab_pin.sym} 180 -500 0 0 {name=l2 lab=IREF}
C {devices/lab_pin.sym} 220 -470 0 1 {name=l3 lab=VBN}
C {devices/lab_pin.sym} 220 -500 0 1 {name=l4 lab=VSSA}
T {MB0C 8/1: wide and short for a low V_GS,
IREF about 0.4 V above VBN.} 260 -540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -350 0 0 {name=MB0 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l5 lab=VBN}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l8 lab=VSSA}
T {MB0 2/4: the unit; L = 4 to match
the comparator's unit sinks.} 260 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -500 0 1 {name=MPA L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -530 0 0 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l10 lab=PD}
C {devices/lab_pin.sym} 580 -470 0 0 {name=l11 lab=PD}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l12 lab=VDDA}
T {MPA 4/4: regular V_T, V_SG near 0.8 V,
clear of the off state at ff, 70 C.} 420 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -500 0 0 {name=MPB L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -530 0 1 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l14 lab=PD}
C {devices/lab_pin.sym} 820 -470 0 1 {name=l15 lab=VPED}
C {devices/lab_pin.sym} 820 -500 0 1 {name=l16 lab=VDDA}
T {MPB 4/4: 1:1 copy of MPA.} 860 -540 0 0 0.2 0.2 {}
T {MS1..MS10 2/4: ten units in series for IREF / 10 = 20 nA.} 200 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MS1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -180 0 1 {name=ls1d lab=s1}
C {devices/lab_pin.sym} 180 -150 0 0 {name=ls1g lab=VBN}
C {devices/lab_pin.sym} 220 -120 0 1 {name=ls1s lab=VSSA}
C {devices/lab_pin.sym} 220 -150 0 1 {name=ls1b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 -150 0 0 {name=MS2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -180 0 1 {name=ls2d lab=s2}
C {devices/lab_pin.sym} 380 -150 0 0 {name=ls2g lab=VBN}
C {devices/lab_pin.sym} 420 -120 0 1 {name=ls2s lab=s1}
C {devices/lab_pin.sym} 420 -150 0 1 {name=ls2b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 -150 0 0 {name=MS3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -180 0 1 {name=ls3d lab=s3}
C {devices/lab_pin.sym} 580 -150 0 0 {name=ls3g lab=VBN}
C {devices/lab_pin.sym} 620 -120 0 1 {name=ls3s lab=s2}
C {devices/lab_pin.sym} 620 -150 0 1 {name=ls3b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MS4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -180 0 1 {name=ls4d lab=s4}
C {devices/lab_pin.sym} 780 -150 0 0 {name=ls4g lab=VBN}
C {devices/lab_pin.sym} 820 -120 0 1 {name=ls4s lab=s3}
C {devices/lab_pin.sym} 820 -150 0 1 {name=ls4b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=MS5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 1 {name=ls5d lab=s5}
C {devices/lab_pin.sym} 980 -150 0 0 {name=ls5g lab=VBN}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=ls5s lab=s4}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=ls5b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -150 0 0 {name=MS6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -180 0 1 {name=ls6d lab=s6}
C {devices/lab_pin.sym} 1180 -150 0 0 {name=ls6g lab=VBN}
C {devices/lab_pin.sym} 1220 -120 0 1 {name=ls6s lab=s5}
C {devices/lab_pin.sym} 1220 -150 0 1 {name=ls6b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -150 0 0 {name=MS7 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=ls7d lab=s7}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=ls7g lab=VBN}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=ls7s lab=s6}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=ls7b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -150 0 0 {name=MS8 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 1 {name=ls8d lab=s8}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=ls8g lab=VBN}
C {devices/lab_pin.sym} 1620 -120 0 1 {name=ls8s lab=s7}
C {devices/lab_pin.sym} 1620 -150 0 1 {name=ls8b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=MS9 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -180 0 1 {name=ls9d lab=s9}
C {devices/lab_pin.sym} 1780 -150 0 0 {name=ls9g lab=VBN}
C {devices/lab_pin.sym} 1820 -120 0 1 {name=ls9s lab=s8}
C {devices/lab_pin.sym} 1820 -150 0 1 {name=ls9b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -150 0 0 {name=MS10 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -180 0 1 {name=ls10d lab=PD}
C {devices/lab_pin.sym} 1980 -150 0 0 {name=ls10g lab=VBN}
C {devices/lab_pin.sym} 2020 -120 0 1 {name=ls10s lab=s9}
C {devices/lab_pin.sym} 2020 -150 0 1 {name=ls10b lab=VSSA}
T {MD1..MD6 2/4: six units in parallel for I_x = 20 nA / 60
in the CMI's ten-unit stack, about 0.4 nA.} 200 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MD1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=ld1d lab=VPED}
C {devices/lab_pin.sym} 180 100 0 0 {name=ld1g lab=VPED}
C {devices/lab_pin.sym} 220 130 0 1 {name=ld1s lab=VSSA}
C {devices/lab_pin.sym} 220 100 0 1 {name=ld1b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MD2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 1 {name=ld2d lab=VPED}
C {devices/lab_pin.sym} 380 100 0 0 {name=ld2g lab=VPED}
C {devices/lab_pin.sym} 420 130 0 1 {name=ld2s lab=VSSA}
C {devices/lab_pin.sym} 420 100 0 1 {name=ld2b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MD3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 1 {name=ld3d lab=VPED}
C {devices/lab_pin.sym} 580 100 0 0 {name=ld3g lab=VPED}
C {devices/lab_pin.sym} 620 130 0 1 {name=ld3s lab=VSSA}
C {devices/lab_pin.sym} 620 100 0 1 {name=ld3b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MD4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 1 {name=ld4d lab=VPED}
C {devices/lab_pin.sym} 780 100 0 0 {name=ld4g lab=VPED}
C {devices/lab_pin.sym} 820 130 0 1 {name=ld4s lab=VSSA}
C {devices/lab_pin.sym} 820 100 0 1 {name=ld4b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MD5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 1 {name=ld5d lab=VPED}
C {devices/lab_pin.sym} 980 100 0 0 {name=ld5g lab=VPED}
C {devices/lab_pin.sym} 1020 130 0 1 {name=ld5s lab=VSSA}
C {devices/lab_pin.sym} 1020 100 0 1 {name=ld5b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MD6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 1 {name=ld6d lab=VPED}
C {devices/lab_pin.sym} 1180 100 0 0 {name=ld6g lab=VPED}
C {devices/lab_pin.sym} 1220 130 0 1 {name=ld6s lab=VSSA}
C {devices/lab_pin.sym} 1220 100 0 1 {name=ld6b lab=VSSA}
T {sa, sb, sd: as drawn in layout/gusmir_bias.tcl, um} -40 -940 0 0 0.25 0.25 {}
T {dummies} 200 260 0 0 0.3 0.3 {}
T {Island ends, off: gate and outer strip on the rail. MY1..MY9 beside the
stack's nodes, MY10 beside MB0's drain, MYP1 and MYP2 beside MPA and MPB.} 200 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MY1 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l_MY1_d lab=s2}
C {devices/lab_pin.sym} 180 400 0 0 {name=l_MY1_g lab=VSSA}
C {devices/lab_pin.sym} 220 430 0 1 {name=l_MY1_s lab=VSSA}
C {devices/lab_pin.sym} 220 400 0 1 {name=l_MY1_b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MY2 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 1 {name=l_MY2_d lab=s2}
C {devices/lab_pin.sym} 380 400 0 0 {name=l_MY2_g lab=VSSA}
C {devices/lab_pin.sym} 420 430 0 1 {name=l_MY2_s lab=VSSA}
C {devices/lab_pin.sym} 420 400 0 1 {name=l_MY2_b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MY3 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 1 {name=l_MY3_d lab=s4}
C {devices/lab_pin.sym} 580 400 0 0 {name=l_MY3_g lab=VSSA}
C {devices/lab_pin.sym} 620 430 0 1 {name=l_MY3_s lab=VSSA}
C {devices/lab_pin.sym} 620 400 0 1 {name=l_MY3_b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MY4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l_MY4_d lab=s4}
C {devices/lab_pin.sym} 780 400 0 0 {name=l_MY4_g lab=VSSA}
C {devices/lab_pin.sym} 820 430 0 1 {name=l_MY4_s lab=VSSA}
C {devices/lab_pin.sym} 820 400 0 1 {name=l_MY4_b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MY5 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l_MY5_d lab=s6}
C {devices/lab_pin.sym} 980 400 0 0 {name=l_MY5_g lab=VSSA}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l_MY5_s lab=VSSA}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l_MY5_b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MY6 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l_MY6_d lab=s6}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l_MY6_g lab=VSSA}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l_MY6_s lab=VSSA}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l_MY6_b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MY7 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l_MY7_d lab=s8}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l_MY7_g lab=VSSA}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l_MY7_s lab=VSSA}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l_MY7_b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MY8 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l_MY8_d lab=s8}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l_MY8_g lab=VSSA}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l_MY8_s lab=VSSA}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l_MY8_b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MY9 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l_MY9_d lab=PD}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l_MY9_g lab=VSSA}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l_MY9_s lab=VSSA}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l_MY9_b lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MY10 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=9.02 sb=4.68 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l_MY10_d lab=VBN}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l_MY10_g lab=VSSA}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l_MY10_s lab=VSSA}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l_MY10_b lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=MYP1 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l_MYP1_s lab=VDDA}
C {devices/lab_pin.sym} 1080 -500 0 0 {name=l_MYP1_g lab=VDDA}
C {devices/lab_pin.sym} 1120 -470 0 1 {name=l_MYP1_d lab=PD}
C {devices/lab_pin.sym} 1120 -500 0 1 {name=l_MYP1_b lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=MYP2 L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -530 0 1 {name=l_MYP2_s lab=VDDA}
C {devices/lab_pin.sym} 1280 -500 0 0 {name=l_MYP2_g lab=VDDA}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l_MYP2_d lab=VPED}
C {devices/lab_pin.sym} 1320 -500 0 1 {name=l_MYP2_b lab=VDDA}
