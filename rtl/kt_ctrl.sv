module kt_ctrl (
    input  logic       cks,
    input  logic       rst_n,
    input  logic       en,
    input  logic       s390,
    input  logic       s400,
    output logic [6:0] code,
    output logic       pre,
    output logic       arm,
    output logic       read,
    output logic       ckr,
    output logic       cki,
    output logic       lock
);

  localparam int unsigned PERIODS = 25;
  localparam int unsigned WAIT_CYCLES = 9;
  localparam int unsigned WAIT_PERIODS = WAIT_CYCLES * PERIODS;
  localparam int unsigned WAIT_BITS = $clog2(WAIT_PERIODS + 1);
  localparam logic [WAIT_BITS-1:0] WAIT_END = WAIT_BITS'(WAIT_PERIODS);
  localparam logic [4:0] LAST_PERIOD = 5'(PERIODS - 1);
  localparam logic [6:0] CODE_RESET = 7'd64;
  localparam logic [1:0] SP_LATE = 2'b00;
  localparam logic [1:0] SP_WINDOW = 2'b10;
  localparam logic [1:0] SP_EARLY = 2'b11;

  logic arst_n;
  assign arst_n = rst_n & en;

  // enable synchroniser and wait
  logic [1:0] en_sync;
  logic [WAIT_BITS-1:0] wait_count, wait_count_next;
  logic wait_done_next;

  always_ff @(posedge cks or negedge en)
    if (!en) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], 1'b1};

  assign wait_count_next = (en_sync[1] && wait_count != WAIT_END)
                           ? wait_count + 1'b1 : wait_count;
  assign wait_done_next = wait_count_next == WAIT_END;

  always_ff @(posedge cks or negedge en)
    if (!en) wait_count <= '0;
    else wait_count <= wait_count_next;

  // reset synchroniser
  // run is the second synchroniser flop, held low until the wait is over.
  // period 0 of cycle 0 begins at the cks rising edge at which run rises: the
  // second rising edge after rst_n is released, or the edge that ends the wait
  // (the 302nd rising edge after en rises) when that comes later.
  logic rst_sync, run, run_next;
  assign run_next = rst_sync & wait_done_next;

  always_ff @(posedge cks or negedge arst_n)
    if (!arst_n) begin
      rst_sync <= 1'b0;
      run <= 1'b0;
    end else begin
      rst_sync <= 1'b1;
      run <= run_next;
    end

  // period and cycle counters
  logic [4:0] period, period_next;
  logic odd, odd_next;

  always_comb begin
    if (!run) begin
      period_next = 5'd0;
      odd_next = 1'b0;
    end else if (period == LAST_PERIOD) begin
      period_next = 5'd0;
      odd_next = ~odd;
    end else begin
      period_next = period + 5'd1;
      odd_next = odd;
    end
  end

  always_ff @(posedge cks or negedge arst_n)
    if (!arst_n) begin
      period <= 5'd0;
      odd <= 1'b0;
    end else if (run_next) begin
      period <= period_next;
      odd <= odd_next;
    end

  // phases, registered from the next count
  always_ff @(posedge cks or negedge arst_n)
    if (!arst_n) begin
      pre <= 1'b0;
      arm <= 1'b0;
      read <= 1'b0;
      ckr <= 1'b0;
      cki <= 1'b0;
    end else begin
      pre <= run_next & ~odd_next & (period_next <= 5'd3);
      arm <= run_next & ~odd_next & (period_next >= 5'd4) & (period_next <= 5'd20);
      read <= run_next & (odd_next ? (period_next <= 5'd21) : (period_next >= 5'd21));
      ckr <= run_next & (period_next >= 5'd1) & (period_next <= 5'd4);
      cki <= run_next & (period_next >= 5'd5);
    end

  // phase capture
  // s390 is taken at the edge ending period 24, before its falling-edge flop
  // samples again; s400 at the edge ending period 0 of the next cycle.
  logic s390_held, trial_done, decide;
  logic [1:0] phase;
  assign decide = run & trial_done & (period == 5'd0);
  assign phase = {s400, s390_held};

  always_ff @(posedge cks or negedge arst_n)
    if (!arst_n) begin
      s390_held <= 1'b0;
      trial_done <= 1'b0;
    end else if (run && period == LAST_PERIOD) begin
      s390_held <= s390;
      trial_done <= 1'b1;
    end

  // search and tracking
  // the last trial goes to code 0 rather than 1 when every earlier trial read
  // early, so that code 0 is tried too; with 1 lsb under half the window a lone
  // in-window code can only sit at the end of the range.
  logic searching;
  logic [2:0] trial;
  logic [1:0] misses;
  logic [7:0] phase_errors;
  logic [6:0] code_next;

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

  always_comb begin
    if (searching) begin
      if (phase == SP_LATE || phase == SP_EARLY) code_next = search_step(code, trial, phase == SP_EARLY);
      else code_next = code;
    end else if (phase == SP_LATE && code != 7'd127) begin
      code_next = code + 7'd1;
    end else if (phase == SP_EARLY && code != 7'd0) begin
      code_next = code - 7'd1;
    end else begin
      code_next = code;
    end
  end

  always_ff @(posedge cks or negedge arst_n)
    if (!arst_n) begin
      code <= CODE_RESET;
      searching <= 1'b1;
      trial <= 3'd6;
      lock <= 1'b0;
      misses <= 2'd0;
      phase_errors <= 8'd0;
    end else if (decide) begin
      code <= code_next;

      if (searching) begin
        if (phase == SP_WINDOW || ((phase == SP_LATE || phase == SP_EARLY) && trial == 3'd0))
          searching <= 1'b0;
        else if (phase == SP_LATE || phase == SP_EARLY)
          trial <= trial - 3'd1;
      end

      if (phase == SP_WINDOW) begin
        lock <= 1'b1;
        misses <= 2'd0;
      end else if (lock) begin
        if (misses == 2'd3) begin
          lock <= 1'b0;
          misses <= 2'd0;
        end else begin
          misses <= misses + 2'd1;
        end
      end

      if (phase == 2'b01 && phase_errors != 8'hff)
        phase_errors <= phase_errors + 8'd1;
    end

endmodule
