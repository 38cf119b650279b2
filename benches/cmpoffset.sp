GUSMIR comparator gusmir_cmp: DC offset against VTH
* Prints offset_mv: the magnitude, in mV, of the DC trip point of INP (where OUT crosses vdd/2)
* minus VTH = 0.8 V, the cmp_offset row. The comparator's delay and current are in cmpdelay.sp
* (ngspice-45 in batch mode lost the .meas results of a deck holding both .dc and .tran,
* so DC and transient are kept apart).
* Models, temperature, seed and vdd come from the corner.
.options num_threads=1
.param vth=0.8

Vdd VDDA 0 {vdd}
Vss VSSA 0 0
Iref VDDA IREF 200n
xbias VDDA VSSA IREF VPED VBN gusmir_bias
Vinm INM 0 {vth}
Vinp INP 0 {vth}
xdut VDDA VSSA INP INM OUT VBN gusmir_cmp

* INP swept through VTH +-40 mV, 0.1 mV a step; a trip outside the sweep fails the measure
.dc Vinp 0.76 0.84 0.1m
.meas dc vtrip_v when v(out)='vdd/2' rise=1
.meas dc offset_mv param='abs(vtrip_v-vth)*1000'
.end
