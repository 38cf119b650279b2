v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 400 -150 400 -110 {}
N 400 110 400 140 {}
N 200 -40 260 -40 {}
N 200 0 260 0 {}
N 200 40 260 40 {}
N 540 -60 600 -60 {}
N 540 -40 600 -40 {}
N 540 -20 600 -20 {}
N 540 0 600 0 {}
N 540 60 600 60 {}
N 540 20 600 20 {}
T {channel_bench: gusmir_channel as the channel benches place it} 0 -260 0 0 0.5 0.5 {}
T {Pins for the nets that benches/channel_fixture.inc drives: its sources, the photodiode and the controller.} 0 -200 0 0 0.25 0.25 {}
C {gusmir_channel.sym} 400 0 0 0 {name=xch}
C {devices/iopin.sym} 400 -150 0 0 {name=p1 lab=VDDA}
C {devices/gnd.sym} 400 140 0 0 {name=l0 lab=0}
C {devices/iopin.sym} 200 -40 0 1 {name=p2 lab=IN}
C {devices/iopin.sym} 200 0 0 1 {name=p3 lab=IREF}
C {devices/ipin.sym} 200 40 0 0 {name=p4 lab=VTH}
C {devices/ipin.sym} 600 -60 0 1 {name=p5 lab=RST}
C {devices/ipin.sym} 600 -40 0 1 {name=p6 lab=RSTB}
C {devices/ipin.sym} 600 -20 0 1 {name=p7 lab=HI}
C {devices/ipin.sym} 600 0 0 1 {name=p8 lab=HIB}
C {devices/opin.sym} 600 60 0 0 {name=p9 lab=CMP}
C {devices/ipin.sym} 600 20 0 1 {name=p10 lab=PRE}
