// Ortrim model step testbench
`timescale 1ns / 1ps

module ortrim_model_step;

  parameter real GAIN = 8000.0;
  parameter real GM = 180e-6;
  parameter real SLEW_RISE = 20e-6;
  parameter real SLEW_FALL = 20e-6;
  parameter real TAU = 80e-9;
  parameter real CS = 1.0e-12;
  parameter real CF = 0.25e-12;
  parameter real CIN = 0.1e-12;
  parameter real LOAD = 2.1e-12;
  parameter real OFFSET = 0.0;
  parameter real LSB = 0.42e-3;
  parameter real HALF_STEP = -0.21e-3;
  parameter real INJECTION = 0.0;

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
