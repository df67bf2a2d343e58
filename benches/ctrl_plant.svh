// a behavioural replica and masters for the controller's reset benches, included inside a bench
// module around kt_ctrl, which declares plant (the plant drives the inputs only while it is set)
// and needed (the replica's trip is 395 ns at that code); the masters discharge with no input in
// trim cycles and with 240 and 50 ns taken in frames, b 0.4% slower than a before the trim
localparam real PLANT_T_FS_NS = 395.0;
localparam real PLANT_CLK_Q_NS = 0.35;

logic tror = 1'b0;

function automatic real trip_ns(input int k);
  return PLANT_T_FS_NS * (0.6 + 0.8 * needed / 128.0) / (0.6 + 0.8 * k / 128.0);
endfunction

always @(posedge cki) if (plant && !$isunknown(code) && trip_ns(code) < 420.0) tror <= #(trip_ns(code)) 1'b1;
always @(posedge ckr) tror <= #0.5 1'b0;
always @(posedge cks) if (plant) s400 <= #(PLANT_CLK_Q_NS) tror;
always @(negedge cks) if (plant) s390 <= #(PLANT_CLK_Q_NS) tror;

always @(posedge read) begin
  real ta, tb;
  if (plant) begin
    ta = trip_ns(code);
    tb = ta * 1.004 / (1.0 + ($itor(trim) - 32.0) * 0.000625);
    if (ckoe) begin
      ta = ta - 240.0;
      tb = tb - 50.0;
    end
    fork
      begin
        #(ta);
        if (read) begin
          troa = 1'b1;
          ord <= #(PLANT_CLK_Q_NS) trob;
        end
      end
      begin
        #(tb);
        if (read) trob = 1'b1;
      end
    join_none
  end
end
always @(posedge pre)
  if (plant) begin
    troa <= #0.5 1'b0;
    trob <= #0.5 1'b0;
  end
