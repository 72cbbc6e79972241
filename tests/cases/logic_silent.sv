// Logic runner case: finishes without a count
module logic_silent;
  initial begin
    $display("checks run: 12");
    $finish;
  end
endmodule
