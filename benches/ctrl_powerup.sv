`timescale 1ns / 1ps

// en tied high from power-up with cks running: no en edge ever clears the enable synchroniser,
// the period counter or the wait counter, so each case sets their power-up state in place of x,
// every wait counter state at two plants; rst_n is low from power-up and released 3.5 us later
module ctrl_powerup #(
    parameter int WAIT_CYCLES = 0
);

  localparam int WAIT_BITS = $clog2(WAIT_CYCLES + 2);
  localparam int STATES = 1 << WAIT_BITS;
  localparam int PLANTS = 2;

  int checks[0:STATES*PLANTS-1];
  int failures[0:STATES*PLANTS-1];
  int lock_ps[0:STATES*PLANTS-1];
  bit done[0:STATES*PLANTS-1];

  // plant 0 is the typical replica, window codes 69 to 72, found on the fourth trial; plant 1 has
  // a window at code 0 alone, found on the seventh, the longest search
  for (genvar plant = 0; plant < PLANTS; plant++) begin : plants
    for (genvar state = 0; state < STATES; state++) begin : states
      ctrl_powerup_case #(
          .WAIT_CYCLES(WAIT_CYCLES),
          .WAIT_BITS  (WAIT_BITS),
          .WAIT_STATE (state),
          .EN_SYNC    (state % 3 + 1),
          .PERIOD     (1 + (state * 13 + plant * 7) % 31),
          .ODD        ((state + plant) % 2),
          .NEEDED     (plant == 0 ? 70.3 : -1.0)
      ) power_up (
          .checks  (checks[plant*STATES+state]),
          .failures(failures[plant*STATES+state]),
          .lock_ps (lock_ps[plant*STATES+state]),
          .done    (done[plant*STATES+state])
      );
    end
  end

  initial begin
    int all_checks, all_failures, worst_ps;
    if (WAIT_CYCLES == 0) $fatal(1, "WAIT_CYCLES not set: benches/ctrl_bench_run.tcl passes rtl/kt_ctrl.sv's value");
    for (int i = 0; i < STATES * PLANTS; i++) wait (done[i]);
    all_checks = 0;
    all_failures = 0;
    worst_ps = 0;
    for (int i = 0; i < STATES * PLANTS; i++) begin
      all_checks += checks[i];
      all_failures += failures[i];
      if (lock_ps[i] > worst_ps) worst_ps = lock_ps[i];
    end
    $display("worst_powerup_lock_cycles = %0.3f", worst_ps / 500.0e3);
    $display("checks = %0d", all_checks);
    $display("failures = %0d", all_failures);
    $finish;
  end

endmodule

// one power-up: the controller with the behavioural replica and masters of benches/ctrl_plant.svh;
// lock_ps is the time from the release to lock, or past the limit when lock never came
module ctrl_powerup_case #(
    parameter int WAIT_CYCLES = 0,
    parameter int WAIT_BITS = 0,
    parameter int WAIT_STATE = 0,
    parameter int EN_SYNC = 0,
    parameter int PERIOD = 0,
    parameter int ODD = 0,
    parameter real NEEDED = 0.0
) (
    output int checks,
    output int failures,
    output int lock_ps,
    output bit done
);

  localparam real POWER_UP_NS = 1.0;
  localparam real RELEASE_NS = 3500.0;
  localparam real CYCLE_NS = 500.0;
  localparam real LOCK_LIMIT_CYCLES = 8.0;
  localparam int RUN_CYCLES = 12;
  localparam int START_EDGES = 2 + 5;

  logic cks = 1'b0;
  logic rst_n;
  logic en;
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

  always #10 cks = ~cks;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0t: wait %0d en_sync %b period %0d odd %0d needed %0.1f: %s", $time, WAIT_STATE,
               2'(EN_SYNC), PERIOD, ODD, NEEDED, what);
    end
  endtask

  // replica and masters
  bit plant = 1'b1;
  real needed = NEEDED;

  `include "benches/ctrl_plant.svh"

  // outputs defined from the first cks edge on
  logic [20:0] outputs;
  assign outputs = {code, trim, pre, arm, read, ckr, cki, hold, ckoe, lock};
  bit watching = 1'b0;

  always @(posedge cks) begin
    #1;
    if (watching && $isunknown(outputs)) check(1'b0, $sformatf("outputs %b after an edge", outputs));
  end

  realtime t_release, t_lock;
  int edges;

  initial begin
    checks = 0;
    failures = 0;
    lock_ps = 0;
    done = 1'b0;
    if ($bits(dut.wait_count) != WAIT_BITS)
      $fatal(1, "the wait counter has %0d bits, the bench %0d", $bits(dut.wait_count), WAIT_BITS);

    // power-up: rst_n low, en high, the en-reset registers in this case's state
    #(POWER_UP_NS);
    rst_n = 1'b0;
    en = 1'b1;
    force dut.en_sync = 2'(EN_SYNC);
    force dut.period = 5'(PERIOD);
    force dut.odd = 1'(ODD);
    force dut.wait_count = WAIT_BITS'(WAIT_STATE);
    force dut.pre = 1'b0;
    force dut.ckr = 1'b0;
    #0.001;
    release dut.en_sync;
    release dut.period;
    release dut.odd;
    release dut.wait_count;
    release dut.pre;
    release dut.ckr;
    @(posedge cks);
    #1;
    watching = 1'b1;

    // the release 3.5 us after power-up, off a cks edge
    #(POWER_UP_NS + RELEASE_NS - $realtime);
    rst_n = 1'b1;
    t_release = $realtime;

    // the first calibration cycle: cki rises at period 5, two edges of the synchroniser later
    edges = 0;
    while (!cki && edges < RUN_CYCLES * 25) begin
      @(posedge cks);
      edges++;
      #0.5;
    end
    check(edges == START_EDGES,
          $sformatf("cki first rose %0d cks edges after the release, expected %0d (%0.2f cycles late)",
                    edges, START_EDGES, (edges - START_EDGES) / 25.0));

    // lock
    fork
      wait (lock === 1'b1);
      #(RUN_CYCLES * CYCLE_NS);
    join_any
    disable fork;
    t_lock = $realtime;
    lock_ps = $rtoi((t_lock - t_release) * 1000.0);
    check(lock === 1'b1 && trip_ns(code) >= 390.0 && trip_ns(code) < 400.0,
          $sformatf("lock %b at code %0d, whose trip is %0.1f ns after cki", lock, code, trip_ns(code)));
    check(lock === 1'b1 && (t_lock - t_release) / CYCLE_NS <= LOCK_LIMIT_CYCLES,
          $sformatf("lock %b %0.2f cycles after the release, limit %0.0f", lock,
                    (t_lock - t_release) / CYCLE_NS, LOCK_LIMIT_CYCLES));
    $display("wait %0d en_sync %b period %2d odd %0d needed %5.1f: cycle 0 after %0d edges, lock after %0.3f cycles, code %0d",
             WAIT_STATE, 2'(EN_SYNC), PERIOD, ODD, NEEDED, edges, (t_lock - t_release) / CYCLE_NS, code);
    done = 1'b1;
  end

endmodule
