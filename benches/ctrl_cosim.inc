* ctrl_cosim: the GUSMIR controller (rtl/gusmir_ctrl.sv) in a channel bench, through d_cosim.
* Ports: VDD supply level (the bridges use the parameter vdd; VDD is here for the port list)
*        CLK RSTN CMP   analog inputs, logic threshold vdd/2
*        RST RSTB VALID OVF   analog outputs, 0 / vdd
*        CODEV          the code as a voltage: CODEV = sum code[i] * 2^i volts (0 to 32767 V)
* Needs .param vdd in the deck; the controller is compiled by `make rtl`
* (iverilog -g2012 -o build/rtl/gusmir_ctrl_cosim.vvp rtl/gusmir_ctrl.sv rtl/gusmir_ctrl_cosim.sv).
*
* Bit order of d_cosim's bracket lists, measured (ngspice-45, Icarus 13) with a probe module
* (out_v = {in_v[2], in_v[1], in_v[0], 1}, one input high at a time): the FIRST element of a
* bracket list is the MOST significant bit of the Verilog vector, the LAST element is bit 0,
* as in a Verilog concatenation. So [dcmp drstn dclk] is in_v = {cmp, rst_n, clk}
* (in_v[0] = clk) and the output list runs from out_v[18] = rst_int down to out_v[0] = code[0].
*
* Delays: XSPICE bridges and d_cosim default to 1 ns each; all are set to 10 ps here so that
* RST and RSTB follow CLK by about 40 ps (adc_bridge + d_cosim + gate + dac_bridge), VALID, OVF
* and CODEV by about 30 ps.

.subckt ctrl_cosim VDD CLK RSTN CMP RST RSTB VALID OVF CODEV
* analog -> digital, threshold vdd/2 (no hysteresis band: in_low = in_high)
aadc [CMP RSTN CLK] [dcmp drstn dclk] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* the controller: in_v = {cmp, rst_n, clk}, out_v = {rst_int, rst_int_b, valid, ovf, code[14:0]}
actrl [dcmp drstn dclk] [drst drstb dvalid dovf dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5
+ dc4 dc3 dc2 dc1 dc0] ctrl_vlog
.model ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gusmir_ctrl_cosim.vvp"]
+ delay=10p

* rst_int = rst_q | ~rst_n, repeated outside the co-simulator: d_cosim outputs 0 at the operating
* point (it starts with the transient), so without these gates RST is low and the integrator
* floats in the operating point even while RSTN is low. In the transient they change nothing.
ainv drstn drstn_b ctrl_inv
.model ctrl_inv d_inverter rise_delay=10p fall_delay=10p
aor [drst drstn_b] drst_f ctrl_or
.model ctrl_or d_or rise_delay=10p fall_delay=10p
aand [drstb drstn] drstb_f ctrl_and
.model ctrl_and d_and rise_delay=10p fall_delay=10p

* digital -> analog at the supply level
adac [drst_f drstb_f dvalid dovf] [RST RSTB VALID OVF] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* the code bits at 0 / 1 V, summed with their weights: CODEV = sum bit_i * 2^i
adacc [dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] ctrl_dacc
.model ctrl_dacc dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
bcode CODEV 0 v = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6)
+ + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11) + 4096*v(c12)
+ + 8192*v(c13) + 16384*v(c14)
.ends ctrl_cosim
