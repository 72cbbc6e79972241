`timescale 1ns/1ps
// Codmon in a DVS loop: the controller around the real-number model
module dvs_example;
  logic        clk_ref = 0, rst_n = 0, start = 0, sel = 0;
  logic        en_n, en_p, sel_o, cnt_gate, cnt_rst, tm, code_sel, valid, done, test_out;
  logic [11:0] q, code;
  real         soc_vdd = 1.2, die_temp = 85.0;
  int          n_code, p_code;
  localparam int N_FLOOR = 455;

  always #10 clk_ref = ~clk_ref;

  codmon_ctrl ctrl (.clk_ref, .rst_n, .start, .sel, .test_mode(1'b0), .q, .en_n, .en_p,
                    .sel_o, .cnt_gate, .cnt_rst, .tm, .code, .code_sel, .valid, .done);
  codmon_model #(.SEED(7)) monitor (.vdd(soc_vdd), .temp(die_temp), .en_n, .en_p, .sel_o,
                                    .cnt_gate, .cnt_rst, .tm, .q, .test_out);

  // Read one ring's code; -1 when it is not valid or out of range
  task automatic read_code(input logic ring, output int value);
    @(negedge clk_ref) sel = ring;
    repeat (2) @(negedge clk_ref);
    start = 1;
    repeat (3) @(negedge clk_ref);
    start = 0;
    wait (!done);
    wait (done);
    value = (valid && code >= 200 && code <= 3500) ? int'(code) : -1;
  endtask

  // Lower the supply while the N code stays above the floor
  initial begin
    repeat (3) @(negedge clk_ref);
    rst_n = 1;
    repeat (8) begin
      read_code(1'b0, n_code);
      read_code(1'b1, p_code);
      $display("vdd %.2f V: N %0d, P %0d", soc_vdd, n_code, p_code);
      if (n_code > N_FLOOR + 8) soc_vdd -= 0.02;
      else if (n_code >= 0 && n_code < N_FLOOR) soc_vdd += 0.02;
    end
    $finish;
  end
endmodule
