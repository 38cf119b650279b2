// gusmir_ctrl: the conversion controller of the GUSMIR received-power monitor channel.
// It resets the integrator, releases it and counts 20 MHz clocks until the comparator reports VINT
// at 0.8 V, so that the code is C_INT * 0.8 V * 20 MHz / I. mode chooses the range of each
// conversion (auto, low, high, or both in turn to calibrate their ratio), and valid flags a code
// only after the channel has woken and when it agrees with the code before it. pre holds the CMI's
// input at its preset while rst_n is low and for N_PRE clocks after the reset synchroniser releases.
// doc/controller.md describes its states and rules.
`timescale 1ns/1ps

module gusmir_ctrl (
    input  logic        clk,        // 20 MHz conversion clock
    input  logic        rst_n,      // digital reset, active low, asynchronous
    input  logic        cmp,        // comparator output, asynchronous to clk
    input  logic [1:0]  mode,       // 00 auto, 01 low, 10 high, 11 calibrate; quasi-static
    output logic        rst_int,    // integrator reset, high = VINT held at VSSA
    output logic        rst_int_b,  // its complement (gate of the half-size dummy switch)
    output logic        hi,         // range switch: high = C2 on VINT (high range)
    output logic        hi_b,       // hold switch: high = C2's top plate held at VSSA
    output logic [14:0] code,       // last conversion result, held until the next DONE
    output logic        range,      // range of the conversion on code: 0 low, 1 high
    output logic        valid,      // one-cycle pulse: code of a flagged conversion
    output logic        ovf,        // last conversion saturated, held with code
    output logic        pre         // IN preset: high while rst_n is low and N_PRE clocks after
);

  localparam int          N_RST_LO  = 8;        // minimum RESET length, low range: 400 ns
  localparam int          N_RST_HI  = 16;       // minimum RESET length, high range: 800 ns for 20 pF
  localparam int          N_HOLD    = 4;        // hi_b low this many cycles before the earliest high release
  localparam int          N_RST_MAX = 128;      // RESET release for a comparator stuck high
  localparam int          N_SYNC    = 2;        // synchroniser flops, subtracted from the code
  localparam logic [14:0] CNT_MAX   = 15'h7FFF; // 32767: 2 nA with 2 pF up to +100%
  localparam logic [1:0]  N_SUPP    = 2'd3;     // conversions not flagged after rst_n or ovf
  localparam int          TOL_SHIFT = 7;        // TOL = code / 128 + 1: 0.8% plus 1 count
  localparam logic [14:0] CODE_UP   = 15'd125;  // auto: up below it, 233 nA at ff, above 200 nA at every corner
  localparam logic [14:0] CODE_DOWN = 15'd1600; // auto: down above it, 177 nA at ff; hysteresis about 1.3
  localparam int          N_PRE     = 64;       // 3.2 us after release: X1 emptied at ss, however short rst_n

  localparam logic [1:0] M_AUTO = 2'b00, M_LOW = 2'b01, M_HIGH = 2'b10, M_CAL = 2'b11;

  typedef enum logic [1:0] {S_RESET = 2'd0, S_INTEG = 2'd1, S_DONE = 2'd2} state_t;

  // Reset synchroniser: asserts with rst_n, releases two edges after rst_n rises.
  logic [1:0] rsync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  logic arst_n;
  assign arst_n = rsync[1];

  // Preset: set with the reset synchroniser, cleared N_PRE edges after the edge that releases it.
  logic                     pre_q;  // registered preset
  logic [$clog2(N_PRE)-1:0] pcnt;   // edges since the release, while pre_q is high
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      pre_q <= 1'b1;
      pcnt  <= '0;
    end else if (pre_q) begin
      if (int'(pcnt) == N_PRE - 1) pre_q <= 1'b0;
      else                         pcnt  <= pcnt + 1'b1;
    end

  // Mode synchroniser, two flops: valid when the reset synchroniser releases.
  logic [1:0] mode_m, mode_s;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {mode_s, mode_m} <= 4'b0000;
    else        {mode_s, mode_m} <= {mode_m, mode};

  // Comparator synchroniser, two flops. Reset to high: RESET waits for two low samples.
  logic cmp_m, cmp_s;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {cmp_s, cmp_m} <= 2'b11;
    else         {cmp_s, cmp_m} <= {cmp_m, cmp};

  state_t      state;
  logic        rst_q;    // registered integrator reset (high in RESET and DONE)
  logic        hi_q;     // registered range switch: range of the coming or running conversion
  logic        hib_q;    // registered hold switch
  logic        cal_q;    // the running conversion is in calibrate
  logic        fresh;    // no conversion since rst_n
  logic [14:0] count;    // clocks since the release edge
  logic [$clog2(N_RST_MAX)-1:0] rcnt;  // cycles spent in RESET
  logic        armed;    // synchronised comparator seen low since release
  logic [1:0]  supp;     // conversions still to be left unflagged (wake-up)
  logic [14:0] code_q;   // the last conversion: code, ovf, range
  logic        ovf_q;
  logic        range_q;
  logic [14:0] code_p;   // the conversion before it
  logic        ovf_p;
  logic        range_p;
  logic        valid_q;  // valid pulse

  // Code of a stop at this count, clamped so that it never wraps.
  logic [14:0] code_n;
  assign code_n = (count >= 15'(N_SYNC)) ? count - 15'(N_SYNC) : '0;

  // Agreement: with the conversion before, or in calibrate with the one before that.
  logic [14:0] ref_code, diff;
  logic        ref_ovf, ref_range, agree;
  assign ref_code  = cal_q ? code_p  : code_q;
  assign ref_ovf   = cal_q ? ovf_p   : ovf_q;
  assign ref_range = cal_q ? range_p : range_q;
  assign diff      = (code_n >= ref_code) ? code_n - ref_code : ref_code - code_n;
  assign agree     = (ref_range == hi_q) && !ref_ovf && (diff <= (code_n >> TOL_SHIFT) + 15'd1);

  // Range of the next conversion, from mode and the conversion that has just ended.
  logic range_n;
  always_comb
    case (mode_s)
      M_LOW:   range_n = 1'b0;
      M_HIGH:  range_n = 1'b1;
      M_CAL:   range_n = !fresh && !range_q;
      M_AUTO:  range_n = !fresh && (range_q ? !(ovf_q || code_q > CODE_DOWN)
                                            : (!ovf_q && code_q < CODE_UP));
    endcase

  // Earliest release of this range reached.
  logic rst_min;
  assign rst_min = hi_q ? (int'(rcnt) >= N_RST_HI - 1) : (int'(rcnt) >= N_RST_LO - 1);

  // Stop of the conversion: an armed comparator high, or full scale.
  logic stop_cmp, stop_ovf;
  assign stop_cmp = (state == S_INTEG) && armed && cmp_s;
  assign stop_ovf = (state == S_INTEG) && !stop_cmp && (count == CNT_MAX);

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      state   <= S_DONE;  // as after a conversion: DONE sets the first range
      rst_q   <= 1'b1;
      hi_q    <= 1'b0;
      hib_q   <= 1'b1;
      cal_q   <= 1'b0;
      fresh   <= 1'b1;
      count   <= '0;
      rcnt    <= '0;
      armed   <= 1'b0;
      supp    <= N_SUPP;  // wake-up after rst_n
      code_q  <= '0;
      ovf_q   <= 1'b0;
      range_q <= 1'b0;
      code_p  <= '0;
      ovf_p   <= 1'b0;
      range_p <= 1'b0;
      valid_q <= 1'b0;
    end else begin
      valid_q <= 1'b0;    // one-cycle pulse, set only on entry to DONE
      case (state)
        // DONE: one cycle, VINT already clamped; its closing edge moves hi.
        S_DONE: begin
          state <= S_RESET;
          rcnt  <= '0;
          hi_q  <= range_n;
          cal_q <= (mode_s == M_CAL);
          fresh <= 1'b0;
        end
        // RESET: at least the range's minimum and until the comparator reads low.
        S_RESET: begin
          if (hi_q && int'(rcnt) == N_RST_HI - 1 - N_HOLD) hib_q <= 1'b0;
          if ((rst_min && !cmp_s) || int'(rcnt) == N_RST_MAX - 1) begin
            state <= S_INTEG;
            rst_q <= 1'b0;  // this edge releases the integrator: count = 0 here
            count <= '0;
            armed <= 1'b0;
          end else begin
            rcnt <= rcnt + 1'b1;
          end
        end
        // INTEGRATE: count one per clock; stop once armed or at full scale.
        S_INTEG: begin
          if (!cmp_s) armed <= 1'b1;
          if (stop_cmp || stop_ovf) begin
            state   <= S_DONE;
            rst_q   <= 1'b1;
            hib_q   <= 1'b1;
            code_p  <= code_q;
            ovf_p   <= ovf_q;
            range_p <= range_q;
            range_q <= hi_q;
          end else begin
            count <= count + 1'b1;
          end
          if (stop_cmp) begin
            code_q  <= code_n;
            ovf_q   <= 1'b0;
            valid_q <= (supp == 2'd0) && agree;
            supp    <= (supp == 2'd0) ? 2'd0 : supp - 2'd1;
          end
          if (stop_ovf) begin
            // Overflow: full-scale code, never flagged; the wake-up window opens again.
            code_q  <= CNT_MAX;
            ovf_q   <= 1'b1;
            supp    <= N_SUPP;
          end
        end
        default: begin
          state <= S_DONE;
          rst_q <= 1'b1;
          hib_q <= 1'b1;
        end
      endcase
    end

  // rst_n low sets every output combinationally, before any clock edge.
  assign rst_int   = rst_q | ~rst_n;
  assign rst_int_b = ~rst_int;
  assign hi        = hi_q & rst_n;
  assign hi_b      = hib_q | ~rst_n;
  assign code      = code_q & {15{rst_n}};
  assign range     = range_q & rst_n;
  assign valid     = valid_q & rst_n;
  assign ovf       = ovf_q & rst_n;
  // pre: pre_q is high whenever rst_n changes and falls only with rst_n high, so pre cannot glitch.
  assign pre       = pre_q | ~rst_n;

endmodule
