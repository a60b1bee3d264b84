`timescale 1ns / 1ps

// The Icarus shim of d_cosim keeps one 32-bit word per port, so the outputs
// are split into ports of at most 20 bits. The first node of a port on the
// d_cosim instance is its most significant bit.
module secmask_cosim (
  input  logic [2:0]  pins,
  output logic [19:0] control,
  output logic [16:0] status,
  output logic [15:0] key,
  output logic [15:0] stable
);

  logic [3:0] row;
  logic [3:0] col;
  logic [5:0] trim;
  logic [5:0] trim_code;
  logic       read;
  logic       equalize;
  logic       reference;
  logic       ref_sign;
  logic [3:0] mask_step_plus;
  logic [3:0] mask_step_minus;
  logic       centre;
  logic       comp_en;
  logic       cal_done;
  logic       done;
  logic       cal_error;

  secmask_controller controller (
    .clk       (pins[2]),
    .rst_n     (pins[1]),
    .decision  (pins[0]),
    .row       (row),
    .col       (col),
    .read      (read),
    .equalize  (equalize),
    .reference (reference),
    .ref_sign  (ref_sign),
    .trim      (trim),
    .centre    (centre),
    .comp_en   (comp_en),
    .key       (key),
    .stable    (stable),
    .cal_done  (cal_done),
    .done      (done),
    .cal_error (cal_error),
    .trim_code (trim_code),
    .mask_step_plus  (mask_step_plus),
    .mask_step_minus (mask_step_minus)
  );

  assign control = {row, col, read, equalize, reference, ref_sign, trim, centre, comp_en};
  assign status  = {cal_done, done, cal_error, trim_code, mask_step_plus, mask_step_minus};

endmodule
