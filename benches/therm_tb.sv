`timescale 1ns/1ps
// Thermometer bench: the die's line from its placement

module therm_tb;
  import codmon_table::*;
  import codmon_place::*;

  parameter integer CODE_N = 0;
  parameter integer CODE_P = 0;
  parameter real    VDD = 1.2;
  parameter real    TEMP = 27.0;

  real slope, r27;

  initial begin
    therm_line(CODE_N, CODE_P, VDD, TEMP, slope, r27);
    $display("slope = %.6f", slope);
    $display("r27 = %.6f", r27);
  end
endmodule
