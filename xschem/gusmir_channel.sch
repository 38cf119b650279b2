v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 -120 380 -120 {}
N 100 250 180 250 {}
N 420 230 440 230 {}
N 440 60 440 140 {}
N 440 140 440 230 {}
N 340 60 440 60 {}
N 340 -60 340 60 {}
N 340 -60 380 -60 {}
N 620 -120 800 -120 {}
N 800 -120 1000 -120 {}
N 1000 -120 1180 -120 {}
N 1000 -120 1000 120 {}
N 1060 -80 1180 -80 {}
N 1420 -80 1700 -80 {}
N 1120 170 1700 170 {}
N 1120 190 1700 190 {}
N 1120 210 1700 210 {}
N 1120 230 1700 230 {}
N 500 -350 500 -190 {}
N 1300 -350 1300 -190 {}
N 500 -10 500 450 {}
N 300 330 300 450 {}
N 1000 280 1000 450 {}
N 100 -350 500 -350 {}
N 500 -350 1300 -350 {}
N 620 -60 680 -60 {}
N 1620 270 1700 270 {}
N 100 450 300 450 {}
N 300 450 500 450 {}
N 500 450 1000 450 {}
T {gusmir_channel: the analog channel} 0 -520 0 0 0.6 0.6 {}
C {devices/iopin.sym} 100 -350 0 1 {name=p1 lab=VDDA}
C {devices/iopin.sym} 100 450 0 1 {name=p2 lab=VSSA}
C {devices/iopin.sym} 100 -120 0 1 {name=p3 lab=IN}
C {devices/iopin.sym} 100 250 0 1 {name=p4 lab=IREF}
C {devices/ipin.sym} 1060 -80 0 0 {name=p5 lab=VTH}
C {devices/ipin.sym} 1700 170 0 1 {name=p6 lab=RST}
C {devices/ipin.sym} 1700 190 0 1 {name=p7 lab=RSTB}
C {devices/ipin.sym} 1700 210 0 1 {name=p8 lab=HI}
C {devices/ipin.sym} 1700 230 0 1 {name=p9 lab=HIB}
C {devices/opin.sym} 1700 -80 0 0 {name=p10 lab=CMP}
C {devices/ipin.sym} 1700 270 0 1 {name=p11 lab=PRE}
C {gusmir_cmi.sym} 500 -100 0 0 {name=xcmi}
C {gusmir_bias.sym} 300 250 0 0 {name=xbias}
C {gusmir_integ.sym} 1000 200 0 0 {name=xinteg}
C {gusmir_cmp.sym} 1300 -100 0 0 {name=xcmp}
C {devices/lab_wire.sym} 440 140 0 0 {name=w1 sig_type=std_logic lab=VPED}
C {devices/lab_wire.sym} 800 -120 0 0 {name=w2 sig_type=std_logic lab=VINT}
C {devices/lab_pin.sym} 420 270 0 1 {name=l1 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1180 -40 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 300 170 0 0 {name=l3 sig_type=std_logic lab=VDDA}
C {devices/lab_pin.sym} 1300 -10 0 0 {name=l4 sig_type=std_logic lab=VSSA}
C {devices/lab_pin.sym} 680 -60 0 1 {name=l5 sig_type=std_logic lab=PRE}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l6 sig_type=std_logic lab=PRE}
T {PRE, from the controller's reset: the CMI's preset
(IN to VDDA, X1 to VSSA while high).} 1400 300 0 0 0.2 0.2 {}
T {The photodiode's anode on IN; its cathode on
DETCOM, a supply of its own at the VDDA level.} 100 -260 0 0 0.25 0.25 {}
