`timescale 1ns / 1ps

module secmask_reliability;

  localparam int  CLOCK_LIMIT = 1000;
  localparam real WINDOW_MV = 7.0;

  // supply and temperature of the rereads
  localparam int  POINTS = 9;
  real supplies [3] = '{1.08, 1.20, 1.32};
  real temperatures [3] = '{0.0, 27.0, 70.0};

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

  secmask_controller controller (.*);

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

  int clock = 0;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) clock <= 0;
    else clock <= clock + 1;

  // Icarus 13 can report a known concatenation wider than 32 bits as unknown, hence one vector.
  logic [37:0] results;

  assign results = {key, stable, trim_code};

  // one run from reset to done, phases taken from the controller's flags
  task automatic run_once();
    @(posedge clk);
    #20 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    while (done !== 1'b1 && clock < CLOCK_LIMIT) @(posedge clk);
    if (done !== 1'b1) $fatal(1, "done not asserted within %0d clocks", CLOCK_LIMIT);
    if (cal_done !== 1'b1) $fatal(1, "done without cal_done");
    if ($isunknown(results)) $fatal(1, "unknown key, flags or code");
    #1;
  endtask

  // die draws of the comparator and reference, beside those of the model
  int bench_seed;

  function automatic real normal();
    int unsigned first;
    int unsigned second;
    first = $random(bench_seed);
    second = $random(bench_seed);
    return $sqrt(-2.0 * $ln((real'(first >> 1) + 0.5) / 2147483648.0))
           * $cos(6.283185307179586 * (real'(second >> 1) + 0.5) / 2147483648.0);
  endfunction

  function automatic real uniform(input real low, input real high);
    int unsigned bits;
    bits = $random(bench_seed);
    return low + (high - low) * (real'(bits >> 1) + 0.5) / 2147483648.0;
  endfunction

  task automatic draw_comparator();
    real step;
    real vref;

    // step at tt: trim_step_mv 0.68 to 0.73 mV over the six tt dies of the calibration bench in the
    // sign-off run of commit e19495f, extracted core
    step = 0.705 + 0.016 * normal();
    model.set_parameter("threshold_code0_mv", -31.5 * step);
    model.set_parameter("threshold_code63_mv", 31.5 * step);
    model.set_parameter("threshold_code32_mv", 0.5 * step);
    model.set_parameter("centre_step_mv", 0.5 * step);

    // comparator_offset_mv -8.7 to +13.1 mV (calibrated codes 13 to 44) over the same dies
    model.set_parameter("comparator_offset_mv", 1.7 + 8.4 * normal());

    // vref_mv 6.65 to 7.22 mV over the same dies
    vref = 7.0 + 0.19 * normal();
    model.set_parameter("vref_plus_mv", vref);
    model.set_parameter("vref_minus_mv", vref + 0.05 * normal());

    // tau_balanced_ns 12.4 to 46.0 ns at tt (array bench, 40 samples)
    model.set_parameter("tau_ns", uniform(12.4, 46.0));
  endtask

  // records
  int  dies = 1000;
  int  first_seed = 1;
  int  ones = 0;
  int  flagged = 0;
  int  flagged_window = 0;
  int  cal_errors = 0;
  int  ones_at [16];
  int  errors [POINTS];
  int  reads [POINTS];
  int  window_errors [POINTS];
  int  window_reads [POINTS];
  int  native_errors [POINTS];

  initial begin
    logic [15:0] enrolled_key;
    logic [15:0] enrolled_stable;
    logic [15:0] window_stable;
    real         threshold;
    real         pair_sum;
    real         pair_square_sum;
    real         hd_sum;
    int          point;

    #1;
    if ($value$plusargs("dies=%d", dies)) ;
    if ($value$plusargs("first_seed=%d", first_seed)) ;
    if (dies < 2) $fatal(1, "at least two dies are needed");
    for (int b = 0; b < 16; b++) ones_at[b] = 0;
    for (int p = 0; p < POINTS; p++) begin
      errors[p] = 0;
      reads[p] = 0;
      window_errors[p] = 0;
      window_reads[p] = 0;
      native_errors[p] = 0;
    end
    pair_sum = 0.0;
    pair_square_sum = 0.0;

    for (int die = 0; die < dies; die++) begin
      bench_seed = 32'h00c0_0000 + first_seed + die;
      model.draw_die(first_seed + die);
      draw_comparator();
      model.build_curve();

      // enrolment at tt 1.20 V 27 C
      model.set_operating_point(1.20, 27.0);
      run_once();
      enrolled_key = key;
      enrolled_stable = stable;
      if (cal_error) cal_errors++;

      // fixed window of 14 mV about the calibrated threshold, as 2 x 7 mV
      threshold = model.threshold_mv(trim_code, 1'b1);
      for (int b = 0; b < 16; b++) begin
        window_stable[b] = (model.pair_mv(b) - threshold > WINDOW_MV) || (model.pair_mv(b) - threshold < -WINDOW_MV);
        pair_sum += model.gain * model.cell_difference_mv[b] + model.die_offset_mv;
        pair_square_sum += (model.gain * model.cell_difference_mv[b] + model.die_offset_mv) ** 2;
      end
      ones += $countones(enrolled_key);
      flagged += 16 - $countones(enrolled_stable);
      flagged_window += 16 - $countones(window_stable);
      for (int b = 0; b < 16; b++) ones_at[b] += enrolled_key[b];

      // rereads, each with its own calibration as at every power-up
      point = 0;
      foreach (supplies[v])
        foreach (temperatures[t]) begin
          model.set_operating_point(supplies[v], temperatures[t]);
          run_once();
          for (int b = 0; b < 16; b++) begin
            native_errors[point] += (key[b] != enrolled_key[b]);
            if (enrolled_stable[b]) begin
              reads[point]++;
              errors[point] += (key[b] != enrolled_key[b]);
            end
            if (window_stable[b]) begin
              window_reads[point]++;
              window_errors[point] += (key[b] != enrolled_key[b]);
            end
          end
          point++;
        end
    end

    // figures
    begin
      int all_errors;
      int all_reads;
      int all_window_errors;
      int all_window_reads;
      int all_native;
      all_errors = 0;
      all_reads = 0;
      all_window_errors = 0;
      all_window_reads = 0;
      all_native = 0;
      point = 0;
      foreach (supplies[v])
        foreach (temperatures[t]) begin
          $display("ber_%0dmv_%0dc = %.6e", $rtoi(supplies[v] * 1000.0 + 0.5), $rtoi(temperatures[t]),
                   real'(errors[point]) / reads[point]);
          $display("window14_ber_%0dmv_%0dc = %.6e", $rtoi(supplies[v] * 1000.0 + 0.5), $rtoi(temperatures[t]),
                   real'(window_errors[point]) / window_reads[point]);
          all_errors += errors[point];
          all_reads += reads[point];
          all_window_errors += window_errors[point];
          all_window_reads += window_reads[point];
          all_native += native_errors[point];
          point++;
        end

      // mean pairwise distance over dies, from the ones at each bit position
      hd_sum = 0.0;
      for (int b = 0; b < 16; b++)
        hd_sum += 2.0 * ones_at[b] * (dies - ones_at[b]) / (real'(dies) * (dies - 1));

      $display("dies = %0d", dies);
      $display("bit_errors = %0d", all_errors);
      $display("bit_reads = %0d", all_reads);
      $display("ber = %.6e", real'(all_errors) / all_reads);
      $display("native_ber = %.6e", real'(all_native) / (16.0 * dies * POINTS));
      $display("masked_fraction = %.6f", real'(flagged) / (16.0 * dies));
      $display("ones_fraction = %.6f", real'(ones) / (16.0 * dies));
      $display("inter_die_hd = %.6f", hd_sum / 16.0);
      $display("cal_error_fraction = %.6f", real'(cal_errors) / dies);
      $display("linear_pair_sigma_mv = %.4f", $sqrt(pair_square_sum / (16.0 * dies) - (pair_sum / (16.0 * dies)) ** 2));
      $display("window14_bit_errors = %0d", all_window_errors);
      $display("window14_ber = %.6e", real'(all_window_errors) / all_window_reads);
      $display("window14_masked_fraction = %.6f", real'(flagged_window) / (16.0 * dies));
    end
    $finish;
  end

endmodule
