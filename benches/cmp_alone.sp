GUSMIR comparator alone: DC offset against VTH
.options num_threads=1
.param vth=0.8

* SUPPLY AND BIAS
Vdd VDDA 0 {vdd}
Vss VSSA 0 0
Iref VDDA VBN 200n
XMB VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DUT
Vinm INM 0 {vth}
Vinp INP 0 {vth}
xdut VDDA VSSA INP INM OUT VBN gusmir_cmp

* MEASURE: INP swept through VTH +-40 mV, 0.1 mV a step
.dc Vinp 0.76 0.84 0.1m
.meas dc vtrip_v when v(out)='vdd/2' rise=1
.meas dc offset_mv param='abs(vtrip_v-vth)*1000'
.end
