// Trim search outputs after reset
`timescale 1ns / 1ps

module ortrim_reset_tb;

  logic clk = 1'b0, clock_running = 1'b0;
  logic rst_n = 1'b1, cal_en = 1'b0, phi_rst = 1'b0, cmp_q = 1'b0;
  logic track = 1'b0, load = 1'b0;
  logic [5:0] code_in = 6'd45;
  logic [5:0] trim;
  logic half, sw_rst, sw_cal, cmp_clk, cal_busy, cal_done, trim_end;
  int unknown_outputs = 0;

  ortrim_cal dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal_en(cal_en),
      .phi_rst(phi_rst),
      .cmp_q(cmp_q),
      .track(track),
      .load(load),
      .code_in(code_in),
      .trim(trim),
      .half(half),
      .sw_rst(sw_rst),
      .sw_cal(sw_cal),
      .cmp_clk(cmp_clk),
      .cal_busy(cal_busy),
      .cal_done(cal_done),
      .trim_end(trim_end)
  );

  always #50 if (clock_running) clk = !clk;

  // ideal comparator for an offset of -7.3 LSB
  always @(posedge cmp_clk) cmp_q <= (real'(trim) - 31.5 - (half ? 0.5 : 0.0) - 7.3 > 0.0);

  // count the unknown output bits
  task automatic count(input string moment);
    logic [12:0] outputs;
    int unknown;
    outputs = {trim, half, sw_rst, sw_cal, cmp_clk, cal_busy, cal_done, trim_end};
    unknown = 0;
    foreach (outputs[position]) if ($isunknown(outputs[position])) unknown++;
    unknown_outputs += unknown;
    if (unknown > 0) $display("FAIL: %s: %0d unknown output bits (%b)", moment, unknown, outputs);
    else $display("%s: outputs known (%b)", moment, outputs);
  endtask

  initial begin
    // assert reset before the first clock edge
    #20 rst_n = 1'b0;
    #20 count("reset asserted with the clock stopped");
    clock_running = 1'b1;
    repeat (3) @(negedge clk);
    count("reset held with the clock running");

    // release with cal_en low
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    count("released with cal_en low");

    // release with cal_en high
    rst_n = 1'b0;
    cal_en = 1'b1;
    repeat (2) @(negedge clk);
    count("reset asserted with cal_en high");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    count("released with cal_en high");
    repeat (170) @(negedge clk);
    count("search after release ended");

    // reset in the middle of a search
    cal_en = 1'b0;
    @(negedge clk) cal_en = 1'b1;
    repeat (60) @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    count("reset asserted in a search");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    count("released after a search was cut");
    repeat (170) @(negedge clk);
    count("search after the second release ended");

    // reset in the middle of a check
    cal_en = 1'b0;
    @(negedge clk) track = 1'b1;
    repeat (80) @(negedge clk);
    count("check under way");
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    count("reset asserted in a check");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    count("released after a check was cut, track still high");
    track = 1'b0;

    // release with load high, then check the loaded code
    rst_n = 1'b0;
    load = 1'b1;
    repeat (2) @(negedge clk);
    count("reset asserted with load high");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    count("released with load high");
    repeat (60) @(negedge clk);
    load = 1'b0;
    track = 1'b1;
    repeat (200) @(negedge clk);
    count("check after a load ended");
    track = 1'b0;

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
