# GUSMIR datasheet

GUSMIR is the received-power monitor channel of an optical transceiver, analog IP on SKY130 (sky130A,
1.8 V devices). It turns a monitor photodiode's current, 2 nA to 200 nA, into a 15-bit count. A
current-mirroring-integration (CMI) input copies the photocurrent onto a 2 pF MIM integrator; a
two-stage continuous-time comparator trips at VTH = 0.8 V; a SystemVerilog controller counts the
20 MHz clocks from the integrator's release to the trip. The code is inversely proportional to the
current. For brighter links a second MIM capacitor C2, nine times C1, joins the integrator in the
high range, which converts 20 nA to 2 uA with the codes that the low range gives for 2 to 200 nA;
in auto mode the controller picks the range itself, so GUSMIR covers 2 nA to 2 uA:

    low range:  ideal code = 2 pF x 0.8 V x 20 MHz / I = 3.2e-5 A / I    640 at 50 nA, 160 at 200 nA, 16,000 at 2 nA
    high range: ideal code = 20 pF x 0.8 V x 20 MHz / I = 3.2e-4 A / I   160 at 2 uA, 1,600 at 200 nA, 16,000 at 20 nA

    DETCOM (VDDA level, own source)
       |
     [photodiode: Iph || 5 pF || 1 GOhm]             bench model
       |
       IN --> gusmir_cmi --IOUT/VINT--> gusmir_integ --VINT--> gusmir_cmp --CMP--> gusmir_ctrl (SV)
                 ^                       C1 2 pF MIM,   ^ RST, RSTB  ^ VTH 0.8 V      |  code[14:0], range
                VPED                     nfet reset,    | HI, HIB    |  (bench)       |  valid, ovf
                 |                       1/2 dummy;     +------------|----------------+  mode[1:0] in
              gusmir_bias <--- IREF     C2 18 pF MIM      VBN ------+
                               200 nA   through the range
                               (bench)  switch (HI), held
                                        at VSSA (HIB)

## Ports

| Port | Cell | Direction | Function |
|---|---|---|---|
| VDDA, VSSA | gusmir_channel | supply | analog supply, 1.62 to 1.98 V; VSSA is the substrate |
| IN | gusmir_channel | input | photodiode anode; the cathode goes to DETCOM at the VDDA level |
| IREF | gusmir_channel | input | bias reference, 200 nA into the cell |
| VTH | gusmir_channel | input | comparator threshold, 0.8 V |
| RST, RSTB | gusmir_channel | input | integrator reset and its complement, from the controller |
| HI | gusmir_channel | input | range switch: high joins C2 to VINT (high range), from the controller |
| HIB | gusmir_channel | input | hold switch: high holds C2's plate at VSSA (low range, and in every reset) |
| CMP | gusmir_channel | output | comparator output, a full-swing level on VDDA |
| PRE | gusmir_channel | input | input preset, from the controller: while high, IN is held at VDDA and the CMI's loop is emptied |
| clk | gusmir_ctrl | input | 20 MHz conversion clock |
| rst_n | gusmir_ctrl | input | digital reset, active low, asynchronous |
| cmp | gusmir_ctrl | input | from CMP, asynchronous (two-flop synchroniser inside) |
| mode[1:0] | gusmir_ctrl | input | 00 auto, 01 low range, 10 high range, 11 calibrate; quasi-static (two-flop synchroniser) |
| rst_int, rst_int_b | gusmir_ctrl | output | to RST and RSTB |
| hi, hi_b | gusmir_ctrl | output | to HI and HIB |
| pre | gusmir_ctrl | output | to PRE: high while rst_n is low and for 64 clocks after the reset synchroniser releases |
| range | gusmir_ctrl | output | range of the conversion whose code is on code: 0 low, 1 high |
| code[14:0] | gusmir_ctrl | output | last conversion's code, held until the next conversion ends |
| valid | gusmir_ctrl | output | one-cycle pulse: the code is flagged valid |
| ovf | gusmir_ctrl | output | last conversion overflowed (code 32767), held with code |

The leaf cells' own ports are in the README and doc/cells.md.

## Operating conditions

