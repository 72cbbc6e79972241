// Logic runner case: the count, then a fatal stop
module logic_fatal;
  initial begin
    $display("failures = 0");
    $fatal(1, "stopped after the count");
  end
endmodule
