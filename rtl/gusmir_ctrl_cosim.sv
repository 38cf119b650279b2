// gusmir_ctrl_cosim: wrapper of gusmir_ctrl for ngspice's d_cosim (Icarus, simulation="ivlng").
// One input vector and one output vector, because Verilator's vlnggen reorders separate ports
// and the same wrapper then serves both back ends.
//
//   in_v  = {mode[1], mode[0], cmp, rst_n, clk}         in_v[4:3] = mode, in_v[2] = cmp,
//                                                        in_v[1] = rst_n, in_v[0] = clk
//   out_v = {rst_int, rst_int_b, hi, hi_b, range, valid, ovf, code[14:0]}
//                                                        out_v[21] = rst_int, out_v[20] = rst_int_b,
//                                                        out_v[19] = hi, out_v[18] = hi_b,
//                                                        out_v[17] = range, out_v[16] = valid,
//                                                        out_v[15] = ovf, out_v[14:0] = code
//
// Bit order of the d_cosim bracket lists (measured with ngspice-45 and Icarus 13, see
// benches/ctrl_cosim.inc): the FIRST element of a bracket list is the MOST significant bit of
// the vector, the last element is bit 0, as in a Verilog concatenation. So the instance reads
//   a1 [mode1 mode0 cmp rst_n clk] [rst_int rst_int_b hi hi_b range valid ovf c14 ... c0] model
`timescale 1ns/1ps

module gusmir_ctrl_cosim (
    input  logic [4:0]  in_v,
    output logic [21:0] out_v
);

  logic        rst_int, rst_int_b, hi, hi_b, range, valid, ovf;
  logic [14:0] code;

  gusmir_ctrl u_ctrl (
      .clk      (in_v[0]),
      .rst_n    (in_v[1]),
      .cmp      (in_v[2]),
      .mode     (in_v[4:3]),
      .rst_int  (rst_int),
      .rst_int_b(rst_int_b),
      .hi       (hi),
      .hi_b     (hi_b),
      .code     (code),
      .range    (range),
      .valid    (valid),
      .ovf      (ovf));

  assign out_v = {rst_int, rst_int_b, hi, hi_b, range, valid, ovf, code};

endmodule
