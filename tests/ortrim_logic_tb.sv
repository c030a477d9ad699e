// Trim search around the channel model
`timescale 1ns / 1ps

module ortrim_logic_tb #(
    // sets run by this copy, so that a netlist's run can be split in two
    parameter int FIRST_SET = 0,
    parameter int LAST_SET = 3
);

  // LSB and integration gain sets
  // Each end of the three-sigma LSB spread meets each end of the gain spread, widened a little
  // past ss and ff, so the least and the largest decision margin are both in the sweep.
  localparam int SETS = 4;

  function automatic real set_lsb(input int set);
    return set < 2 ? 0.44e-3 : 0.59e-3;
  endfunction

  function automatic real set_gain(input int set);
    return set % 2 == 0 ? 110.0 : 155.0;
  endfunction

  // latch offset with an unbalanced vref input, both signs
  function automatic real set_comparator(input int set);
    return (set == 1 || set == 2) ? -5e-3 : 5e-3;
  endfunction

  // offset sweep in LSB
  localparam real SWEEP_START = -33.0;
  localparam real SWEEP_STEP = 0.05;
  localparam int OFFSETS = 1321;

  // channel operating point
  localparam real VREF = 1.2;
  localparam real COL = 1.0;
  localparam real AMPLIFIER_GAIN = 8000.0;
  localparam real LOAD = 2.1e-12;
  localparam real CF = 0.25e-12;
  localparam real CYCLE_TIME = 100e-9;
  localparam real GAIN_TIME = 18 * CYCLE_TIME;

  // model time step, ns
  // Each phase of the model is an exact exponential or a constant slope over a step, so the step
  // only sets when the model sees a switch move. At 100 ns the steps fall on the falling clock
  // edges, where S_rst and S_cal close, and every strobe falls halfway between two steps.
  localparam real TIME_STEP = 100.0;

  // S_cal closes half a cycle into the integrate phase and the latch strobes 17.5 cycles later.
  // The model can see the closing one step late, as both fall on the same instant.
  localparam real INTEGRATE_TIME = 17.5 * CYCLE_TIME - TIME_STEP * 1e-9;

  // Three reset steps leave out within this of its level even from an output limit: one step
  // of slew, then two of more than four time constants of C_RESET / GM each.
  localparam real RESET_SETTLING = 0.1e-3;

  // cycles from the rising edge that first samples cal_en high to the one that sets cal_done
  localparam int CAL_CYCLES = 167;

  logic clk = 1'b0, clock_running = 1'b1;
  logic rst_n = 1'b0, cal_en = 1'b0, phi_rst = 1'b0;
  int cycle = 0, enable_cycle = 0;
  int failures = 0;

  always #50 if (clock_running) clk = !clk;
  always @(posedge clk) cycle++;

  // results of every channel
  logic [5:0] code[SETS][OFFSETS];
  logic switch_reset[SETS][OFFSETS];
  logic switch_cal[SETS][OFFSETS];
  logic done[SETS][OFFSETS];
  logic half_on[SETS][OFFSETS];
  int done_cycle[SETS][OFFSETS];
  logic [5:0] held[SETS][OFFSETS];
  event sample;

  task automatic fail(input string message);
    failures++;
    $display("FAIL: %s", message);
  endtask

  task automatic report_overlap(input int set, input int index);
    fail($sformatf("set %0d offset %.2f LSB: S_rst and S_cal closed together at %t", set,
                   offset_lsb(index), $realtime));
  endtask

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic real offset_lsb(input int index);
    return SWEEP_START + SWEEP_STEP * index;
  endfunction

  // input-referred error of one decision, from the model's integrate phase
  // The reset leaves out at vref + x, and the integrator then moves it by x A (1 - exp(-G / A)) with
  // amplifier gain A. With the latch offset c and the reset settling, that sets the offset x at
  // which the latch flips.
  function automatic real decision_error(input int set);
    real gain, decay;
    gain = set_gain(set) * INTEGRATE_TIME / GAIN_TIME;
    decay = $exp(-gain / AMPLIFIER_GAIN);
    return (magnitude(set_comparator(set)) + RESET_SETTLING)
        / (1.0 + AMPLIFIER_GAIN * (1.0 - decay));
  endfunction

  // channels under test
  for (genvar set = FIRST_SET; set <= LAST_SET; set++) begin : gen_set
    for (genvar index = 0; index < OFFSETS; index++) begin : gen_channel
      wire clock, reset_n, enable, read_reset;
      real reference = VREF, column = COL, out;
      logic [5:0] trim;
      logic half, sw_rst, sw_cal, cmp_clk, cmp_q, cal_busy, cal_done;

      // buffer the shared inputs
      // With thousands of instances on one net Icarus compares their events pairwise at compile
      // time, which takes minutes, so every channel gets its own copy and its own vref and col.
      buf (clock, clk);
      buf (reset_n, rst_n);
      buf (enable, cal_en);
      buf (read_reset, phi_rst);

      ortrim_cal cal (
          .clk(clock),
          .rst_n(reset_n),
          .cal_en(enable),
          .phi_rst(read_reset),
          .cmp_q(cmp_q),
          .track(1'b0),
          .load(1'b0),
          .code_in(6'd0),
          .trim(trim),
          .half(half),
          .sw_rst(sw_rst),
          .sw_cal(sw_cal),
          .cmp_clk(cmp_clk),
          .cal_busy(cal_busy),
          .cal_done(cal_done),
          .trim_end()
      );

      ortrim_channel #(
          .GAIN(AMPLIFIER_GAIN),
          .GM(set_gain(set) * (LOAD + CF) / GAIN_TIME),
          .CF(CF),
          .LOAD(LOAD),
          .OFFSET(offset_lsb(index) * set_lsb(set)),
          .LSB(set_lsb(set)),
          .HALF_STEP(-set_lsb(set) / 2.0),
          .COMPARATOR_OFFSET(set_comparator(set)),
          .TIME_STEP(TIME_STEP)
      ) channel (
          .col(column),
          .vref(reference),
          .out(out),
          .sw_rst(sw_rst),
          .sw_cal(sw_cal),
          .cmp_clk(cmp_clk),
          .half(half),
          .trim5(trim[5]),
          .trim4(trim[4]),
          .trim3(trim[3]),
          .trim2(trim[2]),
          .trim1(trim[1]),
          .trim0(trim[0]),
          .cmp_q(cmp_q)
      );

      // sample the results
      always @(sample) begin
        code[set][index] = trim;
        done[set][index] = cal_done;
        half_on[set][index] = half;
        switch_reset[set][index] = sw_rst;
        switch_cal[set][index] = sw_cal;
      end

      always @(posedge cal_done) if (done_cycle[set][index] == 0) done_cycle[set][index] = cycle;

      // check break-before-make on every change
      always @(sw_rst or sw_cal) if (sw_rst === 1'b1 && sw_cal === 1'b1) report_overlap(set, index);
    end
  end

  // check the code, residual and timing of one channel
  task automatic check_channel(input int set, input int index, inout int misses,
                               inout real worst);
    real lsb, offset, error, residual, best_residual;
    int best, final_code;
    logic [5:0] found;
    lsb = set_lsb(set);
    offset = offset_lsb(index) * lsb;
    error = decision_error(set);
    found = code[set][index];
    final_code = found;

    best = int'(31.5 - offset / lsb);
    if (best < 0) best = 0;
    if (best > 63) best = 63;
    best_residual = offset + lsb * (best - 31.5);
    residual = offset + lsb * (final_code - 31.5);

    if ($isunknown(found)) begin
      fail($sformatf("set %0d offset %.2f LSB: code %b", set, offset_lsb(index), found));
      misses++;
    end else if (offset - 31.5 * lsb > lsb / 2.0 || offset + 31.5 * lsb < -lsb / 2.0) begin
      // beyond the range the search must end on the end code
      if (final_code != best) begin
        fail($sformatf("set %0d offset %.2f LSB: code %0d beyond the range, expected %0d", set,
                       offset_lsb(index), final_code, best));
        misses++;
      end
    end else begin
      // A latch threshold moved by the decision error lowers one neighbour's residual and
      // raises the other's by as much, so their magnitudes can trade places within twice it.
      if (final_code != best && (final_code - best > 1 || best - final_code > 1
          || magnitude(residual) - magnitude(best_residual) >= 2.0 * error)) begin
        fail($sformatf("set %0d offset %.2f LSB: code %0d, expected %0d (residuals %.4f and %.4f mV)",
                       set, offset_lsb(index), final_code, best, residual * 1e3,
                       best_residual * 1e3));
        misses++;
      end
      if (magnitude(residual) > worst) worst = magnitude(residual);
      if (magnitude(residual) > lsb / 2.0 + error) begin
        fail($sformatf("set %0d offset %.2f LSB: residual %.4f mV at code %0d, limit %.4f mV", set,
                       offset_lsb(index), residual * 1e3, final_code,
                       (lsb / 2.0 + error) * 1e3));
        misses++;
      end
    end

    if (half_on[set][index] !== 1'b0) begin
      fail($sformatf("set %0d offset %.2f LSB: half %b after the search", set, offset_lsb(index),
                     half_on[set][index]));
      misses++;
    end

    if (done[set][index] !== 1'b1 || done_cycle[set][index] - enable_cycle != CAL_CYCLES) begin
      fail($sformatf("set %0d offset %.2f LSB: cal_done %b, %0d cycles after enable, expected %0d",
                     set, offset_lsb(index), done[set][index],
                     done_cycle[set][index] - enable_cycle, CAL_CYCLES));
      misses++;
    end
  endtask

  // check that S_rst follows phi_rst in every channel
  task automatic check_read_path(input logic level);
    int misses;
    misses = 0;
    for (int set = FIRST_SET; set <= LAST_SET; set++)
      for (int index = 0; index < OFFSETS; index++)
        if (switch_reset[set][index] !== level || switch_cal[set][index] !== 1'b0
            || code[set][index] !== held[set][index]) begin
          fail($sformatf("set %0d offset %.2f LSB: S_rst %b, S_cal %b, code %0d with phi_rst %b and no clock",
                         set, offset_lsb(index), switch_reset[set][index],
                         switch_cal[set][index], code[set][index], level));
          misses++;
        end
    $display("read path with phi_rst %b and the clock stopped: %0d misses", level, misses);
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    $display("calibrating sets %0d to %0d of %0d offsets from %.2f to %.2f LSB", FIRST_SET, LAST_SET, OFFSETS,
             offset_lsb(0), offset_lsb(OFFSETS - 1));

    // release reset, then enable between clock edges
    #120 rst_n = 1'b1;
    @(negedge clk) cal_en = 1'b1;
    enable_cycle = cycle + 1;

    // report each bit as it is decided
    repeat (23) @(posedge clk);
    for (int position = 5; position >= 0; position--) begin
      repeat (24) @(posedge clk);
      $display("bit %0d decided at %t", position, $realtime);
    end

    // stop the clock half a cycle after cal_done is due
    @(posedge clk);
    @(negedge clk) clock_running = 1'b0;
    -> sample;
    #1;

    for (int set = FIRST_SET; set <= LAST_SET; set++) begin
      int misses;
      real worst;
      misses = 0;
      worst = 0.0;
      for (int index = 0; index < OFFSETS; index++) check_channel(set, index, misses, worst);
      $display("set %0d: LSB %.2f mV, gain %.0f, latch offset %+.1f mV: worst residual %.4f mV, limit %.4f mV, %0d misses",
               set, set_lsb(set) * 1e3, set_gain(set), set_comparator(set) * 1e3, worst * 1e3,
               (set_lsb(set) / 2.0 + decision_error(set)) * 1e3, misses);
    end

    // toggle phi_rst with the clock stopped
    for (int set = FIRST_SET; set <= LAST_SET; set++)
      for (int index = 0; index < OFFSETS; index++) held[set][index] = code[set][index];
    repeat (2) begin
      #20 phi_rst = 1'b1;
      #20 -> sample;
      #1 check_read_path(1'b1);
      #20 phi_rst = 1'b0;
      #20 -> sample;
      #1 check_read_path(1'b0);
    end

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
