// phase flops on both edges of CKS, and the order flop clocked by TROA with TROB as data
`timescale 1ns / 1fs
module kt_pd_m (
    input  logic cks,
    input  logic tror,
    input  logic troa,
    input  logic trob,
    output logic s390,
    output logic s400,
    output logic ord
);

  initial begin
    s390 = 1'b0;
    s400 = 1'b0;
    ord = 1'b0;
  end

  always @(posedge cks) s400 <= tror;
  always @(negedge cks) s390 <= tror;
  always @(posedge troa) ord <= trob;

endmodule
