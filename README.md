# GUSMIR

GUSMIR is the received-power monitor channel of an optical transceiver, analog IP on SKY130
(sky130A, 1.8 V devices). It turns a monitor photodiode's current, 2 nA to 200 nA, into a 15-bit
count: a current-mirroring-integration (CMI) input copies the photocurrent onto a 2 pF integrator,
a continuous-time comparator trips at VTH = 0.8 V, and a SystemVerilog controller counts the
20 MHz clocks to the trip. The analog part draws under 4 uA at 200 nA. For brighter links a second
capacitor, nine times the first, joins the integrator in a high range, so the channel converts
20 nA to 2 uA with the same codes; in auto mode the controller picks the range itself, and GUSMIR
covers 2 nA to 2 uA, 60 dB of photocurrent.

    low range:  code = 2 pF x 0.8 V x 20 MHz / I = 3.2e-5 A / I    640 at 50 nA, 160 at 200 nA, 16,000 at 2 nA
    high range: code = 20 pF x 0.8 V x 20 MHz / I = 3.2e-4 A / I   160 at 2 uA, 1,600 at 200 nA, 16,000 at 20 nA

## Block diagram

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

| Cell | Kind | Ports (order) |
|---|---|---|
| gusmir_cmi | xschem, Magic Tcl (layout/) | VDDA VSSA IN IOUT VPED |
| gusmir_bias | xschem, Magic Tcl (layout/) | VDDA VSSA IREF VPED VBN |
| gusmir_integ | xschem, Magic Tcl (layout/) | VSSA VINT RST RSTB HI HIB |
| gusmir_cmp | xschem, Magic Tcl (layout/) | VDDA VSSA INP INM OUT VBN |
| gusmir_channel | SPICE (spice/) | VDDA VSSA IN IREF VTH RST RSTB HI HIB CMP |
| gusmir_ctrl | SystemVerilog (rtl/) | clk rst_n cmp mode[1:0] rst_int rst_int_b hi hi_b code[14:0] range valid ovf |

The CMI cell sets its loop gain with a pedestal: about 0.4 nA from the bias bank flows through the
feedback diode P2 but not through the input device P1, so gamma = I / (I + I_x), 0.95 to 0.96 at
10 nA. The output path (N3 into P3D, copied by P3) carries no pedestal, so the gain I_OUT/I_IN does
not follow gamma. Every cascode gate comes from the signal branch (self-cascodes). A 12.7 pF MIM
capacitor across P1 (X1 to IN), drawn over the devices, damps the loop against the 5 pF detector and
carries X1 up with IN when light returns after dark (design review R19). Every matched set is drawn
with a dummy gate at both ends of each island, and the schematics carry the drawn sa, sb and sd, so
schematic runs see the layout's stress (R18; signoff/lde.toml).

The integrator holds C1 (four MIM units) at the centre of one common-centroid array with C2's 36
units and a ring of dummies, so the ranges' ratio follows the units' match. The range switch sits in
its own p-well with its body on its source, which removes the body effect that would otherwise
demand a device too large for VINT's load and leakage budgets. The controller's mode pins choose
auto (up below a low-range code of 125, down above a high-range code of 1,600), either range, or a
calibrate mode that converts the same light in both ranges back to back, from which the host learns
the ranges' ratio on its own die (about 9.75 by the GUSMIR architecture's estimate, not 10,
because about 60 fF on VINT does not scale with C2). The reset lasts 850 ns in the high range, long enough to empty 20 pF.

## Results

The results table, each row with its limit, its figures at tt, ss and ff and its source (extracted
leaves, model or the schematics with their drawn stress), is in the datasheet
(doc/datasheet.md, Results), taken from the sign-off report of the last `.ci/run` that the datasheet
names (build/signoff/gusmir/spec/table.md and build/signoff/lde/spec/table.md). Every specification
row is met at every corner, with all four leaves extracted; the project row gain_dev misses at ss in
one mismatch sample of 150 and stands on signoff/pending.

The drawn leaves, each signed off alone (SIGNOFF PASS in the same run):

