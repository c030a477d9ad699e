// Ortrim channel real-number model
`timescale 1ns / 1ps

module ortrim_channel #(
    // amplifier
    parameter real GAIN = 8000.0,          // open-loop DC gain over the output step, V/V
    parameter real GM = 180e-6,            // input pair transconductance, S
    parameter real SLEW_RISE = 20e-6,      // output current with the input overdriven high, A
    parameter real SLEW_FALL = 20e-6,      // output current with the input overdriven low, A
    parameter real TAU = 80e-9,            // gain-of-4 loop time constant, s
    parameter real OUT_MIN = 0.25,         // output limits, V
    parameter real OUT_MAX = 1.45,

    // capacitors
    parameter real CS = 1.0e-12,           // sampling capacitor, col to sum
    parameter real CF = 0.25e-12,          // feedback capacitor with the open S_rst, sum to out
    parameter real CIN = 0.1e-12,          // everything else on sum
    parameter real LOAD = 2.1e-12,         // everything on out

    // offset and trim
    parameter real OFFSET = 0.0,           // untrimmed input-referred offset, V
    parameter real LSB = 0.42e-3,          // offset change per code, V
    parameter real HALF_STEP = -0.21e-3,   // offset change with the half-LSB cell on, V
    parameter real INJECTION = 0.0,        // charge that S_rst leaves on sum as it opens, C

    // comparator
    parameter real COMPARATOR_OFFSET = 0.0,

    // decision noise and temperature drift
    parameter real DECISION_NOISE = 0.0,   // rms offset of one integrate phase, input-referred, V
    parameter int unsigned SEED = 1,       // first state of the noise generator
    parameter real DRIFT_COLD = 0.0,       // trimmed offset change from 27 C to -40 C, V
    parameter real DRIFT_HOT = 0.0,        // trimmed offset change from 27 C to 125 C, V

    parameter real TIME_STEP = 1.0         // ns
) (
    input  real  col,
    input  real  vref,
    output real  out,
    input  logic sw_rst,
    input  logic sw_cal,
    input  logic cmp_clk,
    input  logic half,
    input  logic trim5,
    input  logic trim4,
    input  logic trim3,
    input  logic trim2,
    input  logic trim1,
    input  logic trim0,
    output logic cmp_q
);

  localparam real CT = CS + CF + CIN;
  localparam real DT = TIME_STEP * 1e-9;

  // capacitance that the output drives in each phase
  localparam real C_RESET = LOAD + CS + CIN;
  localparam real C_AMPLIFY = LOAD + CF * (CS + CIN) / CT;
  localparam real C_INTEGRATE = LOAD + CF;
  localparam real TAU_RESET = C_RESET / GM;

  // A long record can set the untrimmed offset, the temperature (C), the drift and the noise
  // generator's state of one instance between calibrations.
  real untrimmed = OFFSET;
  real temperature = 27.0;
  real drift_cold = DRIFT_COLD;
  real drift_hot = DRIFT_HOT;
  longint unsigned noise_state = 64'(SEED);

  real sum = 0.0;
  real charge = 0.0;
  real offset, target, step;
  real phase_noise = 0.0;
  logic reset_closed = 1'b0;
  logic integrating = 1'b0;

  initial out = 0.0;

  // offset change from 27 C, linear on either side
  function automatic real drift();
    if (temperature < 27.0) return drift_cold * (27.0 - temperature) / 67.0;
    return drift_hot * (temperature - 27.0) / 98.0;
  endfunction

  // input-referred offset at the applied code
  // The offset is out - vref of the OTA in unity gain, so the output reads
  // out = vref + offset + GAIN * (vref + offset - sum) in every phase.
  function automatic real trimmed_offset();
    int code;
    code = {trim5, trim4, trim3, trim2, trim1, trim0};
    return untrimmed + LSB * (real'(code) - 31.5) + (half ? HALF_STEP : 0.0) + drift();
  endfunction

  // next number of the splitmix64 sequence
  // Integer arithmetic alone, so that every simulator draws the same numbers.
  function automatic longint unsigned next_random();
    longint unsigned mixed;
    noise_state = noise_state + 64'h9E3779B97F4A7C15;
    mixed = noise_state;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    return mixed ^ (mixed >> 31);
  endfunction

  // standard normal number by the Box-Muller method
  function automatic real normal();
    real first, second;
    first = real'(next_random() >> 11) / 9007199254740992.0;
    second = real'(next_random() >> 11) / 9007199254740992.0;
    return $sqrt(-2.0 * $ln(1.0 - first)) * $cos(6.283185307179586 * second);
  endfunction

  // limit a change of the output to what the slew current gives in one step
  function automatic real slew(input real change, input real load);
    real limit;
    limit = (change > 0.0 ? SLEW_RISE : SLEW_FALL) / load * DT;
    if (change > limit) return limit;
    if (change < -limit) return -limit;
    return change;
  endfunction

  // move the output one time step toward a target, single pole with a slew limit
  function automatic real settle(input real from, input real to, input real time_constant,
                                 input real load);
    return from + slew((to - from) * (1.0 - $exp(-DT / time_constant)), load);
  endfunction

  always #(TIME_STEP) begin
    offset = trimmed_offset();
    if (sw_rst && sw_cal) begin
      // both switches closed short out to vref
      out = settle(out, vref, TAU_RESET, C_RESET);
      sum = out;
    end else if (sw_rst) begin
      // unity-gain reset
      target = vref + offset;
      out = settle(out, target, TAU_RESET, C_RESET);
      sum = out;
      charge = CS * (sum - col) + CIN * sum;
    end else if (sw_cal) begin
      // open-loop integration with sum held at vref, one noise draw for each phase
      if (!integrating) phase_noise = DECISION_NOISE * normal();
      offset = offset + phase_noise;
      sum = vref;
      step = GM * (offset - (out - vref - offset) / GAIN) / C_INTEGRATE * DT;
      out = out + slew(step, C_INTEGRATE);
      charge = CS * (sum - col) + CF * (sum - out) + CIN * sum;
    end else begin
      // closed loop with the gain of Cs over Cf + (Cs + Cf + Cin) / A
      if (reset_closed) charge = charge + INJECTION;
      target = (CT * (vref + offset) * (1.0 + 1.0 / GAIN) - charge - CS * col) / (CT / GAIN + CF);
      out = settle(out, target, TAU, C_AMPLIFY);
      sum = (charge + CS * col + CF * out) / CT;
    end
    if (out > OUT_MAX) out = OUT_MAX;
    if (out < OUT_MIN) out = OUT_MIN;
    reset_closed = sw_rst;
    integrating = sw_cal && !sw_rst;
  end

  // StrongARM decision at the strobe
  always @(posedge cmp_clk) cmp_q <= (out - vref > COMPARATOR_OFFSET);

endmodule
