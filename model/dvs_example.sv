`timescale 1ns/1ps
// Codmon in a DVS loop

module dvs_example;
  import codmon_table::*;
  import codmon_place::*;

  localparam real V_MIN = 1.08;
  localparam real V_MAX = 1.32;
  localparam real V_STEP = 0.02;

  logic        clk_ref = 0, rst_n = 0, start = 0, sel = 0;
  logic        en_n, en_p, sel_o, cnt_gate, cnt_rst, tm, code_sel, valid, done, test_out;
  logic [11:0] q, code;
  real         soc_vdd = 1.32, die_temp = 85.0;
  integer      n_code, p_code;
  real         speed_n, speed_p, band, skew, need_n, need_p;
  string       label;

  always #10 clk_ref = ~clk_ref;

  codmon_ctrl ctrl (.clk_ref, .rst_n, .start, .sel, .test_mode(1'b0), .therm(1'b0), .q, .en_n,
                    .en_p, .sel_o, .cnt_gate, .cnt_rst, .tm, .code, .code_sel, .valid, .done);
  codmon_model #(.CORNER("sf"), .SEED(7)) monitor (.vdd(soc_vdd), .vdd_ring(soc_vdd),
                                                   .temp(die_temp), .en_n, .en_p, .sel_o,
                                                   .cnt_gate, .cnt_rst, .tm, .q, .test_out);

  // Read one ring's code; -1 when it is not valid or out of range
  task automatic read_code(input logic ring, output integer value);
    @(negedge clk_ref) sel = ring;
    repeat (2) @(negedge clk_ref);
    start = 1;
    repeat (3) @(negedge clk_ref);
    start = 0;
    wait (!done);
    wait (done);
    value = (valid && code >= 200 && code <= 3500) ? int'(code) : -1;
  endtask

  // Step the supply toward the lowest at which the slow end of the die's band is as fast as
  // the ss corner at 1.08 V, the point where the SoC's logic closes timing
  initial begin
    repeat (3) @(negedge clk_ref);
    rst_n = 1;
    repeat (12) begin
      read_code(1'b0, n_code);
      read_code(1'b1, p_code);
      if (n_code < 0 || p_code < 0) begin
        soc_vdd = V_MAX;
        $display("vdd %.2f V: code not valid, supply to %.2f V", soc_vdd, V_MAX);
        continue;
      end
      place(n_code, p_code, soc_vdd, die_temp, speed_n, speed_p, band, skew, label);
      need_n = 100.0 * (corner_hz(SS, N, V_MIN, die_temp) / corner_hz(TT, N, soc_vdd, die_temp) - 1.0);
      need_p = 100.0 * (corner_hz(SS, P, V_MIN, die_temp) / corner_hz(TT, P, soc_vdd, die_temp) - 1.0);
      $display("vdd %.2f V: N %0d, P %0d, speed N %+.1f %%, P %+.1f %%, band %.1f %%, %s",
               soc_vdd, n_code, p_code, speed_n, speed_p, band, label);
      if (speed_n - band > need_n + 2.0 && speed_p - band > need_p + 2.0) soc_vdd -= V_STEP;
      else if (speed_n - band < need_n || speed_p - band < need_p) soc_vdd += V_STEP;
      if (soc_vdd < V_MIN) soc_vdd = V_MIN;
      if (soc_vdd > V_MAX) soc_vdd = V_MAX;
    end
    $finish;
  end
endmodule
