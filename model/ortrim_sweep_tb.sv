// Ortrim calibration and transfer records on the model
`timescale 1ns / 1ps

module ortrim_sweep_tb;

  `include "ortrim_channel_parameters.svh"

  // Model steps fall on the falling clock edges, where the switches move, and every strobe falls
  // between two steps. Each phase is an exponential or a slope that a step takes exactly.
  localparam real TIME_STEP = 100.0;
  localparam real VREF = 1.2;
  localparam real COL = 0.75;

  real col = COL, vref = VREF, out;
  logic clk = 1'b0, rst_n = 1'b0, cal_en = 1'b0, phi_rst = 1'b1;
  logic track = 1'b0, load = 1'b0;
  logic [5:0] code_in = '0;
  logic [5:0] trim;
  logic half, sw_rst, sw_cal, cmp_clk, cmp_q, cal_busy, cal_done, trim_end;

  always #50 clk = !clk;

  ortrim_cal search (.*);

  ortrim_channel #(
      .GAIN(GAIN), .GM(GM), .SLEW_RISE(SLEW_RISE), .SLEW_FALL(SLEW_FALL), .TAU(TAU),
      .CS(CS), .CF(CF), .CIN(CIN), .LOAD(LOAD),
      .OFFSET(OFFSET), .LSB(LSB), .HALF_STEP(HALF_STEP), .INJECTION(INJECTION),
      .TIME_STEP(TIME_STEP)
  ) channel (
      .col, .vref, .out, .sw_rst, .sw_cal, .cmp_clk, .half,
      .trim5(trim[5]), .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]),
      .trim0(trim[0]), .cmp_q
  );

  string offsets_path;
  int offsets_file, draw, cycles;
  real untrimmed;

  // enable a search and count the clock edges until cal_done
  task automatic calibrate(output int edges);
    @(negedge clk) cal_en = 1'b1;
    edges = 0;
    do begin
      @(posedge clk);
      #1 edges++;
    end while (!cal_done && edges < 400);
    @(negedge clk) cal_en = 1'b0;
    repeat (10) @(posedge clk);
  endtask

  initial begin
    if (!$value$plusargs("offsets=%s", offsets_path)) $fatal(1, "no +offsets=FILE given");
    offsets_file = $fopen(offsets_path, "r");
    if (offsets_file == 0) $fatal(1, "cannot open %s", offsets_path);
    #120 rst_n = 1'b1;

    // calibrate each untrimmed offset, then read out with S_rst closed
    draw = 0;
    while ($fscanf(offsets_file, "%f", untrimmed) == 1) begin
      channel.untrimmed = untrimmed;
      calibrate(cycles);
      $display("calibration %0d %.6f %0d %.6f %0d", draw, untrimmed * 1e3, trim,
               (out - vref) * 1e3, cal_done ? cycles : -1);
      draw++;
    end
    $fclose(offsets_file);

    // reset at the mean offset's code, then ramp col by 0.2 V for the 0.8 V output range
    channel.untrimmed = OFFSET;
    calibrate(cycles);
    phi_rst = 1'b0;
    repeat (10) @(posedge clk);
    for (int point = 0; point <= 40; point++) begin
      col = COL + 0.2 * point / 40.0;
      repeat (20) @(posedge clk);
      $display("transfer %.6f %.6f", col, out);
    end
    $finish;
  end

endmodule
