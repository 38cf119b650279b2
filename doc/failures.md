# Design failures

One note for each failure met while building GUSMIR: what failed, why, and what fixed it.

## The channel's code ratio read 3.64 at tt (channel bench)

The first channel bench stepped the photocurrent from 50 to 200 nA at the first valid code and read
the next valid code: 181 counts, ratio 3.64, a miss of the code_ratio row. Cause: that conversion
starts while the CMI loop is still slewing and ringing from the light step (design review R12, R15);
its first 3 us integrate about 130 nA. Started at 200 nA from the operating point, the same channel
reads 165 in every conversion. Fix: the bench reads the fourth code after the step (181, 161, 166,
165, 165 at tt) and prints the first as code_200n_first, so the step's error stays visible. Ratio now
3.988 at tt (signoff sim channel, 2026-12-22). The step error itself belongs to the step bench.
The slope, the codes from the operating point and the codes after the step come from trial decks,
the channel fixture printing every valid code, run once each through scripts/run_deck.sh at tt on
2026-12-22 and not kept.

## Two controllers cannot share one ngspice run

A channel bench with two channels and two d_cosim controllers (50 nA and 200 nA side by side) stops
with "This VVP simulation has already run and can not be reused" (a trial deck through
scripts/run_deck.sh at tt, 2026-12-22, not kept): Icarus's libvvp runs one simulation a process. Fix: one controller a run; the channel bench steps its light instead.

## `make channel VDD=1.62` ran at 1.8 V (design review R17)

The runner wrote the corner's `.param vdd` before the deck, and the decks set their own
`.param vdd=1.8`, which won. Fix: the decks set no supply, and scripts/run_deck.sh repeats the corner's
temperature and supply after the deck, where the last value wins.

## The supply bench could not bound its average by measured times

`.meas tran i_avg AVG i(Vdd) FROM=t_a` stops ngspice with "Undefined parameter [t_a]": a .meas line
cannot take another measure's result as a bound. Fix: the measures run in the deck's .control block,
where `$&t_a` passes the value.

## cmi_stability was missed: the CMI loop rang (design review R12)

cmistep at tt (signoff sim cmistep, 2026-12-22, on the landed cell): I_OUT overshot 32.1% at 2 nA,
58.7% at 20 nA and 51.1% at 200 nA after a +10% or -10% light step, against 25% (ss 58.2%, ff 58.3%).
Cause: the 5 pF detector and the cell's inner nodes give complex closed-loop poles, and 1 - gamma near
0.04 adds little damping. The damping term of the loop's characteristic polynomial is
tau_d (1 - gamma) + tau_X1 + tau_GP against tau_d (tau_X1 + tau_GP) for its square (tau = C / gm at
each node, all proportional to 1 / I in weak inversion), so capacitance at X1 damps at every current.
Fix: a 6 x 28 x 28 um MIM capacitor (9.5 pF) from X1 to VSSA, drawn over the devices, with the larger
mirror gates of R13 (another 7 pF on X1). Trial capacitor sizes, on trial netlists through signoff sim
cmistep at tt and ff (build/try, not kept): 2 units 25.5 / 27.0%, 3 units 20.4 / 21.6%, 4 units
16.0 / 17.3%, 6 units 10.0 / 11.5%. Now 7.1, 6.1 and 8.2% at tt, ss and ff on the extracted cell (signoff sim cmistep,
2026-12-22).

## The detector swings further on a 2 to 200 nA step since the damping (design review R15)

cmistep's vin_step_mv, the largest |V(DETCOM) - V(IN)| over a 2 to 200 nA step and back: 274 mV on
the landed cell, 392 to 418 mV with the damping capacitor of 2 to 4 units and 401 mV with 6 (tt, trial
netlists, signoff sim cmistep, 2026-12-22); 413, 431 and 450 mV at ss, tt and ff on the extracted cell
once P1/P2 and the mirrors were doubled for R13 and R14 (more gate on GP and X1). Cause: after the step P1 carries the whole step until X1,
now about 16 pF, has charged and N2 pulls GP down; IN rises until P1 alone conducts 200 nA from a GP
still at the 2 nA level. The capacitor's size moves it little; the gate area on X1 sets it. Not fixed:
a clamp or a faster path to GP is open work, and the first valid code after a step is the next issue's
step bench. The figure is recorded in doc/corners.md and the review table.

