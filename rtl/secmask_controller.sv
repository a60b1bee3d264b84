`timescale 1ns / 1ps

module secmask_controller (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        decision,
  output logic [3:0]  row,
  output logic [3:0]  col,
  output logic        read,
  output logic        equalize,
  output logic [5:0]  trim,
  output logic        centre,
  output logic        comp_en,
  output logic [15:0] key,
  output logic [15:0] stable,
  output logic        cal_done,
  output logic        done,
  output logic        cal_error,
  output logic [5:0]  trim_code
);

  typedef enum logic [1:0] {SETTLE, SEARCH, READ, DONE} phase_t;

  localparam logic [5:0] MID_CODE = 6'd32;
  localparam logic [5:0] MASK_STEP = 6'd6;

  // Clock n starts at the n-th rising edge of clk after rst_n rises, and the
  // reset state counts as clock 0. The settle phase is clocks 0 to 15.
  phase_t     phase;
  logic [3:0] step;
  logic [3:0] index;
  logic [2:0] votes;
  logic [5:0] result;
  logic       decision_plus;
  logic       decision_minus;

  // search vote
  logic [2:0] tally;
  logic [5:0] trial_bit;
  logic [5:0] decided;

  assign tally     = votes + {2'b00, decision};
  assign trial_bit = 6'b100000 >> index[2:0];
  assign decided   = (tally >= 3'd3) ? result : (result & ~trial_bit);

  // masking codes, clamped to the trim range
  logic [6:0] sum_plus;
  logic [5:0] trim_plus;
  logic [5:0] trim_minus;

  assign sum_plus   = {1'b0, result} + {1'b0, MASK_STEP};
  assign trim_plus  = sum_plus[6] ? 6'd63 : sum_plus[5:0];
  assign trim_minus = (result < MASK_STEP) ? 6'd0 : (result - MASK_STEP);

  // next address
  logic [3:0] next_index;

  assign next_index = index + 4'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= SETTLE;
      step           <= '0;
      index          <= '0;
      votes          <= '0;
      result         <= MID_CODE;
      trim           <= MID_CODE;
      row            <= 4'b0001;
      col            <= 4'b0001;
      read           <= 1'b0;
      equalize       <= 1'b1;
      centre         <= 1'b0;
      comp_en        <= 1'b0;
      decision_plus  <= 1'b0;
      decision_minus <= 1'b0;
      key            <= '0;
      stable         <= '0;
      cal_done       <= 1'b0;
      done           <= 1'b0;
    end else begin
      case (phase)
        SETTLE: begin
          step <= step + 4'd1;
          if (step == 4'd15) begin
            phase   <= SEARCH;
            step    <= '0;
            comp_en <= 1'b1;
          end
        end

        // trial index, five decisions at step 0 to 4
        SEARCH: begin
          if (step == 4'd4) begin
            step  <= '0;
            votes <= '0;
            if (index == 4'd5) begin
              phase    <= READ;
              index    <= '0;
              result   <= decided;
              trim     <= decided;
              comp_en  <= 1'b0;
              centre   <= 1'b1;
              cal_done <= 1'b1;
            end else begin
              index  <= index + 4'd1;
              result <= decided | (trial_bit >> 1);
              trim   <= decided | (trial_bit >> 1);
            end
          end else begin
            step  <= step + 4'd1;
            votes <= tally;
          end
        end

        // bit index, ten clocks at step 0 to 9
        READ: begin
          step <= step + 4'd1;
          case (step)
            4'd0: begin
              read     <= 1'b1;
              equalize <= 1'b0;
            end
            4'd2: begin
              trim    <= trim_plus;
              comp_en <= 1'b1;
            end
            4'd3: begin
              decision_plus <= decision;
              comp_en       <= 1'b0;
            end
            4'd5: begin
              trim    <= trim_minus;
              comp_en <= 1'b1;
            end
            4'd6: begin
              decision_minus <= decision;
              comp_en        <= 1'b0;
            end
            4'd8: begin
              trim    <= result;
              comp_en <= 1'b1;
            end
            4'd9: begin
              key[index]    <= decision;
              stable[index] <= (decision == decision_plus) && (decision == decision_minus);
              step          <= '0;
              comp_en       <= 1'b0;
              read          <= 1'b0;
              if (index == 4'd15) begin
                phase <= DONE;
                done  <= 1'b1;
              end else begin
                index    <= next_index;
                equalize <= 1'b1;
                row      <= 4'b0001 << next_index[3:2];
                col      <= 4'b0001 << next_index[1:0];
              end
            end
            default: ;
          endcase
        end

        default: ;
      endcase
    end
  end

  assign trim_code = result;
  assign cal_error = cal_done && ((result < 6'd6) || (result > 6'd57));

endmodule
