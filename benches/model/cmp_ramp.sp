* model cmp_ramp: delay of gusmir_cmp with gusmir_bias on a ramp of INP from 0 V at slope V/s
.options num_threads=1 gmin=1e-15
.param vth=0.8 slope=1e5
.csparam tstop={0.9 / slope}
.csparam tmax={0.9 / slope / 10000}
* SUPPLY AND BIAS
Vdd VDDA 0 {vdd}
Vss VSSA 0 0
Iref VDDA IREF 200n
xbias VDDA VSSA IREF VPED VBN gusmir_bias
* DUT
Vinm INM 0 {vth}
Vinp INP 0 PWL(0 0 {0.9/slope} 0.9)
xdut VDDA VSSA INP INM OUT VBN gusmir_cmp
Cload OUT 0 2f
* MEASURE
.control
tran $&tmax $&tstop 0 $&tmax
let q_inp = -integ(i(Vinp))
set wr_vecnames
set wr_singlescale
wrdata ramp.txt v(inp) v(out) q_inp
.endc
.end
