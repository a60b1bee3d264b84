`timescale 1ns / 1ps

module secmask_controller_tb;

  localparam int  SEARCH_START = 18;
  localparam int  REFERENCE_START = 48;
  localparam int  MINUS_START = 68;
  localparam int  READ_START = 88;
  localparam int  DONE_CLOCK = 248;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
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

  secmask_die die (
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

  // The clock stops low, so a stop never cuts a high phase short.
  logic clock_running = 1'b1;

  always #50 clk = clock_running ? ~clk : 1'b0;

  // bench state
  int  failures = 0;
  int  clock = 0;
  logic checking = 1'b0;
  real offset_mv = 0.0;
  real step_mv = 1.15;
  real reference_mv = 7.0;
  real pair_mv [16];
  logic [4:0] flips = '0;
  int  expected_code;
  int  expected_plus;
  int  expected_minus;
  int  expected_step;
  string case_name = "";

  task automatic check(input logic ok, input string what);
    if (ok !== 1'b1) begin
      failures++;
      $display("FAIL %s: %s (clock %0d, t = %0t)", case_name, what, clock, $time);
    end
  endtask

  // die settings, copied into the die before each run
  task automatic set_die();
    die.offset_mv = offset_mv;
    die.step_mv = step_mv;
    die.reference_mv = reference_mv;
    foreach (pair_mv[b]) die.pair_mv[b] = pair_mv[b];
    die.flips = flips;
  endtask

  // hand model of the same comparator
  function automatic real threshold_mv(input int code, input logic centre_in);
    return offset_mv + step_mv * (code - 31.5 + (centre_in ? 0.5 : 0.0));
  endfunction

  function automatic int clamp_code(input int code);
    return (code < 0) ? 0 : ((code > 63) ? 63 : code);
  endfunction

  // clock count and the decision the controller samples at the end of each clock
  logic decision_at [0:DONE_CLOCK];

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) clock <= 0;
    else begin
      if (clock <= DONE_CLOCK) decision_at[clock] <= decision;
      clock <= clock + 1;
    end
  end

  task automatic forget_decisions();
    foreach (decision_at[i]) decision_at[i] = 1'bx;
  endtask

  // synchroniser: the internal reset follows rst_n low at once and rises on the second clock edge
  time last_rise = 0;
  int  edges_since_release = 0;

  always @(posedge clk) begin
    last_rise = $time;
    if (rst_n === 1'b1) edges_since_release++;
  end

  always @(posedge rst_n) edges_since_release = 0;

  always @(posedge dut.reset_n) begin
    if (checking) begin
      check(clk === 1'b1 && $time == last_rise, "internal reset released off a clock edge");
      check(edges_since_release == 2, $sformatf("internal reset released after %0d edges", edges_since_release));
    end
  end

  // results from the decisions the controller was given
  function automatic int votes_at(input int first);
    int votes = 0;
    for (int j = 0; j < 5; j++) votes += (decision_at[first + j] === 1'b1);
    return votes;
  endfunction

  function automatic int seen_partial(input int trials);
    int code = 0;
    for (int t = 0; t < trials; t++)
      if (votes_at(SEARCH_START + 5 * t) >= 3) code = code | (32 >> t);
    return code;
  endfunction

  function automatic int seen_code();
    return seen_partial(6);
  endfunction

  function automatic int seen_step(input logic plus);
    int found = 0;
    int first;
    first = plus ? REFERENCE_START : MINUS_START;
    for (int t = 0; t < 4; t++) begin
      logic keep;
      keep = votes_at(first + 5 * t) >= 3;
      if (keep == plus) found = found | (8 >> t);
    end
    return found;
  endfunction

  function automatic int seen_read_step();
    return (seen_step(1'b1) + seen_step(1'b0) + 2) >> 1;
  endfunction

  // reference search on the same comparator
  function automatic int offset_search();
    int code = 0;
    for (int t = 0; t < 6; t++) begin
      int trial = code | (32 >> t);
      int votes = 0;
      for (int j = 0; j < 5; j++) begin
        logic outcome = 0.0 > threshold_mv(trial, 1'b0);
        if (flips[j]) outcome = ~outcome;
        votes += outcome;
      end
      code = (votes >= 3) ? trial : code;
    end
    return code;
  endfunction

  // masking-step searches against the reference, with the centring unit in
  function automatic int step_search(input int code, input logic plus);
    int found = 0;
    for (int t = 0; t < 4; t++) begin
      int trial = found | (8 >> t);
      logic outcome;
      if (plus) begin
        outcome = reference_mv > threshold_mv(clamp_code(code + trial), 1'b1);
        found = outcome ? trial : found;
      end else begin
        outcome = -reference_mv > threshold_mv(clamp_code(code - trial), 1'b1);
        found = outcome ? found : trial;
      end
    end
    return found;
  endfunction

  task automatic expect_search();
    set_die();
    expected_code  = offset_search();
    expected_plus  = step_search(expected_code, 1'b1);
    expected_minus = step_search(expected_code, 1'b0);
    expected_step  = (expected_plus + expected_minus + 2) >> 1;
  endtask

  // unknown outputs
  // Icarus 13 can report a known concatenation wider than 32 bits as unknown,
  // so the outputs are gathered into one vector before the test.
  logic [71:0] every_output;

  assign every_output = {row, col, read, equalize, reference, ref_sign, trim, centre, comp_en, key, stable,
                         cal_done, done, cal_error, trim_code, mask_step_plus, mask_step_minus};

  always @(clk or rst_n) begin
    #1;
    if (checking) check(!$isunknown(every_output), "unknown output");
  end

  // sequence monitor, sampled in the middle of each low phase
  int  trial_code;

  always @(negedge clk) begin
    #25;
    if (checking && rst_n) begin
      check($onehot(row) && $onehot(col), "row or col not one-hot");
      check(!(read && equalize) && !(reference && (read || equalize)), "two modes asserted");

      if (clock < SEARCH_START) begin
        check(equalize && !read && row == 4'b0001 && col == 4'b0001, "settle mode or address");
        check(trim == 6'd32 && !centre && !comp_en, "settle trim, centre or comp_en");
        check(!cal_done && !done, "flag early in settle");
      end else if (clock < REFERENCE_START) begin
        int t;
        t = (clock - SEARCH_START) / 5;
        check(equalize && !read && row == 4'b0001 && col == 4'b0001, "search mode or address");
        check(comp_en && !centre, "search comp_en or centre");
        check(trim[5 - t] && ((trim & ((6'd1 << (5 - t)) - 6'd1)) == 6'd0), "search trial code");
        check(trim == (seen_partial(t) | (32 >> t)), $sformatf("search trial code %0d after the decisions seen", trim));
        if ((clock - SEARCH_START) % 5 == 0) trial_code = trim;
        else check(trim == trial_code, "trial code changed within a trial");
        check(!cal_done && !done, "flag early in search");
      end else if (clock < READ_START) begin
        int t, offset;
        logic plus;
        plus = clock < MINUS_START;
        t = ((clock - REFERENCE_START) % 20) / 5;
        offset = plus ? (trim - seen_code()) : (seen_code() - trim);
        check(reference && !equalize && !read && ref_sign == plus, "reference mode or sign");
        check(comp_en && centre, "reference comp_en or centre");
        check(row == 4'b0001 && col == 4'b0001, "reference address");
        if (trim != 6'd63 && trim != 6'd0)
          check(offset >= 0 && offset < 16 && offset[3 - t] && ((offset & ((1 << (3 - t)) - 1)) == 0),
                $sformatf("reference trial code %0d", trim));
        if ((clock - REFERENCE_START) % 5 == 0) trial_code = trim;
        else check(trim == trial_code, "trial code changed within a reference trial");
        check(!cal_done && !done, "flag early in reference phase");
      end else if (clock < DONE_CLOCK) begin
        int b, k, code_at;
        b = (clock - READ_START) / 10;
        k = (clock - READ_START) % 10;
        check(row == (4'b0001 << (b / 4)) && col == (4'b0001 << (b % 4)), "read address");
        check((k == 0) ? (equalize && !read) : (read && !equalize), "read mode");
        check(!reference, "reference mode during reads");
        check(comp_en == (k >= 2), "read comp_en");
        check(centre, "centre during reads");
        check(cal_done && !done, "flags during reads");
        if (k >= 2 && k <= 4) code_at = clamp_code(seen_code() + seen_read_step());
        else if (k >= 5 && k <= 7) code_at = clamp_code(seen_code() - seen_read_step());
        else code_at = seen_code();
        check(trim == code_at, $sformatf("read trim %0d, expected %0d", trim, code_at));
      end else begin
        check(!read && !equalize && !reference && !comp_en, "done mode");
        check(cal_done && done, "done flags");
      end
    end
  end

  // results against the decisions seen, and those against the hand model
  task automatic check_results();
    int code, plus, minus, step;
    code  = seen_code();
    plus  = seen_step(1'b1);
    minus = seen_step(1'b0);
    step  = seen_read_step();
    check(trim_code == code, $sformatf("trim_code %0d, decisions give %0d", trim_code, code));
    check(mask_step_plus == plus, $sformatf("mask_step_plus %0d, decisions give %0d", mask_step_plus, plus));
    check(mask_step_minus == minus, $sformatf("mask_step_minus %0d, decisions give %0d", mask_step_minus, minus));
    check(cal_error == (code < 6 || code > 57 || plus < 3 || plus == 15 || minus < 3 || minus == 15
                        || code + step > 63 || code - step < 0), "cal_error");
    for (int b = 0; b < 16; b++) begin
      logic high, low, middle;
      high   = decision_at[READ_START + 10 * b + 3];
      low    = decision_at[READ_START + 10 * b + 6];
      middle = decision_at[READ_START + 10 * b + 9];
      check(!$isunknown(high) && !$isunknown(low) && !$isunknown(middle), $sformatf("no decisions seen for bit %0d", b));
      check(key[b] === middle, $sformatf("key bit %0d against its decision", b));
      check(stable[b] === (high == middle && low == middle), $sformatf("stable bit %0d against its decisions", b));
    end

    check(code == expected_code, $sformatf("search gave %0d, expected %0d", code, expected_code));
    check(plus == expected_plus, $sformatf("k+ search gave %0d, expected %0d", plus, expected_plus));
    check(minus == expected_minus, $sformatf("k- search gave %0d, expected %0d", minus, expected_minus));
    for (int b = 0; b < 16; b++) begin
      logic high, low, middle;
      high   = pair_mv[b] > threshold_mv(clamp_code(expected_code + expected_step), 1'b1);
      low    = pair_mv[b] > threshold_mv(clamp_code(expected_code - expected_step), 1'b1);
      middle = pair_mv[b] > threshold_mv(expected_code, 1'b1);
      check(key[b] == middle, $sformatf("key bit %0d", b));
      check(stable[b] == (high == middle && low == middle), $sformatf("stable bit %0d", b));
    end
  endtask

  task automatic release_reset(input int delay = 10);
    @(posedge clk);
    #delay rst_n = 1'b1;
  endtask

  task automatic check_reset_state(input string when);
    check(row == 4'b0001 && col == 4'b0001 && equalize && !read && !reference && trim == 6'd32 && !centre && !comp_en,
          {"outputs not at settle ", when});
    check(key == '0 && stable == '0 && !cal_done && !done && !cal_error, {"results not cleared ", when});
    check(mask_step_plus == '0 && mask_step_minus == '0, {"masking steps not cleared ", when});
    check(dut.reset_n === 1'b0, {"internal reset not asserted ", when});
  endtask

  task automatic apply_reset();
    #20 rst_n = 1'b0;
    forget_decisions();
    #1 check_reset_state("during reset");
    #230;
  endtask

  task automatic wait_clock(input int target);
    while (clock < target) begin
      @(posedge clk);
      #1;
    end
  endtask

  task automatic finish_run();
    wait_clock(READ_START - 1);
    #75 check(!cal_done, "cal_done before clock 88");
    wait_clock(READ_START);
    #75 check(cal_done, "cal_done missing at clock 88");
    wait_clock(DONE_CLOCK + 4);
    #50 check_results();
  endtask

  // one whole run from reset release to done
  task automatic run_case(input string name, input real offset, input logic [4:0] flip_mask);
    case_name = name;
    offset_mv = offset;
    flips = flip_mask;
    expect_search();
    apply_reset();
    release_reset();
    finish_run();
    if ($countones(flip_mask) < 3 && trim_code > 0 && trim_code < 63)
      check(threshold_mv(trim_code, 1'b1) >= -step_mv / 2 && threshold_mv(trim_code, 1'b1) < step_mv / 2,
            "read threshold more than half a step from zero");
  endtask

  // the search starts on clock 18 after the release, wherever in the cycle rst_n rises
  task automatic release_case(input int delay);
    case_name = $sformatf("release %0d ns after a clock edge", delay);
    offset_mv = 2.0;
    flips = '0;
    expect_search();
    apply_reset();
    release_reset(delay);
    wait_clock(1);
    #75 check(dut.reset_n === 1'b0, "internal reset released on the first edge");
    wait_clock(SEARCH_START - 1);
    #75 check(!comp_en, "search before clock 18");
    wait_clock(SEARCH_START);
    #75 check(comp_en, "search missing at clock 18");
    finish_run();
  endtask

  int edge_codes [4] = '{5, 6, 57, 58};
  int release_delays [4] = '{1, 10, 50, 99};

  initial begin
    // reset at start
    #5 rst_n = 1'b0;
    #1 checking = 1'b1;

    // stable and unstable pairs
    pair_mv = '{25.0, -25.0, 11.0, -11.0, 4.0, -4.0, 0.3, -0.3,
                8.0, -8.0, 6.0, -6.0, 50.0, -50.0, 1.2, -1.2};

    // search over offsets
    run_case("offset 0 mV", 0.0, 5'b00000);
    run_case("offset +3.4 mV", 3.4, 5'b00000);
    run_case("offset -3.4 mV", -3.4, 5'b00000);
    run_case("offset +17.3 mV", 17.3, 5'b00000);
    run_case("offset -24.9 mV", -24.9, 5'b00000);
    run_case("offset +40 mV beyond range", 40.0, 5'b00000);
    run_case("offset -40 mV beyond range", -40.0, 5'b00000);

    // majority vote
    run_case("two of five votes flipped", 9.1, 5'b01010);
    run_case("three of five votes flipped", 9.1, 5'b10011);

    // clamping and cal_error
    foreach (edge_codes[i]) begin
      run_case($sformatf("calibrated code %0d", edge_codes[i]), step_mv * (31 - edge_codes[i]), 5'b00000);
      check(expected_code == edge_codes[i], $sformatf("offset misses code %0d", edge_codes[i]));
    end

    // masking steps against hand values: code, k+ and k- for a known step
    run_case("step 1.15 mV", 0.0, 5'b00000);
    check(expected_code == 31 && expected_plus == 6 && expected_minus == 6 && expected_step == 7,
          "hand values at a 1.15 mV step");
    step_mv = 0.72;
    run_case("step 0.72 mV, offset +4 mV", 4.0, 5'b00000);
    check(expected_code == 25 && expected_plus == 10 && expected_minus == 9 && expected_step == 10,
          "hand values at a 0.72 mV step");
    step_mv = 2.2;
    run_case("step at 3", 0.0, 5'b00000);
    check(expected_plus == 3 && expected_minus == 3, "steps of 3 at 2.2 mV");
    step_mv = 2.4;
    run_case("step below 3", 0.0, 5'b00000);
    check(expected_plus == 2 && cal_error, "step below 3 sets cal_error");
    step_mv = 0.47;
    run_case("step at 14", 0.0, 5'b00000);
    check(expected_plus == 14 && expected_minus == 14 && !cal_error, "steps of 14 at 0.47 mV");
    step_mv = 0.44;
    run_case("step at 15", 0.0, 5'b00000);
    check(expected_plus == 15 && cal_error, "step at 15 sets cal_error");
    step_mv = 1.15;

    // read codes held at the ends of the trim range
    run_case("calibrated code 3", 1.15 * 28, 5'b00000);
    check(expected_code == 3 && expected_minus == 15 && cal_error, "code 3 with k- at 15 and a cut read code");
    run_case("calibrated code 60", -1.15 * 29, 5'b00000);
    check(expected_code == 60 && expected_plus == 15 && cal_error, "code 60 with k+ at 15 and a cut read code");
    run_case("calibrated code 8", 1.15 * 23, 5'b00000);
    check(expected_code == 8 && expected_step == 7 && !cal_error, "code 8 with k = 7 inside the range");
    run_case("calibrated code 56", -1.15 * 25, 5'b00000);
    check(expected_code == 56 && expected_step == 7 && !cal_error, "code 56 with k = 7 inside the range");

    // reset in the search
    case_name = "reset in search";
    offset_mv = -7.0;
    flips = '0;
    expect_search();
    apply_reset();
    release_reset();
    wait_clock(32);
    apply_reset();
    release_reset();
    wait_clock(READ_START);
    #75 check(cal_done, "cal_done missing at clock 88 after reset in search");
    wait_clock(DONE_CLOCK + 4);
    #50 check_results();

    // reset in the reference phase
    case_name = "reset in reference phase";
    offset_mv = 5.0;
    flips = '0;
    expect_search();
    apply_reset();
    release_reset();
    wait_clock(72);
    apply_reset();
    release_reset();
    wait_clock(READ_START - 1);
    #75 check(!cal_done, "cal_done early after reset in reference phase");
    wait_clock(DONE_CLOCK + 4);
    #50 check_results();

    // reset in the reads
    case_name = "reset in reads";
    offset_mv = 13.0;
    expect_search();
    apply_reset();
    release_reset();
    wait_clock(125);
    apply_reset();
    release_reset();
    wait_clock(READ_START - 1);
    #75 check(!cal_done, "cal_done held over reset in reads");
    wait_clock(DONE_CLOCK + 4);
    #50 check_results();

    // reset after done
    case_name = "reset after done";
    apply_reset();
    release_reset();
    wait_clock(3);
    #75 check(!done && !cal_done && key == '0 && stable == '0, "results held over reset after done");

    // release at several points of the cycle
    foreach (release_delays[i]) release_case(release_delays[i]);

    // a reset pulse shorter than a clock, between two edges of the reference phase
    case_name = "short reset pulse";
    offset_mv = -3.0;
    expect_search();
    apply_reset();
    release_reset();
    wait_clock(60);
    #30 rst_n = 1'b0;
    forget_decisions();
    #1 check_reset_state("after a short pulse");
    #20 rst_n = 1'b1;
    finish_run();

    // reset asserted and released with the clock stopped, here in the reads
    case_name = "reset with the clock stopped";
    offset_mv = 6.0;
    expect_search();
    apply_reset();
    release_reset();
    wait_clock(140);
    @(negedge clk);
    clock_running = 1'b0;
    #300 rst_n = 1'b0;
    forget_decisions();
    #1 check_reset_state("with the clock stopped");
    #300 rst_n = 1'b1;
    #300 check_reset_state("after a release with the clock stopped");
    check(clock == 0, "clock edges while the clock was stopped");
    clock_running = 1'b1;
    finish_run();

    checking = 1'b0;
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