| Quantity | Range |
|---|---|
| Analog supply VDDA | 1.62 to 1.98 V |
| Temperature | 0 to 70 C |
| Photocurrent, specified range | 2 nA to 200 nA (low range) |
| Photocurrent, high range | 20 nA to 2 uA |
| Detector | 5 pF, 1 GOhm shunt (bench model), cathode at the VDDA level |
| DETCOM | follows VDDA: within 0.3 mV of VDDA's changes during a conversion, within 1 mV DC |
| IREF | 200 nA |
| VTH | 0.8 V |
| Clock | 20 MHz |

**How DETCOM must follow VDDA (design review R25).** The CMI holds IN at the VDDA level, so the
detector's bias is V(DETCOM) - V(VDDA) plus the cell's own few mV. A change of that difference during a
conversion moves C_det times the change through the integrator: 5 fC per mV, 0.3% of a conversion's
1.6 pC, at every current. A 10 mV step of VDDA with DETCOM held moves the code at 50 nA by 19, 19 and
17 counts (3%) at tt, ss and ff; with DETCOM stepping with VDDA the net change over four conversions is
1, 1 and 2 counts, though single codes move by up to 13 counts while the loop settles (supplystep, the
.ci/run of commit e4ec931; row supply_step_detcom). At 2 nA, tt, the same steps move four codes of
16,326 by 687 counts with DETCOM held and by -80 counts with DETCOM following, single codes by up to
329 counts (2%) (scripts/run_deck.sh on the same netlists, outside CI, 2026-12-23). So DETCOM should be VDDA itself, or a source that
follows VDDA's changes within 0.3 mV (0.1% of a code). A DC difference adds its own shunt current:
1 pA per mV through the bench's 1 GOhm, and V / R_0 through a real detector's junction, whose
zero-bias resistance R_0 = n U_T / I_s is 39 MOhm for a dark current of 1 nA (26 pA per mV, 1.3% of
2 nA): hold DETCOM within 1 mV of VDDA, or calibrate at the lowest current.
The same junction conducts the cell's own V_det: a detector with R_0 of 39 MOhm adds V_det / R_0, about
0.2 nA at 2 nA (+10%), which falls to 0 near 10 nA where V_det crosses zero (Curves, detector bias).
The channel is characterised with the specification's 5 pF and 1 GOhm; a detector of lower R_0 needs a
two-point calibration at the low end.

**Power-up (design review R41).** VDDA, DETCOM and the digital supply rise together; IREF and VTH
follow VDDA. Hold rst_n low until the digital supply is in its range: the controller then raises pre,
which holds IN at VDDA and empties the CMI's loop (X1 at VSSA), and keeps it high for 64 clocks
(3.2 us) after it releases its reset synchroniser, two clocks after rst_n rises; rst_n may rise as
soon as the supplies are in range and the clock runs. Without that preset IN would start about 1 V
below DETCOM and only the detector's 1 GOhm would bring it back, over tens of ms, while the first
codes read about 40% low and agreed with each other. After the preset, in the dark, IN stays within
62, 45 and 80 mV of DETCOM for the next 20 ms at tt, ss and ff, never further down than at the dark
operating point (73.5, 71.6 and 80.4 mV), from which the step bench's first codes are right
(benches/cmi_powerup.sp, the extracted CMI with its bias bank, through scripts/run_deck.sh
--netlists signoff, 2026-12-24; without the preset 1088, 958 and 1218 mV). The first flagged code after
power-up is right whenever the light comes: rows powerup_err and powerup_code_50n (powerup bench,
the channel on its extracted leaves with the controller, supplies from 0 V in 1 us, rst_n 1 us later)
hold every flagged code to the settled one with light at 0.1 ms (50 and 200 nA) and with 20 nA through
the ramp, at tt and ff; their figures are in doc/results.md. The first flagged code comes about seven
conversions of the light's current after the light, or after rst_n where the light is already
there: at tt 230 us after 50 nA and 65 us after 200 nA at 0.1 ms, and 554 us after power-up with
20 nA through the ramp (signoff sim of the powerup bench, 2026-12-24). With 50 nA at 2 ms (case 4 of
the same bench, through scripts/run_deck.sh --netlists signoff at tt, outside CI, 2026-12-24) the
first flagged code comes 217 us after the light and every flagged code lies within 0.30% of the
settled 663.

