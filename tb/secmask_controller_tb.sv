`timescale 1ns / 1ps

module secmask_controller_tb;

  localparam real STEP_MV = 1.15;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        decision = 1'b0;
  logic [3:0]  row, col;
  logic        read, equalize, centre, comp_en;
  logic [5:0]  trim, trim_code;
  logic [15:0] key, stable;
  logic        cal_done, done, cal_error;

  secmask_controller dut (.*);

  always #50 clk = ~clk;

  // comparator stand-in
  real offset_mv;
  real input_mv [16];

  function automatic real threshold_mv(input logic [5:0] code, input logic centre_in);
    return offset_mv + STEP_MV * ($itor(code) - 31.5) + (centre_in ? STEP_MV / 2.0 : 0.0);
  endfunction

  real difference_mv;
  always @* begin
    difference_mv = 0.0;
    if (read) difference_mv = input_mv[4 * $clog2(row) + $clog2(col)];
  end

  always @(negedge clk)
    if (comp_en) decision <= (difference_mv > threshold_mv(trim, centre));

  integer failures = 0;
  integer cycle;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0s (offset %0.2f mV, code %0d)", what, offset_mv, trim_code);
  endtask

  task automatic release_reset();
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #10 rst_n = 1'b1;
    cycle = 0;
  endtask

  task automatic check_known(input string where);
    if ($isunknown({row, col, read, equalize, trim, centre, comp_en, key, stable, cal_done, done, cal_error, trim_code}))
      fail({"unknown output ", where});
  endtask

  // expected search result: the largest code whose threshold lies below zero
  function automatic integer expected_code(input real offset);
    integer code;
    expected_code = 0;
    for (code = 0; code < 64; code++)
      if (offset + STEP_MV * ($itor(code) - 31.5) < 0.0) expected_code = code;
  endfunction

  task automatic run_die(input real offset, input integer pattern_seed);
    integer bit_index, cal_clock, expected, plus, minus;
    logic expected_key, expected_stable;
    real threshold_c, threshold_plus, threshold_minus;
    offset_mv = offset;
    for (bit_index = 0; bit_index < 16; bit_index++)
      input_mv[bit_index] = (((bit_index * 7 + pattern_seed) % 16) - 7.5) * 2.3;
    release_reset();
    check_known("after reset");
    cal_clock = -1;
    for (cycle = 0; cycle < 260 && !done; cycle++) begin
      @(posedge clk);
      #1;
      if (cal_done && cal_clock < 0) cal_clock = cycle + 1;
    end
    if (!done) fail("done never rose");
    if (cal_clock != 46) fail($sformatf("cal_done at clock %0d, not 46", cal_clock));
    expected = expected_code(offset);
    if (trim_code != expected) fail($sformatf("search gave %0d, expected %0d", trim_code, expected));
    if (cal_error != (expected < 6 || expected > 57)) fail("cal_error");
    plus = (expected + 6 > 63) ? 63 : expected + 6;
    minus = (expected - 6 < 0) ? 0 : expected - 6;
    threshold_c = offset + STEP_MV * ($itor(expected) - 31.5) + STEP_MV / 2.0;
    threshold_plus = offset + STEP_MV * ($itor(plus) - 31.5) + STEP_MV / 2.0;
    threshold_minus = offset + STEP_MV * ($itor(minus) - 31.5) + STEP_MV / 2.0;
    for (bit_index = 0; bit_index < 16; bit_index++) begin
      expected_key = input_mv[bit_index] > threshold_c;
      expected_stable = (expected_key == (input_mv[bit_index] > threshold_plus))
                     && (expected_key == (input_mv[bit_index] > threshold_minus));
      if (key[bit_index] != expected_key) fail($sformatf("key bit %0d", bit_index));
      if (stable[bit_index] != expected_stable) fail($sformatf("stable bit %0d", bit_index));
    end
    if (read || equalize || comp_en) fail("switches or comparator active after done");
    check_known("at done");
  endtask

  initial begin
    // offsets on both sides, and near both ends of the trim range
    run_die(0.3, 0);
    run_die(-4.7, 3);
    run_die(12.9, 5);
    run_die(-21.0, 9);

    // cal_error at codes 5, 6, 57 and 58
    run_die(-STEP_MV * 0.5 - STEP_MV * (5 - 31.5) - 0.2, 1);
    if (trim_code != 5 || !cal_error) fail("code 5 must raise cal_error");
    run_die(-STEP_MV * 0.5 - STEP_MV * (6 - 31.5) - 0.2, 1);
    if (trim_code != 6 || cal_error) fail("code 6 must not raise cal_error");
    run_die(-STEP_MV * 0.5 - STEP_MV * (57 - 31.5) - 0.2, 1);
    if (trim_code != 57 || cal_error) fail("code 57 must not raise cal_error");
    run_die(-STEP_MV * 0.5 - STEP_MV * (58 - 31.5) - 0.2, 1);
    if (trim_code != 58 || !cal_error) fail("code 58 must raise cal_error");

    // clamping at the ends of the range
    run_die(40.0, 2);
    if (trim_code != 0) fail("large positive offset must end at code 0");
    run_die(-40.0, 2);
    if (trim_code != 63) fail("large negative offset must end at code 63");

    // reset in the search and in the reads
    offset_mv = 2.0;
    release_reset();
    repeat (30) @(posedge clk);
    #10 rst_n = 1'b0;
    #5 check_known("in reset during search");
    if (cal_done || done || !equalize || trim != 6'd32 || comp_en) fail("reset during search");
    run_die(2.0, 4);
    release_reset();
    repeat (120) @(posedge clk);
    #10 rst_n = 1'b0;
    #5 if (cal_done || done || read || !equalize || trim != 6'd32) fail("reset during reads");
    run_die(-2.0, 6);

    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "controller testbench failed");
    $finish;
  end

endmodule
