* integ_twin: gusmir_integ without the range switch M_HI and the hold switch M_HOLD (C1, M_RST and
.subckt integ_twin VSSA VINT RST RSTB
XC1 VINT VSSA sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66 MF=4 m=4
XM_RST VINT RST VSSA VSSA sky130_fd_pr__nfet_01v8 L=1 W=0.84 nf=1 ad='0.84 * 0.29' as='0.84 * 0.29'
+ pd='2 * (0.84 + 0.29)' ps='2 * (0.84 + 0.29)' nrd='0.29 / 0.84' nrs='0.29 / 0.84' sa=0.34 sb=0.34 sd=0
XM_DUM VINT RSTB VINT VSSA sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad='0.42 * 0.29' as='0.42 * 0.29'
+ pd='2 * (0.42 + 0.29)' ps='2 * (0.42 + 0.29)' nrd='0.29 / 0.42' nrs='0.29 / 0.42' sa=0.34 sb=0.34 sd=0
.ends integ_twin
