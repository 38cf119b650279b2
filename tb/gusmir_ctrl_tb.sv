// gusmir_ctrl_tb: self-checking bench of the GUSMIR conversion controller (Icarus, -g2012).
`timescale 1ns/1ps

module gusmir_ctrl_tb;

  localparam real T         = 50.0;      // 20 MHz clock period, ns
  localparam int  CNT_MAX   = 32767;     // count at which a conversion overflows
  localparam int  N_RST     = 8;         // minimum reset length, cycles
  localparam int  N_RST_HI  = 16;        // minimum reset length in the high range, cycles
  localparam int  N_RST_MAX = 128;       // RESET limit for a comparator stuck high (RTL)
  localparam int  N_PRE     = 64;        // preset clocks after the reset synchroniser's release (RTL)
  localparam int  PRE_FALL  = 2 + N_PRE; // the rising edge after rst_n rises at which pre falls
  localparam real TMO       = 40000 * T; // longest wait for any event (> 1 + 128 + 32768 cycles)
  localparam real C_LO      = 2.0e-12;   // F, low range (C1)
  localparam real C_HI      = 19.5e-12;  // F, high range (C1 + C2)
  localparam real V_TH      = 0.8;       // V
  localparam real T_D       = 12.3;      // ns, comparator delay in the current-driven model

  logic        clk   = 1'b0;
  logic        rst_n = 1'b0;
  logic        cmp   = 1'b1;
  logic [1:0]  mode  = 2'b01;            // cases (a) to (h): low range
  wire         rst_int, rst_int_b, hi, hi_b, range, valid, ovf, pre;
  wire  [14:0] code;

  gusmir_ctrl dut (
      .clk(clk), .rst_n(rst_n), .cmp(cmp), .mode(mode), .rst_int(rst_int), .rst_int_b(rst_int_b),
      .hi(hi), .hi_b(hi_b), .code(code), .range(range), .valid(valid), .ovf(ovf), .pre(pre));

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
  bit  use_i     = 0;       // (i) to (m): trip time from the current and the range
  real i_ph      = 100e-9;  // A
  real dither_ns = 0.0;     // added to the trip time of the current-driven model

  // Trip time after the release edge, ns, for the current-driven model.
  function automatic real t_trip(input bit rng);
    return (rng ? C_HI : C_LO) * V_TH / i_ph * 1e9 + T_D + dither_ns;
  endfunction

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
    real t_wait;
    @(negedge rst_int);
    t_wait = use_i ? t_trip(hi) : trip_n * T + trip_off;
    if (trip_en && !stuck_hi && !stuck_lo) begin
      fork : trip_wait
        #(t_wait) cmp = 1'b1;
        @(posedge rst_int);
      join_any
      disable trip_wait;
    end
  end

  // ---------------------------------------------------------------- monitors
  real t_rst_rise = 0.0;
  bit  rst_by_done = 0;     // the reset in progress started at a DONE entry (rst_n high)
  always @(posedge rst_int) begin
    t_rst_rise = $realtime;
    rst_by_done = (rst_n === 1'b1);
  end
  always @(negedge rst_n) rst_by_done = 0;   // also when rst_n falls inside a reset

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
    xchk(15'(hi), "hi", at);
    xchk(15'(hi_b), "hi_b", at);
    xchk(code, "code", at);
    xchk(15'(range), "range", at);
    xchk(15'(valid), "valid", at);
    xchk(15'(ovf), "ovf", at);
    xchk(15'(pre), "pre", at);
  endtask
  initial #0.001 xchk_all("1 ps after time 0");
  wire [22:0] outs = {pre, rst_int, rst_int_b, hi, hi_b, range, valid, ovf, code};  // one test, then the report
  always @(clk)
    if ($isunknown(outs)) xchk_all("at a clock edge");
    else n_xchk += 9;
  always @(rst_int)   xchk(15'(rst_int), "rst_int", "on a change");
  always @(rst_int_b) xchk(15'(rst_int_b), "rst_int_b", "on a change");
  always @(hi)        xchk(15'(hi), "hi", "on a change");
  always @(hi_b)      xchk(15'(hi_b), "hi_b", "on a change");
  always @(code)      xchk(code, "code", "on a change");
  always @(range)     xchk(15'(range), "range", "on a change");
  always @(valid)     xchk(15'(valid), "valid", "on a change");
  always @(ovf)       xchk(15'(ovf), "ovf", "on a change");
  always @(pre)       xchk(15'(pre), "pre", "on a change");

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
        if (!(rst_int === 1'b1 && rst_int_b === 1'b0 && hi === 1'b0 && hi_b === 1'b1 && code === 15'd0 &&
              range === 1'b0 && valid === 1'b0 && ovf === 1'b0))
          check(0, $sformatf({"(r) before the first release: rst_int %b rst_int_b %b hi %b hi_b %b code %b ",
                              "range %b valid %b ovf %b"}, rst_int, rst_int_b, hi, hi_b, code, range, valid, ovf));
      end
    end

  always @(rst_int or rst_int_b) begin
    #0.001;
    check(rst_int_b === ~rst_int, "rst_int_b is not the complement of rst_int");
  end

  // (s) range switches. hi and hi_b are registered: each change is checked where it happens.
  int  n_hi_chg = 0, n_hi_rel = 0, n_lo_rel = 0;
  real t_hib_fall = -1.0;
  // Each change is judged 1 ps later, once rst_int and the reset's start time have settled.
  always @(hi) begin : hi_mon
    real t_chg;
    bit  by_rst_n;
    t_chg = $realtime;
    by_rst_n = (rst_n !== 1'b1);
    #0.001;
    if (started && !by_rst_n) begin
      n_hi_chg++;
      check(rst_int === 1'b1 && t_rst_rise < t_chg,
            $sformatf("(s) hi changed to %b outside reset", hi));
      if (rst_by_done)
        check(t_chg - t_rst_rise > T - 0.01 && t_chg - t_rst_rise < T + 0.01,
              $sformatf("(s) hi changed %0.3f ns after the reset started, not in its second cycle",
                        t_chg - t_rst_rise));
    end
  end
  always @(hi_b) begin : hib_mon
    real t_chg;
    bit  by_rst_n;
    t_chg = $realtime;
    by_rst_n = (rst_n !== 1'b1);
    #0.001;
    if (started && !by_rst_n) begin
      if (hi_b === 1'b1)
        check(rst_int === 1'b1 && t_chg == t_rst_rise && rst_by_done,
              "(s) hi_b rose other than at a DONE entry");
      else begin
        t_hib_fall = t_chg;
        check(rst_int === 1'b1 && t_rst_rise < t_chg, "(s) hi_b fell outside reset");
        check(hi === 1'b1, "(s) hi_b fell in the low range");
        check(t_chg - t_rst_rise >= 12 * T - 0.01,
              $sformatf("(s) hi_b high only %0.1f ns of the reset", t_chg - t_rst_rise));
      end
    end
  end
  always @(range) begin : range_mon
    real t_chg;
    bit  by_rst_n;
    t_chg = $realtime;
    by_rst_n = (rst_n !== 1'b1);
    #0.001;
    if (started && !by_rst_n)
      check(t_chg == t_rst_rise && rst_by_done, "(s) range changed other than at a DONE entry");
  end
  always @(hi or hi_b) begin
    #0.001;
    check(!(hi === 1'b0 && hi_b === 1'b0), "(s) hi and hi_b both low: C2 floating");
  end
  always @(posedge rst_int) begin
    #0.001;
    check(hi_b === 1'b1, "(s) hi_b not high at the start of a reset");
  end
  always @(negedge rst_int) begin
    if (started && rst_n === 1'b1) begin
      if (hi === 1'b1) begin
        n_hi_rel++;
        check(hi_b === 1'b0 && $realtime - t_hib_fall >= 3 * T - 0.01,
              $sformatf("(s) high-range release: hi_b %b, low for %0.1f ns", hi_b, $realtime - t_hib_fall));
        check($realtime - t_rst_rise >= N_RST_HI * T - 0.01,
              $sformatf("(s) high-range reset lasted %0.1f ns < %0d cycles", $realtime - t_rst_rise,
                        N_RST_HI));
      end else begin
        n_lo_rel++;
        check(hi_b === 1'b1, "(s) low-range release with hi_b low");
        check($realtime - t_rst_rise >= N_RST * T - 0.01,
              $sformatf("(s) low-range reset lasted %0.1f ns < %0d cycles", $realtime - t_rst_rise, N_RST));
      end
    end
  end

  // (p) IN preset, watched for the whole run against a reference: high from time 0 and at once
  // when rst_n falls, low from rising clock edge PRE_FALL after rst_n rises (N_PRE edges after the
  // edge that releases the reset synchroniser) until rst_n falls.
  // Each change of pre or of the reference, and every clock edge, is judged 1 ps later.
  logic pre_ref = 1'b1;
  int   pre_edges = 0;          // rising clock edges since rst_n rose
  int   n_pchk = 0, n_pre_fall = 0, n_rstn_rise = 0;
  always @(negedge rst_n) begin
    pre_ref = 1'b1;
    pre_edges = 0;
  end
  always @(posedge rst_n) n_rstn_rise++;
  always @(posedge clk)
    if (rst_n === 1'b1 && pre_ref === 1'b1) begin
      pre_edges++;
      if (pre_edges == PRE_FALL) pre_ref = 1'b0;
    end
  always @(negedge pre) if (rst_n === 1'b1) begin
    n_pre_fall++;
    check(clk === 1'b1 && pre_edges == PRE_FALL,
          $sformatf("(p) pre fell with clk %b, %0d edges after rst_n rose", clk, pre_edges));
  end
  task automatic pchk(input string at);
    #0.001;
    n_pchk++;
    check(pre === pre_ref, $sformatf("(p) pre %b %s, expected %b (rst_n %b, %0d edges since it rose)",
                                     pre, at, pre_ref, rst_n, pre_edges));
  endtask
  always @(pre)     pchk("on a change");
  always @(pre_ref) pchk("when the reference changed");
  always @(clk)     pchk("at a clock edge");
  always @(rst_n)   pchk("when rst_n changed");
  initial           pchk("1 ps after time 0");

  // ---------------------------------------------------------------- conversion observer
  // Call while rst_int is high (after rst_n or after the previous DONE). Waits for the release,
  // counts clock periods to the DONE edge, samples the outputs in the DONE cycle and the next.
  // The controller reads mode when a conversion ends (one cycle after DONE), for the conversion
  // after it: nx_cal is the tb's mode at that point, c_cal the one the observed conversion ran in.
  real         c_t_rel, c_rst_ns;
  int          c_edges;
  logic [14:0] c_code;
  logic        c_ovf, c_valid, c_valid_next, c_range, c_hi_rel;
  bit          c_ok, c_cal, nx_cal = 0;
  int          n_pre_conv[4] = '{0, 0, 0, 0};   // conversions after the preset, pre low, by mode
  int          n_pre_ovl = 0;                    // conversions released during the preset
  logic        c_pre_rel;                        // pre at the release

  task automatic next_conv();
    c_ok = 0;
    c_edges = 0;
    c_code = 'x; c_ovf = 'x; c_valid = 'x; c_valid_next = 'x; c_range = 'x; c_hi_rel = 'x;
    c_cal = nx_cal;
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
    c_hi_rel = hi;
    c_pre_rel = pre;
    check(pre === pre_ref, $sformatf("(p) pre %b at the release in mode %b, expected %b", pre, mode, pre_ref));
    if (pre_ref === 1'b1) n_pre_ovl++;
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
    c_range = range;
    check(pre === pre_ref, $sformatf("(p) pre %b in DONE in mode %b, expected %b", pre, mode, pre_ref));
    if (c_pre_rel === 1'b0) begin
      check(pre === 1'b0, $sformatf("(p) pre %b in DONE in mode %b after a release with pre low", pre, mode));
      n_pre_conv[mode]++;
    end
    check(c_range === c_hi_rel, $sformatf("range %b, but hi was %b at the release", c_range, c_hi_rel));
    @(negedge clk);
    c_valid_next = valid;
    nx_cal = (mode == 2'b11);
    c_ok = 1;
  endtask

  // One normal conversion with its checks. exp_valid: whether the wake-up rule lets it be flagged.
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
    check(c_valid === exp_valid, $sformatf("%s: valid %b, expected %b", tag, c_valid, exp_valid));
    check(c_valid_next === 1'b0, {tag, ": valid longer than one cycle"});
    check(c_rst_ns >= N_RST * T - 0.01,
          $sformatf("%s: reset lasted %0.1f ns < %0d cycles", tag, c_rst_ns, N_RST));
    $display("  %s: code %0d valid %b ovf %b, count %0d, reset %0.0f ns", tag, c_code, c_valid,
             c_ovf, c_edges - 1, c_rst_ns);
  endtask

  // rst_n pulse starting at a time that is not a clock edge; checks (e) on the way.
  real t_rstn_rise = 0.0;
  task automatic pulse_rst_n(input int low_cycles);
    @(negedge clk);
    #7.1;
    check(pre === pre_ref, $sformatf("(p) pre %b before rst_n fell, expected %b", pre, pre_ref));
    rst_n = 1'b0;
    #0.001;
    check(pre === 1'b1, "(p) pre not high 1 ps after rst_n fell");
    check(rst_int === 1'b1 && rst_int_b === 1'b0, "(e) rst_int not high 1 ps after rst_n fell");
    check(hi === 1'b0 && hi_b === 1'b1, "(e) hi not low and hi_b not high 1 ps after rst_n fell");
    check(valid === 1'b0 && ovf === 1'b0 && code === 15'd0 && range === 1'b0, "(e) state not reset by rst_n");
    repeat (low_cycles) begin
      @(posedge clk);
      #0.001;
      check(rst_int === 1'b1 && rst_int_b === 1'b0, "(e) rst_int fell while rst_n low");
      check(hi === 1'b0 && hi_b === 1'b1, "(e) hi or hi_b moved while rst_n low");
      check(pre === 1'b1, "(p) pre fell while rst_n low");
    end
    #13.3;
    rst_n = 1'b1;
    t_rstn_rise = $realtime;
    nx_cal = (mode == 2'b11);
  endtask

  // One light step as a sequence of trip counts sq (DARK: no trip). step_at is the index of the
  // first conversion after the step (the one it cuts). Every code follows its trip count; a
  // flagged code lies within ERR_MAX of the settled code of its light level (the entry before
  // step_at, or the last entry); a flagged code comes at or after step_at.
  localparam int  DARK    = -1;
  localparam real ERR_MAX = 1.5;   // %: first valid code after a step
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

  // ---------------------------------------------------------------- current-driven conversions
  // Reference of the flag rules for cases (i) to (m): the conversion before ([0]) and the one
  // before that ([1]).
  int sb_supp = 3;
  int sb_code[2];
  bit sb_ovf[2], sb_rng[2];

  task automatic sb_reset();
    sb_supp = 3;
    sb_code = '{0, 0};
    sb_ovf  = '{0, 0};
    sb_rng  = '{0, 0};
  endtask

  task automatic sb_next(input int cd, input bit ov, input bit rg, input bit cal, output bit flag);
    int k, d;
    k = cal ? 1 : 0;
    d = (cd > sb_code[k]) ? cd - sb_code[k] : sb_code[k] - cd;
    flag = !ov && sb_supp == 0 && sb_rng[k] == rg && !sb_ovf[k] && d <= (cd >> 7) + 1;
    if (ov) sb_supp = 3;
    else if (sb_supp > 0) sb_supp--;
    sb_code[1] = sb_code[0]; sb_ovf[1] = sb_ovf[0]; sb_rng[1] = sb_rng[0];
    sb_code[0] = cd;         sb_ovf[0] = ov;         sb_rng[0] = rg;
  endtask

  // Current for a trip t_c clock periods after the release in range r (before dither).
  function automatic real i_at(input real t_c, input bit r);
    return (r ? C_HI : C_LO) * V_TH / ((t_c * T - T_D) * 1e-9);
  endfunction

  // One conversion at the current i_a (0: dark) in the expected range exp_rng: range, code and
  // ovf from the model, valid from the reference.
  int  n_iconv = 0, n_flag_i = 0;
  task automatic iconv(input real i_a, input bit exp_rng, input string tag);
    int  n;
    real t, fr;
    bit  exp_ovf, exp_v;
    i_ph = (i_a > 0.0) ? i_a : 1e-9;
    trip_en = (i_a > 0.0);
    next_conv();
    check(c_ok, {tag, ": conversion did not complete"});
    if (!c_ok) return;
    n_iconv++;
    if (i_a > 0.0 && !stuck_hi) begin
      t  = t_trip(exp_rng);
      n  = int'($floor(t / T));
      fr = t - n * T;
      check(fr > 0.2 && fr < T - 0.2, $sformatf("%s: bench error, trip %0.2f ns from a clock edge", tag, fr));
      exp_ovf = (n >= CNT_MAX - 1);
    end else begin
      n = CNT_MAX;
      exp_ovf = 1;
    end
    if (exp_ovf) n = CNT_MAX;
    sb_next(n, exp_ovf, exp_rng, c_cal, exp_v);
    check(c_range === exp_rng, $sformatf("%s: range %b, expected %b", tag, c_range, exp_rng));
    check(c_ovf === exp_ovf && int'(c_code) == n,
          $sformatf("%s: code %0d ovf %b, expected %0d ovf %b", tag, c_code, c_ovf, n, exp_ovf));
    check(c_valid === exp_v, $sformatf("%s: valid %b, expected %b", tag, c_valid, exp_v));
    check(c_valid_next === 1'b0, {tag, ": valid longer than one cycle"});
    if (c_valid === 1'b1) n_flag_i++;
    $display("  %s: %0.2f nA, range %b code %0d ovf %b valid %b, reset %0.0f ns", tag, i_a * 1e9,
             c_range, c_code, c_ovf, c_valid, c_rst_ns);
  endtask

  // A current held for n conversions; the ranges expected are rngs (one a conversion). Counts
  // the range changes inside the hold; dith alternates the trip by +-dith ns, starting with +.
  task automatic hold(input real i_a, input string rngs, input real dith, input int max_chg, input string tag);
    int  chg = 0;
    bit  r, last;
    for (int k = 0; k < rngs.len(); k++) begin
      r = (rngs[k] == "H");
      dither_ns = (k % 2 == 0) ? dith : -dith;
      iconv(i_a, r, $sformatf("%s %0d", tag, k + 1));
      if (k > 0 && c_range !== last) chg++;
      last = c_range;
    end
    dither_ns = 0.0;
    check(chg <= max_chg, $sformatf("%s: %0d range changes, at most %0d (chatter)", tag, chg, max_chg));
    $display("  %s: %0d range changes in %0d conversions", tag, chg, rngs.len());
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
    $display("case (a): normal conversions, code is count - 2, valid after three and on agreement");
    trip_n = 20;
    trip_off = 17.3;
    next_conv();   // first conversion: check the reset after rst_n too
    check(c_ok && c_t_rel - t_rstn_rise >= N_RST * T - 0.01,
          $sformatf("reset after rst_n released only %0.1f ns later", c_t_rel - t_rstn_rise));
    check(c_ok && c_code == 15'd20 && c_code == c_edges - 3 && c_ovf === 1'b0,
          $sformatf("conversion 1: code %0d count %0d ovf %b", c_code, c_edges - 1, c_ovf));
    check(c_valid === 1'b0, "conversion 1 after rst_n flagged valid");
    $display("  conversion 1: code %0d valid %b", c_code, c_valid);
    normal_conv(20, 17.3, 0, "conversion 2");
    normal_conv(20, 17.3, 0, "conversion 3");
    normal_conv(20, 17.3, 1, "conversion 4");
    // agreement rule: a code that differs from the one before by more than TOL is not flagged
    normal_conv(160, 0.5, 0, "200 nA (trip after edge 160, trip 0.5 ns after the edge)");
    normal_conv(160, 49.5, 1, "200 nA (trip after edge 160, trip 0.5 ns before the next edge)");
    normal_conv(640, 25.0, 0, "50 nA (trip after edge 640)");
    normal_conv(16000, 33.3, 0, "2 nA (trip after edge 16000)");
    normal_conv(1, 20.0, 0, "trip after edge 1");
    normal_conv(2, 20.0, 1, "trip after edge 2");

    // ---- (b) overflow
    case_name = "(b) overflow";
    $display("case (b): overflow, ovf with code 32767, never valid, then three not valid");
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
    check(c_valid === 1'b0, "overflow after a normal code flagged");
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
    check(c_valid === 1'b0, "trip after edge 32766: overflow after a normal code flagged");
    normal_conv(32765, 40.0, 0, "1st after ovf (trip after edge 32765)");
    check(c_ovf === 1'b0, "ovf not cleared by a normal conversion");

    // ---- (c) slow comparator recovery
    case_name = "(c) slow recovery";
    $display("case (c): comparator high for 20 cycles after the reset starts");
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
    $display("case (c2): recovery longer than the RESET limit: released unarmed, arms later");
    rec_ns = (N_RST_MAX + 40) * T + 12.7;
    normal_conv(160, 10.0, 1, "recovery 20 cycles (last)");
    normal_conv(160, 10.0, 1, "recovery 104 cycles");
    check(c_rst_ns <= (N_RST_MAX + 1) * T + 0.01,
          $sformatf("reset %0.1f ns longer than the RESET limit", c_rst_ns));
    rec_ns = 30.0;
    normal_conv(160, 10.0, 1, "recovery 104 cycles (again)");

    // ---- (d) comparator stuck high
    case_name = "(d) stuck high";
    $display("case (d): comparator stuck high: ovf, never code 0, never flagged");
    stuck_hi = 1;   // one cycle into the reset after the last DONE
    for (int i = 1; i <= 3; i++) begin
      next_conv();
      check(c_ok, $sformatf("stuck %0d: no conversion (reset waited forever?)", i));
      check(c_ok && c_ovf === 1'b1, $sformatf("stuck %0d: ovf %b", i, c_ovf));
      check(c_ok && c_code != 15'd0, $sformatf("stuck %0d: code 0", i));
      check(c_ok && c_code == 15'd32767, $sformatf("stuck %0d: code %0d, expected 32767", i, c_code));
      check(c_valid === 1'b0, $sformatf("stuck %0d: valid %b (agreement and wake-up rules: none is flagged)", i, c_valid));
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
    $display("case (d2): comparator stuck low: ovf at a full count every time, never flagged");
    stuck_lo = 1;   // one cycle into the reset after the last DONE
    for (int i = 1; i <= 3; i++) begin
      next_conv();
      check(c_ok, $sformatf("stuck low %0d: no conversion", i));
      check(c_ok && c_ovf === 1'b1 && c_code == 15'd32767,
            $sformatf("stuck low %0d: code %0d ovf %b, expected overflow", i, c_code, c_ovf));
      check(c_ok && c_edges - 1 == CNT_MAX,
            $sformatf("stuck low %0d: stopped at count %0d, expected 32767 (false stop)", i, c_edges - 1));
      check(c_valid === 1'b0, $sformatf("stuck low %0d: valid %b (agreement and wake-up rules: none is flagged)", i, c_valid));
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
    $display("case (e): rst_n low forces rst_int high at once, resets the state");
    trip_n = 640;
    trip_off = 25.0;
    @(negedge rst_int);
    #(100 * T + 13.7);
    check(rst_int === 1'b0, "not integrating before the rst_n test");
    check(pre === 1'b0, "(p) pre not low in the conversion before the rst_n test");
    pulse_rst_n(5);   // mid-conversion: pre high at once (checked in pulse_rst_n)
    // pre: high 1 ps after each edge up to PRE_FALL - 1 after rst_n rose, low 1 ps after PRE_FALL,
    // while the first conversion runs
    fork
      begin
        int n_hi;
        n_hi = 0;
        repeat (PRE_FALL - 1) begin
          @(posedge clk);
          #0.001;
          if (pre === 1'b1) n_hi++;
        end
        check(n_hi == PRE_FALL - 1,
              $sformatf("(p) pre high 1 ps after only %0d of the first %0d edges after rst_n rose", n_hi,
                        PRE_FALL - 1));
        @(posedge clk);
        #0.001;
        check(pre === 1'b0, $sformatf("(p) pre not low 1 ps after edge %0d after rst_n rose", PRE_FALL));
        $display("  pre high after %0d edges after rst_n rose, low after edge %0d (%0.1f ns after the rise)",
                 n_hi, PRE_FALL, $realtime - 0.001 - t_rstn_rise);
      end
    join_none
    normal_conv(640, 25.0, 0, "after rst_n 1");
    check(c_t_rel - t_rstn_rise >= N_RST * T - 0.01 && c_t_rel - t_rstn_rise <= (N_RST + 4) * T,
          $sformatf("released %0.1f ns after rst_n rose", c_t_rel - t_rstn_rise));
    check(c_pre_rel === 1'b1, "(p) the first conversion after rst_n not released during the preset");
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
    check(c_valid === 1'b0, "code 0 after code 640 flagged");
    $display("  glitch: code %0d ovf %b valid %b count %0d", c_code, c_ovf, c_valid, c_edges - 1);
    glitch = 0;
    rec_ns = 30.0;
    @(negedge clk);
    allow_code0 = 0;
    normal_conv(640, 25.0, 0, "after the glitch");
    normal_conv(640, 25.0, 1, "after the glitch (again)");

    // ---- (g) the agreement rule's tolerance at its edges
    case_name = "(g) tolerance";
    $display("case (g): TOL = (code >> 7) + 1 of the new code");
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
    $display("case (h): light steps; a flagged code within 1.5%% of the settled code");
    sq = '{160, 160, DARK, DARK, DARK, 700, 660, 643, 640, 640, 640};
    step_case("dark to 50 nA, first codes high", 2);
    sq = '{DARK, DARK, 400, 604, 630, 638, 640, 640};
    step_case("dark to 50 nA, stored charge dumped, then low", 2);
    sq = '{DARK, DARK, 200, 180, 173, 165, 161, 160, 160};
    step_case("dark to 200 nA, 173 (+8%) after the three of the wake-up rule", 2);
    // the channel on transistors, dark to 50 nA at tt (step bench case 1): the CMI's wake-up leaves the
    // second and third codes 2.7% high; under two unflagged conversions 677 was flagged
    sq = '{DARK, DARK, 1692, 679, 677, 659, 659, 659};
    step_case("dark to 50 nA, CMI wake-up: 679, 677 (+2.7%) before 659", 2);
    sq = '{160, 160, 160, 900, 15300, 15990, 16000, 16000};
    step_case("200 nA to 2 nA, cut conversion 900", 3);
    sq = '{160, 160, 160, 11200, 15500, 15990, 16000, 16000};
    step_case("200 nA to 2 nA, cut conversion 11200 (-30%)", 3);
    sq = '{16000, 16000, 16000, 8100, 161, 160, 160};
    step_case("2 nA to 200 nA", 3);

    // ---- (i) auto-ranging across the overlap
    case_name = "(i) auto";
    $display("case (i): auto, up after a low code below 125, down after a high code above 1600");
    use_i = 1;
    mode = 2'b00;
    pulse_rst_n(2);
    sb_reset();
    hold(100e-9, "LLLL", 0.0, 0, "100 nA");
    hold(400e-9, "LHH", 0.0, 1, "400 nA, low code 80: up");
    hold(100e-9, "HLL", 0.0, 1, "100 nA, high code 3120: down");
    hold(400e-9, "L", 0.0, 0, "400 nA, low code 80: up");
    hold(i_at(80.5, 1), "HH", 0.0, 0, "step to 3.9 uA with the range: high code 80 after low code 80");
    check(c_valid === 1'b1, "a high code that agrees with the high code before not flagged");
    hold(1e-6, "HH", 0.0, 0, "1 uA");
    hold(2e-6, "HH", 0.0, 0, "2 uA");
    hold(150e-9, "HLL", 0.0, 1, "150 nA, high code 2080: down");
    hold(20e-9, "LL", 0.0, 0, "20 nA");
    hold(2e-9, "LL", 0.0, 0, "2 nA");

    // ---- (j) a current held at each threshold
    case_name = "(j) thresholds";
    $display("case (j): currents held at the thresholds: at most one range change (no chatter)");
    pulse_rst_n(2);
    sb_reset();
    hold(i_at(125.5, 0), "LLLLLLLLLL", 0.0, 0, "low code 125");
    hold(i_at(124.5, 0), "LHHHHHHHHH", 0.0, 1, "low code 124");
    hold(i_at(1600.5, 1), "HHHHHHHHHH", 0.0, 0, "high code 1600");
    hold(i_at(1601.5, 1), "HLLLLLLLLL", 0.0, 1, "high code 1601");
    hold(i_at(125.0, 0), "LLHHHHHHHH", 15.0, 1, "low code 125 / 124 dithered");
    hold(i_at(1601.0, 1), "HHLLLLLLLL", -15.0, 1, "high code 1600 / 1601 dithered");

    // ---- (k) overflow in each range, auto
    case_name = "(k) overflow";
    $display("case (k): auto, a low overflow stays low, a high overflow moves to low");
    hold(100e-9, "LLLL", 0.0, 0, "100 nA");
    hold(0.0, "LL", 0.0, 0, "dark, low range");
    hold(100e-9, "LLLL", 0.0, 0, "100 nA after a low overflow");
    hold(1e-6, "LHHHH", 0.0, 1, "1 uA");
    hold(0.0, "HLL", 0.0, 1, "dark, high range");
    hold(1e-6, "LHHHH", 0.0, 1, "1 uA after a high overflow");

    // ---- (l) forced modes
    case_name = "(l) forced";
    $display("case (l): forced high (10) and low (01); a mode change is read when a conversion ends");
    mode = 2'b10;
    pulse_rst_n(2);
    sb_reset();
    hold(1e-6, "HHHH", 0.0, 0, "forced high, 1 uA");
    hold(100e-9, "HHH", 0.0, 0, "forced high, 100 nA (high code 3120)");
    hold(0.0, "HH", 0.0, 0, "forced high, dark");
    hold(2e-6, "HHHH", 0.0, 0, "forced high, 2 uA");
    rec_ns = 30 * T + 12.7;   // the reset waits for the comparator beyond its 16 cycles
    hold(2e-6, "HH", 0.0, 0, "forced high, recovery 30 cycles");
    check(c_rst_ns > rec_ns, $sformatf("reset %0.1f ns ended before the comparator recovered", c_rst_ns));
    rec_ns = 30.0;
    stuck_hi = 1;             // one cycle into the reset after the last DONE
    hold(0.0, "H", 0.0, 0, "forced high, comparator stuck high");
    check(c_rst_ns >= (N_RST_MAX - 1) * T && c_rst_ns <= (N_RST_MAX + 1) * T + 0.01,
          $sformatf("stuck high: reset %0.1f ns, expected the %0d-cycle limit", c_rst_ns, N_RST_MAX));
    stuck_hi = 0;
    cmp = 1'b0;
    hold(2e-6, "HHHH", 0.0, 0, "forced high, after stuck");
    mode = 2'b01;             // the conversion in progress was decided in mode 10
    hold(400e-9, "HLLLL", 0.0, 1, "forced low from here, 400 nA (low code 80)");
    mode = 2'b00;
    hold(400e-9, "LHH", 0.0, 1, "auto from here, 400 nA");
    mode = 2'b10;
    hold(100e-9, "HHHH", 0.0, 0, "forced high from here, 100 nA");

    // ---- (m) calibrate
    case_name = "(m) calibrate";
    $display("case (m): calibrate (11), low and high alternate; a flagged pair gives the range ratio");
    mode = 2'b11;
    pulse_rst_n(2);
    sb_reset();
    begin
      int  lo_code, hi_code, n_pair;
      bit  lo_flag, hi_flag;
      real ratio;
      string rs;
      lo_code = 0; hi_code = 0; n_pair = 0; lo_flag = 0; hi_flag = 0;
      rs = "LHLHLHLH";
      for (int k = 0; k < rs.len(); k++) begin
        iconv(100e-9, rs[k] == "H", $sformatf("100 nA %0d", k + 1));
        if (c_range === 1'b1) begin hi_code = c_code; hi_flag = c_valid; end
        else                  begin lo_code = c_code; lo_flag = c_valid; end
        if (k > 0 && lo_flag && hi_flag && c_valid === 1'b1) begin
          n_pair++;
          ratio = real'(hi_code) / lo_code;
          check(ratio > 0.99 * C_HI / C_LO && ratio < 1.01 * C_HI / C_LO,
                $sformatf("pair %0d / %0d: ratio %0.4f, expected %0.4f", lo_code, hi_code, ratio, C_HI / C_LO));
          $display("  calibrate pair: code_lo = %0d, code_hi = %0d, ratio = %0.4f", lo_code, hi_code, ratio);
        end
      end
      check(n_pair >= 3, $sformatf("calibrate: %0d flagged pairs in eight conversions, expected 3", n_pair));
    end
    hold(110e-9, "LHLH", 0.0, 4, "110 nA, step");
    hold(5e-9, "LHLH", 0.0, 4, "5 nA, the high range overflows");
    hold(100e-9, "LHLHLH", 0.0, 5, "100 nA after overflows");
    use_i = 0;
    check(n_flag_i >= 20, $sformatf("(i) to (m): only %0d flagged codes", n_flag_i));
    check(n_hi_rel >= 50 && n_hi_chg >= 10,
          $sformatf("(s) only %0d high-range releases and %0d changes of hi checked", n_hi_rel, n_hi_chg));
    $display("range switches: %0d high-range and %0d low-range releases, %0d changes of hi checked",
             n_hi_rel, n_lo_rel, n_hi_chg);

    check(n_pchk > 1000, $sformatf("(p) only %0d checks of pre ran", n_pchk));
    check(n_pre_ovl >= 8, $sformatf("(p) only %0d conversions released during the preset", n_pre_ovl));
    check(n_pre_fall == n_rstn_rise,
          $sformatf("(p) pre fell %0d times after %0d rises of rst_n", n_pre_fall, n_rstn_rise));
    for (int k = 0; k < 4; k++)
      check(n_pre_conv[k] >= 4,
            $sformatf("(p) pre checked in only %0d conversions in mode %0d", n_pre_conv[k], k));
    $display({"preset: %0d checks of pre, %0d falls after %0d rises of rst_n; %0d conversions released ",
              "in the preset; conversions after it, pre low, in modes 00 01 10 11: %0d %0d %0d %0d"},
             n_pchk, n_pre_fall, n_rstn_rise, n_pre_ovl, n_pre_conv[0], n_pre_conv[1], n_pre_conv[2],
             n_pre_conv[3]);
    check(n_xchk > 1000, $sformatf("(r) only %0d unknown-value checks ran", n_xchk));
    check(n_rchk >= 8, $sformatf("(r) only %0d reset-value checks ran before the first release", n_rchk));
    $display("reset test: %0d unknown-value checks, %0d reset-value checks before the first release",
             n_xchk, n_rchk);
    report();
  end

endmodule
