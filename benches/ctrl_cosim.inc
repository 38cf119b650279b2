* ctrl_cosim: the GUSMIR controller (rtl/gusmir_ctrl.sv) in a channel bench, through d_cosim

.subckt ctrl_cosim VDD RSTN MODE1 MODE0 CMP RST RSTB HI HIB RANGE VALID OVF CODEV PRE
* CLOCK, 20 MHZ, FIRST RISING EDGE AT 25 NS
aclk VDD dclk ctrl_clk
.model ctrl_clk d_osc cntl_array=[-10 10] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0
+ rise_delay=10p fall_delay=10p

* ANALOG TO DIGITAL
aadc [MODE1 MODE0 CMP RSTN] [dmode1 dmode0 dcmp drstn] ctrl_adc
.model ctrl_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* CONTROLLER, MOST SIGNIFICANT BIT FIRST IN EACH LIST
actrl [dmode1 dmode0 dcmp drstn dclk] [drst drstb dhi dhib drange dvalid dovf dc14 dc13 dc12
+ dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0 dpre] ctrl_vlog
.model ctrl_vlog d_cosim simulation="$ROOT/build/rtl/gusmir_ctrl_cosim.so" delay=10p

* RESET AT THE OPERATING POINT: RST, HIB AND PRE HIGH, RSTB AND HI LOW WHILE RSTN IS LOW
ainv drstn drstn_b ctrl_inv
.model ctrl_inv d_inverter rise_delay=10p fall_delay=10p
aor [drst drstn_b] drst_f ctrl_or
aorh [dhib drstn_b] dhib_f ctrl_or
aorp [dpre drstn_b] dpre_f ctrl_or
.model ctrl_or d_or rise_delay=10p fall_delay=10p
aand [drstb drstn] drstb_f ctrl_and
aandh [dhi drstn] dhi_f ctrl_and
.model ctrl_and d_and rise_delay=10p fall_delay=10p

* DIGITAL TO ANALOG
adac [drst_f drstb_f dhi_f dhib_f drange dvalid dovf dpre_f] [RST RSTB HI HIB RANGE VALID OVF PRE]
+ ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* CODE AS A VOLTAGE
adacc [dc14 dc13 dc12 dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] ctrl_dacc
.model ctrl_dacc dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=10p t_fall=10p
bcode CODEV 0 v = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6)
+ + 128*v(c7) + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11) + 4096*v(c12)
+ + 8192*v(c13) + 16384*v(c14)
.ends ctrl_cosim
