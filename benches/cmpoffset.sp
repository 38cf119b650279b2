GUSMIR comparator gusmir_cmp: DC offset against VTH
.options num_threads=1
.param vth=0.8

* SUPPLY AND BIAS
Vdd VDDA 0 {vdd}
Vss VSSA 0 0
Iref VDDA IREF 200n
xbias VDDA VSSA IREF VPED VBN gusmir_bias
* DUT
Vinm INM 0 {vth}
Vinp INP 0 {vth}
xdut VDDA VSSA INP INM OUT VBN gusmir_cmp

* MEASURE: INP swept through VTH +-40 mV, 0.1 mV a step
.dc Vinp 0.76 0.84 0.1m
.meas dc vtrip_v when v(out)='vdd/2' rise=1
.meas dc offset_mv param='abs(vtrip_v-vth)*1000'
.end
