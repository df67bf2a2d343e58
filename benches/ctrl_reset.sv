`timescale 1ns / 1ps

// reset in four-state simulation: en a defined 0 with every other input x,
// then en high with rst_n low and x data through the enable wait, then
// defined inputs and the release; from the first cks edge with en low on,
// an x or z on any output, or a wrong reset value, is a failure
module ctrl_reset #(
    parameter int WAIT_CYCLES = 0
);

  localparam int WAIT_EDGES = 2 + 25 * WAIT_CYCLES;

  logic cks = 1'b0;
  logic rst_n = 1'bx;
  logic en = 1'b0;
  logic s390 = 1'bx;
  logic s400 = 1'bx;
  logic ord = 1'bx;
  logic troa = 1'bx;
  logic trob = 1'bx;
  logic [6:0] code;
  logic [5:0] trim;
  logic pre, arm, read, ckr, cki, hold, ckoe, lock;

  kt_ctrl dut (
      .cks, .rst_n, .en, .s390, .s400, .ord, .troa, .trob,
      .code, .trim, .pre, .arm, .read, .ckr, .cki, .hold, .ckoe, .lock
  );

  always #10 cks = ~cks;

  int failures = 0;
  int checks = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 50) $display("FAIL %0t: %s", $time, what);
  endtask

  // every output, at every change and 1 ns after every cks edge
  logic [20:0] outputs;
  assign outputs = {code, trim, pre, arm, read, ckr, cki, hold, ckoe, lock};
  bit watching = 1'b0;

  always @(outputs)
    if (watching && $isunknown(outputs)) fail($sformatf("outputs %b", outputs));

  always @(posedge cks) begin
    #1;
    if (watching) begin
      checks++;
      if ($isunknown(outputs)) fail($sformatf("outputs %b after an edge", outputs));
    end
  end

  // defined inputs: a replica tripping in the window at code 72 and masters
  // with no input (trim cycles) or 240/50 ns (frames), as in a locked macro
  bit plant = 1'b0;
  real needed = 70.3;

  `include "benches/ctrl_plant.svh"

  task automatic expect_reset(input string when);
    checks++;
    if (!(code === 7'd64 && trim === 6'd32 && arm === 1'b0 && read === 1'b0 && cki === 1'b0
          && hold === 1'b0 && ckoe === 1'b0 && lock === 1'b0))
      fail($sformatf("%s: code %0d trim %0d arm %b read %b cki %b hold %b ckoe %b lock %b",
                     when, code, trim, arm, read, cki, hold, ckoe, lock));
  endtask

  int pre_rises = 0;
  int arms = 0;
  always @(posedge pre) pre_rises++;
  always @(posedge arm) arms++;

  initial begin
    if (WAIT_CYCLES != dut.WAIT_CYCLES)
      $fatal(1, "WAIT_CYCLES %0d, the controller's %0d", WAIT_CYCLES, dut.WAIT_CYCLES);
    // en a defined 0 across two rising edges, every other input x
    @(posedge cks);
    #1;
    watching = 1'b1;
    if ($isunknown(outputs)) fail($sformatf("outputs %b at the first edge with en low", outputs));
    expect_reset("en low");
    checks++;
    if (!(pre === 1'b0 && ckr === 1'b0)) fail($sformatf("en low: pre %b ckr %b", pre, ckr));
    @(posedge cks);
    #3;

    // en high, rst_n low, data x through the wait and ten cycles more:
    // the sample phases run, nothing else moves
    rst_n = 1'b0;
    en = 1'b1;
    pre_rises = 0;
    repeat (WAIT_EDGES + 250) @(posedge cks);
    #1;
    expect_reset("rst_n low after the wait");
    checks++;
    if (pre_rises < 14) fail($sformatf("%0d pre pulses with rst_n low", pre_rises));

    // defined inputs, then the release
    s390 = 1'b0;
    s400 = 1'b0;
    ord = 1'b0;
    troa = 1'b0;
    trob = 1'b0;
    plant = 1'b1;
    repeat (30) @(posedge cks);
    #4;
    rst_n = 1'b1;

    // the run: lock and frames must come, so that the outputs were watched
    // through every phase
    repeat (30 * 25) @(posedge cks);
    #1;
    checks++;
    if (lock !== 1'b1) fail($sformatf("lock %b 30 cycles after the release", lock));
    checks++;
    if (code !== 7'd72) fail($sformatf("code %0d after the release, expected 72", code));

    // en low again resets at once, with the data inputs x once more
    s390 = 1'bx;
    s400 = 1'bx;
    ord = 1'bx;
    troa = 1'bx;
    trob = 1'bx;
    plant = 1'b0;
    #3;
    en = 1'b0;
    #1;
    expect_reset("en low after the run");
    repeat (10) @(posedge cks);
    #1;
    checks++;
    if (!(pre === 1'b0 && ckr === 1'b0)) fail($sformatf("en low after the run: pre %b ckr %b", pre, ckr));

    checks++;
    if (arms == 0) fail("no frame in the run");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