## gain_dev over mismatch: missed after four attempts, then met once the bench's gmin was fixed (design review R13)

gain_dev, the largest deviation of I_OUT / I_IN from 2 to 200 nA from its 50 nA value, over 50
mismatch samples, against 0.5%. On the landed cell it reached 3.56% (ss). Cause: the mirror units leave
weak inversion towards 200 nA, so gm / I falls with current and each unit's threshold mismatch turns
into a current-dependent gain. The pMOS output pair is the worst: pfet_01v8 at W / L = 25 loses a third
of its gm / I from 2 to 200 nA (27.4 against 18.0 per volt at tt, from a trial deck of diode-connected
devices). Every attempt ran detbias over 50 samples through signoff sim on trial netlists
(build/try, not kept), 2026-12-22:
1. N1 to N3 16/2.5 with lvt self-cascodes 60/0.5, P3D/P3 32/1.25 with lvt cascodes: 2.41% (ss);
   P3 100/1: 1.17%; P3 200/1: 0.86%.
2. P3D/P3 400/1, lvt cascodes 40/2, N1 to N3 20/7 with lvt self-cascodes 150/1: 0.43, 0.50 and
   0.41% at tt, ss and ff on the schematics, but 0.66% (tt, sample 35) on the extracted cell in the
   .ci/run of commit ed7bdb1. Short lvt cascodes (L = 0.15, 0.5) or wide cascode junctions added a
   systematic 0.3 to 1% at ff, 70 C.
3. N1 to N3 28/10: 0.46 to 0.54%; the sample-to-sample spread (sigma 0.11%) decided.
4. Both pairs doubled in area at the same inversion level: P3D/P3 800/1 (40 fingers), N1 to N3 40/7
   (4 fingers), with P1/P2 doubled for R14: 0.34, 0.36 and 0.43% at tt, ss and ff (sigma 0.066,
   0.074, 0.046%; schematics), but 0.68, 0.62 and 0.66% on the extracted cell (signoff sim detbias,
   2026-12-22), with a floor of 0.35 to 0.47% that no sample avoids.
Cause of that floor, found by swapping device groups between the extracted and the schematic netlist
(build/try, nominal devices, tt, 2 nA): the lvt self-cascode tops as drawn, six fingers of 25/1 each,
give N1's leg 0.3% less current at 2 nA than at 50 nA relative to the copies. In the diode leg the top's
own V_DS is V(X1) - V(Y1), only about 147 mV (5.7 U_T) at 2 nA, because the weakly inverted bottom
holds X1 at 0.27 V and the self-cascode ratio that keeps vds_min above 100 mV takes 0.13 V of it. Longer
tops make it worse (0.46% at L = 2, 1.0% at L = 4, tt). The schematic's single nf = 6 instance does not
show it. Open: the tops need their own gate bias above X1 (a level shift from the signal branch), or
the bottoms a higher V_GS, which costs the flatness that R13 asks for.
5. The bench, not the cell: ngspice's default gmin of 1e-12 S across each junction leaks about 11 pA at
   2 nA, 0.55% of the current, which no real device draws (the model's block runs found it: the gain at
   2 nA, ff, is 1.0083 at the default gmin and 1.0027 at 1e-15 S). The leak bench already ran at 1e-15 S
   for the same reason. With `.options gmin=1e-15` in detbias, gain_dev reads 0.31, 0.37 and 0.15% (tt,
   ss, ff, worst of 50, sample 47 each; det_bias 9.93, 9.42, 10.72 mV; signoff sim detbias --samples 50 on
   the extracted cell, 2026-12-22). The row is met; the 0.3% from the drawn lvt tops (above) remains in it.
6. Missed again at ss once the row drew its samples at every corner (design review R22) on the leaves
   drawn for stress (R18): 0.39, 0.52 and 0.37% at tt, ss and ff, one sample of 150 over the limit
   (ss sample 21: the gain falls steadily from 1.0469 at 2 nA to 1.0372 at 200 nA, a large mismatch draw
   turned current-dependent as above), in the .ci/run of commit e4ec931; the schematics with their drawn
   stress read 0.35, 0.43 and 0.37% (gain_dev_lde). Open on signoff/pending; the level-shifted cascode
   bias is still the untried fix.

