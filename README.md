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
           ^     ^                       C1 2 pF MIM,   ^ RST, RSTB  ^ VTH 0.8 V      |  code[14:0], range
           |    VPED                     nfet reset,    | HI, HIB    |  (bench)       |  valid, ovf
           |     |                       1/2 dummy;     +------------|----------------+  mode[1:0] in
           |  gusmir_bias <--- IREF     C2 18 pF MIM      VBN ------+                 |
           |                   200 nA   through the range                             |
           |                   (bench)  switch (HI), held                             |
           |                            at VSSA (HIB)                                 |
           +--------------------------------------------------------------------------+
             PRE: IN preset while the controller is in reset

| Cell | Kind | Ports (order) |
|---|---|---|
| gusmir_cmi | xschem, Magic Tcl (layout/) | VDDA VSSA IN IOUT VPED PRE |
| gusmir_bias | xschem, Magic Tcl (layout/) | VDDA VSSA IREF VPED VBN |
| gusmir_integ | xschem, Magic Tcl (layout/) | VSSA VINT RST RSTB HI HIB |
| gusmir_cmp | xschem, Magic Tcl (layout/) | VDDA VSSA INP INM OUT VBN |
| gusmir_channel | xschem (symbol and schematic), the hard macro (layout/gusmir_channel.tcl) | VDDA VSSA IN IREF VTH RST RSTB HI HIB CMP PRE |
| gusmir_ctrl | SystemVerilog (rtl/), a digital macro from its flow (flow/) | clk rst_n cmp mode[1:0] rst_int rst_int_b hi hi_b code[14:0] range valid ovf pre |

We draw the channel as one hard macro of the four leaves and the controller as a second, digital
macro placed east of it; the datasheet's Integration section gives the macros' size, pins, keep-out
and calibration, and doc/cells.md how each leaf works and why its devices are the size they are.

## Results

doc/results.md, written by `make table` from the sign-off reports of the run that its first line
names, holds every row with its limit and its figures at tt, ss and ff, for each configuration: the
four leaves alone (signoff/cmi.toml, bias.toml, cmp.toml, integ.toml), the channel on its extracted
leaves (gusmir.toml), the macro drawn whole (channel.toml) and the mismatch rows with the drawn stress
(lde.toml). What is not met or not built yet is in signoff/pending, with its reason; CI prints it.
The layouts are in doc/img (`make pngs`).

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
leaves in Magic, checks them through signoff and extracts them), `make macro` (the channel's GDS and
LEF, build/layout/gusmir_channel.gds and build/macro/gusmir_channel.lef), `make controller` (the
controller's GDS and LEF from its flow), `make pins` (doc/pins.md from both LEFs), `make table`
(doc/results.md from the last sign-off reports), `make behavioural CORNER=tt` (the behavioural channel
with the controller in Icarus), `make pngs`, and, outside CI,
`make model-params` (the model bench at each corner, copied to gusmir/params), `make linearity` (the
model at 201 currents a corner in each range, doc/linearity.csv and doc/img/linearity.png) and `make curves` (the
datasheet's curves). The controller's flow runs as `bash flow/flow.sh` (OpenROAD-flow-scripts under
FLOW_HOME).

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace; `make test` runs
`signoff run` on signoff/cmi.toml, bias.toml, cmp.toml and integ.toml (the drawn leaves), on
signoff/gusmir.toml (the channel on its extracted leaves), on signoff/channel.toml (the macro drawn
whole: DRC, LVS, LEF and its rows on the extracted macro) and on signoff/lde.toml (the mismatch rows on the schematics, which
carry the layout's drawn stress: signoff's extraction writes no sa or sb, which signoff/pending
records as a 'tool:' row) after printing signoff/pending. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. The locked limits, signoff/gusmir.limits.toml, are an equal copy of the specification's lock.

## Documents

- doc/datasheet.md: what GUSMIR is, its ports, operating conditions, integration and calibration,
  curves, and its behaviour in the dark, in overload and after light steps.
- doc/results.md: the results table (generated by `make table`).
- doc/pins.md: the pins of both macros and the nets between them (generated by `make pins`).
- doc/model_2n_ff.md: the model against the transistor channel at 2 nA, ff (design review R10).
- doc/design_review.rst: each design-review finding, its severity, and the test or run that covers it.
- doc/failures.md: design failures met on the way, with cause and fix.
- doc/cells.md: how each xschem leaf works, its ports and the reasons behind its sizes.
- doc/layout.md: how each cell and the macro are placed and wired.
- doc/controller.md: the controller's states and rules, its RTL bench and its wrapper for ngspice.
- doc/model.md: the Python model, its fit and the behavioural SystemVerilog model.
- doc/benches.md: how each bench deck works and what it prints.
- doc/corners.md: the crossings, each block's shortest bench at the corners that sign-off does not run.
