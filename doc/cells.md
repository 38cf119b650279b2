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
series: I_x = 20 nA / (6 x 10), about 0.33 nA by the count; bias_alone reads 0.39 to 0.42 nA on the
extracted bank (the drain-voltage effect of the stack; signoff sim at the corners and crossings of
doc/corners.md, 2026-12-22).

Counts of equal units, not widths, set every ratio: the kit's narrow-width effect makes width ratios
unreliable in weak inversion. Copies are separate instances, not m= multiples, so that each has its
own mismatch draw.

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
and 1.29 mV at tt, ss and ff (integ_inject through scripts/run_deck.sh, 2026-12-22), an R_on near
5.7 kOhm at ss against the 40 kOhm budget. Its off leakage at ff, 70 C is 1.02 pA (leak, .ci/run of
6ecc3bc). A longer M_RST would add channel capacitance on VINT and charge to cancel; so L = 1.
W = 0.84 so that the half-size dummy is 0.42, the minimum.

M_DUM has the same L and half the W of M_RST, so the same total overlap width. Turning on as M_RST
turns off, it takes back the charge that M_RST leaves on VINT: the step at release is +0.084, +0.068
and +0.104 mV at tt, ss and ff with 50 nA flowing (integ_inject, same runs; budget +-2 mV). The
capacitance on VINT, C_INT with M_RST, M_DUM and C_WIRE, reads 2.010, 2.267 and 1.769 pF there.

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
one unit diode, both inputs at 0.8 V, signoff sim on a probe deck, 2026-12-22.)

While INP is far below INM, M1 is off, the mirror carries nothing and TAIL collapses to VSSA; the cell
then draws only the second-stage sink (M6 on, OUT2 high, OUT low). M7 draws nothing once M6 is off.

Mismatch, as estimated for the sizes: the pair's sigma(dV_T) is about 2.2 mV (8 um2, kit A_VT
3.4 mV um); the load M3/M4 runs in moderate to strong inversion with gm_p / gm_n about 0.4, so its
dV_T adds about 1.2 mV at the input. M6 switches a little below OUT1's balance level VDDA - V_SG3, so
OUT1 swings less; M6's V_T spread reaches the input divided by the first stage's gain. Measured:
cmp_alone sigma 1.8 mV, worst 6.35 mV of 50 at ss on the extracted cell (signoff sim, 2026-12-22). M2 and M4 are separate instances of M1's and M3's size, since m=
copies would share one mismatch draw.

M5's tail current, 8 x IREF = 1.6 uA (0.8 uA a side), sets the delay through the pair's gm over the
load on OUT1. M8 drives OUT high, the timed edge, into the controller's synchroniser. M10 bounds the
crowbar current while OUT2 passes mid-rail on a slow ramp (1 mV/us at 2 nA); OUT falls only at reset.
cmpoffset and cmpdelay measure the offset, delay, supply current and load on VINT.
