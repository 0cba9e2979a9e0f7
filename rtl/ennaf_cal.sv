`timescale 1ns / 1ps
module ennaf_cal (
  input  logic       sample,
  input  logic       rst_n,
  input  logic       start,
  input  logic       decision,
  input  logic       ratio8_req,
  input  logic       ratio16_req,
  output logic [4:0] trim,
  output logic       cal,
  output logic       calhigh,
  output logic       cireset,
  output logic       compare,
  output logic       done,
  output logic       range,
  output logic       ratio8,
  output logic       ratio16
);

  localparam int TRIAL = 25;
  localparam int COMPARE_AT = 24;
  localparam int CORRECTION = 2;

  typedef enum logic [1:0] {SEARCH, FINAL, IDLE, RERATIO} state_t;

  state_t     state;
  logic [4:0] count;
  logic [2:0] bit_index;
  logic [4:0] kept;
  logic [1:0] step;
  logic       judge;
  logic       pending;
  logic       reset_meta, reset_sync;

  // reset released on a sample edge
  always_ff @(posedge sample or negedge rst_n)
    if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
    else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

  wire       ratio_change = (ratio8_req != ratio8) || (ratio16_req != ratio16);
  wire [4:0] bit_mask = 5'b00001 << bit_index;
  wire [4:0] searched = decision ? trim : (trim & ~bit_mask);

  always_ff @(posedge sample or negedge reset_sync) begin
    if (!reset_sync) begin
      state     <= SEARCH;
      count     <= '0;
      bit_index <= 3'd4;
      kept      <= '0;
      step      <= '0;
      judge     <= 1'b0;
      pending   <= 1'b0;
      trim      <= 5'd16;
      cal       <= 1'b0;
      calhigh   <= 1'b0;
      cireset   <= 1'b1;
      compare   <= 1'b0;
      done      <= 1'b0;
      range     <= 1'b0;
      ratio8    <= 1'b1;
      ratio16   <= 1'b0;
    end else begin
      case (state)

        // one trial a trim bit, MSB first
        SEARCH: begin
          count <= (count == TRIAL - 1) ? '0 : count + 1'b1;
          case (count)
            5'd0: begin
              cireset <= 1'b1;
              cal     <= 1'b1;
              calhigh <= 1'b0;
              compare <= 1'b0;
              done    <= 1'b0;
              judge   <= 1'b0;
              if (judge) begin
                kept      <= searched;
                bit_index <= bit_index - 1'b1;
              end
            end
            5'd1: begin
              trim    <= kept | bit_mask;
              ratio8  <= 1'b1;
              ratio16 <= 1'b0;
            end
            5'd2: begin
              cireset <= 1'b0;
              calhigh <= 1'b1;
            end
            COMPARE_AT: begin
              compare <= 1'b1;
              judge   <= 1'b1;
              if (bit_index == 3'd0) begin
                state <= FINAL;
                step  <= '0;
              end
            end
            default: ;
          endcase
        end

        // last decision, then a final reset with the corrected code and the requested ratio
        FINAL: begin
          step <= step + 1'b1;
          case (step)
            2'd0: begin
              kept    <= searched;
              judge   <= 1'b0;
              cireset <= 1'b1;
              calhigh <= 1'b0;
              compare <= 1'b0;
            end
            2'd1: begin
              trim    <= (kept < CORRECTION) ? 5'd0 : kept - CORRECTION;
              range   <= (kept < CORRECTION) || (kept == 5'd31);
              ratio8  <= ratio8_req;
              ratio16 <= ratio16_req;
            end
            default: begin
              cireset <= 1'b0;
              cal     <= 1'b0;
              done    <= 1'b1;
              state   <= IDLE;
            end
          endcase
        end

        IDLE: begin
          step <= '0;
          if (start || pending) begin
            state     <= SEARCH;
            pending   <= 1'b0;
            count     <= '0;
            bit_index <= 3'd4;
            kept      <= '0;
            done      <= 1'b0;
            range     <= 1'b0;
          end else if (ratio_change) begin
            state   <= RERATIO;
            cireset <= 1'b1;
          end
        end

        // the ratio moves only while the reset is in force, and the trim is kept
        RERATIO: begin
          step <= step + 1'b1;

          // a start is held for IDLE
          if (start) pending <= 1'b1;

          if (step == 2'd0) begin
            ratio8  <= ratio8_req;
            ratio16 <= ratio16_req;
          end else begin
            cireset <= 1'b0;
            state   <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