## The planted circuit fault stopped failing cmistep

The first planted circuit fault drew the damping capacitor as one MIM unit instead of six. Once the
mirrors were doubled for R13, their gates put about 10 pF on X1 by themselves, and one unit left
cmistep at 22.9 to 23.5% (under 25%), so signoff's faults check failed in the .ci/run of commit
57058b2. Fix: the fault now leaves CD out altogether (schematic and layout alike): cmistep reads 28.1
to 29.1% on the extracted cell (signoff run --only faults, 2026-12-22). The fault aims at a slip a
designer could make, not at a weaker design.

## P1 and P2 split into two narrow fingers moved the detector bias (design review R14)

Drawing P1 3.5/10 and P2 4/10 as two fingers each, for a common centroid, raised det_bias to 14.3 mV
(ff, worst of 50) and its sigma from 1.16 to 1.49 mV (signoff sim detbias on the schematic,
2026-12-22). Cause, not isolated by a run: fingers of 1.75 and 2 um sit in another model bin,
with more of the narrow-width effect on V_T. Fix: both devices doubled, P1 7/10 and then 14/10 in fingers of 3.5 um, P2 in fingers of
4 um, so each finger keeps the width that was centred.

## First layouts broke the latch-up rules

The first bias-bank layout had a p-diffusion more than 15 um from an n-tap (Magic LU.3), and the
first CMI layout shared one gate bar between two 20 to 25 um tall device rows, which left diffusion
too far from any tap (LU.2, LU.3). Found by signoff's DRC on each leaf. Fix: a second n-tap at the
far end of the bias bank's well, and a tap row between every pair of device rows in the CMI cell.

## make drc and make lvs could not fail

The first recipes piped signoff into tail, which hid its exit status, and looked for a FAIL verdict
that an --only run reports as PARTIAL; on a fresh clone they also wrote into a build/signoff folder
that did not exist. Found by planting the bias-bank layout fault in a scratch clone. Fix: each run's
log goes to build/signoff (made first), and the recipe reads the check's own status from signoff's
report.json; with the fault planted, make lvs now stops with "lvs ... not passed" (exit 2).

## Icarus reported time reversal with the digital clock

