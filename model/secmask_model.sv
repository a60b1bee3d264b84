`timescale 1ns / 1ps

module secmask_model (
  input  logic       clk,
  input  logic [3:0] row,
  input  logic [3:0] col,
  input  logic       read,
  input  logic       equalize,
  input  logic       reference,
  input  logic       ref_sign,
  input  logic [5:0] trim,
  input  logic       centre,
  input  logic       comp_en,
  output logic       decision
);

  localparam real NOMINAL_VDD = 1.20;
  localparam real NOMINAL_TEMP = 27.0;
  localparam real KELVIN = 273.15;

  // parameters, nominal die at tt
  // array: sigma of the output difference 46.2 mV over the load gain (array bench, tt, 40 samples)
  real gain = 2.0;
  real cell_sigma_mv = 23.1;
  // the load is linear while the twin currents differ by less than 1/r = 3, about 80 mV at the output
  real linear_range_mv = 80.0;
  real rail_mv = 175.0;
  real die_offset_sigma_mv = 6.5;
  real tau_ns = 29.0;
  real tau_railed_ns = 120.0;

  // array drift from 1.20 V and 27 C: the array bench at tt over four dies at 1.08, 1.20 and 1.32 V
  // and at 0, 27 and 70 C. The pairs in the linear range moved by -2.5 % per volt and +0.026 % per
  // kelvin of their difference, each within about 0.05 mV/V and 1 uV/K of that, and the die-level
  // offset by under 5 uV/V and about 2 uV/K.
  real difference_vdd_coefficient = -0.025;
  real difference_temp_coefficient = 2.6e-4;
  real drift_sigma_mv_per_v = 0.05;
  real drift_sigma_mv_per_k = 1e-3;
  real die_drift_sigma_mv_per_v = 0.005;
  real die_drift_sigma_mv_per_k = 2e-3;

  // comparator
  real centre_step_mv = 0.575;
  real comparator_offset_mv = 0.0;
  real kick_mv = 0.0;
  real input_cap_ff = 8.2;
  real output_cap_ff = 22.0;
  real decision_time_ns = 1.51;
  real curve_vdd = NOMINAL_VDD;
  real curve_temp = NOMINAL_TEMP;
  real step_vdd_coefficient = 0.3;

  // reference: about 100 nA through 72 kOhm of rppd, 170 ppm/K
  real vref_plus_mv = 7.0;
  real vref_minus_mv = 7.0;
  real vref_temp_coefficient = 170e-6;

  // noise at the comparator input, 1.84 mV rms in the array_noise bench at tt, an estimate from .noise
  real noise_mv = 1.84;

  // trim curve, a table over codes; the default is a 1.15 mV step with no offset
  real threshold_table_mv [64];
  bit  threshold_known [64];
  int  curve_code [64];
  int  curve_points = 0;

  task automatic set_default_curve();
    for (int code = 0; code < 64; code++) threshold_known[code] = 1'b0;
    threshold_table_mv[0] = -36.225;
    threshold_table_mv[32] = 0.575;
    threshold_table_mv[63] = 36.225;
    threshold_known[0] = 1'b1;
    threshold_known[32] = 1'b1;
    threshold_known[63] = 1'b1;
  endtask

  task automatic set_parameter(input string name, input real value);
    int code;
    if (name == "gain") gain = value;
    else if (name == "cell_sigma_mv") cell_sigma_mv = value;
    else if (name == "linear_range_mv") linear_range_mv = value;
    else if (name == "rail_mv") rail_mv = value;
    else if (name == "die_offset_sigma_mv") die_offset_sigma_mv = value;
    else if (name == "tau_ns") tau_ns = value;
    else if (name == "tau_railed_ns") tau_railed_ns = value;
    else if (name == "difference_vdd_coefficient") difference_vdd_coefficient = value;
    else if (name == "difference_temp_coefficient") difference_temp_coefficient = value;
    else if (name == "drift_sigma_mv_per_v") drift_sigma_mv_per_v = value;
    else if (name == "drift_sigma_mv_per_k") drift_sigma_mv_per_k = value;
    else if (name == "die_drift_sigma_mv_per_v") die_drift_sigma_mv_per_v = value;
    else if (name == "die_drift_sigma_mv_per_k") die_drift_sigma_mv_per_k = value;
    else if (name == "centre_step_mv") centre_step_mv = value;
    else if (name == "comparator_offset_mv") comparator_offset_mv = value;
    else if (name == "kick_mv") kick_mv = value;
    else if (name == "input_cap_ff") input_cap_ff = value;
    else if (name == "output_cap_ff") output_cap_ff = value;
    else if (name == "decision_time_ns") decision_time_ns = value;
    else if (name == "curve_vdd") curve_vdd = value;
    else if (name == "curve_temp") curve_temp = value;
    else if (name == "step_vdd_coefficient") step_vdd_coefficient = value;
    else if (name == "vref_plus_mv") vref_plus_mv = value;
    else if (name == "vref_minus_mv") vref_minus_mv = value;
    else if (name == "vref_temp_coefficient") vref_temp_coefficient = value;
    else if (name == "noise_mv") noise_mv = value;
    else begin
      if ($sscanf(name, "threshold_code%d_mv", code) != 1 || code < 0 || code > 63
          || name != $sformatf("threshold_code%0d_mv", code))
        $fatal(1, "secmask_model: unknown parameter %s", name);
      threshold_table_mv[code] = value;
      threshold_known[code] = 1'b1;
    end
  endtask

  // a file that gives any threshold replaces the whole default curve
  task automatic read_parameters(input string path);
    int    file;
    int    count;
    int    line_number;
    string line;
    string name;
    real   value;
    bit    curve_seen;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "secmask_model: cannot open %s", path);
    line_number = 0;
    curve_seen = 1'b0;
    while (!$feof(file)) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line[0] == 8'h0a) continue;
      count = $sscanf(line, "%s %f", name, value);
      if (count != 2) $fatal(1, "secmask_model: %s line %0d is not a name and a value", path, line_number);
      if (!curve_seen && name.len() > 14 && name.substr(0, 13) == "threshold_code") begin
        for (int code = 0; code < 64; code++) threshold_known[code] = 1'b0;
        curve_seen = 1'b1;
      end
      set_parameter(name, value);
    end
    $fclose(file);
  endtask

  task automatic build_curve();
    curve_points = 0;
    for (int code = 0; code < 64; code++)
      if (threshold_known[code]) begin
        curve_code[curve_points] = code;
        curve_points++;
      end
    if (curve_points < 2) $fatal(1, "secmask_model: the trim curve needs at least two codes");
  endtask

  // straight lines between the tabulated codes, the end segments extended
  function automatic real curve_mv(input int code);
    int i;
    int low;
    int high;
    i = 0;
    while (i < curve_points - 2 && code > curve_code[i + 1]) i++;
    low = curve_code[i];
    high = curve_code[i + 1];
    return threshold_table_mv[low] + (threshold_table_mv[high] - threshold_table_mv[low]) * (code - low) / (high - low);
  endfunction

  // operating point
  real vdd = NOMINAL_VDD;
  real temp = NOMINAL_TEMP;

  task automatic set_operating_point(input real supply, input real temperature);
    vdd = supply;
    temp = temperature;
  endtask

  // The step follows n Ut over gm/Id of the FIA pair, so it scales with absolute temperature.
  function automatic real step_scale();
    return (temp + KELVIN) / (curve_temp + KELVIN)
           * (1.0 + step_vdd_coefficient * (vdd - curve_vdd));
  endfunction

  // Steps scale about code 31.5, where the trim puts equal units on both sides.
  function automatic real threshold_mv(input int code, input logic centre_in);
    real middle;
    middle = 0.5 * (curve_mv(31) + curve_mv(32));
    return comparator_offset_mv + middle + (curve_mv(code) - middle) * step_scale()
           + (centre_in ? centre_step_mv * step_scale() : 0.0);
  endfunction

  function automatic real vref_mv(input logic plus);
    real scale;
    scale = 1.0 + vref_temp_coefficient * (temp - curve_temp);
    return scale * (plus ? vref_plus_mv : vref_minus_mv);
  endfunction

  // seeded draws
  int die_seed = 1;
  int noise_seed = 1;

  // Box-Muller on $random, one stream for the die and one for the noise
  function automatic real normal(input bit noise);
    int unsigned first;
    int unsigned second;
    if (noise) begin
      first = $random(noise_seed);
      second = $random(noise_seed);
    end else begin
      first = $random(die_seed);
      second = $random(die_seed);
    end
    return $sqrt(-2.0 * $ln((real'(first >> 1) + 0.5) / 2147483648.0))
           * $cos(6.283185307179586 * (real'(second >> 1) + 0.5) / 2147483648.0);
  endfunction

  // die: cell pair differences before the load, the shared loads' offset and their drifts
  real cell_difference_mv [16];
  real drift_vdd_mv [16];   // per volt
  real drift_temp_mv [16];  // per kelvin
  real die_offset_mv;
  real die_offset_vdd_mv;
  real die_offset_temp_mv;

  task automatic draw_die(input int seed);
    die_seed = seed;
    noise_seed = seed ^ 32'h5eed_0001;
    for (int b = 0; b < 16; b++) begin
      cell_difference_mv[b] = cell_sigma_mv * normal(1'b0);
      drift_vdd_mv[b] = drift_sigma_mv_per_v * normal(1'b0);
      drift_temp_mv[b] = drift_sigma_mv_per_k * normal(1'b0);
    end
    die_offset_mv = die_offset_sigma_mv * normal(1'b0);
    die_offset_vdd_mv = die_drift_sigma_mv_per_v * normal(1'b0);
    die_offset_temp_mv = die_drift_sigma_mv_per_k * normal(1'b0);
  endtask

  // output difference of bit b at the operating point, railed beyond the load's linear range
  function automatic real pair_mv(input int b);
    real linear;
    linear = gain * cell_difference_mv[b]
             * (1.0 + difference_vdd_coefficient * (vdd - NOMINAL_VDD)
                    + difference_temp_coefficient * (temp - NOMINAL_TEMP))
             + drift_vdd_mv[b] * (vdd - NOMINAL_VDD) + drift_temp_mv[b] * (temp - NOMINAL_TEMP)
             + die_offset_mv + die_offset_vdd_mv * (vdd - NOMINAL_VDD) + die_offset_temp_mv * (temp - NOMINAL_TEMP);
    if (linear > linear_range_mv) return rail_mv;
    if (linear < -linear_range_mv) return -rail_mv;
    return linear;
  endfunction

  function automatic bit railed(input int b);
    return pair_mv(b) == rail_mv || pair_mv(b) == -rail_mv;
  endfunction

  function automatic int onehot_index(input logic [3:0] value);
    for (int i = 0; i < 4; i++)
      if (value == (4'b0001 << i)) return i;
    return -1;
  endfunction

  // array output state, first order towards its target between clock edges
  real array_mv = 0.0;
  real target_mv = 0.0;
  real tau_now_ns = 1.0;
  real last_time = 0.0;

  task automatic advance();
    real elapsed;
    elapsed = $realtime - last_time;
    if (elapsed > 0.0) array_mv = target_mv + (array_mv - target_mv) * $exp(-elapsed / tau_now_ns);
    last_time = $realtime;
  endtask

  // Equalize and reference mode tie OUTL to OUTR through about 10 kOhm, which settles in well under a clock.
  task automatic retarget();
    int b;
    b = 4 * onehot_index(row) + onehot_index(col);
    if (equalize || reference || onehot_index(row) < 0 || onehot_index(col) < 0) begin
      target_mv = 0.0;
      tau_now_ns = 0.5;
    end else begin
      target_mv = pair_mv(b);
      tau_now_ns = railed(b) ? tau_railed_ns : tau_ns;
    end
  endtask

  // input of the comparator at a falling edge
  function automatic real input_mv();
    if (read && !equalize && !reference) return array_mv;
    if (reference && !read && !equalize) return ref_sign ? vref_mv(1'b1) : -vref_mv(1'b0);
    return 0.0;
  endfunction

  real noise_scale;
  real seen_mv;
  real last_threshold_mv;

  initial begin
    string path;
    int    seed;
    real   value;

    set_default_curve();
    if ($value$plusargs("model_params=%s", path)) read_parameters(path);
    build_curve();
    seed = 1;
    if ($value$plusargs("model_seed=%d", seed)) ;
    if ($value$plusargs("model_vdd=%f", value)) vdd = value;
    if ($value$plusargs("model_temp=%f", value)) temp = value;
    draw_die(seed);
    decision = 1'b0;
    last_time = 0.0;
  end

  // the controller moves its outputs on the rising edge, so the state is updated just after it
  always @(posedge clk) begin
    #0.1;
    advance();
    retarget();
  end

  // The hold opens about 0.3 ns after the falling edge, so the input is taken at the edge.
  always @(negedge clk) begin
    if (comp_en === 1'b1) begin
      logic outcome;
      advance();
      noise_scale = $sqrt((temp + KELVIN) / (NOMINAL_TEMP + KELVIN));
      seen_mv = input_mv() + noise_mv * noise_scale * normal(1'b1);
      last_threshold_mv = threshold_mv(trim, centre);
      outcome = seen_mv > last_threshold_mv;

      // the input pair's kick stays on the held inputs and is shared with the array outputs at the next hold
      if (read && !equalize && !reference)
        array_mv += kick_mv * input_cap_ff / (input_cap_ff + output_cap_ff);

      decision <= #(decision_time_ns) outcome;
    end
  end

endmodule
