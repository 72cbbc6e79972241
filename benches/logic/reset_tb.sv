`timescale 1ns/1ps
// Controller reset test

module reset_tb;

  localparam realtime PERIOD = 20.0;

  // Pins, all unknown at power-up
  logic        clk_ref, rst_n, start, sel, test_mode, therm;
  logic [11:0] q;
  logic        en_n, en_p, sel_o, cnt_gate, cnt_rst, tm, code_sel, valid, done;
  logic [11:0] code;

  codmon_ctrl ctrl (.*);

  // clk_ref: 20 ns while clk_run is 1; it stops at whatever level it has
  logic clk_run = 1'b0;
  always #(PERIOD / 2) if (clk_run) clk_ref = (clk_ref === 1'b1) ? 1'b0 : 1'b1;

  // q counts at about 1.4 GHz while q_count is 1, the way the counter does in the window
  logic q_count = 1'b0;
  always #0.7 if (q_count) q = q - 12'd1;

  int unknowns = 0;

  // Count the output bits that are X or Z
  task automatic look(input string scenario, input string point);
    logic [20:0] s;
    int          n;
    s = {code, done, valid, code_sel, tm, cnt_rst, cnt_gate, sel_o, en_p, en_n};
    n = 0;
    for (int b = 0; b < 21; b++)
      if (s[b] === 1'bx || s[b] === 1'bz) n++;
    unknowns += n;
    $display("reset %s, %s: %0d unknown of 21 output bits", scenario, point, n);
  endtask

  task automatic edges(input int n);
    repeat (n) @(posedge clk_ref);
  endtask

  // Release rst_n between edges with defined inputs, then look after the synchronous release
  task automatic release_and_look(input string scenario);
    edges(1);
    #7 rst_n = 1'b1;
    edges(4);
    #1 look(scenario, "4 edges after release");
    edges(16);
    #1 look(scenario, "20 edges after release");
  endtask

  // Run a measurement until the window is open
  task automatic into_window();
    #3 start = 1'b1;
    edges(3);
    start = 1'b0;
    edges(8);
    q_count = 1'b1;
    edges(10);
  endtask

  initial begin
    // Power-up: every pin unknown, then rst_n low before clk_ref runs
    #3 rst_n = 1'b0;
    #1 look("power_up", "rst_n low, clk_ref unknown");
    clk_run = 1'b1;
    edges(3);
    #1 look("power_up", "3 edges in reset, inputs unknown");
    {start, sel, test_mode, therm} = 4'b0000;
    release_and_look("power_up");

    // In the window, inputs go unknown; rst_n falls with clk_ref stopped high
    sel = 1'b1;
    into_window();
    {start, sel, test_mode, therm} = 4'bxxxx;
    q_count = 1'b0;
    q = 12'bx;
    edges(3);
    #0.5 $display("reset window_inputs_unknown: en_n %b, en_p %b, cnt_gate %b before reset", en_n,
                  en_p, cnt_gate);
    #0.5 clk_run = 1'b0;
    #5 rst_n = 1'b0;
    #1 look("window_inputs_unknown", "rst_n low, clk_ref stopped high");
    #50 clk_run = 1'b1;
    edges(3);
    #1 look("window_inputs_unknown", "3 edges in reset, inputs unknown");
    {start, sel, test_mode, therm} = 4'b1101;
    q = 12'd4095;
    release_and_look("window_inputs_unknown");

    // In test mode, test_mode, sel and therm go unknown; rst_n falls with clk_ref stopped low
    {start, sel, test_mode, therm} = 4'b0010;
    edges(14);
    {sel, test_mode, therm} = 3'bxxx;
    edges(1);
    #11 clk_run = 1'b0;
    #3 rst_n = 1'b0;
    #1 look("test_mode_unknown", "rst_n low, clk_ref stopped low");
    #30 clk_run = 1'b1;
    edges(3);
    #1 look("test_mode_unknown", "3 edges in reset, inputs unknown");
    {start, sel, test_mode, therm} = 4'b0110;
    release_and_look("test_mode_unknown");

    // After a measurement with done high, rst_n passes through X 0.5 ns after an edge
    {start, sel, test_mode, therm} = 4'b0000;
    edges(4);
    q = 12'd1234;
    into_window();
    q_count = 1'b0;
    edges(30);
    $display("reset done_rst_n_unknown: done %b, code %0d before reset", done, code);
    {start, sel, test_mode, therm} = 4'bxxxx;
    edges(1);
    #0.5 rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #1 look("done_rst_n_unknown", "rst_n low, clk_ref running");
    edges(3);
    #1 look("done_rst_n_unknown", "3 edges in reset, inputs unknown");
    {start, sel, test_mode, therm} = 4'b0000;
    release_and_look("done_rst_n_unknown");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  // Bound the run by reference cycles
  initial begin
    #(1000 * PERIOD);
    $display("reset_tb: not finished after 1000 reference cycles");
    $fatal(1);
  end

endmodule
