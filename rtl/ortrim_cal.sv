// Ortrim trim search and tracking
`timescale 1ns / 1ps

module ortrim_cal #(
    parameter int unsigned WAIT_CYCLES = 20,
    parameter int unsigned START_CYCLES = 2,
    parameter int unsigned RESET_CYCLES = 4,
    parameter int unsigned INTEGRATE_CYCLES = 18,
    parameter int unsigned STROBE_CYCLES = 2,
    parameter int unsigned HOLD_CYCLES = 60,
    parameter int unsigned RECOVER_CYCLES = 60,
    parameter int unsigned VOTES = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    input  logic       phi_rst,
    input  logic       cmp_q,
    input  logic       track,
    input  logic       load,
    input  logic [5:0] code_in,
    output logic [5:0] trim,
    output logic       half,
    output logic       sw_rst,
    output logic       sw_cal,
    output logic       cmp_clk,
    output logic       cal_busy,
    output logic       cal_done,
    output logic       trim_end
);

  localparam int unsigned BIT_CYCLES = RESET_CYCLES + INTEGRATE_CYCLES + STROBE_CYCLES;
  localparam int unsigned SLOT_CYCLES = HOLD_CYCLES + INTEGRATE_CYCLES + STROBE_CYCLES;
  localparam logic [5:0] MIDSCALE = 6'b100000;
  localparam logic [5:0] TOP_CODE = 6'b111111;

  typedef enum logic [2:0] {
    IDLE,
    WAIT,
    START,
    SEARCH,
    FINISH,
    CHECK,
    RECOVER
  } state_t;

  state_t state;
  logic [7:0] count;
  logic [2:0] bit_index;
  logic cal_en_seen, track_seen, load_seen;
  logic start, check, take;

  // held code and the votes of the checks
  logic [5:0] code;
  logic down_slot, up_vote, down_vote;
  logic [2:0] votes, vote_count;
  logic votes_up;

  // phases, decoded from the cycle count
  logic skipped;
  logic reset_phase, cal_phase;
  logic reset_phase_late, cal_phase_late;

  // act once for every rising edge; an input high at reset release counts
  assign start = cal_en && !cal_en_seen;
  assign take = load && !load_seen;
  assign check = track && !track_seen && state == IDLE && cal_done;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cal_en_seen <= 1'b0;
      track_seen  <= 1'b0;
      load_seen   <= 1'b0;
    end else begin
      cal_en_seen <= cal_en;
      track_seen  <= track;
      load_seen   <= load;
    end
  end

  // The up decision is skipped at code 63 and the down decision at code 0, so the code never wraps.
  assign skipped = state == CHECK && (down_slot ? code == '0 : code == TOP_CODE);

  // Vote up when the offset at c + 1 is still negative, and down when the one at c - 1 is still
  // positive. The down vote is read as the second decision ends.
  assign down_vote = !skipped && cmp_q;
  assign vote_count = (votes != '0 && votes_up == up_vote) ? votes + 3'd1 : 3'd1;

  // sequence the search and the checks
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      count <= '0;
      bit_index <= '0;
      trim <= MIDSCALE;
      code <= MIDSCALE;
      half <= 1'b0;
      cal_done <= 1'b0;
      down_slot <= 1'b0;
      up_vote <= 1'b0;
      votes <= '0;
      votes_up <= 1'b0;
    end else if (start) begin
      state <= WAIT;
      count <= '0;
      bit_index <= 3'd5;
      trim <= MIDSCALE;
      code <= MIDSCALE;
      half <= 1'b0;
      cal_done <= 1'b0;
      votes <= '0;
    end else if (take) begin
      state <= RECOVER;
      count <= '0;
      trim <= code_in;
      code <= code_in;
      half <= 1'b0;
      cal_done <= 1'b1;
      votes <= '0;
    end else if (check) begin
      state <= CHECK;
      count <= '0;
      down_slot <= 1'b0;
      if (code != TOP_CODE) trim <= code + 6'd1;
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
          code <= trim;
          half <= 1'b0;
          cal_done <= 1'b1;
          state <= IDLE;
        end
        CHECK: begin
          count <= count + 8'd1;
          if (count == 8'(SLOT_CYCLES - 1)) begin
            count <= '0;
            if (!down_slot) begin
              up_vote <= !skipped && !cmp_q;
              down_slot <= 1'b1;
              if (code != '0) trim <= code - 6'd1;
              else trim <= code;
            end else begin
              // Four equal votes in a row move the code; a hold vote, or votes both ways, clears the count.
              state <= RECOVER;
              votes_up <= up_vote;
              if (up_vote != down_vote && vote_count == 3'(VOTES)) begin
                votes <= '0;
                code <= up_vote ? code + 6'd1 : code - 6'd1;
                trim <= up_vote ? code + 6'd1 : code - 6'd1;
              end else begin
                votes <= (up_vote != down_vote) ? vote_count : '0;
                trim <= code;
              end
            end
          end
        end
        RECOVER: begin
          count <= count + 8'd1;
          if (count == 8'(RECOVER_CYCLES - 1)) begin
            state <= IDLE;
            count <= '0;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

  assign cal_busy = (state != IDLE);
  assign trim_end = (code == '0) || (code == TOP_CODE);

  always_comb begin
    reset_phase = 1'b0;
    cal_phase   = 1'b0;
    case (state)
      WAIT, START, RECOVER: reset_phase = 1'b1;
      SEARCH: begin
        reset_phase = (count < 8'(RESET_CYCLES));
        cal_phase   = !reset_phase;
      end
      CHECK: begin
        reset_phase = skipped || (count < 8'(HOLD_CYCLES));
        cal_phase   = !reset_phase;
      end
      default: ;
    endcase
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
    else
      cmp_clk <= (state == SEARCH && count == 8'(RESET_CYCLES + INTEGRATE_CYCLES - 1))
          || (state == CHECK && !skipped && count == 8'(HOLD_CYCLES + INTEGRATE_CYCLES - 1));
  end

endmodule
