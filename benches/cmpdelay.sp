GUSMIR comparator gusmir_cmp: delay on a 0.1 V/us ramp, supply current, input charge
* INP is VINT at 200 nA into 2 pF: a ramp of 0.1 V/us from 0 V. Prints
*   cmp_delay_ns  from INP crossing VTH = 0.8 V to OUT crossing vdd/2 (offset included)
*   i_cmp_ua      the comparator's own supply current, inverter included, averaged over the ramp
*                 from 0 V to VTH + 20 mV (the whole integration and the decision)
*   cin_ff        the charge that INP draws from 0 V to VTH, over VTH: the comparator's share
*                 of the load on VINT (budget 30 fF for all of VINT)
* Models, temperature, seed and vdd come from the corner.
.options num_threads=1
.param vth=0.8 slope=1e5

* The comparator has its own supply source so that its current is measured alone;
* the bias bank and IREF sit on VDDB, at the same voltage.
Vcmp VDDA 0 {vdd}
Vbias VDDB 0 {vdd}
Vss VSSA 0 0
Iref VDDB IREF 200n
xbias VDDB VSSA IREF VPED VBN gusmir_bias
Vinm INM 0 {vth}
Vinp INP 0 PWL(0 0 {0.9/slope} 0.9)
xdut VDDA VSSA INP INM OUT VBN gusmir_cmp
* the controller's synchroniser input, about one standard-cell gate
Cload OUT 0 2f

.tran 5n {0.9/slope} 0 2n
.meas tran t_vth when v(inp)='vth' rise=1
.meas tran t_out when v(out)='vdd/2' rise=1
.meas tran cmp_delay_ns param='(t_out-t_vth)*1e9'
.meas tran i_avg avg i(Vcmp) from=0 to='(vth+0.02)/slope'
.meas tran i_cmp_ua param='-i_avg*1e6'
.meas tran q_inp integ i(Vinp) from=0 to='vth/slope'
.meas tran cin_ff param='-q_inp/vth*1e15'
.end
