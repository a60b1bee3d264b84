`timescale 1ns / 1ps

module secmask_reset_tb;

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

  logic clock_running = 1'b1;

  always #50 clk = clock_running ? ~clk : 1'b0;

  int clock = 0;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) clock <= 0;
    else clock <= clock + 1;
  end

  // unknown outputs, each port counted on its own
  int   unknown_outputs = 0;
  int   samples = 0;
  logic checking = 1'b0;

  task automatic count_port(input logic unknown, input string name);
    if (unknown) begin
      unknown_outputs++;
      if (unknown_outputs <= 20) $display("unknown %s at t = %0t, clock %0d", name, $time, clock);
    end
  endtask

  task automatic check_outputs();
    samples++;
    count_port($isunknown(row), "row");
    count_port($isunknown(col), "col");
    count_port($isunknown(read), "read");
    count_port($isunknown(equalize), "equalize");
    count_port($isunknown(reference), "reference");
    count_port($isunknown(ref_sign), "ref_sign");
    count_port($isunknown(trim), "trim");
    count_port($isunknown(centre), "centre");
    count_port($isunknown(comp_en), "comp_en");
    count_port($isunknown(key), "key");
    count_port($isunknown(stable), "stable");
    count_port($isunknown(cal_done), "cal_done");
    count_port($isunknown(done), "done");
    count_port($isunknown(cal_error), "cal_error");
    count_port($isunknown(trim_code), "trim_code");
    count_port($isunknown(mask_step_plus), "mask_step_plus");
    count_port($isunknown(mask_step_minus), "mask_step_minus");
  endtask

  // The outputs are sampled 1 ns after every clock edge and every reset edge.
  always @(clk or rst_n) begin
    #1;
    if (checking) check_outputs();
  end

  task automatic wait_clock(input int target);
    while (clock < target) begin
      @(posedge clk);
      #1;
    end
  endtask

  // assertion a given time after a clock edge, held for a given time
  task automatic pulse_reset(input int after_edge, input int width);
    @(posedge clk);
    #after_edge rst_n = 1'b0;
    #width rst_n = 1'b1;
  endtask

  initial begin
    // power-up with rst_n low; checks start at the first clock edge
    @(posedge clk);
    checking = 1'b1;
    repeat (3) @(posedge clk);
    #37 rst_n = 1'b1;

    // reset in each phase, asserted and released at several points of the cycle
    wait_clock(10);
    pulse_reset(1, 100);
    wait_clock(30);
    pulse_reset(25, 250);
    wait_clock(55);
    pulse_reset(50, 5);
    wait_clock(75);
    pulse_reset(75, 130);
    wait_clock(150);
    pulse_reset(99, 2);
    wait_clock(260);
    pulse_reset(60, 400);

    // reset with the clock stopped, in the reads
    wait_clock(170);
    @(negedge clk);
    clock_running = 1'b0;
    #200 rst_n = 1'b0;
    #200 rst_n = 1'b1;
    #200 clock_running = 1'b1;

    // a whole run to done
    wait_clock(252);

    checking = 1'b0;
    $display("reset_test_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
