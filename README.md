# GUSMIR

GUSMIR is the received-power monitor channel of an optical transceiver, analog IP on SKY130
(sky130A, 1.8 V devices). It turns a monitor photodiode's current, 2 nA to 200 nA, into a 15-bit
count: a current-mirroring-integration (CMI) input copies the photocurrent onto a 2 pF integrator,
a continuous-time comparator trips at VTH = 0.8 V, and a SystemVerilog controller counts the
20 MHz clocks to the trip. The analog part draws under 4 uA.

    ideal code = 2 pF x 0.8 V x 20 MHz / I      640 at 50 nA, 160 at 200 nA, 16,000 at 2 nA

## Block diagram

    DETCOM (VDDA level, own source)
       |
     [photodiode: Iph || 5 pF || 1 GOhm]             bench model
       |
       IN --> gusmir_cmi --IOUT/VINT--> gusmir_integ --VINT--> gusmir_cmp --CMP--> gusmir_ctrl (SV)
                 ^                       2 pF MIM,      ^ RST,       ^ VTH 0.8 V      |  code[14:0]
                VPED                     nfet reset,    | RSTB       |  (bench)       |  valid, ovf
                 |                       1/2 dummy      +------------|----------------+
              gusmir_bias <--- IREF 200 nA (bench)        VBN ------+

| Cell | Kind | Ports (order) |
|---|---|---|
| gusmir_cmi | xschem | VDDA VSSA IN IOUT VPED |
| gusmir_bias | xschem | VDDA VSSA IREF VPED VBN |
| gusmir_integ | xschem | VSSA VINT RST RSTB |
| gusmir_cmp | xschem | VDDA VSSA INP INM OUT VBN |
| gusmir_channel | SPICE (spice/) | VDDA VSSA IN IREF VTH RST RSTB CMP |
| gusmir_ctrl | SystemVerilog (rtl/) | clk rst_n cmp rst_int rst_int_b code[14:0] valid ovf |

The CMI cell sets its loop gain with a pedestal: about 0.4 nA from the bias bank flows through the
feedback diode P2 but not through the input device P1, so gamma = I / (I + I_x), 0.95 to 0.96 at
10 nA. The output path (N3 into P3D, copied by P3) carries no pedestal, so the gain I_OUT/I_IN does
not follow gamma. Every cascode gate comes from the signal branch (self-cascodes).

## Results

First cut, schematics with estimated wire loads; nothing is drawn yet. Each figure comes from
`signoff sim signoff/gusmir.toml BENCH --corner C` run on 2026-12-22 (mismatch rows: 50 fixed-seed
samples, worst sample). A full `signoff run signoff/gusmir.toml` leaves the same table in
build/signoff/gusmir/spec/table.md.

| Row | Bench | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|---|
| code_50n | channel | 608 to 672 counts, tt | 658 | (740) | (580) | schematic |
| code_ratio | channel | 3.84 to 4.16 | 3.988 | 3.978 | 3.973 | schematic (extracted once drawn) |
| det_bias | detbias | at most 15 mV, worst of 50 | 11.97 | 11.12 | 12.87 | schematic |
| r_in | rin | at most 1.0 MOhm, worst of 50 | 0.281 | 0.251 | 0.325 | schematic |
| gamma | rin | 0.72 to 0.97, all 50 | 0.952 to 0.962 | 0.954 to 0.964 | 0.949 to 0.959 | schematic |
| cmp_offset | cmpoffset | at most 15 mV, worst of 50 | 5.75 | 5.95 | 5.85 | schematic (extracted once drawn) |
| i_analog | supply | at most 4 uA, tt | 2.22 | (2.17) | (2.29) | schematic |
| reset_leak (stretch) | leak | at most 20 pA at 70 C | 0.72 | 0.54 | 1.02 | schematic |
| noise (stretch) | noise | at most 1% of 2 nA | 0.086 | 0.085 | 0.087 | schematic |
| cmi_stability | cmistep | at most 25% | **58.7** | **58.2** | **58.3** | schematic, unmet |
| ctrl_bench | ctrl | 0 failures | 0 | | | RTL in Icarus |
| model_error, model_agree | model | 1.5%, 2% | not built | | | |
| ctrl_setup, ctrl_hold, ctrl_route | flow | slack >= 0, 0 DRC | not built | | | |

Figures in brackets are at corners where the row does not apply. Project rows on the budgets:
gain_dev (at most 0.5%) 0.10 / 0.09 / 0.12% and vds_min (at least 100 mV) 127 / 116 / 145 mV at
tt / ss / ff, nominal devices (detbias). What is not met or not built yet is listed, with its
reason, in signoff/pending, which CI prints.

## Use

Two commands do all set-up on a fresh machine with the chip tools and the sky130A kit under
PDK_ROOT:

    make channel CORNER=tt VDD=1.8 TEMP=27 IIN=50n   # the whole channel on transistors; prints the code
    make test                                        # the tests: the controller bench and every row

`make channel` builds the leaf netlists from the xschem schematics and the controller for ngspice's
d_cosim, runs the channel with its controller on transistors at the corner given (those are the
defaults), and prints the first valid code, ovf, when it came, and the analog supply current.

## Sign-off

The project needs `signoff`, the sign-off tool of this workplace; `make test` runs
`signoff run signoff/gusmir.toml` after printing signoff/pending. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending
list. The locked limits, signoff/gusmir.limits.toml, are an equal copy of the specification's lock.

## Documents

- doc/design_review.rst: each design-review finding, its severity, and the test or run that covers it.
- doc/failures.md: design failures met on the way, with cause and fix.
- doc/cells.md: how each xschem leaf works, its ports and the reasons behind its sizes.
- doc/benches.md: how each bench deck works and what it prints.
