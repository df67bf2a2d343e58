// bias loop: I1 = VDD / 2R(T) behind the loop's lag, VTS = VDD/2 + offset behind the threshold
// driver's lag. The masters' holds, pulled down in a trip, take their charge back from VTS's
// reservoir when they connect at PRE's rise, and the driver has not restored it by the samples'
// ends: VTS then sits droop_master lower as the masters' sample ends (vts_m) and droop_replica
// lower as the replica's ends 20 ns later (vts_r), half of each per pulled master
`timescale 1ns / 1fs
module kt_bias_m (
    input  real  vdd,
    input  real  temp_c,
    input  logic en,
    input  logic pre,
    input  logic ckr,
    input  logic pulled_a,
    input  logic pulled_b,
    output real  i1,
    output real  vts_m,
    output real  vts_r
);
  import kt_params_pkg::*;

  // at the corner's supply and temperature
  real vdd_ref, temp_ref, r_ref;
  // slopes: supply beyond the proportional term, resistor and loop over temperature
  real i1_supply_per_v, i1_temp_per_k;
  real vts_offset_v, vts_supply_per_v, vts_temp_per_k;
  real tau_ns, tau_vts_ns;
  real tick_ns;
  real droop_master_v, droop_replica_v;

  real i1_static, vts_static, vts;
  real droop_m, droop_r;

  initial begin
    vdd_ref = kt_param("vdd_ref_v");
    temp_ref = kt_param("temp_ref_c");
    r_ref = kt_param("r_bias_ohm");
    i1_supply_per_v = kt_param("i1_supply_per_v");
    i1_temp_per_k = kt_param("i1_temp_per_k");
    vts_offset_v = kt_param("vts_offset_v");
    vts_supply_per_v = kt_param("vts_supply_per_v");
    vts_temp_per_k = kt_param("vts_temp_per_k");
    tau_ns = kt_param("tau_bias_ns");
    tau_vts_ns = kt_param("tau_vts_ns");
    tick_ns = kt_param("tick_ns");
    droop_master_v = kt_param("droop_master_v");
    droop_replica_v = kt_param("droop_replica_v");
    i1 = 0.0;
    vts = 0.0;
    droop_m = 0.0;
    droop_r = 0.0;
    refresh();
  end

  task automatic refresh();
    vts_m = en ? vts - droop_m : 0.0;
    vts_r = en ? vts - droop_r : 0.0;
  endtask

  // set as the masters connect, read at the samples' ends, cleared at CKR's rise in a cycle
  // without a master sample
  always @(posedge pre) begin
    droop_m = droop_master_v * (0.5 * pulled_a + 0.5 * pulled_b);
    droop_r = droop_replica_v * (0.5 * pulled_a + 0.5 * pulled_b);
    refresh();
  end

  always @(posedge ckr)
    if (pre !== 1'b1) begin
      droop_m = 0.0;
      droop_r = 0.0;
      refresh();
    end

  function automatic real static_i1();
    return vdd / (2.0 * r_ref) * (1.0 + i1_supply_per_v * (vdd - vdd_ref))
           * (1.0 + i1_temp_per_k * (temp_c - temp_ref));
  endfunction

  function automatic real static_vts();
    return vdd / 2.0 + vts_offset_v + vts_supply_per_v * (vdd - vdd_ref) + vts_temp_per_k * (temp_c - temp_ref);
  endfunction

  // the model starts from the settled bias, as the transistor benches do from .op
  initial begin
    #0;
    i1 = en ? static_i1() : 0.0;
    vts = en ? static_vts() : 0.0;
    refresh();
    forever begin
      #(tick_ns);
      i1_static = en ? static_i1() : 0.0;
      i1 = i1 + (i1_static - i1) * (1.0 - $exp(-tick_ns / tau_ns));
      // en low pulls VTS down through a switch
      vts_static = static_vts();
      vts = !en ? 0.0 : vts + (vts_static - vts) * (1.0 - $exp(-tick_ns / tau_vts_ns));
      refresh();
    end
  end

endmodule
