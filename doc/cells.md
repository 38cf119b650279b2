# Cells

How each xschem leaf in xschem/ works, and the level above them, gusmir_channel. The schematics are
drawn with wires, signal from left to right and the rails at top and bottom, and carry a title line,
group labels and the reason for each size beside the device; the operation, and the figures behind
each size, are here. "The unit" is an nfet_01v8 W = 2, L = 4, the bias bank's reference device.

## gusmir_cmi: CMI input cell

Ports, in order: VDDA VSSA IN IOUT VPED PRE. Probe nodes: GP, X1 (N1's gate), Y1, Y2, Y3 (drains of
N1, N2, N3), PB (MPRE's gate).

The detector, anode on IN and cathode on DETCOM at the VDDA level, drives the source of P1. P1's
drain feeds the diode N1C/N1 of an nMOS mirror. Its copy N2C/N2 feeds the pMOS diode P2, whose gate
line GP drives P1 back, so IN sits at the level of P2's source (VDDA) and mismatch sets the detector
bias (CMI paper, Eq. 1). A third copy, N3C/N3, feeds the output diode P3DC/P3D, which P3C/P3 mirror
into IOUT.

The pedestal sets the loop gain (design review R2): I_x, about 0.4 nA from the bias bank through VPED
and the ten-unit stack MX1..MX10, flows through P2 but not through P1, so gamma = I / (I + I_x). The
pedestal stays out of the output path, so I_OUT / I_IN does not follow gamma (R1). Every cascode gate
comes from the signal branch (R3, R4): N1C, N2C and N3C share N1's gate X1, and P3DC and P3C share
P3D's gate GO. The plan's VCN input is therefore not used; the fifth port is VPED. P1 sits in its own
n-well tied to IN (R9).

Sizes. P1 (14/10, four fingers) has 140 um2, which keeps sigma(V_det) under 1 mV, and L = 10 for
little DIBL; it is 12% narrower than P2 (16/10, 160 um2 for matching), which centres V_det. N1 to N3
(40/7, 280 um2 for matching) have W/L = 5.7, which keeps gm/I flat, in weak inversion, up to 200 nA
(R13). The cascodes N1C to N3C (150/1, lvt) have W/L = 150 and the lower V_T, so V_GS is small and
N1 to N3 keep V_DS above 100 mV from 2 to 200 nA (R4; vds_min_mv in the table below). P3D and P3
(800/1, 40 fingers) have W/L = 800 and 800 um2, so gm/I stays flat and matched up to 200 nA (R13);
their self-cascodes P3DC and P3C (40/2, lvt) are long for low DIBL, and P3C stays saturated up to
IOUT = VDDA - 0.3 V.

CD, eight 28 x 28 um MIM units (12.7 pF), sits across P1, from X1 to IN. It damps the loop (R12) as
a capacitor from X1 to VSSA did, and it no longer holds the loop asleep after dark (R19): with CD to
VSSA the returning light had to charge CD through P1 before N2 could pull GP down, while GP followed
IN up; across P1, the rise of IN carries X1 with it. On the extracted cell (signoff sim, 2026-12-23):
cmistep at tt overshoots 11.4% at most (limit 25%) and the detector swings 180 mV on the 2 to 200 nA
step (vin_step_mv); in the step bench at ff, dark to 200 nA, IN rises at most 333 mV above DETCOM and
the first valid code is 0.68% off.

Preset (PRE, high while the controller is in reset and 3.2 us after). After power-up in the dark
the cascodes' overlap capacitance kicks X1 to about 0.45 V as VDDA ramps, the loop drains IN, and only
the detector's 1 GOhm brings IN back, over tens of ms. While PRE is high, MPRE holds IN at VDDA and MXR
holds X1 at VSSA, so the loop starts empty; MPI and MNI invert PRE on VDDA into MPRE's gate PB, so
that PB sits at VDDA when PRE is low whatever the digital supply's level. Holding IN alone is not
enough: with X1 still high the loop drains IN again after the release (IN 330 mV below DETCOM at 1 ms
at tt in a trial deck, against 11 mV with X1 held too; trial decks through scripts/run_deck.sh,
2026-12-24, not kept). The benches of the cell alone tie PRE to VSSA.

Sizes. MPRE (pfet_01v8, 2/0.5, in an n-well of its own on VDDA, never P1's, which is on IN) charges
the detector's 5 pF and CD to VDDA; off, it has only the detector bias (at most 15 mV) across it.
MXR (nfet_01v8, 0.42/4) is long and narrow, for little leakage on X1 when off; it empties X1, which
carries CD's 12.7 pF, in about 2 us, so the controller holds PRE for 64 clocks after its reset
rather than leaving the preset's length to the host's rst_n. MPI (0.42/0.5) and MNI (0.42/1) are of
minimum width. Trial decks on the extracted cell (plain decks run through `signoff sim` at each
corner, 2026-12-24, not kept), and benches/cmi_powerup.sp (scripts/run_deck.sh --netlists signoff,
2026-12-24):

| Figure | tt | ss | ff |
|---|---|---|---|
| MXR off, X1 at 0.4 V, from X1 (pA; ff at 70 C; trial deck) | 0.026 | 0.002 | 0.61 |
| MPRE off, 15 mV across (fA; ff at 70 C; trial deck) | 0.6 | 0.03 | 62 |
| X1 below 0.1 V after PRE rises (us; trial deck) | 2.0 | 2.3 | 1.9 |
| power-up in the dark, PRE until 5.3 us: largest DETCOM - IN from 6.3 us to 20 ms (mV; cmi_powerup) | 62 | 45 | 80 |
| the same without the preset (mV; cmi_powerup, pre = 0) | 1088 | 958 | 1218 |
| the dark operating point: DETCOM - IN (mV; cmi_powerup) | 73.5 | 71.6 | 80.4 |

MXR's leakage, 0.6 pA at ff, 70 C, is 0.03% of 2 nA. With the preset IN falls slowly from VDDA's
level towards the dark operating point and never goes below it in the 20 ms.
cmi_alone with PRE on VSSA reads gamma 0.951 to 0.957 over 50 samples at tt (`signoff sim
signoff/cmi.toml cmi_alone --corner tt`, 2026-12-24; 0.95748 at worst in doc/results.md before the
preset).

Layout (layout/gusmir_cmi.tcl, 9292 um2, 8884 before the preset, doc/img/gusmir_cmi_layout.png).
Every island of a matched set has the same gates and strips, with a dummy gate at each end on the island's diffusion, so every
finger has a gate on both sides and the devices of a set see the same diffusion lengths: sa = sb =
1.68 um through the 1 um dummies (2.68 um through the 2 um dummies of P3DC/P3C), sd = 0.34 um. The
schematic carries these drawn values, so that schematic runs see the kit's stress terms; Magic's
extraction writes none. Each dummy has gate, source and drain on one net (the rail, IN for P1's, a
cascode's own source or drain), so it is off and joins no two nets. P1 and P2 lie in four n-wells,
one an island, each 3.0 um from every channel to its edge: the kit has no well-proximity model, so
the distances are equal and large. Common centroid in every group, rows from the bottom: P1 P2, then
P2 P1; N1 N2 N3, then N3 N2 N1; N1C N2C N3C N3C N2C N1C; P3DC P3C P3C P3DC; the finger pairs of
P3D/P3 A B B A five times, then B A A B five times. P3DC and P3C have four fingers of 10 um, so that
each island holds two. CD's met3 plate, on X1, lies over the devices and its met4 top plates on IN
above it, so the wiring below couples to the low-impedance X1.
The preset lies in a strip below the bottom ptap, at the right, under the X1 and IN risers: MNI and MXR on the ptap above them, MPI and MPRE below in an
n-well of their own with its VDDA ntap, every device a lone island (sa = sb = 0.34 um, sd = 0, as the
schematic carries). MXR's drain strip lies under the X1 riser, MPRE's under the IN riser, both
risers carried down on met2; PB is a li bar of 5.7 um from MNI's and MPI's drains to MPRE's gate;
VDDA comes down a met2 riser at the right edge from the ntap of the output mirror, and PRE leaves on
met1 at the bottom edge (the east edge in the macro). Area from `signoff run signoff/cmi.toml --only
drc,lvs`, 2026-12-24 (DRC clean, LVS 27 devices and 6 ports).

detbias on the schematic with the drawn stress, worst of 50 samples (signoff sim detbias
--schematic, 2026-12-23):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| det_bias_mv | at most 15 | 10.27 | 9.77 | 11.02 |
| gain_dev_pct | at most 0.5 | 0.253 | 0.298 | 0.310 |
| vds_min_mv | at least 100 | 124.8 | 117.4 | 131.1 |

## gusmir_bias: bias bank

Ports, in order: VDDA VSSA IREF VPED VBN.

The bench current IREF = 200 nA enters at IREF and returns to VSSA through the stacked diodes MB0C
over MB0. MB0C (8/1) is wide and short for a low V_GS; it keeps IREF and VBN apart, IREF about 0.4 V
above VBN. VBN is MB0's gate, so each unit on VBN sinks 200 nA and the comparator's sinks are
counted in units. MS1..MS10, ten units in series on VBN, act as one device of L = 40 and make IREF /
10 = 20 nA by design. MPA and MPB copy it 1:1 into six parallel unit diodes, MD1..MD6. MPA and MPB
(4/4) are regular-V_T devices: their V_SG, near 0.8 V, stays clear of the off state at ff, 70 C.
Their gate VPED sets the CMI's pedestal stack of ten units in series: I_x = 20 nA / (6 x 10), about
0.33 nA by the count; bias_alone reads 0.388 to 0.424 nA on the extracted bank at tt, ss and ff (the
drain-voltage effect of the stack; `signoff run signoff/bias.toml`, 2026-12-23, on the layout below;
the crossings of doc/corners.md were run again on it the same day).

Counts of equal units, not widths, set every ratio: the kit's narrow-width effect makes width ratios
unreliable in weak inversion. Copies are separate instances, not m= multiples, so that each has its
own mismatch draw.

Layout and stress (design review R18). The kit's length-of-diffusion terms see sa and sb, the
distances from a gate to the ends of its diffusion island through any other gates, and sd, the
spacing between fingers; Magic's extraction writes none. So every unit sits two to an island with a
dummy gate of the unit's size at each end, D U U D (MB0: D U D D), and every unit has 4.68 um of
island to one end and 9.02 um to the other, as the comparator's VBN units have. The stack runs left to
right along row A, five islands, each joined to the next at its end; row B holds the MD pairs, each a
diode on a poly bridge of its own, MB0 under the stack's middle, and MB0C. MPA and MPB share one
island, D A B D, centred in their n-well: each is 5.28 um from its side of the well, 1.2 um from the
bottom and 1.55 um from the top. MB0C is matched to nothing and is a lone island (0.34 um each side).
A dummy's gate and outer strip are on the rail; the twelve whose inner strip is a signal net (a stack
node, PD, VBN or VPED) are off devices in the schematic, MY1..MY10 and MYP1, MYP2. The schematic
carries every device's drawn sa, sb and sd, so its runs see the stress as drawn. Area 888 um2 (581
before), from the same sign-off run.

Current: 200 nA (IREF) + 20 nA + 20 nA = 0.24 uA at every input (budget 0.60 uA).

## gusmir_integ: integrator with reset and range switch

Ports, in order: VSSA VINT RST RSTB HI HIB. Probe node: VC2, C2's top plate.

I_OUT of gusmir_cmi charges VINT from VSSA; gusmir_cmp trips at VINT = VTH = 0.8 V. M_RST holds VINT
at VSSA while RST is high; P3 keeps sourcing into it. M_DUM, gate on RSTB, drain and source on VINT,
takes back at release the half of M_RST's channel charge that lands on VINT: the step at release is
about +0.1 mV with it and -2.2 mV (tt) to -2.9 mV (ff) without it (integ_inject on the cell's
schematic as of commit ed7bdb1, before the high range). In the low range (HI low, HIB high) M_HOLD
holds C2's top plate VC2 at VSSA and C1 integrates alone; the reset lasts at least 9 clocks (450 ns,
the controller's DONE cycle and 8 more). In the high range (HI high) the range switch M_HI joins C2
to VINT, so C1 + C2 integrate; the reset lasts at least 17 clocks (850 ns), and HIB is high from its
start until 4 clocks (200 ns) before release, so that the charge M_HOLD leaves on VC2 as it opens
goes out through M_HI and M_RST (design review R28). Both new switches move only during reset, when
both their sides are clamped, so they have no dummies.

C1 is four square MIM units, each 15.66 um a side, under the kit's 30 um maximum, and C2 36 of the
same unit, so that the range ratio follows the units' match, not their tolerance. The kit's model
gives C = 2.0 fF/um2 * (W + 0.15)(L + 0.15) a unit, with no perimeter term (the 0.15 um edge growth
acts as one): C1 = 4 * 2.0 fF * 15.81^2 = 2.000 pF at tt, 2.256 pF at ss (cap high), 1.758 pF at ff
(cap low); C1 + C2 = 20.00, 22.56, 17.58 pF.

Switch sizes. M_RST 0.84/1: VINT at the end of the low range's 400 ns reset from VDDA with 250 nA
flowing is 1.25 to 1.37 mV (table below), an R_on near 5 kOhm against the 40 kOhm budget; a longer
M_RST would add channel capacitance on VINT and charge to cancel, so L = 1, and W = 0.84 so that the
half-size dummy M_DUM is 0.42, the minimum. M_HI 2.5/0.2 sits in a p-well of its own whose body tap
is on VC2, inside a deep n-well whose n-well ring is on HI, so it has no body effect: R_on meets
5 kOhm at ss with a device small enough for 3 fF of load and 4 pA of leakage on VINT (a bulk on VSSA
that meets 5 kOhm leaks 5.4 pA at ss, 70 C; the narrow bins at L = 0.15 up to 60 pA at ff, 70 C;
lead's runs of the schematic). M_HOLD 2/1 empties C2 to microvolts in the high range's 650 ns of
hold; L = 1 keeps the high range's added leakage at ff, 70 C to 3 pA (table below).

Layout (layout/gusmir_integ.tcl, 205.6 x 114.6 um, 23,556 um2, doc/img/gusmir_integ_layout.png).
One array of 12 x 6 units, 1.5 um apart on one met3 plate (VSSA): C1's four units at its centre, the
36 of C2 around them in the inner 10 x 4, and a ring of 32 dummy units (both plates on VSSA; 44% of
the array), so C1's and C2's centroids coincide and every active unit has a unit on each side. Each
unit's top plate meets met4 through one 1 x 1 um contact under a 1.3 um met4 pad: Magic counts met4
over a MIM as met4 over met3 (0.09 fF/um2, which the top plate shields in silicon), so the full met4
plates of gusmir_cmi's units would add 23 fF a unit to the kit's model, 91 fF on C1 (about 29 counts
of code_50n at tt). C2's pads sit at their units' centres, joined by met4 straps; C1's at the four
corners that meet at the array's centre, joined by 0.3 um bars. VINT leaves on a 0.3 um met4 line
down the gap between the two middle columns, past one C2 row and one dummy row (51 um), over a slot
in the plate that saves 3.4 fF; VC2 leaves in the next gap to the right. The four switches lie in a
strip below the array, where VINT leaves: M_RST and M_DUM left of the VINT line, M_HI right of it in
its wells, M_HOLD right of the VC2 line; every port is on the bottom edge. VINT's wiring in the
extracted cell (`signoff extract`): 10.7 fF to VSSA (the line 6.2 fF, C1's pads and bars 2.6 fF, the
strip 1.9 fF), 0.4 fF to HI, 0.3 fF to VC2. LVS drops the 32 dummies, which it sees shorted, so the
schematic has none.

Stress (design review R18). Every switch is a lone island, sa = sb = 0.34 um, sd = 0, but M_HI's VC2
side runs 2 um beyond its gate (sb = 2): with 0.34 on both sides, the schematic with the drawn
stress gave M_HI 5.18 kOhm at ss (integ_switch --schematic, 2026-12-23), over the 5 kOhm budget;
sb = 2 gives 4.32 kOhm. That side's junction is source to body, both on VC2, so it never leaks. The
schematic carries these values; Magic's extraction writes none, so the extracted runs see no stress.

Not modelled: M_HI's p-well to deep n-well junction (VC2 to HI) and the deep n-well to the
substrate (HI to VSSA); neither the schematic nor Magic's extraction has them. In the high range the
first is reversed by vdd - 0.8 V and leaks from HI into VC2, against the other leakage; by the
kit's parameters for that diode (js, jsw, xti, eg) it is about 0.5 pA at 70 C over the p-well's
19.8 um2 and 17.8 um (a calculation, not a run).

Figures of the cell alone (`signoff sim signoff/integ.toml BENCH --corner tt,ss,ff`, with
`--at range=0,1` for leak and integ_inject, leak also `--at temp=70`, 2026-12-23); extracted, then
in brackets the schematic with its drawn stress (`--schematic`):

| Figure | Budget | tt | ss | ff |
|---|---|---|---|---|
| ron_kohm, M_HI at 0.8 V, 1.62 V gate | at most 5 | 2.79 (3.12) | 3.78 (4.32) | 2.17 (2.39) |
| load_ff, both switches on VINT, low range | at most 8 | 2.90 (2.00) | 3.09 (2.17) | 2.70 (1.82) |
| load_twin_ff, the cell less its twin without them | - | 15.5 (1.99) | 16.0 (2.15) | 15.0 (1.80) |
| i_leak_switch_pa at 70 C, low range | at most 5 | 3.02 (1.68) | 2.23 (1.12) | 4.31 (2.59) |
| i_leak_switch_pa at 70 C, high range | at most 5 | 2.23 (0.97) | 1.78 (0.70) | 2.95 (1.39) |
| i_leak_pa at 70 C, low range | reset_leak, at most 20 | 3.60 (2.26) | 2.69 (1.58) | 5.10 (3.38) |
| i_leak_pa at 70 C, high range | - | 2.81 (1.55) | 2.24 (1.16) | 3.74 (2.18) |
| inj_mv, low range, 50 nA | +-2 | 0.080 (0.062) | 0.063 (0.049) | 0.101 (0.077) |
| inj_worst_mv, low range, skew +-200 ps | 2 | 0.088 (0.068) | 0.069 (0.055) | 0.110 (0.085) |
| vint_reset_mv, low range, 250 nA from vdd | a few mV | 1.25 (1.32) | 1.37 (1.45) | 1.24 (1.31) |
| inj_mv, high range, 500 nA | +-2 | 0.146 (0.165) | 0.151 (0.169) | 0.149 (0.167) |
| vint_reset_high_mv, at the corner | - | 0.080 (0.085) | 0.085 (0.089) | 0.081 (0.088) |
| vint_reset_high_mv, 1.62 V, 70 C | at most 0.5 | 0.109 (0.113) | 0.124 (0.126) | 0.090 (0.095) |
| vint_static_2u_mv, 1.62 V, 70 C | reported | 10.9 (11.3) | 11.2 (11.5) | 10.6 (11.0) |
| c_vint_pf, low range | - | 2.021 (2.008) | 2.279 (2.265) | 1.780 (1.766) |
| c_vint_pf, high range | - | 20.22 (20.01) | 22.79 (22.57) | 17.81 (17.60) |

The reset leaves VINT 80 to 126 uV below VSSA: the charge that M_HOLD's channel leaves on VC2 as HIB
falls, 200 ns before release, not yet gone through M_HI and M_RST. In the high range inj_mv holds
C2's lag behind VINT on the ramp (500 nA through M_HI), a fixed latency, beside M_RST's charge
(inj_dark_mv, at most 0.007 mV). vint_static_2u_mv is 2 uA through M_RST (5.6 kOhm at ss, 70 C):
VINT starts that much higher, a fixed latency of R_on C, about 110 ns (2.2 counts at 2 uA). Alone,
the cell's high-range capacitance is 10.00 times its low-range one at tt; the comparator's input and
the CMI's output on VINT make the ratio about 9.75 in the channel (R29). load_twin_ff holds all of
VINT's wiring on the extracted cell; load_ff only what VINT has towards HI and VC2. Magic's
extraction gives M_DUM's source the whole of VINT's diffusion (1.42 um2) beside each device's own,
so VINT's junction area is counted about twice, which adds to i_leak_pa.

## gusmir_cmp: two-stage continuous-time comparator

Ports, in order: VDDA VSSA INP INM OUT VBN.

OUT is high when INP > INM. There is no latch and no clock. INP is VINT, ramping from 0 V; INM is
VTH = 0.8 V. Stage 1: nMOS pair M1/M2, pMOS mirror load M3/M4, tail M5. Stage 2: common-source M6
with sink M7. The output inverter M8/M9 sits on VDDA, its pull-down starved by M10. M5, M7 and M10
mirror VBN: each finger of the unit sinks 200 nA.

Headroom of the input pair (nfet_01v8, standard V_T) at ss, 1.62 V, 0 C, common mode 0.8 V at the
decision: TAIL = 0.18 V and N1 = 0.41 V, so the pair has V_DS = 0.23 V (4 U_T = 94 mV at 0 C). At ff
(1.98 V, 70 C) the pair has V_DS = 0.63 V. (Operating point of the extracted comparator with VBN from
one unit diode, both inputs at 0.8 V, signoff sim on a probe deck, 2026-12-22, on the layout before
the stress redraw of R18; not run again on the present one.)

While INP is far below INM, M1 is off, the mirror carries nothing and TAIL collapses to VSSA; the cell
then draws only the second-stage sink (M6 on, OUT2 high, OUT low). M7 draws nothing once M6 is off.

Mismatch, as estimated for the sizes: the pair's sigma(dV_T) is about 2.2 mV (8 um2, kit A_VT
3.4 mV um); the load M3/M4 runs in moderate to strong inversion with gm_p / gm_n about 0.4, so its
dV_T adds about 1.2 mV at the input. M6 switches a little below OUT1's balance level VDDA - V_SG3, so
OUT1 swings less; M6's V_T spread reaches the input divided by the first stage's gain. Measured:
cmp_alone worst 7.75 mV of 50 at tt on the extracted cell (`signoff run signoff/cmp.toml`,
2026-12-23, on the layout below; the same run on the earlier layout read 6.05 mV). The pair's fingers
are now W = 2, and the kit's mismatch model gives W = 2 fingers about 7% more spread than W = 4
fingers of the same area. M2 and M4 are
separate instances of M1's and M3's size, since m= copies would share one mismatch draw; the m= on
M1, M2, M5 and M7 only repeats an island of the same device.

Sizes. M1 and M2 have W/L = 8, for weak inversion and high gm/I at 0.8 uA. The load M3, M4 is no
longer than L = 4, or its V_SG would eat the pair's V_DS at ss. M5's V_dsat, 0.07 V, sits under
TAIL's 0.18 V at ss (headroom above). M6 (0.42/2) is of minimum width for little load on OUT1, and L
= 2 bounds its V_T spread. M7, four units (0.8 uA), pulls OUT2 down within about 30 ns. M8 and M9
(1/1) have L = 1, a long channel.

M5's tail current, 8 x IREF = 1.6 uA (0.8 uA a side), sets the delay through the pair's gm over the
load on OUT1. M8 drives OUT high, the timed edge, into the controller's synchroniser. M10, one unit
(0.2 uA), bounds the crowbar current while OUT2 passes mid-rail on a slow ramp (1 mV/us at 2 nA);
OUT falls only at reset. cmpoffset and cmpdelay measure the offset, delay, supply current and load
on VINT.

Layout and stress (design review R18). Every matched finger has a gate on both sides and the same
distances to the ends of its island, so that the kit's length-of-diffusion terms (sa, sb, sd) move
matched devices alike. The pair is four islands of two W = 2 fingers, D A A D | D B B D | D B B D |
D A A D (A = M1, B = M2), so the A B B A common centroid is kept island by island, each finger has
1.68 um to one end of its island and 3.02 um to the other, and each island's drain is its middle
strip: the pair's dummies touch only TAIL. The load is two islands, D A B D | D B A D (A = M3, B = M4),
4.68 and 9.02 um, symmetric in its n-well: every load finger is 0.9 um from the well's bottom edge and
1.45 um from its top, and each device's two fingers mirror each other (M3 4.98 um, M4 9.32 um from the
nearer side). M5, M7 and M10 sit two to an island like the bias bank's units, D U U D (M10: D D U D),
4.68 and 9.02 um. M6, M8 and M9 are lone islands, 0.34 um each side, M8 and M6 between the load's
islands. A dummy's gate and outer strip are on the rail; those whose inner strip is TAIL, N1, OUT1 or
NS are off devices in the schematic (MDP, MDL1..MDL4, MDS1). The schematic carries every device's
drawn sa, sb and sd; that is why M1, M2 are written W = 4, nf = 2, m = 2, M3, M4 nf = 2, M5 and M7 as
two-finger islands with m = 4 and m = 2.

