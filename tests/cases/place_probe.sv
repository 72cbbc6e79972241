`timescale 1ns/1ps
// Placement probe: one corner's die read at a supply and temperature

module place_probe;
  import codmon_table::*;
  import codmon_place::*;

  parameter integer CORNER = 0;
  parameter real    VDD = 1.2;
  parameter real    TEMP = 27.0;
  parameter real    VDD_READ = VDD;

  integer code_n, code_p;
  real    speed_n, speed_p, band, skew;
  string  label;

  // Ring frequency from the table, apart from the placement's own curves
  function automatic real ring_hz(input integer r);
    real dv, dt;
    dv = VDD - V0;
    dt = TEMP - T0;
    return coef(CORNER, r, F) * (1.0 + coef(CORNER, r, K_V) * dv + coef(CORNER, r, K_T) * dt
                                 + coef(CORNER, r, K_VV) * dv * dv
                                 + coef(CORNER, r, K_TT) * dt * dt
                                 + coef(CORNER, r, K_VT) * dv * dt);
  endfunction

  initial begin
    code_n = $rtoi(ring_hz(N) * T_WINDOW + 0.5) - 1;
    code_p = $rtoi(ring_hz(P) * T_WINDOW + 0.5) - 1;
    place(code_n, code_p, VDD_READ, TEMP, speed_n, speed_p, band, skew, label);
    $display("true_n = %.4f", 100.0 * corner_speed(CORNER, N));
    $display("true_p = %.4f", 100.0 * corner_speed(CORNER, P));
    $display("speed_n = %.4f", speed_n);
    $display("speed_p = %.4f", speed_p);
    $display("band = %.4f", band);
    $display("skew = %.4f", skew);
    $display("label = %s", label);
  end
endmodule
