module silent;
  initial begin
    $display("checks = 0");
    $display("failures = 0");
  end
endmodule
