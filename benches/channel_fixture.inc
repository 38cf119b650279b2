* channel_fixture: supplies, clock, reset and photodiode around gusmir_channel and its controller
* The deck that includes it defines the photocurrent Iph (DETCOM into IN).
.include $ROOT/spice/gusmir_channel.spice
.include $ROOT/benches/ctrl_cosim.inc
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
xch VDDA 0 IN IREF VTH RST RSTB CMP gusmir_channel
xctrl VDIG RSTN CMP RST RSTB VALID OVF CODEV ctrl_cosim
