`timescale 1ns/1ps
// ctrl_ring: the controller around a behavioural ring pair and ripple counter

module ctrl_ring (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        sel,
    input  logic        test_mode,
    input  logic        therm,
    output logic        en_n,
    output logic        en_p,
    output logic        sel_o,
    output logic        cnt_gate,
    output logic        cnt_rst,
    output logic        tm,
    output logic [11:0] code,
    output logic        code_sel,
    output logic        valid,
    output logic        done
);

  parameter realtime HALF_N = 0.635;      // 787 MHz: the N ring at tt (code 503)
  parameter realtime HALF_P = 0.711;      // 703 MHz: the P ring at tt (code 449)
  localparam realtime TFF_DELAY = 0.040;  // clock to q of one counter stage

  logic        ring;      // selected ring at the selector's output
  logic        gate_l;    // clock gate's latch
  logic        gclk;
  logic [11:0] q;

  codmon_ctrl ctrl (.*);

  // Run the selected ring while its enable is high; it rests low
  initial ring = 1'b0;

  always begin
    if (en_n | en_p) begin
      #(sel_o ? HALF_P : HALF_N);
      ring = (en_n | en_p) ? ~ring : 1'b0;
    end else begin
      ring = 1'b0;
      @(en_n or en_p);
    end
  end

  // Gate whole pulses: the latch follows cnt_gate while the ring is low
  always_latch
    if (!ring) gate_l = cnt_gate;

  assign gclk = ring & gate_l;

  // Count falling edges in a ripple chain preset to 4095
  logic [11:0] stage_clk;
  assign stage_clk = {q[10:0], gclk};

  for (genvar k = 0; k < 12; k++) begin : g_stage
    always @(negedge stage_clk[k] or posedge cnt_rst)
      if (cnt_rst) q[k] <= 1'b1;
      else         q[k] <= #(TFF_DELAY) ~q[k];
  end

endmodule
