v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gusmir_cmp: two-stage continuous-time comparator} -400 -1150 0 0 0.4 0.4 {}
T {OUT is high when INP > INM. No latch, no clock. INP = VINT, ramping from 0 V; INM = VTH = 0.8 V.
Stage 1: nMOS pair M1/M2, pMOS mirror load M3/M4, tail M5. Stage 2: common-source M6 with sink M7.
Output inverter M8/M9 on VDDA, its pull-down starved by M10. M5, M7, M10 mirror VBN (gusmir_bias:
diode nfet_01v8 W=2 L=4 at IREF = 200 nA): fingers of W=2 L=4 sink 200 nA each.
Headroom, input pair nfet_01v8 (standard VT) at ss, 1.62 V, 0 C, common mode 0.8 V at the decision:
TAIL = 0.18 V (tail V_DS), N1 = 0.36 V, so the pair has V_DS = 0.19 V (4 U_T = 94 mV at 0 C).
At ff (1.98 V) the pair has V_DS = 0.60 V. A pMOS pair would keep about 0.1 V for its tail at ss.
While INP is far below INM, M1 is off, the mirror carries nothing and TAIL collapses to VSSA:
the cell then draws only the second-stage sink (M6 on, OUT2 high, OUT low).
Schematic figures (cmpoffset.sp, cmpdelay.sp): delay 96 / 74 / 114 ns at tt / ss / ff (0.1 V/us),
supply 1.4 uA at tt averaged over the ramp (2.4 uA while VINT is near VTH: tail 1.54 + sink 0.85),
offset sigma about 1.7 mV (tt, 20 seeds; about 2.4 mV from the kit's A_VT), 24 fF on VINT.} -400 -1090 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -700 0 0 {name=p1 lab=VDDA}
C {devices/iopin.sym} -400 -660 0 0 {name=p2 lab=VSSA}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -580 0 0 {name=p4 lab=INM}
C {devices/opin.sym} -400 -540 0 0 {name=p5 lab=OUT}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=VBN}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l_M1_D lab=N1}
C {devices/lab_pin.sym} -20 0 2 0 {name=l_M1_G lab=INP}
C {devices/lab_pin.sym} 20 30 0 0 {name=l_M1_S lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l_M1_B lab=VSSA}
T {input pair, INP (VINT). W*L = 8 um2: sigma(dVT) of the pair
about 2.2 mV (kit A_VT 3.4 mV um). W/L = 8: weak inversion
at 0.8 uA, high gm/I for speed. nf=2: the shared drain halves
the junction on N1/OUT1. Its gate puts about 24 fF on VINT.} 90 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l_M2_D lab=OUT1}
C {devices/lab_pin.sym} 680 0 2 0 {name=l_M2_G lab=INM}
C {devices/lab_pin.sym} 720 30 0 0 {name=l_M2_S lab=TAIL}
C {devices/lab_pin.sym} 720 0 0 0 {name=l_M2_B lab=VSSA}
T {input pair, INM (VTH). Same size as M1 and a separate
instance (m= copies would share one mismatch draw).
Drain on OUT1, the first stage's high-impedance output.} 790 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=M3 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l_M3_S lab=VDDA}
C {devices/lab_pin.sym} -20 -300 2 0 {name=l_M3_G lab=N1}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l_M3_D lab=N1}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l_M3_B lab=VDDA}
T {mirror load, diode side. W*L = 8 um2 at VSG about 1.2 V
(moderate to strong inversion): gm_p/gm_n about 0.4, so its
dVT adds about 1.2 mV at the input. L not longer: VSG would
rise and eat the pair's V_DS at ss.} 90 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M4 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -330 0 0 {name=l_M4_S lab=VDDA}
C {devices/lab_pin.sym} 680 -300 2 0 {name=l_M4_G lab=N1}
C {devices/lab_pin.sym} 720 -270 0 0 {name=l_M4_D lab=OUT1}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l_M4_B lab=VDDA}
T {mirror load, output side. Same size as M3,
a separate instance.} 790 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 350 300 0 0 {name=M5 W=16 L=4 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 270 0 0 {name=l_M5_D lab=TAIL}
C {devices/lab_pin.sym} 330 300 2 0 {name=l_M5_G lab=VBN}
C {devices/lab_pin.sym} 370 330 0 0 {name=l_M5_S lab=VSSA}
C {devices/lab_pin.sym} 370 300 0 0 {name=l_M5_B lab=VSSA}
T {tail, 8 x IREF = 1.6 uA (0.8 uA a side): gm of the pair
over the load on OUT1 sets the delay. Eight fingers of
W=2 L=4 copy the diode in gusmir_bias. V_DS 0.18 V at ss
against V_dsat 0.07 V.} 440 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -300 0 0 {name=M6 W=0.42 L=2 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=l_M6_S lab=VDDA}
C {devices/lab_pin.sym} 1380 -300 2 0 {name=l_M6_G lab=OUT1}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=l_M6_D lab=OUT2}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=l_M6_B lab=VDDA}
T {second stage, common source. Minimum width: little gate
on OUT1. It switches at VDDA - VSG6(0.8 uA), about 30 mV
below OUT1's balance level VDDA - VSG3: OUT1 swings less and
the cell trips under 1 mV early. L=2 bounds its VT spread,
which reaches the input divided by the first stage's gain.} 1490 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M7 W=8 L=4 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 270 0 0 {name=l_M7_D lab=OUT2}
C {devices/lab_pin.sym} 1380 300 2 0 {name=l_M7_G lab=VBN}
C {devices/lab_pin.sym} 1420 330 0 0 {name=l_M7_S lab=VSSA}
C {devices/lab_pin.sym} 1420 300 0 0 {name=l_M7_B lab=VSSA}
T {second-stage sink, 4 x IREF = 0.8 uA: pulls OUT2 down
within about 30 ns of the decision. No current once M6
is off. Four fingers of W=2 L=4.} 1490 260 0 0 0.16 0.16 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -300 0 0 {name=M8 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -330 0 0 {name=l_M8_S lab=VDDA}
C {devices/lab_pin.sym} 2080 -300 2 0 {name=l_M8_G lab=OUT2}
C {devices/lab_pin.sym} 2120 -270 0 0 {name=l_M8_D lab=OUT}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l_M8_B lab=VDDA}
T {inverter pull-up: drives OUT high, the timed edge, into
the synchroniser. L=1, long channel.} 2190 -340 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M9 W=1 L=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 0 {name=l_M9_D lab=OUT}
C {devices/lab_pin.sym} 2080 0 2 0 {name=l_M9_G lab=OUT2}
C {devices/lab_pin.sym} 2120 30 0 0 {name=l_M9_S lab=NS}
C {devices/lab_pin.sym} 2120 0 0 0 {name=l_M9_B lab=VSSA}
T {inverter pull-down. L=1, long channel.} 2190 -40 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M10 W=2 L=4 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 270 0 0 {name=l_M10_D lab=NS}
C {devices/lab_pin.sym} 2080 300 2 0 {name=l_M10_G lab=VBN}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l_M10_S lab=VSSA}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l_M10_B lab=VSSA}
T {starves the pull-down at IREF = 0.2 uA: bounds the
crowbar current while OUT2 passes mid-rail on a slow
ramp (2 nA: 1 mV/us). OUT falls only at reset.} 2190 260 0 0 0.16 0.16 {}
C {devices/capa.sym} 1100 0 0 0 {name=C1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l_C1_p lab=OUT1}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l_C1_m lab=VSSA}
T {estimated wire load, removed once the cell is drawn
(OUT1, first-stage output)} 1130 -20 0 0 0.16 0.16 {}
C {devices/capa.sym} 1800 0 0 0 {name=C2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l_C2_p lab=OUT2}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l_C2_m lab=VSSA}
T {estimated wire load, removed once the cell is drawn
(OUT2, second-stage output)} 1830 -20 0 0 0.16 0.16 {}
