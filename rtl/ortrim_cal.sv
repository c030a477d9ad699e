// Ortrim trim search
`timescale 1ns / 1ps

module ortrim_cal #(
    parameter int unsigned WAIT_CYCLES = 20,
    parameter int unsigned START_CYCLES = 2,
    parameter int unsigned RESET_CYCLES = 4,
    parameter int unsigned INTEGRATE_CYCLES = 18,
    parameter int unsigned STROBE_CYCLES = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       phi_rst,
    input  logic       cmp_q,
    output logic [5:0] trim,
    output logic       half,
    output logic       sw_rst,
    output logic       sw_cal,
    output logic       cmp_clk,
    output logic       cal_busy,
    output logic       cal_done
);

  localparam int unsigned BIT_CYCLES = RESET_CYCLES + INTEGRATE_CYCLES + STROBE_CYCLES;
  localparam logic [5:0] MIDSCALE = 6'b100000;

  typedef enum logic [2:0] {
    IDLE,
    WAIT,
    START,
    SEARCH,
    FINISH
  } state_t;

  state_t state;
  logic [7:0] count;
  logic [2:0] bit_index;
  logic cal_en_seen;
  logic start;

  // phases of one bit, decoded from the cycle count
  logic reset_phase, cal_phase;
  logic reset_phase_late, cal_phase_late;

  // start once for every rising edge of cal_en; high at reset release counts
  assign start = cal_en && !cal_en_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cal_en_seen <= 1'b0;
    else cal_en_seen <= cal_en;
  end

  // sequence the search
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      bit_index <= '0;
      trim <= MIDSCALE;
      half <= 1'b0;
      cal_done <= 1'b0;
    end else if (start) begin
      state <= WAIT;
      count <= '0;
      bit_index <= 3'd5;
      trim <= MIDSCALE;
      half <= 1'b0;
      cal_done <= 1'b0;
    end else begin
      case (state)
        IDLE: ;
        WAIT: begin
          count <= count + 8'd1;
          if (count == 8'(WAIT_CYCLES - 1)) begin
            state <= START;
            count <= '0;
          end
        end
        START: begin
          trim <= MIDSCALE;
          half <= 1'b1;
          count <= count + 8'd1;
          if (count == 8'(START_CYCLES - 1)) begin
            state <= SEARCH;
            count <= '0;
          end
        end
        SEARCH: begin
          count <= count + 8'd1;
          if (count == 8'(BIT_CYCLES - 1)) begin
            count <= '0;
            // clear the trial bit when out ended above vref
            if (cmp_q) trim[bit_index] <= 1'b0;
            if (bit_index == 3'd0) begin
              state <= FINISH;
            end else begin
              trim[bit_index-1] <= 1'b1;
              bit_index <= bit_index - 3'd1;
            end
          end
        end
        FINISH: begin
          half <= 1'b0;
          cal_done <= 1'b1;
          state <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end
  end

  assign cal_busy = (state != IDLE);

  always_comb begin
    reset_phase  = 1'b0;
    cal_phase    = 1'b0;
    if (state == WAIT || state == START) reset_phase = 1'b1;
    if (state == SEARCH) begin
      reset_phase  = (count < 8'(RESET_CYCLES));
      cal_phase    = !reset_phase;
    end
  end

  // Close each switch half a cycle after its phase begins and open it as the phase ends,
  // so that S_rst and S_cal break before they make.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_phase_late <= 1'b0;
      cal_phase_late   <= 1'b0;
    end else begin
      reset_phase_late <= reset_phase;
      cal_phase_late   <= cal_phase;
    end
  end

  // Outside calibration S_rst follows phi_rst through gates alone, with no clock in the path.
  assign sw_rst = cal_busy ? (reset_phase && reset_phase_late) : phi_rst;
  assign sw_cal = cal_phase && cal_phase_late;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cmp_clk <= 1'b0;
    else cmp_clk <= (state == SEARCH) && (count == 8'(RESET_CYCLES + INTEGRATE_CYCLES - 1));
  end

endmodule
