// vlnggen orders the bits of a vector from its msb: the first node of the
// d_cosim input list is inputs[4], the first of the output list outputs[12].
module kt_ctrl_cosim (
    input  logic [4:0]  inputs,
    output logic [12:0] outputs
);

  logic [6:0] code;
  logic pre, arm, read, ckr, cki, lock;

  kt_ctrl ctrl (
      .cks   (inputs[4]),
      .rst_n (inputs[3]),
      .en    (inputs[2]),
      .s390  (inputs[1]),
      .s400  (inputs[0]),
      .code  (code),
      .pre   (pre),
      .arm   (arm),
      .read  (read),
      .ckr   (ckr),
      .cki   (cki),
      .lock  (lock)
  );

  assign outputs = {code[0], code[1], code[2], code[3], code[4], code[5], code[6],
                    pre, arm, read, ckr, cki, lock};

endmodule
