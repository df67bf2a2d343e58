module broken;
  initial begin
    $display("checks = 1")
  end
endmodule
