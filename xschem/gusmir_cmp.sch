v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gusmir_cmp} -400 -1100 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=INM}
C {devices/opin.sym} -400 -840 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 -800 0 0 {name=p6 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_M1_D lab=N1}
C {devices/lab_pin.sym} -20 0 2 0 {name=l_M1_G lab=INP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_M1_S lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_M1_B lab=VSSA}
T {pair} 90 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 W=4 L=2 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l_M2_D lab=OUT1}
C {devices/lab_pin.sym} 580 0 2 0 {name=l_M2_G lab=INM}
C {devices/lab_pin.sym} 620 30 0 0 {name=l_M2_S lab=TAIL}
C {devices/lab_pin.sym} 620 0 0 0 {name=l_M2_B lab=VSSA}
T {pair} 690 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=M3 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -280 0 0 {name=l_M3_S lab=VDDA}
C {devices/lab_pin.sym} -20 -250 2 0 {name=l_M3_G lab=N1}
C {devices/lab_pin.sym} 20 -220 0 0 {name=l_M3_D lab=N1}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l_M3_B lab=VDDA}
T {load} 90 -280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=M4 W=1 L=4 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l_M4_S lab=VDDA}
C {devices/lab_pin.sym} 580 -250 2 0 {name=l_M4_G lab=N1}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l_M4_D lab=OUT1}
C {devices/lab_pin.sym} 620 -250 0 0 {name=l_M4_B lab=VDDA}
T {load} 690 -280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 250 0 0 {name=M5 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 220 0 0 {name=l_M5_D lab=TAIL}
C {devices/lab_pin.sym} 280 250 2 0 {name=l_M5_G lab=VBN}
C {devices/lab_pin.sym} 320 280 0 0 {name=l_M5_S lab=VSSA}
C {devices/lab_pin.sym} 320 250 0 0 {name=l_M5_B lab=VSSA}
T {tail} 390 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -250 0 0 {name=M6 W=1 L=2 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l_M6_S lab=VDDA}
C {devices/lab_pin.sym} 1180 -250 2 0 {name=l_M6_G lab=OUT1}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l_M6_D lab=OUT2}
C {devices/lab_pin.sym} 1220 -250 0 0 {name=l_M6_B lab=VDDA}
T {cs} 1290 -280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=M7 W=4 L=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l_M7_D lab=OUT2}
C {devices/lab_pin.sym} 1180 250 2 0 {name=l_M7_G lab=VBN}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l_M7_S lab=VSSA}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l_M7_B lab=VSSA}
T {sink} 1290 220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -250 0 0 {name=M8 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -280 0 0 {name=l_M8_S lab=VDDA}
C {devices/lab_pin.sym} 1780 -250 2 0 {name=l_M8_G lab=OUT2}
C {devices/lab_pin.sym} 1820 -220 0 0 {name=l_M8_D lab=OUT}
C {devices/lab_pin.sym} 1820 -250 0 0 {name=l_M8_B lab=VDDA}
T {inv p} 1890 -280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M9 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l_M9_D lab=OUT}
C {devices/lab_pin.sym} 1780 0 2 0 {name=l_M9_G lab=OUT2}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l_M9_S lab=NS}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l_M9_B lab=VSSA}
T {inv n} 1890 -30 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 250 0 0 {name=M10 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l_M10_D lab=NS}
C {devices/lab_pin.sym} 1780 250 2 0 {name=l_M10_G lab=VBN}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l_M10_S lab=VSSA}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l_M10_B lab=VSSA}
T {starve} 1890 220 0 0 0.18 0.18 {}
C {devices/capa.sym} 900 0 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l_C1_p lab=OUT1}
C {devices/lab_pin.sym} 900 30 0 0 {name=l_C1_m lab=VSSA}
T {estimated wire load, removed once the cell is drawn} 930 -20 0 0 0.18 0.18 {}
C {devices/capa.sym} 1500 0 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l_C2_p lab=OUT2}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l_C2_m lab=VSSA}
T {estimated wire load, removed once the cell is drawn} 1530 -20 0 0 0.18 0.18 {}
