// Tracking checks around the channel model
`timescale 1ns / 1ps

// one channel with its own stimulus, run as one case
module ortrim_track_case #(
    parameter int CASE = 0,
    parameter int VARIANT = 0,
    parameter real LSB = 0.5e-3,
    parameter real COMPARATOR_OFFSET = 0.0
) (
    input logic clk
);

  // timing of ortrim_cal at its default parameters, in cycles
  localparam int HOLD = 60;
  localparam int SLOT = HOLD + 18 + 2;
  localparam int RECOVER = 60;
  localparam int CHECK_CYCLES = 2 * SLOT + RECOVER;
  localparam int SEARCH_CYCLES = 167;
  localparam int VOTES = 4;

  // model operating point, as in the logic bench
  localparam real VREF = 1.2;
  localparam real AMPLIFIER_GAIN = 8000.0;
  localparam real LOAD = 2.1e-12;
  localparam real CF = 0.25e-12;
  localparam real INTEGRATION_GAIN = 130.0;
  localparam real GAIN_TIME = 1.8e-6;

  // Error of one decision referred to the input: the latch offset over the integration gain, and
  // the reset's own settling, with a factor of two to spare.
  localparam real DECISION_ERROR = 2.0 * ((COMPARATOR_OFFSET < 0.0 ? -COMPARATOR_OFFSET : COMPARATOR_OFFSET)
      + 0.1e-3) / INTEGRATION_GAIN;

  logic rst_n = 1'b0, cal_en = 1'b0, phi_rst = 1'b1, track = 1'b0, load = 1'b0;
  logic [5:0] code_in = '0;
  logic [5:0] trim;
  logic half, sw_rst, sw_cal, cmp_clk, cal_busy, cal_done, trim_end;
  logic cmp_model, cmp_q;
  real reference = VREF, column = 1.0, out;

  int failures = 0;
  logic finished = 1'b0;
  string name;

  // latch override: 0 the model's latch, 1 low, 2 high, 3 outward within half an LSB
  int latch_mode = 0;
  logic [5:0] held = '0;
  logic outward;

  ortrim_cal cal (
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

  ortrim_channel #(
      .GAIN(AMPLIFIER_GAIN),
      .GM(INTEGRATION_GAIN * (LOAD + CF) / GAIN_TIME),
      .CF(CF),
      .LOAD(LOAD),
      .LSB(LSB),
      .HALF_STEP(-LSB / 2.0),
      .COMPARATOR_OFFSET(COMPARATOR_OFFSET),
      .TIME_STEP(100.0)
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
      .cmp_q(cmp_model)
  );

  // offset at a code with the half-LSB cell off
  function automatic real offset_at(input int code);
    return channel.untrimmed + LSB * (real'(code) - 31.5);
  endfunction

  // An outward latch votes away from the held code whenever the offset at the trial code lies
  // within half an LSB of zero, as a decision at the half-LSB edge would.
  always @(posedge cmp_clk)
    outward <= trim > held ? offset_at(trim) > LSB / 2.0 : offset_at(trim) > -LSB / 2.0;

  always_comb
    case (latch_mode)
      1: cmp_q = 1'b0;
      2: cmp_q = 1'b1;
      3: cmp_q = outward;
      default: cmp_q = cmp_model;
    endcase

  task automatic fail(input string message);
    failures++;
    $display("FAIL: %s: %s at %t", name, message, $realtime);
  endtask

  // switches break before they make
  always @(sw_rst or sw_cal) if (sw_rst === 1'b1 && sw_cal === 1'b1) fail("S_rst and S_cal closed together");

  // the code moves only while cal_busy is high
  // Outputs are compared at the falling edges, so that a netlist's gate delays are settled.
  logic [5:0] last_trim = 6'd32;
  logic last_busy = 1'b0;
  always @(negedge clk) begin
    if (rst_n && trim !== last_trim && cal_busy !== 1'b1 && last_busy !== 1'b1)
      fail($sformatf("trim changed from %0d to %0d with cal_busy low", last_trim, trim));
    last_trim <= trim;
    last_busy <= cal_busy;
  end

  // a read starts with the held code
  always @(negedge phi_rst)
    if (rst_n && cal_busy === 1'b0 && cal_done === 1'b1 && trim !== held)
      fail($sformatf("read with code %0d, held code %0d", trim, held));

  int checks_since_move = 0;
  int moves = 0;
  real bound = 0.0;
  real worst = 0.0;

  // wait for cal_busy to fall, counting the cycles
  task automatic wait_idle(input int limit, output int cycles);
    cycles = 0;
    while (cal_busy !== 1'b0 && cycles < limit) begin
      @(posedge clk);
      #20 cycles++;
    end
    if (cal_busy !== 1'b0) fail($sformatf("cal_busy still high after %0d cycles", limit));
  endtask

  task automatic search();
    int cycles;
    @(negedge clk) cal_en = 1'b1;
    @(negedge clk) cal_en = 1'b0;
    wait_idle(SEARCH_CYCLES + 10, cycles);
    if (cal_done !== 1'b1) fail("no cal_done after the search");
    held = trim;
    checks_since_move = 0;
    repeat (3) @(posedge clk);
  endtask

  task automatic load_code(input logic [5:0] value);
    int cycles;
    code_in = value;
    @(negedge clk) load = 1'b1;
    @(negedge clk) load = 1'b0;
    wait_idle(RECOVER + 5, cycles);
    if (trim !== value || cal_done !== 1'b1) fail($sformatf("load of %0d gave code %0d, cal_done %b", value, trim, cal_done));
    held = trim;
    checks_since_move = 0;
    repeat (3) @(posedge clk);
  endtask

  // one frame: a check in the blanking, then a read
  task automatic frame();
    int cycles;
    real previous_offset;
    logic [5:0] previous;
    previous = trim;
    previous_offset = offset_at(previous);
    @(negedge clk) track = 1'b1;
    @(posedge clk);
    #20 if (cal_busy !== 1'b1) fail("track started no check");
    @(negedge clk) track = 1'b0;
    wait_idle(CHECK_CYCLES + 5, cycles);
    if (cycles != CHECK_CYCLES) fail($sformatf("check took %0d cycles, expected %0d", cycles, CHECK_CYCLES));
    checks_since_move++;

    // a move is one step, after four votes, toward zero
    if (trim !== previous) begin
      if (trim - previous != 1 && previous - trim != 1) fail($sformatf("code moved from %0d to %0d", previous, trim));
      else if (checks_since_move < VOTES) fail($sformatf("code moved after %0d checks", checks_since_move));
      else if (trim > previous && previous_offset > -LSB + DECISION_ERROR)
        fail($sformatf("moved up from %0d with %.4f mV there", previous, previous_offset * 1e3));
      else if (trim < previous && previous_offset < LSB - DECISION_ERROR)
        fail($sformatf("moved down from %0d with %.4f mV there", previous, previous_offset * 1e3));
      checks_since_move = 0;
      moves++;
    end
    held = trim;

    // read the frame
    repeat (5) @(negedge clk);
    phi_rst = 1'b0;
    repeat (10) @(negedge clk);
    phi_rst = 1'b1;

    if (bound > 0.0) begin
      if ((offset_at(trim) < 0.0 ? -offset_at(trim) : offset_at(trim)) > worst)
        worst = offset_at(trim) < 0.0 ? -offset_at(trim) : offset_at(trim);
      if (offset_at(trim) > bound || offset_at(trim) < -bound)
        fail($sformatf("offset %.4f mV at code %0d, bound %.4f mV", offset_at(trim) * 1e3, trim, bound * 1e3));
    end
  endtask

  // start a check and assert one input a given number of cycles into it
  task automatic interrupt(input int which, input int at_cycle);
    int cycles;
    logic [5:0] previous;
    logic rst_before, cal_before;
    previous = trim;
    @(negedge clk) track = 1'b1;
    @(negedge clk) track = 1'b0;
    repeat (at_cycle - 1) @(negedge clk);
    if (cal_busy !== 1'b1) fail("the check ended before the interruption");

    // assert the input a quarter cycle after the falling edge, clear of both clock edges
    #25;
    case (which)
      0: begin
        track = 1'b1;
        @(negedge clk) track = 1'b0;
        wait_idle(CHECK_CYCLES, cycles);
        if (cycles + at_cycle != CHECK_CYCLES) fail($sformatf("check with a second track took %0d cycles", cycles + at_cycle));
        repeat (20) @(posedge clk);
        if (cal_busy !== 1'b0 || trim !== previous) fail("a track edge during a check started another");
      end
      1: begin
        cal_en = 1'b1;
        @(negedge clk) cal_en = 1'b0;
        #20 if (cal_done !== 1'b0) fail("cal_en during a check kept cal_done");
        wait_idle(SEARCH_CYCLES + 10, cycles);
        if (cal_done !== 1'b1 || trim !== previous) fail($sformatf("the search after a check ended on %0d, cal_done %b", trim, cal_done));
      end
      2: begin
        code_in = previous + 6'd5;
        load = 1'b1;
        @(negedge clk) load = 1'b0;
        #20 if (trim !== previous + 6'd5 || cal_done !== 1'b1 || cal_busy !== 1'b1) fail("load during a check was not taken");
        wait_idle(RECOVER + 5, cycles);
        if (cycles != RECOVER) fail($sformatf("load during a check recovered for %0d cycles", cycles));
        if (trim !== previous + 6'd5) fail("load during a check kept another code");
      end
      3: begin
        rst_before = sw_rst;
        cal_before = sw_cal;
        phi_rst = !phi_rst;
        #5 if (sw_rst !== rst_before || sw_cal !== cal_before) fail("phi_rst moved a switch during a check");
        @(negedge clk) phi_rst = 1'b1;
        #5 if (sw_rst !== rst_before || sw_cal !== cal_before) fail("phi_rst moved a switch during a check");
        wait_idle(CHECK_CYCLES, cycles);
        if (cycles + at_cycle != CHECK_CYCLES) fail($sformatf("check with phi_rst toggled took %0d cycles", cycles + at_cycle));
        if (trim !== previous) fail("check with phi_rst toggled moved the code");
      end
      4: begin
        rst_n = 1'b0;
        #20 if (cal_busy !== 1'b0 || cal_done !== 1'b0 || trim !== 6'd32 || sw_cal !== 1'b0)
          fail("reset during a check left state behind");
        @(negedge clk) rst_n = 1'b1;
        repeat (2) @(negedge clk);
        track = 1'b1;
        @(negedge clk) track = 1'b0;
        repeat (3) @(posedge clk);
        if (cal_busy !== 1'b0) fail("a check started after reset without a calibration");
        search();
        if (trim !== previous) fail($sformatf("search after reset ended on %0d", trim));
      end
      default: fail("unknown input");
    endcase
    held = trim;
  endtask

  // cases
  localparam int DRIFT = 0, WARM_UP = 1, ENDS = 2, HALF_EDGE = 3, LOAD_AFTER_MOVE = 4, INTERRUPT = 5,
      BROKEN_RUNS = 6;

  // drift rates in LSB per frame, both signs
  // The warm-ups drift by about 0.02 LSB per frame, so these cover faster drift.
  function automatic real drift_rate(input int variant);
    case (variant / 2)
      0: drift_rate = 0.05;
      1: drift_rate = 0.1;
      default: drift_rate = 0.2;
    endcase
    if (variant % 2) drift_rate = -drift_rate;
  endfunction

  // cycles into a check: hold, its last cycles, integration, strobe, second hold, second strobe, recovery
  function automatic int interrupt_phase(input int phase);
    case (phase)
      0: interrupt_phase = 1;
      1: interrupt_phase = HOLD - 2;
      2: interrupt_phase = HOLD + 5;
      3: interrupt_phase = HOLD + 19;
      4: interrupt_phase = SLOT + 10;
      5: interrupt_phase = SLOT + HOLD + 19;
      default: interrupt_phase = 2 * SLOT + 10;
    endcase
  endfunction

  function automatic string input_name(input int index);
    case (index)
      0: input_name = "track";
      1: input_name = "cal_en";
      2: input_name = "load";
      3: input_name = "phi_rst";
      default: input_name = "rst_n";
    endcase
  endfunction

  initial begin
    real rate, coefficient, start;
    int frames, searched;
    #120 rst_n = 1'b1;
    repeat (2) @(negedge clk);
    case (CASE)
      DRIFT: begin
        // drift at a steady rate in LSB per frame, over 2.5 LSB and twelve frames more
        // The code follows at most one LSB in four frames, so it catches up in those twelve.
        rate = drift_rate(VARIANT) * LSB;
        name = $sformatf("drift %+.3f LSB per frame, latch %+.1f mV", drift_rate(VARIANT), COMPARATOR_OFFSET * 1e3);
        channel.untrimmed = -3.2 * LSB + 0.13 * LSB * VARIANT;
        search();
        frames = int'(2.5 / (drift_rate(VARIANT) < 0.0 ? -drift_rate(VARIANT) : drift_rate(VARIANT))) + 12;
        bound = LSB + VOTES * (rate < 0.0 ? -rate : rate) + DECISION_ERROR;
        repeat (frames) begin
          channel.untrimmed = channel.untrimmed + rate;
          frame();
        end
        if (moves < 2) fail($sformatf("%0d moves for a drift of 2.5 LSB", moves));
      end
      WARM_UP: begin
        // warm up from -40 C to 125 C at 1 C per frame, from a search when cold
        coefficient = VARIANT == 0 ? 10e-6 : -10e-6;
        name = $sformatf("warm-up at %+.0f uV/C, latch %+.1f mV", coefficient * 1e6, COMPARATOR_OFFSET * 1e3);
        start = 1.7 * LSB;
        channel.untrimmed = start + coefficient * (-40.0 - 27.0);
        search();
        bound = LSB + VOTES * (coefficient < 0.0 ? -coefficient : coefficient) + DECISION_ERROR;
        for (int temperature = -39; temperature <= 125; temperature++) begin
          channel.untrimmed = start + coefficient * (real'(temperature) - 27.0);
          frame();
        end
        if (moves < 3) fail($sformatf("%0d moves over 1.65 mV of drift", moves));
      end
      ENDS: begin
        // the code at an end with the latch forced outward for eight checks
        name = VARIANT == 0 ? "code 63, latch forced low" : "code 0, latch forced high";
        load_code(VARIANT == 0 ? 6'd63 : 6'd0);
        if (trim_end !== 1'b1) fail("trim_end low at an end code");
        latch_mode = VARIANT == 0 ? 1 : 2;
        repeat (8) frame();
        if (trim !== (VARIANT == 0 ? 6'd63 : 6'd0)) fail($sformatf("code left its end for %0d", trim));
        latch_mode = 0;
      end
      HALF_EDGE: begin
        // zero at the half-LSB edge after a search, with outward votes for eight checks
        name = VARIANT == 0 ? "half-LSB edge above, latch outward" : "half-LSB edge below, latch outward";
        channel.untrimmed = (VARIANT == 0 ? 0.45 : -0.45) * LSB - LSB * (37.0 - 31.5);
        search();
        if (trim !== 6'd37) fail($sformatf("search ended on %0d, not 37", trim));
        latch_mode = 3;
        repeat (8) frame();
        if (trim !== 6'd37) fail($sformatf("code moved to %0d", trim));
        latch_mode = 0;
      end
      LOAD_AFTER_MOVE: begin
        // a move, three more votes, then a load two LSB off on the side that returns to the search's code
        name = VARIANT == 0 ? "load two above after a move" : "load two below after a move";
        channel.untrimmed = (VARIANT == 0 ? 0.3 : -0.3) * LSB - LSB * (24.0 - 31.5);
        search();
        searched = trim;
        channel.untrimmed = channel.untrimmed + (VARIANT == 0 ? 1.2 : -1.2) * LSB;
        repeat (4) frame();
        if (trim != searched + (VARIANT == 0 ? -1 : 1)) fail($sformatf("no move to %0d before the load", trim));
        channel.untrimmed = channel.untrimmed + (VARIANT == 0 ? 1.0 : -1.0) * LSB;
        repeat (3) frame();
        channel.untrimmed = channel.untrimmed - (VARIANT == 0 ? 2.2 : -2.2) * LSB;
        load_code(VARIANT == 0 ? searched + 2 : searched - 2);
        repeat (3) frame();
        if (trim != (VARIANT == 0 ? searched + 2 : searched - 2)) fail("the votes before the load counted after it");
        frame();
        if (trim != (VARIANT == 0 ? searched + 1 : searched - 1)) fail($sformatf("code %0d after four checks", trim));
        repeat (4) frame();
        if (trim != searched) fail($sformatf("code %0d after eight checks, searched code %0d", trim, searched));
        repeat (8) frame();
        if (trim != searched) fail($sformatf("ended on %0d, searched code %0d", trim, searched));
      end
      INTERRUPT: begin
        // each input at each phase of a check
        name = $sformatf("%s %0d cycles into a check", input_name(VARIANT / 7), interrupt_phase(VARIANT % 7));
        channel.untrimmed = 0.2 * LSB - LSB * (29.0 - 31.5);
        search();
        interrupt(VARIANT / 7, interrupt_phase(VARIANT % 7));
        frame();
      end
      BROKEN_RUNS: begin
        // zero at the band's edge: three outward votes and a hold, four times over, must not move
        name = VARIANT == 0 ? "broken runs of up votes" : "broken runs of down votes";
        channel.untrimmed = 0.2 * LSB - LSB * (40.0 - 31.5);
        search();
        repeat (4) begin
          channel.untrimmed = (VARIANT == 0 ? -1.1 : 1.1) * LSB - LSB * (40.0 - 31.5);
          repeat (3) frame();
          channel.untrimmed = (VARIANT == 0 ? -0.9 : 0.9) * LSB - LSB * (40.0 - 31.5);
          frame();
        end
        if (trim !== 6'd40) fail($sformatf("code moved to %0d", trim));
      end
      default: fail("unknown case");
    endcase
    if (bound > 0.0)
      $display("%s: %0d moves, worst offset %.4f mV, bound %.4f mV, %0d failures", name, moves,
               worst * 1e3, bound * 1e3, failures);
    else $display("%s: code %0d, %0d failures", name, trim, failures);
    finished = 1'b1;
  end

endmodule

module ortrim_track_tb;

  logic clk = 1'b0;
  always #50 clk = !clk;

  localparam int DRIFTS = 6, WARM_UPS = 2, PAIRS = 2, INTERRUPTS = 35;
  localparam int CASES = DRIFTS + WARM_UPS + 4 * PAIRS + INTERRUPTS;
  logic finished[CASES];
  int failures[CASES];

  // drift and warm-up with a latch offset of either sign, against drift of either sign
  for (genvar variant = 0; variant < DRIFTS; variant++) begin : gen_drift
    ortrim_track_case #(.CASE(0), .VARIANT(variant), .COMPARATOR_OFFSET((variant + variant / 2) % 2 ? -5e-3 : 5e-3))
        channel (.clk);
    assign finished[variant] = channel.finished;
    assign failures[variant] = channel.failures;
  end
  for (genvar variant = 0; variant < WARM_UPS; variant++) begin : gen_warm_up
    ortrim_track_case #(.CASE(1), .VARIANT(variant), .LSB(0.44e-3), .COMPARATOR_OFFSET(variant ? 5e-3 : -5e-3)) channel (.clk);
    assign finished[DRIFTS + variant] = channel.finished;
    assign failures[DRIFTS + variant] = channel.failures;
  end
  for (genvar variant = 0; variant < 3 * PAIRS; variant++) begin : gen_pair
    ortrim_track_case #(.CASE(2 + variant / 2), .VARIANT(variant % 2)) channel (.clk);
    assign finished[DRIFTS + WARM_UPS + variant] = channel.finished;
    assign failures[DRIFTS + WARM_UPS + variant] = channel.failures;
  end
  for (genvar variant = 0; variant < INTERRUPTS; variant++) begin : gen_interrupt
    ortrim_track_case #(.CASE(5), .VARIANT(variant)) channel (.clk);
    assign finished[DRIFTS + WARM_UPS + 3 * PAIRS + variant] = channel.finished;
    assign failures[DRIFTS + WARM_UPS + 3 * PAIRS + variant] = channel.failures;
  end
  for (genvar variant = 0; variant < PAIRS; variant++) begin : gen_broken
    ortrim_track_case #(.CASE(6), .VARIANT(variant)) channel (.clk);
    assign finished[CASES - PAIRS + variant] = channel.finished;
    assign failures[CASES - PAIRS + variant] = channel.failures;
  end

  initial begin
    int total, done;
    $timeformat(-9, 0, " ns", 0);
    $display("running %0d tracking cases", CASES);
    do begin
      #10000;
      done = 0;
      foreach (finished[index]) if (finished[index] === 1'b1) done++;
    end while (done < CASES && $realtime < 50e6);
    total = 0;
    foreach (failures[index]) total += failures[index];
    if (done < CASES) begin
      $display("FAIL: %0d of %0d cases did not finish", CASES - done, CASES);
      total += CASES - done;
    end
    $display("failures = %0d", total);
    $finish(0);
  end

endmodule
