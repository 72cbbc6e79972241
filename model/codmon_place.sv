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

  // Speeds of a die from its ring frequencies. A die is the blend of tt and two neighbouring
  // corners, and its frequency is linear in the blend's weights, so each triangle gives the
  // weights from a 2 x 2 solve; the triangle whose weights are both positive brackets the
  // die, and off the map the least negative one extends its triangle.
  task automatic speeds(input real m_n, input real m_p, input real vdd, input real temp,
                       output real speed_n, output real speed_p, output integer a,
                       output integer b, output real x, output real y);
    real hz_n[0:CORNERS-1], hz_p[0:CORNERS-1];
    real d_n, d_p, a_n, a_p, b_n, b_p, det, u, v, best;

    for (int c = 0; c < CORNERS; c++) begin
      hz_n[c] = corner_hz(c, N, vdd, temp);
      hz_p[c] = corner_hz(c, P, vdd, temp);
    end
    d_n = m_n - hz_n[TT];
    d_p = m_p - hz_p[TT];
    best = -1.0e9;
    for (int k = 0; k < 4; k++) begin
      a_n = hz_n[outer(k)] - hz_n[TT];
      a_p = hz_p[outer(k)] - hz_p[TT];
      b_n = hz_n[outer(k + 1)] - hz_n[TT];
      b_p = hz_p[outer(k + 1)] - hz_p[TT];
      det = a_n * b_p - a_p * b_n;
      u = (d_n * b_p - d_p * b_n) / det;
      v = (a_n * d_p - a_p * d_n) / det;
      if (((u < v) ? u : v) > best) begin
        best = (u < v) ? u : v;
        a = outer(k);
        b = outer(k + 1);
        x = u;
        y = v;
      end
    end
    speed_n = 100.0 * (x * corner_speed(a, N) + y * corner_speed(b, N));
    speed_p = 100.0 * (x * corner_speed(a, P) + y * corner_speed(b, P));
  endtask

  // Place a die from its codes, the supply they were read at and the die temperature: both
  // rings' speed and their skew in percent against tt at 1.2 V and 27 C, the band that holds
  // the die's speed, and a corner label
  task automatic place(input integer code_n, input integer code_p, input real vdd,
                       input real temp, output real speed_n, output real speed_p,
                       output real band, output real skew, output string label);
    real    m_n, m_p, x, y, u, v, w_tt, e_n, e_p, s_n, s_p, sigma_n, sigma_p;
    integer a, b, c, d, first, second;

    // Measured frequencies
    m_n = (code_n + 1) / T_WINDOW;
    m_p = (code_p + 1) / T_WINDOW;

    // Speeds and skew
    speeds(m_n, m_p, vdd, temp, speed_n, speed_p, a, b, x, y);
    skew = speed_n - speed_p;

    // Band: the die placed again with the rings as far off as rppd, mismatch, the model's
    // error and one count can take them, the supply at the edge of its accuracy that takes
    // the speed the same way (the rings are faster at a higher supply at every corner), and
    // the temperature at either edge of its accuracy
    sigma_n = 0.0;
    sigma_p = 0.0;
    for (int k = 0; k < CORNERS; k++) begin
      if (coef(k, N, SIGMA) > sigma_n) sigma_n = coef(k, N, SIGMA);
      if (coef(k, P, SIGMA) > sigma_p) sigma_p = coef(k, P, SIGMA);
    end
    e_n = MISMATCH_SIGMAS * sigma_n + MODEL_ERR + 1.0 / (code_n + 1);
    e_p = MISMATCH_SIGMAS * sigma_p + MODEL_ERR + 1.0 / (code_p + 1);
    band = 0.0;
    for (int dt = -1; dt <= 1; dt += 2) begin
      speeds(m_n / ((1.0 + rppd_shift(N, BCS)) * (1.0 + e_n)),
             m_p / ((1.0 + rppd_shift(P, BCS)) * (1.0 + e_p)),
             vdd + V_ACCURACY, temp + dt * T_ACCURACY, s_n, s_p, c, d, u, v);
      if (speed_n - s_n > band) band = speed_n - s_n;
      if (speed_p - s_p > band) band = speed_p - s_p;
      speeds(m_n / ((1.0 + rppd_shift(N, WCS)) * (1.0 - e_n)),
             m_p / ((1.0 + rppd_shift(P, WCS)) * (1.0 - e_p)),
             vdd - V_ACCURACY, temp + dt * T_ACCURACY, s_n, s_p, c, d, u, v);
      if (s_n - speed_n > band) band = s_n - speed_n;
      if (s_p - speed_p > band) band = s_p - speed_p;
    end

    // Label: the slower of the two corners that weigh most
    w_tt = 1.0 - x - y;
    if (x >= y) begin
      first = a;
      second = (w_tt > y) ? TT : b;
    end else begin
      first = b;
      second = (w_tt > x) ? TT : a;
    end
    label = corner_name((common_speed(first) < common_speed(second)) ? first : second);
  endtask

  // Thermometer mode: the die's line (slope in codes per C in the mode's window, and its
  // residual at 27 C in codes) blended from the corners' lines with the placement's weights
  task automatic therm_line(input integer code_n, input integer code_p, input real vdd,
                            input real temp, output real slope, output real r27);
    real    m_n, m_p, s_n, s_p, x, y;
    integer a, b;

    m_n = (code_n + 1) / T_WINDOW;
    m_p = (code_p + 1) / T_WINDOW;
    speeds(m_n, m_p, vdd, temp, s_n, s_p, a, b, x, y);
    slope = (1.0 - x - y) * therm_coef(TT, THERM_SLOPE) + x * therm_coef(a, THERM_SLOPE)
            + y * therm_coef(b, THERM_SLOPE);
    r27 = (1.0 - x - y) * therm_coef(TT, THERM_R27) + x * therm_coef(a, THERM_R27)
          + y * therm_coef(b, THERM_R27);
  endtask

  // Die temperature from a thermometer code, after the one-point trim at 27 C (code_27)
  function automatic real therm_temp(input integer code, input integer code_27,
                                     input real slope, input real r27);
    return 27.0 + (code - code_27 + r27) / slope;
  endfunction

endpackage
