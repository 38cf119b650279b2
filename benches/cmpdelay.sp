GUSMIR comparator gusmir_cmp: delay on a 0.1 V/us ramp, supply current, input charge
.options num_threads=1
.param vth=0.8 slope=1e5

* SUPPLIES AND BIAS, VCMP FOR THE COMPARATOR ALONE
Vcmp VDDA 0 {vdd}
Vbias VDDB 0 {vdd}
Vss VSSA 0 0
Iref VDDB IREF 200n
xbias VDDB VSSA IREF VPED VBN gusmir_bias
* DUT
Vinm INM 0 {vth}
Vinp INP 0 PWL(0 0 {0.9/slope} 0.9)
xdut VDDA VSSA INP INM OUT VBN gusmir_cmp
* LOAD, ONE STANDARD-CELL GATE
Cload OUT 0 2f

* MEASURE
.tran 5n {0.9/slope} 0 2n
.meas tran t_vth when v(inp)='vth' rise=1
.meas tran t_out when v(out)='vdd/2' rise=1
.meas tran cmp_delay_ns param='(t_out-t_vth)*1e9'
.meas tran i_avg avg i(Vcmp) from=0 to='(vth+0.02)/slope'
.meas tran i_cmp_ua param='-i_avg*1e6'
.meas tran q_inp integ i(Vinp) from=0 to='vth/slope'
.meas tran cin_ff param='-q_inp/vth*1e15'
.end
