`timescale 1ns / 1ps

module secmask_model_tb;

  localparam int DIES = 40;
  localparam int CAL_DONE_CLOCK = 88;
  localparam int DONE_CLOCK = 248;
  // bits this close to a threshold are not judged, since the array has not quite settled
  localparam real MARGIN_MV = 0.05;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        decision;
  logic [3:0]  row;
  logic [3:0]  col;
  logic        read;
  logic        equalize;
  logic        reference;
  logic        ref_sign;
  logic [5:0]  trim;
  logic        centre;
  logic        comp_en;
  logic [15:0] key;
  logic [15:0] stable;
  logic        cal_done;
  logic        done;
  logic        cal_error;
  logic [5:0]  trim_code;
  logic [3:0]  mask_step_plus;
  logic [3:0]  mask_step_minus;

  secmask_controller dut (.*);

  secmask_model model (
    .clk       (clk),
    .row       (row),
    .col       (col),
    .read      (read),
    .equalize  (equalize),
    .reference (reference),
    .ref_sign  (ref_sign),
    .trim      (trim),
    .centre    (centre),
    .comp_en   (comp_en),
    .decision  (decision)
  );

  always #50 clk = ~clk;

  int failures = 0;
  int checked_bits = 0;
  int die;

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL die %0d: %s", die, message);
    end
  endtask

  // what the controller must find on a noiseless model die
  function automatic int expected_code();
    int code;
    code = 0;
    for (int bit_index = 5; bit_index >= 0; bit_index--)
      if (0.0 > model.threshold_mv(code | (1 << bit_index), 1'b0)) code = code | (1 << bit_index);
    return code;
  endfunction

  function automatic int expected_step(input int code, input bit plus);
    int step;
    step = 0;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      int trial;
      trial = step | (1 << bit_index);
      // a decision is 1 when the input is above the threshold, and k- keeps a trial on a 0
      if (plus ? model.vref_mv(1'b1) > model.threshold_mv(code + trial, 1'b1)
               : !(-model.vref_mv(1'b0) > model.threshold_mv(code - trial, 1'b1)))
        step = trial;
    end
    return step;
  endfunction

  function automatic bit near(input real value, input real threshold);
    return value > threshold - MARGIN_MV && value < threshold + MARGIN_MV;
  endfunction

  initial begin
    int clock;
    int code;
    int plus;
    int minus;
    int step;
    real seed_offset;

    for (die = 1; die <= DIES; die++) begin
      // noiseless die, with the comparator offset spread so that c +- 15 stays inside the trim
      rst_n = 1'b0;
      model.draw_die(die);
      model.set_parameter("noise_mv", 0.0);
      seed_offset = 30.0 * ((die * 37) % DIES) / DIES - 15.0;
      model.set_parameter("comparator_offset_mv", seed_offset);
      repeat (3) @(posedge clk);
      #20 rst_n = 1'b1;

      clock = 0;
      while (cal_done !== 1'b1 && clock < 400) begin
        @(posedge clk);
        #1 clock++;
      end
      check(clock == CAL_DONE_CLOCK, $sformatf("cal_done after %0d clocks, %0d expected", clock, CAL_DONE_CLOCK));
      code = expected_code();
      plus = expected_step(code, 1'b1);
      minus = expected_step(code, 1'b0);
      check(trim_code == code, $sformatf("trim_code %0d, %0d expected", trim_code, code));
      check(mask_step_plus == plus, $sformatf("k+ %0d, %0d expected", mask_step_plus, plus));
      check(mask_step_minus == minus, $sformatf("k- %0d, %0d expected", mask_step_minus, minus));
      check(cal_error === 1'b0, "cal_error on a die inside the trim range");

      while (done !== 1'b1 && clock < 400) begin
        @(posedge clk);
        #1 clock++;
      end
      check(clock == DONE_CLOCK, $sformatf("done after %0d clocks, %0d expected", clock, DONE_CLOCK));

      step = (plus + minus + 2) >> 1;
      for (int b = 0; b < 16; b++) begin
        real difference;
        real high;
        real low;
        real middle;
        bit  first;
        bit  second;
        bit  last;
        difference = model.pair_mv(b);
        high = model.threshold_mv(code + step, 1'b1);
        low = model.threshold_mv(code - step, 1'b1);
        middle = model.threshold_mv(code, 1'b1);
        if (near(difference, high) || near(difference, low) || near(difference, middle)) continue;
        first = difference > high;
        second = difference > low;
        last = difference > middle;
        checked_bits++;
        check(key[b] === last, $sformatf("key bit %0d is %b at %.2f mV against %.2f mV", b, key[b], difference, middle));
        check(stable[b] === (first == second && second == last),
              $sformatf("stable bit %0d is %b at %.2f mV between %.2f and %.2f mV", b, stable[b], difference, low, high));
      end
    end

    $display("dies = %0d", DIES);
    $display("checked_bits = %0d", checked_bits);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
