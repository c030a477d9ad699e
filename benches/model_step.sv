// Ortrim model step testbench
`timescale 1ns / 1ps

module ortrim_model_step;

  `include "ortrim_channel_parameters.svh"

  real col = 0.75, vref = 1.2, out;
  logic sw_rst = 1'b0, sw_cal = 1'b0, cmp_clk = 1'b0, half = 1'b0;
  logic [5:0] trim = 6'b100000;
  logic cmp_q;

  ortrim_channel #(
      .GAIN(GAIN), .GM(GM), .SLEW_RISE(SLEW_RISE), .SLEW_FALL(SLEW_FALL), .TAU(TAU),
      .CS(CS), .CF(CF), .CIN(CIN), .LOAD(LOAD),
      .OFFSET(OFFSET), .LSB(LSB), .HALF_STEP(HALF_STEP), .INJECTION(INJECTION)
  ) channel (
      .col, .vref, .out, .sw_rst, .sw_cal, .cmp_clk, .half,
      .trim5(trim[5]), .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]),
      .trim0(trim[0]), .cmp_q
  );

  // reset, then a 0.15 V column step with a 20 ns edge, as in the transistor run
  initial begin
    #100 sw_rst = 1'b1;
    #2850 $display("model_step reset_level %.9f", out);
    #50 sw_rst = 1'b0;
    #1000;
    repeat (20) #1 col = col + 0.15 / 20;
    #2880 $display("model_step settled %.9f", out);
    $finish;
  end

endmodule