Offset on nominal devices (`signoff sim signoff/gusmir.toml cmpoffset --corner C --schematic
--samples 0`, 2026-12-23; the earlier island's row is design review R18's):

| Schematic | tt | ss | ff |
|---|---|---|---|
| as drawn, sa, sb and sd on every device | 0.45 | 0.75 | 0.35 mV |
| the same with sa = sb = sd = 0 | 0.65 | 1.24 | 0.55 mV |
| earlier A B B A island, drawn sa, sb on M1, M2 | 5.75 | 5.55 | 5.85 mV |
| earlier schematic, sa = sb = sd = 0 | 0.25 | 0.55 | 0.25 mV |

M1 and M2 see equal stress, and so do M3 and M4: with the drawn values on M1 to M4 alone the offset
is 0.65 mV at tt, as with none. What moves is systematic: M6, a lone island with 0.34 um to each
end, has its V_T moved by the stress, and with it the level OUT1 must reach to switch it (0.45 mV
with the drawn values on M1 to M4 and M6). The second row differs from the fourth because the
schematic now has the drawn fingers (W = 2 in the pair, W = 1 in the load). Over 50 mismatch samples
at tt the schematic's worst is 6.35 mV (same command, --samples 50); the extracted cell's
cmp_offset reads 6.35, 6.85 and 6.25 mV at tt, ss and ff
(`signoff sim signoff/gusmir.toml cmpoffset --corner C`).

