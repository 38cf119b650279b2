# Crossings

Each block's shortest bench, run once outside CI at the crossings of process, supply and temperature
that the three signed-off corners do not cover, and at typical transistors with the passives high and
low. Run on 2026-12-23 with

    signoff sim runs/crossings.toml BENCH --corner CORNER --samples 0

on the netlists that signoff/gusmir.toml names at commit e4ec931: gusmir_cmi, gusmir_bias and
gusmir_cmp extracted from their Magic layouts (drawn for stress, R18; the CMI's damping capacitor
across P1, R19), gusmir_integ from its schematic. Nominal devices, no mismatch sample.

| Block | Figure | ss 1.98 V 0 C | ff 1.62 V 70 C | tt, passives high | tt, passives low |
|---|---|---|---|---|---|
| gusmir_cmi (cmi_alone) | gamma at 10 nA | 0.957 | 0.952 | 0.955 | 0.955 |
| gusmir_cmi (cmi_alone) | r_in, MOhm | 0.239 | 0.287 | 0.261 | 0.261 |
| gusmir_cmi (cmistep) | overshoot, % | 10.5 | 12.3 | 10.5 | 12.3 |
| gusmir_cmi (cmistep) | vin_step, mV | 163 | 205 | 176 | 184 |
| gusmir_cmi (cmistep) | P1's largest voltage, V | 1.68 | 1.47 | 1.56 | 1.57 |
| gusmir_bias (bias_alone) | i_ped, nA | 0.391 | 0.421 | 0.402 | 0.402 |
| gusmir_bias (bias_alone) | i_unit, nA | 204.8 | 205.4 | 205.1 | 205.1 |
| gusmir_cmp (cmp_alone) | offset, mV | 0.65 | 0.95 | 0.65 | 0.65 |
| gusmir_cmp (cmpdelay) | delay, ns | 107 | 78 | 94 | 94 |
| gusmir_cmp (cmpdelay) | supply current, uA | 1.34 | 1.49 | 1.41 | 1.41 |
| gusmir_integ (leak) | reset leakage, pA | 0.005 | 1.02 | 0.036 | 0.036 |

Every block works at every crossing and meets its rows there (gamma 0.72 to 0.97, r_in at most
1 MOhm, cmistep at most 25%, offset at most 15 mV, leakage at most 20 pA). No block needed mending, so
no crossing was added as a row. The passives corner moves only the MIM capacitors here: the DC benches
do not see them, and cmistep with the damping capacitor low (passives low) stays at 12.3%. The
integrator's capacitor value at each passives corner is in its schematic (1.758 to 2.256 pF); the
channel's code_ratio is signed off at ss and ff, which carry the passives high and low.
