// Ortrim tracking records on the model
`timescale 1ns / 1ps

// one column: the search and tracking logic around the channel model
module ortrim_tracking_column (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            cal_en,
    input  logic            track,
    input  logic            configure,
    input  logic            clear,
    input  logic            read,
    input  int              frame,
    input  real             vref,
    input  real             col,
    input  real             untrimmed,
    input  real             drift_cold,
    input  real             drift_hot,
    input  real             temperature,
    input  longint unsigned seed,
    output logic            busy,
    output logic            done,
    output logic [5:0]      start_code,
    output logic [5:0]      code,
    output int              moves,
    output int              first_move,
    output real             worst,
    output int              worst_frame
);

  `include "ortrim_channel_parameters.svh"

  // one model step for each clock cycle
  localparam real TIME_STEP = 100.0;

  real out, offset;
  logic [5:0] trim;
  logic half, sw_rst, sw_cal, cmp_clk, cmp_q, trim_end;
  logic phi_rst = 1'b1, load = 1'b0;
  logic [5:0] code_in = '0;
  logic [5:0] held;

  ortrim_cal search (
      .clk, .rst_n, .cal_en, .phi_rst, .cmp_q, .track, .load, .code_in, .trim, .half, .sw_rst,
      .sw_cal, .cmp_clk, .cal_busy(busy), .cal_done(done), .trim_end
  );

  ortrim_channel #(
      .GAIN(GAIN), .GM(GM), .SLEW_RISE(SLEW_RISE), .SLEW_FALL(SLEW_FALL), .TAU(TAU),
      .CS(CS), .CF(CF), .CIN(CIN), .LOAD(LOAD),
      .OFFSET(OFFSET), .LSB(LSB), .HALF_STEP(HALF_STEP), .INJECTION(INJECTION),
      .DECISION_NOISE(DECISION_NOISE), .TIME_STEP(TIME_STEP)
  ) channel (
      .col, .vref, .out, .sw_rst, .sw_cal, .cmp_clk, .half,
      .trim5(trim[5]), .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]),
      .trim0(trim[0]), .cmp_q
  );

  assign code = trim;

  // hand the column's own offset, drift and noise seed to the model
  always @(posedge configure) begin
    channel.untrimmed = untrimmed;
    channel.drift_cold = drift_cold;
    channel.drift_hot = drift_hot;
    channel.temperature = temperature;
    channel.noise_state = seed;
  end

  always @(temperature) channel.temperature = temperature;

  // start the records from the held code
  always @(posedge clear) begin
    start_code = trim;
    held = trim;
    moves = 0;
    first_move = -1;
    worst = 0.0;
    worst_frame = -1;
  end

  // read out - vref with S_rst closed and count the moves of the held code
  always @(posedge read) begin
    offset = out - vref;
    if (offset < 0.0) offset = -offset;
    if (offset > worst) begin
      worst = offset;
      worst_frame = frame;
    end
    if (trim != held) begin
      if (moves == 0) first_move = frame;
      moves++;
      held = trim;
    end
  end

endmodule

