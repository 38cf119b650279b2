// gusmir_ctrl_tb: self-checking bench of the GUSMIR conversion controller (Icarus, -g2012).
//
// A behavioural comparator model stands for gusmir_integ + gusmir_cmp:
//   - when the integrator reset starts (rst_int rises), the comparator output falls rec_ns later
//     (its recovery from the last decision);
//   - when the reset is released (rst_int falls), it rises trip_n * T + trip_off later, the time
//     VINT takes to reach VTH (trip_off in (0, T), so the trip lies between clock edges n and n+1
//     after the release edge, and the ideal code is n); a new reset cancels a pending trip;
//   - trip_en = 0: VINT never reaches VTH (too dark: overflow);
//   - stuck_hi = 1: the output is stuck high; stuck_lo = 1: stuck low.
// The expected result of a trip between edges n and n+1 after release is code = n: the DUT sees
// the trip through its two synchroniser flops at count n + 2 and subtracts 2 (R5).
// The bench also counts the clock periods from the release edge to the edge that enters DONE
// (edges); the count at the stop is edges - 1, so code must equal (edges - 1) - 2.
//
// Cases (findings of "GUSMIR design review of the plan", R15 from its second round):
//   (r) reset test: from time 0, every output is checked for X or Z at every clock edge and on
//       every change, for the whole run; until the first release all outputs hold reset values.
//   (a) normal conversions; the first three after rst_n are not valid (R11, R19); a code is valid only
//       if it agrees with the code before it (R15); code = count - 2 (R5); valid is a one-cycle
//       pulse; reset lasts at least 8 cycles (R8).
//   (b) overflow: ovf = 1, code = 32767 (saturated, as the RTL documents), the count stops at
//       32767; never valid (R15 after a normal code, R11 after an overflow); the three conversions
//       after it are not valid (R11); boundary codes 32765 / overflow.
//   (c) slow comparator recovery (high for 20 cycles after the reset starts): the reset lasts
//       until the synchronised comparator reads low (R8), no code 0; and a recovery longer than
//       the RESET limit: released unarmed, arms when the comparator falls, code still right (R8).
//   (d) comparator stuck high, then stuck low: every conversion ends in ovf with code 32767,
//       none flagged; stuck low never stops early (R8, R11, R15).
//   (e) rst_n low forces rst_int high immediately, resets the state; R11 after rst_n.
//   (f) underflow clamp: a comparator that rises again at the release edge gives count 1 and
//       code 0, never a wrapped code (the RTL's clamp).
//   (g) R15 tolerance TOL = (code >> 7) + 1 at its edges, taken from the new code.
//   (h) light steps as trip-count sequences (dark to 50 nA, dark to 200 nA, 200 to 2 nA): every
//       code follows its trip count; a flagged code lies within 1.5% of the settled code of its
//       light level; a flagged code comes after the step (R11, R15).
// A change of rec_ns or glitch takes effect in the next reset that starts after it (next_conv
// returns one cycle after DONE, when the reset that follows it has already begun).
// Every failed check is counted; the last line is "failures = N".
`timescale 1ns/1ps

module gusmir_ctrl_tb;

  localparam real T         = 50.0;      // 20 MHz clock period, ns
  localparam int  CNT_MAX   = 32767;     // count at which a conversion overflows
  localparam int  N_RST     = 8;         // minimum reset length, cycles (R8)
  localparam int  N_RST_MAX = 64;        // RESET limit for a comparator stuck high (RTL, R8)
  localparam real TMO       = 40000 * T; // longest wait for any event (> 1 + 64 + 32768 cycles)

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp   = 1'b1;
  wire         rst_int, rst_int_b, valid, ovf;
  wire  [14:0] code;

  gusmir_ctrl dut (
      .clk(clk), .rst_n(rst_n), .cmp(cmp), .rst_int(rst_int), .rst_int_b(rst_int_b),
      .code(code), .valid(valid), .ovf(ovf));

  always #(T / 2) clk = ~clk;   // posedges at 25, 75, 125 ... ns

  // ---------------------------------------------------------------- checks
  int failures = 0;
  bit reported = 0;
  string case_name = "start";

  task automatic check(input bit ok, input string what);
    if (!ok && !reported) begin
      failures++;
      if (failures <= 50) $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, what);
      if (failures == 50) $display("(further failures counted, not printed)");
    end
  endtask

  task automatic report();
    if (!reported) begin
      reported = 1;
      $display("failures = %0d", failures);
      $finish(0);
    end
  endtask

  initial begin   // watchdog: a hang is a failure, never a silent pass
    #(200.0 * TMO);
    check(0, "watchdog: bench did not finish");
    report();
  end

  // ---------------------------------------------------------------- comparator model
  bit  stuck_hi  = 0;
  bit  stuck_lo  = 0;
  bit  trip_en   = 1;
  bit  glitch    = 0;       // (f): rise again between the 2nd and 3rd edge after recovering
  real rec_ns    = 30.0;
  int  trip_n    = 20;
  real trip_off  = 17.3;
  real t_cmp_fall = -1.0;

  always @(posedge stuck_hi) cmp = 1'b1;
  always @(posedge stuck_lo) cmp = 1'b0;

  initial #(rec_ns) cmp = 1'b0;   // power-up: the integrator is in reset, VINT = 0

  initial forever begin   // recovery after the reset starts
    @(posedge rst_int);
    #(rec_ns);
    if (!stuck_hi) begin
      cmp = 1'b0;
      t_cmp_fall = $realtime;
      if (glitch) begin
        @(posedge clk);
        @(posedge clk);
        #10.0 cmp = 1'b1;
      end
    end
  end

  initial forever begin   // trip after the release, cancelled by a new reset
    @(negedge rst_int);
    if (trip_en && !stuck_hi && !stuck_lo) begin
      fork : trip_wait
        #(trip_n * T + trip_off) cmp = 1'b1;
        @(posedge rst_int);
      join_any
      disable trip_wait;
    end
  end

  // ---------------------------------------------------------------- monitors
  real t_rst_rise = 0.0;
  always @(posedge rst_int) t_rst_rise = $realtime;

  bit allow_code0 = 0;      // set only in (f), where code 0 is the expected clamp
  bit started     = 0;      // rst_n has been released once
  logic valid_prev = 1'b0;
  always @(negedge clk) begin
    if (started) begin
      check(!(valid && valid_prev), "valid high for more than one cycle");
      check(!(valid && !rst_int), "valid outside the DONE cycle (integrator not in reset)");
      check(!(valid === 1'b1 && code == 15'd0 && !allow_code0), "valid with code 0");
    end
    valid_prev = valid;
  end

  // (r) reset test: X or Z on any output, from time 0, at every clock edge and on every change.
  // Icarus 13's $isunknown of a concatenation returns 1 for known values: test a net or one output.
  int n_xchk = 0;
  task automatic xchk(input logic [14:0] v, input string name, input string at);
    n_xchk++;
    if ($isunknown(v)) check(0, $sformatf("(r) %s is %b %s", name, v, at));
  endtask
  task automatic xchk_all(input string at);
    xchk(15'(rst_int), "rst_int", at);
    xchk(15'(rst_int_b), "rst_int_b", at);
    xchk(code, "code", at);
    xchk(15'(valid), "valid", at);
    xchk(15'(ovf), "ovf", at);
  endtask
  initial #0.001 xchk_all("1 ps after time 0");
  wire [18:0] outs = {rst_int, rst_int_b, valid, ovf, code};  // one test, then the report
  always @(clk)
    if ($isunknown(outs)) xchk_all("at a clock edge");
    else n_xchk += 5;
  always @(rst_int)   xchk(15'(rst_int), "rst_int", "on a change");
  always @(rst_int_b) xchk(15'(rst_int_b), "rst_int_b", "on a change");
  always @(code)      xchk(code, "code", "on a change");
  always @(valid)     xchk(15'(valid), "valid", "on a change");
  always @(ovf)       xchk(15'(ovf), "ovf", "on a change");

  // (r) until the first release of the integrator every output holds its reset value,
  // 1 ps after every clock edge.
  bit rel_seen = 0;
  int n_rchk = 0;
  always @(negedge rst_int) rel_seen = 1;
  initial
    while (!rel_seen) begin
      @(clk);
      #0.001;
      if (!rel_seen) begin
        n_rchk++;
        if (!(rst_int === 1'b1 && rst_int_b === 1'b0 && code === 15'd0 && valid === 1'b0 && ovf === 1'b0))
          check(0, $sformatf("(r) before the first release: rst_int %b rst_int_b %b code %b valid %b ovf %b",
                             rst_int, rst_int_b, code, valid, ovf));
      end
    end

  always @(rst_int or rst_int_b) begin
    #0.001;
    check(rst_int_b === ~rst_int, "rst_int_b is not the complement of rst_int");
  end

  // ---------------------------------------------------------------- conversion observer
  // Call while rst_int is high (after rst_n or after the previous DONE). Waits for the release,
  // counts clock periods to the DONE edge, samples the outputs in the DONE cycle and the next.
  real         c_t_rel, c_rst_ns;
  int          c_edges;
  logic [14:0] c_code;
  logic        c_ovf, c_valid, c_valid_next;
  bit          c_ok;

  task automatic next_conv();
    c_ok = 0;
    c_edges = 0;
    c_code = 'x; c_ovf = 'x; c_valid = 'x; c_valid_next = 'x;
    fork : w_rel
      @(negedge rst_int);
      #(TMO);
    join_any
    disable w_rel;
    if (rst_int !== 1'b0) begin
      check(0, "timeout waiting for the integrator release");
      return;
    end
    c_t_rel  = $realtime;
    c_rst_ns = c_t_rel - t_rst_rise;
    while (c_edges <= CNT_MAX + 100) begin
      @(negedge clk);
      if (rst_int) break;
      c_edges++;
    end
    if (!rst_int) begin
      check(0, "timeout waiting for DONE");
      return;
    end
    c_code  = code;
    c_ovf   = ovf;
    c_valid = valid;
    @(negedge clk);
    c_valid_next = valid;
    c_ok = 1;
  endtask

  // One normal conversion with its checks. exp_valid: whether R11 lets it be flagged.
  task automatic normal_conv(input int n, input real off, input bit exp_valid, input string tag);
    trip_n = n;
    trip_off = off;
    next_conv();
    check(c_ok, {tag, ": conversion did not complete"});
    if (!c_ok) return;
    check(c_code == n[14:0],
          $sformatf("%s: code %0d, expected %0d (trip %0.1f ns after edge %0d)", tag, c_code, n, off, n));
    check(c_code == c_edges - 3,
          $sformatf("%s: code %0d is not count - 2 = %0d", tag, c_code, c_edges - 3));
    check(c_ovf === 1'b0, {tag, ": ovf set on a normal conversion"});
    check(c_valid === exp_valid, $sformatf("%s: valid %b, expected %b (R11, R15)", tag, c_valid, exp_valid));
    check(c_valid_next === 1'b0, {tag, ": valid longer than one cycle"});
    check(c_rst_ns >= N_RST * T - 0.01,
          $sformatf("%s: reset lasted %0.1f ns < %0d cycles (R8)", tag, c_rst_ns, N_RST));
    $display("  %s: code %0d valid %b ovf %b, count %0d, reset %0.0f ns", tag, c_code, c_valid,
             c_ovf, c_edges - 1, c_rst_ns);
  endtask

  // rst_n pulse starting at a time that is not a clock edge; checks (e) on the way.
  real t_rstn_rise = 0.0;
  task automatic pulse_rst_n(input int low_cycles);
    @(negedge clk);
    #7.1;
    rst_n = 1'b0;
    #0.001;
    check(rst_int === 1'b1 && rst_int_b === 1'b0, "(e) rst_int not high 1 ps after rst_n fell");
    check(valid === 1'b0 && ovf === 1'b0 && code === 15'd0, "(e) state not reset by rst_n");
    repeat (low_cycles) begin
      @(posedge clk);
      #0.001;
      check(rst_int === 1'b1 && rst_int_b === 1'b0, "(e) rst_int fell while rst_n low");
    end
    #13.3;
    rst_n = 1'b1;
    t_rstn_rise = $realtime;
  endtask

  // One light step as a sequence of trip counts sq (DARK: no trip). step_at is the index of the
  // first conversion after the step (the one it cuts). Every code follows its trip count; a
  // flagged code lies within ERR_MAX of the settled code of its light level (the entry before
  // step_at, or the last entry); a flagged code comes at or after step_at.
  localparam int  DARK    = -1;
  localparam real ERR_MAX = 1.5;   // %: first valid code after a step (R15)
  int sq[$];

  task automatic step_case(input string tag, input int step_at);
    int  settled, n_flag = 0;
    real err;
    string res;
    trip_off = 25.0;
    foreach (sq[i]) begin
      trip_en = (sq[i] != DARK);
      trip_n  = (sq[i] == DARK) ? 20 : sq[i];
      next_conv();
      check(c_ok, $sformatf("%s, conversion %0d: did not complete", tag, i));
      if (!c_ok) break;
      if (sq[i] == DARK)
        check(c_ovf === 1'b1 && c_code == 15'd32767,
              $sformatf("%s, conversion %0d: code %0d ovf %b, expected overflow", tag, i, c_code, c_ovf));
      else
        check(c_ovf === 1'b0 && int'(c_code) == sq[i],
              $sformatf("%s, conversion %0d: code %0d ovf %b, expected %0d", tag, i, c_code, c_ovf, sq[i]));
      check(c_valid !== 1'bx && c_valid_next === 1'b0, $sformatf("%s, conversion %0d: valid pulse", tag, i));
      settled = (i < step_at) ? sq[step_at - 1] : sq[sq.size() - 1];
      res = "";
      if (c_valid === 1'b1) begin
        if (settled == DARK) begin
          check(c_ovf === 1'b1, $sformatf("%s, conversion %0d: code %0d flagged in the dark", tag, i, c_code));
        end else begin
          err = 100.0 * (real'(c_code) - settled) / settled;
          check(c_ovf === 1'b0 && err <= ERR_MAX && err >= -ERR_MAX,
                $sformatf("%s, conversion %0d: flagged code %0d is %0.2f%% from %0d", tag, i, c_code,
                          err, settled));
          res = $sformatf(", %0.2f%% from %0d", err, settled);
        end
        if (i >= step_at) begin
          n_flag++;
          if (n_flag == 1) res = {res, ", first valid after the step"};
        end
      end
      $display("  %s: %0d code %0d ovf %b valid %b%s", tag, i, c_code, c_ovf, c_valid, res);
    end
    check(n_flag > 0, {tag, ": no valid code after the step"});
    trip_en = 1;
  endtask

  // ---------------------------------------------------------------- sequence
  initial begin
    // (e) at power-up, before any clock edge
    #1.0;
    case_name = "(e) power-up";
    check(rst_int === 1'b1 && rst_int_b === 1'b0, "rst_int not high while rst_n low at time 1 ns");
    #(4 * T + 3.3);
    rst_n = 1'b1;
    t_rstn_rise = $realtime;
    started = 1;

    // ---- (a) normal conversions
    case_name = "(a) normal";
    $display("case (a): normal conversions, code is count - 2 (R5), valid after three (R11, R19) and on agreement (R15)");
    trip_n = 20;
    trip_off = 17.3;
    next_conv();   // first conversion: check the reset after rst_n too
    check(c_ok && c_t_rel - t_rstn_rise >= N_RST * T - 0.01,
          $sformatf("reset after rst_n released only %0.1f ns later", c_t_rel - t_rstn_rise));
    check(c_ok && c_code == 15'd20 && c_code == c_edges - 3 && c_ovf === 1'b0,
          $sformatf("conversion 1: code %0d count %0d ovf %b", c_code, c_edges - 1, c_ovf));
    check(c_valid === 1'b0, "conversion 1 after rst_n flagged valid (R11)");
    $display("  conversion 1: code %0d valid %b", c_code, c_valid);
    normal_conv(20, 17.3, 0, "conversion 2");
    normal_conv(20, 17.3, 0, "conversion 3");
    normal_conv(20, 17.3, 1, "conversion 4");
    // R15: a code that differs from the one before by more than TOL is not flagged
    normal_conv(160, 0.5, 0, "200 nA (trip after edge 160, trip 0.5 ns after the edge)");
    normal_conv(160, 49.5, 1, "200 nA (trip after edge 160, trip 0.5 ns before the next edge)");
    normal_conv(640, 25.0, 0, "50 nA (trip after edge 640)");
    normal_conv(16000, 33.3, 0, "2 nA (trip after edge 16000)");
    normal_conv(1, 20.0, 0, "trip after edge 1");
    normal_conv(2, 20.0, 1, "trip after edge 2");

    // ---- (b) overflow
    case_name = "(b) overflow";
    $display("case (b): overflow, ovf with code 32767, never valid, then three not valid (R11, R15)");
    pulse_rst_n(3);
    normal_conv(160, 10.0, 0, "after rst_n 1");
    normal_conv(160, 10.0, 0, "after rst_n 2");
    normal_conv(160, 10.0, 0, "after rst_n 3");
    normal_conv(160, 10.0, 1, "after rst_n 4");
    trip_en = 0;
    next_conv();
    check(c_ok && c_ovf === 1'b1, "ovf not set when the comparator never trips");
    check(c_ok && c_code == 15'd32767, $sformatf("overflow code %0d, expected 32767", c_code));
    check(c_ok && c_edges - 1 == CNT_MAX, $sformatf("count at overflow %0d, expected 32767", c_edges - 1));
    check(c_valid === 1'b0, "overflow after a normal code flagged (R15)");
    check(c_valid_next === 1'b0, "valid longer than one cycle");
    $display("  overflow: code %0d ovf %b valid %b count %0d", c_code, c_ovf, c_valid, c_edges - 1);
    trip_en = 1;
    normal_conv(160, 10.0, 0, "1st after ovf");
    normal_conv(160, 10.0, 0, "2nd after ovf");
    normal_conv(160, 10.0, 0, "3rd after ovf");
    normal_conv(160, 10.0, 1, "4th after ovf");
    normal_conv(32765, 40.0, 0, "largest code 32765");
    normal_conv(32765, 40.0, 1, "largest code 32765 (again)");
    trip_n = 32766;
    trip_off = 10.0;
    next_conv();
    check(c_ok && c_ovf === 1'b1 && c_code == 15'd32767,
          $sformatf("trip after edge 32766: code %0d ovf %b, expected overflow", c_code, c_ovf));
    check(c_valid === 1'b0, "trip after edge 32766: overflow after a normal code flagged (R15)");
    normal_conv(32765, 40.0, 0, "1st after ovf (trip after edge 32765)");
    check(c_ovf === 1'b0, "ovf not cleared by a normal conversion");

    // ---- (c) slow comparator recovery
    case_name = "(c) slow recovery";
    $display("case (c): comparator high for 20 cycles after the reset starts (R8)");
    pulse_rst_n(2);
    rec_ns = 20 * T + 12.7;
    for (int i = 1; i <= 5; i++) begin
      normal_conv(160, 10.0, i >= 4, $sformatf("conversion %0d", i));
      if (i >= 2) begin   // the reset started at the DONE of the conversion before
        check(c_t_rel - t_cmp_fall > 2 * T && c_t_rel - t_cmp_fall <= 3 * T + 0.01,
              $sformatf("release %0.1f ns after the comparator fell, expected the 3rd edge (2 sync)",
                        c_t_rel - t_cmp_fall));
        check(c_rst_ns > rec_ns, $sformatf("reset %0.1f ns ended before the comparator recovered", c_rst_ns));
      end
    end
    $display("case (c2): recovery longer than the RESET limit: released unarmed, arms later (R8)");
    rec_ns = (N_RST_MAX + 40) * T + 12.7;
    normal_conv(160, 10.0, 1, "recovery 20 cycles (last)");
    normal_conv(160, 10.0, 1, "recovery 104 cycles");
    check(c_rst_ns <= (N_RST_MAX + 1) * T + 0.01,
          $sformatf("reset %0.1f ns longer than the RESET limit", c_rst_ns));
    rec_ns = 30.0;
    normal_conv(160, 10.0, 1, "recovery 104 cycles (again)");

    // ---- (d) comparator stuck high
    case_name = "(d) stuck high";
    $display("case (d): comparator stuck high: ovf, never code 0, never flagged (R8, R11, R15)");
    stuck_hi = 1;   // one cycle into the reset after the last DONE
    for (int i = 1; i <= 3; i++) begin
      next_conv();
      check(c_ok, $sformatf("stuck %0d: no conversion (reset waited forever?)", i));
      check(c_ok && c_ovf === 1'b1, $sformatf("stuck %0d: ovf %b", i, c_ovf));
      check(c_ok && c_code != 15'd0, $sformatf("stuck %0d: code 0", i));
      check(c_ok && c_code == 15'd32767, $sformatf("stuck %0d: code %0d, expected 32767", i, c_code));
      check(c_valid === 1'b0, $sformatf("stuck %0d: valid %b (R15, R11: none is flagged)", i, c_valid));
      check(c_rst_ns >= N_RST * T - 0.01 && c_rst_ns <= (N_RST_MAX + 1) * T + 0.01,
            $sformatf("stuck %0d: reset %0.1f ns", i, c_rst_ns));
      $display("  stuck %0d: code %0d ovf %b valid %b reset %0.0f ns", i, c_code, c_ovf, c_valid, c_rst_ns);
    end
    pulse_rst_n(2);   // stuck from rst_n: nothing is ever flagged
    for (int i = 1; i <= 2; i++) begin
      next_conv();
      check(c_ok && c_ovf === 1'b1 && c_code != 15'd0 && c_valid === 1'b0,
            $sformatf("stuck after rst_n %0d: code %0d ovf %b valid %b", i, c_code, c_ovf, c_valid));
    end
    stuck_hi = 0;   // the fault clears during a reset: the comparator reads VINT = 0 again
    cmp = 1'b0;
    normal_conv(160, 10.0, 0, "1st after stuck");
    normal_conv(160, 10.0, 0, "2nd after stuck");
    normal_conv(160, 10.0, 0, "3rd after stuck");
    normal_conv(160, 10.0, 1, "4th after stuck");

    case_name = "(d) stuck low";
    $display("case (d2): comparator stuck low: ovf at a full count every time, never flagged (R8, R15)");
    stuck_lo = 1;   // one cycle into the reset after the last DONE
    for (int i = 1; i <= 3; i++) begin
      next_conv();
      check(c_ok, $sformatf("stuck low %0d: no conversion", i));
      check(c_ok && c_ovf === 1'b1 && c_code == 15'd32767,
            $sformatf("stuck low %0d: code %0d ovf %b, expected overflow", i, c_code, c_ovf));
      check(c_ok && c_edges - 1 == CNT_MAX,
            $sformatf("stuck low %0d: stopped at count %0d, expected 32767 (false stop)", i, c_edges - 1));
      check(c_valid === 1'b0, $sformatf("stuck low %0d: valid %b (R15, R11: none is flagged)", i, c_valid));
      check(c_rst_ns >= N_RST * T - 0.01 && c_rst_ns <= (N_RST + 1) * T + 0.01,
            $sformatf("stuck low %0d: reset %0.1f ns, expected %0d cycles", i, c_rst_ns, N_RST));
      $display("  stuck low %0d: code %0d ovf %b valid %b count %0d reset %0.0f ns", i, c_code, c_ovf,
               c_valid, c_edges - 1, c_rst_ns);
    end
    stuck_lo = 0;
    normal_conv(160, 10.0, 0, "1st after stuck low");
    normal_conv(160, 10.0, 0, "2nd after stuck low");
    normal_conv(160, 10.0, 0, "3rd after stuck low");
    normal_conv(160, 10.0, 1, "4th after stuck low");

    // ---- (e) rst_n in the middle of a conversion
    case_name = "(e) rst_n";
    $display("case (e): rst_n low forces rst_int high at once, resets the state (R8, R11)");
    trip_n = 640;
    trip_off = 25.0;
    @(negedge rst_int);
    #(100 * T + 13.7);
    check(rst_int === 1'b0, "not integrating before the rst_n test");
    pulse_rst_n(5);
    normal_conv(640, 25.0, 0, "after rst_n 1");
    check(c_t_rel - t_rstn_rise >= N_RST * T - 0.01,
          $sformatf("released %0.1f ns after rst_n rose", c_t_rel - t_rstn_rise));
    normal_conv(640, 25.0, 0, "after rst_n 2");
    normal_conv(640, 25.0, 0, "after rst_n 3");
    normal_conv(640, 25.0, 1, "after rst_n 4");

    // ---- (f) underflow clamp
    case_name = "(f) clamp";
    $display("case (f): comparator rises again at the release edge: count 1, code clamped to 0");
    rec_ns = 20 * T + 12.7;   // the reset ends on the synchroniser, 3 edges after the fall
    normal_conv(640, 25.0, 1, "recovery 30 ns (last)");
    glitch = 1;               // the reset after this DONE, with the 20-cycle recovery
    allow_code0 = 1;
    next_conv();
    check(c_ok && c_edges - 1 == 1, $sformatf("count at stop %0d, expected 1", c_edges - 1));
    check(c_ok && c_code == 15'd0 && c_ovf === 1'b0,
          $sformatf("code %0d ovf %b, expected 0 (clamped, not wrapped)", c_code, c_ovf));
    check(c_valid === 1'b0, "code 0 after code 640 flagged (R15)");
    $display("  glitch: code %0d ovf %b valid %b count %0d", c_code, c_ovf, c_valid, c_edges - 1);
    glitch = 0;
    rec_ns = 30.0;
    @(negedge clk);
    allow_code0 = 0;
    normal_conv(640, 25.0, 0, "after the glitch");
    normal_conv(640, 25.0, 1, "after the glitch (again)");

    // ---- (g) R15 tolerance at its edges
    case_name = "(g) tolerance";
    $display("case (g): TOL = (code >> 7) + 1 of the new code (R15)");
    normal_conv(646, 25.0, 1, "646 after 640: 6 = TOL 6");
    normal_conv(639, 25.0, 0, "639 after 646: 7 > TOL 5");
    normal_conv(644, 25.0, 1, "644 after 639: 5 < TOL 6");
    normal_conv(634, 25.0, 0, "634 after 644: 10 > TOL 5");
    normal_conv(640, 25.0, 1, "640 after 634: 6 = TOL 6 (TOL of the new code)");
    normal_conv(634, 25.0, 0, "634 after 640: 6 > TOL 5 (TOL of the new code)");
    normal_conv(16000, 25.0, 0, "16000 after 634");
    normal_conv(16127, 25.0, 0, "16127 after 16000: 127 > TOL 126");
    normal_conv(16001, 25.0, 1, "16001 after 16127: 126 = TOL 126");
    normal_conv(16128, 25.0, 1, "16128 after 16001: 127 = TOL 127");

    // ---- (h) light steps
    case_name = "(h) steps";
    $display("case (h): light steps; a flagged code within 1.5%% of the settled code (R11, R15)");
    sq = '{160, 160, DARK, DARK, DARK, 700, 660, 643, 640, 640, 640};
    step_case("dark to 50 nA, first codes high", 2);
    sq = '{DARK, DARK, 400, 604, 630, 638, 640, 640};
    step_case("dark to 50 nA, stored charge dumped, then low", 2);
    sq = '{DARK, DARK, 200, 180, 173, 165, 161, 160, 160};
    step_case("dark to 200 nA, 173 (+8%) after the three of R11", 2);
    // the channel on transistors, dark to 50 nA at tt (step bench case 1): the CMI's wake-up leaves the
    // second and third codes 2.7% high; under two unflagged conversions 677 was flagged (R19)
    sq = '{DARK, DARK, 1692, 679, 677, 659, 659, 659};
    step_case("dark to 50 nA, CMI wake-up: 679, 677 (+2.7%) before 659", 2);
    sq = '{160, 160, 160, 900, 15300, 15990, 16000, 16000};
    step_case("200 nA to 2 nA, cut conversion 900", 3);
    sq = '{160, 160, 160, 11200, 15500, 15990, 16000, 16000};
    step_case("200 nA to 2 nA, cut conversion 11200 (-30%)", 3);
    sq = '{16000, 16000, 16000, 8100, 161, 160, 160};
    step_case("2 nA to 200 nA", 3);

    check(n_xchk > 1000, $sformatf("(r) only %0d unknown-value checks ran", n_xchk));
    check(n_rchk >= 8, $sformatf("(r) only %0d reset-value checks ran before the first release", n_rchk));
    $display("reset test: %0d unknown-value checks, %0d reset-value checks before the first release",
             n_xchk, n_rchk);
    report();
  end

endmodule
