* model cmp_dc: DC trip point of gusmir_cmp with gusmir_bias against VTH = 0.8 V
.options num_threads=1 gmin=1e-15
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
* MEASURE
.control
dc Vinp 0.75 0.85 0.1m
set wr_vecnames
set wr_singlescale
wrdata trip.txt v(out)
.endc
.end
