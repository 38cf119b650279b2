# Benches

How each bench deck in benches/ works. The decks carry only a title line, the figures they print
and group labels; the method is here.

## Common to all decks

The first line is the title; ngspice ignores it. The runner, `signoff sim` or scripts/run_deck.sh,
supplies the models, temperature, seed and vdd of the corner. The decks set no supply of their own,
and scripts/run_deck.sh repeats the corner's temperature and vdd after the deck (design review R17).
scripts/run_deck.sh takes every leaf from its schematic, or with `--netlists signoff` the netlists
that sign-off simulates: build/extracted/CELL.spice where it exists (it refuses one older than its
layout) and the schematic elsewhere. It names each leaf's netlist on standard error and in top.sp.

The photodiode is a bench model: a current source with 5 pF and 1 GOhm in parallel, between DETCOM
and IN. DETCOM is its own source at the VDDA level. The 1 GOhm shunt adds its noise; the current
source is ideal. In the CMI benches IOUT is held at 0.4 V, the middle of VINT's ramp.

## channel_fixture.inc

The channel's .subckt (build/channel/gusmir_channel.spice) and the xch line (build/channel/channel_bench.inc) come from the xschem schematics, gusmir_channel.sch and channel_bench.sch, netlisted by `make netlists`.

What the channel benches share around gusmir_channel and the controller. Vdd feeds VDDA and the bench
reference IREF = 200 nA. DETCOM (the photodiode's cathode) and VDIG (the controller's digital supply)
have their own sources. VTH = 0.8 V comes from the bench. The 20 MHz clock is inside ctrl_cosim;
rst_n is low for the first 200 ns. The deck that includes the fixture sets `.param mode` (0 auto,
1 low, 2 high, 3 calibrate), from which the fixture drives the controller's MODE1 and MODE0, and
defines the photocurrent Iph, from DETCOM into IN. The benches of the specification's rows (channel,
supply, and the others on the low range's currents) set mode 1, the low range, where those rows are
set; the step bench's cases 6 and 7 run in auto mode and channel_high in the high range and in
calibrate. The controller's RST, RSTB, HI and HIB reach the integrator's switches through the kit's
sky130_fd_sc_hd__buf_2 cells on VDIG (design review R24), from the kit's SPICE netlist of the library, and so does its
PRE, the CMI's input preset, which is high while RSTN is low and for 64 clocks after (doc/controller.md).
Every deck that includes the fixture sets `.param hold_pre` before it (ngspice substitutes a
parameter where it is read, so a later .param would come too late). A deck that starts from the
operating point as the state long after power-up sets it to 1, which holds PRE low through a
behavioural source in front of its buffer: the step bench (its dark is the dark operating point), channel,
channel_high, supply, supplystep, the model's channel_code and curves_dark. The powerup bench and
run_channel (make channel) leave the preset to the controller, as after any rst_n. gmin is 1e-15 S, as in
detbias (R23): the default 1e-12 S passes 1 pA a junction at 1 V, 0.05% of 2 nA.

What benches/channel_fixture.inc does: The deck that includes it sets .param mode (0 auto, 1 low, 2 high, 3 calibrate) before it and defines the photocurrent Iph (DETCOM into IN). gmin 1e-15 S, as detbias: the default 1e-12 S passes 1 pA a junction at 1 V, which silicon does not

## ctrl_cosim.inc

The controller (rtl/gusmir_ctrl.sv) in a channel bench, through d_cosim. The deck needs `.param vdd`;
`make rtl` compiles the controller with Verilator through ngspice's vlnggen script into
build/rtl/gusmir_ctrl_cosim.so. The RTL bench (tb/ctrl.sh) runs the same RTL in Icarus, which keeps
unknown values.

Clock: a digital d_osc, 20 MHz, first rising edge at 25 ns. The analog PULSE clock that it replaced set
four breakpoints a cycle, 28 time points a cycle in all; the channel bench took 192 s at tt, now 70 s
(`signoff sim signoff/gusmir.toml channel --corner tt`, 2026-12-22). Why Verilator and not Icarus with
this clock: see doc/failures.md, "Icarus reported time reversal with the digital clock".

Ports: VDD is the supply level, and the clock's control input (its frequency does not depend on it);
the bridges use the parameter vdd. RSTN, MODE1, MODE0 and CMP are analog inputs with their threshold
at vdd/2 and no hysteresis band (in_low = in_high).
RST, RSTB, HI, HIB, RANGE, VALID, OVF and PRE are analog outputs at 0 or vdd. CODEV is the code as a voltage,
CODEV = sum code[i] * 2^i volts (0 to 32767 V).

Bit order of d_cosim's bracket lists, measured with a probe module (ngspice-45, Icarus 13; Verilator's shim takes the same order): the first
element of a list is the most significant bit of the Verilog vector and the last is bit 0, as in a
Verilog concatenation. So [dmode1 dmode0 dcmp drstn dclk] is in_v = {mode[1], mode[0], cmp, rst_n,
clk}, and the output list runs from out_v[22] = rst_int down to out_v[0] = pre:
out_v = {rst_int, rst_int_b, hi, hi_b, range, valid, ovf, code[14:0], pre}.

rst_int = rst_q | ~rst_n is repeated outside the co-simulator, and so are hi_b and pre (high) and hi
(low) while rst_n is low. d_cosim outputs 0 at the operating
point, since it starts with the transient; without these gates RST would be low and the integrator
would float in the operating point while RSTN is low. In the transient they change nothing.

Delays: the XSPICE bridges and d_cosim default to 1 ns each. All are set to 10 ps, so RST and RSTB
follow the clock edge by about 30 ps (d_cosim, gate, dac_bridge), and VALID, OVF and CODEV by about
30 ps.

What benches/ctrl_cosim.inc does: Inputs RSTN MODE1 MODE0 CMP at vdd/2; outputs RST RSTB HI HIB RANGE VALID OVF PRE at 0 / vdd, CODEV = sum code[i] * 2^i V. Needs .param vdd and build/rtl/gusmir_ctrl_cosim.so (make rtl: the RTL through Verilator). Every delay 10 ps. The 20 MHz clock is digital only: an analog clock set 4 breakpoints a cycle.

## channel

