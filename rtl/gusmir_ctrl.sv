// gusmir_ctrl: conversion controller of the GUSMIR received-power monitor channel.
//
// Single-slope conversion at 20 MHz. The controller resets the 2 pF integrator (rst_int,
// rst_int_b), releases it and counts clocks until the comparator reports VINT >= VTH.
// Ideal code = C_INT * V_TH * f_CLK / I = 3.2e-5 A / I.
// Findings R5, R8 and R11 are from "GUSMIR design review of the plan"; R15 is from its
// section "Second round: the CMI cell as built".
//
// States:
//   RESET     rst_int high. Lasts at least N_RST cycles and until the synchronised comparator
//             reads low (R8). A comparator stuck high is released after N_RST_MAX cycles.
//   INTEGRATE rst_int low. count = 0 at the release edge, +1 per clock after it. The stop is
//             armed once the synchronised comparator reads low (R8), so a stuck comparator
//             ends in ovf, never at code 0. Stops on an armed high or at count = 32767.
//   DONE      One cycle, rst_int high again. code and ovf are loaded on entry and held until
//             the next DONE; valid is high in this cycle if the conversion is flagged.
//
// Code: the trip reaches the FSM through two synchroniser flops, so code = count - 2 (R5),
// clamped at 0. The comparator delay and up to 1 cycle of sampling remain. The largest
// normal code is 32765. Overflow gives ovf = 1 and code = 32767 (full scale).
//
// valid: a conversion is flagged only if both rules allow it. code and ovf update at every
// DONE, flagged or not.
//   R11: the first three conversions after rst_n and after an overflow are not flagged: the CMI
//        loop wakes from dark in about three conversions at any current (R19).
//   R15: its code agrees with the previous conversion's code within TOL = (code >> 7) + 1,
//        and the previous conversion did not overflow. So a conversion cut by a light step,
//        or disturbed by the detector's stored charge, is not flagged.
//   An overflow is never flagged: R15 would need an overflow before it, whose R11 window is
//   still open.
//
// rst_n: asynchronous, active low. While it is low, rst_int is high and code, valid and ovf
// are 0, combinationally, before any clock edge. Its release reaches the state flops through
// two synchroniser flops.
`timescale 1ns/1ps

module gusmir_ctrl (
    input  logic        clk,        // 20 MHz conversion clock
    input  logic        rst_n,      // digital reset, active low, asynchronous
    input  logic        cmp,        // comparator output, asynchronous to clk
    output logic        rst_int,    // integrator reset, high = VINT held at VSSA
    output logic        rst_int_b,  // its complement (gate of the half-size dummy switch)
    output logic [14:0] code,       // last conversion result, held until the next DONE
    output logic        valid,      // one-cycle pulse: code and ovf of a flagged conversion
    output logic        ovf         // last conversion saturated, held with code
);

  localparam int          N_RST     = 8;        // minimum RESET length, 400 ns (R7, R8)
  localparam int          N_RST_MAX = 64;       // RESET release for a comparator stuck high (R8)
  localparam int          N_SYNC    = 2;        // synchroniser flops, subtracted from the code (R5)
  localparam logic [14:0] CNT_MAX   = 15'h7FFF; // 32767: 2 nA with 2 pF up to +100%
  localparam logic [1:0]  N_SUPP    = 2'd3;     // conversions not flagged after rst_n or ovf: the CMI wakes from dark in three (R11, R19)
  localparam int          TOL_SHIFT = 7;        // TOL = code / 128 + 1: 0.8% plus 1 count of quantisation (R15)

  typedef enum logic [1:0] {S_RESET = 2'd0, S_INTEG = 2'd1, S_DONE = 2'd2} state_t;

  // Reset synchroniser: asserts with rst_n, releases two edges after rst_n rises.
  logic [1:0] rsync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rsync <= 2'b00;
    else        rsync <= {rsync[0], 1'b1};
  logic arst_n;
  assign arst_n = rsync[1];

  // Comparator synchroniser, two flops. Reset to high: RESET waits for two low samples (R8).
  logic cmp_m, cmp_s;
  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) {cmp_s, cmp_m} <= 2'b11;
    else         {cmp_s, cmp_m} <= {cmp_m, cmp};

  state_t      state;
  logic        rst_q;    // registered integrator reset (high in RESET and DONE)
  logic [14:0] count;    // clocks since the release edge
  logic [$clog2(N_RST_MAX)-1:0] rcnt;  // cycles spent in RESET
  logic        armed;    // synchronised comparator seen low since release (R8)
  logic [1:0]  supp;     // conversions still to be left unflagged (R11)
  logic [14:0] code_q;   // code of the last conversion
  logic        ovf_q;    // ovf of the last conversion
  logic        valid_q;  // valid pulse

  // Code of a stop at this count (R5), clamped so that it never wraps.
  logic [14:0] code_n;
  assign code_n = (count >= 15'(N_SYNC)) ? count - 15'(N_SYNC) : '0;

  // R15: a normal code agrees with a normal code before it within TOL.
  logic [14:0] diff;
  logic        agree;
  assign diff  = (code_n >= code_q) ? code_n - code_q : code_q - code_n;
  assign agree = !ovf_q && (diff <= (code_n >> TOL_SHIFT) + 15'd1);

  always_ff @(posedge clk or negedge arst_n)
    if (!arst_n) begin
      state   <= S_RESET;
      rst_q   <= 1'b1;
      count   <= '0;
      rcnt    <= '0;
      armed   <= 1'b0;
      supp    <= N_SUPP;  // R11 after rst_n
      code_q  <= '0;
      ovf_q   <= 1'b0;
      valid_q <= 1'b0;
    end else begin
      valid_q <= 1'b0;    // one-cycle pulse, set only on entry to DONE
      case (state)
        // RESET: at least N_RST cycles and until the comparator reads low (R8).
        S_RESET: begin
          if ((int'(rcnt) >= N_RST - 1 && !cmp_s) || int'(rcnt) == N_RST_MAX - 1) begin
            state <= S_INTEG;
            rst_q <= 1'b0;  // this edge releases the integrator: count = 0 here
            count <= '0;
            armed <= 1'b0;
          end else begin
            rcnt <= rcnt + 1'b1;
          end
        end
        // INTEGRATE: count one per clock; stop once armed (R8) or at full scale.
        S_INTEG: begin
          if (!cmp_s) armed <= 1'b1;
          if (armed && cmp_s) begin
            code_q  <= code_n;
            ovf_q   <= 1'b0;
            valid_q <= (supp == 2'd0) && agree;
            supp    <= (supp == 2'd0) ? 2'd0 : supp - 2'd1;
            state   <= S_DONE;
            rst_q   <= 1'b1;
          end else if (count == CNT_MAX) begin
            // Overflow: full-scale code, never flagged. R15 would need an overflow before it,
            // and that overflow opened R11's window (supp = N_SUPP).
            code_q  <= CNT_MAX;
            ovf_q   <= 1'b1;
            valid_q <= 1'b0;
            supp    <= N_SUPP;  // R11 after an overflow
            state   <= S_DONE;
            rst_q   <= 1'b1;
          end else begin
            count <= count + 1'b1;
          end
        end
        // DONE: one cycle; the integrator is already in reset.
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

  // rst_n low sets every output combinationally, before any clock edge.
  assign rst_int   = rst_q | ~rst_n;
  assign rst_int_b = ~rst_int;
  assign code      = code_q & {15{rst_n}};
  assign valid     = valid_q & rst_n;
  assign ovf       = ovf_q & rst_n;

endmodule
