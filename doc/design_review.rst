GUSMIR design review table
==========================

Each finding of "GUSMIR design review of the plan" (first round R1 to R11, second round R12 to R17)
and of the second review of the plan (case P1), with its severity, the fix, and the test or run that
covers it now. "Not covered" is said plainly where nothing does yet. Figures name their run: unless
stated, they come from the ``.ci/run`` of commit 08df2b2 on a clean clone (2026-12-22), where the CMI
cell, the bias bank and the comparator are extracted from their layouts and the integrator is a
schematic.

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
       (code = count - 1): 140 failures, caught (``.ci/run`` of 08df2b2).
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
     - RESET lasts 8 cycles and until the synchronised comparator reads low; the stop is armed only
       after a low; rst_int high while rst_n is low.
     - ctrl bench cases (c) slow recovery and (d) stuck high (0 failures).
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
     - A 9.5 pF MIM capacitor (6 x 28 x 28 um) from X1 to VSSA, drawn over the devices; the larger
       mirror gates of R13 add about 10 pF.
     - cmistep ``overshoot_pct`` (row cmi_stability, at most 25%): 7.08, 6.11, 8.23%. Planted fault
       tests/faults/cmi_no_damping_cap.patch (CD left out): 28.1 to 29.8%, caught (``.ci/run`` of 08df2b2).
   * - R13
     - Mismatch makes the mirror gain follow the current
     - high
     - N1 to N3 40/7 and P3D/P3 800/1, weakly inverted further towards 200 nA at four to twenty times
       the old area; gain_dev runs over 50 samples at every corner.
     - detbias ``gain_dev_pct``, project row gain_dev with samples = 50: 0.31, 0.37, 0.15% at tt, ss, ff
       (extracted; signoff sim, 2026-12-22), once the bench ran at gmin = 1e-15 S: the default gmin had
       added 0.55% at 2 nA (doc/failures.md, fifth attempt).
   * - R14
     - The detector-bias shape eats the mismatch margin
     - medium
     - P1 14/10 and P2 16/10, four fingers each, common-centroid: the pair stays nearer weak inversion
       and its mismatch halves.
     - detbias worst 9.93, 9.42, 10.72 mV at tt, ss, ff (gmin 1e-15; was 12.87 mV, ff) against the aim
       of 10 mV; rin ``gamma_200n`` up to 0.976 (schematic, 50 samples) against the aim of 0.97. Open on
       signoff/pending (review_R14).
   * - R15
     - Light steps disturb the detector and the next codes
     - medium
     - The controller flags a code valid only if it agrees with the code before it within
       (code >> 7) + 1 counts; cmistep and the step bench print the excursion.
     - step bench, project row first_valid_err (at most 1.5%, every corner, three steps): dark to 50 nA
       0, 0, 0%; dark to 200 nA 0.61, 0, 0%; 200 to 2 nA 0.012, 0.13, 0% (tt, ss, ff).
       ctrl bench cases (g), (h). The detector still swings: V(IN) - V(DETCOM) up to 444 mV (dark to
       50 nA) and 686 mV (dark to 200 nA) at tt (step ``vin_max_mv``); stated in the datasheet.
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
