`timescale 1ns/1ps
// Controller bench around the real-number model

module ctrl_tb;

  localparam realtime PERIOD = 20.0;
  localparam realtime T_ENABLE = 640.0;
  localparam int      WINDOW = 32;          // COUNT cycles, normal and thermometer mode
  localparam int      THERM_WINDOW = 64;
  localparam int      LIMIT_CYCLES = 7000;  // whole run in clk_ref periods, stops included
  localparam int      DEPTH = 8192;         // rising edges kept, more than the run can have

  // Bits of one output sample
  localparam int EN_N = 0, EN_P = 1, SEL_O = 2, GATE = 3, CRST = 4, TM = 5, CSEL = 6,
                 VALID = 7, DONE = 8, CODE = 9;

  // Pins
  logic        clk_ref = 1'b0, rst_n, start = 1'b0, sel = 1'b0, test_mode = 1'b0, therm = 1'b0;
  logic        en_n, en_p, sel_o, cnt_gate, cnt_rst, tm, code_sel, valid, done;
  logic [11:0] q, code;
  logic        test_out;
  real         vdd = 1.2, temp = 27.0;

  codmon_ctrl ctrl (.*);

  // Five dies: nominal rings, a dead N ring beside a P ring fast enough to wrap, rings at the
  // clock watchdog's limits, and P rings at 200 and 700 MHz for thermometer mode
  logic        odd_die = 1'b0, limit_die = 1'b0, slow_die = 1'b0, fast_die = 1'b0;
  logic [11:0] q_live, q_odd, q_limit, q_slow, q_fast;
  logic        test_out_live, test_out_odd, test_out_limit, test_out_slow, test_out_fast;

  codmon_model live (
      .vdd, .vdd_ring(vdd), .temp, .en_n, .en_p, .sel_o, .cnt_gate, .cnt_rst, .tm,
      .q(q_live), .test_out(test_out_live)
  );

  codmon_model #(.F_N(0.0), .F_P(7.0e9)) odd (
      .vdd, .vdd_ring(vdd), .temp, .en_n, .en_p, .sel_o, .cnt_gate, .cnt_rst, .tm,
      .q(q_odd), .test_out(test_out_odd)
  );

  codmon_model #(.F_N(2.3e9), .F_P(2.8e8)) limit (
      .vdd, .vdd_ring(vdd), .temp, .en_n, .en_p, .sel_o, .cnt_gate, .cnt_rst, .tm,
      .q(q_limit), .test_out(test_out_limit)
  );

  codmon_model #(.F_P(2.0e8)) slow (
      .vdd, .vdd_ring(vdd), .temp, .en_n, .en_p, .sel_o, .cnt_gate, .cnt_rst, .tm,
      .q(q_slow), .test_out(test_out_slow)
  );

  codmon_model #(.F_P(7.0e8)) fast (
      .vdd, .vdd_ring(vdd), .temp, .en_n, .en_p, .sel_o, .cnt_gate, .cnt_rst, .tm,
      .q(q_fast), .test_out(test_out_fast)
  );

  assign q        = odd_die ? q_odd : limit_die ? q_limit : slow_die ? q_slow :
                    fast_die ? q_fast : q_live;
  assign test_out = odd_die ? test_out_odd : limit_die ? test_out_limit :
                    slow_die ? test_out_slow : fast_die ? test_out_fast : test_out_live;

  // Expected ring frequencies from the model's own curves (Hz)
  function automatic real live_hz(input logic ring);
    return live.ring_hz(ring ? 1 : 0);
  endfunction

  // Failure count
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string name, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", name, what);
    end
  endtask

  // clk_ref on a fixed 10 ns grid: rising edges at 10 + 20k ns. A stop holds it low, and every
  // later edge keeps its place on the grid.
  logic clk_run = 1'b1;
  initial forever #(PERIOD / 2) if (clk_ref || clk_run) clk_ref = ~clk_ref;

  // Trace: every output 1 ns after each rising clk_ref edge
  int          edges = 0;
  realtime     rise_time = 0.0;
  realtime     edge_at [0:DEPTH-1];
  logic [20:0] trace [0:DEPTH-1];
  int          low_edges = 0, high_edges = 0;  // edges since test_mode last moved at the pin
  bit          monitor_on = 1'b0, reset_seen = 1'b0;
  realtime     rst_fall_time = -1.0;

  function automatic logic [20:0] outputs();
    return {code, done, valid, code_sel, tm, cnt_rst, cnt_gate, sel_o, en_p, en_n};
  endfunction

  function automatic logic [13:0] held(input logic [20:0] s);
    return {s[CODE +: 12], s[VALID], s[CSEL]};
  endfunction

  always @(negedge rst_n) begin
    rst_fall_time = $realtime;
    reset_seen = 1'b1;
  end

  always @(posedge clk_ref) begin : sampler
    int k;
    edges = edges + 1;
    k = edges;
    rise_time = $realtime;
    edge_at[k] = $realtime;
    if (test_mode) begin
      high_edges++;
      low_edges = 0;
    end else begin
      low_edges++;
      high_edges = 0;
    end
    #1;
    trace[k] = outputs();
    if (monitor_on) every_edge(k);
  end

  // Check what must hold at every edge
  task automatic every_edge(input int k);
    logic [20:0] s, last;
    s = trace[k];
    last = trace[k-1];
    check(!$isunknown(s), "no_unknown", $sformatf("outputs %b at edge %0d", s, k));
    check(!(s[EN_N] && s[EN_P]), "dr9_one_ring",
          $sformatf("en_n and en_p both high at edge %0d", k));
    check(!s[EN_N] || s[SEL_O] === 1'b0, "dr9_one_ring",
          $sformatf("en_n high with sel_o 1 at edge %0d", k));
    check(!s[EN_P] || s[SEL_O] === 1'b1, "dr9_one_ring",
          $sformatf("en_p high with sel_o 0 at edge %0d", k));
    if (!reset_seen && last[DONE] === 1'b1)
      check(held(s) === held(last), "dr6_register_hold",
            $sformatf("code, code_sel or valid moved at edge %0d while done was 1", k));
    reset_seen = 1'b0;
    if (low_edges >= 3) begin
      check(s[TM] === 1'b0, "test_out_idle", $sformatf("tm 1 at edge %0d, test_mode low", k));
      check(test_out === 1'b0, "test_out_idle",
            $sformatf("test_out 1 at edge %0d, test_mode low", k));
    end
    if (high_edges >= 3 && rst_n === 1'b1)
      check(s[TM] === 1'b1, "test_mode_pin", $sformatf("tm 0 at edge %0d, test_mode high", k));
  endtask

  // Outputs move only on a rising clk_ref edge or the assert of rst_n, once each
  realtime moved_at [0:9];

  task automatic output_moved(input int index, input string signal);
    if (monitor_on) begin
      check($realtime == rise_time || $realtime == rst_fall_time, "dr7_flop_outputs",
            $sformatf("%s moved at %.3f ns, off a rising clk_ref edge", signal, $realtime));
      check($realtime != moved_at[index], "dr7_flop_outputs",
            $sformatf("%s moved twice at %.3f ns", signal, $realtime));
    end
    moved_at[index] = $realtime;
  endtask

  always @(en_n)     output_moved(0, "en_n");
  always @(en_p)     output_moved(1, "en_p");
  always @(sel_o)    output_moved(2, "sel_o");
  always @(cnt_gate) output_moved(3, "cnt_gate");
  always @(cnt_rst)  output_moved(4, "cnt_rst");
  always @(tm)       output_moved(5, "tm");
  always @(code)     output_moved(6, "code");
  always @(code_sel) output_moved(7, "code_sel");
  always @(valid)    output_moved(8, "valid");
  always @(done)     output_moved(9, "done");

  // test_out rises, and none outside test mode
  realtime out_rise [0:DEPTH-1];
  int      out_rises = 0;

  always @(posedge test_out) begin
    if (out_rises < DEPTH) out_rise[out_rises] = $realtime;
    out_rises++;
    if (monitor_on)
      check(low_edges < 3, "test_out_idle",
            $sformatf("test_out rose at %.3f ns, test_mode low", $realtime));
  end

  // Times of the window's edges
  realtime gate_rise_at, gate_fall_at, rst_release_at, en_fall_at;
  always @(posedge cnt_gate) gate_rise_at = $realtime;
  always @(negedge cnt_gate) gate_fall_at = $realtime;
  always @(negedge cnt_rst)  rst_release_at = $realtime;
  always @(negedge en_n or negedge en_p) en_fall_at = $realtime;

  // Stimulus helpers
  task automatic after_edge(input realtime offset);
    @(posedge clk_ref);
    #(offset);
  endtask

  task automatic wait_edges(input int last);
    while (edges < last) @(posedge clk_ref);
    #2;
  endtask

  // Move sel at a falling edge, two cycles ahead of what follows
  task automatic set_sel(input logic ring);
    @(negedge clk_ref) sel = ring;
    repeat (2) @(negedge clk_ref);
  endtask

  // Move therm the same way
  task automatic set_therm(input logic mode);
    @(negedge clk_ref) therm = mode;
    repeat (2) @(negedge clk_ref);
  endtask

  // Raise start offset ns after a rising edge for high ns; first is the next edge's index
  task automatic pulse(input realtime offset, input realtime high, output int first);
    after_edge(offset);
    start = 1'b1;
    first = edges + 1;
    #(high);
    start = 1'b0;
  endtask

  // Let clk_ref run again with its next rising edge on the grid
  task automatic resume_clock();
    int k;
    k = $ceil(($realtime - 1.0) / PERIOD);
    #(k * PERIOD + 1.0 - $realtime);
    clk_run = 1'b1;
  endtask

  function automatic string field_name(input int f);
    case (f)
      0: return "cnt_rst";
      1: return "cnt_gate";
      2: return "en of the measured ring";
      3: return "en of the other ring";
      4: return "sel_o";
      5: return "tm";
      6: return "done";
      default: return "code, code_sel, valid held";
    endcase
  endfunction

  // Check the measurement launched by a start rise just before edge `first`, with a COUNT of
  // window cycles. Cycle i counts from the launch edge, the 3rd after the rise. Each field
  // reports its first miss only.
  task automatic check_measurement(input string name, input int first, input logic ring,
                                   input bit counts, input bit expect_valid, input int idle,
                                   output logic [11:0] result, input int window = WINDOW);
    int          launch, i, hold;
    logic [20:0] prior, s, loaded;
    logic [7:0]  want, missed;
    real         expected;

    launch = first + 2;
    hold = window + 7;
    wait_edges(launch + hold + 1 + idle);
    prior = trace[first - 1];
    loaded = trace[launch + hold];
    missed = 8'd0;

    for (i = -2; i <= hold + 1 + idle; i++) begin
      s = trace[launch + i];
      want[0] = (i >= 0 && i <= 4);
      want[1] = (i >= 6 && i <= window + 5);
      want[2] = (i >= 0 && i <= window + 6);
      want[3] = 1'b0;
      want[4] = ring;
      want[5] = 1'b0;
      want[6] = (i < 0) ? prior[DONE] : (i > hold);
      want[7] = 1'b1;
      for (int f = 0; f < 8; f++) begin
        logic got;
        case (f)
          0: got = s[CRST];
          1: got = s[GATE];
          2: got = ring ? s[EN_P] : s[EN_N];
          3: got = ring ? s[EN_N] : s[EN_P];
          4: got = s[SEL_O];
          5: got = s[TM];
          6: got = s[DONE];
          default: got = (i < hold) ? (held(s) === held(prior)) : (held(s) === held(loaded));
        endcase
        if ((i >= 0 || f == 0 || f == 6 || f == 7) && !missed[f]) begin
          check(got === want[f], name, $sformatf("%s %b in cycle %0d after launch, expected %b",
                                                 field_name(f), got, i, want[f]));
          missed[f] = (got !== want[f]);
        end
      end
    end

    result = loaded[CODE +: 12];
    check(loaded[CSEL] === ring, name,
          $sformatf("code_sel %b, measured ring %b", loaded[CSEL], ring));
    check(loaded[VALID] === expect_valid, name,
          $sformatf("valid %b, expected %b", loaded[VALID], expect_valid));
    if (counts) begin
      expected = live_hz(ring) * window * PERIOD * 1.0e-9 - 1.0;
      check(result >= expected - 1.0 && result <= expected + 1.0, name,
            $sformatf("code %0d, expected %.2f within 1", result, expected));
      $display("case %s: ring %s, code %0d (expected %.2f), valid %b, code_sel %b", name,
               ring ? "P" : "N", result, expected, loaded[VALID], loaded[CSEL]);
    end else begin
      $display("case %s: ring %s, code %0d, valid %b, code_sel %b", name, ring ? "P" : "N",
               result, loaded[VALID], loaded[CSEL]);
    end
  endtask

  // One measurement of a ring on a plain start pulse
  task automatic measure(input string name, input logic ring, input bit counts,
                         input bit expect_valid, output logic [11:0] result);
    int first;
    set_sel(ring);
    pulse(5.0, 3 * PERIOD, first);
    check_measurement(name, first, ring, counts, expect_valid, 4, result);
  endtask

  // Enter test mode, or move sel in it, just before edge `first`: the new ring runs from the
  // 3rd edge, preset for 5 cycles, released for 1, and the gate opens on the 9th edge
  task automatic check_test_entry(input string name, input int first, input logic ring);
    logic [20:0] s;
    wait_edges(first + 8);
    for (int i = 2; i <= 8; i++) begin
      s = trace[first + i];
      check(s[TM] === 1'b1 && s[DONE] === 1'b0, name,
            $sformatf("tm %b, done %b on edge %0d after the pin moved", s[TM], s[DONE], i + 1));
      check(s[SEL_O] === ring && s[EN_P] === ring && s[EN_N] === !ring, name,
            $sformatf("sel_o %b, en_n %b, en_p %b on edge %0d, ring %b", s[SEL_O], s[EN_N],
                      s[EN_P], i + 1, ring));
      check(s[CRST] === (i <= 6), name,
            $sformatf("cnt_rst %b on edge %0d after the pin moved", s[CRST], i + 1));
      check(s[GATE] === (i == 8), name,
            $sformatf("cnt_gate %b on edge %0d after the pin moved", s[GATE], i + 1));
    end
  endtask

  // test_out: whole periods from the first rise after `from`, each 64 ring periods within half
  // of one, so that one lost or extra ring edge shows
  task automatic check_test_out(input string name, input logic ring, input realtime from,
                                input int periods);
    int  j, cycles;
    real ring_ns, period_ns;
    ring_ns = 1.0e9 / live_hz(ring);
    j = out_rises;
    while (j > 0 && out_rise[j - 1] > from) j--;
    cycles = 0;
    while (out_rises < j + periods + 1 && cycles < 100) begin
      @(posedge clk_ref);
      cycles++;
    end
    check(out_rises >= j + periods + 1, name,
          $sformatf("%0d test_out rises in 100 cycles, need %0d", out_rises - j, periods + 1));
    if (out_rises < j + periods + 1) return;
    for (int p = 0; p < periods; p++) begin
      period_ns = out_rise[j + p + 1] - out_rise[j + p];
      check(period_ns > 63.5 * ring_ns && period_ns < 64.5 * ring_ns, name,
            $sformatf("test_out period %.3f ns, 64 periods of ring %b are %.3f ns", period_ns,
                      ring, 64.0 * ring_ns));
    end
    $display("case %s: test_out period %.3f ns, 64 ring %s periods %.3f ns", name,
             out_rise[j + 1] - out_rise[j], ring ? "P" : "N", 64.0 * ring_ns);
  endtask

  // Leave test mode: IDLE from the 3rd edge with done 0, rings off, register kept
  task automatic leave_test_mode(input string name, input realtime offset,
                                 input logic [20:0] kept);
    int          first;
    logic [20:0] s;
    after_edge(offset);
    test_mode = 1'b0;
    first = edges + 1;
    wait_edges(first + 22);
    for (int i = 2; i <= 22; i++) begin
      s = trace[first + i];
      check(s[EN_N] === 1'b0 && s[EN_P] === 1'b0 && s[GATE] === 1'b0 && s[CRST] === 1'b0 &&
            s[TM] === 1'b0 && s[DONE] === 1'b0, name,
            $sformatf("en_n %b, en_p %b, cnt_gate %b, cnt_rst %b, tm %b, done %b on edge %0d",
                      s[EN_N], s[EN_P], s[GATE], s[CRST], s[TM], s[DONE], i + 1));
      check(held(s) === held(kept), name,
            $sformatf("capture register moved by edge %0d after test_mode fell", i + 1));
    end
    $display("case %s: IDLE with done 0 from the 3rd edge", name);
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  logic [11:0] code_n, code_p, result;

  // Measure each ring: code, code_sel, valid, and the whole sequence
  task automatic case_normal();
    measure("normal_n", 1'b0, 1'b1, 1'b1, code_n);
    measure("normal_p", 1'b1, 1'b1, 1'b1, code_p);
  endtask

  // Restart from HOLD while done = 1: the old code stays until the new one is captured
  task automatic case_dr6_restart();
    int first;
    check(code_n != code_p, "dr6_restart", "the rings read alike, so a torn load would not show");
    set_sel(1'b0);
    check(done === 1'b1 && code === code_p, "dr6_restart", "no P code with done 1 to restart from");
    pulse(17.0, 3 * PERIOD, first);
    check_measurement("dr6_restart", first, 1'b0, 1'b1, 1'b1, 4, result);
  endtask

  // Preset released a whole cycle before the gate opens; gate 640 ns; ring on through STOP
  task automatic case_dr7_ordering();
    measure("dr7_ordering", 1'b1, 1'b1, 1'b1, result);
    check(gate_rise_at - rst_release_at == PERIOD, "dr7_ordering",
          $sformatf("preset released %.3f ns before the gate opened",
                    gate_rise_at - rst_release_at));
    check(gate_fall_at - gate_rise_at == T_ENABLE, "dr7_ordering",
          $sformatf("gate open %.3f ns", gate_fall_at - gate_rise_at));
    check(en_fall_at - gate_fall_at == PERIOD, "dr7_ordering",
          $sformatf("ring off %.3f ns after the gate closed", en_fall_at - gate_fall_at));
  endtask

  // A dead ring leaves the counter at 4095; a 7 GHz ring wraps it once
  task automatic case_dr8();
    real wrapped;
    wrapped = odd.F_P * T_ENABLE * 1.0e-9 - 1.0 - 4096.0;
    set_sel(1'b0);
    odd_die = 1'b1;
    measure("dr8_dead_ring", 1'b0, 1'b0, 1'b0, result);
    check(result === 12'd4095, "dr8_dead_ring", $sformatf("code %0d with no ring edge", result));
    measure("dr8_wrap", 1'b1, 1'b0, 1'b0, result);
    check(result >= wrapped - 1.0 && result <= wrapped + 1.0, "dr8_wrap",
          $sformatf("code %0d, expected %.2f within 1 after one wrap", result, wrapped));
    set_sel(1'b0);
    odd_die = 1'b0;
  endtask

  // Rings at 2.3 GHz and 0.28 GHz, the watchdog's limits for codes 171 to 1535, read valid
  task automatic case_watchdog_rings();
    real expected;
    limit_die = 1'b1;
    measure("watchdog_fast_ring", 1'b0, 1'b0, 1'b1, result);
    expected = limit.ring_hz(0) * T_ENABLE * 1.0e-9 - 1.0;
    check(result >= expected - 1.0 && result <= expected + 1.0, "watchdog_fast_ring",
          $sformatf("code %0d, expected %.2f within 1", result, expected));
    measure("watchdog_slow_ring", 1'b1, 1'b0, 1'b1, result);
    expected = limit.ring_hz(1) * T_ENABLE * 1.0e-9 - 1.0;
    check(result >= expected - 1.0 && result <= expected + 1.0, "watchdog_slow_ring",
          $sformatf("code %0d, expected %.2f within 1", result, expected));
    set_sel(1'b0);
    limit_die = 1'b0;
  endtask

  // Start an N measurement, stop clk_ref at after_open ns past the edge that opens its window
  // and run it again off_ns later; first is the start's first synchronised edge
  task automatic n_window_clock_stop(input realtime after_open, input realtime off_ns,
                                     output int first);
    realtime opened;
    set_sel(1'b0);
    pulse(5.0, 3 * PERIOD, first);
    wait_edges(first + 2 + 6);
    opened = edge_at[first + 2 + 6];
    #(opened + after_open - $realtime) clk_run = 1'b0;
    #(off_ns) clk_run = 1'b1;
  endtask

  // clk_ref's next edge after the window's last cycle begins comes gap ns later. A gap of 64 N
  // ring periods (87 ns) or more must clear valid; a shorter one lengthens the window.
  task automatic case_last_cycle_gap(input string name, input realtime gap,
                                     input bit expect_valid);
    int      first;
    real     expected;
    n_window_clock_stop(31 * PERIOD + 5.0, gap - 8.0, first);
    check_measurement(name, first, 1'b0, 1'b0, expect_valid, 4, result);
    if (expect_valid) begin
      expected = live_hz(1'b0) * (T_ENABLE + gap - PERIOD) * 1.0e-9 - 1.0;
      check(result >= expected - 1.0 && result <= expected + 1.0, name,
            $sformatf("code %0d, expected %.2f within 1 for the longer window", result,
                      expected));
    end
  endtask

  // sel moves 1 to 3 cycles after start: the ring at start is measured
  task automatic case_dr9_sel_moves();
    int first;
    for (int n = 1; n <= 3; n++) begin
      logic ring;
      ring = n[0];
      set_sel(ring);
      after_edge(9.0);
      start = 1'b1;
      first = edges + 1;
      #(n * PERIOD) sel = ~ring;
      #((4 - n) * PERIOD) start = 1'b0;
      check_measurement($sformatf("dr9_sel_moves_%0d_cycles", n), first, ring, 1'b1, 1'b1, 4,
                        result);
    end
  endtask

  // sel moves exactly 1 cycle before start: the new ring is measured
  task automatic case_dr9_sel_before();
    int first;
    set_sel(1'b0);
    after_edge(3.0);
    sel = 1'b1;
    #(PERIOD) start = 1'b1;
    first = edges + 1;
    #(3 * PERIOD) start = 1'b0;
    check_measurement("dr9_sel_before", first, 1'b1, 1'b1, 1'b1, 4, result);
  endtask

  // A start during COUNT, with sel moved, is ignored: one measurement of the first ring
  task automatic case_dr9_start_in_count();
    int first;
    set_sel(1'b0);
    pulse(5.0, 3 * PERIOD, first);
    wait_edges(first + 2 + 16);
    after_edge(7.0);
    sel = 1'b1;
    start = 1'b1;
    #(3 * PERIOD) start = 1'b0;
    check_measurement("dr9_start_in_count", first, 1'b0, 1'b1, 1'b1, 20, result);
    set_sel(1'b0);
  endtask

  // start at its limits: high for exactly 2 cycles, and low for exactly 2 cycles after a start
  // held through a whole measurement, at several phases to the clock
  task automatic case_start_limits();
    realtime offsets [0:3];
    int      first;
    string   tag;
    offsets = '{0.5, 3.0, 9.9, 17.0};
    for (int n = 0; n < 4; n++) begin
      tag = $sformatf("%.1fns", offsets[n]);
      set_sel(n[0]);
      pulse(offsets[n], 2 * PERIOD, first);
      check_measurement({"start_high_2_cycles_", tag}, first, n[0], 1'b1, 1'b1, 4, result);

      after_edge(offsets[n]);
      start = 1'b1;
      first = edges + 1;
      check_measurement({"start_held_", tag}, first, n[0], 1'b1, 1'b1, 4, result);
      after_edge(offsets[n]);
      start = 1'b0;
      #(2 * PERIOD) start = 1'b1;
      first = edges + 1;
      #(2 * PERIOD) start = 1'b0;
      check_measurement({"start_low_2_cycles_", tag}, first, n[0], 1'b1, 1'b1, 4, result);
    end
  endtask

  // Test mode aborts a measurement, runs the P ring, and returns to IDLE with the register kept
  task automatic case_test_mode();
    int          first;
    logic [20:0] kept;
    set_sel(1'b1);
    kept = outputs();
    pulse(5.0, 3 * PERIOD, first);
    wait_edges(first + 2 + 16);
    after_edge(3.0);
    test_mode = 1'b1;
    first = edges + 1;
    check_test_entry("test_mode_abort", first, 1'b1);
    check_test_out("test_mode_p", 1'b1, edge_at[first + 8], 3);
    leave_test_mode("test_mode_exit", 9.9, kept);
  endtask

  // sel moves in test mode: test_out follows the new ring from the 9th edge after the move
  task automatic case_test_mode_sel();
    int          first;
    logic [20:0] kept;
    set_sel(1'b0);
    kept = outputs();
    after_edge(0.5);
    test_mode = 1'b1;
    first = edges + 1;
    check_test_entry("test_mode_n", first, 1'b0);
    check_test_out("test_mode_n", 1'b0, edge_at[first + 8], 2);
    after_edge(9.9);
    sel = 1'b1;
    first = edges + 1;
    check_test_entry("test_mode_sel_to_p", first, 1'b1);
    check_test_out("test_mode_sel_to_p", 1'b1, edge_at[first + 8], 3);
    after_edge(17.0);
    sel = 1'b0;
    first = edges + 1;
    check_test_entry("test_mode_sel_to_n", first, 1'b0);
    check_test_out("test_mode_sel_to_n", 1'b0, edge_at[first + 8], 3);
    leave_test_mode("test_mode_sel_exit", 3.0, kept);
  endtask

  // A start that rises well inside test mode is ignored
  task automatic case_test_mode_start();
    int          first;
    logic [20:0] kept;
    set_sel(1'b0);
    kept = outputs();
    after_edge(3.0);
    test_mode = 1'b1;
    repeat (20) @(posedge clk_ref);
    pulse(9.9, 3 * PERIOD, first);
    repeat (10) @(posedge clk_ref);
    leave_test_mode("test_mode_start_ignored", 0.5, kept);
  endtask

  // start rising with test_mode's fall, or 1 or 2 cycles later, runs a measurement
  task automatic case_r5();
    int first;
    for (int n = 0; n <= 2; n++) begin
      set_sel(n[0]);
      after_edge(7.0);
      test_mode = 1'b1;
      repeat (12) @(posedge clk_ref);
      after_edge(7.0);
      test_mode = 1'b0;
      #(n * PERIOD) start = 1'b1;
      first = edges + 1;
      #(3 * PERIOD) start = 1'b0;
      check_measurement($sformatf("r5_start_%0d_cycles_after_test_mode", n), first, n[0], 1'b1,
                        1'b1, 4, result);
    end
  endtask

  // start rises 0.1 ns before a rising edge and test_mode falls 0.1 ns after it, so start is
  // synchronised a cycle before the fall; the launch follows test_mode's fall by 3 edges
  task automatic case_r5_straddle();
    int first;
    set_sel(1'b1);
    after_edge(7.0);
    test_mode = 1'b1;
    repeat (12) @(posedge clk_ref);
    after_edge(PERIOD - 0.1);
    start = 1'b1;
    #0.2 test_mode = 1'b0;
    first = edges + 1;
    #(3 * PERIOD) start = 1'b0;
    check_measurement("r5_start_straddles_edge", first, 1'b1, 1'b1, 1'b1, 4, result);
  endtask

  // clk_ref stops after its edge 200 ns into the N window, and its next edge comes stop_us
  // later; the ring runs on, so valid must be 0
  task automatic case_r1(input int stop_us);
    int first;
    n_window_clock_stop(205.0, stop_us * 1000.0 - 14.0, first);
    check_measurement($sformatf("r1_stop_%0dus", stop_us), first, 1'b0, 1'b0, 1'b0, 4, result);
    check(gate_fall_at - gate_rise_at == T_ENABLE + stop_us * 1000.0 - PERIOD,
          $sformatf("r1_stop_%0dus", stop_us),
          $sformatf("gate open %.3f ns, so the clock did not stop as meant",
                    gate_fall_at - gate_rise_at));
  endtask

  // rst_n with clk_ref stopped in the window: rings off and register cleared without a clock
  task automatic case_reset_stopped();
    int first;
    set_sel(1'b1);
    pulse(5.0, 3 * PERIOD, first);
    wait_edges(first + 2 + 16);
    #3 clk_run = 1'b0;
    #100 rst_n = 1'b0;
    #1;
    check(en_n === 1'b0 && en_p === 1'b0 && cnt_gate === 1'b0 && cnt_rst === 1'b1 && tm === 1'b0,
          "reset_stopped_clock", $sformatf("en_n %b, en_p %b, cnt_gate %b, cnt_rst %b, tm %b",
                                           en_n, en_p, cnt_gate, cnt_rst, tm));
    check(done === 1'b0 && valid === 1'b0 && code === 12'd0 && code_sel === 1'b0 && sel_o === 1'b0,
          "reset_stopped_clock", $sformatf("done %b, valid %b, code %0d, code_sel %b, sel_o %b",
                                           done, valid, code, code_sel, sel_o));
    #200 resume_clock();
    repeat (3) @(posedge clk_ref);
    #7 rst_n = 1'b1;
    $display("case reset_stopped_clock: rings off and register cleared 1 ns after rst_n fell");
    measure("reset_then_measure", 1'b0, 1'b1, 1'b1, result);
  endtask

  // Thermometer mode: a measurement launched with therm = 1 counts the P ring for THERM_WINDOW
  // cycles, and its code must lie within 1 of hz x 1280 ns - 1
  task automatic check_therm_code(input string name, input real hz, input realtime open_ns,
                                  input logic [11:0] result);
    real expected;
    expected = hz * open_ns * 1.0e-9 - 1.0;
    check(result >= expected - 1.0 && result <= expected + 1.0, name,
          $sformatf("code %0d, expected %.2f within 1 for a %.0f ns window", result, expected,
                    open_ns));
    $display("case %s: code %0d, expected %.2f for the P ring at %.2f MHz", name, result,
             expected, hz / 1.0e6);
  endtask

  // One thermometer measurement on a plain start pulse, with sel at ring_sel
  task automatic measure_therm(input string name, input logic ring_sel, input real hz,
                               output logic [11:0] result);
    int first;
    set_sel(ring_sel);
    pulse(5.0, 3 * PERIOD, first);
    check_measurement(name, first, 1'b1, 1'b0, 1'b1, 4, result, THERM_WINDOW);
    check_therm_code(name, hz, THERM_WINDOW * PERIOD, result);
  endtask

  // Enter the mode from a normal measurement, with sel at either ring
  task automatic case_therm_enter();
    check(therm === 1'b0 && done === 1'b1, "therm_enter", "no normal measurement before the mode");
    set_therm(1'b1);
    measure_therm("therm_enter", 1'b1, live_hz(1'b1), result);
    check(gate_rise_at - rst_release_at == PERIOD, "therm_enter",
          $sformatf("preset released %.3f ns before the gate opened",
                    gate_rise_at - rst_release_at));
    check(gate_fall_at - gate_rise_at == THERM_WINDOW * PERIOD, "therm_enter",
          $sformatf("gate open %.3f ns", gate_fall_at - gate_rise_at));
    check(en_fall_at - gate_fall_at == PERIOD, "therm_enter",
          $sformatf("ring off %.3f ns after the gate closed", en_fall_at - gate_fall_at));
    measure_therm("therm_sel_ignored", 1'b0, live_hz(1'b1), result);
  endtask

  // The P ring at the ends of the mode's range
  task automatic case_therm_rings();
    slow_die = 1'b1;
    measure_therm("therm_200mhz", 1'b1, slow.ring_hz(1), result);
    slow_die = 1'b0;
    fast_die = 1'b1;
    measure_therm("therm_700mhz", 1'b0, fast.ring_hz(1), result);
    fast_die = 1'b0;
  endtask

  // Start a thermometer measurement, stop clk_ref at after_open ns past the edge that opens its
  // window and run it again off_ns later
  task automatic therm_window_clock_stop(input realtime after_open, input realtime off_ns,
                                         output int first);
    realtime opened;
    set_sel(1'b1);
    pulse(5.0, 3 * PERIOD, first);
    wait_edges(first + 2 + 6);
    opened = edge_at[first + 2 + 6];
    #(opened + after_open - $realtime) clk_run = 1'b0;
    #(off_ns) clk_run = 1'b1;
  endtask

  // clk_ref stops 600 ns into the window for 2 us: valid must be 0 at either end of the range
  task automatic case_therm_stop();
    int first;
    for (int n = 0; n < 2; n++) begin
      string name;
      name = n ? "therm_stop_2us_700mhz" : "therm_stop_2us_200mhz";
      slow_die = !n;
      fast_die = n;
      therm_window_clock_stop(605.0, 2000.0 - 14.0, first);
      check_measurement(name, first, 1'b1, 1'b0, 1'b0, 4, result, THERM_WINDOW);
      check(gate_fall_at - gate_rise_at == THERM_WINDOW * PERIOD + 2000.0 - PERIOD, name,
            $sformatf("gate open %.3f ns, so the clock did not stop as meant",
                      gate_fall_at - gate_rise_at));
    end
    slow_die = 1'b0;
    fast_die = 1'b0;
  endtask

  // At 200 MHz a gap in the window's last cycle of 40 ring periods (200 ns) passes and
  // lengthens the window, and one of 68 (340 ns) clears valid
  task automatic case_therm_gap(input string name, input realtime gap, input bit expect_valid);
    int first;
    slow_die = 1'b1;
    therm_window_clock_stop((THERM_WINDOW - 1) * PERIOD + 5.0, gap - 8.0, first);
    check_measurement(name, first, 1'b1, 1'b0, expect_valid, 4, result, THERM_WINDOW);
    if (expect_valid)
      check_therm_code(name, slow.ring_hz(1), THERM_WINDOW * PERIOD + gap - PERIOD, result);
    slow_die = 1'b0;
  endtask

  // Test mode keeps priority over the mode and runs the ring that sel names
  task automatic case_therm_test_mode();
    int          first;
    logic [20:0] kept;
    set_sel(1'b0);
    kept = outputs();
    after_edge(3.0);
    test_mode = 1'b1;
    first = edges + 1;
    check_test_entry("therm_test_mode", first, 1'b0);
    check_test_out("therm_test_mode", 1'b0, edge_at[first + 8], 2);
    leave_test_mode("therm_test_mode_exit", 9.9, kept);
  endtask

  // Leave the mode: the next measurements are normal ones of the ring that sel names
  task automatic case_therm_exit();
    set_therm(1'b0);
    measure("therm_exit_n", 1'b0, 1'b1, 1'b1, result);
    check(gate_fall_at - gate_rise_at == T_ENABLE, "therm_exit_n",
          $sformatf("gate open %.3f ns", gate_fall_at - gate_rise_at));
    measure("therm_exit_p", 1'b1, 1'b1, 1'b1, result);
  endtask

  // ---------------------------------------------------------------------------
  initial begin : run
    $display("rings from the model: N %.4f MHz, P %.4f MHz", live_hz(1'b0) / 1.0e6,
             live_hz(1'b1) / 1.0e6);

    // Reset for 3 cycles
    #1 rst_n = 1'b0;
    #1 monitor_on = 1'b1;
    repeat (3) @(posedge clk_ref);
    #7 rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);

    case_normal();
    case_dr6_restart();
    case_dr7_ordering();
    case_dr8();
    case_dr9_sel_moves();
    case_dr9_sel_before();
    case_dr9_start_in_count();
    case_start_limits();
    case_test_mode();
    case_test_mode_sel();
    case_test_mode_start();
    case_r5();
    case_r5_straddle();
    case_r1(2);
    case_r1(6);
    case_r1(9);
    case_watchdog_rings();
    case_last_cycle_gap("watchdog_gap_40ns", 40.0, 1'b1);
    case_last_cycle_gap("watchdog_gap_100ns", 100.0, 1'b0);
    measure("r1_next_measurement", 1'b0, 1'b1, 1'b1, result);
    case_reset_stopped();
    case_therm_enter();
    case_therm_rings();
    case_therm_stop();
    case_therm_gap("therm_gap_200ns", 200.0, 1'b1);
    case_therm_gap("therm_gap_340ns", 340.0, 1'b0);
    case_therm_test_mode();
    case_therm_exit();

    $display("checks run: %0d, rising clk_ref edges: %0d", checks, edges);
    $display("failures = %0d", failures);
    $finish;
  end

  // Bound the run by reference cycles
  initial begin
    #(LIMIT_CYCLES * PERIOD);
    $display("ctrl_tb: not finished after %0d reference cycles", LIMIT_CYCLES);
    $fatal(1);
  end

endmodule
