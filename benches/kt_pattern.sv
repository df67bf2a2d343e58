// input pattern of the whole-macro benches, run by Icarus in d_cosim beside the controller
// (two Verilator libraries in one ngspice crash it); d_cosim takes the ports in their order here
//
// From the first frame whose ARM finds LOCK high, each frame gets the next item of its list
// (240/50, 110/100, 300/0 and 0/0 ns; in ripple mode 240/50 five times): CKA
// and CKB rise together at the first CKS rising edge inside ARM (100 ns into the frame) and fall
// after whole half periods of CKS (10 ns), so the widths are exact at the bridges. In ripple mode
// the ripple is switched on 10 ns after the first frame ends, and its phase index steps by one at
// each later frame boundary. done rises when the last frame has ended.
`timescale 1ns / 1ps

module kt_pattern (
    input  logic cks,
    input  logic arm,
    input  logic lock,
    input  logic ripple_mode,
    output logic cka,
    output logic ckb,
    output logic ripple_on,
    output logic phase1,
    output logic phase0,
    output logic done
);

  localparam logic [7:0] FRAME_END = 8'd90;
  localparam logic [7:0] RIPPLE_STEP = 8'd91;

  logic [1:0] phase;
  assign {phase1, phase0} = phase;

  // widths in half periods of CKS
  function automatic logic [7:0] width_a(input logic mode, input logic [2:0] index);
    if (mode) return 8'd24;
    case (index)
      3'd0: return 8'd24;
      3'd1: return 8'd11;
      3'd2: return 8'd30;
      default: return 8'd0;
    endcase
  endfunction

  function automatic logic [7:0] width_b(input logic mode, input logic [2:0] index);
    if (mode) return 8'd5;
    case (index)
      3'd0: return 8'd5;
      3'd1: return 8'd10;
      default: return 8'd0;
    endcase
  endfunction

  logic started, armed, active;
  logic [2:0] item;
  logic [7:0] half;

  initial begin
    cka = 1'b0;
    ckb = 1'b0;
    ripple_on = 1'b0;
    phase = 2'd0;
    done = 1'b0;
    started = 1'b0;
    armed = 1'b0;
    active = 1'b0;
    item = 3'd0;
    half = 8'd0;
  end

  always @(posedge cks or negedge cks) begin
    if (cks && arm && !armed && (started || lock) && !done) begin
      // first rising edge inside ARM: a new frame
      armed <= 1'b1;
      started <= 1'b1;
      active <= 1'b1;
      half <= 8'd0;
      cka <= width_a(ripple_mode, item) != 8'd0;
      ckb <= width_b(ripple_mode, item) != 8'd0;
    end else if (active) begin
      half <= half + 8'd1;
      if (half + 8'd1 == width_a(ripple_mode, item)) cka <= 1'b0;
      if (half + 8'd1 == width_b(ripple_mode, item)) ckb <= 1'b0;
      if (half + 8'd1 == FRAME_END && item == (ripple_mode ? 3'd4 : 3'd3)) done <= 1'b1;
      if (half + 8'd1 == RIPPLE_STEP) begin
        active <= 1'b0;
        item <= item + 3'd1;
        if (ripple_mode) begin
          ripple_on <= 1'b1;
          phase <= item[1:0];
        end
      end
    end
    if (!arm) armed <= 1'b0;
  end

endmodule
