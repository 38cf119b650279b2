# The controller

How gusmir_ctrl (rtl/gusmir_ctrl.sv) runs a conversion, its states and its rules.


The controller resets the integrator, releases it and counts 20 MHz clocks until the comparator
reports VINT at 0.8 V, so that code = C_INT * 0.8 V * 20 MHz / I. The low range integrates on C1
(2 pF), the high range on C1 + C2 (about 19.5 pF), which hi joins to VINT, for 20 nA to 2 uA.
mode picks the range for each conversion: by the last code (auto), forced, or alternating in
calibrate, so that the host learns the ratio of the ranges from one light converted in both.

States:
      DONE      One cycle, the first of each reset: rst_int and hi_b high. code, range and ovf are
                loaded on entry; valid is high in this cycle if the conversion is flagged. The edge
                that leaves DONE sets hi to the range of the next conversion, with VINT clamped.
      RESET     rst_int high for at least N_RST_LO cycles in the low range, N_RST_HI in the high range
                (to empty C1 + C2), and until the synchronised comparator reads low, so that a
                comparator still recovering never ends the next conversion at code 0. Released after
                N_RST_MAX cycles if the comparator stays high. In the high range hi_b falls N_HOLD
                cycles before the earliest release; C2 then stays clamped through hi and rst_int.
      INTEGRATE rst_int low. count = 0 at the release edge, +1 per clock. The stop is armed once the
                synchronised comparator reads low, so a stuck comparator ends in ovf. Stops on an
                armed high or at count = 32767.

Code: the trip reaches the state flops through two synchroniser flops, so code = count - 2,
clamped at 0. The comparator delay and up to 1 cycle of sampling remain. The largest normal
code is 32765. Overflow gives ovf = 1 and code = 32767 (full scale).

Range, read from mode when a conversion ends (mode is quasi-static; two synchroniser flops):
      00 auto      low after rst_n. Up after a low code below CODE_UP; down after a high code above
                   CODE_DOWN or a high overflow. A low overflow stays low.
      01 low, 10 high: that range always.
      11 calibrate low after rst_n, then the other range each conversion, back to back.
range goes out with code: the range of the conversion whose code is on code.