Corners of sign-off: tt 1.8 V 27 C; ss 1.62 V 0 C with resistors and capacitors high; ff 1.98 V 70 C
with resistors and capacitors low. Mismatch rows run 50 fixed-seed samples at each corner.

## Results

The results table is doc/results.md, written by `make table` from the sign-off reports of one run,
which its first line names: for each configuration (the four leaves alone, the channel on its
extracted leaves, the macro drawn whole, and the mismatch rows with the drawn stress) every row with
its limit, its figure at tt, ss and ff, the netlist it ran on and its verdict. We do not copy its
figures here. Mismatch rows run 50 fixed-seed samples a corner and report the worst. "Extracted"
means the leaves extracted from their Magic layouts; the model's rows come from the model fitted in
the same bench from block runs of those netlists; signoff/lde.toml's rows run on the schematics,
which carry each device's drawn sa, sb and sd (the extraction writes none). The benches of the
specification's rows run the controller in the low range (mode 01), where those rows are set.

Figures of the model bench in the .ci/run of commit 35df9e9, which are not rows of the table: the model's code at 50 nA 663, 746, 586 against the
channel's 663, 745, 585, at 200 nA 167, 187, 147 against 167, 187, 147, at 1 uA in the high range
323, 361, 285 against 324, 363, 285; C on VINT 2.072, 2.332, 1.828 pF in the low range and 20.24,
22.65, 17.84 pF in the high; the ranges' ratio 9.765, 9.715, 9.759. cmistep's vin_step_mv, the
detector's largest excursion on a 2 to 200 nA step: 180, 164, 204 mV. The step bench's cases, time
to the first valid code and the detector's forward bias are under Behaviour outside the range.

## The bright range

**How it works.** The integrator's second capacitor C2, 36 MIM units of C1's size (nine times C1),
joins VINT through the range switch M_HI; in the low range, and in every reset, the hold switch
M_HOLD holds C2's top plate at VSSA, so C2 carries no charge into a conversion. In the high range
C1 + C2 integrate together: about 20 pF on VINT with VINT's parasitics, against about 2.07 pF in
the low range (each corner's figure is under Results, with the model bench's). M_HI sits in its own p-well with its body on
its source, inside a deep n-well tied to HI: without the body effect a 2.5/0.2 device meets the
on-resistance budget, where a bulk on VSSA would need one too large for VINT's load and leakage
budgets (doc/cells.md). Both switches move only during reset, when both of their sides are clamped,
so neither needs a dummy. The CMI, the comparator, the threshold and the clock are those of the low
range.

**Modes.** mode[1:0] on the controller:

| mode | Range | Use |
|---|---|---|
| 00 auto | low after rst_n; up after a low-range code below 125, down after a high-range code above 1,600 or a high-range overflow | normal operation, 2 nA to 2 uA |
| 01 low | low always | the specified range, 2 to 200 nA; the benches of the specification's rows run here |
| 10 high | high always | 20 nA to 2 uA |
| 11 calibrate | low and high by turns, back to back | learning the ranges' ratio on the die |

In auto mode the thresholds fall, by the model at each corner (gusmir/params as `make model-params` wrote
them with the four leaves extracted, committed in 74daff3), at these currents:

| Corner | Up (low-range code below 125) above | Down (high-range code above 1,600) below | Hysteresis |
|---|---|---|---|
| tt | 268 nA | 202 nA | 1.33 |
| ss | 301 nA | 226 nA | 1.33 |
| ff | 237 nA | 178 nA | 1.33 |

so light up to 200 nA starts in the low range at every corner (design review R31). After a bright
spell the channel returns to the low range only below the down threshold, so at ff light between
178 and 200 nA stays in the high range: at 190 nA the model's high-range code is 1,500 at ff, below
1,600, and 1,701 at tt (`python3 -m gusmir.model sweep --range high --from 190n --to 200n --points 2
--corner ff`, and `--corner tt`; gusmir/params as committed in c241fba). The range goes out with each
code: read it with every code, or use mode 01 for the specified range; a host that takes a
high-range code for a low-range one reads about ten times off. A conversion after a range change is never flagged, and the agreement
rule compares codes of one range only; after a step across the overlap the first valid code is in
the new range (step bench, cases 6 and 7, under Behaviour outside the range). Overflow in the high range moves to the low range.

