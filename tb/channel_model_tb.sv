// channel_model_tb: the behavioural channel driven by the real controller, as the step bench drives the transistors (doc/model.md).
`timescale 1ns/1ps

module channel_model_tb;
  logic        clk = 1'b0, rst_n = 1'b0;
  logic [1:0]  mode;
  logic        rst_int, rst_int_b, hi, hi_b, cmp, range_o, valid, ovf;
  logic [14:0] code;
  real         iph, iin0, iin1, tstep, tstop;
  int          m, n_valid;
  logic        found;

  gusmir_ctrl ctrl (.clk(clk), .rst_n(rst_n), .cmp(cmp), .mode(mode), .rst_int(rst_int),
                    .rst_int_b(rst_int_b), .hi(hi), .hi_b(hi_b), .code(code), .range(range_o),
                    .valid(valid), .ovf(ovf), .pre());
  // PRE low: the rows compare against the step bench, which starts at the operating point, preset off.
  gusmir_channel_model ch (.iph(iph), .rst(rst_int), .rstb(rst_int_b), .hi(hi), .hib(hi_b), .cmp(cmp),
                           .pre(1'b0));

  initial begin
    if (!$value$plusargs("mode=%d", m)) m = 1;
    if (!$value$plusargs("iin0=%f", iin0)) iin0 = 0.0;
    if (!$value$plusargs("iin1=%f", iin1)) iin1 = iin0;
    if (!$value$plusargs("tstep_ns=%f", tstep)) tstep = 0.0;
    if (!$value$plusargs("tstop_ns=%f", tstop)) begin
      $display("channel_model_tb: no +tstop_ns");
      $finish;
    end
    mode = 2'(m);
    iph = iin0;
    n_valid = 0;
    found = 1'b0;
    #200.5 rst_n = 1'b1;
  end

  initial forever #25 clk = ~clk;   // rises at 25 ns, 75 ns, ...

  initial begin
    #0.002;
    if (tstep > 0.0) begin
      #(tstep + 5.0 - 0.002);
      iph = iin1;
    end
  end

  // each conversion's code, flagged or not, as the controller loads it
  int n_conv = 0;
  always @(posedge clk) if (ctrl.arst_n && ctrl.state == ctrl.S_DONE) begin
    n_conv = n_conv + 1;
    #1 $display("# conversion %0d ends at %.3f us: code %0d range %0d ovf %0d valid %0d", n_conv,
                $realtime / 1000.0, code, range_o, ovf, valid);
  end

  // the first flagged code at or after the step, read at the end of its valid pulse
  always @(negedge valid) begin
    n_valid = n_valid + 1;
    $display("# valid %0d at %.3f us: code %0d range %0d", n_valid, $realtime / 1000.0, code, range_o);
    if (!found && $realtime >= tstep) begin
      found = 1'b1;
      $display("code_first = %0d", code);
      $display("t_first_us = %.4f", ($realtime - tstep) / 1000.0);
      $display("range_first = %0d", range_o);
    end
  end

  initial begin
    #0.003;
    #(tstop - 0.003);
    $display("# end at %.1f us: %0d flagged codes, last code %0d ovf %0d", $realtime / 1000.0, n_valid,
             code, ovf);
    $finish;
  end
endmodule
