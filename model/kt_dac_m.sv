// dac: master and replica currents per code, a table from the dac deck's .op, scaled with I1
`timescale 1ns / 1fs
module kt_dac_m (
    input  logic [6:0] code,
    input  real        i1,
    output real        i_master,
    output real        i_replica
);
  import kt_params_pkg::*;

  real master[128];
  real replica[128];
  real i1_ref;

  initial begin
    i1_ref = kt_param("i1_dac_a");
    for (int k = 0; k < 128; k++) begin
      master[k] = kt_param($sformatf("i_master_%0d_a", k));
      replica[k] = kt_param($sformatf("i_replica_%0d_a", k));
    end
  end

  always @(code or i1) begin
    if ($isunknown(code)) begin
      i_master = 0.0;
      i_replica = 0.0;
    end else begin
      i_master = master[code] * i1 / i1_ref;
      i_replica = replica[code] * i1 / i1_ref;
    end
  end

endmodule