**Reset.** The controller holds the reset at least 17 clocks (850 ns) in the high range, against 9
(450 ns) in the low range, and lets the hold switch go 200 ns before the release, so its charge
leaves through M_HI and the reset switch. From 0.82 V on C1 and C2 with no light, the reset leaves
on VINT at 1.62 V and 70 C well under 0.5 mV at every process corner (row reset_residual_high in
Results; design review R28). With light, VINT starts from I R_on of the reset path, 10.9, 11.2 and 10.6 mV at 2 uA in the same
conditions (integ_inject vint_static_2u_mv), which is a fixed latency of R_on C_INT, about two counts,
that each range's latency fit takes.

**Reading the current.** The host reads I = K(range) / (code - b(range)). In the low range K(low)
and b(low) come from the host's calibration at known currents (a gain at one current, or gain and
latency from two); in the high range K(high) = ratio K(low),
where the ratio of the ranges' gains is about 9.75, not 10 (design review R29): about 60 fF on VINT
(the comparator's input, the CMI's output, the wiring and the switches) does not scale with C2. It
differs with the corner: the model bench's figures under Results give it at each corner. The host learns it on its own
die in calibrate mode: at a current in the overlap, 20 to 200 nA, the controller converts the same
light in each range by turns and flags each code that agrees with the last one of its range, so a
flagged low code next to a flagged high code is a pair. At 100 nA the first pair reads 332 and 3236, 373
and 3645, 294 and 2851 at tt, ss and ff (channel_high case 2): code ratios (row range_ratio_cal in
Results) within 0.6% of the model's ratio of the capacitances; one count of 330 is 0.3%. The code ratio includes each range's latency in counts; (code_hi - b(high)) / (code_lo -
b(low)) is the ratio of the gains.

**Supply.** The analog supply current follows the light in the high range: 7.61, 7.51 and 7.72 uA at 2 uA
(channel_high i_vdda_2u_ua at tt, ss, ff; VDDA and IREF); the 4 uA row holds at 200 nA, where the specification
sets it.

**The channel in the high range** (channel_high case 1, high range forced, the same run as Results):

| Corner | 2 uA | 1 uA | 200 nA |
|---|---|---|---|
| tt | 161 | 324 | 1619 |
| ss | 180 | 363 | 1822 |
| ff | 142 | 285 | 1426 |

The ratio of the 200 nA and 2 uA codes is row code_ratio_high in Results.

## Integration

**The macro.** gusmir_channel is one hard macro, 217.8 x 240.2 um, drawn by layout/gusmir_channel.tcl
from the four leaves; `make macro` writes its GDS (build/layout/gusmir_channel.gds) and its LEF
(build/macro/gusmir_channel.lef, Magic's lef write). The controller gusmir_ctrl is a second, digital
macro from its OpenROAD flow; `make controller` writes its GDS and LEF (build/macro/gusmir_ctrl.*).
We place the controller east of the channel: the channel's PRE, RST, RSTB, HI, HIB and CMP leave its
east edge on met3, north to south, and the controller's pre, rst_int, rst_int_b, hi, hi_b and cmp sit
on its west edge in the same order, so the six nets run straight across. doc/pins.md, written by `make
pins` from both LEFs, lists every pin with its layer, side and position. On the channel, IN and IREF
leave the south edge on met2, VTH the west edge on met3; VDDA and VSSA are met4 rings round the
macro (VSSA outside), reached on the west edge. The controller's outputs reach PRE, RST, RSTB, HI and HIB
through buffers on the digital supply, as the channel benches drive them (the kit's buf_2).

![gusmir_channel, the macro drawn whole](img/gusmir_channel_layout.png)

**Behavioural model.** rtl/gusmir_channel_model.sv models the analog channel for logic simulation
with any controller (Icarus, -g2012): iph, a real photocurrent into IN in A (0 is dark), and the
controller's RST, RSTB, HI and HIB in; CMP out. VDDA, VSSA, IREF and VTH are not modelled (nominal
supply, 200 nA, 0.8 V). It carries each corner's parameters from gusmir/params/CORNER.json, measured
on the extracted leaves by the model bench (`make model-params`): C1 with VINT's fixed parasitics and
C1 + C2, the reset and hold switches' R_on, each range's injection and leakage, the mirror's gain and
the detector's bias against current, the comparator's offset and its delay against slope, and the
charge that the CMI's input holds when light returns after dark or gives back when it falls. We write
them with `python3 -m gusmir.behavioural svh --corner tt --out DIR/gusmir_channel_params.svh` and compile
`iverilog -g2012 -I DIR rtl/gusmir_channel_model.sv your_controller.sv your_bench.sv`; `make
behavioural CORNER=tt` runs it with GUSMIR's controller. The rows behavioural_code (its codes against the
Python model's) and behavioural_step_code, behavioural_step_time and behavioural_step_range (its first flagged codes
after the step bench's light steps against the transistors') hold it to both, in doc/results.md. It
does not model noise, mismatch, the supply and temperature away from the corner's, DETCOM not
following VDDA, the detector's own junction and the pad's diodes, or the comparator's hysteresis.

