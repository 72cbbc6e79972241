`timescale 1ns/1fs
// Clock watchdog sweep

module watchdog_sweep;

  parameter real F = 7.3256e8;           // ring frequency (Hz)
  parameter bit  GAPS = 1'b1;            // also search the shortest flagged gap
  parameter bit  THERM = 1'b0;           // thermometer mode: the P ring over 64 cycles
  localparam realtime PERIOD = 20.0;
  localparam int      WINDOW = THERM ? 64 : 32;
  localparam int      PHASES = 30;       // ring phases for the run without a stop
  localparam realtime GAP_STEP = 0.25;
  localparam realtime GAP_LAST = 600.0;

  // Pins
  logic        clk_ref = 1'b0, rst_n = 1'b0, start = 1'b0, sel = 1'b0, test_mode = 1'b0;
  logic        therm = THERM;
  logic        en_n, en_p, sel_o, cnt_gate, cnt_rst, tm, code_sel, valid, done;
  logic [11:0] q, code;

  codmon_ctrl ctrl (.*);

  // Ring: its first edge comes phase ns after en rises
  realtime phase = 4.0;
  logic    ring = 1'b0, en;

  assign en = en_n | en_p;

  always begin
    wait (en);
    #(phase);
    while (en) begin
      #(0.5e9 / F);
      ring = en & ~ring;
    end
    ring = 1'b0;
  end

  // Clock gate and ripple counter preset to 4095
  logic        gate_l;
  logic        gclk;
  logic [11:0] stage_clk;

  always_latch
    if (!ring) gate_l = cnt_gate;

  assign gclk = ring & gate_l;
  assign stage_clk = {q[10:0], gclk};

  for (genvar k = 0; k < 12; k++) begin : g_stage
    always @(negedge stage_clk[k] or posedge cnt_rst)
      if (cnt_rst) q[k] <= 1'b1;
      else         q[k] <= #0.04 ~q[k];
  end

  // One clk_ref period whose next rising edge comes gap ns after this one
  task automatic cycle(input realtime gap);
    clk_ref = 1'b1;
    #(PERIOD / 2);
    clk_ref = 1'b0;
    #(gap - PERIOD / 2);
  endtask

  // One measurement; the rising edge after cycle k of the window comes gap ns late
  task automatic measure(input int k, input realtime gap, output logic flag);
    #3 start = 1'b1;
    for (int e = -2; e < WINDOW + 16; e++) begin
      cycle((e == 5 + k) ? gap : PERIOD);
      if (e == -1) start = 1'b0;
    end
    flag = valid;
  endtask

  initial begin
    logic    v;
    int      valid_runs;
    realtime gap, shortest, longest;
    string   mode;
    mode = "";
    if (THERM) mode = " therm";
    repeat (3) cycle(PERIOD);
    rst_n = 1'b1;
    repeat (4) cycle(PERIOD);

    // Run without a stop at ring phases across one ring period
    valid_runs = 0;
    for (int n = 0; n < PHASES; n++) begin
      phase = 4.0 + n * 1.0e9 / F / PHASES;
      measure(0, PERIOD, v);
      valid_runs += (v === 1'b1);
    end
    phase = 4.0;
    $display("watchdog%s F %.4f GHz code %0d: valid in %0d of %0d runs without a stop",
             mode, F * 1.0e-9, code, valid_runs, PHASES);

    // Shortest gap that clears valid, for each cycle of the window
    if (GAPS) begin
      shortest = GAP_LAST;
      longest = 0.0;
      for (int k = 1; k <= WINDOW; k++) begin
        for (gap = PERIOD; gap <= GAP_LAST; gap += GAP_STEP) begin
          measure(k, gap, v);
          if (v === 1'b0) break;
        end
        $display("watchdog%s F %.4f GHz window cycle %0d: shortest flagged gap %.2f ns, %.1f ring periods",
                 mode, F * 1.0e-9, k, gap, gap * F * 1.0e-9);
        if (gap < shortest) shortest = gap;
        if (gap > longest) longest = gap;
      end
      $display("watchdog%s F %.4f GHz: shortest flagged gap %.1f to %.1f ring periods (%.2f to %.2f ns)",
               mode, F * 1.0e-9, shortest * F * 1.0e-9, longest * F * 1.0e-9,
               shortest, longest);
    end
    $finish;
  end

endmodule
