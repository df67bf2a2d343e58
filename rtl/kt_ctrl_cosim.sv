// vlnggen orders the bits of a vector from its msb: the d_cosim input list
// is cks rst_n en s390 s400 ord troa trob (inputs[7] down to inputs[0]), the
// output list code0..code6 trim0..trim5 pre arm read ckr cki hold ckoe lock
// (outputs[20] down to outputs[0]). WAIT_CYCLES has no default: make passes
// rtl/kt_ctrl.sv's own for the product's library and the short wait for the
// decks that start from the operating point.
module kt_ctrl_cosim #(
    parameter int unsigned WAIT_CYCLES
) (
    input  logic [7:0]  inputs,
    output logic [20:0] outputs
);

  logic [6:0] code;
  logic [5:0] trim;
  logic pre, arm, read, ckr, cki, hold, ckoe, lock;

  kt_ctrl #(
      .WAIT_CYCLES(WAIT_CYCLES)
  ) ctrl (
      .cks   (inputs[7]),
      .rst_n (inputs[6]),
      .en    (inputs[5]),
      .s390  (inputs[4]),
      .s400  (inputs[3]),
      .ord   (inputs[2]),
      .troa  (inputs[1]),
      .trob  (inputs[0]),
      .code  (code),
      .trim  (trim),
      .pre   (pre),
      .arm   (arm),
      .read  (read),
      .ckr   (ckr),
      .cki   (cki),
      .hold  (hold),
      .ckoe  (ckoe),
      .lock  (lock)
  );

  assign outputs = {code[0], code[1], code[2], code[3], code[4], code[5], code[6],
                    trim[0], trim[1], trim[2], trim[3], trim[4], trim[5],
                    pre, arm, read, ckr, cki, hold, ckoe, lock};

endmodule