**Keep-out.** Route nothing over the macro, on any layer. The LEF does not block it all (the LEF that
`make macro` writes at commit e946441): its obstructions on li1, met1 and met2 follow the drawn metal
of the leaves and end 129.2, 129.2 and 130.7 um up the 240.2 um macro, from x = 23.6 to 206.0 um
(li1 25.7 to 203.4 um), so the capacitor array above them and the margins beside them are open on
those layers; on met3 the obstruction covers the macro but for 0.74 um at its edges and the top
5.6 um (above y = 234.56 um); met4 and met5 are blocked over the whole area (met5 by an obstruction
drawn in the layout, which also keeps metal fill out). Place a routing blockage on li1 to met2 over
the whole macro and on met3 over its top 5.6 um, and keep metal fill out of the same. VINT carries the
gain: a full-swing edge coupled into it through a few fF of a wire crossing C1 moves VINT by mV
against the 0.8 V of a conversion, and the code by up to 1%; X1 and IN are as sensitive. Inside the
macro VINT is one met2 line from the integrator's switches past the comparator's input to the CMI's
output, crossed only at right angles by RST, RSTB, VTH and VBN on met3.

**Supplies.** VDDA 1.62 to 1.98 V, VSSA the substrate. DETCOM, the detector's cathode, must follow
VDDA as Operating conditions says; the simplest way is to tie it to VDDA at the pad. The analog
current follows the light in the high range (Results).

**Calibration.** The host reads I = K(range) / (code - b(range)). The model's codes (gusmir/model.py,
parameters of the extracted leaves) bend slightly with current, so a gain K learnt at one current
leaves an error elsewhere that grows with the distance from it (the worked example below: a gain
learnt at 200 nA reads 2 nA 1.5% high, one learnt at 50 nA stays within 0.75% over 2 to 200 nA).
So we calibrate the low range at one current between 20 and 50 nA, and the high range at 500 nA, the
middle of its span. For the best accuracy a two-point calibration learns the gain and the latency
b: with codes N_a and N_b at known currents I_a and I_b, K = (N_a - N_b) / (1/I_a - 1/I_b) and
b = N_a - K / I_a. The ratio of the ranges, K(high) / K(low), is learnt on the die in calibrate mode
(The bright range).

Worked example, the model at tt (`PYTHONPATH=. python3 scripts/calibration_example.py --corner tt`,
parameters gusmir/params/tt.json; the host knows the currents of the calibration, the model gives the
codes):

    low range, tt: one-point at 50 nA: code 663, K = 3.3150e-05 A
    low range, tt: one-point at 200 nA: code 167, K = 3.3400e-05 A
    low range, tt: two-point at 20 and 150 nA: codes 1655, 222, K = 3.3069e-05 A, latency = 1.54 counts
      2 nA: code 16452, one-point reading error +0.75%, +1.51% (at 50, 200 nA), two-point +0.51%
      10 nA: code 3308, one-point reading error +0.21%, +0.97% (at 50, 200 nA), two-point +0.01%
      50 nA: code 663, one-point reading error +0.00%, +0.75% (at 50, 200 nA), two-point -0.01%
      200 nA: code 167, one-point reading error -0.75%, +0.00% (at 50, 200 nA), two-point -0.07%
    high range, tt: one-point at 500 nA: code 647, K = 3.2350e-04 A
    high range, tt: one-point at 2000 nA: code 161, K = 3.2200e-04 A
    high range, tt: two-point at 200 and 1500 nA: codes 1616, 215, K = 3.2331e-04 A, latency = -0.54 counts
      20 nA: code 16143, one-point reading error +0.20%, -0.27% (at 500, 2000 nA), two-point +0.14%
      100 nA: code 3231, one-point reading error +0.12%, -0.34% (at 500, 2000 nA), two-point +0.05%
      500 nA: code 647, one-point reading error +0.00%, -0.46% (at 500, 2000 nA), two-point -0.14%
      2000 nA: code 161, one-point reading error +0.47%, +0.00% (at 500, 2000 nA), two-point +0.07%

