v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -650 320 -650 {}
N 320 -650 400 -650 {}
N 400 -650 400 -530 {}
N 320 -500 360 -500 {}
N 320 -650 320 -500 {}
N 400 -470 400 -400 {}
N 400 -400 400 -330 {}
N 320 -300 360 -300 {}
N 320 -400 320 -300 {}
N 100 -400 320 -400 {}
N 320 -400 400 -400 {}
N 400 -400 600 -400 {}
N 600 -400 820 -400 {}
N 400 -270 400 150 {}
N 600 -340 600 -320 {}
N 600 -320 600 150 {}
N 540 -370 560 -370 {}
N 540 -370 540 -320 {}
N 540 -320 600 -320 {}
N 820 -700 860 -700 {}
N 820 -620 860 -620 {}
N 900 -670 900 -650 {}
N 820 -540 860 -540 {}
N 900 -590 900 -580 {}
N 900 -580 900 -570 {}
N 820 -460 860 -460 {}
N 900 -510 900 -490 {}
N 820 -380 860 -380 {}
N 900 -430 900 -420 {}
N 900 -420 900 -410 {}
N 820 -300 860 -300 {}
N 900 -350 900 -330 {}
N 820 -220 860 -220 {}
N 900 -270 900 -260 {}
N 900 -260 900 -250 {}
N 820 -140 860 -140 {}
N 900 -190 900 -170 {}
N 820 -60 860 -60 {}
N 900 -110 900 -100 {}
N 900 -100 900 -90 {}
N 820 20 860 20 {}
N 900 -30 900 -10 {}
N 900 50 900 150 {}
N 820 -700 820 -620 {}
N 820 -620 820 -540 {}
N 820 -540 820 -460 {}
N 820 -460 820 -400 {}
N 820 -400 820 -380 {}
N 820 -380 820 -300 {}
N 820 -300 820 -220 {}
N 820 -220 820 -140 {}
N 820 -140 820 -60 {}
N 820 -60 820 20 {}
N 900 -1100 900 -980 {}
N 900 -920 900 -880 {}
N 900 -880 900 -860 {}
N 900 -860 900 -820 {}
N 900 -820 900 -780 {}
N 900 -780 900 -730 {}
N 940 -950 980 -950 {}
N 980 -950 2380 -950 {}
N 980 -950 980 -880 {}
N 900 -880 980 -880 {}
N 2420 -1100 2420 -980 {}
N 2420 -920 2420 -860 {}
N 2420 -860 2420 -150 {}
N 700 -1020 700 -980 {}
N 700 -1100 700 -1020 {}
N 640 -950 660 -950 {}
N 640 -1020 640 -950 {}
N 640 -1020 700 -1020 {}
N 700 -920 700 -860 {}
N 700 -860 900 -860 {}
N 2640 -1020 2640 -980 {}
N 2640 -1100 2640 -1020 {}
N 2580 -950 2600 -950 {}
N 2580 -1020 2580 -950 {}
N 2580 -1020 2640 -1020 {}
N 2640 -920 2640 -860 {}
N 2420 -860 2640 -860 {}
N 2560 -80 2560 -30 {}
N 2560 -150 2560 -80 {}
N 2500 0 2520 0 {}
N 2500 -80 2500 0 {}
N 2500 -80 2560 -80 {}
N 2560 30 2560 150 {}
N 2700 -80 2700 -30 {}
N 2700 -150 2700 -80 {}
N 2640 0 2660 0 {}
N 2640 -80 2640 0 {}
N 2640 -80 2700 -80 {}
N 2700 30 2700 150 {}
N 2840 -80 2840 -30 {}
N 2840 -150 2840 -80 {}
N 2780 0 2800 0 {}
N 2780 -80 2780 0 {}
N 2780 -80 2840 -80 {}
N 2840 30 2840 150 {}
N 2980 -80 2980 -30 {}
N 2980 -150 2980 -80 {}
N 2920 0 2940 0 {}
N 2920 -80 2920 0 {}
N 2920 -80 2980 -80 {}
N 2980 30 2980 150 {}
N 3120 -80 3120 -30 {}
N 3120 -150 3120 -80 {}
N 3060 0 3080 0 {}
N 3060 -80 3060 0 {}
N 3060 -80 3120 -80 {}
N 3120 30 3120 150 {}
N 3260 -80 3260 -30 {}
N 3260 -150 3260 -80 {}
N 3200 0 3220 0 {}
N 3200 -80 3200 0 {}
N 3200 -80 3260 -80 {}
N 3260 30 3260 150 {}
N 2420 -150 2560 -150 {}
N 2560 -150 2700 -150 {}
N 2700 -150 2840 -150 {}
N 2840 -150 2980 -150 {}
N 2980 -150 3120 -150 {}
N 3120 -150 3260 -150 {}
N 3260 -150 3300 -150 {}
N 900 -100 1000 -100 {}
N 1000 -40 1000 -20 {}
N 1000 -20 1000 150 {}
N 940 -70 960 -70 {}
N 940 -70 940 -20 {}
N 940 -20 1000 -20 {}
N 1000 -100 1140 -100 {}
N 1140 -40 1140 -20 {}
N 1140 -20 1140 150 {}
N 1080 -70 1100 -70 {}
N 1080 -70 1080 -20 {}
N 1080 -20 1140 -20 {}
N 900 -260 1280 -260 {}
N 1280 -200 1280 -180 {}
N 1280 -180 1280 150 {}
N 1220 -230 1240 -230 {}
N 1220 -230 1220 -180 {}
N 1220 -180 1280 -180 {}
N 1280 -260 1420 -260 {}
N 1420 -200 1420 -180 {}
N 1420 -180 1420 150 {}
N 1360 -230 1380 -230 {}
N 1360 -230 1360 -180 {}
N 1360 -180 1420 -180 {}
N 900 -420 1560 -420 {}
N 1560 -360 1560 -340 {}
N 1560 -340 1560 150 {}
N 1500 -390 1520 -390 {}
N 1500 -390 1500 -340 {}
N 1500 -340 1560 -340 {}
N 1560 -420 1700 -420 {}
N 1700 -360 1700 -340 {}
N 1700 -340 1700 150 {}
N 1640 -390 1660 -390 {}
N 1640 -390 1640 -340 {}
N 1640 -340 1700 -340 {}
N 900 -580 1840 -580 {}
N 1840 -520 1840 -500 {}
N 1840 -500 1840 150 {}
N 1780 -550 1800 -550 {}
N 1780 -550 1780 -500 {}
N 1780 -500 1840 -500 {}
N 1840 -580 1980 -580 {}
N 1980 -520 1980 -500 {}
N 1980 -500 1980 150 {}
N 1920 -550 1940 -550 {}
N 1920 -550 1920 -500 {}
N 1920 -500 1980 -500 {}
N 900 -780 2120 -780 {}
N 2120 -720 2120 -700 {}
N 2120 -700 2120 150 {}
N 2060 -750 2080 -750 {}
N 2060 -750 2060 -700 {}
N 2060 -700 2120 -700 {}
N 100 -1100 700 -1100 {}
N 700 -1100 900 -1100 {}
N 900 -1100 2420 -1100 {}
N 2420 -1100 2640 -1100 {}
N 100 150 400 150 {}
N 400 150 600 150 {}
N 600 150 900 150 {}
N 900 150 1000 150 {}
N 1000 150 1140 150 {}
N 1140 150 1280 150 {}
N 1280 150 1420 150 {}
N 1420 150 1560 150 {}
N 1560 150 1700 150 {}
N 1700 150 1840 150 {}
N 1840 150 1980 150 {}
N 1980 150 2120 150 {}
N 2120 150 2560 150 {}
N 2560 150 2700 150 {}
N 2700 150 2840 150 {}
N 2840 150 2980 150 {}
N 2980 150 3120 150 {}
N 3120 150 3260 150 {}
T {gusmir_bias: bias bank} 0 -1320 0 0 0.6 0.6 {}
C {devices/iopin.sym} 100 -1100 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} 100 150 0 1 {name=p2 lab=VSSA}
C {devices/iopin.sym} 100 -650 0 1 {name=p3 lab=IREF}
C {devices/opin.sym} 3300 -150 0 0 {name=p4 lab=VPED}
C {devices/opin.sym} 100 -400 0 1 {name=p5 lab=VBN}
T {reference diode} 260 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet3_01v8.sym} 380 -500 0 0 {name=MB0C body=VSSA L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=0.34 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 380 -300 0 0 {name=MB0 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
T {MB0C: wide and short for a low
V_GS; keeps IREF clear of VBN.} 150 -250 0 0 0.25 0.25 {}
T {MB0: the unit; L = 4 as the
comparator's unit sinks.} 150 -130 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 580 -370 0 0 {name=MY10 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=9.02 sb=4.68 sd=0 model=nfet_01v8 spiceprefix=X}
T {IREF / 10 sink} 560 -780 0 0 0.3 0.3 {}
T {MS1 to MS10: ten units in series,
one device of L = 40.} 560 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -700 0 0 {name=MS10 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -620 0 0 {name=MS9 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -540 0 0 {name=MS8 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -460 0 0 {name=MS7 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -380 0 0 {name=MS6 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -300 0 0 {name=MS5 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -220 0 0 {name=MS4 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -140 0 0 {name=MS3 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -60 0 0 {name=MS2 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 880 20 0 0 {name=MS1 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
T {pMOS mirror, 1:1} 1000 -1080 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 920 -950 0 1 {name=MPA body=VDDA L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_wire.sym} 900 -820 0 0 {name=w1 sig_type=std_logic lab=PD}
T {MPA, MPB: regular V_T, L = 4: V_SG clear of
the off state at the hot fast corner.} 1000 -1040 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2400 -950 0 0 {name=MPB body=VDDA L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 680 -950 0 0 {name=MYP1 body=VDDA L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2620 -950 0 0 {name=MYP2 body=VDDA L=4 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=pfet_01v8 spiceprefix=X}
T {pedestal diodes} 2560 -300 0 0 0.3 0.3 {}
T {MD1 to MD6: six units in parallel
against the CMI's ten in series.} 2560 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2540 0 0 0 {name=MD1 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2680 0 0 0 {name=MD2 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2820 0 0 0 {name=MD3 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2960 0 0 0 {name=MD4 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3100 0 0 0 {name=MD5 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 3240 0 0 0 {name=MD6 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=4.68 sb=9.02 sd=0 model=nfet_01v8 spiceprefix=X}
T {dummies} 1000 -820 0 0 0.3 0.3 {}
T {Island ends, off: gate and outer strip on the rail,
inner strip on the stack node, PD, VBN or VPED.} 1000 -760 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet3_01v8.sym} 980 -70 0 0 {name=MY1 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1120 -70 0 0 {name=MY2 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1260 -230 0 0 {name=MY3 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1400 -230 0 0 {name=MY4 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1540 -390 0 0 {name=MY5 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 -390 0 0 {name=MY6 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 -550 0 0 {name=MY7 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1960 -550 0 0 {name=MY8 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 -750 0 0 {name=MY9 body=VSSA L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0.34 sb=13.36 sd=0 model=nfet_01v8 spiceprefix=X}
T {sa, sb, sd on every MOS: as drawn in layout/gusmir_bias.tcl.} 100 280 0 0 0.25 0.25 {}
