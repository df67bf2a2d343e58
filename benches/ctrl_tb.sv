`timescale 1ns / 1ps

module ctrl_tb;

  localparam real PERIOD_NS = 20.0;
  localparam real CYCLE_NS = 500.0;
  localparam int WAIT_EDGES = 227;
  localparam real START_DELAY_NS = 0.5;
  localparam real CLK_Q_NS = 0.35;
  localparam real WINDOW_CENTRE_NS = 394.5;

  logic cks = 1'b0;
  logic rst_n;
  logic en;
  logic s390 = 1'b0;
  logic s400 = 1'b0;
  logic [6:0] code;
  logic pre, arm, read, ckr, cki, lock;

  kt_ctrl dut (
      .cks, .rst_n, .en, .s390, .s400,
      .code, .pre, .arm, .read, .ckr, .cki, .lock
  );

  always #(PERIOD_NS / 2) cks = ~cks;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 40) $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // behavioural replica
  // trip a / (0.6 + 0.8 k / 128) after cki rises plus the output path; reset by ckr
  real a_ns = 300.0;
  bit scripted = 1'b0;
  logic tror = 1'b0;

  function automatic real trip_ns(input int k);
    return a_ns / (0.6 + 0.8 * k / 128.0);
  endfunction

  // phase as the flops read it: s390 at 390 ns and s400 at 400 ns after the
  // cks edge that starts the discharge
  function automatic logic [1:0] phase_of(input int k);
    real t;
    t = trip_ns(k) + START_DELAY_NS;
    return {t < 400.0, t < 390.0};
  endfunction

  always @(posedge cki) begin
    if (!scripted && trip_ns(code) + START_DELAY_NS < 400.0)
      tror <= #(START_DELAY_NS + trip_ns(code)) 1'b1;
  end

  always @(posedge ckr) tror <= #(START_DELAY_NS) 1'b0;

  always @(posedge cks) if (!scripted) s400 <= #(CLK_Q_NS) tror;
  always @(negedge cks) if (!scripted) s390 <= #(CLK_Q_NS) tror;

  // edge count from period 0 of cycle 0
  int edge_index = -1;
  bit running = 1'b0;
  logic [1:0] script[0:255];

  always @(posedge cks) begin
    #0.5;
    if (running) begin
      int period, cycle;
      edge_index++;
      period = edge_index % 25;
      cycle = edge_index / 25;
      check(pre == (cycle % 2 == 0 && period <= 3), $sformatf("pre at edge %0d", edge_index));
      check(arm == (cycle % 2 == 0 && period >= 4 && period <= 20), $sformatf("arm at edge %0d", edge_index));
      check(read == ((cycle % 2 == 0) ? period >= 21 : period <= 21), $sformatf("read at edge %0d", edge_index));
      check(ckr == (period >= 1 && period <= 4), $sformatf("ckr at edge %0d", edge_index));
      check(cki == (period >= 5), $sformatf("cki at edge %0d", edge_index));
      if (scripted && period == 22) begin
        s390 <= #(CLK_Q_NS) script[cycle][0];
        s400 <= #(CLK_Q_NS) script[cycle][1];
      end
    end
  end

  task automatic all_low(input string when_);
    check(!pre && !arm && !read && !ckr && !cki && !lock, {"outputs low ", when_});
    check(code == 7'd64, {"code 64 ", when_});
  endtask

  // waits for the rising edge at which pre first rises; returns its index
  // counted from 'from_time' (1 = first rising edge after it)
  task automatic edges_to_start(input realtime from_time, input int limit, output int edges);
    edges = 0;
    while (edges < limit) begin
      @(posedge cks);
      edges++;
      #1;
      if (pre) begin
        running = 1'b1;
        edge_index = 0;
        return;
      end
    end
    edges = -1;
  endtask

  task automatic release_reset(output int edges, output realtime t_release);
    @(posedge cks);
    #5;
    rst_n = 1'b1;
    t_release = $realtime;
    edges_to_start(t_release, 4000, edges);
  endtask

  task automatic hold_reset();
    @(posedge cks);
    #3;
    rst_n = 1'b0;
    running = 1'b0;
    #1;
    all_low("in reset");
  endtask

  // lock sweep over the needed code
  int worst_lock_edges_x100 = 0;
  real worst_lock_cycles = 0.0;

  task automatic sweep_one(input real needed);
    int edges, k, first_window, last_window, previous_code, decisions;
    bit exists, locked_once, searching_over;
    realtime t_release, t_lock;
    logic [1:0] phase;
    real lock_cycles;

    a_ns = WINDOW_CENTRE_NS * (0.6 + 0.8 * needed / 128.0);
    first_window = -1;
    last_window = -1;
    for (k = 0; k < 128; k++) begin
      phase = phase_of(k);
      if (phase == 2'b10) begin
        if (first_window < 0) first_window = k;
        last_window = k;
      end
    end
    exists = first_window >= 0;

    hold_reset();
    release_reset(edges, t_release);
    check(edges == 2, $sformatf("start %0d edges after release, needed %0.2f", edges, needed));

    locked_once = 1'b0;
    previous_code = code;
    decisions = 0;
    repeat (14 * 25) begin
      @(posedge cks);
      #1;
      if (edge_index % 25 == 1 && edge_index >= 26) begin
        decisions++;
        if (decisions > 7)
          check(code - previous_code <= 1 && previous_code - code <= 1,
                $sformatf("step %0d to %0d when tracking, needed %0.2f", previous_code, code, needed));
        previous_code = code;
      end
      if (lock && !locked_once) begin
        locked_once = 1'b1;
        t_lock = $realtime - 1;
        lock_cycles = (t_lock - t_release) / CYCLE_NS;
        if (lock_cycles > worst_lock_cycles) worst_lock_cycles = lock_cycles;
      end
      if (locked_once) begin
        check(lock, $sformatf("lock dropped, needed %0.2f", needed));
        check(code >= first_window && code <= last_window,
              $sformatf("locked code %0d outside %0d..%0d", code, first_window, last_window));
      end
    end

    if (exists) begin
      check(locked_once, $sformatf("no lock, needed %0.2f, window %0d..%0d", needed, first_window, last_window));
      if (locked_once)
        check(lock_cycles < 8.0, $sformatf("lock in %0.3f cycles, needed %0.2f", lock_cycles, needed));
    end else begin
      check(!locked_once, $sformatf("lock without a window code, needed %0.2f", needed));
      if (needed > 64) check(code == 7'd127, $sformatf("code %0d, needed %0.2f", code, needed));
      else check(code == 7'd0, $sformatf("code %0d, needed %0.2f", code, needed));
    end
  endtask

  // scripted phases
  task automatic run_script(input int cycles);
    int edges;
    realtime t_release;
    hold_reset();
    scripted = 1'b1;
    release_reset(edges, t_release);
    repeat (cycles * 25 - 1) @(posedge cks);
    #2;
  endtask

  int expected_code[0:15];
  bit expected_lock[0:15];

  task automatic expect_codes(input int cycles, input string name);
    // code and lock after each decision (period 1 of cycles 1..)
    int i;
    hold_reset();
    scripted = 1'b1;
    begin
      int edges;
      realtime t_release;
      release_reset(edges, t_release);
    end
    for (i = 0; i < cycles; i++) begin
      wait (edge_index == 25 * (i + 1) + 1);
      #1;
      check(code == expected_code[i], $sformatf("%s: code %0d after decision %0d, expected %0d", name, code, i + 1, expected_code[i]));
      check(lock == expected_lock[i], $sformatf("%s: lock %0b after decision %0d", name, lock, i + 1));
    end
    scripted = 1'b0;
  endtask

  int i;
  int edges;
  realtime t_release;
  real needed;

  initial begin
    rst_n = 1'b0;
    en = 1'b0;
    #1;
    all_low("at start");

    // enable wait with rst_n already high
    rst_n = 1'b1;
    @(posedge cks);
    #5;
    en = 1'b1;
    edges_to_start($realtime, 1000, edges);
    check(edges == WAIT_EDGES, $sformatf("start %0d edges after en, expected %0d", edges, WAIT_EDGES));

    // en low resets at once; en high waits again
    repeat (100) @(posedge cks);
    #7;
    en = 1'b0;
    running = 1'b0;
    #1;
    all_low("after en falls");
    repeat (3) @(posedge cks);
    #5;
    en = 1'b1;
    edges_to_start($realtime, 1000, edges);
    check(edges == WAIT_EDGES, $sformatf("restart %0d edges after en, expected %0d", edges, WAIT_EDGES));

    // rst_n released inside the wait: start when the wait ends
    en = 1'b0;
    rst_n = 1'b0;
    running = 1'b0;
    repeat (2) @(posedge cks);
    #5;
    en = 1'b1;
    repeat (100) @(posedge cks);
    #5;
    rst_n = 1'b1;
    edges_to_start($realtime, 1000, edges);
    check(edges == WAIT_EDGES - 100, $sformatf("start %0d edges after late rst_n, expected %0d", edges, WAIT_EDGES - 100));

    // rst_n alone does not restart the wait
    hold_reset();
    repeat (5) @(posedge cks);
    release_reset(edges, t_release);
    check(edges == 2, $sformatf("start %0d edges after rst_n, expected 2", edges));

    // search path: early, late, late, early, late, in window at 84
    for (i = 0; i < 256; i++) script[i] = 2'b10;
    script[0] = 2'b11; script[1] = 2'b00; script[2] = 2'b00; script[3] = 2'b11; script[4] = 2'b00;
    script[5] = 2'b10;
    expected_code[0] = 32; expected_code[1] = 48; expected_code[2] = 56; expected_code[3] = 52; expected_code[4] = 54; expected_code[5] = 54;
    expected_lock[0] = 0; expected_lock[1] = 0; expected_lock[2] = 0; expected_lock[3] = 0; expected_lock[4] = 0; expected_lock[5] = 1;
    expect_codes(6, "search");

    // all early: the last trial is code 0
    for (i = 0; i < 256; i++) script[i] = 2'b11;
    script[6] = 2'b10;
    expected_code[0] = 32; expected_code[1] = 16; expected_code[2] = 8; expected_code[3] = 4; expected_code[4] = 2; expected_code[5] = 0; expected_code[6] = 0; expected_code[7] = 0;
    expected_lock[0] = 0; expected_lock[1] = 0; expected_lock[2] = 0; expected_lock[3] = 0; expected_lock[4] = 0; expected_lock[5] = 0; expected_lock[6] = 1; expected_lock[7] = 1;
    expect_codes(8, "bottom");

    // lock rules and the impossible code
    for (i = 0; i < 256; i++) script[i] = 2'b10;
    script[0] = 2'b01;
    script[2] = 2'b00; script[3] = 2'b00; script[4] = 2'b00; script[5] = 2'b10;
    script[6] = 2'b11; script[7] = 2'b11; script[8] = 2'b01; script[9] = 2'b11; script[10] = 2'b00;
    script[11] = 2'b10;
    expected_code[0] = 64; expected_code[1] = 64; expected_code[2] = 65; expected_code[3] = 66; expected_code[4] = 67; expected_code[5] = 67; expected_code[6] = 66; expected_code[7] = 65; expected_code[8] = 65; expected_code[9] = 64; expected_code[10] = 65; expected_code[11] = 65;
    expected_lock[0] = 0; expected_lock[1] = 1; expected_lock[2] = 1; expected_lock[3] = 1; expected_lock[4] = 1; expected_lock[5] = 1; expected_lock[6] = 1; expected_lock[7] = 1; expected_lock[8] = 1; expected_lock[9] = 0; expected_lock[10] = 0; expected_lock[11] = 1;
    expect_codes(12, "lock");
    check(dut.phase_errors == 8'd2, $sformatf("phase errors %0d, expected 2", dut.phase_errors));

    // saturation
    for (i = 0; i < 256; i++) script[i] = 2'b00;
    run_script(140);
    check(code == 7'd127 && !lock, $sformatf("code %0d after 140 late results", code));
    for (i = 0; i < 256; i++) script[i] = 2'b11;
    run_script(140);
    check(code == 7'd0 && !lock, $sformatf("code %0d after 140 early results", code));
    scripted = 1'b0;

    // needed code from below 0 to above 127 in quarter-lsb steps
    for (needed = -4.0; needed <= 131.0; needed += 0.25) sweep_one(needed);

    $display("worst_lock_cycles = %0.3f", worst_lock_cycles);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "controller bench failed");
    $finish;
  end

endmodule