module ortrim_tracking_tb;

  `include "ortrim_channel_parameters.svh"
  parameter int COLUMNS = 2000;

  localparam real VREF = 1.2;
  localparam real COL = 0.75;

  logic clk = 1'b0, rst_n = 1'b0, cal_en = 1'b0, track = 1'b0;
  logic configure = 1'b0, clear = 1'b0, read = 1'b0;
  int frame = -1;
  real vref = VREF, col = COL, temperature = 27.0;

  real untrimmed[COLUMNS], drift_cold[COLUMNS], drift_hot[COLUMNS], worst[COLUMNS];
  longint unsigned seed[COLUMNS];
  logic [COLUMNS-1:0] busy, done;
  logic [5:0] start_code[COLUMNS], code[COLUMNS];
  int moves[COLUMNS], first_move[COLUMNS], worst_frame[COLUMNS];

  // The clock's edges fall 25 ns off the model's steps, so that no step shares an instant with a
  // switch, a strobe or a read, which Icarus and Verilator could order differently.
  initial begin
    #25;
    forever #50 clk = !clk;
  end

  for (genvar index = 0; index < COLUMNS; index++) begin : columns
    ortrim_tracking_column #(
        .GAIN(GAIN), .GM(GM), .SLEW_RISE(SLEW_RISE), .SLEW_FALL(SLEW_FALL), .TAU(TAU),
        .CS(CS), .CF(CF), .CIN(CIN), .LOAD(LOAD),
        .OFFSET(OFFSET), .LSB(LSB), .HALF_STEP(HALF_STEP), .INJECTION(INJECTION),
        .DECISION_NOISE(DECISION_NOISE)
    ) column (
        .clk, .rst_n, .cal_en, .track, .configure, .clear, .read, .frame, .vref, .col,
        .untrimmed(untrimmed[index]), .drift_cold(drift_cold[index]),
        .drift_hot(drift_hot[index]), .temperature, .seed(seed[index]),
        .busy(busy[index]), .done(done[index]), .start_code(start_code[index]),
        .code(code[index]), .moves(moves[index]), .first_move(first_move[index]),
        .worst(worst[index]), .worst_frame(worst_frame[index])
    );
  end

  string columns_path, record;
  int columns_file, first, frames, first_seed, cycles, check_cycles;
  real start, rise, skipped;

  // wait for every column to leave cal_busy, counting the cycles
  task automatic wait_idle(output int count);
    count = 0;
    do begin
      @(posedge clk);
      #1 count++;
    end while (busy != '0 && count < 1000);
    if (busy != '0) $fatal(1, "cal_busy still high after %0d cycles", count);
  endtask

  initial begin
    if (!$value$plusargs("columns=%s", columns_path)) $fatal(1, "no +columns=FILE given");
    if (!$value$plusargs("first=%d", first)) $fatal(1, "no +first=N given");
    if (!$value$plusargs("record=%s", record)) $fatal(1, "no +record=NAME given");
    if (!$value$plusargs("frames=%d", frames)) $fatal(1, "no +frames=N given");
    if (!$value$plusargs("start=%f", start)) $fatal(1, "no +start=C given");
    if (!$value$plusargs("rise=%f", rise)) $fatal(1, "no +rise=C given");
    if (!$value$plusargs("seed=%d", first_seed)) $fatal(1, "no +seed=N given");

    // read each column's untrimmed offset and drift, in V, from the line of the first column on
    columns_file = $fopen(columns_path, "r");
    if (columns_file == 0) $fatal(1, "cannot open %s", columns_path);
    for (int line = 0; line < first; line++)
      if ($fscanf(columns_file, "%f %f %f", skipped, skipped, skipped) != 3)
        $fatal(1, "%s holds fewer than %0d columns", columns_path, first + COLUMNS);
    for (int column = 0; column < COLUMNS; column++) begin
      if ($fscanf(columns_file, "%f %f %f", untrimmed[column], drift_cold[column], drift_hot[column]) != 3)
        $fatal(1, "%s holds fewer than %0d columns", columns_path, first + COLUMNS);
      seed[column] = {32'(first_seed), 32'(first + column)};
    end
    $fclose(columns_file);

    // configure the columns at the start temperature
    temperature = start;
    #10 configure = 1'b1;
    #10 configure = 1'b0;
    #100 rst_n = 1'b1;

    // calibrate every column
    @(negedge clk) cal_en = 1'b1;
    @(negedge clk) cal_en = 1'b0;
    wait_idle(cycles);
    if (done != '1) $fatal(1, "cal_done low after the search");
    $display("%s: calibrated %0d columns at %.1f C in %0d cycles", record, COLUMNS, start, cycles);
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;

    // one check and one read in each frame
    for (frame = 0; frame < frames; frame++) begin
      temperature = start + rise * frame;
      @(negedge clk) track = 1'b1;
      @(negedge clk) track = 1'b0;
      wait_idle(check_cycles);
      repeat (2) @(negedge clk);
      #10 read = 1'b1;
      #10 read = 1'b0;
      if ((frame + 1) % 1000 == 0) $display("%s: frame %0d of %0d", record, frame + 1, frames);
    end
    $display("%s: each check took %0d cycles", record, check_cycles);

    // one line for each column
    for (int column = 0; column < COLUMNS; column++)
      $display("%s %0d %.6f %.6f %.6f %0d %0d %0d %0d %.6f %0d", record, first + column,
               untrimmed[column] * 1e3, drift_cold[column] * 1e3, drift_hot[column] * 1e3,
               start_code[column], code[column], moves[column], first_move[column],
               worst[column] * 1e3, worst_frame[column]);
    $finish;
  end

endmodule
