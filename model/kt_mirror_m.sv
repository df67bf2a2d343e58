// mirror: VG0 a fast lag to the replica; VGN a dead time (the reference's copy and the masters'
// diode) and a slower lag (Rf-Cf), the lag held during ARM and READ; B's trim
`timescale 1ns / 1fs
module kt_mirror_m (
    input  real        i_master,
    input  real        i_replica,
    input  logic       hold,
    input  logic [5:0] trim,
    output real        i_a,
    output real        i_b,
    output real        i_r
);
  import kt_params_pkg::*;

  real tau_g0_ns, dead_gn_ns, tau_gn_ns, tick_ns;
  // each register's current over the dac deck's probe on its gate line
  real gain_a, gain_b, gain_r;
  // trim step of register B, a fraction of its current
  real trim_step;

  real i_g0, i_gn, i_late;

  initial begin
    tau_g0_ns = kt_param("tau_g0_ns");
    dead_gn_ns = kt_param("dead_gn_ns");
    tau_gn_ns = kt_param("tau_gn_ns");
    tick_ns = kt_param("tick_ns");
    gain_a = kt_param("gain_a");
    gain_b = kt_param("gain_b");
    gain_r = kt_param("gain_r");
    trim_step = kt_param("trim_step");
    i_g0 = 0.0;
    i_gn = 0.0;
    i_late = 0.0;
  end

  // the masters' line before the hold switch: i_master dead_gn later
  always @(i_master) i_late <= #(dead_gn_ns) i_master;

  function automatic real trim_factor();
    return $isunknown(trim) ? 1.0 : 1.0 + trim_step * ($itor(trim) - 32.0);
  endfunction

  initial begin
    #0;
    i_g0 = i_replica;
    i_gn = i_master;
    i_late = i_master;
    forever begin
      i_r = gain_r * i_g0;
      i_a = gain_a * i_gn;
      i_b = gain_b * i_gn * trim_factor();
      #(tick_ns);
      i_g0 = i_g0 + (i_replica - i_g0) * (1.0 - $exp(-tick_ns / tau_g0_ns));
      if (hold !== 1'b1) i_gn = i_gn + (i_late - i_gn) * (1.0 - $exp(-tick_ns / tau_gn_ns));
    end
  end

  // a trim step reaches B at once
  always @(trim) i_b = gain_b * i_gn * trim_factor();

endmodule
