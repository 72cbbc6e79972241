`timescale 1ns/1ps
// Placement check: the controller around the model, placed by the reference function

module place_tb;
  import codmon_table::*;
  import codmon_place::*;

  parameter integer DRAWS = 30;
  parameter integer DIES = 17;

  logic        clk_ref = 1'b0, rst_n = 1'b0, start = 1'b0, sel = 1'b0, test_mode = 1'b0,
               therm = 1'b0;
  logic        en_n, en_p, sel_o, cnt_gate, cnt_rst, tm, code_sel, valid, done, test_out;
  logic [11:0] q, code;
  real         vdd = 1.2, temp = 27.0;

  codmon_ctrl ctrl (.*);
  codmon_model dut (.*, .vdd_ring(vdd));

  always #10 clk_ref = ~clk_ref;

  // Conditions
  real vdds[0:2] = '{1.08, 1.2, 1.32};
  real temps[0:2] = '{-40.0, 27.0, 125.0};
  real vdd_errs[0:1] = '{-0.010, 0.010};
  real temp_errs[0:1] = '{-2.0, 2.0};

  // Mismatch draws, the same for every die
  real    z_n[0:DRAWS-1], z_p[0:DRAWS-1];
  integer seed_state = 1;

  // Die d: weights of its two corners; the five corners, then 25, 50 and 75 % along each
  // edge of the map (ss-sf, sf-ff, ff-fs, fs-ss)
  real w[0:CORNERS-1];
  string die_name;

  task automatic set_weights(input integer d);
    integer a, b;
    real u;
    for (int c = 0; c < CORNERS; c++) w[c] = 0.0;
    if (d < CORNERS) begin
      w[d] = 1.0;
      die_name = corner_name(d);
    end else begin
      a = outer((d - CORNERS) / 3);
      b = outer((d - CORNERS) / 3 + 1);
      u = 0.25 * ((d - CORNERS) % 3 + 1);
      w[a] = 1.0 - u;
      w[b] = u;
      die_name = $sformatf("%s-%s %0.0f%%", corner_name(a), corner_name(b), 100.0 * u);
    end
  endtask

  // Read ring r's code; a measurement that is not valid stops the check
  task automatic measure(input logic r, output integer value);
    @(negedge clk_ref) sel = r;
    repeat (2) @(negedge clk_ref);
    start = 1'b1;
    repeat (3) @(negedge clk_ref);
    start = 1'b0;
    wait (!done);
    wait (done);
    if (!valid || code_sel !== r) begin
      $display("place_tb: invalid measurement of die %s (valid %b)", die_name, valid);
      $fatal(1);
    end
    value = code;
  endtask

  // Sweep and worst figures
  integer placements = 0, placed_fast = 0, code_n, code_p;
  real    true_n, true_p, speed_n, speed_p, band, skew, err, skew_err;
  real    worst_err = 0.0, worst_skew = 0.0, worst_band = 0.0, least_band = 1.0e9;
  string  label, worst_where;

  initial begin
    for (int k = 0; k < DRAWS; k++) begin
      z_n[k] = $itor($dist_normal(seed_state, 0, 1_000_000)) / 1.0e6;
      z_p[k] = $itor($dist_normal(seed_state, 0, 1_000_000)) / 1.0e6;
    end
    repeat (3) @(negedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(negedge clk_ref);

    for (int d = 0; d < DIES; d++) begin
      set_weights(d);
      true_n = 0.0;
      true_p = 0.0;
      for (int c = 0; c < CORNERS; c++) begin
        true_n += 100.0 * w[c] * corner_speed(c, N);
        true_p += 100.0 * w[c] * corner_speed(c, P);
      end
      $display("place_tb: die %s, N %+.2f %%, P %+.2f %%", die_name, true_n, true_p);
      $fflush();
      for (int iv = 0; iv < 3; iv++)
        for (int it = 0; it < 3; it++)
          for (int s = TYP; s <= WCS; s++)
            for (int k = 0; k < DRAWS; k++) begin
              dut.set_die(w[TT], w[SS], w[FF], w[SF], w[FS], s, z_n[k], z_p[k]);
              vdd = vdds[iv];
              temp = temps[it];
              measure(1'b0, code_n);
              measure(1'b1, code_p);
              for (int ev = 0; ev < 2; ev++)
                for (int et = 0; et < 2; et++) begin
                  place(code_n, code_p, vdd + vdd_errs[ev], temp + temp_errs[et], speed_n,
                        speed_p, band, skew, label);
                  placements++;
                  if (speed_n - band > true_n || speed_p - band > true_p) placed_fast++;
                  err = (speed_n - true_n > 0) ? speed_n - true_n : true_n - speed_n;
                  if (speed_p - true_p > err) err = speed_p - true_p;
                  if (true_p - speed_p > err) err = true_p - speed_p;
                  skew_err = skew - (true_n - true_p);
                  if (skew_err < 0) skew_err = -skew_err;
                  if (err > worst_err) begin
                    worst_err = err;
                    worst_where = $sformatf("die %s at %.2f V, %.0f C, rppd %0d, draw %0d",
                                            die_name, vdd, temp, s, k);
                  end
                  if (skew_err > worst_skew) worst_skew = skew_err;
                  if (band > worst_band) worst_band = band;
                  if (band < least_band) least_band = band;
                end
            end
    end

    $display("place_tb: worst speed error at %s", worst_where);
    $display("placements = %0d", placements);
    $display("placed_fast = %0d", placed_fast);
    $display("speed_err_pct = %.3f", worst_err);
    $display("skew_err_pct = %.3f", worst_skew);
    $display("band_min_pct = %.3f", least_band);
    $display("band_max_pct = %.3f", worst_band);
    $finish;
  end

endmodule
