`timescale 1ns/1ps
// Codmon die placement

package codmon_place;
  import codmon_table::*;

  // Counting window: 32 cycles of the 50 MHz clk_ref
  localparam real T_WINDOW = 640.0e-9;

  // Accuracy of the supply and die temperature that the placement holds for
  localparam real V_ACCURACY = 0.010;
  localparam real T_ACCURACY = 2.0;

  // Mismatch allowance in sigmas of the table's sigma
  localparam real MISMATCH_SIGMAS = 3.0;

  // Model against transistors: the locked row's bar, the worst that the model may be off
  localparam real MODEL_ERR = 0.02;

  // Outer corners in order around tt; the map's four triangles are tt with two neighbours
  function automatic integer outer(input integer k);
    case (k % 4)
      0: return SS;
      1: return SF;
      2: return FF;
      default: return FS;
    endcase
  endfunction

  // Corner c's ring r frequency at vdd and temp (Hz)
  function automatic real corner_hz(input integer c, input integer r, input real vdd,
                                    input real temp);
    real dv, dt;
    dv = vdd - V0;
    dt = temp - T0;
    return coef(c, r, F) * (1.0 + coef(c, r, K_V) * dv + coef(c, r, K_T) * dt
                            + coef(c, r, K_VV) * dv * dv + coef(c, r, K_TT) * dt * dt
                            + coef(c, r, K_VT) * dv * dt);
  endfunction

  // Corner c's ring r speed against tt at 1.2 V and 27 C (relative)
  function automatic real corner_speed(input integer c, input integer r);
    return coef(c, r, F) / coef(TT, r, F) - 1.0;
  endfunction

  // Mean speed of both rings of corner c, to rank corners from slow to fast
  function automatic real common_speed(input integer c);
    return 0.5 * (corner_speed(c, N) + corner_speed(c, P));
  endfunction

  // Place a die from its codes, the supply they were read at and the die temperature.
  // A die is the blend of tt and two neighbouring corners, and its frequency is linear in
  // the blend's weights, so each triangle gives the weights from a 2 x 2 solve; the triangle
  // whose weights are both positive brackets the die, and off the map the least negative
  // one extends its triangle. Speeds and band are in percent against tt at 1.2 V and 27 C.
  task automatic place(input integer code_n, input integer code_p, input real vdd,
                       input real temp, output real speed_n, output real speed_p,
                       output real band, output real skew, output string label);
    real    m_n, m_p, t_n, t_p, a_n, a_p, b_n, b_p, det, x, y, best, best_x, best_y;
    real    rppd, sigma, slope_v, slope_t, q, w_tt;
    integer a, b, best_k, first, second;

    // Measured frequencies
    m_n = (code_n + 1) / T_WINDOW;
    m_p = (code_p + 1) / T_WINDOW;

    // Bracketing triangle and weights
    t_n = corner_hz(TT, N, vdd, temp);
    t_p = corner_hz(TT, P, vdd, temp);
    best = -1.0e9;
    best_k = 0;
    best_x = 0.0;
    best_y = 0.0;
    for (int k = 0; k < 4; k++) begin
      a = outer(k);
      b = outer(k + 1);
      a_n = corner_hz(a, N, vdd, temp) - t_n;
      a_p = corner_hz(a, P, vdd, temp) - t_p;
      b_n = corner_hz(b, N, vdd, temp) - t_n;
      b_p = corner_hz(b, P, vdd, temp) - t_p;
      det = a_n * b_p - a_p * b_n;
      x = ((m_n - t_n) * b_p - (m_p - t_p) * b_n) / det;
      y = (a_n * (m_p - t_p) - a_p * (m_n - t_n)) / det;
      if (((x < y) ? x : y) > best) begin
        best = (x < y) ? x : y;
        best_k = k;
        best_x = x;
        best_y = y;
      end
    end
    a = outer(best_k);
    b = outer(best_k + 1);

    // Speeds and skew
    speed_n = 100.0 * (best_x * corner_speed(a, N) + best_y * corner_speed(b, N));
    speed_p = 100.0 * (best_x * corner_speed(a, P) + best_y * corner_speed(b, P));
    skew = speed_n - speed_p;

    // Band: rppd's shift, mismatch, model error, supply and temperature accuracy, one count
    rppd = 0.0;
    sigma = 0.0;
    slope_v = 0.0;
    slope_t = 0.0;
    for (int r = 0; r < 2; r++)
      for (int s = BCS; s <= WCS; s++)
        if (rppd_shift(r, s) > rppd) rppd = rppd_shift(r, s);
        else if (-rppd_shift(r, s) > rppd) rppd = -rppd_shift(r, s);
    for (int c = 0; c < CORNERS; c++)
      for (int r = 0; r < 2; r++) begin
        if (coef(c, r, SIGMA) > sigma) sigma = coef(c, r, SIGMA);
        q = coef(c, r, K_V) + 2.0 * coef(c, r, K_VV) * (vdd - V0) + coef(c, r, K_VT) * (temp - T0);
        if (q > slope_v) slope_v = q;
        q = coef(c, r, K_T) + 2.0 * coef(c, r, K_TT) * (temp - T0) + coef(c, r, K_VT) * (vdd - V0);
        if (q > slope_t) slope_t = q;
        else if (-q > slope_t) slope_t = -q;
      end
    q = (code_n < code_p) ? 1.0 / (code_n + 1) : 1.0 / (code_p + 1);
    band = 100.0 * ((1.0 + 0.01 * ((speed_n > speed_p) ? speed_n : speed_p))
                    * (rppd + MISMATCH_SIGMAS * sigma + MODEL_ERR + slope_v * V_ACCURACY
                       + slope_t * T_ACCURACY)
                    + q);

    // Label: the slower of the two corners that weigh most
    w_tt = 1.0 - best_x - best_y;
    if (best_x >= best_y) begin
      first = a;
      second = (w_tt > best_y) ? TT : b;
    end else begin
      first = b;
      second = (w_tt > best_x) ? TT : a;
    end
    label = corner_name((common_speed(first) < common_speed(second)) ? first : second);
  endtask

endpackage
