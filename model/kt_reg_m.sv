// time register: C precharged to VDD and discharged by I while steered; the comparator trips
// when V falls below the held threshold, and its output follows after the delay t_d. pulled: the
// pair has pulled the hold down in a trip since the hold's last sample (kt_bias_m)
`timescale 1ns / 1fs
module kt_reg_m #(
    parameter string NAME = "a"
) (
    input  real  vdd,
    input  real  vts,
    input  real  i,
    input  logic pre,
    input  logic st,
    output logic tro,
    output logic pulled
);
  import kt_params_pkg::*;

  real c;
  // hold step at the sample's end, the hold's fall before the trip, comparator delay
  real pedestal, fall, delay_ns;

  real v, v_t, v_low, t_last, i_held;
  logic flowing, crossed;
  int unsigned plan, epoch;

  initial begin
    c = kt_param("c_f");
    pedestal = kt_param({"pedestal_", NAME, "_v"});
    fall = kt_param({"fall_", NAME, "_v"});
    delay_ns = kt_param({"delay_", NAME, "_ns"});
    v = 0.0;
    v_t = 0.0;
    v_low = 0.0;
    t_last = 0.0;
    i_held = 0.0;
    flowing = 1'b0;
    crossed = 1'b0;
    plan = 0;
    epoch = 0;
    tro = 1'b0;
    pulled = 1'b0;
  end

  // dV/dt = -I/C while steered
  function automatic real voltage();
    return flowing ? v - i_held * ($realtime - t_last) * 1e-9 / c : v;
  endfunction

  task automatic comparator(input int unsigned mine);
    #(delay_ns);
    if (mine == epoch) tro = 1'b1;
  endtask

  task automatic crossing(input int unsigned mine, input real wait_ns);
    #(wait_ns);
    if (mine == plan) begin
      v = voltage();
      t_last = $realtime;
      crossed = 1'b1;
      pulled = 1'b1;
      fork
        comparator(epoch);
      join_none
    end
  endtask

  task automatic update();
    v = voltage();
    t_last = $realtime;
    if (v < v_low) v_low = v;
    flowing = st === 1'b1 && pre !== 1'b1;
    i_held = i;
    plan++;
    if (flowing && !crossed && i_held > 0.0) begin
      fork
        crossing(plan, v > v_t - fall ? (v - v_t + fall) * c / i_held * 1e9 : 0.0);
      join_none
    end
  endtask

  // precharge: the comparator is reset and V follows VDD; at the phase's end V_P and V_T are held
  always @(pre) begin
    if (pre === 1'b1) begin
      epoch++;
      tro = 1'b0;
      crossed = 1'b0;
    end else begin
      pulled = 1'b0;
    end
    v = vdd;
    v_low = vdd;
    v_t = vts + pedestal;
    update();
  end

  always @(st or i) update();

endmodule
