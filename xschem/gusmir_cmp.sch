v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gusmir_cmp: two-stage continuous-time comparator} -400 -1150 0 0 0.4 0.4 {}
T {input stage} -40 -440 0 0 0.3 0.3 {}
T {second stage} 1360 -440 0 0 0.3 0.3 {}
T {output inverter} 2060 -440 0 0 0.3 0.3 {}
T {sa, sb, sd: as drawn in layout/gusmir_cmp.tcl, um} -400 -1080 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -580 0 0 {name=p4 lab=INM}
C {devices/opin.sym} -400 -540 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=4 L=1 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_M1_D lab=N1}
C {devices/lab_pin.sym} -20 0 2 0 {name=l_M1_G lab=INP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_M1_S lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_M1_B lab=VSSA}
T {M1 8/1 as 4/1, nf=2, m=2: 8 um2 for sigma(dVT) of the pair about 2.2 mV;
W/L = 8 for weak inversion and high gm/I at 0.8 uA; two islands
D A A D at the row's ends, drain shared, so no dummy touches N1 or OUT1.} 90 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 W=4 L=1 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=1.68 sb=1.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l_M2_D lab=OUT1}
C {devices/lab_pin.sym} 680 0 2 0 {name=l_M2_G lab=INM}
C {devices/lab_pin.sym} 720 30 0 0 {name=l_M2_S lab=TAIL}
C {devices/lab_pin.sym} 720 0 0 0 {name=l_M2_B lab=VSSA}
T {M2 8/1 as 4/1, nf=2, m=2: as M1, the two middle
islands; own instance for its own mismatch draw.} 790 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 W=2 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=4.68 sd=0.34 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l_M3_S lab=VDDA}
C {devices/lab_pin.sym} -20 -300 2 0 {name=l_M3_G lab=N1}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l_M3_D lab=N1}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l_M3_B lab=VDDA}
T {M3 2/4, nf=2: 8 um2, adds about 1.2 mV at the input;
L no longer, or V_SG eats the pair's V_DS at ss;
one W=1 finger in each island, D A B D | D B A D.} 90 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M4 W=2 L=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=4.68 sd=0.34 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l_M4_S lab=VDDA}
C {devices/lab_pin.sym} 680 -300 2 0 {name=l_M4_G lab=N1}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l_M4_D lab=OUT1}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l_M4_B lab=VDDA}
T {M4 2/4: as M3, own instance.} 790 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 300 0 0 {name=M5 W=4 L=4 nf=2 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=4.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 270 0 0 {name=l_M5_D lab=TAIL}
C {devices/lab_pin.sym} 330 300 2 0 {name=l_M5_G lab=VBN}
C {devices/lab_pin.sym} 370 330 0 0 {name=l_M5_S lab=VSSA}
C {devices/lab_pin.sym} 370 300 0 0 {name=l_M5_B lab=VSSA}
T {M5 8 units (4/4, nf=2, m=4: four D U U D islands):
1.6 uA tail for the delay; V_DS 0.18 V at ss, V_dsat 0.07 V.} 440 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M6 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0.34 sb=0.34 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l_M6_S lab=VDDA}
C {devices/lab_pin.sym} 1380 -300 2 0 {name=l_M6_G lab=OUT1}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l_M6_D lab=OUT2}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l_M6_B lab=VDDA}
T {M6 0.42/2: minimum width for little load on OUT1;
L = 2 bounds its V_T spread.} 1490 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M7 W=4 L=4 nf=2 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=4.68 sd=0.34 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l_M7_D lab=OUT2}
C {devices/lab_pin.sym} 1380 300 2 0 {name=l_M7_G lab=VBN}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l_M7_S lab=VSSA}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l_M7_B lab=VSSA}
T {M7 4 units (4/4, nf=2, m=2: two islands): 0.8 uA
pulls OUT2 down within about 30 ns.} 1490 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M8 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0.34 sb=0.34 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l_M8_S lab=VDDA}
C {devices/lab_pin.sym} 2080 -300 2 0 {name=l_M8_G lab=OUT2}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l_M8_D lab=OUT}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l_M8_B lab=VDDA}
T {M8 1/1: pull-up for the timed edge;
L = 1, long channel.} 2190 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M9 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0.34 sb=0.34 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l_M9_D lab=OUT}
C {devices/lab_pin.sym} 2080 0 2 0 {name=l_M9_G lab=OUT2}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l_M9_S lab=NS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l_M9_B lab=VSSA}
T {M9 1/1: pull-down; L = 1, long channel.} 2190 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M10 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l_M10_D lab=NS}
C {devices/lab_pin.sym} 2080 300 2 0 {name=l_M10_G lab=VBN}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l_M10_S lab=VSSA}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l_M10_B lab=VSSA}
T {M10 2/4, one unit: 0.2 uA bounds the
crowbar current on a slow ramp.} 2190 260 0 0 0.16 0.16 {}
T {dummies} -40 560 0 0 0.3 0.3 {}
T {Island ends, off: gate and outer strip on the rail, inner strip on
the neighbour's net. MDP 2/1 (eight) beside the pair's TAIL strips,
MDL 1/4 as the load, MDS1 2/4 beside M10's drain.} -40 600 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 700 0 0 {name=MDL1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l_MDL1_S lab=VDDA}
C {devices/lab_pin.sym} 880 700 2 0 {name=l_MDL1_G lab=VDDA}
C {devices/lab_pin.sym} 920 730 0 0 {name=l_MDL1_D lab=N1}
C {devices/lab_pin.sym} 920 700 0 0 {name=l_MDL1_B lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1100 700 0 0 {name=MDL2 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 670 0 0 {name=l_MDL2_S lab=VDDA}
C {devices/lab_pin.sym} 1080 700 2 0 {name=l_MDL2_G lab=VDDA}
C {devices/lab_pin.sym} 1120 730 0 0 {name=l_MDL2_D lab=N1}
C {devices/lab_pin.sym} 1120 700 0 0 {name=l_MDL2_B lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=MDL3 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 0 {name=l_MDL3_S lab=VDDA}
C {devices/lab_pin.sym} 1280 700 2 0 {name=l_MDL3_G lab=VDDA}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l_MDL3_D lab=OUT1}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l_MDL3_B lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MDL4 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 670 0 0 {name=l_MDL4_S lab=VDDA}
C {devices/lab_pin.sym} 1480 700 2 0 {name=l_MDL4_G lab=VDDA}
C {devices/lab_pin.sym} 1520 730 0 0 {name=l_MDL4_D lab=OUT1}
C {devices/lab_pin.sym} 1520 700 0 0 {name=l_MDL4_B lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MDS1 W=2 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 670 0 0 {name=l_MDS1_D lab=NS}
C {devices/lab_pin.sym} 1780 700 2 0 {name=l_MDS1_G lab=VSSA}
C {devices/lab_pin.sym} 1820 730 0 0 {name=l_MDS1_S lab=VSSA}
C {devices/lab_pin.sym} 1820 700 0 0 {name=l_MDS1_B lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MDP W=2 L=1 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=4.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l_MDP_D lab=TAIL}
C {devices/lab_pin.sym} -20 700 2 0 {name=l_MDP_G lab=VSSA}
C {devices/lab_pin.sym} 20 730 0 0 {name=l_MDP_S lab=VSSA}
C {devices/lab_pin.sym} 20 700 0 0 {name=l_MDP_B lab=VSSA}
