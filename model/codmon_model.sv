`timescale 1ns/1fs
// Codmon real-number model

module codmon_model
  import codmon_table::*;
#(
    // Process corner of the rings (tt, ss, ff, sf, fs) and rppd sheet corner (typ, bcs, wcs)
    parameter         CORNER   = "tt",
    parameter         RPPD     = "typ",
    // Test dies: ring frequency in Hz at 1.2 V and 27 C in place of the corner's; 0 stops
    // the ring, and a negative value keeps the corner's
    parameter real    F_N      = -1.0,
    parameter real    F_P      = -1.0,
    // Seed of this instance's mismatch draw; 0 gives the nominal die
    parameter integer SEED     = 0,
    // Enable to first edge, and clock to output of one counter stage (ns)
    parameter real    T_START  = 4.0,
    parameter real    T_STAGE  = 0.040,
    parameter real    T_TEST   = 0.5
) (
    input  real         vdd,       // V, counter core
    input  real         vdd_ring,  // V, ring pair: vdd, or THERM_VDD in thermometer mode
    input  real         temp,      // C
    input  logic        en_n,
    input  logic        en_p,
    input  logic        sel_o,
    input  logic        cnt_gate,
    input  logic        cnt_rst,
    input  logic        tm,
    output logic [11:0] q,
    output logic        test_out
);

  // Die: corner weights, rppd sheet and mismatch draw
  real    weight[0:CORNERS-1];
  integer sheet;
  real    z_n, z_p;
  integer seed_state;

  // Half periods of the rings, and the ring supply and temperature they were worked out at
  real    half[0:1];
  real    last_vdd, last_temp;
  logic   stale = 1'b1;

  initial begin
    if (corner_index(CORNER) < 0 || sheet_index(RPPD) < 0) begin
      $display("codmon_model: no corner '%s' or rppd corner '%s' in the table", CORNER, RPPD);
      $fatal(1);
    end
    for (int c = 0; c < CORNERS; c++) weight[c] = (c == corner_index(CORNER)) ? 1.0 : 0.0;
    sheet = sheet_index(RPPD);
    z_n = 0.0;
    z_p = 0.0;
    if (SEED != 0) begin
      seed_state = SEED;
      z_n = $itor($dist_normal(seed_state, 0, 1_000_000)) / 1.0e6;
      z_p = $itor($dist_normal(seed_state, 0, 1_000_000)) / 1.0e6;
    end
  end

  // Place a die between the corners: its curves are the weighted sum of the corners' curves
  task automatic set_die(input real w_tt, input real w_ss, input real w_ff, input real w_sf,
                         input real w_fs, input integer rppd_sheet, input real draw_n,
                         input real draw_p);
    weight[TT] = w_tt;
    weight[SS] = w_ss;
    weight[FF] = w_ff;
    weight[SF] = w_sf;
    weight[FS] = w_fs;
    sheet = rppd_sheet;
    z_n = draw_n;
    z_p = draw_p;
    stale = 1'b1;
  endtask

  // Supplies at which the rings have curves: the fit's range with a margin, and the
  // thermometer mode's supply (P ring only)
  localparam real V_FIT_MIN = 1.0, V_FIT_MAX = 1.4, V_THERM_BAND = 0.010;

  // f = F (1 + K_V dV + K_T dT + K_VV dV^2 + K_TT dT^2 + K_VT dV dT), dV on the ring supply
  function automatic real shape(input integer c, input integer r);
    real dv, dt;
    dv = vdd_ring - V0;
    dt = temp - T0;
    return 1.0 + coef(c, r, K_V) * dv + coef(c, r, K_T) * dt + coef(c, r, K_VV) * dv * dv
           + coef(c, r, K_TT) * dt * dt + coef(c, r, K_VT) * dv * dt;
  endfunction

  // Thermometer mode, corner c: code = L27 + S (T - 27 C) + K_MV (vdd_ring - THERM_VDD) in mV,
  // and f = (code + 1) / THERM_WINDOW
  function automatic real therm_hz(input integer c);
    real code;
    code = therm_coef(c, THERM_L27) + therm_coef(c, THERM_SLOPE) * (temp - T0)
           + therm_coef(c, THERM_PER_MV) * 1.0e3 * (vdd_ring - THERM_VDD);
    return (code + 1.0) / (THERM_WINDOW * 1.0e-9);
  endfunction

  // Ring r's frequency in Hz now: the die's curve, rppd's shift and the mismatch draw; 0 where
  // the ring has no curve at this vdd_ring
  logic [1:0] warned = 2'b00;
  function automatic real ring_hz(input integer r);
    real f, sigma, fixed;
    logic therm_supply, fit_supply;
    therm_supply = vdd_ring > THERM_VDD - V_THERM_BAND && vdd_ring < THERM_VDD + V_THERM_BAND;
    fit_supply = vdd_ring >= V_FIT_MIN && vdd_ring <= V_FIT_MAX;
    if (!fit_supply && !(therm_supply && r == P)) begin
      if (!warned[r])
        $display("codmon_model: %s ring has no curve at vdd_ring = %.3f V; it stops",
                 (r == N) ? "N" : "P", vdd_ring);
      warned[r] = 1'b1;
      return 0.0;
    end
    f = 0.0;
    sigma = 0.0;
    for (int c = 0; c < CORNERS; c++) begin
      f += weight[c] * (fit_supply ? coef(c, r, F) * shape(c, r) : therm_hz(c));
      sigma += weight[c] * coef(c, r, SIGMA);
    end
    fixed = (r == N) ? F_N : F_P;
    if (fixed >= 0.0 && fit_supply) f = fixed * shape(corner_index(CORNER), r);
    // rppd and mismatch move the mode's ring by their share at 1.2 V
    return f * (1.0 + rppd_shift(r, sheet)) * (1.0 + sigma * ((r == N) ? z_n : z_p));
  endfunction

  // Half periods in ns, worked out again when the supply, temperature or die moves; 0 for a
  // dead ring
  function automatic real half_ns(input integer r);
    if (stale || vdd_ring != last_vdd || temp != last_temp) begin
      for (int k = 0; k < 2; k++) half[k] = (ring_hz(k) > 0.0) ? 0.5e9 / ring_hz(k) : 0.0;
      last_vdd = vdd_ring;
      last_temp = temp;
      stale = 1'b0;
    end
    return half[r];
  endfunction

  // Rings: low while off, first edge T_START after enable
  logic out_n, out_p;
  initial begin
    out_n = 1'b0;
    out_p = 1'b0;
  end

  always begin : ring_n
    real h;
    wait (en_n);
    #(T_START);
    while (en_n) begin
      h = half_ns(N);
      if (h == 0.0) wait (!en_n);
      else begin
        #(h);
        out_n = en_n & ~out_n;
      end
    end
    out_n = 1'b0;
  end

  always begin : ring_p
    real h;
    wait (en_p);
    #(T_START);
    while (en_p) begin
      h = half_ns(P);
      if (h == 0.0) wait (!en_p);
      else begin
        #(h);
        out_p = en_p & ~out_p;
      end
    end
    out_p = 1'b0;
  end

  // Selector
  logic rclk;
  assign rclk = sel_o ? out_p : out_n;

  // Clock gate: the latch follows cnt_gate while rclk is low, so only whole pulses pass
  logic gate_l, gclk;
  always_latch
    if (!rclk) gate_l = cnt_gate;
  assign gclk = rclk & gate_l;

  // Ripple counter of falling-edge toggle stages, preset to 4095
  logic [11:0] stage_clk;
  assign stage_clk = {q[10:0], gclk};

  for (genvar k = 0; k < 12; k++) begin : g_stage
    always @(negedge stage_clk[k] or posedge cnt_rst)
      if (cnt_rst) q[k] <= 1'b1;
      else         q[k] <= #(T_STAGE) ~q[k];
  end

  // Test pin: q5 through the pad driver
  assign #(T_TEST) test_out = tm & q[5];

endmodule
