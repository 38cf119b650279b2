// gusmir_ctrl_cosim: wrapper of gusmir_ctrl for ngspice's d_cosim (Icarus, simulation="ivlng").
`timescale 1ns/1ps

module gusmir_ctrl_cosim (
    input  logic [4:0]  in_v,
    output logic [22:0] out_v
);

  logic        rst_int, rst_int_b, hi, hi_b, range, valid, ovf, pre;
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
      .ovf      (ovf),
      .pre      (pre));

  assign out_v = {rst_int, rst_int_b, hi, hi_b, range, valid, ovf, code, pre};

endmodule
