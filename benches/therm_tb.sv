`timescale 1ns/1ps
// Thermometer bench: the die's line from its placement, and the model's codes in the mode

module therm_tb;
  import codmon_table::*;
  import codmon_place::*;

  parameter         CORNER = "tt";
  parameter integer CODE_N = 0;
  parameter integer CODE_P = 0;
  parameter real    VDD = 1.2;
  parameter real    TEMP = 27.0;

  real slope, r27;

  // Controller and model at the corner: vdd on the counter core, vdd_ring at the mode's supply
  logic        clk_ref = 1'b0, rst_n = 1'b0, start = 1'b0, sel = 1'b0, test_mode = 1'b0,
               therm = 1'b1;
  logic        en_n, en_p, sel_o, cnt_gate, cnt_rst, tm, code_sel, valid, done, test_out;
  logic [11:0] q, code;
  real         vdd = VDD, vdd_ring = THERM_VDD, temp = TEMP;

  codmon_ctrl ctrl (.*);

  codmon_model #(.CORNER(CORNER)) dut (.*);

  always #10 clk_ref = ~clk_ref;

  // The bench's temperatures
  localparam integer TEMPS = 5;
  real temps[0:TEMPS-1] = '{-40.0, 0.0, 27.0, 85.0, 125.0};

  initial begin
    therm_line(CODE_N, CODE_P, VDD, TEMP, slope, r27);
    $display("slope = %.6f", slope);
    $display("r27 = %.6f", r27);
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);
    for (int k = 0; k < TEMPS; k++) begin
      temp = temps[k];
      @(negedge clk_ref) start = 1'b1;
      repeat (3) @(negedge clk_ref);
      start = 1'b0;
      wait (!done);
      wait (done);
      if (!valid || code_sel !== 1'b1) begin
        $display("therm_tb: measurement at %.0f C invalid (valid %b, code_sel %b)", temp, valid,
                 code_sel);
        $fatal(1);
      end
      $display("model_code %0d %0d", $rtoi(temp), code);
    end
    $finish;
  end

  // Bound the run by clock cycles
  initial begin
    repeat (1000) @(posedge clk_ref);
    $display("therm_tb: no result after 1000 reference cycles");
    $fatal(1);
  end

endmodule
