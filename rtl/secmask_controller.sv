`timescale 1ns / 1ps

module secmask_controller (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        decision,
  output logic [3:0]  row,
  output logic [3:0]  col,
  output logic        read,
  output logic        equalize,
  output logic        reference,
  output logic        ref_sign,
  output logic [5:0]  trim,
  output logic        centre,
  output logic        comp_en,
  output logic [15:0] key,
  output logic [15:0] stable,
  output logic        cal_done,
  output logic        done,
  output logic        cal_error,
  output logic [5:0]  trim_code,
  output logic [3:0]  mask_step_plus,
  output logic [3:0]  mask_step_minus
);

  typedef enum logic [2:0] {SETTLE, SEARCH, REF_PLUS, REF_MINUS, READ, DONE} phase_t;

  localparam logic [5:0] MID_CODE = 6'd32;

  // rst_n is asserted asynchronously and released through two flops. Clock n
  // starts at the n-th rising edge of clk after rst_n rises, with the reset
  // state as clock 0, so the settle phase is clocks 0 to 17 and the first two
  // of them pass the release through the synchroniser.
  logic release_first;
  logic reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      release_first <= 1'b0;
      reset_n       <= 1'b0;
    end else begin
      release_first <= 1'b1;
      reset_n       <= release_first;
    end
  end

  phase_t     phase;
  logic [3:0] step;
  logic [3:0] index;
  logic [2:0] votes;
  logic [5:0] result;
  logic [3:0] step_plus;
  logic [3:0] step_minus;
  logic       decision_plus;
  logic       decision_minus;

  // majority of five, this clock's decision included
  logic [2:0] tally;
  logic       majority;

  assign tally    = votes + {2'b00, decision};
  assign majority = (tally >= 3'd3);

  // the three searches count five decisions a trial alike
  logic searching;
  logic trial_end;

  assign searching = (phase == SEARCH) || (phase == REF_PLUS) || (phase == REF_MINUS);
  assign trial_end = searching && (step == 4'd4);

  // offset search
  logic [5:0] trial_bit;
  logic [5:0] decided;

  assign trial_bit = 6'b100000 >> index[2:0];
  assign decided   = majority ? result : (result & ~trial_bit);

  // reference searches, four bits from 8 down
  logic [3:0] reference_bit;
  logic [3:0] plus_decided;
  logic [3:0] minus_decided;

  assign reference_bit = 4'b1000 >> index[1:0];
  assign plus_decided  = majority ? step_plus : (step_plus & ~reference_bit);
  assign minus_decided = majority ? (step_minus & ~reference_bit) : step_minus;

  // codes c + k and c - k, held inside the trim range
  function automatic logic [5:0] code_above(input logic [5:0] code, input logic [4:0] offset);
    logic [6:0] sum;
    sum = {1'b0, code} + {2'b00, offset};
    return sum[6] ? 6'd63 : sum[5:0];
  endfunction

  function automatic logic [5:0] code_below(input logic [5:0] code, input logic [4:0] offset);
    return (code < {1'b0, offset}) ? 6'd0 : (code - {1'b0, offset});
  endfunction

  // read step, the mean of both searches rounded up
  logic [5:0] step_sum;
  logic [4:0] mask_step;

  assign step_sum  = {2'b00, step_plus} + {2'b00, step_minus} + 6'd2;
  assign mask_step = step_sum[5:1];

  logic [5:0] trim_plus;
  logic [5:0] trim_minus;

  assign trim_plus  = code_above(result, mask_step);
  assign trim_minus = code_below(result, mask_step);

  // next address
  logic [3:0] next_index;

  assign next_index = index + 4'd1;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase          <= SETTLE;
      step           <= '0;
      index          <= '0;
      votes          <= '0;
      result         <= MID_CODE;
      step_plus      <= '0;
      step_minus     <= '0;
      trim           <= MID_CODE;
      row            <= 4'b0001;
      col            <= 4'b0001;
      read           <= 1'b0;
      equalize       <= 1'b1;
      reference      <= 1'b0;
      ref_sign       <= 1'b0;
      centre         <= 1'b0;
      comp_en        <= 1'b0;
      decision_plus  <= 1'b0;
      decision_minus <= 1'b0;
      key            <= '0;
      stable         <= '0;
      cal_done       <= 1'b0;
      done           <= 1'b0;
    end else begin
      if (searching) begin
        step  <= trial_end ? 4'd0 : step + 4'd1;
        votes <= trial_end ? 3'd0 : tally;
      end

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
          if (trial_end) begin
            if (index == 4'd5) begin
              phase     <= REF_PLUS;
              index     <= '0;
              result    <= decided;
              step_plus <= 4'd8;
              trim      <= code_above(decided, 5'd8);
              equalize  <= 1'b0;
              reference <= 1'b1;
              ref_sign  <= 1'b1;
              centre    <= 1'b1;
            end else begin
              index  <= index + 4'd1;
              result <= decided | (trial_bit >> 1);
              trim   <= decided | (trial_bit >> 1);
            end
          end
        end

        // INP raised by the reference; a 1 keeps the trial bit
        REF_PLUS: begin
          if (trial_end) begin
            if (index == 4'd3) begin
              phase      <= REF_MINUS;
              index      <= '0;
              step_plus  <= plus_decided;
              step_minus <= 4'd8;
              trim       <= code_below(result, 5'd8);
              ref_sign   <= 1'b0;
            end else begin
              index     <= index + 4'd1;
              step_plus <= plus_decided | (reference_bit >> 1);
              trim      <= code_above(result, {1'b0, plus_decided | (reference_bit >> 1)});
            end
          end
        end

        // INN raised; a 1 means the code has passed the reference, so a 0 keeps the bit
        REF_MINUS: begin
          if (trial_end) begin
            if (index == 4'd3) begin
              phase      <= READ;
              index      <= '0;
              step_minus <= minus_decided;
              trim       <= result;
              reference  <= 1'b0;
              equalize   <= 1'b1;
              comp_en    <= 1'b0;
              cal_done   <= 1'b1;
            end else begin
              index      <= index + 4'd1;
              step_minus <= minus_decided | (reference_bit >> 1);
              trim       <= code_below(result, {1'b0, minus_decided | (reference_bit >> 1)});
            end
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
            // The comparator evaluates on every clock from 2 to 9, as in the searches, so that
            // each decision at clocks 3, 6 and 9 follows a clocked evaluation: a comparator
            // rested for clocks has a larger trim step than the searches measured k with.
            4'd1: begin
              trim    <= trim_plus;
              comp_en <= 1'b1;
            end
            4'd3: decision_plus <= decision;
            4'd4: trim <= trim_minus;
            4'd6: decision_minus <= decision;
            4'd7: trim <= result;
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

  assign trim_code       = result;
  assign mask_step_plus  = step_plus;
  assign mask_step_minus = step_minus;

  // offset out of the usable range, a step out of its range, or a read code held at an end
  logic code_out;
  logic step_out;
  logic code_cut;

  assign code_out  = (result < 6'd6) || (result > 6'd57);
  assign step_out  = (step_plus < 4'd3) || (step_plus == 4'd15) || (step_minus < 4'd3) || (step_minus == 4'd15);
  assign code_cut  = ({1'b0, result} + {2'b00, mask_step} > 7'd63) || (result < {1'b0, mask_step});
  assign cal_error = cal_done && (code_out || step_out || code_cut);

endmodule