The whole channel on transistors with its controller. The photocurrent is 50 nA from the operating
point. A latch on VALID (SEL) steps it to 200 nA at the first valid code. The controller flags no code
for three conversions after rst_n, nor one that differs from the code before it by more than
(code >> 7) + 1 counts. code_50n is the first valid code. code_200n is the fourth valid code after
the step, once the CMI loop has settled from it. code_200n_first, the first valid code after the step, is
the light-step case of design review R15 (see doc/failures.md, "The channel's code ratio read 3.64").

What benches/channel.sp does: Prints code_50n, code_200n_first and code_200n (first and fourth code after the step to 200 nA) and code_ratio = code_50n / code_200n. 50 nA from the operating point, 200 nA from the first code.

## run_channel

One code of the whole channel at the photocurrent iin and the controller's mode, given on the
command line (`make channel IIN=... MODE=...`; the deck's own mode is 1, the low range, which
runs/curves.toml uses). The controller's PRE reaches the CMI (hold_pre = 0), as after any rst_n:
the loop starts empty, and the first valid code comes about seven conversions after rst_n (`make
channel IIN=50n MODE=low` at tt, 2026-12-24: code 661, valid at 235 us). In auto mode above about
250 nA the first conversion, in the low range, moves the controller up (`make channel CORNER=ff
VDD=1.98 TEMP=70 IIN=1u MODE=auto`, 2026-12-24: range 1, valid at 43 us). A
conversion that reaches count 32767 ends in an overflow (code 32767, ovf 1, never flagged): in the
dark, or below about 1 nA, the first conversion overflows 32768 clocks after the first release of
the reset, at 1639 us. HALT, the OR of VALID and OVF delayed by 40 ns (XSPICE gates), ends the
transient (`stop when`) once CODEV has settled, so a run lasts until the first valid code or the
first overflow; the stop time, 3.5 us of preset and 8.6 conversions of 1.15 times the ideal time and
never more than three overflowing conversions, only bounds a run that gives neither, which then prints no figure and fails.
Time steps are at most 5 ns in the range, as in the channel bench, and 20 ns below 2 nA, as in the
step bench: in scratch runs at tt (2026-12-23, not kept) 20 ns steps gave the same codes at 50 and
200 nA and 16255 against 16256 at 2 nA, and the dark run took 60 s against 237 s.
The stop time takes the high range's conversions unless mode is 1.
Figures: code, ovf and range (read 40 ns after the valid pulse or the overflow), valid_at_us (the valid
pulse's rise) or ovf_at_us (the overflow's), and i_analog_ua, measured as in the supply bench: the
current of Vdd (VDDA and IREF) averaged from the first release of the reset to the third (whole
conversion cycles), or to the overflow.

`make channel` (gusmir/channel.py) checks its inputs before it builds anything. It refuses, with one
line and exit 2: a corner other than tt, ss and ff, a supply, temperature or current that is not a
number, a negative current, a temperature below absolute zero, and a supply above 2 V. That is the
rating taken here for the 1.8 V devices: the top of the supply range, 1.98 V, plus 20 mV. The kit
under /opt/pdk gives no absolute maximum for them; its standard cells are characterised up to
1.95 V, below the specification's own 1.98 V corner. It warns of a supply outside 1.62 to 1.98 V, a
temperature outside 0 to 70 C and a current outside the mode's range (dark included): 2 nA to 2 uA
in auto, 2 to 200 nA in low, 20 nA to 2 uA in high. MODE is auto (the default), low or high. It builds the
netlists, the controller and, with NETLIST=signoff (the default), the extracted core; runs the deck
through `scripts/run_deck.sh --netlists signoff` (or schematic) in
build/run/channel/CORNER_VDDV_TEMPC_IIN_MODE_NETLIST, a folder for each set of inputs; prints each
leaf's netlist and the figures, the code and ovf as integers and the range as 0 (low) or 1 (high). A failed run, or a figure missing from its
log, exits 1 with the cause on one line.

What benches/run_channel.sp does: Prints code, ovf, range (0 low, 1 high), valid_at_us (first valid code) and i_analog_ua (Vdd's current from the first reset release to the third); after an overflow, ovf_at_us and i_analog_ua over the conversion that overflowed. The run ends 40 ns after the first valid code or overflow. mode as the fixture's: 1 (low range) unless the command gives another.

## supply

One source, Vdd, feeds gusmir_channel's VDDA and the bench reference IREF. The photodiode (DETCOM)
and the controller (VDIG) have their own and are not counted. The average runs from the first valid
pulse to the third: two whole conversion cycles, reset included. The measures run in the .control
block, since a .meas line cannot take another measure's result as a bound (doc/failures.md).

What benches/supply.sp does: Prints i_analog_ua, the current of Vdd (VDDA and IREF) averaged from the first valid pulse to the third, reset included; DETCOM and VDIG are not counted.

## detbias

DC operating points at 2, 5, 10, 20, 50, 100 and 200 nA. det_bias_mv is the largest
|V(DETCOM) - V(IN)| (the det_bias row). gain_dev_pct is the largest deviation of I_OUT / I_IN from its
value at 50 nA (design review R1); I_IN is the current that enters IN, the photocurrent plus the
shunt's V_det / 1 GOhm. vds_min_mv is the smallest V_DS of the mirror units N1, N2 and N3 (design
review R4).
The deck sets gmin = 1e-15 S: the default 1e-12 S across each junction adds about 11 pA at
2 nA, 0.55% of the current (doc/failures.md, gain_dev, fifth attempt).

What benches/detbias.sp does: Prints det_bias_mv (largest |V(DETCOM) - V(IN)|), gain_dev_pct (largest deviation of I_OUT / I_IN from its 50 nA value) and vds_min_mv (smallest V_DS of N1 to N3), at 2 to 200 nA, DC.

## rin

At the operating point of 10 nA, and for R2 at 2 nA and 200 nA, .tf gives R_in = dV(IN)/dI and
dV(GP)/dI for the photocurrent I. P1's well is on IN, so gamma = dV_GP / (dV_GP - dV_IN) is the CMI
paper's Eq. 2 gamma, and Eq. 3 holds as written.

What benches/rin.sp does: Prints r_in_mohm and gamma = dV_GP / (dV_GP - dV_IN) at 10 nA (the r_in and gamma rows), and gamma_2n and gamma_200n.