valid: a conversion is flagged only if both rules allow it. code, range and ovf update at every
DONE, flagged or not.
      Wake-up: the first three conversions after rst_n and after an overflow are not flagged: from
           the dark operating point the CMI loop wakes in about three conversions at any current;
           after rst_n the loop starts empty from the preset, and the agreement rule holds back
           the codes of its wake-up (the datasheet's Power-up).
      Agreement: its code agrees within TOL = (code >> 7) + 1 with the code it is compared with,
           which must be of the same range and not an overflow: the conversion before, or in
           calibrate the one before that. So a conversion cut by a light step, or the first after a
           range change, is not flagged. An overflow is never flagged.

rst_n: asynchronous, active low. While it is low, rst_int and hi_b are high and rst_int_b, hi,
code, range, valid and ovf are 0, combinationally, before any clock edge. Its release reaches the
state flops through two synchroniser flops; they start in DONE, as after a conversion.

pre: the preset of the CMI's input, to the analog macro's PRE, which switches IN to VDDA and the
CMI's gate line X1 to VSSA while it is high. pre = pre_q | ~rst_n: high at once when rst_n falls
and while it is low. pre_q is set while the reset synchroniser holds (arst_n low) and falls at the
N_PRE-th rising clock edge after the edge that releases the synchroniser, that is at the 66th
rising edge after rst_n rises (N_PRE = 64: 3.2 us at 20 MHz after the release); pre then stays low
until rst_n falls again, through every conversion in every mode. pre_q is high whenever rst_n
changes and falls only while rst_n is high, so pre changes once each way and cannot glitch.
The preset's length does not depend on how soon the host releases rst_n: X1 carries CD's 12.7 pF
and the mirror's gates and is emptied through the weak, low-leakage MXR; it falls below 0.1 V
2.0, 2.3 and 1.9 us (tt, ss, ff) after PRE rises (trial decks on the extracted CMI, 2026-12-24;
doc/cells.md).
The conversions do not wait for pre: the first release after rst_n comes at the 11th rising edge
after rst_n rises at the earliest (the 19th in the high range), inside the preset. The CMI gives
VINT no current while PRE is high (doc/model.md), so that conversion ends only after pre falls,
with a long code; it is the first of the three conversions that the wake-up rule leaves unflagged,
and the CMI wakes from its preset as from dark.

## The RTL bench (tb/gusmir_ctrl_tb.sv)


A behavioural comparator model stands for gusmir_integ + gusmir_cmp:
      - when the integrator reset starts (rst_int rises), the comparator output falls rec_ns later
        (its recovery from the last decision);
      - when the reset is released (rst_int falls), it rises trip_n * T + trip_off later, the time
        VINT takes to reach VTH (trip_off in (0, T), so the trip lies between clock edges n and n+1
        after the release edge, and the ideal code is n); a new reset cancels a pending trip;
      - use_i = 1: it rises C * 0.8 V / i_ph + T_D (+ dither_ns) after the release instead, with
        C = 2 pF if hi is low at the release and 19.5 pF if it is high, so that one current drives
        both ranges consistently; T_D stands for the comparator's delay;
      - trip_en = 0: VINT never reaches VTH (too dark: overflow);
      - stuck_hi = 1: the output is stuck high; stuck_lo = 1: stuck low.
The expected result of a trip between edges n and n+1 after release is code = n: the DUT sees
the trip through its two synchroniser flops at count n + 2 and subtracts 2.
The bench also counts the clock periods from the release edge to the edge that enters DONE
(edges); the count at the stop is edges - 1, so code must equal (edges - 1) - 2.

Cases:
      (p) preset, watched for the whole run against a reference: pre is high 1 ps after time 0, at
          once when rst_n falls (also in the middle of a conversion, case (e)) and at every edge
          while rst_n is low; high 1 ps after each of the first 65 rising edges after rst_n rises
          and low 1 ps after the 66th (N_PRE = 64 edges after the synchroniser's release), while the
          first conversion runs; it falls only at that edge, once for each rise of rst_n. At every
          release and DONE pre equals the reference: high in the first conversion after each rise
          of rst_n (released in the preset: the conversions do not wait for it), low in every
          conversion released after the preset, in all four modes. Checked on every change of pre,
          of rst_n and of the reference, and at every clock edge.
      (r) reset test: from time 0, every output (pre too) is checked for X or Z at every clock edge
          and on every change, for the whole run; until the first release all outputs but pre hold
          reset values;
          rst_n low sets rst_int, hi_b high and rst_int_b, hi, code, range, valid, ovf low at once.
      (s) range switches, watched for the whole run: hi changes only while rst_int is high, one cycle
          after a reset that a DONE started; hi_b rises only at a DONE entry (or with rst_n), falls
          only in a high-range reset, is never low with hi low, and is low at least 3 cycles before
          each high-range release after at least 12 cycles high; a high-range reset lasts at least
          16 cycles, a low-range one at least 8; range changes only at a DONE entry, to the
          value hi had at the release.
      Cases (a) to (h) run in mode 01 (low range), as the controller ran before the high range.
      (a) normal conversions; the first three after rst_n are not valid; a code is valid only
          if it agrees with the code before it; code = count - 2; valid is a one-cycle
          pulse; reset lasts at least 8 cycles.
      (b) overflow: ovf = 1, code = 32767 (saturated, as the RTL documents), the count stops at
          32767; never valid (the agreement rule after a normal code, the wake-up rule after an overflow); the three conversions
          after it are not valid; boundary codes 32765 / overflow.
      (c) slow comparator recovery (high for 20 cycles after the reset starts): the reset lasts
          until the synchronised comparator reads low, no code 0; and a recovery longer than
          the RESET limit: released unarmed, arms when the comparator falls, code still right.
      (d) comparator stuck high, then stuck low: every conversion ends in ovf with code 32767,
          none flagged; stuck low never stops early.
      (e) rst_n low forces rst_int high immediately, resets the state; the wake-up rule after rst_n.
      (f) underflow clamp: a comparator that rises again at the release edge gives count 1 and
          code 0, never a wrapped code (the RTL's clamp).
      (g) the agreement rule's tolerance TOL = (code >> 7) + 1 at its edges, taken from the new code.
      (h) light steps as trip-count sequences (dark to 50 nA, dark to 200 nA, 200 to 2 nA): every
          code follows its trip count; a flagged code lies within 1.5% of the settled code of its
          light level; a flagged code comes after the step.
Cases (i) to (m) drive the comparator model by a current (use_i). Every conversion's range and
code are checked against the current, and valid against a reference of the flag rules: three
unflagged after rst_n and after an overflow; agreement within TOL with the conversion before (in
calibrate, the one before that), of the same range and not an overflow.
      (i) auto (00): up across the overlap after a low code below 125, down after a high code above
          1,600; the first conversion after each range change is not flagged, even where a
          light step makes its code equal to the code of the other range before it.
      (j) a current held at each threshold, ten conversions, also with a one-count dither: at most
          one range change (no chatter); 124 moves up, 125 stays low, 1,601 moves down, 1,600 stays.
      (k) overflow in each range in auto: a low overflow stays low, a high overflow moves to low.
      (l) forced modes: 10 stays high at 100 nA and in the dark, 01 stays low at 400 nA; a mode
          change takes effect at the end of the conversion after it (the next one is decided);
          in the high range a slow comparator recovery (hi_b stays low while the reset waits) and a
          comparator stuck high (released at the 128-cycle limit, overflow).
      (m) calibrate (11): low, high, low, high at one light; a flagged low code next to a flagged
          high code gives the range ratio; a light step and a high-range overflow.
A change of rec_ns or glitch takes effect in the next reset that starts after it (next_conv
returns one cycle after DONE, when the reset that follows it has already begun).
Every failed check is counted; the last line is "failures = N".

## The wrapper for ngspice (rtl/gusmir_ctrl_cosim.sv)

One input vector and one output vector, because Verilator's vlnggen reorders separate ports
and the same wrapper then serves both back ends.

      in_v  = {mode[1], mode[0], cmp, rst_n, clk}         in_v[4:3] = mode, in_v[2] = cmp,
                                                           in_v[1] = rst_n, in_v[0] = clk
      out_v = {rst_int, rst_int_b, hi, hi_b, range, valid, ovf, code[14:0], pre}
                                                           out_v[22] = rst_int, out_v[21] = rst_int_b,
                                                           out_v[20] = hi, out_v[19] = hi_b,
                                                           out_v[18] = range, out_v[17] = valid,
                                                           out_v[16] = ovf, out_v[15:1] = code,
                                                           out_v[0] = pre

Bit order of the d_cosim bracket lists (measured with ngspice-45 and Icarus 13, see
benches/ctrl_cosim.inc): the FIRST element of a bracket list is the MOST significant bit of
the vector, the last element is bit 0, as in a Verilog concatenation. So the instance reads
      a1 [mode1 mode0 cmp rst_n clk] [rst_int rst_int_b hi hi_b range valid ovf c14 ... c0 pre] model

benches/ctrl_cosim.inc wraps it as

      .subckt ctrl_cosim VDD RSTN MODE1 MODE0 CMP RST RSTB HI HIB RANGE VALID OVF CODEV PRE

with RST, HIB and PRE forced high and RSTB and HI low while RSTN is low, so that at the operating
point the channel is in reset and its input in the preset.
