// WAIT_CYCLES: the enable wait in cycles of 500 ns, the one place it is set (make reads it for
// the decks and the bench); 3.5 us is 1.5 times the bias start-up at its slowest crossing, sf at
// 1.62 V (doc/crossings.md)
module kt_ctrl #(
    parameter int unsigned WAIT_CYCLES = 7
) (
    input  logic       cks,
    input  logic       rst_n,
    input  logic       en,
    input  logic       s390,
    input  logic       s400,
    input  logic       ord,
    input  logic       troa,
    input  logic       trob,
    output logic [6:0] code,
    output logic [5:0] trim,
    output logic       pre,
    output logic       arm,
    output logic       read,
    output logic       ckr,
    output logic       cki,
    output logic       hold,
    output logic       ckoe,
    output logic       lock
);

  localparam int unsigned PERIODS = 25;
  localparam int unsigned WAIT_BITS = $clog2(WAIT_CYCLES + 2);
  localparam logic [WAIT_BITS-1:0] WAIT_END = WAIT_BITS'(WAIT_CYCLES);
  localparam logic [4:0] LAST_PERIOD = 5'(PERIODS - 1);
  localparam logic [6:0] CODE_RESET = 7'd64;
  localparam logic [6:0] CODE_MAX = 7'd127;
  localparam logic [5:0] TRIM_RESET = 6'd32;
  localparam logic [3:0] RUN_LIMIT = 4'd12;
  localparam logic [1:0] SP_LATE = 2'b00;
  localparam logic [1:0] SP_WINDOW = 2'b10;
  localparam logic [1:0] SP_EARLY = 2'b11;

  logic arst_n;
  assign arst_n = rst_n & en;

  // enable synchroniser
  logic [1:0] en_sync;
  logic awake, awake_next;
  assign awake = en_sync[1];
  assign awake_next = en_sync[0];

  always_ff @(posedge cks or negedge en)
    if (!en) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};

  // reset synchroniser
  // run rises at the second edge after rst_n is released, or at the end of the
  // wait if that comes later, and period 0 of cycle 0 begins at that edge
  logic rst_sync, run, run_next, run_start;
  logic wait_done_next;
  assign run_next = rst_sync & awake_next & wait_done_next;
  assign run_start = run_next & ~run;

  always_ff @(posedge cks or negedge arst_n)
    if (!arst_n) begin
      rst_sync <= 1'b0;
      run <= 1'b0;
    end else begin
      rst_sync <= 1'b1;
      run <= run_next;
    end

  // period counter and enable wait
  // free-running while en is high, so that the sample phases run through the
  // enable wait and with rst_n low, and restarted when the run starts. only
  // en clears them, so with en tied high they start from their power-up
  // state: a period past 24 wraps at once and a wait count past its end ends
  // the wait, which then never outlasts the wait after an en rise.
  logic [4:0] period, period_next;
  logic odd, odd_next;
  logic [WAIT_BITS-1:0] wait_count, wait_count_next;

  always_comb begin
    if (!awake || run_start) begin
      period_next = 5'd0;
      odd_next = 1'b0;
    end else if (period >= LAST_PERIOD) begin
      period_next = 5'd0;
      odd_next = ~odd;
    end else begin
      period_next = period + 5'd1;
      odd_next = odd;
    end
  end

  assign wait_count_next = (awake && period == LAST_PERIOD && wait_count < WAIT_END)
                           ? wait_count + 1'b1 : wait_count;
  assign wait_done_next = wait_count_next >= WAIT_END;

  always_ff @(posedge cks or negedge en)
    if (!en) begin
      period <= 5'd0;
      odd <= 1'b0;
      wait_count <= '0;
    end else begin
      period <= period_next;
      odd <= odd_next;
      wait_count <= wait_count_next;
    end

  // decision and capture edges
  logic s390_held, troa_held, trob_held, trial_done, decide;
  logic [1:0] phase;
  assign decide = run & trial_done & (period == 5'd0);
  assign phase = {s400, s390_held};

  // clock gates
  // the search, tracking and trim registers change only at a decision edge
  // and the captures only at the edge ending period 24, so their clocks run
  // only at those edges: about half of the flops' clock power otherwise.
  // they also run during reset, since verilator applies an asynchronous
  // reset only at an event of its process
  logic cks_decide, cks_capture;

  kt_clock_gate decide_gate (
      .clk   (cks),
      .enable(decide || !arst_n),
      .gated (cks_decide)
  );

  kt_clock_gate capture_gate (
      .clk   (cks),
      .enable((run && period == LAST_PERIOD) || !arst_n),
      .gated (cks_capture)
  );

  // captures at the edge ending period 24
  // s390 is taken before its falling-edge flop samples again, and troa and
  // trob once each so that a trip at the edge cannot split the trim decision
  always_ff @(posedge cks_capture or negedge arst_n)
    if (!arst_n) begin
      s390_held <= 1'b0;
      troa_held <= 1'b0;
      trob_held <= 1'b0;
      trial_done <= 1'b0;
    end else if (run && period == LAST_PERIOD) begin
      s390_held <= s390;
      troa_held <= troa;
      trob_held <= trob;
      trial_done <= 1'b1;
    end

  // code search and tracking
  // the last trial goes to code 0 rather than 1 when every earlier trial read
  // early, so that code 0 is tried too; with 1 lsb under half the window a lone
  // in-window code can only sit at the end of the range.
  logic searching, searched;
  logic [2:0] trial;
  logic [6:0] code_next;
  logic out_late, out_early, saturated;
  logic run_early;
  logic [3:0] run_length, run_length_next;
  logic [7:0] phase_errors;

  function automatic logic [6:0] search_step(input logic [6:0] value, input logic [2:0] bit_index,
                                              input logic early);
    logic [6:0] result;
    result = value;
    if (bit_index == 3'd0) begin
      result[0] = ~early;
    end else begin
      if (early) result[bit_index] = 1'b0;
      result[bit_index-1] = 1'b1;
      if (bit_index == 3'd1 && result[6:1] == 6'd0) result[0] = 1'b0;
    end
    return result;
  endfunction

  assign out_late = phase == SP_LATE;
  assign out_early = phase == SP_EARLY;
  assign saturated = (out_late && code == CODE_MAX) || (out_early && code == 7'd0);

  always_comb begin
    if (searching) begin
      if (out_late || out_early) code_next = search_step(code, trial, out_early);
      else code_next = code;
    end else if (out_late && code != CODE_MAX) begin
      code_next = code + 7'd1;
    end else if (out_early && code != 7'd0) begin
      code_next = code - 7'd1;
    end else begin
      code_next = code;
    end
  end

  always_comb begin
    if (searching || !(out_late || out_early)) run_length_next = 4'd0;
    else if (run_length != 4'd0 && run_early == out_early) run_length_next = run_length + 4'd1;
    else run_length_next = 4'd1;
  end

  // twelve same-side results or a saturated step restart the search from 64.
  // ripple moves the trip by a few lsb, which tracking follows well inside
  // twelve cycles, so only a wrong search result restarts it.
  always_ff @(posedge cks_decide or negedge arst_n)
    if (!arst_n) begin
      code <= CODE_RESET;
      searching <= 1'b1;
      searched <= 1'b0;
      trial <= 3'd6;
      lock <= 1'b0;
      run_early <= 1'b0;
      run_length <= 4'd0;
      phase_errors <= 8'd0;
    end else if (decide) begin
      run_early <= out_early;

      if (!searching && (saturated || run_length_next == RUN_LIMIT)) begin
        code <= CODE_RESET;
        searching <= 1'b1;
        trial <= 3'd6;
        lock <= 1'b0;
        run_length <= 4'd0;
      end else begin
        code <= code_next;
        run_length <= run_length_next;
        if (phase == SP_WINDOW) lock <= 1'b1;
        if (searching) begin
          if (phase == SP_WINDOW || ((out_late || out_early) && trial == 3'd0)) begin
            searching <= 1'b0;
            searched <= 1'b1;
          end else if (out_late || out_early) begin
            trial <= trial - 3'd1;
          end
        end
      end

      if (phase == 2'b01 && phase_errors != 8'hff)
        phase_errors <= phase_errors + 8'd1;
    end

  // offset trim search
  // a higher trim speeds register b, so b tripping first clears the trial bit.
  // a comparison counts only when both masters tripped inside the window.
  // ord is read at the decision edge rather than with troa, because a troa
  // trip just before the window closes reaches ord only after the order flop's
  // clock-to-output time. ord then holds until troa rises in the next cycle.
  logic trimming;
  logic [2:0] trim_bit;
  logic [5:0] trim_trial;

  always_comb begin
    trim_trial = trim;
    if (ord) trim_trial[trim_bit] = 1'b0;
    if (trim_bit != 3'd0) trim_trial[trim_bit-1] = 1'b1;
  end

  always_ff @(posedge cks_decide or negedge arst_n)
    if (!arst_n) begin
      trim <= TRIM_RESET;
      trim_bit <= 3'd5;
      trimming <= 1'b1;
    end else if (decide && trimming && troa_held && trob_held) begin
      trim <= trim_trial;
      if (trim_bit == 3'd0) trimming <= 1'b0;
      else trim_bit <= trim_bit - 3'd1;
    end

  // frames
  // they begin at period 4 of an even cycle once both searches have ended,
  // since the first four periods of a trim cycle and of a frame are the same.
  // the trim's last step lands at a decision edge, and the ladder's nanoampere
  // nodes take about a microsecond to settle, so frames wait until the trim
  // has been still for a whole cycle.
  logic framing, framing_next, trim_settled;
  assign framing_next = framing
                        | (run && !odd && period == 5'd3 && trim_settled && searched);

  always_ff @(posedge cks or negedge arst_n)
    if (!arst_n) trim_settled <= 1'b0;
    else if (run && period == 5'd3) trim_settled <= !trimming;

  always_ff @(posedge cks or negedge arst_n)
    if (!arst_n) framing <= 1'b0;
    else framing <= framing_next;

  // phases, registered from the next count
  logic in_arm, in_frame_read, in_trim_read;
  assign in_arm = run_next & framing_next & ~odd_next & (period_next >= 5'd4) & (period_next <= 5'd20);
  assign in_frame_read = run_next & framing_next & (odd_next ? (period_next <= 5'd21)
                                                             : (period_next >= 5'd21));
  assign in_trim_read = run_next & ~framing_next & trimming & (period_next >= 5'd4);

  always_ff @(posedge cks or negedge en)
    if (!en) begin
      pre <= 1'b0;
      ckr <= 1'b0;
    end else begin
      pre <= awake_next & ~(run_next & framing_next & odd_next) & (period_next <= 5'd3);
      ckr <= awake_next & (period_next >= 5'd1) & (period_next <= 5'd4);
    end

  always_ff @(posedge cks or negedge arst_n)
    if (!arst_n) begin
      arm <= 1'b0;
      read <= 1'b0;
      cki <= 1'b0;
      hold <= 1'b0;
      ckoe <= 1'b0;
    end else begin
      arm <= in_arm;
      read <= in_frame_read | in_trim_read;
      cki <= run_next & (period_next >= 5'd5);
      hold <= in_arm | in_frame_read | in_trim_read;
      ckoe <= in_frame_read;
    end

endmodule

// clock gate: the kit's integrated gate in synthesis, a latch open while the
// clock is low and an and gate in simulation
module kt_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated)
  );
`else
  logic enable_latched;

  always_latch if (!clk) enable_latched = enable;

  assign gated = clk & enable_latched;
`endif

endmodule
