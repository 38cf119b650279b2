* channel_fixture: what the channel benches share around gusmir_channel and the controller.
* Supplies: VDDA (the analog supply, Vdd; the bench reference IREF = 200 nA is drawn from it too),
* DETCOM (the photodiode's cathode, its own source at the VDDA level) and VDIG (the controller's
* own digital supply). VTH = 0.8 V from the bench. CLK is 20 MHz; rst_n is low for the first 200 ns.
* The photodiode is the bench model between DETCOM and IN: 5 pF and 1 GOhm in parallel with the
* photocurrent, which the deck including this file defines as Iph (DETCOM into IN).
.include $ROOT/spice/gusmir_channel.spice
.include $ROOT/benches/ctrl_cosim.inc
Vdd VDDA 0 {vdd}
Vdet DETCOM 0 {vdd}
Vdig VDIG 0 {vdd}
Iref VDDA IREF 200n
Vth VTH 0 0.8
Vclk CLK 0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Vrstn RSTN 0 PWL(0 0 200n 0 201n {vdd})
Rsh DETCOM IN 1G
Cdet DETCOM IN 5p
xch VDDA 0 IN IREF VTH RST RSTB CMP gusmir_channel
xctrl VDIG CLK RSTN CMP RST RSTB VALID OVF CODEV ctrl_cosim