So at tt a one-point calibration at 50 nA reads 2 nA 0.75% high and 200 nA 0.75% low; the two-point
calibration at 20 and 150 nA (latency 1.54 counts) brings 10 to 200 nA within 0.1%, leaving 0.5% at
2 nA, where the code's own curvature (the detector's V_det over its shunt) remains.

## Curves

![Code and error against current](img/code.png)

Lines: the model at each corner in both ranges (gusmir/params as committed in 74daff3, `make
model-params` with the four leaves extracted); solid the low range from 2 to 200 nA, dashed the high
range from 20 nA to 2 uA. Points: the channel on transistors with its controller (`make curves`,
2026-12-23, all four leaves extracted), filled in the low range (mode 01) at 50 nA, 200 nA, 1 uA and
2 uA, open in the high range (mode 10) at 200 nA, 1 uA and 2 uA. The corners differ mainly by the
MIM capacitance on VINT (the model bench's figures under Results): a gain that each range's error row fits, with a fixed latency of 1.5 to 2.0
counts in the low range and -0.4 to +0.2 counts in the high, where the reset path's I R_on start
takes back about two counts of the comparator's delay. After that fit the model's error stays within
0.51% of reading in the low range and 0.47% in the high (doc/linearity.csv); the rise at 2 nA is the
shunt current V_det / 1 GOhm (design review R10), the scatter at the top of each range the one-count
quantisation. In the high range the channel's codes at 200 nA, 1 uA and 2 uA lie within 0.6 counts
of the line through its 200 nA and 2 uA codes at every corner (1 uA: 324, 363, 285 against 323.0,
362.4, 284.7).

![Detector bias and mirror gain](img/detbias.png)

gusmir_cmi with its bias bank, extracted, nominal devices, DC with IOUT at 0.4 V and gmin = 1e-15 S
(`make curves`, curves_dc, 2026-12-23). The detector bias runs from +8.0 mV at 2 nA to -3.4 mV at
200 nA (tt): it falls as the pedestal's share of P2's current falls (gamma = I / (I + I_x)).
I_OUT / I_IN stays within +0.10% and -0.03% of its 50 nA value from 2 to 200 nA at tt and ss, and
within +0.24% and -0.03% at ff, where it rises towards 2 nA (+0.10% on the leaves before the stress
redraw); from 200 nA to 2 uA it moves by less than 0.1%. The mismatch rows (det_bias, gain_dev) are in the results table.

![CMI step response](img/cmistep.png)

gusmir_cmi with its bias bank, extracted: I_OUT into 0.4 V after the light steps of the cmistep row,
+10% at 240 us and back at 480 us, at 20 nA (`make curves`, curves_step, 2026-12-23). The 12.7 pF MIM
damping capacitor across P1 keeps the overshoot within the cmi_stability row (Results); the output
settles in about 150 us at 20 nA, and the time scales as 1/I.

![Model error against current](img/linearity.png)

The model at 201 log-spaced currents a corner in each range (`make linearity`, doc/linearity.csv,
whose header names the command, the date and the parameters' run): worst error 0.42, 0.40 and 0.51%
of reading at tt, ss and ff in the low range (2 to 200 nA), and 0.31, 0.33 and 0.47% in the high
range (20 nA to 2 uA), each after its own range's gain and latency fit at that corner. The scatter
at the top of each range is the one-count quantisation. Model, not transistors.

Layout of the four drawn leaves:

| gusmir_cmi, 8884 um2 | gusmir_bias, 888 um2 | gusmir_cmp, 1002 um2 |
|---|---|---|
| ![](img/gusmir_cmi_layout.png) | ![](img/gusmir_bias_layout.png) | ![](img/gusmir_cmp_layout.png) |

| gusmir_integ, 23556 um2: C1 at the centre of C2's units, a ring of dummies, the switches below |
|---|
| ![](img/gusmir_integ_layout.png) |

## Behaviour outside the range

**Dark (below about 1 nA).** A conversion with no light overflows: the counter saturates at 32767 counts,
1.639 ms after the integrator's release, and the controller loads code = 32767 with ovf = 1. valid
stays low: every overflow restarts the three conversions that design review R11 leaves unflagged, so a
reader sees darkness as ovf = 1 and no valid pulse. In the dark the integrator reaches only 60, 51 and
107 mV of its 0.8 V threshold in one conversion at tt, ss and ff (`make curves`, curves_dark: the
channel on transistors in the dark for 3.4 ms, 2026-12-23). `make channel IIN=0` prints code 32767
and ovf 1 at the first overflow. At 2 nA, 15 bits leave room for a
capacitor 100% high (code 16,000 at 2 pF; 18,300 at ss).

**Overload (design review R16).** In auto mode a current above about 250 nA moves the channel to the
high range (The bright range). With the low range forced (mode 01), above 200 nA the code keeps
following 1/I. Channel on transistors with its controller (`make curves`, run_channel, 2026-12-23,
all four leaves extracted), against the line code = g 32000 / I[nA] + b through the same corner's
codes at 50 and 200 nA:

| Corner | 50 nA | 200 nA | 1 uA, code (line) | 2 uA, code (line) | I_OUT/I_IN at 2 uA against 200 nA | V_det at 2 uA |
|---|---|---|---|---|---|---|
| tt | 663 | 167 | 34 (34.7) | 17 (18.2) | -0.06% | -10.5 mV |
| ss | 744 | 187 | 38 (38.5) | 19 (19.9) | -0.06% | -10.5 mV |
| ff | 585 | 147 | 30 (30.2) | 15 (15.6) | -0.06% | -10.8 mV |

Every overload code lies within 1.5 counts of the line; one count is 3% of reading at 1 uA and 6% at
2 uA, so the resolution, not the CMI, limits the reading there, and the high range gives those
currents ten times the counts. The CMI cell stays in its loop at 2 uA at every corner (curves_dc);
the failure that R16 found on the earlier cell at ss, 2 uA (gamma 0.42, -61 mV, I_OUT 19% low) is
gone with P2 at 16/10 and the output pair at 800/1. The analog supply current follows the light:
4.6 uA at 1 uA and 7.6 uA at 2 uA (tt, either range), against the 4 uA row, which holds at 200 nA.

**After light steps (design review R11, R15, R19).** The controller flags a code valid only if it
agrees with the code before it within (code >> 7) + 1 counts, and never the first three conversions
after rst_n or an overflow. From the dark operating point (IN a few tens of mV below DETCOM, the
state long after power-up, which the step bench starts from) the CMI loop takes about three
conversions to wake at any current, since its wake-up and the conversion both scale as 1/I; after
rst_n the preset leaves IN at DETCOM's level with the loop empty, and the first flagged code comes
about seven conversions after the light or after rst_n (Operating conditions, Power-up). The step bench (channel on transistors with its
controller; cases 4 and 5 with the detector's own junction, 1 nA and ideality 1.5, and the pad's ESD
diodes) gives:

| Step | Corner | First valid code after the step | Settled code | Error | Time from the step | Largest V(IN) - V(DETCOM) | P1's largest voltage |
|---|---|---|---|---|---|---|---|
| dark to 50 nA | tt / ss / ff | 662 / 745 / 585 | 663 / 745 / 585 | 0.15 / 0 / 0% | 217 / 234 / 235 us | 192 / 172 / 236 mV | 1.63 / 1.38 / 1.93 V |
| dark to 200 nA | tt / ss / ff | 167 / 187 / 147 | 167 / 187 / 147 | 0 / 0 / 0% | 60 / 64 / 65 us | 276 / 246 / 338 mV | 1.66 / 1.40 / 1.97 V |
| 200 nA to 2 nA | tt / ss / ff | 16406 / 18445 / 14446 | 16407 / 18446 / 14477 | 0.006 / 0.005 / 0.21% | 4.70 / 4.74 / 3.74 ms | 3 / 3 / 4 mV | 1.52 / 1.28 / 1.78 V |
| dark to 50 nA, detector junction | tt / ss / ff | 663 / 745 / 585 | 663 / 745 / 586 | 0 / 0 / 0.17% | 216 / 196 / 204 us | 126 / 114 / 145 mV | 1.59 / 1.34 / 1.86 V |
| dark to 200 nA, detector junction | tt / ss / ff | 167 / 187 / 147 | 167 / 187 / 148 | 0 / 0 / 0.68% | 62 / 56 / 60 us | 189 / 171 / 218 mV | 1.61 / 1.36 / 1.89 V |
| 50 nA to 1 uA, auto mode | tt / ss / ff | 324 / 363 / 285, high range | 324 / 363 / 285 | 0 / 0 / 0% | 40 / 43 / 34 us | 127 / 117 / 144 mV | 1.44 / 1.30 / 1.69 V |
| 1 uA to 50 nA, auto mode | tt / ss / ff | 662 / 745 / 585, low range | 663 / 745 / 585 | 0.15 / 0 / 0% | 184 / 399 / 207 us | 7 / 7 / 7 mV | 1.41 / 1.20 / 1.65 V |

Source: the .ci/run of commit 35df9e9 (rows first_valid_err, at most 1.5%, range_first, and
p1_v_step, at most 1.98 V: P1's largest source-to-drain or source-to-gate voltage), all four leaves
extracted, with the controller's RTL; the first five steps in the low range (mode 01), the last two
in auto mode. The first valid code after dark is the fifth conversion after the light returns,
against the review's aim of four. After 200 nA to 2 nA the loop settles over about five 2 nA
conversions, so the first valid code comes 3.7 to 4.7 ms after the step. After 1 uA to 50 nA the
conversion that the step cuts runs on in the high range (a code above 1,600 at 50 nA), the
controller moves down, and the low range's first conversion is never flagged: the first valid code
is the second or a later low-range conversion, 184 to 399 us after the step.

The damping capacitor sits across P1 (design review R19): when light returns after dark, the rise of
IN carries X1 with it, and IN rises less than half as far as with the capacitor to VSSA (192 against
444 mV at 50 nA, tt; 338 against 709 mV at 200 nA, ff); the loop still takes about two conversions
to wake, with IN forward biased meanwhile. For the table's steps from dark, up to 200 nA, with an
ideal current source V(IN) - V(DETCOM) still reaches 170 to 340 mV (the review's aim is 150 mV), and
P1 then sees up to 1.968 V at ff, 12 mV inside the 1.98 V top of the supply range; a real detector's
junction takes the excess: with it IN rises 114 to 218 mV and P1 sees at most 1.89 V. The pad's ESD
diodes (the kit's pad diode, 90 um2) do not conduct at these levels. A step from dark into the high
range fails: with the ideal current source at ff (1.98 V, 70 C), P1 sees 1.992 V after dark to
500 nA and 2.032 V after dark to 2 uA, IN 407 and 517 mV above DETCOM, past the 1.98 V rating (the
step bench's deck with the light from dark to 500 nA or 2 uA in auto mode, all four leaves
extracted, `scripts/run_deck.sh --netlists signoff` at commit e946441, 2026-12-24; the first valid
codes, 571 and 143 in the high range, equalled the settled ones). No row covers these steps (What is
not met).

## What is not met

signoff/pending, which CI prints, holds what is open, each row with its figure and reason: the
aims of design review R14, R18 and R19 (detector bias, the
detector's forward bias and the time to the first valid code after dark), whose rows are met; the
capacitance on VINT beyond C1 on the drawn macro against the architecture's 70 fF (the wiring between
the leaves is within its 10 fF; the leaves' own part is over); the leakage on VINT at 70 C against
the architecture's 5 pA; the extra capacitance that Magic's extraction puts beside the CMI's damping
capacitor; the behavioural model's step rows at ss and ff; the findings of the design review's
fifth round, R37 to R50, none built yet, among them R37, a failure: a step from dark into the high
range takes P1 past its 1.98 V at ff with an ideal current source (figures under Behaviour outside
the range), which row p1_v_step, with its steps up to 200 nA, does not see, and
R38: the LEF leaves li1 to met2 open over the upper part of the macro (Integration, Keep-out); and the 'tool:' row that says why signoff/lde.toml stands in for stress on
the extracted netlists.
