// gusmir_ctrl: conversion controller of the GUSMIR received-power monitor channel.
//
// Single-slope, time-to-threshold conversion at 20 MHz: the controller resets the 2 pF
// integrator (rst_int, rst_int_b), releases it, and counts clocks until the comparator
// reports VINT >= VTH. Ideal code = C_INT * V_TH * f_CLK / I = 3.2e-5 A / I.
// Design-review findings cited below (R5, R8, R11) are those of "GUSMIR design review of the plan".
//
// States:
//   RESET     rst_int high. Lasts at least N_RST = 8 cycles AND until the synchronised
//             comparator reads low (R8), so a comparator still recovering from its last
//             decision never ends the next conversion at code 0. A comparator that never
//             reads low (stuck high) is released after N_RST_MAX cycles, so that it ends in
//             ovf (R8: "a stuck comparator gives ovf") instead of holding RESET forever.
//   INTEGRATE rst_int low. count = 0 at the edge that releases reset, +1 per clock after it.
//             The stop condition is armed only after the synchronised comparator has been
//             seen low after release (R8): a comparator stuck high ends in ovf, never code 0.
//             Stops when the armed synchronised comparator reads high, or when count = 32767.
//   DONE      one cycle, rst_int high again (the comparator starts recovering at once).
//             valid is high in this cycle only; code and ovf were loaded on entry and are
//             held until the next DONE. Then RESET again (free-running).
//
// Timing of a normal conversion: the comparator rises between the n-th and (n+1)-th edge
// after release; the two synchroniser flops take it to the FSM at edge n+2, where the FSM
// sees count = n + 2 and loads code = count - 2 = n (R5: the synchroniser's own fixed delay
// is removed; the comparator delay and up to 1 cycle of sampling remain in the code).
// The largest code of a non-overflow conversion is therefore 32765.
//
// Overflow: the count reached 32767 before an armed trip. ovf = 1 and code = 32767 (saturated
// full scale, not 32767 - 2, so a reader that ignores ovf still sees "below range").
//
// valid (R11): the first two conversions after rst_n, and the two conversions after any
// overflow conversion, are not flagged valid (the detector's stored charge corrupts the first
// conversion after power-up or darkness). An overflow conversion outside such a window is
// flagged valid with ovf = 1 (a valid "below range" reading); it starts a new window.
// code and ovf are updated at every DONE, flagged or not.
//
// rst_n: asynchronous, active low. While it is low, rst_int is forced high combinationally
// and all state is reset asynchronously; its release is synchronised to clk (two flops) so
// that the state flops leave reset on a clean edge.
`timescale 1ns/1ps

module gusmir_ctrl (
    input  logic        clk,        // 20 MHz conversion clock
    input  logic        rst_n,      // digital reset, active low, asynchronous
    input  logic        cmp,        // comparator output, asynchronous to clk
    output logic        rst_int,    // integrator reset, high = VINT held at VSSA
    output logic        rst_int_b,  // its complement (gate of the half-size dummy switch)
    output logic [14:0] code,       // last conversion result, held until the next DONE
    output logic        valid,      // one-cycle pulse: code/ovf of a flagged conversion
    output logic        ovf         // last conversion saturated, held with code
);

  localparam int          N_RST     = 8;       // minimum RESET length, 400 ns (R7, R8)
  localparam int          N_RST_MAX = 64;      // RESET release for a comparator stuck high (R8)
  localparam int          N_SYNC    = 2;       // synchroniser flops, subtracted from the code (R5)
  localparam logic [14:0] CNT_MAX   = 15'h7FFF; // 32767: full scale, 2 nA with 2 pF up to +100%
  localparam logic [1:0]  N_SUPP    = 2'd2;    // conversions not flagged valid (R11)

  typedef enum logic [1:0] {S_RESET = 2'd0, S_INTEG = 2'd1, S_DONE = 2'd2} state_t;

  // Reset synchroniser: asserts with rst_n asynchronously, releases two edges after rst_n rises.
  logic [1:0] rsync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  logic arst_n;
  assign arst_n = rsync[1];

  // Comparator synchroniser, two flops (cmp is asynchronous). Reset to "high" so that RESET
  // waits for two real low samples before it can end (R8).
  logic cmp_m, cmp_s;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {cmp_s, cmp_m} <= 2'b11;
    else         {cmp_s, cmp_m} <= {cmp_m, cmp};

  state_t      state;
  logic        rst_q;   // registered integrator reset (high in RESET and DONE)
  logic [14:0] count;   // clocks since the release edge
  logic [$clog2(N_RST_MAX)-1:0] rcnt;  // cycles spent in RESET
  logic        armed;   // synchronised comparator seen low since release (R8)
  logic [1:0]  supp;    // conversions still to be left unflagged (R11)

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      state <= S_RESET;
      rst_q <= 1'b1;
      count <= '0;
      rcnt  <= '0;
      armed <= 1'b0;
      supp  <= N_SUPP;     // R11: the first two conversions after rst_n are not valid
      code  <= '0;
      ovf   <= 1'b0;
      valid <= 1'b0;
    end else begin
      valid <= 1'b0;       // a one-cycle pulse, set only on entry to DONE
      case (state)
        // RESET: at least N_RST cycles and until the synchronised comparator reads low (R8);
        // after N_RST_MAX cycles release anyway, the unarmed stop then ends in ovf (R8).
        S_RESET: begin
          if ((rcnt >= N_RST - 1 && !cmp_s) || rcnt == N_RST_MAX - 1) begin
            state <= S_INTEG;
            rst_q <= 1'b0;   // this edge releases the integrator: count = 0 here
            count <= '0;
            armed <= 1'b0;
          end else begin
            rcnt <= rcnt + 1'b1;
          end
        end
        // INTEGRATE: count one per clock; stop only once armed (R8) or at full scale.
        S_INTEG: begin
          if (!cmp_s) armed <= 1'b1;
          if (armed && cmp_s) begin
            // R5: subtract the synchroniser's fixed delay; clamp so the code never underflows.
            code  <= (count >= 15'(N_SYNC)) ? count - 15'(N_SYNC) : '0;
            ovf   <= 1'b0;
            valid <= (supp == 2'd0);
            supp  <= (supp == 2'd0) ? 2'd0 : supp - 2'd1;
            state <= S_DONE;
            rst_q <= 1'b1;
          end else if (count == CNT_MAX) begin
            // Saturated: ovf with the full-scale code; R11: the next two are not valid.
            code  <= CNT_MAX;
            ovf   <= 1'b1;
            valid <= (supp == 2'd0);
            supp  <= N_SUPP;
            state <= S_DONE;
            rst_q <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end
        // DONE: valid is high for this one cycle; the integrator is already in reset.
        S_DONE: begin
          state <= S_RESET;
          rcnt  <= '0;
        end
        default: begin
          state <= S_RESET;
          rst_q <= 1'b1;
          rcnt  <= '0;
        end
      endcase
    end

  // rst_n low forces the integrator reset combinationally, before any clock edge.
  assign rst_int   = rst_q | ~rst_n;
  assign rst_int_b = ~rst_int;

endmodule
