`timescale 1ns / 1ps

module secmask_model_run;

  localparam int CLOCK_LIMIT = 1000;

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

  always @(posedge clk) clock <= clock + 1;

  initial begin
    #5 rst_n = 1'b0;
    #125 rst_n = 1'b1;

    // phases from the controller's own flags
    while (cal_done !== 1'b1 && clock < CLOCK_LIMIT) @(posedge clk);
    if (cal_done !== 1'b1) $fatal(1, "cal_done not asserted within %0d clocks", CLOCK_LIMIT);
    #1;
    $display("trim_code = %0d", trim_code);
    $display("mask_step_plus = %0d", mask_step_plus);
    $display("mask_step_minus = %0d", mask_step_minus);
    $display("cal_error = %0d", cal_error);

    while (done !== 1'b1 && clock < CLOCK_LIMIT) @(posedge clk);
    if (done !== 1'b1) $fatal(1, "done not asserted within %0d clocks", CLOCK_LIMIT);
    #1;
    for (int b = 0; b < 16; b++) begin
      $display("bit%0d_difference_mv = %.4f", b, model.pair_mv(b));
      $display("bit%0d_key = %0d", b, key[b]);
      $display("bit%0d_stable = %0d", b, stable[b]);
    end
    $finish;
  end

endmodule
