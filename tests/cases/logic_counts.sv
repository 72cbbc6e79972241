// Logic runner case: two failed checks, then the count
module logic_counts;
  initial begin
    $display("FAIL normal_n: code 470, expected 432.00 within 1");
    $display("FAIL dr8_wrap: valid 1, expected 0");
    $display("failures = 2");
    $finish;
  end
endmodule
