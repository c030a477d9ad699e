// Trim search and tracking sequencing tests
`timescale 1ns / 1ps

module ortrim_cal_tb;

  logic clk = 1'b0, clk_run = 1'b1;
  logic rst_n = 1'b0, cal_en = 1'b0, phi_rst = 1'b0, cmp_q = 1'b0;
  logic track = 1'b0, load = 1'b0;
  logic [5:0] code_in = '0;
  logic [5:0] trim;
  logic half, sw_rst, sw_cal, cmp_clk, cal_busy, cal_done, trim_end;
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

  // one check: pulse track and record the codes applied until cal_busy falls
  // The codes are the distinct values of trim in order, and the strobes count cmp_clk pulses.
  int check_cycles, strobes;
  logic [5:0] codes[$];

  task automatic run_check();
    @(negedge clk) track = 1'b1;
    codes = {};
    codes.push_back(trim);
    check_cycles = 0;
    strobes = 0;
    @(posedge clk);
    #1;
    while (cal_busy && check_cycles < 1000) begin
      if (trim !== codes[$]) codes.push_back(trim);
      @(posedge clk);
      #1 check_cycles++;
      if (cmp_clk) strobes++;
    end
    if (trim !== codes[$]) codes.push_back(trim);
    track = 1'b0;
    repeat (2) @(posedge clk);
  endtask

  function automatic string code_list();
    string text;
    text = "";
    foreach (codes[index]) text = {text, $sformatf(" %0d", codes[index])};
    return text;
  endfunction

  task automatic load_code(input logic [5:0] value);
    code_in = value;
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
    while (cal_busy) @(posedge clk);
    repeat (2) @(posedge clk);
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

    // track ignored before any calibration
    rst_n = 1'b0;
    #200 rst_n = 1'b1;
    run_check();
    check("track is ignored before a calibration or a load", check_cycles == 0 && !cal_busy);

    // one check at rest: c + 1, c - 1, then c, with two strobes
    offset_lsb = -7.3;
    @(negedge clk) cal_en = 1'b1;
    wait_done(cycles);
    cal_en = 1'b0;
    repeat (5) @(posedge clk);
    run_check();
    $display("check at rest: codes%s, %0d cycles, %0d strobes", code_list(), check_cycles, strobes);
    check("a check tries 40 and 38 and returns to 39", code_list() == " 39 40 38 39");
    check("a check strobes twice", strobes == 2);
    check("a check takes two slots of hold, integration and strobe, then the recovery",
          check_cycles == 2 * (dut.HOLD_CYCLES + 20) + dut.RECOVER_CYCLES);
    check("the half-LSB cell stays off in a check", !half);

    // drift up by 1.5 LSB: four up votes move the code by one
    offset_lsb = -8.8;
    repeat (3) run_check();
    check("three up votes leave the code", trim == 6'd39);
    run_check();
    check("the fourth up vote moves the code to 40", trim == 6'd40 && code_list() == " 39 40 38 40");

    // a hold vote clears the count
    offset_lsb = -9.9;
    repeat (3) run_check();
    offset_lsb = -9.0;
    run_check();
    check("a hold vote after three up votes keeps the code", trim == 6'd40);
    offset_lsb = -9.9;
    repeat (3) run_check();
    check("three more up votes after a hold keep the code", trim == 6'd40);
    run_check();
    check("the fourth in a row moves it", trim == 6'd41);

    // drift down: four down votes
    offset_lsb = -8.0;
    repeat (4) run_check();
    check("four down votes move the code down", trim == 6'd40);

    // a vote the other way restarts the count
    offset_lsb = -10.3;
    repeat (3) run_check();
    offset_lsb = -7.2;
    run_check();
    offset_lsb = -10.3;
    repeat (3) run_check();
    check("an up run broken by a down vote does not move", trim == 6'd40);

    // load writes the code, sets cal_done and holds cal_busy while the DAC recovers
    rst_n = 1'b0;
    #200 rst_n = 1'b1;
    code_in = 6'd17;
    @(negedge clk) load = 1'b1;
    @(posedge clk);
    #1 check("load sets cal_done and the code", cal_done && cal_busy && trim == 6'd17);
    @(negedge clk) load = 1'b0;
    cycles = 0;
    while (cal_busy && cycles < 200) begin
      @(posedge clk);
      #1 cycles++;
    end
    check("load holds cal_busy for the recovery", cycles == dut.RECOVER_CYCLES);

    // ends: no wrap with the offset beyond the range
    load_code(6'd63);
    check("trim_end at 63", trim_end);
    offset_lsb = -40.0;
    misses = 0;
    repeat (8) begin
      run_check();
      foreach (codes[index]) if (codes[index] == 6'd0) misses++;
    end
    check("eight checks at 63 with the offset below the range hold 63", trim == 6'd63 && misses == 0);
    load_code(6'd0);
    check("trim_end at 0", trim_end);
    offset_lsb = 40.0;
    misses = 0;
    repeat (8) begin
      run_check();
      foreach (codes[index]) if (codes[index] == 6'd63) misses++;
    end
    check("eight checks at 0 with the offset above the range hold 0", trim == 6'd0 && misses == 0);
    load_code(6'd1);
    check("trim_end low at 1", !trim_end);

    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
