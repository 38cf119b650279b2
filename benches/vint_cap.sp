* vint_cap: capacitance on VINT in the low range, the drawn macro against its leaves joined by ideal wires and against C1 alone
.options num_threads=1 gmin=1e-15
.include $ROOT/build/extracted/gusmir_cmi.spice
.include $ROOT/build/extracted/gusmir_bias.spice
.include $ROOT/build/extracted/gusmir_integ.spice
.include $ROOT/build/extracted/gusmir_cmp.spice
* THE LEAVES JOINED BY IDEAL WIRES, VINT BROUGHT OUT
.subckt channel_leaves VDDA VSSA IN IREF VTH RST RSTB HI HIB CMP VINT
xbias  VDDA VSSA IREF VPED VBN   gusmir_bias
xcmi   VDDA VSSA IN VINT VPED VSSA gusmir_cmi
xinteg VSSA VINT RST RSTB HI HIB gusmir_integ
xcmp   VDDA VSSA VINT VTH CMP VBN gusmir_cmp
.ends channel_leaves
* SUPPLIES AND REFERENCES
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Vth VTH 0 0.8
IrefA VDDA IREFA 200n
IrefB VDDA IREFB 200n
IrefC VDDA IREFC 200n
* CONTROLS: RESET UNTIL 2 US, THEN THE LOW RANGE INTEGRATES
Vrst RST 0 PWL(0 {vdd} 2u {vdd} 2.01u 0)
Vrstb RSTB 0 PWL(0 0 2u 0 2.01u {vdd})
Vhi HI 0 0
Vhib HIB 0 {vdd}
* FORCE: 50 NA INTO EACH CMI, WITH THE DETECTOR'S 5 PF AND 1 GOHM
IphA DETCOM INA 50n
IphB DETCOM INB 50n
IphC DETCOM INC 50n
CdetA DETCOM INA 5p
CdetB DETCOM INB 5p
CdetC DETCOM INC 5p
RshA DETCOM INA 1G
RshB DETCOM INB 1G
RshC DETCOM INC 1G
* DUT: THE MACRO, THE LEAVES, THE LEAVES WITH VINT HELD, C1 ALONE; THE PRESET OFF (PRE ON VSSA)
xmac VDDA 0 INA IREFA VTH RST RSTB HI HIB CMPA 0 gusmir_channel
xref VDDA 0 INB IREFB VTH RST RSTB HI HIB CMPB VINTB channel_leaves
xgain VDDA 0 INC IREFC VTH 0 VDDA HI HIB CMPC VINTC channel_leaves
Vhold VINTC 0 0.42
XC1a VC1 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1b VC1 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1c VC1 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
XC1d VC1 0 sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
IC1 0 VC1 PWL(0 0 2u 0 2.01u 50n)
RC1 VC1 0 1e14
* MEASURE
.tran 20n 45u
.meas tran ta_mac WHEN v(xmac.vint)=0.05 RISE=1
.meas tran tb_mac WHEN v(xmac.vint)=0.79 RISE=1
.meas tran ta_ref WHEN v(VINTB)=0.05 RISE=1
.meas tran tb_ref WHEN v(VINTB)=0.79 RISE=1
.meas tran ta_c1 WHEN v(VC1)=0.05 RISE=1
.meas tran tb_c1 WHEN v(VC1)=0.79 RISE=1
.meas tran i_out AVG i(Vhold) FROM=4u TO=33u
.meas tran c_vint_pf PARAM='i_out * (tb_mac - ta_mac) / 0.74 * 1e12'
.meas tran c_c1_pf PARAM='50n * (tb_c1 - ta_c1) / 0.74 * 1e12'
.meas tran c_beyond_c1_ff PARAM='(i_out * (tb_mac - ta_mac) - 50n * (tb_c1 - ta_c1)) / 0.74 * 1e15'
.meas tran c_wiring_ff PARAM='i_out * ((tb_mac - ta_mac) - (tb_ref - ta_ref)) / 0.74 * 1e15'
.meas tran c_leaves_beyond_c1_ff PARAM='(i_out * (tb_ref - ta_ref) - 50n * (tb_c1 - ta_c1)) / 0.74 * 1e15'
.end
