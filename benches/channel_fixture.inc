* channel_fixture: supplies, clock, reset and photodiode around gusmir_channel and its controller
* The deck that includes it defines the photocurrent Iph (DETCOM into IN).
* gmin 1e-15 S, as detbias: the default 1e-12 S passes 1 pA a junction at 1 V, which silicon does not (R23)
.options gmin=1e-15
.include $ROOT/spice/gusmir_channel.spice
.include $ROOT/benches/ctrl_cosim.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* SUPPLIES AND REFERENCES
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Vdig VDIG 0 {vdd}
Iref VDDA IREF 200n
Vth VTH 0 0.8
* RESET (THE CLOCK IS INSIDE ctrl_cosim)
Vrstn RSTN 0 PWL(0 0 200n 0 201n {vdd})
* PHOTODIODE
Rsh DETCOM IN 1G
Cdet DETCOM IN 5p
* DUT AND CONTROLLER
xch VDDA 0 IN IREF VTH RST RSTB HI HIB CMP gusmir_channel
xctrl VDIG RSTN CMP RSTC RSTBC VALID OVF CODEV ctrl_cosim
* RESET DRIVERS: THE KIT'S BUFFER CELLS ON THE DIGITAL SUPPLY (R24)
xbrst  RSTC  0 0 VDIG VDIG RST  sky130_fd_sc_hd__buf_2
xbrstb RSTBC 0 0 VDIG VDIG RSTB sky130_fd_sc_hd__buf_2
* LOW RANGE: HI LOW, HIB HIGH
xbhi   0     0 0 VDIG VDIG HI   sky130_fd_sc_hd__buf_2
xbhib  VDIG  0 0 VDIG VDIG HIB  sky130_fd_sc_hd__buf_2
