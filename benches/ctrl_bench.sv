`timescale 1ns / 1ps

// self-checking bench of rtl/kt_ctrl.sv around a behavioural replica, masters and
// glue (st = arm ck + read !tro, cko = read ckoe (troa xor trob), vgn held while hold);
// WAIT_CYCLES comes from rtl/kt_ctrl.sv through benches/ctrl_bench_run.tcl, and 0 stops the bench
module ctrl_bench #(
    parameter int WAIT_CYCLES = 0
);

  localparam real PERIOD_NS = 20.0;
  localparam real CYCLE_NS = 500.0;
  localparam int WAIT_EDGES = 2 + 25 * WAIT_CYCLES;
  localparam int LATE_RELEASE = WAIT_EDGES / 2;
  localparam int TRIM_BITS = 6;
  localparam real START_DELAY_NS = 0.5;
  localparam real CLK_Q_NS = 0.35;
  localparam real SETUP_NS = 0.1;
  localparam real WINDOW_CENTRE_NS = 394.5;
  localparam real TRIM_STEP = 0.000625;
  localparam int SCRIPT_CYCLES = 1024;
  localparam int TIME_LIMIT_MS = 8;

  logic cks = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic s390 = 1'b0;
  logic s400 = 1'b0;
  logic ord = 1'b0;
  logic troa = 1'b0;
  logic trob = 1'b0;
  logic [6:0] code;
  logic [5:0] trim;
  logic pre, arm, read, ckr, cki, hold, ckoe, lock;

  kt_ctrl #(
      .WAIT_CYCLES(WAIT_CYCLES)
  ) dut (
      .cks, .rst_n, .en, .s390, .s400, .ord, .troa, .trob,
      .code, .trim, .pre, .arm, .read, .ckr, .cki, .hold, .ckoe, .lock
  );

  always #(PERIOD_NS / 2) cks = ~cks;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 400) $display("FAIL %0t: %s", $time, what);
    end
  endtask

  // behavioural replica
  // trip WINDOW_CENTRE (0.6 + 0.8 needed / 128) / (0.6 + 0.8 k / 128) after cki
  // rises, plus the output path; it discharges only while cki is high
  real needed = 64.0;
  real ripple_lsb = 0.0;
  logic tror = 1'b0;

  function automatic real trip_ns(input int k, input real shift_lsb);
    return WINDOW_CENTRE_NS * (0.6 + 0.8 * (needed + shift_lsb) / 128.0) / (0.6 + 0.8 * k / 128.0);
  endfunction

  // phase as the flops read it, at 390 and 400 ns after the discharge starts
  function automatic logic [1:0] phase_of(input int k);
    real t;
    t = trip_ns(k, 0.0) + START_DELAY_NS;
    return {t < 400.0, t < 390.0};
  endfunction

  always @(posedge cki) begin
    real t;
    t = trip_ns(code, ripple_lsb);
    if (t + START_DELAY_NS < 400.0) tror <= #(START_DELAY_NS + t) 1'b1;
  end

  always @(posedge ckr) tror <= #(START_DELAY_NS) 1'b0;

  // scripted phase codes replace the replica's in the cycles marked
  logic [1:0] script[0:SCRIPT_CYCLES-1];
  bit scripted[0:SCRIPT_CYCLES-1];

  function automatic bit scripted_at(input int cycle);
    return cycle < SCRIPT_CYCLES && scripted[cycle];
  endfunction

  task automatic clear_script();
    for (int i = 0; i < SCRIPT_CYCLES; i++) begin
      scripted[i] = 1'b0;
      script[i] = 2'b10;
    end
  endtask

  // behavioural masters
  // both discharge from read with no input; b's full scale carries the a/b
  // offset and the trim; the order flop samples trob on troa with its setup
  // and clock-to-output times
  real offset_ab = 0.0;
  real master_ratio = 1.0;
  bit mute_a[0:SCRIPT_CYCLES-1];
  bit mute_b[0:SCRIPT_CYCLES-1];
  real forced_a_ns[0:SCRIPT_CYCLES-1];
  real forced_b_ns[0:SCRIPT_CYCLES-1];
  int master_generation = 0;
  realtime trob_at = 0.0;

  task automatic clear_masters();
    for (int i = 0; i < SCRIPT_CYCLES; i++) begin
      mute_a[i] = 1'b0;
      mute_b[i] = 1'b0;
      forced_a_ns[i] = -1.0;
      forced_b_ns[i] = -1.0;
    end
  endtask

  // one task a register: icarus shares the frame of an automatic task between
  // processes forked from it in the same time step
  task automatic trip_a(input int generation, input real delay_ns);
    fork
      begin
        #(delay_ns);
        if (generation == master_generation && read) begin
          troa = 1'b1;
          ord <= #(CLK_Q_NS) trob && ($realtime - trob_at >= SETUP_NS);
        end
      end
    join_none
  endtask

  task automatic trip_b(input int generation, input real delay_ns);
    fork
      begin
        #(delay_ns);
        if (generation == master_generation && read) begin
          trob = 1'b1;
          trob_at = $realtime;
        end
      end
    join_none
  endtask

  // edge-by-edge reference of the sequencer
  int en_edges = 0;
  int rst_edges = 0;
  bit ref_run = 1'b0;
  int ref_period = 0;
  int ref_cycle = 0;
  int run_edges = -1;
  int trims_counted = 0;
  int search_results = 0;
  bit searched = 1'b0;
  bit ref_searching = 1'b1;
  bit frames = 1'b0;
  bit trim_settled = 1'b0;
  int first_arm_cycle = -1;
  logic ref_s390 = 1'b0;

  // vgn: the masters' current follows the code only while hold is low; the
  // nonblocking update lets checks at hold's falling edge see the held code
  int master_code = 64;
  always @(code or hold) if (!hold) master_code <= code;

  // inputs: a register's capacitor takes its pulse only while arm is high
  logic cka = 1'b0;
  logic ckb = 1'b0;
  bit a_on = 1'b0;
  bit b_on = 1'b0;
  realtime a_since = 0.0;
  realtime b_since = 0.0;
  real taken_a_ns = 0.0;
  real taken_b_ns = 0.0;

  always @(arm or cka) begin
    if (a_on) taken_a_ns += $realtime - a_since;
    a_on = arm && cka;
    a_since = $realtime;
  end

  always @(arm or ckb) begin
    if (b_on) taken_b_ns += $realtime - b_since;
    b_on = arm && ckb;
    b_since = $realtime;
  end

  always @(posedge pre) begin
    taken_a_ns = 0.0;
    taken_b_ns = 0.0;
  end

  always @(posedge read) begin
    real ta, tb;
    int cycle;
    master_generation++;
    cycle = ref_cycle < SCRIPT_CYCLES ? ref_cycle : SCRIPT_CYCLES - 1;
    ta = master_ratio * trip_ns(master_code, 0.0);
    tb = ta * (1.0 + offset_ab) / (1.0 + ($itor(trim) - 32.0) * TRIM_STEP) - taken_b_ns;
    ta = ta - taken_a_ns;
    if (forced_a_ns[cycle] > 0.0) ta = forced_a_ns[cycle];
    if (forced_b_ns[cycle] > 0.0) tb = forced_b_ns[cycle];
    if (!mute_a[cycle]) trip_a(master_generation, START_DELAY_NS + ta);
    if (!mute_b[cycle]) trip_b(master_generation, START_DELAY_NS + tb);
  end

  always @(posedge pre) begin
    troa <= #(START_DELAY_NS) 1'b0;
    trob <= #(START_DELAY_NS) 1'b0;
  end

  always @(negedge cks)
    if (ref_run && ref_period == 24 && scripted_at(ref_cycle)) s390 <= #(CLK_Q_NS) script[ref_cycle][0];
    else s390 <= #(CLK_Q_NS) tror;

  always @(posedge cks) begin
    bit run_now, even;
    int ending;
    logic [6:0] expected, seen;

    ending = ref_period;
    if (ref_run && ending == 24 && scripted_at(ref_cycle)) s400 <= #(CLK_Q_NS) script[ref_cycle][1];
    else s400 <= #(CLK_Q_NS) tror;

    if (ref_run && ending == 24) begin
      ref_s390 = s390;
      if (trims_counted < TRIM_BITS && troa && trob) trims_counted++;
    end
    if (ref_run && ending == 0 && ref_cycle >= 1 && ref_searching) begin
      if ({s400, ref_s390} == 2'b10) begin
        ref_searching = 1'b0;
        searched = 1'b1;
      end else if ({s400, ref_s390} != 2'b01) begin
        search_results++;
        if (search_results == 7) begin
          ref_searching = 1'b0;
          searched = 1'b1;
        end
      end
    end
    if (ref_run && ending == 3 && ref_cycle % 2 == 0 && trim_settled && searched)
      frames = 1'b1;
    if (ref_run && ending == 3) trim_settled = trims_counted >= TRIM_BITS;

    en_edges = en ? en_edges + 1 : 0;
    rst_edges = (en && rst_n) ? rst_edges + 1 : 0;
    run_now = en_edges >= WAIT_EDGES && rst_edges >= 2;

    if (en_edges <= 2 || (run_now && !ref_run)) begin
      ref_period = 0;
      ref_cycle = 0;
    end else if (ref_period == 24) begin
      ref_period = 0;
      ref_cycle++;
    end else begin
      ref_period++;
    end

    if (!run_now || !ref_run) begin
      trims_counted = 0;
      search_results = 0;
      searched = 1'b0;
      ref_searching = 1'b1;
      frames = 1'b0;
      trim_settled = 1'b0;
      first_arm_cycle = -1;
    end
    run_edges = !run_now ? -1 : (!ref_run ? 0 : run_edges + 1);
    ref_run = run_now;

    #0.5;
    even = ref_cycle % 2 == 0;
    seen = {pre, arm, read, ckr, cki, hold, ckoe};
    if (en_edges < 2) begin
      expected = 7'b0;
    end else if (!ref_run) begin
      expected = {ref_period <= 3, 2'b00, ref_period >= 1 && ref_period <= 4, 3'b000};
    end else if (frames) begin
      expected[6] = even && ref_period <= 3;
      expected[5] = even && ref_period >= 4 && ref_period <= 20;
      expected[4] = even ? ref_period >= 21 : ref_period <= 21;
      expected[1] = expected[5] | expected[4];
      expected[0] = expected[4];
    end else begin
      expected[6] = ref_period <= 3;
      expected[5] = 1'b0;
      expected[4] = trims_counted < TRIM_BITS && ref_period >= 4;
      expected[1] = expected[4];
      expected[0] = 1'b0;
    end
    if (ref_run) begin
      expected[3] = ref_period >= 1 && ref_period <= 4;
      expected[2] = ref_period >= 5;
    end
    check(seen == expected, $sformatf("pre arm read ckr cki hold ckoe %b, expected %b, cycle %0d period %0d%s",
                                      seen, expected, ref_cycle, ref_period, ref_run ? "" : " before the run"));
    if (!ref_run)
      check(!lock && code == 7'd64 && trim == 6'd32,
            $sformatf("lock %b code %0d trim %0d before the run", lock, code, trim));
    if (ref_run && arm && first_arm_cycle < 0) first_arm_cycle = ref_cycle;
  end

  int pre_rises = 0;
  int ckr_rises = 0;
  always @(posedge pre) pre_rises++;
  always @(posedge ckr) ckr_rises++;

  // cko over each frame's read, and the masters' code held through the frame
  logic cko;
  assign cko = read & ckoe & (troa ^ trob);
  realtime cko_since = 0.0;
  real cko_ns = 0.0;
  real last_cko_ns = -1.0;
  int cko_pulses = 0;
  int last_cko_pulses = 0;
  int frame_code = -1;
  int frame_code_steps = 0;

  always @(posedge cko) begin
    cko_since = $realtime;
    cko_pulses++;
  end
  always @(negedge cko) cko_ns += $realtime - cko_since;

  always @(posedge arm) begin
    cko_ns = 0.0;
    cko_pulses = 0;
    frame_code = master_code;
  end

  always @(negedge ckoe) begin
    last_cko_ns = cko_ns;
    last_cko_pulses = cko_pulses;
    if (frame_code >= 0)
      check(master_code == frame_code,
            $sformatf("masters' code %0d at the frame's end, %0d at its arm", master_code, frame_code));
    frame_code = -1;
  end

  // a code step inside a frame must not reach the masters
  always @(code)
    if (arm || ckoe) begin
      frame_code_steps++;
      check(hold === 1'b1, $sformatf("code step to %0d in a frame with hold %b", code, hold));
    end

  // sequencing
  task automatic after_edges(input int count);
    repeat (count) @(posedge cks);
    #1;
  endtask

  // waits until the run has made 'index' edges; 1 ns after that edge
  task automatic wait_run_edge(input int index);
    int guard;
    guard = 0;
    while (run_edges != index && guard < 20000) begin
      @(posedge cks);
      #1;
      guard++;
    end
    check(run_edges == index, $sformatf("run edge %0d never came", index));
  endtask

  // edges from now to the start of the run (period 0 of cycle 0)
  task automatic edges_to_start(input int limit, output int count);
    count = 0;
    while (count < limit) begin
      @(posedge cks);
      count++;
      #1;
      if (run_edges == 0) return;
    end
    count = -1;
  endtask

  task automatic hold_reset();
    @(posedge cks);
    #3;
    rst_n = 1'b0;
    #1;
    check(!arm && !read && !cki && !hold && !ckoe && !lock && code == 7'd64 && trim == 6'd32,
          $sformatf("outputs at once after rst_n falls: arm %b read %b cki %b hold %b ckoe %b lock %b code %0d trim %0d",
                    arm, read, cki, hold, ckoe, lock, code, trim));
  endtask

  task automatic release_reset(output int count, output realtime t_release);
    @(posedge cks);
    #5;
    rst_n = 1'b1;
    t_release = $realtime;
    edges_to_start(4000, count);
  endtask

  task automatic restart(output realtime t_release);
    int count;
    hold_reset();
    after_edges(2);
    release_reset(count, t_release);
    check(count == 2, $sformatf("start %0d edges after the release, expected 2", count));
  endtask

  // code and lock after each decision (period 1 of cycles 1 on)
  int expected_code[0:63];
  bit expected_lock[0:63];

  task automatic expect_codes(input int decisions, input string name);
    realtime t_release;
    restart(t_release);
    for (int i = 0; i < decisions; i++) begin
      wait_run_edge(25 * (i + 1) + 1);
      check(code == expected_code[i],
            $sformatf("%s: code %0d after decision %0d, expected %0d", name, code, i + 1, expected_code[i]));
      check(lock == expected_lock[i], $sformatf("%s: lock %0b after decision %0d", name, lock, i + 1));
    end
  endtask

  task automatic expect_range(input int first, input int last, input int start_code, input int step,
                              input bit locked);
    for (int i = first; i <= last; i++) begin
      expected_code[i] = start_code + step * (i - first);
      expected_lock[i] = locked;
    end
  endtask

  // code search over the needed code
  real worst_lock_cycles = 0.0;
  int restarts_seen = 0;

  // the largest trim at which b is not faster than a
  function automatic int expected_trim();
    real ideal;
    ideal = 32.0 + offset_ab / TRIM_STEP;
    if (ideal < 0.0) ideal = 0.0;
    if (ideal > 63.0) ideal = 63.0;
    return $rtoi($floor(ideal));
  endfunction

  function automatic int trim_error();
    return int'(trim) > expected_trim() ? int'(trim) - expected_trim() : expected_trim() - int'(trim);
  endfunction

  task automatic code_run(input real needed_code);
    int first_window, last_window, previous_code, decisions, search_left;
    bit exists, locked_once, restarted;
    realtime t_release, t_lock;
    real lock_cycles;

    needed = needed_code;
    first_window = -1;
    last_window = -1;
    for (int k = 0; k < 128; k++) begin
      if (phase_of(k) == 2'b10) begin
        if (first_window < 0) first_window = k;
        last_window = k;
      end
    end
    exists = first_window >= 0;

    restart(t_release);
    locked_once = 1'b0;
    restarted = 1'b0;
    previous_code = code;
    decisions = 0;
    search_left = 7;
    repeat (16 * 25) begin
      @(posedge cks);
      #1;
      if (run_edges % 25 == 1 && run_edges >= 26) begin
        decisions++;
        if (search_left > 0) begin
          search_left--;
        end else if (code == 7'd64 && (previous_code == 0 || previous_code == 127)) begin
          restarted = 1'b1;
          restarts_seen++;
          search_left = 7;
          check(!lock, $sformatf("lock high after a restart, needed %0.2f", needed_code));
        end else begin
          check(int'(code) - previous_code <= 1 && previous_code - int'(code) <= 1,
                $sformatf("step %0d to %0d when tracking, needed %0.2f", previous_code, code, needed_code));
        end
        previous_code = code;
      end
      if (lock && !locked_once) begin
        locked_once = 1'b1;
        t_lock = $realtime - 1;
        lock_cycles = (t_lock - t_release) / CYCLE_NS;
        if (lock_cycles > worst_lock_cycles) worst_lock_cycles = lock_cycles;
      end
      if (locked_once) begin
        check(lock, $sformatf("lock dropped, needed %0.2f", needed_code));
        check(code >= first_window && code <= last_window,
              $sformatf("locked code %0d outside %0d..%0d", code, first_window, last_window));
      end
    end

    if (exists) begin
      check(locked_once, $sformatf("no lock, needed %0.2f, window %0d..%0d", needed_code, first_window, last_window));
      check(!restarted, $sformatf("restart with a window code, needed %0.2f", needed_code));
      if (locked_once)
        check(lock_cycles < 8.0, $sformatf("lock in %0.3f cycles, needed %0.2f", lock_cycles, needed_code));
    end else begin
      check(!locked_once, $sformatf("lock without a window code, needed %0.2f", needed_code));
      check(restarted, $sformatf("no restart at saturation, needed %0.2f", needed_code));
    end
  endtask

  // offset trim against the known answer
  int worst_trim_error = 0;
  int latest_frame_cycle = 0;

  task automatic trim_run(input real offset, input int cycles);
    realtime t_release;
    int error;
    offset_ab = offset;
    restart(t_release);
    wait_run_edge(25 * cycles);
    check(first_arm_cycle >= 0, $sformatf("no frame after %0d cycles, offset %0.4f", cycles, offset));
    error = trim_error();
    if (error > worst_trim_error) worst_trim_error = error;
    check(error <= 1, $sformatf("trim %0d, expected %0d, offset %0.4f", trim, expected_trim(), offset));
    if (first_arm_cycle > latest_frame_cycle) latest_frame_cycle = first_arm_cycle;
  endtask

  // ripple: the replica's trip moves by up to +-3 lsb from cycle to cycle
  int seed = 12345;

  function automatic real ripple_draw();
    seed = (seed * 1103515245 + 12345) & 32'h7fffffff;
    return 6.0 * ((seed >> 8) % 1001) / 1000.0 - 3.0;
  endfunction

  task automatic ripple_run(input bit triangle, input int cycles);
    realtime t_release;
    int previous_code, level, direction;
    bit locked_once;
    needed = 70.3;
    restart(t_release);
    locked_once = 1'b0;
    previous_code = code;
    level = 0;
    direction = 1;
    for (int c = 0; c < cycles; c++) begin
      wait_run_edge(25 * c + 1);
      if (c >= 8) begin
        check(int'(code) - previous_code <= 1 && previous_code - int'(code) <= 1,
              $sformatf("ripple: step %0d to %0d in cycle %0d", previous_code, code, c));
        check(lock, $sformatf("ripple: lock low in cycle %0d", c));
      end
      previous_code = code;
      if (triangle) begin
        ripple_lsb = level;
        if (level == 3) direction = -1;
        if (level == -3) direction = 1;
        level += direction;
      end else begin
        ripple_lsb = ripple_draw();
      end
    end
    ripple_lsb = 0.0;
  endtask

  `include "benches/ctrl_frame_inputs.svh"

  // one frame's inputs, times from its arm's rise; a second pulse on b at
  // extra_at for extra_ns; cko must be expected_ns within 1 ns
  task automatic frame_case(input real at_a, input real width_a, input real at_b, input real width_b,
                            input real extra_at, input real extra_ns, input real expected_ns,
                            input string name);
    realtime next_arm;
    @(posedge arm);
    next_arm = $realtime + CYCLE_NS * 2.0;
    frame_inputs(next_arm, at_a, width_a, at_b, width_b, extra_at, extra_ns);
    @(negedge ckoe);
    #1;
    check($realtime > next_arm && $realtime < next_arm + CYCLE_NS * 2.0,
          $sformatf("%s: the frame read ended at %0t, arm at %0t", name, $realtime, next_arm));
    check(last_cko_ns >= expected_ns - 1.0 && last_cko_ns <= expected_ns + 1.0,
          $sformatf("%s: cko %0.3f ns, expected %0.1f", name, last_cko_ns, expected_ns));
    // with no input, the trimmed a/b residue may show as one short pulse
    check(expected_ns > 0.0 ? last_cko_pulses == 1 : last_cko_pulses <= 1,
          $sformatf("%s: %0d cko pulses", name, last_cko_pulses));
  endtask

  task automatic step_run();
    realtime t_release;
    real shift[0:11] = '{-3.5, -7.0, -7.5, -5.0, -3.0, -2.0, -1.0, -0.5, 0.0, 0.0, 0.0, 0.0};
    int previous_code;
    needed = 70.3;
    offset_ab = 0.003;
    restart(t_release);
    wait_run_edge(25 * 12 + 1);
    check(lock && first_arm_cycle >= 0, "supply step: not locked and converting before the step");
    previous_code = code;
    for (int c = 0; c < 24; c++) begin
      ripple_lsb = c < 12 ? shift[c] : 0.0;
      wait_run_edge(25 * (13 + c) + 1);
      check(lock, $sformatf("supply step: lock low %0d cycles into the step", c));
      check(int'(code) - previous_code <= 1 && previous_code - int'(code) <= 1,
            $sformatf("supply step: step %0d to %0d", previous_code, code));
      previous_code = code;
    end
    check(phase_of(code) == 2'b10, $sformatf("supply step: code %0d out of the window after it", code));
    ripple_lsb = 0.0;
  endtask

  int count;
  int rises;
  realtime t_release;
  real sweep;
  int decision_cycle;
  int frame_cycle_clean;
  int trim_before;

  initial begin
    if (WAIT_CYCLES == 0) $fatal(1, "WAIT_CYCLES not set: benches/ctrl_bench_run.tcl passes rtl/kt_ctrl.sv's value");
    clear_script();
    clear_masters();
    rst_n = 1'b0;
    en = 1'b0;
    after_edges(3);

    // enable wait with rst_n already high: pre and ckr run through it
    rst_n = 1'b1;
    @(posedge cks);
    #5;
    en = 1'b1;
    pre_rises = 0;
    ckr_rises = 0;
    edges_to_start(1000, count);
    check(count == WAIT_EDGES, $sformatf("start %0d edges after en, expected %0d", count, WAIT_EDGES));
    check(pre_rises == WAIT_CYCLES + 1 && ckr_rises == WAIT_CYCLES,
          $sformatf("%0d pre and %0d ckr pulses in the wait, expected %0d and %0d",
                    pre_rises, ckr_rises, WAIT_CYCLES + 1, WAIT_CYCLES));

    // en low resets at once; en high waits again
    after_edges(100);
    #6;
    en = 1'b0;
    #1;
    check({pre, arm, read, ckr, cki, hold, ckoe, lock} == 8'b0 && code == 7'd64 && trim == 6'd32,
          "outputs at once after en falls");
    after_edges(3);
    #4;
    en = 1'b1;
    edges_to_start(1000, count);
    check(count == WAIT_EDGES, $sformatf("restart %0d edges after en, expected %0d", count, WAIT_EDGES));

    // rst_n low through the wait, released inside it: start when the wait ends
    en = 1'b0;
    rst_n = 1'b0;
    after_edges(2);
    #4;
    en = 1'b1;
    pre_rises = 0;
    after_edges(LATE_RELEASE);
    #4;
    rst_n = 1'b1;
    edges_to_start(1000, count);
    check(count == WAIT_EDGES - LATE_RELEASE,
          $sformatf("start %0d edges after a late rst_n, expected %0d", count, WAIT_EDGES - LATE_RELEASE));
    check(pre_rises == WAIT_CYCLES + 1, $sformatf("%0d pre pulses with rst_n low in the wait", pre_rises));

    // rst_n low after the wait: pre and ckr go on, the wait does not restart
    hold_reset();
    pre_rises = 0;
    ckr_rises = 0;
    after_edges(20 * 25);
    check(pre_rises >= 19 && pre_rises <= 21 && ckr_rises >= 19 && ckr_rises <= 21,
          $sformatf("%0d pre and %0d ckr pulses in 20 cycles of reset", pre_rises, ckr_rises));
    release_reset(count, t_release);
    check(count == 2, $sformatf("start %0d edges after rst_n, expected 2", count));

    // search path: early, late, late, early, late, in window at 54
    clear_script();
    for (int i = 0; i < 64; i++) scripted[i] = 1'b1;
    script[0] = 2'b11; script[1] = 2'b00; script[2] = 2'b00; script[3] = 2'b11; script[4] = 2'b00;
    expected_code[0] = 32; expected_code[1] = 48; expected_code[2] = 56; expected_code[3] = 52;
    expected_code[4] = 54; expected_code[5] = 54;
    for (int i = 0; i < 6; i++) expected_lock[i] = i == 5;
    expect_codes(6, "search");

    // all early with a window at 0: the last trial is code 0
    clear_script();
    for (int i = 0; i < 64; i++) begin
      scripted[i] = 1'b1;
      script[i] = 2'b11;
    end
    for (int i = 6; i < 64; i++) script[i] = 2'b10;
    expected_code[0] = 32; expected_code[1] = 16; expected_code[2] = 8; expected_code[3] = 4;
    expected_code[4] = 2; expected_code[5] = 0; expected_code[6] = 0; expected_code[7] = 0;
    for (int i = 0; i < 8; i++) expected_lock[i] = i >= 6;
    expect_codes(8, "bottom");

    // lock rules: the impossible code holds; eleven results on one side keep
    // lock, a window result or the impossible code ends the run, twelve restart
    clear_script();
    for (int i = 0; i < 64; i++) scripted[i] = 1'b1;
    script[0] = 2'b01;
    for (int i = 2; i <= 12; i++) script[i] = 2'b00;
    for (int i = 14; i <= 24; i++) script[i] = 2'b11;
    script[25] = 2'b01;
    for (int i = 26; i <= 37; i++) script[i] = 2'b00;
    expected_code[0] = 64; expected_lock[0] = 1'b0;
    expected_code[1] = 64; expected_lock[1] = 1'b1;
    expect_range(2, 12, 65, 1, 1'b1);
    expected_code[13] = 75; expected_lock[13] = 1'b1;
    expect_range(14, 24, 74, -1, 1'b1);
    expected_code[25] = 64; expected_lock[25] = 1'b1;
    expect_range(26, 36, 65, 1, 1'b1);
    expected_code[37] = 64; expected_lock[37] = 1'b0;
    expected_code[38] = 64; expected_lock[38] = 1'b1;
    expect_codes(39, "lock");
    check(dut.phase_errors == 8'd2, $sformatf("phase errors %0d, expected 2", dut.phase_errors));

    // saturation: the search ends at 127 or 0, the next result restarts it
    clear_script();
    for (int i = 0; i < 64; i++) begin
      scripted[i] = 1'b1;
      script[i] = 2'b00;
    end
    expected_code[0] = 96; expected_code[1] = 112; expected_code[2] = 120; expected_code[3] = 124;
    expected_code[4] = 126; expected_code[5] = 127; expected_code[6] = 127; expected_code[7] = 64;
    expected_code[8] = 96;
    for (int i = 0; i < 9; i++) expected_lock[i] = 1'b0;
    expect_codes(9, "top");
    for (int i = 0; i < 64; i++) script[i] = 2'b11;
    expected_code[0] = 32; expected_code[1] = 16; expected_code[2] = 8; expected_code[3] = 4;
    expected_code[4] = 2; expected_code[5] = 0; expected_code[6] = 0; expected_code[7] = 64;
    expected_code[8] = 32;
    expect_codes(9, "floor");
    clear_script();

    // a wrong first trial: the search ends at 63, tracking climbs, and the
    // twelfth late result restarts the search from 64
    needed = 90.3;
    offset_ab = 0.0;
    scripted[0] = 1'b1;
    script[0] = 2'b11;
    expected_code[0] = 32; expected_code[1] = 48; expected_code[2] = 56; expected_code[3] = 60;
    expected_code[4] = 62; expected_code[5] = 63; expected_code[6] = 63;
    for (int i = 0; i < 7; i++) expected_lock[i] = 1'b0;
    expect_range(7, 17, 64, 1, 1'b0);
    expected_code[18] = 64; expected_lock[18] = 1'b0;
    expect_codes(19, "wrong trial");
    wait_run_edge(25 * 27 + 1);
    check(lock && phase_of(code) == 2'b10, $sformatf("wrong trial: lock %b at code %0d after the restart", lock, code));
    clear_script();

    // needed code from below 0 to above 127 in quarter-lsb steps, masters
    // 0.7% apart
    offset_ab = 0.007;
    for (sweep = -4.0; sweep <= 131.0; sweep += 0.25) code_run(sweep);
    check(restarts_seen > 0, "no restart seen in the sweep");

    // ripple, random and triangular
    offset_ab = 0.003;
    ripple_run(1'b0, 200);
    ripple_run(1'b1, 200);

    // offset trim over -2% to +2%
    needed = 70.3;
    for (sweep = -0.02; sweep <= 0.02001; sweep += 0.001) trim_run(sweep, 20);
    master_ratio = 1.045;
    trim_run(0.0123, 20);
    trim_run(-0.0151, 20);
    master_ratio = 1.0;

    // masters silent in the window for three cycles: the trial repeats
    offset_ab = 0.0055;
    trim_run(offset_ab, 20);
    frame_cycle_clean = first_arm_cycle;
    restart(t_release);
    while (trims_counted < 2) after_edges(1);
    decision_cycle = ref_cycle;
    mute_a[decision_cycle] = 1'b1;
    mute_b[decision_cycle + 1] = 1'b1;
    mute_a[decision_cycle + 2] = 1'b1;
    mute_b[decision_cycle + 2] = 1'b1;
    wait_run_edge(25 * decision_cycle + 5);
    trim_before = trim;
    for (int i = 1; i <= 3; i++) begin
      wait_run_edge(25 * (decision_cycle + i) + 1);
      check(trim == trim_before, $sformatf("trim %0d after a silent cycle, was %0d", trim, trim_before));
      check(dut.trim_bit == 3'd3, $sformatf("trim bit %0d after a silent cycle", dut.trim_bit));
    end
    wait_run_edge(25 * 24);
    check(trim_error() <= 1, $sformatf("trim %0d after silent cycles, expected %0d", trim, expected_trim()));
    check(first_arm_cycle >= frame_cycle_clean + 2,
          $sformatf("frames from cycle %0d with silent cycles, %0d without", first_arm_cycle, frame_cycle_clean));
    clear_masters();

    // troa in the window's last 0.35 ns, after trob: ord switches only after
    // the edge that closes the window, and must still be read
    offset_ab = 0.0;
    needed = 64.3;
    ord = 1'b0;
    forced_a_ns[0] = 419.3;
    forced_b_ns[0] = 300.0;
    restart(t_release);
    wait_run_edge(26);
    check(trim == 6'd16, $sformatf("late troa with b first: trim %0d, expected 16", trim));
    // trob in the window's last 0.35 ns, after troa: the comparison counts
    ord = 1'b1;
    forced_a_ns[0] = 300.0;
    forced_b_ns[0] = 419.3;
    restart(t_release);
    wait_run_edge(26);
    check(trim == 6'd48, $sformatf("late trob with a first: trim %0d, expected 48", trim));
    clear_masters();

    // inputs: pulses partly or wholly outside arm, tckb longer than tcka
    needed = 70.3;
    offset_ab = 0.003;
    restart(t_release);
    wait_run_edge(25 * 14);
    check(first_arm_cycle >= 0, "no frames for the input cases");
    frame_case(20.0, 240.0, 20.0, 50.0, 0.0, 0.0, 190.0, "240/50");
    frame_case(20.0, 50.0, 20.0, 240.0, 0.0, 0.0, 190.0, "tckb longer than tcka, 50/240");
    frame_case(-40.0, 240.0, 20.0, 50.0, 0.0, 0.0, 150.0, "a starting 40 ns before arm");
    frame_case(20.0, 100.0, 250.0, 200.0, 0.0, 0.0, 10.0, "b running 110 ns past arm");
    frame_case(20.0, 110.0, 20.0, 100.0, 380.0, 60.0, 10.0, "a second b pulse in read");
    frame_case(20.0, 0.0, 20.0, 0.0, 0.0, 0.0, 0.0, "no input");

    // the 1.8 to 1.62 V step: the replica reads up to 7.5 lsb early through
    // the ramp while the bias lags it, then vdd cancels; tracking follows it
    // and the search does not restart
    step_run();

    // rst_n low in the middle of a frame and released mid-frame
    needed = 70.3;
    offset_ab = -0.004;
    restart(t_release);
    wait_run_edge(25 * 16);
    check(first_arm_cycle >= 0, "no frames before the mid-frame reset");
    wait_run_edge(25 * 17 + 13);
    #2;
    hold_reset();
    after_edges(7);
    #3;
    rst_n = 1'b1;
    edges_to_start(10, count);
    check(count == 2, $sformatf("start %0d edges after a mid-frame release", count));
    wait_run_edge(25 * 20);
    check(lock && first_arm_cycle >= 0, $sformatf("lock %b, first frame %0d after a mid-frame release",
                                                  lock, first_arm_cycle));

    report();
  end

  task automatic report();
    $display("worst_lock_cycles = %0.3f", worst_lock_cycles);
    $display("worst_trim_error_steps = %0d", worst_trim_error);
    $display("latest_first_frame_cycle = %0d", latest_frame_cycle);
    $display("restarts_at_saturation = %0d", restarts_seen);
    $display("frame_code_steps = %0d", frame_code_steps);
    $display("checks = %0d", passed + failed);
    $display("failures = %0d", failed);
    $finish;
  endtask

  // the whole bench takes 5.2 ms: a wait that never ends fails here, with the figures so far
  initial begin
    #(TIME_LIMIT_MS * 1ms);
    check(1'b0, $sformatf("the bench did not finish in %0d ms", TIME_LIMIT_MS));
    report();
  end

endmodule