## noise

.noise gives the spectral density S(f) of the output current, 1 Hz to 10 MHz, read through a 1-Ohm
transresistance (Hout). A conversion at 2 nA integrates for T = 800 us, which weights the spectrum by
sinc^2(pi f T). The input-referred rms current over T is
sigma_I = sqrt( integral S(f) sinc^2(pi f T) df ) / G, with G = I_OUT / I_IN at 2 nA. The deck
prints noise_pct = 100 sigma_I / 2 nA (the noise row), with the spectrum integrated by trapezoids.
Options: sparse, because KLU does not run .noise; itl1 and itl6, because the operating point of
.noise needs more iterations than ngspice gives by default.

What benches/noise.sp does: Prints noise_pct = 100 sigma_I / 2 nA: the input-referred rms current over T = 800 us, from the output spectrum 1 Hz to 10 MHz weighted by sinc^2(pi f T) (the noise row). sparse: KLU runs no .noise; itl1, itl6: the operating point needs more iterations

## cmistep

The photocurrent steps from I to 1.1 I at W and back to I at 2 W, with 10 ns edges, for I = 2, 20 and
200 nA. W = 4.8 pC / I (2.4 ms at 2 nA, 24 us at 200 nA) holds several periods of the loop's ringing.
The overshoot is taken past the value at the end of each step's window, in % of the step.
Istep is the light step of design review R15: off (big = 0) during the +-10% steps; in the last run
(big = 1, I = 2 nA) it steps the light from 2 to 200 nA at 50 us and back to 2 nA at 300 us, and
vin_step_mv is the largest |V(DETCOM) - V(IN)| from 40 us to 1.5 ms.

What benches/cmistep.sp does: Prints overshoot_pct_2n, _20n, _200n and their worst, overshoot_pct, in % of the step (I to 1.1 I at W = 4.8 pC / I, back at 2 W); vin_step_mv, the largest |V(DETCOM) - V(IN)| on a 2 to 200 nA step; p1_v_max, the largest source-to-drain or source-to-gate voltage of P1 over all the steps.

## cmpoffset

The DC trip point of INP, where OUT crosses vdd/2, minus VTH = 0.8 V. A trip outside the sweep
(VTH +-40 mV) fails the measure. The comparator's delay and current are in cmpdelay: ngspice-45 in
batch mode lost the .meas results of a deck holding both .dc and .tran, so DC and transient are kept
apart.

What benches/cmpoffset.sp does: Prints offset_mv = |DC trip point of INP - VTH|, VTH = 0.8 V (the cmp_offset row).

## cmpdelay

INP is VINT at 200 nA into 2 pF: a ramp of 0.1 V/us from 0 V. cmp_delay_ns runs from INP crossing
VTH = 0.8 V to OUT crossing vdd/2, offset included. i_cmp_ua is the comparator's own supply current,
inverter included, averaged over the ramp from 0 V to VTH + 20 mV (the whole integration and the
decision); Vcmp feeds the comparator alone, and the bias bank and IREF sit on VDDB at the same
voltage. cin_ff is the charge that INP draws from 0 V to VTH, over VTH: the comparator's share of the
load on VINT (budget 30 fF for all of VINT). Cload, 2 fF, is the controller's synchroniser input,
about one standard-cell gate.

What benches/cmpdelay.sp does: Prints cmp_delay_ns (INP at VTH = 0.8 V to OUT at vdd/2), i_cmp_ua (own supply, averaged from 0 V to VTH + 20 mV) and cin_ff (charge INP draws up to VTH, over VTH). INP: 0.1 V/us from 0 V.

## leak

The reset is released (RST low, RSTB at vdd) and vhold holds VINT at VTH = 0.8 V. The current that
vhold supplies is what the integrator takes from I_OUT during a conversion: M_RST's off-state
subthreshold current and junctions, M_DUM's junctions and channel, and the range switch's. `.param
range` picks the range: 0 (the default, and the locked row reset_leak's), HI low and HIB at vdd, so
M_HI is off with VC2 held at VSSA; 1, HI at vdd and HIB low, so VC2 sits at 0.8 V through M_HI and
M_HOLD leaks from it. ngspice puts gmin (default 1e-12 S) across every junction, 0.8 pA a junction at
0.8 V, which silicon does not have. i_leak_pa is taken with gmin = 1e-15 S; i_leak_gmin_pa repeats it
with the default gmin, as the channel benches see it. i_leak_switch_pa is what M_HI and M_HOLD add:
i_leak_pa less the current of integ_twin (benches/integ_twin.inc: C1, M_RST and M_DUM as the
schematic draws them) under the same bias; budget 5 pA at 70 C. On the extracted cell that
difference also holds what Magic's junction areas on VINT add to the twin's.

What benches/leak.sp does: range = 0, the low range: HI low, HIB at vdd, C2 held at VSSA; range = 1, the high range: HI at vdd, HIB low, VC2 at VINT through M_HI. Prints i_leak_pa, the current of vhold, at gmin = 1e-15 S, and i_leak_gmin_pa, the same at ngspice's default gmin = 1e-12 S, as the channel benches see it; i_leak_switch_pa, what M_HI and M_HOLD add: i_leak_pa less the current of the same bias on the cell without them (benches/integ_twin.inc; budget 5 pA at 70 C).

## integ_switch

ron_kohm is the range switch's R_on with VINT and VC2 at 0.8 V and HI at 1.62 V, the bottom of the
supply, at every corner (design review R30). In the high range with the reset off, VINT steps by
2 mV in 1 ns (up on xa, down on xe); once the edge is over C1 draws nothing, so the source's current
is what flows through M_HI into C2, and R_on = (V(VINT) - V(VC2)) / I 20 ns after the edge. The mean
of the two steps cancels the step's own first-order effect (10 mV reads 0.3% below 2 mV at ss).

load_ff is the capacitance that M_HI and M_HOLD put on VINT in the low range (HI 0, HIB at vdd), at
VINT = 0.4 V, by .ac at 100 kHz: load_hi_ff, VINT to HI, is the current of HI's own source on xb;
load_vc2_ff, VINT to VC2, comes from the divider that it makes with VC2's capacitance when both
switches are off (xc): C = k / (1 - k) C(VC2), k = v(VC2) / v(VINT), with C(VC2) the rise of C(VINT)
when M_HI is on (xd against xb). M_HOLD sits on VC2 alone. load_twin_ff checks the split: C(VINT) of
the cell less that of integ_twin; on the schematic the two agree within 0.02 fF, on the extracted
cell load_twin_ff also holds VINT's wiring to VSSA (about 11 fF). c_vint_pf is xb's C(VINT).

What benches/integ_switch.sp does: Prints ron_kohm: M_HI's R_on with VINT and VC2 at 0.8 V and HI at 1.62 V, the bottom of the supply at every corner (budget 5 kOhm). In the high range (HIB low, reset off) VINT steps by 2 mV in 1 ns, up on xa and down on xe; once the edge is over, C1 draws nothing and the current of the source is what flows through M_HI into C2: R_on = (V(VINT) - V(VC2)) / I, 20 ns after the edge, the mean of the two steps (which cancels the step's own first-order term). load_ff: the capacitance that M_HI and M_HOLD put on VINT in the low range (HI 0, HIB at vdd), VINT at 0.4 V (budget 8 fF), by .ac at 100 kHz: load_hi_ff, VINT to HI, from the current of HI's source on xb; load_vc2_ff, VINT to VC2, from the divider that it makes with VC2's own capacitance when both switches are off (xc): C = k / (1 - k) * C(VC2), k = v(VC2) / v(VINT), C(VC2) being xd's C(VINT) with M_HI on less xb's. M_HOLD touches VC2 alone. load_twin_ff checks it: C(VINT) of the cell less that of its twin without the switches (benches/integ_twin.inc); on the extracted cell that difference also holds VINT's wiring to VSSA. c_vint_pf is xb's C(VINT).

