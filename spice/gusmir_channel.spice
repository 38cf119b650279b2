* gusmir_channel: the analog channel of GUSMIR, the level above the four xschem leaves.
* The photodiode's anode drives IN (its cathode is on DETCOM, a separate supply at the VDDA level);
* the CMI input copies its current onto VINT, the 2 pF integrator that RST/RSTB reset to VSSA; the
* comparator compares VINT with the threshold VTH (0.8 V from the bench) and drives CMP, a full-swing
* logic level for the conversion controller (gusmir_ctrl, SystemVerilog). IREF sinks the bench's
* 200 nA reference current, from which the bias bank makes VBN (comparator) and VPED (the CMI's
* pedestal, which sets its loop gain). HI joins the second capacitor C2 to VINT (the high range);
* HIB holds C2 at VSSA in the low range and during reset.
* Ports: VDDA VSSA IN IREF VTH RST RSTB HI HIB CMP. Inner nets for probes: VINT, VBN, VPED.
.subckt gusmir_channel VDDA VSSA IN IREF VTH RST RSTB HI HIB CMP
xbias  VDDA VSSA IREF VPED VBN   gusmir_bias
xcmi   VDDA VSSA IN VINT VPED    gusmir_cmi
xinteg VSSA VINT RST RSTB HI HIB gusmir_integ
xcmp   VDDA VSSA VINT VTH CMP VBN gusmir_cmp
.ends gusmir_channel
