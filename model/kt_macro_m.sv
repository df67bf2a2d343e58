// kawtimecal real-number model: the blocks of the macro around the controller itself
`timescale 1ns / 1fs
module kt_macro_m (
    input  real        vdd,
    input  real        temp_c,
    input  logic       en,
    input  logic       rst_n,
    input  logic       cks,
    input  logic       cka,
    input  logic       ckb,
    output logic       cko,
    output logic       arm,
    output logic       lock,
    output logic [6:0] code,
    output logic [5:0] trim
);

  import kt_params_pkg::*;

  logic pre, read, ckr, cki, hold, ckoe;
  logic pre_c, read_c, ckr_c, cki_c, hold_c, ckoe_c, arm_c, lock_c;
  logic [6:0] code_c;
  logic [5:0] trim_c;
  logic tror, troa, trob, s390, s400, ord;
  logic sta, stb, str;
  real i1, vts, vts_r, i_master, i_replica, i_a, i_b, i_r;
  logic pulled_a, pulled_b, pulled_r;

  kt_bias_m bias (
      .vdd(vdd), .temp_c(temp_c), .en(en), .pre(pre), .ckr(ckr), .pulled_a(pulled_a),
      .pulled_b(pulled_b), .i1(i1), .vts_m(vts), .vts_r(vts_r)
  );

  kt_dac_m dac (
      .code(code), .i1(i1), .i_master(i_master), .i_replica(i_replica)
  );

  kt_mirror_m mirror (
      .i_master(i_master), .i_replica(i_replica), .hold(hold), .trim(trim),
      .i_a(i_a), .i_b(i_b), .i_r(i_r)
  );

  kt_reg_m #(.NAME("a")) reg_a (
      .vdd(vdd), .vts(vts), .i(i_a), .pre(pre), .st(sta), .tro(troa), .pulled(pulled_a)
  );

  kt_reg_m #(.NAME("b")) reg_b (
      .vdd(vdd), .vts(vts), .i(i_b), .pre(pre), .st(stb), .tro(trob), .pulled(pulled_b)
  );

  kt_reg_m #(.NAME("r")) reg_r (
      .vdd(vdd), .vts(vts_r), .i(i_r), .pre(ckr), .st(str), .tro(tror), .pulled(pulled_r)
  );

  kt_pd_m pd (
      .cks(cks), .tror(tror), .troa(troa), .trob(trob), .s390(s390), .s400(s400), .ord(ord)
  );

  kt_ctrl ctrl (
      .cks(cks), .rst_n(rst_n), .en(en), .s390(s390), .s400(s400), .ord(ord),
      .troa(troa), .trob(trob), .code(code_c), .trim(trim_c), .pre(pre_c), .arm(arm_c),
      .read(read_c), .ckr(ckr_c), .cki(cki_c), .hold(hold_c), .ckoe(ckoe_c), .lock(lock_c)
  );

  // the controller's outputs reach the blocks and pins through the d_cosim bridges, a delay after
  // the CKS edge
  real phase_delay_ns;
  initial begin
    phase_delay_ns = kt_param("phase_delay_ns");
    {pre, read, ckr, cki, hold, ckoe, arm, lock} = '0;
  end
  always @(code_c) code <= #(phase_delay_ns) code_c;
  always @(trim_c) trim <= #(phase_delay_ns) trim_c;
  always @(pre_c) pre <= #(phase_delay_ns) pre_c;
  always @(read_c) read <= #(phase_delay_ns) read_c;
  always @(ckr_c) ckr <= #(phase_delay_ns) ckr_c;
  always @(cki_c) cki <= #(phase_delay_ns) cki_c;
  always @(hold_c) hold <= #(phase_delay_ns) hold_c;
  always @(ckoe_c) ckoe <= #(phase_delay_ns) ckoe_c;
  always @(arm_c) arm <= #(phase_delay_ns) arm_c;
  always @(lock_c) lock <= #(phase_delay_ns) lock_c;

  // glue, as kt_gate
  assign sta = arm & cka | read & ~troa;
  assign stb = arm & ckb | read & ~trob;
  assign str = cki & ~tror;
  // trips in the same time step would give CKO a pulse of no width: 1 fs of inertial delay drops it
  assign #(1e-6) cko = read & ckoe & (troa ^ trob);

endmodule
