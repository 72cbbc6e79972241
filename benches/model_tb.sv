`timescale 1ns/1ps
// Model bench: the controller around the real-number model

module model_tb;

  parameter         CORNER = "tt";
  parameter         RPPD = "typ";
  parameter integer SEED = 0;
  parameter real    VDD = 1.2;
  parameter real    TEMP = 27.0;

  logic        clk_ref = 1'b0, rst_n = 1'b0, start = 1'b0, sel = 1'b0, test_mode = 1'b0,
               therm = 1'b0;
  logic        en_n, en_p, sel_o, cnt_gate, cnt_rst, tm, code_sel, valid, done, test_out;
  logic [11:0] q, code;
  real         vdd = VDD, temp = TEMP;

  codmon_ctrl ctrl (.*);

  codmon_model #(.CORNER(CORNER), .RPPD(RPPD), .SEED(SEED)) dut (.*, .vdd_ring(vdd));

  always #10 clk_ref = ~clk_ref;

  // Run one measurement of ring r and print its code
  task automatic measure(input logic r, input string name);
    @(negedge clk_ref) sel = r;
    repeat (2) @(negedge clk_ref);
    start = 1'b1;
    repeat (3) @(negedge clk_ref);
    start = 1'b0;
    wait (!done);
    wait (done);
    if (!valid || code_sel !== r) begin
      $display("model_tb: %s measurement invalid (valid %b, code_sel %b)", name, valid, code_sel);
      $fatal(1);
    end
    $display("code_%s = %0d", name, code);
  endtask

  initial begin
    #1 $display("f_n = %.9e", dut.ring_hz(0));
    $display("f_p = %.9e", dut.ring_hz(1));
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
    measure(1'b0, "n");
    measure(1'b1, "p");
    $finish;
  end

  // Bound the run by clock cycles
  initial begin
    repeat (400) @(posedge clk_ref);
    $display("model_tb: no result after 400 reference cycles");
    $fatal(1);
  end

endmodule
