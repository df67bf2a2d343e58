`timescale 1ns / 1ps

// activity for the controller's power: the routed netlist (or the rtl)
// locked and converting 240/50 ns frames, dumped over FRAMES frames
module activity_tb #(
    parameter int FRAMES = 20
);

  localparam real T_FS_NS = 395.0;
  localparam real CLK_Q_NS = 0.35;
  localparam real TRIM_STEP = 0.000625;
  localparam real OFFSET_AB = 0.004;

  logic cks = 1'b0;
  logic rst_n = 1'b0;
  logic en = 1'b0;
  logic s390 = 1'b0;
  logic s400 = 1'b0;
  logic ord = 1'b0;
  logic troa = 1'b0;
  logic trob = 1'b0;
  logic tror = 1'b0;
  logic [6:0] code;
  logic [5:0] trim;
  logic pre, arm, read, ckr, cki, hold, ckoe, lock;

  kt_ctrl dut (
      .cks, .rst_n, .en, .s390, .s400, .ord, .troa, .trob,
      .code, .trim, .pre, .arm, .read, .ckr, .cki, .hold, .ckoe, .lock
  );

  always #10 cks = ~cks;

  // replica: full scale scales as 1 / (0.6 + 0.8 code / 128), 395 ns at 70.3
  function automatic real trip_ns(input int k);
    return T_FS_NS * (0.6 + 0.8 * 70.3 / 128.0) / (0.6 + 0.8 * k / 128.0);
  endfunction

  always @(posedge cki) begin
    real t;
    t = trip_ns(code);
    if (t < 420.0) tror <= #(t) 1'b1;
  end
  always @(posedge ckr) tror <= #0.5 1'b0;
  always @(posedge cks) s400 <= #(CLK_Q_NS) tror;
  always @(negedge cks) s390 <= #(CLK_Q_NS) tror;

  // masters: with no input in trim cycles, 240 and 50 ns in frames; b's
  // full scale carries the a/b offset and the trim
  always @(posedge read) begin
    real ta, tb;
    ta = trip_ns(code);
    tb = ta * (1.0 + OFFSET_AB) / (1.0 + ($itor(trim) - 32.0) * TRIM_STEP);
    if (ckoe) begin
      ta = ta - 240.0;
      tb = tb - 50.0;
    end
    fork
      begin
        #(ta);
        if (read) begin
          troa = 1'b1;
          ord <= #(CLK_Q_NS) trob;
        end
      end
      begin
        #(tb);
        if (read) trob = 1'b1;
      end
    join_none
  end
  always @(posedge pre) begin
    troa <= #0.5 1'b0;
    trob <= #0.5 1'b0;
  end

  initial begin
    #35 en = 1'b1;
    #100 rst_n = 1'b1;
    fork
      begin
        @(posedge arm);
        #5;
        $dumpfile("activity.vcd");
        $dumpvars(2, dut);
        repeat (2 * FRAMES * 25) @(posedge cks);
        #5;
        $dumpflush;
        if (!lock) $fatal(1, "activity: lock low in the frames");
        $display("activity: %0d frames from %0t, code %0d, trim %0d", FRAMES, $time, code, trim);
        $finish;
      end
      begin
        #100000;
        $fatal(1, "activity: no frame in 100 us");
      end
    join_any
  end

endmodule
