// one frame's input pulses for the controller benches, included inside a bench module with cka
// and ckb; times from next_arm, the rise of the frame's arm, with a second pulse on b at extra_at
// for extra_ns
task automatic frame_inputs(input realtime next_arm, input real at_a, input real width_a,
                            input real at_b, input real width_b, input real extra_at,
                            input real extra_ns);
  fork
    if (width_a > 0.0) begin
      #(next_arm + at_a - $realtime) cka = 1'b1;
      #(width_a) cka = 1'b0;
    end
    if (width_b > 0.0) begin
      #(next_arm + at_b - $realtime) ckb = 1'b1;
      #(width_b) ckb = 1'b0;
      if (extra_ns > 0.0) begin
        #(next_arm + extra_at - $realtime) ckb = 1'b1;
        #(extra_ns) ckb = 1'b0;
      end
    end
  join
  if ($realtime < next_arm) #(next_arm - $realtime);
endtask
