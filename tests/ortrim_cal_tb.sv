// Trim search start and sequencing tests
`timescale 1ns / 1ps

module ortrim_cal_tb;

  logic clk = 1'b0, clk_run = 1'b1;
  logic rst_n = 1'b0, cal_en = 1'b0, phi_rst = 1'b0, cmp_q = 1'b0;
  logic [5:0] trim;
  logic half, sw_rst, sw_cal, cmp_clk, cal_busy, cal_done;
  int passed = 0, failed = 0;

  // comparator seen by the search: sign of offset plus trim, in LSB
  real offset_lsb = 0.0;
  real total_lsb;

  ortrim_cal dut (.*);

  always #50 if (clk_run) clk = !clk;

  assign total_lsb = offset_lsb + (real'(trim) - 31.5) - (half ? 0.5 : 0.0);
  always @(posedge cmp_clk) cmp_q <= (total_lsb > 0.0);

  // check break-before-make on every change
  always @(sw_rst or sw_cal)
    if (sw_rst && sw_cal) begin
      $display("FAIL: S_rst and S_cal closed together at %0t ns", $time);
      failed++;
    end

  task automatic check(input string name, input logic condition);
    if (condition) begin
      passed++;
      $display("pass: %s", name);
    end else begin
      failed++;
      $display("FAIL: %s", name);
    end
  endtask

  task automatic wait_done(output int cycles);
    cycles = 0;
    while (!cal_done && cycles < 400) begin
      @(posedge clk);
      cycles++;
    end
  endtask

  int cycles;
  real residual;
  int misses;

  initial begin
    // start on high at reset release
    cal_en = 1'b1;
    #320 rst_n = 1'b1;
    wait_done(cycles);
    check("cal_en high at reset release starts a search", cal_done);
    check("search ends within 170 cycles of reset release", cycles <= 170);

    // held level makes no second start
    repeat (400) @(posedge clk);
    check("cal_en held high past cal_done keeps the result", cal_done && !cal_busy);
    cal_en = 1'b0;

    // one-cycle pulse
    @(posedge clk);
    offset_lsb = -7.3;
    #10 cal_en = 1'b1;
    @(posedge clk);
    #10 cal_en = 1'b0;
    #1;
    check("a pulse clears cal_done", !cal_done);
    wait_done(cycles);
    check("a one-cycle pulse starts a search", cal_done);
    check("the search takes 167 cycles", cycles >= 165 && cycles <= 168);
    check("the code ends at 39 for -7.3 LSB", trim == 6'd39);
    check("the half-LSB cell is off after the search", !half && !sw_cal);

    // restart in the middle
    @(posedge clk);
    offset_lsb = 12.6;
    #10 cal_en = 1'b1;
    repeat (60) @(posedge clk);
    #10 cal_en = 1'b0;
    repeat (5) @(posedge clk);
    #10 cal_en = 1'b1;
    wait_done(cycles);
    check("a second rising edge restarts the search", cal_done && trim == 6'd19);
    cal_en = 1'b0;

    // S_rst follows phi_rst with the clock stopped
    clk_run = 1'b0;
    #500 phi_rst = 1'b1;
    #1 check("S_rst closes with phi_rst and no clock", sw_rst);
    #500 phi_rst = 1'b0;
    #1 check("S_rst opens with phi_rst and no clock", !sw_rst);
    clk_run = 1'b1;

    // sweep the offset over the range in 0.05 LSB steps of both signs
    misses = 0;
    for (int step = -600; step <= 600; step++) begin
      offset_lsb = step * 0.05 + 0.013;
      @(posedge clk);
      #10 cal_en = 1'b1;
      @(posedge clk);
      #10 cal_en = 1'b0;
      @(posedge clk);
      wait_done(cycles);
      residual = offset_lsb + real'(trim) - 31.5;
      if (residual > 0.5 || residual < -0.5) misses++;
    end
    check("residual within half an LSB over 30 LSB of both signs", misses == 0);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
