# Cells

How each xschem leaf in xschem/ works. The schematics carry a title line, group labels and the
reason for each size beside the device; the operation is here. "The unit" is an nfet_01v8 W = 2,
L = 4, the bias bank's reference device.

## gusmir_cmi: CMI input cell

Ports, in order: VDDA VSSA IN IOUT VPED. Probe nodes: GP, X1 (N1's gate), Y1, Y2, Y3 (drains of N1,
N2, N3).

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

CD, eight 28 x 28 um MIM units (12.7 pF), sits across P1, from X1 to IN. It damps the loop (R12) as
a capacitor from X1 to VSSA did, and it no longer holds the loop asleep after dark (R19): with CD to
VSSA the returning light had to charge CD through P1 before N2 could pull GP down, while GP followed
IN up; across P1, the rise of IN carries X1 with it. On the extracted cell (signoff sim, 2026-12-23):
cmistep at tt overshoots 11.4% at most (limit 25%) and the detector swings 180 mV on the 2 to 200 nA
step (vin_step_mv); in the step bench at ff, dark to 200 nA, IN rises at most 333 mV above DETCOM and
the first valid code is 0.68% off.

Layout (layout/gusmir_cmi.tcl, 8884 um2, doc/img/gusmir_cmi_layout.png). Every island of a matched
set has the same gates and strips, with a dummy gate at each end on the island's diffusion, so every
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
over MB0. MB0C keeps IREF and VBN apart, IREF about 0.4 V above VBN. VBN is MB0's gate, so each unit
on VBN sinks 200 nA and the comparator's sinks are counted in units. MS1..MS10, ten units in series
on VBN, act as one device of L = 40 and make IREF / 10 = 20 nA by design. MPA and MPB copy it 1:1
into six parallel unit diodes, MD1..MD6. Their gate VPED sets the CMI's pedestal stack of ten units in
series: I_x = 20 nA / (6 x 10), about 0.33 nA by the count; bias_alone reads 0.388 to 0.424 nA on
the extracted bank at tt, ss and ff (the drain-voltage effect of the stack; `signoff run
signoff/bias.toml`, 2026-12-23, on the layout below; the crossings of doc/corners.md were run again on
it the same day).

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

## gusmir_integ: integrator with reset

Ports, in order: VSSA VINT RST RSTB.

I_OUT of gusmir_cmi charges C_INT from VSSA; gusmir_cmp trips at VINT = VTH = 0.8 V. M_RST holds VINT
at VSSA while RST is high (8 clocks, 400 ns); P3 keeps sourcing into it. M_DUM, gate on RSTB, drain
and source on VINT, takes back at release the half of M_RST's channel charge that lands on VINT.

C_INT is four square MIM units in a 2x2 array, top plate (c0) on VINT. The kit's model gives
C = 2.0 fF/um2 * (W + 0.15)(L + 0.15) a unit, with no perimeter term (the 0.15 um edge growth acts as
one): 4 * 2.0 fF * 15.81^2 = 2.000 pF at tt, 2.256 pF at ss (cap high), 1.758 pF at ff (cap low).

M_RST: VINT at the end of a 400 ns reset that starts from VDDA with 250 nA flowing in is 1.30, 1.42
and 1.29 mV at tt, ss and ff (integ_inject through scripts/run_deck.sh, 2026-12-23, with RST and RSTB
through the kit's sky130_fd_sc_hd__buf_2 cells), an R_on near
5.7 kOhm at ss against the 40 kOhm budget. Its off leakage at ff, 70 C is 1.02 pA (leak, .ci/run of
6ecc3bc). A longer M_RST would add channel capacitance on VINT and charge to cancel; so L = 1.
W = 0.84 so that the half-size dummy is 0.42, the minimum.

M_DUM has the same L and half the W of M_RST, so the same total overlap width. Turning on as M_RST
turns off, it takes back the charge that M_RST leaves on VINT: the step at release is +0.058, +0.045
and +0.072 mV at tt, ss and ff with 50 nA flowing, and at most 0.064, 0.051 and 0.080 mV with the
buffers' inputs skewed from -200 to +200 ps (integ_inject, same runs; budget +-2 mV; the buffers alone
bring RSTB's rise 56, 90 and 37 ps ahead of RST's fall, design review R24). The capacitance on VINT,
C_INT with M_RST, M_DUM and C_WIRE, reads 2.010, 2.267 and 1.769 pF there.

C_WIRE, 5 fF, is the estimated wire load of VINT to the comparator and P3C, until the cell is drawn.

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

M5's tail current, 8 x IREF = 1.6 uA (0.8 uA a side), sets the delay through the pair's gm over the
load on OUT1. M8 drives OUT high, the timed edge, into the controller's synchroniser. M10 bounds the
crowbar current while OUT2 passes mid-rail on a slow ramp (1 mV/us at 2 nA); OUT falls only at reset.
cmpoffset and cmpdelay measure the offset, delay, supply current and load on VINT.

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