| Leaf | Configuration | Row on the block alone | Area | Layout |
|---|---|---|---|---|
| gusmir_cmi | signoff/cmi.toml | gamma at 10 nA, 0.72 to 0.97, 50 samples a corner (cmi_alone) | 8884 um2 | doc/img/gusmir_cmi_layout.png |
| gusmir_bias | signoff/bias.toml | pedestal current 0.31 to 0.75 nA (bias_alone) | 888 um2 | doc/img/gusmir_bias_layout.png |
| gusmir_cmp | signoff/cmp.toml | offset at most 15 mV, 50 samples a corner (cmp_alone) | 1002 um2 | doc/img/gusmir_cmp_layout.png |
| gusmir_integ | signoff/integ.toml | range switch on-resistance at most 5 kOhm (integ_switch) | 23556 um2 | doc/img/gusmir_integ_layout.png |

The layout PNGs are made by `make pngs`. The crossings of supply and temperature, and the passives
corners, are in doc/corners.md. What is not met or not built yet is listed, with its reason, in
signoff/pending, which CI prints.

## Use

Two commands do all set-up on a fresh machine with the chip tools and the sky130A kit under
PDK_ROOT:

    make channel CORNER=tt VDD=1.8 TEMP=27 IIN=50n MODE=auto   # the whole channel on transistors; prints the code and its range
    make test                                                  # the tests: the drawn leaves and every row

`make channel` checks its inputs first: a bad one (IIN=abc, IIN=-5n, CORNER=xx, VDD=5) is refused
with one line before anything is built, and a supply above 2 V (the top of the supply range plus
20 mV) is refused as beyond the 1.8 V devices; a supply, temperature or current outside the
specification's ranges gets a warning. MODE is auto (the default), low or high, as the controller's
mode pins; `make channel IIN=1u MODE=auto` prints a high-range code. It then builds the leaf
netlists from the xschem schematics, the controller for ngspice's d_cosim (Verilator through
ngspice's vlnggen) and the four leaves extracted from their Magic layouts, and runs the channel with
its controller on the netlists that sign-off signs off (NETLIST=schematic takes every leaf's
schematic) at the corner given (those are the defaults). It prints each leaf's netlist, the first
valid code, ovf, the code's range, when it came, and the analog supply current. In the dark (IIN=0) or below about 1 nA it prints
code 32767 and ovf 1 at the first overflow, after about 1 min. Each set of inputs keeps its run
folder under build/run/channel; a failed run exits non-zero with its cause on one line.
`make test` installs numpy and pytest with pip where they are missing, runs the model's tests, then
signoff. After it, the model answers at once:

    python3 -m gusmir.model sweep --from 2n --to 200n --corner ff
    python3 -m gusmir.model sweep --range high --corner ff

prints, for each current, the model's code, its error in % of reading against the corner's own gain
and latency fit over the range's span (2 to 200 nA low, 20 nA to 2 uA high: the model_error and
model_error_high rows', whatever currents are asked for), and the estimated noise (from .noise),
from the committed parameters gusmir/params/CORNER.json. Further
targets: `make mismatch` (comparator offset, detector bias and mirror gain over 50 fixed-seed samples at
tt, ss and ff, the worst of each with its corner and sample), `make core drc lvs pex` (draws the four
leaves in Magic, checks them through signoff and extracts them), `make pngs`, and, outside CI,
`make model-params` (the model bench at each corner, copied to gusmir/params), `make linearity` (the
model at 201 currents a corner in each range, doc/linearity.csv and doc/img/linearity.png) and `make curves` (the
datasheet's curves). The controller's flow runs as `bash flow/flow.sh` (OpenROAD-flow-scripts under
FLOW_HOME).

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace; `make test` runs
`signoff run` on signoff/cmi.toml, bias.toml, cmp.toml and integ.toml (the drawn leaves), on
signoff/gusmir.toml (the channel) and on signoff/lde.toml (the mismatch rows on the schematics, which
carry the layout's drawn stress: signoff's extraction writes no sa or sb, which signoff/pending
records as a 'tool:' row) after printing signoff/pending. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. The locked limits, signoff/gusmir.limits.toml, are an equal copy of the specification's lock.

## Documents

- doc/datasheet.md: what GUSMIR is, its ports, operating conditions, results with their sources, curves,
  and its behaviour in the dark, in overload and after light steps.
- doc/model_2n_ff.md: the model against the transistor channel at 2 nA, ff (design review R10).
- doc/design_review.rst: each design-review finding, its severity, and the test or run that covers it.
- doc/failures.md: design failures met on the way, with cause and fix.
- doc/cells.md: how each xschem leaf works, its ports and the reasons behind its sizes.
- doc/benches.md: how each bench deck works and what it prints.
- doc/corners.md: the crossings, each block's shortest bench at the corners that sign-off does not run.
