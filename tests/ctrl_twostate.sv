`timescale 1ns / 1ps

// the controller in two-state simulation (verilator, as in d_cosim): every
// register starts at zero and a reset that starts low never falls, so the
// registers must reset at clock edges while en or rst_n is low; run:
// make unit (verilator --binary --timing)
module ctrl_twostate;

  logic cks = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic [6:0] code;
  logic [5:0] trim;
  logic pre, arm, read, ckr, cki, hold, ckoe, lock;

  // the replica always reads late, so the first trial keeps bit 6
  kt_ctrl dut (
      .cks, .rst_n, .en, .s390(1'b0), .s400(1'b0), .ord(1'b0), .troa(1'b0), .trob(1'b0),
      .code, .trim, .pre, .arm, .read, .ckr, .cki, .hold, .ckoe, .lock
  );

  always #10 cks = ~cks;

  int failures = 0;

  task automatic expect_value(input int got, input int want, input string what);
    if (got != want) begin
      failures++;
      $display("FAIL %0t: %s %0d, expected %0d", $time, what, got, want);
    end
  endtask

  initial begin
    #45 en = 1'b1;
    repeat (2 + 25 * dut.WAIT_CYCLES + 13) @(posedge cks);
    #1;
    expect_value(code, 64, "code in reset");
    expect_value(trim, 32, "trim in reset");
    expect_value(dut.searching, 1, "searching in reset");
    expect_value(dut.trial, 6, "trial in reset");
    #4 rst_n = 1'b1;
    repeat (2 + 25 + 2) @(posedge cks);
    #1;
    expect_value(code, 96, "code after the first trial");
    expect_value(dut.trial, 5, "trial after the first trial");
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "two-state reset failed");
    $finish;
  end

endmodule