The channel benches took 28 time points a clock cycle: the analog PULSE clock set four breakpoints a
cycle. A step bench of 200 nA to 2 nA needs about 4 ms of channel, 46 min at that rate. With the clock
made digital (d_osc) the channel bench took 59 s instead of 192 s, but Icarus's shim printed
"Error: time reversal (0.0001152->0.000115198704)" 17 times, each at a clock edge at the end of a
200 nA conversion, and signoff voids a run on an error line (signoff sim channel at tt, 2026-12-22).
Cause: ngspice rejected a time step after the co-simulator had run to its end, and stepped back about
1 ns; the shim reports a step back longer than one tick of Verilog time (1 ns with `timescale 1ns).
Neither method=gear nor a larger d_cosim delay removed it (scratch runs of the same deck, not kept).
Fix: the channel benches run the RTL through Verilator (make rtl), whose shim evaluates the
synchronous RTL on its inputs with no time of its own. Check: every code of the channel bench at tt,
read at each fall of VALID, with the analog clock and Icarus against the digital clock and Verilator:
658, 273, 162, 166, 165, 165, 165, 165 against 658, 274, 163, 166, 165, 165, 165, 165 (two transient codes
after the light step differ by one count, the clock phase differs by 75 ns); no error line. The RTL
bench, with its test of unknown values, stays in Icarus.

## The channel bench ran out of time at ss once the valid rule changed

In the .ci/run of commit 65d5400, code_ratio gave no value at ss: the fifth fall of VALID, code_200n,
never came in the 170 us the deck simulated. Cause: the R15 rule leaves the codes after the light step
unflagged until two agree, so the valid codes at 200 nA start later, and at ss a conversion is 15%
longer than at tt. Fix: the deck runs 210 us; a missing code still leaves no value and fails the row.

## The controller's outputs were unknown until the first clock edge

The new reset test of the ctrl bench (every output checked with $isunknown from 1 ps) failed on the
landed RTL: code, valid and ovf were X for the first 25 ns. Cause: rst_n starts low, so the flops
see no reset edge before the first clock edge, and their reset is the synchronised one. Fix: code,
valid and ovf are forced to 0 while rst_n is low, as rst_int already was forced high. The bench then
reads 0 failures (tb/ctrl.sh, 2026-12-22).

## The step bench's first windows held no settled code

The first step runs at tt (signoff sim, 2026-12-22) printed no first_valid_err_pct for dark to
50 nA (300 us simulated) and for 200 nA to 2 nA (4.2 ms): the first valid code came 230 us and 2.84 ms
after the step, and no valid code followed two conversions later. Cause: after a step the valid rule
waits until two codes agree, and at 2 nA the loop settles over about three conversions. Fix: the
deck runs 450 us, 140 us and 6 ms for the three cases; a missing settled code still leaves no value
and fails the row.

## Light returning after dark held the CMI loop asleep (design review R19)

With the damping capacitor CD (9.5 pF) from X1 to VSSA, a step from dark to 200 nA left P1 nearly off
for 35 us: in the dark X1 rests at 0.15 V (tt) or 0.05 V (ff), and GP, coupled to IN through P1's gate
capacitance to its own well, rose with IN, so P1's gate-source voltage grew by only half of IN's rise.
The photocurrent charged the detector's 5 pF instead, IN rose 729 mV above DETCOM at tt and 750 mV at
ff, and P1 saw 2.26 V (tt) and 2.55 V (ff) from source to drain, above the 1.98 V top of the supply.
Attempts, each a trial netlist of the schematic CMI (build/try, not kept) with a deck of the CMI and
bias bank alone, dark then 200 nA at 5 us, and cmistep, through signoff sim on 2026-12-23:

| Attempt | IN above DETCOM, tt / ff | P1 source to drain, ff | cmistep overshoot, tt | Result |
|---|---|---|---|---|
| CD on X1 to VSSA (as built) | 729 / 750 mV | 2.55 V | 7.6% | fails the 1.98 V row |
| CD on GP to VDDA | 344 / 360 mV | 2.17 V | 19.3% | fails the 1.98 V row |
| CD across P1 (X1 to IN), 6 units | 291 / 339 mV | 1.97 V | 13.7% (ss 12.7, ff 15.0) | no margin |
| as above, and 1.5 pF from GP to VDDA | - / 336 mV | 1.96 V | 14.1% | no gain |
| CD across P1, 8 units (12.7 pF) | - / 314 mV | 1.94 V | 11.8% (ss 10.9, ff 13.0) | chosen |

On the extracted cell the same step gives 338 mV and 1.968 V at ff (.ci/run of commit e4ec931): the
row holds with 12 mV of margin. Fix: CD across P1, 8 units. Then the rise of IN carries X1 with it through CD, the loop wakes in 24 us
(tt, to 98% of 200 nA; 44 us before), and P1 stays under 1.98 V at every corner. DC figures
(det_bias, gamma, r_in, gain_dev) do not change: CD carries no current in the steady state. With the
detector's own junction (1 nA, ideality 1.5) the same step lifts IN 187 mV at tt and the output reaches
98% in 24 us (105 us with CD to VSSA). IN still rises 0.3 V above DETCOM with an ideal current source,
against the aim of 150 mV; a real detector's junction takes the excess (vin_max_mv in cases 4 and 5 of
the step bench).
## The first stress-matched comparator was 15% slower (design review R18)

Redrawn with the input pair as D A B D | D B A D (one W = 4 finger of each device an island), the
comparator's delay on the 0.1 V/us ramp rose from 93.6 to 107.8 ns at tt (72.7 to 83.2 at ss, 109.5
to 126.2 at ff), and the model bench's delay at 200 nA from 101.5 to 116.0 ns. Cause: every drain
strip of the pair then sat beside a dummy gate, so OUT1 carried two drain strips a side and the
overlap of two dummies, 19.5 fF in all against 13.5 fF. Fix: the pair as four islands of two W = 2
fingers, D A A D | D B B D | D B B D | D A A D, drains in the islands' middles, the dummies beside
TAIL: OUT1 14.6 fF, delay 94.3 ns at tt, 102.2 ns at 200 nA in the model bench. A poly bar joining
the two A islands under the whole row then put 7.2 fF of wiring on INP (4.0 before); they are joined
on metal3 instead (5.8 fF; the comparator's input capacitance 28.4 fF against 27.7). (Plain ngspice
runs of benches/cmpdelay.sp and a trial AC deck on the extracted cells, not kept, and `signoff sim
signoff/gusmir.toml model --corner tt`, 2026-12-23.)

## The first valid code after dark read 2.7% high once CD sat across P1 (design review R19)

The .ci/run of commit 884c1fa (clean clone, 2026-12-23) missed first_valid_err at tt, dark to 50 nA
(2.73%: 677 flagged, 659 settled) and at ss, dark to 200 nA (2.15%: 190 against 186). Codes of every
conversion (a trial deck of the step bench, build/try, not kept): 1692, 679, 677, 659, 659 at tt and
553, 188, 190, 186, 186 at ss. The wake-up from dark overshoots (125 nA at 50 nA, tt) and then
undershoots by 7% while IN recovers from 21 mV below DETCOM; with CD across P1, IN carries 12.7 pF
more than the detector's 5 pF, so that recovery draws about 0.3 pC from the output over the second and
third conversions, and the two agree within the valid rule's tolerance. The wake-up lasts the same
number of conversions at every current, since both scale as 1/I. Two attempts on the extracted cell
(trial netlists with some of CD's units moved back to VSSA, signoff sim step, 2026-12-23): two units
to VSSA met the row (0.15% at tt, case 1) but put 2.06 V across P1 at ff; four units, 2.19 V. Fix: the
controller leaves three conversions unflagged after rst_n or an overflow, not two (R11); the RTL bench
gained the transistor run's sequence as a step case, which fails with two. Step bench after the fix
(signoff sim, 2026-12-23): 0% at tt case 1 and ss case 2; the first valid code comes one conversion
later (217 us after the step at 50 nA, tt).

## The step bench's 200 nA to 2 nA case had no settled code in 6 ms (design review R19)

In the .ci/run of commit 884c1fa case 3 printed no first_valid_err_pct at tt, ss and ff: with CD across
P1 the first valid code after the step to 2 nA came 4.4 to 4.7 ms after it (3.0 ms before), and the run
ended before a code two conversions later. Fix: case 3 runs 8 ms; in the .ci/run of e4ec931 it gives
0.006, 0.011 and 0.007%, with the first valid code 4.66, 4.71 and 4.42 ms after the step.

## The supply-step row read a disturbance as a code change

The first supplystep bench summed the third and fourth codes. In the .ci/run of commit 884c1fa it gave
8 counts at ff with DETCOM following VDDA, against the row's 4. A step of IN couples X1 through CD, and
the loop takes about two conversions to return, so single codes move by up to 13 counts (2%) and the
charge comes back in the fifth and sixth conversions. Fix: the bench sums the third to sixth codes
(1 count at tt, 2 at ff; signoff sim, 2026-12-23) and prints the largest single-code change
(dcode_detcom_peak) beside it.

## make channel printed failed runs as results (design review R20)

The recipe piped the runner into grep without pipefail, so `make channel IIN=0`, `IIN=-5n`, `TEMP=200`
and `IIN=0.5n` exited 0 with blank values; a dark run waited for a valid pulse that an overflow never
gives, for 17 minutes; `VDD=5` printed a code. Fix: gusmir/channel.py checks the inputs before any
build, warns outside the specification's ranges and refuses a supply above 2.0 V; the deck ends at the
first valid code or overflow (dark: code 32767, ovf 1, in 62 s); a failed run or a missing figure exits
non-zero with its cause on one line; the default netlists are the signed-off ones. tests/test_channel_cmd.py
runs the bad inputs in CI.

## The first range switch leaked 10 pA through the kit's narrow bin

The first schematic's range switch, M_HI 3/0.15 with its body on its source, was sized from a run at
W = 10 um, where a body-tied device would have had 1.5 pA. The low range's leak bench at tt, 70 C then
read 10.5 pA on VINT against 1.0 pA before (signoff sim leak, 2026-12-23): the kit's models bin the
narrow L = 0.15 devices apart, and below 7 um they leak 10 to 20 times more a micron, 31 pA at ff, 70 C
for W = 3. Fix: M_HI 2.5/0.2, out of that bin, with 3.8 kOhm at 0.8 V, ss, 0 C and 3.3 pA at ff, 70 C
(device sweep in ngspice, one transistor, 2026-12-23); the leak bench then read 2.8 pA in all at tt,
70 C. A bulk-on-VSSA switch cannot meet both budgets: at 5 kOhm it leaks 5.4 pA at ss, 70 C.

## The drawn range switch missed its R_on with the drawn stress (design review R18, R30)

The first layout of gusmir_integ drew M_HI, 2.5/0.2, as a lone island with 0.34 um of diffusion on
each side of its gate. With those sa = sb = 0.34 on the schematic, integ_switch gave 5.18 kOhm at ss
(`signoff sim signoff/integ.toml integ_switch --corner ss --schematic`, 2026-12-23) against the
5 kOhm budget; the extracted cell, which carries no stress, read 3.78 kOhm and passed its row.
Cause: the kit's length-of-diffusion terms at L = 0.2 with the shortest diffusion. Fix: M_HI's VC2
side runs 2 um beyond its gate (sb = 2; 0.7 um gives 4.66 and 1 um 4.51 kOhm): 4.32 kOhm at ss on
the schematic. That junction is source to body, both on VC2, so the longer side adds no leakage,
and its capacitance adds to C2 alone.

## Full met4 plates put 91 fF more on C1 in the extraction

The first array drew each MIM unit as gusmir_cmi does, one contact over the whole top plate under a
met4 plate, and the extracted cell held 106 fF from VINT to VSSA beside C1's 2 pF (900 fF on VC2).
Cause: Magic counts met4 over a MIM as met4 over the met3 plate, 0.09 fF/um2 or 23 fF a unit, which
in silicon the top plate shields; the kit's model already holds the unit's fringe. At 0.32 counts
per fF that would have moved code_50n by about 30 counts at tt. Fix: a 1 x 1 um contact under a
1.3 um met4 pad on each unit, C1's at the corners that meet at the centre, and VINT's line over a
slot in the plate: 10.7 fF from VINT to VSSA (Magic extraction of layout/gusmir_integ.tcl,
2026-12-23). gusmir_cmi's damping capacitor CD, drawn the old way, carries the same: 568 fF beside
12.7 pF across P1.

## Two bright-range benches ended too soon or stepped too early at ss

In the .ci/run of commit 74daff3 the step bench's case 7 (1 uA, then 50 nA in auto mode) gave
first_valid_err 51% and a first valid code in the high range at ss: the light stepped at 60 us, and at
ss, where C_INT is 13% larger, the fourth conversion at 1 uA, the first that may be flagged, ended
just after the step, so the bench took a 1 uA code as the first after it. channel_high's case 1 found
no second valid code at 200 nA at ss within 420 us: its conversions there last 91 us. Fix: case 6
steps at 180 us and case 7 at 100 us, after the first valid code at every corner, case 7 runs
720 us, and channel_high's case 1 540 us.

## The supply-step row read the rounding of one code four times

The supplystep bench took the third to sixth codes less four times the second. In the .ci/run of
commit 74daff3, with the integrator drawn, code_50n moved from 659 to 662 at tt, and dcode_detcom
went from 1 to -4 counts (the row's limit is 4), dcode_vdda from 19 to 16: one count of the second
code's rounding, counted four times. Fix: a first run with no step; each of the third to sixth codes
is compared with the same code of that run, which carries the same rounding. At tt: 0 counts with
DETCOM following, 20 with VDDA alone (signoff sim supplystep, 2026-12-23).

## The macro's VINT is over its budget in the leaves, not in the wiring

Drawn whole, with the CMI turned so that IOUT lies under the integrator's switches and the
comparator beside that line, the macro adds 3.7 fF of wiring on VINT (row vint_wiring, at most
10 fF), but VINT carries 79 to 83 fF beyond C1 over the corners against the architecture's 70 fF
(vint_cap, signoff sim on channel.toml at tt, ss and ff, 2026-12-23): the leaves joined by ideal wires
already carry 75 to 80 fF. The budget was set against about 60 fF estimated for the leaves; the
comparator's input pair, the CMI's four output fingers with their IOUT wiring, and the integrator's
switches with its met4 line from C1 weigh more once extracted over 0.05 to 0.79 V. Cause: the
leaves' own capacitance, measured for the first time on the ramp that sets the code. Fix not made:
halving the CMI's output drain area (shared drains) or shortening the integrator's line from C1;
the comparator's pair is held by its offset row. code_50n on the macro stays inside its limit, and
the model takes C on VINT from the extracted leaves. First attempt; the row stays pending.

## Magic drops an obstruction painted on a locked layer

The first macro LEF had OBS on li1 to met4 only, although the script painted obsm5 over the macro:
the kit's technology file locks the obstruction layers, and paint on a locked layer does nothing,
with no message. Fix: `tech unlock obsm5` before the paint; the LEF now blocks met5 too.

## The planted faults no longer applied after the schematics were redrawn

The first .ci/run with the leaf schematics drawn with wires (commit 3d639ab) failed in the channel's
faults check: the patches of the CMI's missing damping capacitor and of the integrator's leaky reset
still edited the old label-only schematics and the layout scripts' old lines, so patch refused them,
and a fault that cannot be planted is an error, not a catch. Cause: the schematics and the layout
scripts changed under the patches. Fix: both patches made again against the new files (the same
faults: no CD in schematic and layout; M_RST a 2/0.15 lvt device in both), each checked with patch
--dry-run before the next run.

## After power-up in the dark the first flagged codes were 40% off

Powered up in the dark (supplies from 0 V in 1 us, rst_n 1 us later) and lit at 0.1 ms, the channel
flagged codes 39 to 45% off the settled ones at tt and ff, 923 counts at 50 nA, tt (powerup bench at
commit 019e63b, 2026-12-24). Cause: as VDDA ramps, the overlap capacitance of the CMI's cascodes
kicks X1 to about 0.45 V; the loop, with N2 pulling GP down, drains IN, which ends 1.08 V (tt) to
1.21 V (ff) below DETCOM; nothing but the detector's 1 GOhm brings it back, over tens of ms. The light
then first recharges IN, the part into the detector's 5 pF is lost to the output, and the codes stay
steady and low long enough to pass the wake-up and agreement rules. The step bench never saw it: its
dark is the DC operating point, where IN sits 73.5 mV below DETCOM. Fix: a preset in gusmir_cmi,
PRE from the controller, which holds IN at VDDA (MPRE) and X1 at VSSA (MXR) while it is high. Holding
IN alone was tried first (trial deck, tt): after the release the loop, with X1 still high, drained IN
again, 295 mV below DETCOM at 0.1 ms and 330 mV at 1 ms. The controller first dropped PRE two clocks
after rst_n rose; MXR, long and narrow for little leakage on X1, needs about 2 us to empty X1 with
CD's 12.7 pF on it, so a host that releases rst_n soon after the ramp would leave IN 0.1 to 0.3 V low
(trial decks on the extracted cell, doc/cells.md). The controller now holds PRE 64
clocks after its reset synchroniser releases; after it IN stays within 80 mV of DETCOM for 20 ms at
every corner (cmi_powerup) and every flagged code in the powerup bench lies within 0.68% of the
settled one. The first version of the powerup bench set rst_n's release as `$&trst+1n` in an alter
of a PWL, which ngspice read as a non-increasing list (a warning only) and so released rst_n at
time 0; the bench now names both times as parameters, and the fault's figures above are from the
corrected bench.

## A bench meant to hold PRE low left it high at ff

The channel fixture first held PRE low with `Bpre PREG 0 V = v(PREC) * {1 - hold_pre}`. ngspice
puts the braced value into a B source's text as it stands, so the line read v(PREC) * 1 - 1: with
hold_pre = 1 the buffer's input sat at vdd - 1 V during reset, 0.8 V at tt (below the buffer's
threshold, so tt looked right) and 0.98 V at ff (above it). At ff the preset then ran at the
operating point of decks meant to start from the state long after power-up, and `make
model-params` failed at ff: the channel at 200 nA started with its loop empty and had not finished
its second conversion by the deck's stop (2026-12-24). A second slip hid it for a while: the decks
set hold_pre after including the fixture, and ngspice substitutes a parameter where the line is
read, so the later value came too late. Fix: `V = v(PREC) * (1 - hold_pre)`, the parameter as a
name inside the expression, and every deck that includes the fixture sets hold_pre before it.
