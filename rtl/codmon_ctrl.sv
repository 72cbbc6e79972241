`timescale 1ns/1ps
// Codmon sequencer and capture register

module codmon_ctrl #(
    parameter int COUNT_CYCLES = 32,  // window of a normal measurement (clk_ref cycles)
    parameter int THERM_CYCLES = 64   // window of a thermometer measurement
) (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        sel,
    input  logic        test_mode,
    input  logic        therm,
    input  logic [11:0] q,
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

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    SETUP  = 3'd1,
    COUNT  = 3'd2,
    STOP   = 3'd3,
    HOLD   = 3'd4,
    TSETUP = 3'd5,  // test-mode entry: the same 6 cycles as SETUP
    TRUN   = 3'd6   // test mode, gate open
  } state_t;

  // Cycle counter width: enough for either window
  localparam int WINDOW_MAX = (THERM_CYCLES > COUNT_CYCLES) ? THERM_CYCLES : COUNT_CYCLES;
  localparam int CYC_BITS = ($clog2(WINDOW_MAX) > 4) ? $clog2(WINDOW_MAX) : 4;

  // Code of cycle index (0 for the first cycle of a state) in the cycle counter
  function automatic logic [CYC_BITS-1:0] cycle_code(input int index);
    logic [CYC_BITS-1:0] count;
    count = CYC_BITS'(index);
    return {count[CYC_BITS-1:3], count[2:0] ^ {1'b0, count[2:1]}};
  endfunction

  // Last cycles: cycle 6 of SETUP and TSETUP, and the last of each window
  localparam logic [CYC_BITS-1:0] SETUP_LAST = cycle_code(5);
  localparam logic [CYC_BITS-1:0] COUNT_LAST = cycle_code(COUNT_CYCLES - 1);
  localparam logic [CYC_BITS-1:0] THERM_LAST = cycle_code(THERM_CYCLES - 1);
  localparam logic [1:0]          QUIET_LAST = 2'd3;  // stall after 3 quiet compares

  // Reset synchroniser: asynchronous assert, release two edges after rst_n rises. Its clock
  // stops once the release has passed, and the assert of rst_n opens it again. That opening
  // takes no account of clk_ref, so the gate may pass a short pulse then, but only to these
  // two flops, which rst_n holds cleared.
  logic [1:0] rst_sync;
  logic       rst_ni, reset_clk;

  codmon_clock_gate reset_gate (.clk(clk_ref), .enable(~rst_sync[1]), .gated(reset_clk));

  always_ff @(posedge reset_clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_ni = rst_sync[1];

  // Input synchronisers (2 flops each, side by side)
  logic [3:0] in_m, in_s;    // {therm, test_mode, sel, start}: first and second stage
  logic [1:0] start_d;       // synchronised start one and two cycles earlier (edge detect)

  always_ff @(posedge clk_ref or negedge rst_ni)
    if (!rst_ni) begin
      in_m    <= 4'b0000;
      in_s    <= 4'b0000;
      start_d <= 2'b00;
    end else begin
      in_m    <= {therm, test_mode, sel, start};
      in_s    <= in_m;
      start_d <= {start_d[0], in_s[0]};
    end

  logic start_s, sel_s, tm_s, therm_s, start_rise, start_late;
  assign start_s    = in_s[0];
  assign sel_s      = in_s[1];
  assign tm_s       = in_s[2];
  assign therm_s    = in_s[3];
  assign start_rise = start_s & ~start_d[0];
  assign start_late = start_s & ~start_d[1];  // rose in this cycle or the one before

  // Cycle counter: cyc[2:0] in Gray code as the watchdog's heartbeat, binary above it
  logic [CYC_BITS-1:0] cyc, cyc_d, cyc_next;
  logic [2:0]          heartbeat, gray_next;
  logic                preset_cycle;  // cycles 1 to 4, so that cnt_rst = 1 in cycles 1 to 5

  // Step the Gray count: bit 0 on even parity, else the bit above the lowest 1
  assign gray_next    = cyc[2:0] ^ ((~^cyc[2:0]) ? 3'b001 : cyc[0] ? 3'b010 : 3'b100);
  assign heartbeat    = cyc[2:0];
  assign cyc_next     = {cyc[CYC_BITS-1:3] + (CYC_BITS-3)'(cyc[2:0] == 3'b100), gray_next};
  assign preset_cycle = (cyc[CYC_BITS-1:2] == '0);

  // Ring side: clock watchdog and q11 fall count
  logic       ring_arm;      // 0 clears the ring side: preset and test mode
  logic [2:0] beat_m, beat_s, beat_last;  // heartbeat on q3 rises: synchroniser, previous value
  logic [1:0] quiet;         // compares in a row that found the heartbeat unchanged
  logic [2:0] run_s, run_m;  // the same with the compares still in the synchroniser
  logic       stall;
  logic [1:0] q11_falls;     // saturates at 2

  // Watchdog: the heartbeat is Gray-coded, so a read during a step sees one of two neighbours.
  // Its 8 values let a ring as slow as 0.114 GHz (q3 rises 140 ns apart) read a new value on
  // every rise. Clear to 100, a value the heartbeat takes only 140 ns after the gate opens,
  // so that the first read never matches the cleared stages.
  always_ff @(posedge q[3] or negedge ring_arm)
    if (!ring_arm) begin
      beat_m    <= 3'b100;
      beat_s    <= 3'b100;
      beat_last <= 3'b100;
      quiet     <= 2'd0;
    end else begin
      beat_m    <= heartbeat;
      beat_s    <= beat_m;
      beat_last <= beat_s;
      if (quiet != QUIET_LAST) quiet <= run_s[1:0];
    end

  // Count the last two compares too when HOLD entry reads stall, because the counter stops
  // before they reach quiet.
  assign run_s = (beat_s == beat_last) ? {1'b0, quiet} + 3'd1 : 3'd0;
  assign run_m = (beat_m == beat_s) ? run_s + 3'd1 : 3'd0;
  assign stall = (quiet == QUIET_LAST) | (run_s >= {1'b0, QUIET_LAST}) |
                 (run_m >= {1'b0, QUIET_LAST});

  // q11 fall count
  always_ff @(negedge q[11] or negedge ring_arm)
    if (!ring_arm)               q11_falls <= 2'd0;
    else if (q11_falls != 2'd2)  q11_falls <= q11_falls + 2'd1;

  // Sequencer: next values of the state, the cycle counter and every output flop
  state_t              state, state_d;
  logic                therm_on;  // the measurement runs in thermometer mode
  logic                sel_d, therm_d, ring_d, rst_d, gate_d, tm_d, done_d, capture, launch;
  logic [CYC_BITS-1:0] count_last;

  assign count_last = therm_on ? THERM_LAST : COUNT_LAST;

  always_comb begin
    state_d = state;
    cyc_d   = cyc_next;
    sel_d   = sel_o;
    therm_d = therm_on;
    ring_d  = 1'b0;
    rst_d   = 1'b0;
    gate_d  = 1'b0;
    tm_d    = 1'b0;
    done_d  = done;
    capture = 1'b0;
    launch  = 1'b0;

    if (tm_s) begin
      // Test mode: enter, or enter again when the synchronised sel differs from the ring.
      tm_d   = 1'b1;
      done_d = 1'b0;
      ring_d = 1'b1;
      sel_d  = sel_s;
      if ((state != TSETUP && state != TRUN) || sel_s != sel_o) begin
        state_d = TSETUP;
        cyc_d   = '0;
        rst_d   = 1'b1;
      end else if (state == TSETUP) begin
        if (cyc == SETUP_LAST) begin
          state_d = TRUN;
          gate_d  = 1'b1;
        end else begin
          rst_d = preset_cycle;
        end
      end else begin
        gate_d = 1'b1;
        cyc_d  = cyc;
      end
    end else begin
      case (state)
        IDLE, HOLD: begin
          cyc_d = cyc;
          if (state == HOLD) done_d = 1'b1;
          launch = start_rise;
        end
        SETUP: begin
          ring_d = 1'b1;
          if (cyc == SETUP_LAST) begin
            state_d = COUNT;
            cyc_d   = '0;
            gate_d  = 1'b1;
          end else begin
            rst_d = preset_cycle;
          end
        end
        COUNT: begin
          ring_d = 1'b1;
          if (cyc == count_last) begin
            state_d = STOP;
            cyc_d   = '0;
          end else begin
            gate_d = 1'b1;
          end
        end
        STOP: begin
          state_d = HOLD;
          cyc_d   = '0;
          capture = 1'b1;
        end
        default: begin
          // Leave test mode for IDLE, or straight for SETUP when start rose with the fall.
          state_d = IDLE;
          cyc_d   = '0;
          done_d  = 1'b0;
          launch  = start_late;
        end
      endcase

      // Launch: thermometer mode measures the P ring, whatever sel says
      if (launch) begin
        state_d = SETUP;
        cyc_d   = '0;
        sel_d   = sel_s | therm_s;
        therm_d = therm_s;
        ring_d  = 1'b1;
        rst_d   = 1'b1;
        done_d  = 1'b0;
      end
    end
  end

  // Clock gates: open for an edge only when it changes the flops behind them
  logic seq_clk, timer_clk, capture_clk;
  logic seq_change, timer_change;

  assign seq_change = (state_d != state) | (sel_d != sel_o) | (therm_d != therm_on) |
                      ((ring_d & ~sel_d) != en_n) | ((ring_d & sel_d) != en_p) |
                      (rst_d != cnt_rst) | (gate_d != cnt_gate) | (tm_d != tm) |
                      (~(rst_d | tm_d) != ring_arm) | (done_d != done);
  assign timer_change = (cyc_d != cyc);

  codmon_clock_gate seq_gate (.clk(clk_ref), .enable(seq_change), .gated(seq_clk));
  codmon_clock_gate timer_gate (.clk(clk_ref), .enable(timer_change), .gated(timer_clk));
  codmon_clock_gate capture_gate (.clk(clk_ref), .enable(capture), .gated(capture_clk));

  // Sequencer flops
  always_ff @(posedge seq_clk or negedge rst_ni)
    if (!rst_ni) begin
      state    <= IDLE;
      sel_o    <= 1'b0;
      therm_on <= 1'b0;
      en_n     <= 1'b0;
      en_p     <= 1'b0;
      cnt_rst  <= 1'b1;
      cnt_gate <= 1'b0;
      tm       <= 1'b0;
      ring_arm <= 1'b0;
      done     <= 1'b0;
    end else begin
      state    <= state_d;
      sel_o    <= sel_d;
      therm_on <= therm_d;
      en_n     <= ring_d & ~sel_d;
      en_p     <= ring_d & sel_d;
      cnt_rst  <= rst_d;
      cnt_gate <= gate_d;
      tm       <= tm_d;
      ring_arm <= ~(rst_d | tm_d);
      done     <= done_d;
    end

  // Cycle counter
  always_ff @(posedge timer_clk or negedge rst_ni)
    if (!rst_ni) cyc <= '0;
    else         cyc <= cyc_d;

  // Capture register, loaded on HOLD entry
  // AND the counter's bits with capture, to stop their ring-rate toggles short of the flops.
  // q11_falls and stall are static a few ring periods after the gate closes, so HOLD entry
  // reads them without synchronisers.
  always_ff @(posedge capture_clk or negedge rst_ni)
    if (!rst_ni) begin
      code     <= 12'd0;
      code_sel <= 1'b0;
      valid    <= 1'b0;
    end else begin
      code     <= q & {12{capture}};
      code_sel <= sel_o;
      valid    <= (q11_falls == 2'd1) & ~stall;
    end

endmodule

// Clock gate: a latch open while clk is low, then an AND, so that only whole pulses pass
module codmon_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  logic open;

  always_latch
    if (!clk) open = enable;

  assign gated = clk & open;
`endif

endmodule
