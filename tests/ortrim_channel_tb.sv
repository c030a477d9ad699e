// Model drift and decision noise
`timescale 1ns / 1ps

module ortrim_channel_tb;

  parameter real DECISION_NOISE = 1e-3;
  parameter real DRIFT_COLD = 0.3e-3;
  parameter real DRIFT_HOT = -0.6e-3;
  parameter int PHASES = 2000;

  // An ideal integrator gains GM DT / (LOAD + CF) = 5 in each 100 ns step.
  localparam real GM = 100e-6;
  localparam real LOAD = 1.75e-12;
  localparam real CF = 0.25e-12;
  localparam real LSB = 0.5e-3;
  localparam real STEP_GAIN = GM * 100e-9 / (LOAD + CF);
  localparam int STEPS = 5;

  real col = 0.75, vref = 1.2, out;
  logic sw_rst = 1'b1, sw_cal = 1'b0, cmp_clk = 1'b0, half = 1'b0;
  logic [5:0] trim = 6'd32;
  logic cmp_q;

  ortrim_channel #(
      .GAIN(1e9), .GM(GM), .CF(CF), .LOAD(LOAD), .LSB(LSB), .HALF_STEP(-LSB / 2.0),
      .DECISION_NOISE(DECISION_NOISE), .DRIFT_COLD(DRIFT_COLD), .DRIFT_HOT(DRIFT_HOT),
      .TIME_STEP(100.0)
  ) channel (
      .col, .vref, .out, .sw_rst, .sw_cal, .cmp_clk, .half,
      .trim5(trim[5]), .trim4(trim[4]), .trim3(trim[3]), .trim2(trim[2]), .trim1(trim[1]),
      .trim0(trim[0]), .cmp_q
  );

  real temperatures[5] = '{-40.0, -6.5, 27.0, 76.0, 125.0};
  real start, offset, sum = 0.0, squares = 0.0;

  // one integrate phase between two resets; the noise is what the move needs beyond the offset
  task automatic integrate(output real implied);
    offset = out - vref;
    start = out;
    sw_rst = 1'b0;
    sw_cal = 1'b1;
    #(STEPS * 100);
    implied = (out - start) / (STEPS * STEP_GAIN) - offset;
    sw_cal = 1'b0;
    sw_rst = 1'b1;
    #500;
  endtask

  initial begin
    real implied;

    // switches move halfway between the model's steps
    #1050;

    // offset read with S_rst closed at each temperature
    foreach (temperatures[index]) begin
      channel.temperature = temperatures[index];
      #1000 $display("drift %.1f %.12e", temperatures[index], out - vref);
    end
    channel.temperature = 27.0;
    #1000;

    // the first draw from a known state of the generator
    channel.noise_state = 0;
    integrate(implied);
    $display("first %.12e %.12e", channel.phase_noise, implied);

    // statistics of many draws
    for (int phase = 0; phase < PHASES; phase++) begin
      integrate(implied);
      sum += channel.phase_noise;
      squares += channel.phase_noise ** 2;
    end
    $display("noise %.12e %.12e", sum / PHASES, $sqrt(squares / PHASES));
    $finish;
  end

endmodule