Wiring on the extracted cell (`signoff extract`): OUT1 4.1 fF, OUT2 4.8 fF, INP 5.8 fF (3.8, 4.9 and
4.0 before). A first redraw with the pair as D A B D | D B A D put its dummies beside OUT1 and N1:
OUT1 then carried 19.5 fF in all against 13.5 fF, and the delay on the 0.1 V/us ramp rose 15%. With
the drains in the islands' middles OUT1 carries 14.6 fF, and the two A islands are joined on metal3,
since a poly bar under the whole row put 3 fF more on INP. cmpdelay on the extracted cells, against
the earlier layout: delay 94.3, 73.4, 110.2 ns at tt, ss, ff (93.6, 72.7, 109.5), input capacitance
28.4 fF (27.7). (Plain ngspice runs of benches/cmpdelay.sp and of a trial AC deck on the extracted
netlists, 2026-12-23, not kept.) Area 1002 um2 (619 before, `signoff run signoff/cmp.toml`).

## gusmir_channel: the level above

Ports, in order: VDDA VSSA IN IREF VTH RST RSTB HI HIB CMP PRE. Probe nodes: VINT, VBN, VPED.

xschem/gusmir_channel.sch wires the four leaves' symbols (xschem/CELL.sym, pins in each .subckt's
order): IN into gusmir_cmi, whose IOUT is VINT, the integrator's top plate and the comparator's INP;
VTH on INM; the comparator's OUT is CMP. The bias bank's VPED feeds the CMI, and its VBN, labelled
as a bias line, the comparator; RST, RSTB, HI and HIB go to the integrator; PRE, the last port, to the CMI's preset. `make netlists` writes
build/channel/gusmir_channel.spice, the channel's .subckt alone, since the leaves come from
build/xschem or from their extraction. The symbol, xschem/gusmir_channel.sym, has the supplies at
top and bottom, IN, IREF and VTH on the left, the controls, PRE and CMP on the right.
xschem/channel_bench.sch places it as xch on the nets of benches/channel_fixture.inc (VSSA on 0),
with pins for the nets that the fixture drives (PRE on a net named PRE); make keeps its instance line
(build/channel/channel_bench.inc), which the fixture includes. xschem/xschemrc is the kit's xschemrc
with xschem/ on the symbol path: `xschem --rcfile xschem/xschemrc xschem/gusmir_channel.sch`.