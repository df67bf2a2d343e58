`timescale 1ns / 1ps

// self-checking bench of rtl/kt_ctrl.sv inside the real-number model
// (model/kt_macro_m.sv, parameters from +kt_params=PATH): the code search
// from every needed code, the trim search, frames, vgn held, ripple, the
// supply step, en and rst_n. the needed code is moved by scaling the
// replica's capacitor, the a/b offset by scaling b's mirror gain; the
// known answers come from the replica's trip time per code, probed first
// WAIT_CYCLES comes from rtl/kt_ctrl.sv through benches/ctrl_bench_run.tcl
module ctrl_bench_model #(
    parameter int WAIT_CYCLES = 0
);

  localparam real CYCLE_NS = 500.0;
  localparam int WAIT_EDGES = 2 + 25 * WAIT_CYCLES;
  // trip times this close to a flop's edge may read either way
  localparam real EDGE_NS = 0.2;

  real vdd = 1.8;
  real temp_c = 27.0;
  logic en = 1'b0;
  logic rst_n = 1'b0;
  logic cks = 1'b0;
  logic cka = 1'b0;
  logic ckb = 1'b0;
  logic cko, arm, lock;
  logic [6:0] code;
  logic [5:0] trim;

  kt_macro_m dut (
      .vdd(vdd), .temp_c(temp_c), .en(en), .rst_n(rst_n), .cks(cks), .cka(cka), .ckb(ckb),
      .cko(cko), .arm(arm), .lock(lock), .code(code), .trim(trim)
  );

  always #10 cks = ~cks;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 200) $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // replica trip time after cki rises, per code, at the model's own capacitor
  real t0[0:127];
  real c0, delay_r, gain_b0;

  logic [6:0] probe_code = 7'd0;

  task automatic probe();
    realtime start;
    dut.reg_r.c = c0 * 0.5;
    force dut.dac.code = probe_code;
    for (int k = 0; k < 128; k++) begin
      probe_code = 7'(k);
      @(posedge dut.cki);
      @(posedge dut.cki);
      start = $realtime;
      fork
        @(posedge dut.tror);
        #450;
      join_any
      disable fork;
      check(dut.tror === 1'b1, $sformatf("probe: no replica trip at code %0d", k));
      // the crossing scales with c, the comparator's delay does not
      t0[k] = 2.0 * ($realtime - start - delay_r) + delay_r;
    end
    release dut.dac.code;
    dut.reg_r.c = c0;
    for (int k = 1; k < 128; k++)
      check(t0[k] < t0[k - 1], $sformatf("probe: trip %0.2f ns at code %0d, %0.2f at %0d", t0[k], k, t0[k - 1], k - 1));
  endtask

  // the window after cki: s390 reads tror at its instant after the cks fall 390 ns after cki's cks
  // rise, s400 at its instant after the rise 400 ns after it, and cki comes phase_delay after its
  // edge (kt_pd_m, kt_macro_m)
  function automatic real window_lo();
    return 390.0 + dut.pd.fall_ns - dut.phase_delay_ns;
  endfunction

  function automatic real window_hi();
    return 400.0 + dut.pd.rise_ns - dut.phase_delay_ns;
  endfunction

  // trip time at code k with the capacitor scaled by s
  function automatic real trip_ns(input int k, input real s);
    return (t0[k] - delay_r) * s + delay_r;
  endfunction

  // the scale that puts a fractional code x at the window's centre
  function automatic real scale_for(input real x);
    int k;
    real t;
    k = x < 0.0 ? 0 : (x >= 127.0 ? 126 : $rtoi($floor(x)));
    t = t0[k] + (t0[k + 1] - t0[k]) * (x - k);
    return (0.5 * (window_lo() + window_hi()) - delay_r) / (t - delay_r);
  endfunction

  // restart: rst_n low, the capacitor and b's gain set, release at a cks edge
  realtime t_release;

  task automatic restart(input real scale, input real b_offset);
    @(posedge cks);
    #3 rst_n = 1'b0;
    dut.reg_r.c = c0 * scale;
    dut.mirror.gain_b = gain_b0 * (1.0 + b_offset);
    repeat (3) @(posedge cks);
    #5 rst_n = 1'b1;
    t_release = $realtime;
  endtask

  // decisions: the code a cycle after each decision edge
  task automatic next_decision();
    @(posedge dut.ckr);
    #1;
  endtask

  // code search from one needed code
  real worst_lock_cycles = 0.0;
  int restarts_seen = 0;

  task automatic code_run(input real x);
    real s, t, lock_cycles;
    int first, last, near_first, near_last, previous;
    bit exists, nearly, locked_once, restarted, tracking;
    s = scale_for(x);
    first = -1;
    last = -1;
    near_first = -1;
    near_last = -1;
    for (int k = 0; k < 128; k++) begin
      t = trip_ns(k, s);
      if (t > window_lo() + EDGE_NS && t < window_hi() - EDGE_NS) begin
        if (first < 0) first = k;
        last = k;
      end
      if (t > window_lo() - EDGE_NS && t < window_hi() + EDGE_NS) begin
        if (near_first < 0) near_first = k;
        near_last = k;
      end
    end
    exists = first >= 0;
    nearly = near_first >= 0;
    restart(s, 0.0);
    locked_once = 1'b0;
    restarted = 1'b0;
    tracking = 1'b0;
    previous = code;
    for (int c = 0; c < 11; c++) begin
      next_decision();
      if (lock && !locked_once) begin
        locked_once = 1'b1;
        lock_cycles = ($realtime - 1.0 - t_release) / CYCLE_NS;
        if (exists && lock_cycles > worst_lock_cycles) worst_lock_cycles = lock_cycles;
      end
      if (tracking && dut.ctrl.searching) begin
        restarted = 1'b1;
        check(code == 7'd64 && (previous == 0 || previous == 127),
              $sformatf("restart from code %0d to %0d, needed %0.2f", previous, code, x));
        check(!lock, $sformatf("lock high after a restart, needed %0.2f", x));
      end else if (tracking) begin
        check(int'(code) - previous <= 1 && previous - int'(code) <= 1,
              $sformatf("step %0d to %0d when tracking, needed %0.2f", previous, code, x));
      end
      if (locked_once)
        check(lock && code >= near_first && code <= near_last,
              $sformatf("locked at code %0d, window %0d..%0d, needed %0.2f", code, near_first, near_last, x));
      tracking = !dut.ctrl.searching;
      previous = code;
    end
    if (restarted) restarts_seen++;
    if (exists) begin
      check(locked_once, $sformatf("no lock, window %0d..%0d, needed %0.2f", first, last, x));
      check(!restarted, $sformatf("restart with a window code, needed %0.2f", x));
      if (locked_once) check(lock_cycles < 8.0, $sformatf("lock in %0.3f cycles, needed %0.2f", lock_cycles, x));
    end else if (!nearly) begin
      check(!locked_once, $sformatf("lock with no window code, needed %0.2f", x));
      check(restarted, $sformatf("no restart at saturation, needed %0.2f", x));
    end
  endtask

  // offset trim against the balance of a and b
  bit arm_seen = 1'b0;
  always @(posedge arm) arm_seen = 1'b1;
  always @(negedge rst_n or negedge en) arm_seen = 1'b0;

  int worst_trim_error = 0;

  task automatic trim_run(input real b_offset);
    real balance;
    int expected, error;
    restart(1.0, b_offset);
    repeat (20) next_decision();
    balance = 32.0 + (dut.mirror.gain_a / dut.mirror.gain_b - 1.0) / dut.mirror.trim_step;
    expected = balance < 0.0 ? 0 : (balance > 63.0 ? 63 : $rtoi($floor(balance + 0.5)));
    error = int'(trim) > expected ? int'(trim) - expected : expected - int'(trim);
    if (error > worst_trim_error) worst_trim_error = error;
    check(error <= 1, $sformatf("trim %0d, balance %0.2f, b offset %0.4f", trim, balance, b_offset));
    check(lock && arm_seen, $sformatf("lock %b, frames %b 20 cycles after a release, b offset %0.4f",
                                      lock, arm_seen, b_offset));
  endtask

  // cko over a frame's read, and the masters' current held through the frame
  realtime cko_since = 0.0;
  real cko_ns = 0.0;
  real last_cko_ns = -1.0;
  int cko_pulses = 0;
  int last_cko_pulses = 0;
  real frame_gn = -1.0;

  always @(posedge cko) begin
    cko_since = $realtime;
    cko_pulses++;
  end
  always @(negedge cko) cko_ns += $realtime - cko_since;
  always @(posedge arm) begin
    cko_ns = 0.0;
    cko_pulses = 0;
    frame_gn = dut.mirror.i_gn;
  end
  always @(negedge dut.ckoe) begin
    last_cko_ns = cko_ns;
    last_cko_pulses = cko_pulses;
    if (frame_gn >= 0.0 && rst_n && en)
      check(dut.mirror.i_gn == frame_gn,
            $sformatf("masters' current %0.4e at the frame's end, %0.4e at its arm", dut.mirror.i_gn, frame_gn));
    frame_gn = -1.0;
  end

  `include "benches/ctrl_frame_inputs.svh"

  task automatic frame_case(input real at_a, input real width_a, input real at_b, input real width_b,
                            input real extra_at, input real extra_ns, input real expected_ns,
                            input string name);
    realtime next_arm;
    @(posedge arm);
    next_arm = $realtime + 2.0 * CYCLE_NS;
    frame_inputs(next_arm, at_a, width_a, at_b, width_b, extra_at, extra_ns);
    @(negedge dut.ckoe);
    #1;
    check(last_cko_ns >= expected_ns - 2.0 && last_cko_ns <= expected_ns + 2.0,
          $sformatf("%s: cko %0.3f ns, expected %0.1f", name, last_cko_ns, expected_ns));
    check(expected_ns > 2.0 ? last_cko_pulses == 1 : last_cko_pulses <= 1,
          $sformatf("%s: %0d cko pulses", name, last_cko_pulses));
  endtask

  // tracking through a disturbance: lock stays high, one lsb a cycle at most
  task automatic hold_lock(input int cycles, input string name);
    int previous;
    previous = code;
    for (int c = 0; c < cycles; c++) begin
      next_decision();
      check(lock && !dut.ctrl.searching, $sformatf("%s: lock %b, searching %b in cycle %0d", name, lock,
                                                   dut.ctrl.searching, c));
      check(int'(code) - previous <= 1 && previous - int'(code) <= 1,
            $sformatf("%s: step %0d to %0d", name, previous, code));
      previous = code;
    end
  endtask

  // 100 mv square ripple at 10 mhz (cks / 5) on vdd while ripple is high
  bit ripple = 1'b0;
  always begin
    #50;
    if (ripple) vdd = vdd > 1.8 ? 1.75 : 1.85;
  end

  int in_window;

  initial begin
    if (!$test$plusargs("kt_params")) $fatal(1, "no +kt_params=PATH");
    #1;
    c0 = dut.reg_r.c;
    delay_r = dut.reg_r.delay_ns;
    gain_b0 = dut.mirror.gain_b;

    if (WAIT_CYCLES == 0 || WAIT_CYCLES != dut.ctrl.WAIT_CYCLES)
      $fatal(1, "WAIT_CYCLES %0d, the controller's %0d", WAIT_CYCLES, dut.ctrl.WAIT_CYCLES);

    // en held low across the first edge, then the wait with rst_n low
    @(posedge cks);
    #5 en = 1'b1;
    repeat (WAIT_EDGES + 10) @(posedge cks);
    #5 rst_n = 1'b1;
    probe();

    // the needed code from below 0 to above 127 in quarter-lsb steps
    for (real x = -4.0; x <= 131.0; x += 0.25) code_run(x);
    check(restarts_seen > 0, "no restart seen in the sweep");

    // trim over -2% to +2% of b's current
    for (real d = -0.02; d <= 0.02001; d += 0.005) trim_run(d);

    // frames at the model's own needed code
    restart(1.0, 0.0);
    repeat (16) next_decision();
    check(lock && arm_seen, "no frames 16 cycles after the release");
    frame_case(20.0, 240.0, 20.0, 50.0, 0.0, 0.0, 190.0, "240/50");
    frame_case(20.0, 50.0, 20.0, 240.0, 0.0, 0.0, 190.0, "tckb longer than tcka, 50/240");
    frame_case(-40.0, 240.0, 20.0, 50.0, 0.0, 0.0, 150.0, "a starting 40 ns before arm");
    frame_case(20.0, 100.0, 250.0, 200.0, 0.0, 0.0, 10.0, "b running 110 ns past arm");
    frame_case(20.0, 110.0, 20.0, 100.0, 380.0, 60.0, 10.0, "a second b pulse in read");

    // ripple for 40 cycles, then the 1.8 to 1.62 v step in 1 us
    ripple = 1'b1;
    hold_lock(40, "ripple");
    ripple = 1'b0;
    vdd = 1.8;
    hold_lock(4, "after the ripple");
    for (int k = 1; k <= 1000; k++) begin
      vdd = 1.8 - 0.18 * k / 1000.0;
      #1;
    end
    hold_lock(30, "supply step");
    in_window = 0;
    // the phase the controller reads at its decision edges
    repeat (4) begin
      do @(posedge cks); while (!dut.ctrl.decide);
      if (dut.ctrl.phase == 2'b10) in_window++;
    end
    check(in_window > 0, "supply step: no in-window result in the last four cycles");
    vdd = 1.8;
    hold_lock(20, "step back");

    // en low for three cycles: the wait, then the search
    @(posedge cks);
    #3 en = 1'b0;
    repeat (75) @(posedge cks);
    #3 en = 1'b1;
    t_release = $realtime;
    wait (lock === 1'b1);
    check(($realtime - t_release) / CYCLE_NS < 13.0,
          $sformatf("lock %0.3f cycles after en rose", ($realtime - t_release) / CYCLE_NS));

    // rst_n low in the middle of a frame's arm, released 7 edges later
    @(posedge arm);
    #150 rst_n = 1'b0;
    #1;
    check(!lock && !arm && code == 7'd64 && trim == 6'd32, "outputs at once after rst_n fell in a frame");
    repeat (7) @(posedge cks);
    #5 rst_n = 1'b1;
    t_release = $realtime;
    wait (lock === 1'b1);
    check(($realtime - t_release) / CYCLE_NS < 8.0,
          $sformatf("lock %0.3f cycles after a mid-frame release", ($realtime - t_release) / CYCLE_NS));

    $display("model_worst_lock_cycles = %0.3f", worst_lock_cycles);
    $display("model_worst_trim_error_steps = %0d", worst_trim_error);
    $display("model_restarts_at_saturation = %0d", restarts_seen);
    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL: the bench did not finish in 20 ms");
    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed + 1);
    $finish;
  end

endmodule
