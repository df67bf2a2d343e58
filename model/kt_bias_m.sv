// bias loop: I1 = VDD / 2R(T) behind the loop's lag, VTS = VDD/2 + offset behind the threshold
// driver's lag
`timescale 1ns / 1fs
module kt_bias_m (
    input  real  vdd,
    input  real  temp_c,
    input  logic en,
    output real  i1,
    output real  vts
);
  import kt_params_pkg::*;

  // at the corner's supply and temperature
  real vdd_ref, temp_ref, r_ref;
  // slopes: supply beyond the proportional term, resistor and loop over temperature
  real i1_supply_per_v, i1_temp_per_k;
  real vts_offset_v, vts_supply_per_v, vts_temp_per_k;
  real tau_ns, tau_vts_ns;
  real tick_ns;

  real i1_static, vts_static;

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
    i1 = 0.0;
    vts = 0.0;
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
    forever begin
      #(tick_ns);
      i1_static = en ? static_i1() : 0.0;
      i1 = i1 + (i1_static - i1) * (1.0 - $exp(-tick_ns / tau_ns));
      // en low pulls VTS down through a switch
      vts_static = static_vts();
      vts = !en ? 0.0 : vts + (vts_static - vts) * (1.0 - $exp(-tick_ns / tau_vts_ns));
    end
  end

endmodule
