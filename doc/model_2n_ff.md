# Model against the transistor channel at 2 nA, ff

One recorded run, 2026-12-22, at ff (1.98 V, 70 C, res and cap low), where the shunt and leakage
terms of the model are largest (design review R10).

## What was run

- The model's parameters at ff: `make model-params`, its ff step
  `signoff sim signoff/gusmir.toml model --corner ff --out build/model-params-ff`, copied to
  gusmir/params/ff.json (run of 2026-12-22T21:58:17, on commit 37b465e with this work uncommitted).
- The channel on transistors with its controller (d_cosim), one conversion from the operating point
  at 2 nA, through the same kit header and cells as that bench run (the files are identical):
  `python3 -m gusmir.fit channel --header build/model-2n-ff/header.spice --netlist
  build/model-2n-ff/cells.spice --vdd 1.98 --iin 2n --conversions 1 --out build/model-2n-ff/run`.
  Started 2026-12-22T21:23:40; 921.6 us simulated in 24 min 53 s (the deck then allowed 1.15 times
  the ideal time; it now allows 1.3).
- The model's code: `python3 -m gusmir.model sweep --from 2n --to 200n --corner ff`, first row.

Both sides run with gmin = 1e-15 S. At ngspice's default of 1e-12 S the CMI's gain at 2 nA reads
1.0083 in place of 1.0027 (ff), 0.56% high, from gmin across the junctions.

## Result

| | Code at 2 nA, ff | Against the channel |
|---|---|---|
| Transistor channel | 14437 | |
| Model as fitted | 14417 | -0.14% |
| Model without the shunt term | 14482 | +0.31% |
| Model with the shunt's sign reversed (the error of R10) | 14547 | +0.76% |
| Model without leakage | 14410 | -0.19% |
| Model without comparator delay | 14411 | -0.18% |

The model's terms at 2 nA, ff: G = 1.00271; V_det = +8.92 mV, so the shunt adds 8.92 pA (+0.45%);
I_leak = 1.02 pA (-0.05%); C on VINT 1.8148 pF; V_os = -0.55 mV; Q_inj = -0.08 fC;
t_d = 320 ns (6.4 counts). Estimated input-referred noise over the 721 us conversion: 0.079% of
2 nA (the noise bench at ff, over 800 us: 0.075%).

The shunt term with its sign as R10 gives it brings the model within 0.14% of the channel; the
reversed sign would be 0.76% off. The remaining 20 counts (2.8 pA at 2 nA) were not traced: G moves
only +-0.017% over the ramp of IOUT (0 to 0.8 V, one trial at ff), and the channel ran once.

The parameters were made again at 22:12 the same day, once the channel benches took the digital
clock and Verilator (doc/failures.md); the committed gusmir/params/ff.json gives the same model code
at 2 nA, ff: 14417 (`python3 -m gusmir.model sweep --from 2n --to 200n --corner ff --points 3`).
The transistor run above used the earlier analog clock and Icarus.
