* channel_fixture: supplies, clock, reset, mode and photodiode around gusmir_channel and its controller
.options gmin=1e-15
.include $ROOT/build/channel/gusmir_channel.spice
.include $ROOT/benches/ctrl_cosim.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* SUPPLIES AND REFERENCES
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Vdig VDIG 0 {vdd}
Iref VDDA IREF 200n
Vth VTH 0 0.8
* RESET AND MODE (THE CLOCK IS INSIDE ctrl_cosim)
Vrstn RSTN 0 PWL(0 0 200n 0 201n {vdd})
Vmode1 MODE1 0 {mode >= 2 ? vdd : 0}
Vmode0 MODE0 0 {(mode == 1 || mode == 3) ? vdd : 0}
* PHOTODIODE
Rsh DETCOM IN 1G
Cdet DETCOM IN 5p
* DUT AND CONTROLLER
* xch, gusmir_channel on VDDA 0 IN IREF VTH RST RSTB HI HIB CMP PRE (xschem/channel_bench.sch)
.include $ROOT/build/channel/channel_bench.inc
xctrl VDIG RSTN MODE1 MODE0 CMP RSTC RSTBC HIC HIBC RANGE VALID OVF CODEV PREC ctrl_cosim
* SWITCH DRIVERS: THE KIT'S BUFFER CELLS ON THE DIGITAL SUPPLY
xbrst  RSTC  0 0 VDIG VDIG RST  sky130_fd_sc_hd__buf_2
xbrstb RSTBC 0 0 VDIG VDIG RSTB sky130_fd_sc_hd__buf_2
xbhi   HIC   0 0 VDIG VDIG HI   sky130_fd_sc_hd__buf_2
xbhib  HIBC  0 0 VDIG VDIG HIB  sky130_fd_sc_hd__buf_2
xbpre  PREG  0 0 VDIG VDIG PRE  sky130_fd_sc_hd__buf_2
* THE PRESET: the controller's PRE, or held low where the deck sets hold_pre = 1 (the operating point
* as the state long after power-up)
Bpre PREG 0 V = v(PREC) * (1 - hold_pre)
