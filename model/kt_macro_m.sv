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

  logic pre, read, ckr, cki, hold, ckoe;
  logic tror, troa, trob, s390, s400, ord;
  logic sta, stb, str;
  real i1, vts, i_master, i_replica, i_a, i_b, i_r;

  kt_bias_m bias (
      .vdd(vdd), .temp_c(temp_c), .en(en), .i1(i1), .vts(vts)
  );

  kt_dac_m dac (
      .code(code), .i1(i1), .i_master(i_master), .i_replica(i_replica)
  );

  kt_mirror_m mirror (
      .i_master(i_master), .i_replica(i_replica), .hold(hold), .trim(trim),
      .i_a(i_a), .i_b(i_b), .i_r(i_r)
  );

  kt_reg_m #(.NAME("a")) reg_a (
      .vdd(vdd), .vts(vts), .i(i_a), .pre(pre), .st(sta), .tro(troa)
  );

  kt_reg_m #(.NAME("b")) reg_b (
      .vdd(vdd), .vts(vts), .i(i_b), .pre(pre), .st(stb), .tro(trob)
  );

  kt_reg_m #(.NAME("r")) reg_r (
      .vdd(vdd), .vts(vts), .i(i_r), .pre(ckr), .st(str), .tro(tror)
  );

  kt_pd_m pd (
      .cks(cks), .tror(tror), .troa(troa), .trob(trob), .s390(s390), .s400(s400), .ord(ord)
  );

  kt_ctrl ctrl (
      .cks(cks), .rst_n(rst_n), .en(en), .s390(s390), .s400(s400), .ord(ord),
      .troa(troa), .trob(trob), .code(code), .trim(trim), .pre(pre), .arm(arm),
      .read(read), .ckr(ckr), .cki(cki), .hold(hold), .ckoe(ckoe), .lock(lock)
  );

  // glue, as kt_gate
  assign sta = arm & cka | read & ~troa;
  assign stb = arm & ckb | read & ~trob;
  assign str = cki & ~tror;
  // trips in the same time step would give CKO a pulse of no width: 1 fs of inertial delay drops it
  assign #(1e-6) cko = read & ckoe & (troa ^ trob);

endmodule
