GUSMIR design review table
==========================

Each finding of "GUSMIR design review of the plan" (first round R1 to R11, second round R12 to R17,
third round R18 to R27, fourth round R28 to R36, fifth round R37 to R50), of the second review of
the plan (case P1) and of the power-up in the dark (PU), with
its severity, the fix, and the test or run that covers it now. "Not covered" is said plainly where
nothing does yet. Figures name their run: rows R1 to R17 cite the ``.ci/run`` of commit 08df2b2 on a
clean clone (2026-12-22) unless they say otherwise; rows R18 to R27 and R12 cite the ``.ci/run`` of
commit e4ec931 (2026-12-23). In both the CMI cell, the bias bank and the comparator are extracted from
their layouts and the integrator is a schematic. Rows R28 to R31 cite the ``.ci/run`` of commit
35df9e9 (2026-12-23), in which all four leaves are extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 30 30

   * - ID
     - Finding
     - Severity
     - Fix in the design
     - Covered by
   * - R1
     - Output gain tied to gamma
     - high
     - The pedestal that sets gamma flows in P2 only; the output path N3, P3D, P3 is unit copies.
     - detbias ``gain_dev_pct``, project row gain_dev (at most 0.5%, 50 samples): 0.31% (tt); see R13.
   * - R2
     - No named mechanism sets gamma below 0.97
     - high
     - Pedestal I_x of about 0.4 nA through P2 alone: gamma = I / (I + I_x); named in the CMI schematic.
     - rin ``gamma`` (row gamma, 50 samples): 0.949 to 0.959 (tt), 0.952 to 0.962 (ss), 0.945 to 0.954
       (ff); ``gamma_2n`` and ``gamma_200n`` printed. cmi.toml row gamma_alone on the cell alone.
   * - R3
     - A fixed cascode gate cannot match P3 to P2 over 100:1
     - medium
     - P3D/P3DC and P3/P3C self-cascoded from the output diode's own gate line GO, so
       V_SD(P3) = V_SD(P3D) at every current.
     - detbias ``gain_dev_pct`` (as R1).
   * - R4
     - A fixed VCN leaves N1 without V_DS at one end
     - medium
     - N1 to N3 self-cascoded from their own gate X1, with lvt tops 150/1; VCN is not used.
     - detbias ``vds_min_mv``, project row vds_min (at least 100 mV): 126, 119, 132 mV.
   * - R5
     - Latency uses the whole code-ratio tolerance
     - medium
     - The controller loads code = count - 2.
     - ctrl bench, case (a) checks code = count - 2 on every conversion (0 failures); channel
       ``code_ratio`` 3.988, 3.978, 3.979. Planted logic fault tests/faults/ctrl_code_off_by_one.patch
       (code = count - 1): 140 failures, caught (``.ci/run`` of 08df2b2); made again on the controller
       with the bright range, 343 failures (bash tb/ctrl.sh on a patched copy, 2026-12-23), caught by
       signoff's faults check in the ``.ci/run`` of 35df9e9.
   * - R6
     - The detector-bias stack did not add up
     - medium
     - Mirror devices W x L >= 140 um2; gamma 0.945 to 0.962.
     - detbias ``det_bias_mv`` (row det_bias, 50 samples a corner): 9.93, 9.42, 10.72 mV.
   * - R7
     - DC error currents used up the model-error row
     - medium
     - M_RST 0.84/1 (R_on near 5.7 kOhm at ss, integ_inject through scripts/run_deck.sh) with an
       8-cycle reset; junction areas written.
     - leak ``i_leak_pa`` at 70 C: 0.72, 0.54, 1.02 pA. The model bench fits I_leak at each corner and
       row model_error holds its share: 0.43, 0.39, 0.43%. Planted fault
       tests/faults/integ_leaky_reset.patch (a short lvt reset switch): err_pct 8.38% at ff, caught
       (``.ci/run`` of 08df2b2).
   * - R8
     - Reset too short for the comparator to recover
     - high
     - RESET lasts 8 cycles after the DONE cycle (16 in the high range) and until the synchronised
       comparator reads low, at most 128 cycles; the stop is armed only after a low; rst_int high
       while rst_n is low.
     - ctrl bench cases (c) slow recovery and (d) stuck high, and the high range's stuck-high case in
       (l) (0 failures, ``.ci/run`` of 35df9e9).
   * - R9
     - The rin bench could not resolve gamma, and measured another gamma
     - medium
     - rin takes R_in and gamma by .tf; P1's well is on IN.
     - rin bench (.tf at 10 nA); schematic of gusmir_cmi (P1 body on IN) and LVS of its layout, where
       P1's n-wells are on IN (signoff/cmi.toml, SIGNOFF PASS).
   * - R10
     - The model's shunt term had the wrong sign
     - medium
     - I_eff = G (I + V_det / R_sh) - I_leak in the model (gusmir/model.py).
     - pytest test_shunt_adds_when_v_det_positive; doc/model_2n_ff.md: model 14417 against the transistor
       channel's 14437 at 2 nA, ff (-0.14%); with the sign reversed, +0.76%.
   * - R11
     - The first conversion after power-up or darkness is wrong and flagged valid
     - medium
     - valid stays low for the first three conversions after rst_n and after an overflow (two until the
       CMI's wake-up from dark was found to take three, R19).
     - ctrl bench cases (a), (b), (e), (r) reset test with unknown outputs; step bench (row
       first_valid_err), cases 1 and 2 start dark.
   * - R12
     - The CMI loop is underdamped
     - high
     - A 12.7 pF MIM capacitor (8 x 28 x 28 um) across P1, from X1 to IN, drawn over the devices (it
       stood from X1 to VSSA, 9.5 pF, until R19); the larger mirror gates of R13 add about 10 pF.
     - cmistep ``overshoot_pct`` (row cmi_stability, at most 25%): 11.4, 10.5, 12.3% (tt, ss, ff). Planted
       fault tests/faults/cmi_no_damping_cap.patch (CD and its plates left out): 29.3 to 30.9%, caught.
   * - R13
     - Mismatch makes the mirror gain follow the current
     - high
     - N1 to N3 40/7 and P3D/P3 800/1, weakly inverted further towards 200 nA at four to twenty times
       the old area; gain_dev runs over 50 samples at every corner.
     - detbias ``gain_dev_pct``, project row gain_dev with samples = 50: 0.31, 0.37, 0.15% at tt, ss, ff
       (extracted; signoff sim, 2026-12-22), once the bench ran at gmin = 1e-15 S: the default gmin had
       added 0.55% at 2 nA (doc/failures.md, fifth attempt). On the leaves drawn for stress (R18), with
       the row at its three corners (R22): 0.39, 0.52, 0.37% (``.ci/run`` of e4ec931): missed at ss in
       one sample of 150; 0.35, 0.43, 0.37% on the schematics with their drawn stress (gain_dev_lde).
       With the CMI's preset (row PU) the row reads 0.281% at ss (``.ci/run`` of commit c241fba), met,
       but the mirror did not change: the preset's devices change the mismatch draws (46 of 50 samples
       at ss differ), and the netlist before them still gives 0.521% at sample 21 (signoff sim
       detbias at commit 019e63b, 2026-12-24).
   * - R14
     - The detector-bias shape eats the mismatch margin
     - medium
     - P1 14/10 and P2 16/10, four fingers each, common-centroid: the pair stays nearer weak inversion
       and its mismatch halves.
     - detbias worst 9.93, 9.42, 10.72 mV at tt, ss, ff (gmin 1e-15; was 12.87 mV, ff) against the aim
       of 10 mV; 9.68, 9.12, 10.50 mV on the leaves drawn for stress (``.ci/run`` of e4ec931); rin ``gamma_200n`` up to 0.976 (schematic, 50 samples) against the aim of 0.97. Open on
       signoff/pending (review_R14).
   * - R15
     - Light steps disturb the detector and the next codes
     - medium
     - The controller flags a code valid only if it agrees with the code before it within
       (code >> 7) + 1 counts; cmistep and the step bench print the excursion.
     - step bench, project row first_valid_err (at most 1.5%, every corner, five steps since R19):
       worst 0.006, 0.011, 0.68% (tt, ss, ff; ``.ci/run`` of e4ec931). ctrl bench cases (g), (h). The
       detector still swings: V(IN) - V(DETCOM) up to 192 mV (dark to 50 nA) and 276 mV (dark to
       200 nA) at tt (step ``vin_max_mv``; 444 and 686 mV before R19); cmistep ``vin_step_mv`` 180 mV at
       tt (431 before). Stated in the datasheet. Open: pending review_R19.
   * - R16
     - Overload at low supply
     - low
     - Stated in the datasheet. The resized CMI (P2 16/10, output pair 800/1) no longer fails: at ss,
       2 uA, V_det is -10.5 mV and the gain is within 0.07% of its 200 nA value (curves_dc).
     - make curves (runs/curves.toml): channel codes at 1 and 2 uA at tt, ss, ff; curves_dc to 2 uA.
   * - R17
     - The plain-ngspice runner ignores VDD
     - low
     - The decks set no supply; scripts/run_deck.sh repeats the corner after the deck.
     - ``make channel CORNER=ss VDD=1.62 TEMP=0 IIN=50n`` (schematic netlists, plain ngspice, 2026-12-22):
       the deck ends with ``.temp 0`` and ``.param vdd=1.62``; code 736, i_analog_ua 1.71 at 1.62 V.
   * - P1
     - Gamma set by P1's DIBL makes detector bias follow the supply
     - medium
     - The built cell does not use DIBL: gamma comes from the pedestal, and P1 is long (L = 10 um).
     - detbias through scripts/run_deck.sh on the landed cell (commit a162cd8) at tt, 27 C, 1.62, 1.8 and
       1.98 V: V_det 8.07, 8.23, 8.39 mV
       at 2 nA and 6.32, 6.23, 6.15 mV at 200 nA, so the supply moves it 0.3 mV (2026-12-22).
   * - R18
     - Layout stress unbalances the matched devices, and no signed-off run can see it
     - high
     - Every matched set of the three drawn leaves drawn with the same surroundings on every finger: a
       dummy gate at both ends of every island on the island's own diffusion, P1's inside its own IN
       well; P1 and P2 each 3.0 um from channel to well edge. Every MOS of the schematics carries its
       drawn sa, sb and sd.
     - signoff/lde.toml, the schematics with their drawn stress, 50 samples at tt, ss, ff: rows
       det_bias_lde 10.06, 9.53, 10.84 mV (tt, ss, ff), gain_dev_lde 0.35, 0.43, 0.37%, cmp_offset_lde 6.35, 6.65, 6.35 mV. The extraction writes
       no sa or sb: pending row lde_extraction ('tool:').
   * - R19
     - Light returning after dark holds the detector forward-biased for tens of microseconds
     - high
     - The damping capacitor CD moved across P1 (X1 to IN) and grew to 12.7 pF: the rise of IN carries
       X1 with it, so the loop wakes at once (doc/failures.md gives the five attempts).
     - Project rows p1_v_step (step bench, five cases) and p1_v_cmistep, at most 1.98 V: 1.66, 1.40, 1.97 V (step) and 1.56, 1.32, 1.83 V (cmistep) at tt, ss, ff. Step
       cases 4 and 5 with the detector's junction (1 nA, ideality 1.5) and the pad's ESD diodes; row
       first_valid_err over all five cases: worst 0.006, 0.011, 0.68%. ``vin_max_mv`` up to 276, 246, 338 mV with an ideal source and 189, 171, 218 mV with the junction (dark to 200 nA) against the aim of 150 mV:
       open (pending review_R19).
   * - R20
     - make channel prints a failed run as a result
     - medium
     - ``make channel`` checks its inputs before any build (gusmir/channel.py), warns outside the
       specification's ranges, refuses a supply above 2.0 V, simulates the extracted core and names
       each leaf's netlist, ends at the first valid code or overflow, and exits non-zero with the cause.
     - tests/test_channel_cmd.py (IIN=abc, IIN=-5n, CORNER=xx, VDD=5 and the warnings; pytest in CI).
       ``make channel IIN=0``: code = 32767, ovf = 1 after 1639 us, in 62 s (2026-12-23).
   * - R21
     - The model's parameter extraction is untested
     - medium
     - Each extraction deck and function is run on small synthetic circuits with known answers.
     - tests/test_fit.py (both signs; a doubled or sign-swapped answer fails). Project row
       model_agree_200n (at most 2%): 0, 0, 0%.
   * - R22
     - The gain_dev mismatch row is judged at tt only
     - medium
     - gain_dev, and the rows on the CMI and the comparator alone, name their three corners.
     - Row gain_dev (50 samples a corner): 0.39, 0.52, 0.37% in the ``.ci/run`` of e4ec931, missed at ss
       in one sample of 150; met on the draws of the netlist with the preset (see R13).
   * - R23
     - The channel benches run at ngspice's default gmin
     - low
     - The channel fixture sets gmin = 1e-15 S.
     - Every channel bench (channel, supply, step, supplystep, model's channel runs).
   * - R24
     - The reset switches are driven by ideal edges
     - low
     - RST and RSTB reach the switches through the kit's sky130_fd_sc_hd__buf_2 cells in every channel
       bench.
     - integ_inject sweeps the buffers' input skew from -200 to +200 ps: worst 0.064, 0.051, 0.080 mV at tt, ss, ff (budget 2 mV); the buffers alone bring RSTB's rise 56, 90 and 37 ps ahead of RST's fall (scripts/run_deck.sh, 2026-12-23).
   * - R25
     - Nothing states how DETCOM must follow VDDA
     - low
     - The datasheet states it (Operating conditions).
     - supplystep, 10 mV at 50 nA: VDDA alone moves the code by 19, 19, 17 counts, VDDA with DETCOM by
       1, 1, 2 (row supply_step_detcom, at most 4 counts); at 2 nA, tt (outside CI, scripts/run_deck.sh on the
       signed-off netlists of e4ec931, 2026-12-23): 687 and -80 counts over four codes of 16,326, 1.1% and
       0.12%, single codes up to 329 counts (2%) while the loop settles.
   * - R26
     - Two configurations in signoff/ are not signed off
     - low
     - runs/crossings.toml and runs/curves.toml; signoff/ holds what CI signs off.
     - make test runs every configuration in signoff/.
   * - R27
     - The model's sweep refits on whatever range it is asked for
     - low
     - The sweep prints errors against the corner's own fit over 2 to 200 nA and says so.
     - tests/test_model.py (a narrow range prints the errors of the full fit: +0.117, +0.108, +0.093% at
       3.6 to 3.8 nA, tt).
   * - R28
     - The eight-cycle reset cannot empty 20 pF
     - high
     - The hold switch M_HOLD (2/1) clamps C2's plate from each reset's first clock; the high range's
       reset lasts at least 17 clocks (850 ns) and releases the hold 200 ns before the reset ends, so its
       charge leaves through M_HI and M_RST.
     - integ_inject ``vint_reset_high_mv`` (row reset_residual_high, at most 0.5 mV, from 0.82 V with
       no light, 1.62 V, 70 C; figures in the datasheet's Results); ``vint_static_2u_mv``, the 2 uA flowing
       through the reset path, a fixed latency: about 11 mV. ctrl bench: every high-range reset at least
       16 clocks after DONE, hi_b low at least 3 clocks before each high-range release.
   * - R29
     - The range ratio is 9.72 to 9.77, not 10
     - medium
     - The calibrate mode (mode 11) converts the same light in each range by turns and flags each code
       that agrees with the last of its range; the host learns K(high) / K(low) from a pair.
     - channel_high case 2 at 100 nA (row range_ratio_cal, 9.5 to 10; figures in the datasheet's Results, and the pairs' codes
       in its section on the bright range) against the model's C_INT ratio (model bench ``range_ratio``). ctrl bench cases for calibrate (pairs and flags).
   * - R30
     - No range switch of the plan meets both its load budget and the ramp
     - medium
     - No dummies. M_HI 2.5/0.2 in its own p-well with its body on its source (no body effect), its
       VC2 side 2 um long against the kit's stress terms; M_HOLD off VINT behind it.
     - integ_switch ``ron_kohm`` (rows range_switch_ron, at most 5 kOhm, and range_switch_ron_alone in
       integ.toml, extracted), with the drawn stress (row range_switch_ron_lde), ``load_ff`` (row
       switch_load, at most 8 fF) and leak ``i_leak_switch_pa`` at 70 C in both ranges (row switch_leak,
       at most 5 pA): all met, figures in the datasheet's Results.
   * - R31
     - The switch-up threshold lay inside the specified range at ff
     - medium
     - Auto mode moves up below a low-range code of 125 and down above a high-range code of 1,600;
       the benches of the locked rows tie the mode to 01 (low range) and say so.
     - Model thresholds: up above 268, 301, 237 nA and down below 202, 226, 178 nA at tt, ss, ff
       (gusmir/params as committed in 74daff3). Step bench cases 6 (50 nA to 1 uA) and 7 (1 uA to 50 nA) in
       auto mode (rows first_valid_err and range_first): the first valid code is in the new range at
       every corner (figures in the datasheet, Behaviour outside the range). ctrl bench: auto up and down across
       the overlap, a current held at each threshold (no chatter), overflow in each range. Planted
       fault tests/faults/ctrl_range_up_wrong_way.patch (the threshold compared the wrong way): caught
       by the ctrl bench (signoff's faults check, 4 of 4 caught in the same run).
   * - R32
     - The planned column put the integrator between IOUT and INP, so VINT ran long
     - high
     - layout/gusmir_channel.tcl turns the CMI so that IOUT is on its top edge, right under the
       integrator's switches, and puts the comparator beside that line: VINT is one met2 line from the
       switches past INP to IOUT, crossed only at right angles. Any long run is C2's plate, inside the
       integrator.
     - signoff/channel.toml: vint_cap on the extracted macro, row vint_wiring (the wiring between the
       leaves, at most 10 fF: met) and row vint_beyond_c1 (at most 70 fF beyond C1: missed, the leaves'
       own part is above the budget; signoff/pending); code_50n_macro and code_ratio_macro on the whole
       extracted macro. Figures in doc/results.md.
   * - R33
     - A LEF from Magic leaves met5 open over VINT and X1
     - medium
     - obsm5 is drawn over the whole macro, so Magic's ``lef write -hide`` writes OBS on met5 as on
       li1 to met4; the datasheet's Integration section states the keep-out.
     - signoff/channel.toml's lef check (pins on their own nets, all metal covered); the OBS on met5
       is checked by ``make macro``, which fails if the LEF lacks OBS on any of met1 to met5.
   * - R34
     - The behavioural model as planned could not meet a known fault
     - medium
     - rtl/gusmir_channel_model.sv takes the controller's RST, RSTB, HI and HIB and carries per corner
       C1 with its parasitics and C1 + C2, the reset's R_on settling, the injection, the comparator's
       offset and delay against slope, the charge held after dark (a recorded run of the extracted
       CMI) and overflow; it runs with gusmir_ctrl in Icarus.
     - Bench channel_model (signoff/gusmir.toml) at tt, ss and ff: behavioural_code against the Python model,
       behavioural_step_code, behavioural_step_time and behavioural_step_range against the step bench's recorded cases
       (tb/channel_model_steps.json names the run). behavioural_step_time misses at ss and ff and
       behavioural_step_code at ff (signoff/pending). With a range ratio of 10, or with no held charge, the
       comparisons fail (helper's runs at tt, not committed).
   * - R35
     - A 2 nA run of the macro does not fit in CI
     - medium
     - signoff/channel.toml runs the channel bench at 50 and 200 nA only, and vint_cap's 35 us ramps;
       2 nA reaches the macro through the model, whose C on VINT comes from the extracted leaves.
     - The time of the channel configuration in the .ci/run named in doc/results.md.
   * - R36
     - A one-point calibration needs a stated current
     - low
     - The datasheet's Integration section names the currents (20 to 50 nA in the low range, 500 nA in
       the high) and gives the two-point method with a worked example on the model.
     - scripts/calibration_example.py, whose output the datasheet quotes.
   * - R37
     - P1 goes past 1.98 V when light returns from dark into the bright range
     - high
     - Not built: no circuit bounds P1's voltage yet, and the step bench's cases stop at dark to 200 nA
       and 50 nA to 1 uA.
     - Not covered: row p1_v_step covers those cases only; signoff/pending review_R37.
   * - R38
     - The LEF's keep-out covers half the macro, and its check cannot tell
     - medium
     - Not built: the LEF's li1, met1 and met2 obstructions follow the drawn metal; no fill-block layer.
     - Not covered: make macro checks that each layer has an OBS line, not its coverage;
       signoff/pending review_R38.
   * - R39
     - supply_step_detcom passes by cancellation
     - medium
     - Not changed: the row still judges the signed sum of four code differences.
     - Not covered: signoff/pending review_R39.
   * - R40
     - The behavioural rows judge against records that nothing keeps current
     - medium
     - Not changed: make test does not compare tb/channel_model_steps.json or gusmir/params with its own
       runs.
     - Not covered: signoff/pending review_R40.
   * - R41
     - The interface that a chip team must meet is not specified
     - medium
     - The power-up sequence is in the datasheet's Operating conditions (powerup bench); VTH, the clock,
       IREF, the digital supply, output timing, reset skew and the largest photocurrent are not.
     - powerup rows for the power-up sequence; the rest not covered: signoff/pending review_R41.
   * - R42
     - The views that a chip flow reads are missing or awkward
     - medium
     - Not built: no Liberty or Verilog black box of the channel, no controller Liberty or netlist from
       make, power pins as before.
     - Not covered: signoff/pending review_R42.
   * - R43
     - The CMI's split devices are one instance each in the schematic
     - low
     - Not changed.
     - Not covered: signoff/pending review_R43.
   * - R44
     - Bad input reaches the simulator
     - low
     - Not changed: make channel warns, rather than refuses, beyond 20 uA and outside -40 to 125 C; the
       sweep takes no single current; make linearity needs matplotlib.
     - Not covered: signoff/pending review_R44.
   * - R45
     - Figures live in several hand-written places and disagree
     - medium
     - Not changed: the datasheet's and the review table's figure tables are still written by hand.
     - Not covered: signoff/pending review_R45.
   * - R46
     - CI sits at its limit
     - medium
     - Not changed: step case 3 still simulates 8 ms in steps of at most 20 ns.
     - Not covered: signoff/pending review_R46; the .ci/run's time is in the closing note of each stop.
   * - R47
     - The code at 50 nA sits 8 counts from its limit
     - medium
     - Not built: C1 is drawn at 2.00 pF with about 80 fF beside it on VINT.
     - Not covered: row code_50n_macro holds it within its limit; signoff/pending review_R47 and
       channel:spec:vint_beyond_c1.
   * - R48
     - A cascode gate on a bias line pinches P1 at ss
     - high
     - Not built: the CMI has no cascode under P1 yet.
     - Not covered: signoff/pending review_R48.
   * - R49
     - With CD left across IN and X1, the cascode does not protect
     - high
     - Not built (as R48).
     - Not covered: signoff/pending review_R49.
   * - R50
     - The CI budget is missed before anything is added
     - medium
     - Not changed (as R46).
     - Not covered: signoff/pending review_R50.
   * - PU
     - After power-up in the dark the first flagged codes are 40% off
     - high
     - PRE from the controller, high in reset and 64 clocks after, holds IN at VDDA and X1 at VSSA.
     - Rows powerup_err (tt, ff) and powerup_code_50n (tt); benches/cmi_powerup.sp.
   * - DS
     - Datasheet overclaims: auto range, P1, keep-out
     - medium
     - At ff, 178 to 200 nA stays high range after bright light; dark to 2 uA gives P1 2.032 V; li1 to met2 open above 131 um.
     - Text only; R37, R38 pending.
