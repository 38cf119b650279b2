# Layouts

How each drawn cell is placed and wired; one Magic Tcl script a cell under layout/, run by
`make core` (the leaves) and `make macro` (the channel).

## gusmir_bias

Ports, in order: VDDA VSSA IREF VPED VBN. Units are um.
Stress: the 17 nfet units (2/4) sit two to an island, D U U D (D a dummy
in the island's diffusion; MB0 in D U D D), so every unit has one dummy pitch (4.68 um) to one
end of its island and two (9.02 um) to the other, as the comparator's VBN units do.
MPA and MPB share one island, D A B D, centred in its n-well.
A dummy's gate and outer strip are on the rail; where its inner strip is a signal net it is
an off device in the schematic (MY, MYP).
Row A (gates up to the VBN bar): the stack MS1..MS10, two to an island, left to right.
Row B (VBN gates down to the bar): MD1..MD6, MB0 under the stack's middle, MB0C.
The MD pairs are diodes on a poly bridge of their own, on the rail side.

## gusmir_channel

Placement, bottom up: the bias bank, the CMI turned a quarter left (IOUT on its top edge, IN and
VPED on its bottom), the comparator beside the CMI's IOUT, the integrator on top with C1 and its
switches at the middle of its bottom edge. VINT is one straight met2 line from the integrator's
switches down past the comparator's input to IOUT. Routes are straight: met2 vertical, met3
horizontal, met1 stubs into the leaves' pins, nothing over a leaf. Tracks under the integrator take
RST, RSTB, HI, HIB and CMP to the east edge; VTH enters on the west edge; IN and IREF leave on the
south edge. PRE leaves the CMI on its east edge (the cell's bottom edge, at y = 73.3) on a met1
stub, rises on met2 at x = 205.76, east of the CMI and the comparator, to a met3 track at y = 119.8
(RST's pitch of 1.2 um, above RST, just below the integrator's bottom edge) and reaches the east
edge there: the input pin PRE (met3, 0.3 um) beside RST, RSTB, HI, HIB and CMP, where the
controller's pins face them. It crosses no other leaf and passes nowhere near VINT. A met4 VSSA ring
with a VDDA ring inside it joins every leaf's supply; VDDA leaves through a gap in the VSSA ring on
the west edge. obsm5 over the whole macro makes the LEF block met5, so no wire above couples into
VINT, X1 or IN. lef write -hide blocks each other layer over its drawn metal only, which leaves parts
of li1 to met3 open (the datasheet's Keep-out says which, and the blockage a user adds). Writes
build/layout/gusmir_channel.gds and build/macro/gusmir_channel.lef. Units are um.

## gusmir_cmi

Ports, in order: VDDA VSSA IN IOUT VPED PRE. GP and X1 are labelled too, for the benches.
Stress: every island of a matched set has a dummy gate at each end, on its diffusion, so every
finger has a gate on both sides, and the islands of a set are alike: sa = sb from the outer
fingers through the dummies to the island's ends, sd = 0.34 between fingers (the values that the
schematic carries). A dummy joins one net to itself: an island ends on the net beside its dummy.
Dummy gates are 1 um long (2 um beside P3DC/P3C): sa = sb = 1.68 um (2.68 um for P3DC/P3C).
Matching, common centroid in each group; letters are islands unless said, lower row first:
      P1/P2: P1 | P2, then P2 | P1, the upper row the lower turned by 180 degrees; two fingers an
      island, sharing the drain; each island in its own n-well (P1 on IN, P2 on VDDA), 3.0 um from
      every channel to the well's edge.
      N1/N2/N3: A B C, then C B A, two fingers an island (A = N1, B = N2, C = N3).
      N1C/N2C/N3C lvt: A B C C B A, three fingers an island.
      P3DC/P3C lvt: A B B A, two fingers an island (A = P3DC, B = P3C).
      P3D/P3: one island a row, D (A B B A) x 5 D, then D (B A A B) x 5 D; the letters are finger
      pairs that share a drain (A = P3D, B = P3), 20 fingers of each a row.
Each dummy has gate, source and drain on one net, so it is off and LVS drops it: the rail,
IN for P1's, the cascodes' own source or drain.
CD: eight 28 x 28 MIM units across P1: one met3 plate on X1 over the devices, top plates on
met4 (IN).
Rows, bottom up: the preset's strip at the right (ntap, MPI and MPRE in their n-well, the PRE
bar and PB's li bar, MNI and MXR); ptap; N1-N3 a, X1 bar, N1-N3 b; ptap; N1C-N3C; ptap; MX1-MX10;
P1/P2 a, ntaps, P1/P2 b; n-well: ntap, P3DC/P3C, ntap, P3D/P3 a, ntap, P3D/P3 b, ntap.
Wiring: li strips, met1 tracks, met2 risers.
Preset: lone islands (sa = sb = 0.34, sd = 0) in a 6.4 um strip below the bottom ptap, on whose rail
MNI's and MXR's sources end: MXR's drain under the X1 riser and MPRE's under the IN riser, both
risers carried down on met2; MPI under MNI, their drains joined on li and by a li bar to MPRE's gate
contact (PB); one poly bar joins PRE's contact to MNI's, MPI's and MXR's gates. The n-well on VDDA
is the preset's own; its ntap reaches the ntap of row yt2 through a met2 riser at the right edge
(x = 64.6). PRE is a met1 port on the bottom edge at x = 54.8. Area 9292 um2, 65 x 142.95 (8884
before; `signoff run signoff/cmi.toml --only drc,lvs`, 2026-12-24).

## gusmir_cmp

Stress: every matched finger has a gate on both sides and the same
distances to its island's ends. Islands of four gates, D X Y D (D a dummy in the island's
diffusion), so that each active finger has one dummy pitch to one end and two to the other.
      input pair, W=2 L=1:  D A A D | D B B D | D B B D | D A A D (A = M1, B = M2): 1.68 and 3.02
      load, W=1 L=4:        D A B D | D B A D   (A = M3, B = M4): 4.68 and 9.02
      VBN units, W=2 L=4:   D U U D (M5 x4, M7 x2), D D U D (M10): 4.68 and 9.02, as in the bias bank
The pair's drains are its islands' middle strips, so its dummies touch only TAIL, not N1 or OUT1.
A dummy's gate and outer strip are on the rail (nfet VSSA, pfet VDDA); where its inner strip is
a signal net (TAIL, N1, OUT1, NS) it is an off device in the schematic (MDP, MDL, MDS).
Rows, bottom up: ptap; M5 | M5; VBN bar; M5 | M5; ptap; - | M7; VBN bar; M10, M9 | M7; ptap;
input pair, OUT and OUT2's wires over a B island; n-well: the load's two islands symmetric in
the well, M8 and M6 between them; ntap.
OUT is on metal2 at the top edge, INP on metal3 at the left.
Wiring (signoff extract): OUT1 4.1 fF, OUT2 4.8 fF, INP 5.8 fF.

## gusmir_integ

Ports, in order: VSSA VINT RST RSTB HI HIB, on the bottom edge. VC2 is labelled for probes.
Capacitors: one array of 12 x 6 MIM units of 15.66 x 15.66 (C1's and C2's unit), 1.5 apart,
on one met3 plate (VSSA). Rows bottom up, columns left to right (D dummy, 1 C1, 2 C2):
      D D D D D D D D D D D D
      D 2 2 2 2 2 2 2 2 2 2 D
      D 2 2 2 2 1 1 2 2 2 2 D
      D 2 2 2 2 1 1 2 2 2 2 D
      D 2 2 2 2 2 2 2 2 2 2 D
      D D D D D D D D D D D D
C1's four units are the centre, so C1's and C2's centroids coincide. A unit's top plate meets
met4 through one 1 x 1 contact under a 1.3 um met4 pad; met4 straps join the pads of one net.
Magic counts met4 over a MIM as met4 over met3 (0.09 fF/um2, which the top plate shields in
silicon), so the full met4 plate of gusmir_cmi's units would add 23 fF a unit to the kit's
model. C2's and the dummies' pads sit at their units' centres, C1's at the corners that meet
at the array's centre. A dummy's pad goes down to the plate through a via3 strip beyond its
outer edge. VINT leaves C1 on a met4 line down the gap between columns 5 and 6 (51 um), over a
slot in the plate; VC2 leaves C2 in the next gap to the right.
Switches below the array, where VINT leaves, one lone island each (sa = sb = 0.34 but M_HI's
VC2 side, sb = 2): M_RST and M_DUM left of the VINT line; M_HI right of it, in a p-well of its own (body tap on VC2) inside a
deep n-well whose n-well ring is tied to HI; M_HOLD right of the VC2 line.
Rows in the strip, bottom up: port stubs, gate contacts, islands, VINT and VC2 tracks (met1),
VSSA tap rail, via stacks up to the array.