## integ_inject

RST, RSTB, HI and HIB reach the switches through the kit's sky130_fd_sc_hd__buf_2 cells on the
digital supply, as in the channel fixture (design review R24); the buffers' inputs are skewed from
-200 to +200 ps and inj_worst_mv is the largest step of VINT at release over that sweep.

Four copies of the integrator share one reset: RST is high from 0 to trel, then falls to 0 in tedge
while RSTB rises to vdd (RSTB's edge late by tskew). `.param range` picks the range as the controller
drives it: 0, HI low and HIB high, trel = 400 ns (8 cycles); 1, HI high, trel = 800 ns (16 cycles),
HIB high from the start and falling 200 ns before release.

- xa, 50 nA into VINT in the low range and 500 nA in the high (a mid-range conversion). inj_mv is the
  step of VINT at release: VINT just before release (the I R_on of M_RST in reset) subtracted from
  the ramp 100 to 300 ns after release, extrapolated back to the middle of the edge. It is negative
  when M_RST's channel electrons outweigh what M_DUM takes back; in the high range it also holds C2's
  lag behind VINT on the ramp. Budget +-2 mV. c_vint_pf = current / ramp slope: C_INT plus every
  parasitic on VINT. c_int_pf is C_INT alone (C1, or C1 + C2 in the high range), as the kit's model
  sets it at this corner, read from reference instances of the same MIM units in the deck.
- xb, no current. inj_dark_mv is the same step with nothing else moving VINT.
- xc, low range: 250 nA into VINT (200 nA plus margin; the CMI output keeps sourcing in reset), from
  VINT = vdd, the worst case after an overflow; vint_reset_mv is VINT at the end of the reset, a few
  mV above VSSA. High range: no current, from VINT = VC2 = 0.82 V, just past a decision;
  vint_reset_high_mv is the magnitude of VINT just before release (budget 0.5 mV at 1.62 V and 70 C,
  design review R28: `--at range=1 --at vdd=1.62 --at temp=70`) and vint_reset_high_signed_mv the
  same with its sign.
- xd, high range: 2 uA into VINT from 0.82 V. vint_static_2u_mv is VINT just before release, 2 uA
  through M_RST's R_on: a fixed latency, reported.

Run it with `signoff sim signoff/integ.toml integ_inject --corner C --at range=0,1`, or with
`scripts/run_deck.sh benches/integ_inject.sp CORNER VDD TEMP -- .param range=1`.

What benches/integ_inject.sp does: RST, RSTB, HI and HIB reach the switches through the kit's buffer cells, as in the channel benches. range = 0, the low range: HI low, HIB high, reset 400 ns (8 cycles). range = 1, the high range: HI high; reset 800 ns (16 cycles), HIB high from its start until 200 ns before release. Prints skew_ps (RSTB's rise after RST's fall at the switches, buffers alone), inj_mv (signed step of VINT at release, 50 nA in the low range and 500 nA in the high; budget +-2 mV) at each added skew of the buffers' inputs from -200 to +200 ps (inj_mv_skew_m200p for -200 ps), inj_worst_mv (the largest magnitude of those), inj_dark_mv (no current, no added skew), c_vint_pf (the capacitance that the ramp after release sees) and c_int_pf (the kit's model of C1, or of C1 + C2 in the high range). Low range: vint_reset_mv (VINT after the reset at 250 nA, from VINT = vdd). High range: vint_reset_high_mv, the magnitude of VINT at release from VINT = VC2 = 0.82 V with no current (budget 0.5 mV at 1.62 V and 70 C), vint_reset_high_signed_mv, the same with its sign, and vint_static_2u_mv, the same with 2 uA flowing (I x R_on, a fixed latency).

## step

The whole channel with its controller after a light step (design review R11, R15, R19), one case a
run (`at = {case = [1, 2, 3, 4, 5, 6, 7]}` in signoff/gusmir.toml). Case 1: dark, then 50 nA at 5 us.
Case 2: dark, then 200 nA at 5 us. Case 3: 200 nA, then 2 nA at 20 us. Cases 4 and 5: as 1 and 2
with the detector's own junction and the pad's ESD diodes beside the 5 pF and 1 GOhm. Cases 1 to 5
run in the low range (mode 1). Cases 6 and 7 run in auto mode, across the ranges' overlap: case 6,
50 nA from the operating point, then 1 uA at 180 us, after the first valid code at 50 nA; case 7,
1 uA from the operating point, then 50 nA at 100 us, after the first valid code at 1 uA (the first
conversion after rst_n is a low-range one, which moves the controller up). Both steps come after
that first valid code at every corner: in the .ci/run of commit 74daff3 case 7 stepped at 60 us,
and at ss the fourth conversion at 1 uA ended just after the step and was flagged, a code of the
high range at 1 uA read as the first after the step (first_valid_err 51%). range_first and
range_settled are the range of the first valid code after the step and of the settled code, and
range_err = |range_first - the range the light belongs in| (1 for case 6, 0 for case 7) is row
range_first's figure. The settled code must come two conversions of the new range after the first
valid one. Case 7 runs 720 us: its first valid code comes 184, 399 and 207 us after the step at tt,
ss and ff (the .ci/run of commit 35df9e9), after a high-range conversion at 50 nA and the loop's
settling in the low range. Dark is the operating
point with no light; light edges are 10 ns. first_valid_err_pct compares the first code flagged valid
after the step with the last valid code of the run, which must come at least two conversions later
(else no figure is printed and the row fails). Also printed: t_first_us, the time from the step to
that first valid code (aim: four conversions), vin_max_mv, the largest V(IN) - V(DETCOM) after the
step (the detector's forward bias; aim 150 mV), and p1_v_max, the largest source-to-drain or
source-to-gate voltage of P1 over the run (rows p1_v_step and, on cmistep's steps, p1_v_cmistep: at
most 1.98 V, the top of the supply range).

The detector's junction is a diode from IN (anode) to DETCOM with a saturation current of 1 nA and an
ideality of 1.5, held at 1 nA at every corner (EG = XTI = 0). 1 nA is the order of an InGaAs PIN
monitor detector's dark current: "InGaAs PIN photodiode fabricated on semi-insulating InP substrate for
monolithic integration" (Electronics Letters 20, 1984, p. 196) reports 2.5e-6 A/cm2 at -10 V, 1.8 nA
for a 0.3 mm detector, and "High-speed, self-passivated InGaAs PIN photodiode for microwave fibre
links" about 5 nA at -10 V. A real detector's dark current grows with temperature, which the bench
does not follow. The pad's ESD diodes are the kit's sky130_fd_pr__diode_pd2nw_05v5 from IN to VDDA and
sky130_fd_pr__diode_pw2nd_05v5 from VSSA to IN, each 90 um2 with 132 um of perimeter, the size of the
kit's pad diode (sky130_fd_io__condiode). In cases 1 to 3 all three are scaled to nothing.
Such a junction has a zero-bias resistance of n U_T / I_s, 39 MOhm at 27 C, far below the bench's
1 GOhm: it adds V_det / 39 MOhm to the photocurrent (0.2 nA at 8 mV), which the datasheet states.

Time steps are at most 20 ns: in one scratch run of the channel deck at tt (2026-12-22, not kept) every code
matched the run at 5 ns but one transient code after the light step, one count apart; at 50 ns the
steady 200 nA code moved by one count.
Case 3 simulates 6 ms of channel, about 10 min.

What benches/step.sp does: case 1: dark, then 50 nA at 5 us. case 2: dark, then 200 nA at 5 us. case 3: 200 nA, then 2 nA at 20 us. cases 4 and 5: as 1 and 2 with the detector's own junction and the pad's ESD diodes. Cases 1 to 5 in the low range (mode 01). Cases 6 and 7 in auto mode (00), across the ranges' overlap: case 6: 50 nA, then 1 uA at 180 us (the high range's); case 7: 1 uA, then 50 nA at 100 us (the low range's), each after the first valid code before the step at every corner. Dark is the operating point with no light. Edges 10 ns. The settled code is the last valid code of the run, at least two conversions after the first. Prints first_valid_err_pct = 100 |first - settled| / settled, code_first, code_settled, t_first_us (step to the first valid code), vin_max_mv (largest V(IN) - V(DETCOM)), p1_v_max (largest source-to-drain or source-to-gate voltage of P1), and range_first, range_settled (0 low, 1 high) and range_err = |range_first - the range of the light after the step| (cases 6 and 7: 1 and 0).

## channel_high

The whole channel with its controller in the high range. Case 1 forces the high range (mode 2):
2 uA from the operating point; a counter of valid pulses (a current into 1 pF, one volt a pulse)
steps the light to 1 uA at the first valid code and to 200 nA at the second. code_2u, code_1u and
code_200n are the first valid code at 2 uA, the first at 1 uA and the second at 200 nA, and
code_ratio_high = code_200n / code_2u is row code_ratio_high's figure (ideal 10; the fixed latency
of a few counts lifts it a little). i_vdda_2u_ua is Vdd's current (VDDA and IREF) over the second and
third conversions at 2 uA, each from the reset that starts it. Case 2 runs the calibrate mode
(mode 3) at 100 nA: the conversions alternate between the ranges, and code_cal_lo and code_cal_hi
are the first flagged code of each; range_ratio = code_cal_hi / code_cal_lo is the ratio that a host
learns on the die (it includes each range's latency in counts). The bench fails when the first two
flagged codes are not one of each range. Time steps are those of the channel bench.
A B source's current written with a conditional in braces, `{case == 1 ? 1 : 0} * (...)`, read as
1 A in ngspice-45 (a one-resistor deck, 2026-12-23): the deck takes the factor as a .param.

What benches/channel_high.sp does: case 1, high range forced (mode 10): 2 uA from the operating point, 1 uA from the first valid code, 200 nA from the second. Prints code_2u, code_1u (first valid code at 1 uA), code_200n (second valid code at 200 nA), code_ratio_high = code_200n / code_2u (ideal 10) and i_vdda_2u_ua (Vdd's current, VDDA and IREF, over the second and third conversions at 2 uA, resets included). case 2, calibrate (mode 11) at 100 nA: the conversions alternate low and high range. Prints code_cal_lo and code_cal_hi, the first flagged code of each range, and range_ratio = code_cal_hi / code_cal_lo, the ratio of the ranges' gains that the host learns.

## supplystep

The whole channel at 50 nA with a 10 mV step of its supply halfway through the third conversion
(design review R25): first VDDA (and IREF's source) alone, DETCOM held, then VDDA and DETCOM together.
A first run has no step. The charge that the step moves through the detector's capacitance lands in
the third and fourth conversions and, as the loop settles, the fifth and sixth, so the bench prints
the sum over the third to sixth codes of each code less the same code of the run with no step, as
dcode_vdda and dcode_detcom. Both runs' codes carry the same rounding until the step, so the figure
reads the step's own effect: the earlier form, four codes less four times the second, moved by
four counts with one count of the second code's rounding (doc/failures.md). The project
row supply_step_detcom bounds the second at 4 counts. The 2 nA run is outside CI, and longer than
signoff sim's 30 minutes a run (46 min of one core on 2026-12-23):
`scripts/run_deck.sh --netlists signoff benches/supplystep.sp tt 1.8 27 -- ".param iin=2n"`.

What benches/supplystep.sp does: First VDDA (and IREF's source) steps +10 mV with DETCOM held, then VDDA and DETCOM step together. The step comes halfway through the third conversion at the photocurrent iin (50 nA; 2 nA outside CI). The loop takes about two conversions to settle after the step, so the code change is the sum over the third to sixth codes of each code less the same code of a first run with no step, whose codes carry the same rounding. Prints it as dcode_vdda and dcode_detcom, dcode_detcom_abs, and the largest single-code change with DETCOM following, dcode_detcom_peak.

## model (command)

`python3 -m gusmir.fit`, once a corner (gusmir/fit.py). It writes its own decks from
benches/model/*.sp into its run folder, each including $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
cmi_dc (G and V_det, 2 nA to 2 uA, IOUT at 0.4 V), integ_ramp and integ_leak in each range (C_INT,
Q_inj, I_leak; the high range's ramps at 2 uA and 200 nA with HI high and HIB released 200 ns before
the release of a 16-cycle reset, as the controller drives them), cmp_dc and cmp_ramp (V_os, the delay
at the slopes of 2 to 200 nA on 2 pF, which are also those of 20 nA to 2 uA on C_INT of the high
range; the fit refuses a table that does not span both), cmi_noise (.noise at 2, 20 and 200 nA and
2 uA) and channel_code (the channel with its controller at 50 nA and at 200 nA in the low range,
mode 1, and at 1 uA in the high range, mode 2; second conversion of each, and each conversion must
show HI at its range). Every deck sets gmin = 1e-15 S.
It fits the parameters from these runs alone and prints err_pct (worst input-referred residual over
101 log-spaced currents, 2 to 200 nA, after a least-squares fit of gain and fixed latency: the
corner's own fit), agree_pct and agree_200n_pct (model against channel at 50 nA and at 200 nA, in %
of the channel's code; at 200 nA, about 167 counts at tt, the comparator delay and the injected charge
weigh four times as much as at 50 nA), err_high_pct (the same over 20 nA to 2 uA in the high range,
against code = g 3.2e-4 A / I + b), range_ratio (C_INT of the high range over the low range's),
agree_high_pct (model against channel at 1 uA in the high range) and the parameters. It writes
params.json, which `make model-params` copies to gusmir/params.

tests/test_fit.py runs each block deck in ngspice on synthetic cells with a known answer (an ideal
capacitor and switch with a known injected charge and leak, C2 behind an ideal range switch and hold
switch, a tanh comparator with a known offset, input capacitance and delay line, a current-controlled
mirror with a known gain and detector bias, a noise resistor) in both signs, and reads a synthetic
channel waveform in either range; every answer is checked within a tolerance that a doubled or
sign-swapped answer fails (design review R21). The figures are computed on synthetic block results
with a known capacitor ratio and a known channel code at 1 uA in the high range.

## flow (command)

`bash flow/flow.sh`: gusmir_ctrl through OpenROAD-flow-scripts on sky130hd (flow/config.mk,
CORNERS = slow fast, HOLD_SLACK_MARGIN 0.2 ns), then OpenSTA on the routed netlist with the flow's
SPEF at ss_100C_1v60 and ff_n40C_1v95, each with a 5% derate (flow/sta.tcl). Prints the worse corner's
setup_slack_ns and hold_slack_ns, and drc_violations from the detailed router's final report.
flow/constraint.sdc: clk 50 ns; cmp, mode[1:0] and rst_n asynchronous (false paths into their
two-flop synchronisers and to the reset pins); outputs 10 ns.

## curves (outside CI)

runs/curves.toml, run by `make curves` at tt, ss and ff: curves/dc.sp (signed detector bias and
gain, 1 nA to 2 uA), curves/step.sp (I_OUT after +10% and -10% steps at 20 nA, written to a file),
curves/dark.sp (the channel in the dark for two conversions) and run_channel at 50 nA, 200 nA, 1 uA
and 2 uA (overload, design review R16). scripts/datasheet_plots.py draws doc/img/code.png,
detbias.png and cmistep.png from them and from the model.

## bias_alone

What benches/bias_alone.sp does: Prints i_unit_na, the current of one comparator sink unit (nfet_01v8 W=2 L=4) on VBN with its drain at 0.9 V, and i_ped_na, the current of the CMI's pedestal stack (ten units in series) on VPED with its top at 1.2 V, the level of GP. Both fixtures are copies of the devices that the channel hangs on these lines.

## cmi_alone

What benches/cmi_alone.sp does: Prints r_in_mohm and gamma = dV_GP / (dV_GP - dV_IN) at 10 nA. VPED comes from one bias-bank unit diode (nfet_01v8 W=2 L=4) at 20 nA / 6, as in the bias bank, so only gusmir_cmi is the block under test.

## cmp_alone

What benches/cmp_alone.sp does: Prints offset_mv, |trip point of INP - VTH|. VBN comes from one unit diode of the bias bank's kind (nfet_01v8 W=2 L=4 at 200 nA), so only gusmir_cmp is the block under test.

## vint_cap

What benches/vint_cap.sp does: Each VINT ramps from its reset at 50 nA; C = I_out * dt / dV from 0.05 to 0.79 V, just short of the comparator's threshold. I_out is the CMI's output current at 50 nA with VINT held at 0.42 V, the middle of that, from a third copy of the leaves, so the mirror's gain cancels between the macro and the leaves. Prints c_vint_pf (the macro), c_c1_pf (C1's four MIM units alone), c_beyond_c1_ff (the macro's VINT beyond C1), c_wiring_ff (the macro's VINT beyond that of its leaves joined by ideal wires: the wiring between the leaves) and c_leaves_beyond_c1_ff.

## integ_twin.inc

What benches/integ_twin.inc does: M_DUM as xschem/gusmir_integ.sch draws them, on the kit's devices), against which the benches integ_switch and leak read what the two switches add on VINT.

## curves (outside CI)

What benches/curves/dark.sp does: Prints code_dark and ovf_dark at the end of the first conversion, vint_max_mv (highest VINT) and valid_max_v (highest VALID: 0 if no code was flagged valid).

## curves (outside CI)

What benches/curves/dc.sp does: Prints vdet_mv_<I> = V(DETCOM) - V(IN) (signed) and gain_<I> = I_OUT / I_IN at each current, DC. gmin 1e-15 S, as in detbias: the default adds 0.55% at 2 nA.

## curves (outside CI)

What benches/curves/step.sp does: Writes cmistep_20n.txt (time, I_OUT) in the run folder; prints i_before_na and i_after_na.

## model (command)

What benches/model/channel_code.sp does: Writes channel.txt: RST, CODEV, OVF and HI for nconv conversions from the operating point. mode: the controller's mode[1:0], 1 the low range (the default: the locked rows are set there), 2 the high range; HI shows the range that each conversion ran in. gmin 1e-15 S: the default 1e-12 S passes 1 pA a junction at 1 V, which silicon does not

## model (command)

What benches/model/cmi_dc.sp does: Prints a cmi_dc row per photocurrent (22 log points, 2 nA to 2 uA: both ranges, seven a decade): i_in (into IN, shunt included), i_out (into IOUT held at 0.4 V, the middle of VINT's ramp), v_det = V(DETCOM) - V(IN); then c_out_ff, the capacitance of IOUT at 50 nA (.ac at 100 kHz). gmin 1e-15 S: the default 1e-12 S passes 1 pA a junction at 1 V, which silicon does not

## model (command)

What benches/model/cmi_noise.sp does: Prints a cmi_noise row (i_in, i_out at the operating point) and writes noise.txt: the spectral density of I(IOUT), A/rtHz, 1 Hz to 10 MHz, read through a 1-Ohm transresistance. sparse: KLU runs no .noise; itl1, itl6: the operating point needs more iterations gmin 1e-15 S: the default 1e-12 S passes 1 pA a junction at 1 V, which silicon does not

## model (command)

What benches/model/cmp_dc.sp does: Writes trip.txt: OUT against INP swept through VTH +-50 mV, 0.1 mV a step. gmin 1e-15 S: the default 1e-12 S passes 1 pA a junction at 1 V, which silicon does not

## model (command)

What benches/model/cmp_ramp.sp does: Writes ramp.txt: INP, OUT and the charge INP has drawn (q_inp). Load 2 fF, one gate. gmin 1e-15 S: the default 1e-12 S passes 1 pA a junction at 1 V, which silicon does not

## model (command)

What benches/model/integ_leak.sp does: Prints an integ_leak row: i_leak at gmin = 1e-15 S and i_leak_gmin at ngspice's default 1e-12 S. hi = 0, the low range: HI low, HIB high (C2 held at VSSA); hi = 1, the high range: HI high, HIB low (C2 on VINT).

## model (command)

What benches/model/integ_ramp.sp does: Writes ramp.txt: VINT of two copies charged by ihi and ilo through reset and after its release at trel (RST and RSTB edges of 10 ps, as the controller's bridges give them). hi = 0, the low range: HI low, HIB high throughout (C2 held at VSSA). hi = 1, the high range: HI high, HIB high until thold before the release, as the controller's high-range reset drives them; cint, the largest capacitance expected, sets the stop time. gmin 1e-15 S: the default 1e-12 S passes 1 pA a junction at 1 V, which silicon does not

## scripts/run_deck.sh

Runs one GUSMIR bench deck in plain ngspice, outside signoff, for design work and for
`make channel`: kit models of the corner (scripts/kit_header.sh), the leaf netlists, then the
deck with $ROOT set to the project's root.
Usage: run_deck.sh [--out DIR] [--netlists schematic|signoff] DECK CORNER VDD TEMP [SEED] [-- .param lines...]
Leaf netlists: schematic (the default) takes every leaf from build/xschem (make netlists);
signoff takes those that sign-off simulates, build/extracted/CELL.spice (make pex) where it
exists and the schematic elsewhere. Each leaf's source is written to standard error and top.sp.
Work goes to DIR, by default build/run/<deck>_<corner>[_<seed>]/; the log is printed and kept as
run.log. Exits non-zero when ngspice fails or its log holds an error line, and says why on one line.

## scripts/kit_header.sh

Writes, on standard output, the model and corner lines for a plain ngspice run of a GUSMIR
deck outside signoff: the cards of the kit's combined library section for the process
corner, with the passive corner that the specification pairs with it (ss: resistors and
capacitors high; ff: low), then the temperature and the supply parameter vdd.
Usage: kit_header.sh CORNER VDD TEMP [SEED]
A SEED of 1 or more loads the section's mismatch twin (CORNER_mm) and seeds ngspice with it.

## tb/ctrl.sh

Command bench `ctrl`: the controller's RTL bench (tb/gusmir_ctrl_tb.sv) in Icarus Verilog.
Usage, from the repository root: bash tb/ctrl.sh [--out DIR]   (DIR defaults to build/ctrl)
Compiles into DIR, runs vvp and prints its output.
Exits 0 when the bench printed its "failures = N" line (the gate on N is elsewhere);
non-zero when a tool is missing, compilation or simulation fails, or that line is missing.

## flow/flow.sh

gusmir_ctrl through the stock OpenROAD-flow-scripts flow on sky130hd, then OpenSTA of the routed
design at slow and fast Liberty with a 5% derate. Run from the project's root: bash flow/flow.sh.
Needs PATH, PDK_ROOT, FLOW_HOME. Output under build/flow/; the macro's views, the flow's GDS and its
abstract LEF, in build/macro/ (make controller reuses them). Prints setup_slack_ns, hold_slack_ns,
drc_violations (worse corner for the slacks) and core_area_um2.

## scripts/results_table.py

GUSMIR's results table from the sign-off reports, for the README and the datasheet.
Usage: python3 scripts/results_table.py [--signoff build/signoff] [--out doc/results.md]
`make table` runs it after `make test` or a .ci/run. For every configuration signoff/NAME.toml
(those that no other one includes) it reads build/signoff/NAME/report.json (verdict, checks, each
row's status) and build/signoff/NAME/spec/values.csv (each row's values per corner, sample and
case), and writes one small table a configuration: each row with its limit, its value at each
corner (the worst over samples or cases where there are several), its verdict, and the
configuration's verdict line. A missing report, section, row or corner stops it with one line
and exit 1: a table that can't be made whole is not made.

## scripts/pin_table.py

Pin table of GUSMIR's two macros from their LEFs, for the chip team that places them side by side.
Usage: python3 scripts/pin_table.py [--channel LEF] [--ctrl LEF] [--out doc/pins.md]
Defaults: build/macro/gusmir_channel.lef (make macro) and build/macro/gusmir_ctrl.lef (make
controller). Writes, for each macro, each pin with its direction, use, layer, side and position,
and the nets between the macros (RST, RSTB, HI, HIB, CMP) with each end's pin, layer and side.
A missing LEF, macro or pin of those nets stops it with one line and exit 1.

## tests/test_fit.py

Tests of the model's extraction (gusmir/fit.py, design review R21): each block deck of
benches/model runs in ngspice on synthetic cells with a known answer, in both signs, and the
extraction must return that answer within a tolerance that a doubled or sign-swapped answer fails.
The synthetic cells are ideal elements (capacitors, switches, sources, B-sources, a delay line), so
no kit models are needed. The channel codes are read from a synthetic waveform.

## tests/test_channel_cmd.py

Tests of the channel's command, make channel (gusmir/channel.py, design review R20): bad inputs
are refused at once, before any build or simulation, with one line and a non-zero exit; inputs
outside the specification's ranges are warned of; the run's figures are read strictly.

## model (command)

What benches/model/cmi_wake.sp does: Writes wake.txt: V(IN), V(DETCOM) and the currents into IN and out of IOUT (held at 0.4 V, the middle of VINT's ramp), i0 from the operating point (0: dark), then iin from tstep for qlight of light charge (the wake-up and its settling scale as 1/iin). The charge that the input holds is the charge by which IOUT falls short of its current at the end, over the mirror's gain. gmin 1e-15 S: the default 1e-12 S passes 1 pA a junction at 1 V, which silicon does not

## model (command)

What benches/model/integ_reset.sp does: Writes reset.txt. xa, low range (HI low, HIB high): VINT starts at 0.82 V, just past a decision, and RST rises at trst, so M_RST empties C1. xb: C2's top plate VC2 starts at 0.82 V with HI low, and HIB rises at trst, so M_HOLD empties C2. Each node's fall to 0.82 V / e^3 takes 3 R_on C. gmin 1e-15 S: the default 1e-12 S passes 1 pA a junction at 1 V, which silicon does not

## tb/channel_model.sh

controller (rtl/gusmir_ctrl.sv) in Icarus Verilog, at the corner SIGNOFF_CORNER (tt, ss, ff;
default tt), against the Python model's codes and the transistor step bench's first flagged codes.
Usage, from the repository root: bash tb/channel_model.sh [--out DIR]   (DIR defaults to
SIGNOFF_DIR under signoff, else build/channel_model/CORNER). Writes the corner's parameter include (python3 -m gusmir.behavioural svh),
compiles tb/channel_model_tb.sv, runs one vvp a case, then python3 -m gusmir.behavioural compare prints
the figures. Exits non-zero when a tool is missing, compilation or a run fails, or a figure is missing.

## powerup

The whole channel with its controller powering up in the dark (row powerup_err at tt and ff, row
powerup_code_50n at tt). The fixture's VDDA, DETCOM and VDIG sources are altered to rise from 0 V in
1 us, and RSTN to rise at 2 us, 1 us after them; the controller's PRE reaches the CMI (hold_pre = 0).
RST, RSTB, HI, HIB and CMP carry 20 fF each, and CMP drives the input of a buf_2 on VDIG. VTH comes
straight from its source. Case 1: 50 nA from 0.1 ms; case 2: 200 nA from 0.1 ms; case 3: 20 nA
from time 0, through the ramp; case 4 (not a row: run through scripts/run_deck.sh): 50 nA from 2 ms.
All in the low range (mode 1). A flagged code is CODEV while VALID is above 99% of vdd after the
light; flagged_err_pct is the largest difference of any flagged code from the last flagged code of
the run, in % of it, printed only if that last code comes at least two conversions after the first
flagged one (else the row fails). The runs end 800 us, 400 us, 1.6 ms and 2.7 ms after power-up:
long enough that, without the preset, the codes have settled by the end, so that the row catches
the fault: at commit 019e63b with this bench (signoff sim, 2026-12-24) the last flagged codes at tt
were 663 and 167 in cases 1 and 2, as in the step bench, against 923 and 233 flagged first. code_far is the flagged code farthest from 640 (row
powerup_code_50n, code_50n's limits). Also printed: in_below_mv, V(DETCOM) - V(IN) when the light
comes (at 2 us in case 3), and t_first_us, from the light to the first flagged code.

What benches/powerup.sp does: Prints code_settled, t_first_us, in_below_mv, code_max, code_min, code_far and flagged_err_pct.

## cmi_powerup

gusmir_cmi with its bias bank, extracted, powering up in the dark: VDDA and DETCOM from 0 V in 1 us,
PRE high from time 0 until tpre = 5.3 us (when the controller releases it in the powerup bench:
rst_n at 2 us, two clocks and 64 more), IOUT held at 0.4 V, 20 ms in steps of at most 2 us. It prints
in_below_max_mv, the largest V(DETCOM) - V(IN) from 1 us after PRE falls to 20 ms, and the same at
1, 3, 10 and 20 ms, then dark_below_mv, V(DETCOM) - V(IN) at the dark operating point (supplies
steady, PRE low); `.param pre=0` runs it without the preset. Outside CI, through
scripts/run_deck.sh --netlists signoff.

What benches/cmi_powerup.sp does: Prints in_below_max_mv, in_below_1m_mv, in_below_3m_mv, in_below_10m_mv, in_below_20m_mv and dark_below_mv.
