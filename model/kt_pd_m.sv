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
  import kt_params_pkg::*;

  // sampling instants after the CKS edge: the clock buffers' delay less the flop's setup
  real rise_ns, fall_ns;

  initial begin
    rise_ns = kt_param("sample_rise_ns");
    fall_ns = kt_param("sample_fall_ns");
    if (rise_ns < 0.0 || fall_ns < 0.0 || rise_ns > 5.0 || fall_ns > 5.0)
      $fatal(1, "sampling instants %f and %f ns lie outside 0 to 5 ns", rise_ns, fall_ns);
    s390 = 1'b0;
    s400 = 1'b0;
    ord = 1'b0;
  end

  always @(posedge cks)
    fork
      begin
        #(rise_ns);
        s400 = tror;
      end
    join_none

  always @(negedge cks)
    fork
      begin
        #(fall_ns);
        s390 = tror;
      end
    join_none

  always @(posedge troa) ord <= trob;

endmodule
