`timescale 1ns/1ps
// codmon_ctrl: sequencer, synchronisers and capture register of the Codmon process monitor.
//
// clk_ref is the 50 MHz reference (20 ns); every time below is in clk_ref cycles.
//
// Sequence of one measurement (state: cycles, outputs during the state):
//   IDLE               rings off, gate closed, counter not preset (it holds its code)
//   SETUP  6 cycles    selected ring on; cnt_rst = 1 in cycles 1 to 5, 0 in cycle 6, so the
//                      preset is released a whole cycle before the gate opens
//   COUNT  32 cycles   cnt_gate = 1: t_enable = 32 x 20 ns = 640 ns
//   STOP   1 cycle     gate closed, ring still on, so the last pulse is not cut
//   HOLD               ring off; on entry code <= q, code_sel <= selected ring, valid is
//                      loaded; done rises one cycle later and stays 1 until the next start
//
// Pins:
//   rst_n      asynchronous assert, synchronous release (2-flop reset synchroniser): rings
//              off, counter preset (cnt_rst = 1), done = valid = 0, code = 0.
//   start      asynchronous; passes a 2-flop synchroniser. A rising edge in IDLE or HOLD
//              starts one measurement; a rising edge during a measurement or in test mode
//              is ignored. Rule: start stays high for at least 2 clk_ref cycles, and low
//              for at least 2 clk_ref cycles before each rising edge.
//   sel        0 = N ring, 1 = P ring; 2-flop synchroniser, the same stage count as start.
//              Rule: sel stable from 1 clk_ref cycle before the rising edge of start to 3
//              cycles after it.
//   test_mode  asynchronous tester pin; 2-flop synchroniser. Aborts any measurement; the
//              selected ring runs, the counter is preset for 5 cycles and released for 1,
//              then the gate opens and stays open; tm = 1 for the whole of test mode, so
//              test_out = q5. The selected-ring flop follows synchronised sel: a change of
//              sel runs the entry sequence again for the new ring. The gate opens on the
//              9th rising clk_ref edge after a test_mode rise or a sel change at the pin
//              (8 to 9 cycles later; one cycle more if the first synchroniser flop goes
//              metastable); test_out is f_osc/64 of the new ring from then on. Leaving test
//              mode returns to IDLE with done = 0, rings off and the gate closed; the
//              capture register keeps its contents.
//   done       falls on the 3rd rising clk_ref edge after start rises at the pin (2 to 3
//              cycles); code, code_sel and valid are loaded only while done = 0.
//   valid      q11 (asynchronous) passes a 2-flop synchroniser. valid = 1 when the
//              synchronised q11 fell exactly once (the first counted edge, 4095 -> 0)
//              during COUNT and STOP; a dead ring (no fall) or a wrap (a second fall)
//              gives 0. Falls are seen up to the q11 sample taken at the 31st edge of
//              COUNT, that is until one cycle before the gate closes.
//
// Every output comes straight from a flop. One flop (sel_o) holds the selected ring; en_n and
// en_p are flops loaded on the same edge from the same next values, so that always
// en_n = ring_on & ~sel_o and en_p = ring_on & sel_o.

module codmon_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        sel,
    input  logic        test_mode,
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

  localparam logic [4:0] SETUP_LAST = 5'd5;   // SETUP and TSETUP: cycles 1 to 6
  localparam logic [4:0] PRESET_LAST = 5'd4;  // cnt_rst = 1 in cycles 1 to 5
  localparam logic [4:0] COUNT_LAST = 5'd31;  // COUNT: cycles 1 to 32

  // Reset synchroniser: asynchronous assert, release two edges after rst_n rises.
  logic [1:0] rst_sync;
  logic       rst_ni;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_ni = rst_sync[1];

  // Input synchronisers (2 flops each, side by side) and the q11 synchroniser.
  logic [2:0] in_m, in_s;    // {test_mode, sel, start}: first and second stage
  logic       start_d;       // synchronised start one cycle earlier (edge detect)
  logic       q11_m, q11_s;  // q11: first and second stage
  logic       q11_d;         // synchronised q11 one cycle earlier (fall detect)

  always_ff @(posedge clk_ref or negedge rst_ni)
    if (!rst_ni) begin
      in_m    <= 3'b000;
      in_s    <= 3'b000;
      start_d <= 1'b0;
      q11_m   <= 1'b0;
      q11_s   <= 1'b0;
      q11_d   <= 1'b0;
    end else begin
      in_m    <= {test_mode, sel, start};
      in_s    <= in_m;
      start_d <= in_s[0];
      q11_m   <= q[11];
      q11_s   <= q11_m;
      q11_d   <= q11_s;
    end

  logic start_s, sel_s, tm_s, start_rise, q11_fall;
  assign start_s    = in_s[0];
  assign sel_s      = in_s[1];
  assign tm_s       = in_s[2];
  assign start_rise = start_s & ~start_d;
  assign q11_fall   = q11_d & ~q11_s;

  // Sequencer: next values of the state, the cycle counter and every output flop.
  state_t     state, state_d;
  logic [4:0] cyc, cyc_d;       // cycle in the state, 0 for its first cycle
  logic [1:0] falls, falls_d;   // synchronised q11 falls in this measurement (saturates at 2)
  logic       sel_d, ring_d, rst_d, gate_d, tm_d, done_d, capture;

  always_comb begin
    state_d = state;
    cyc_d   = cyc + 5'd1;
    falls_d = falls;
    sel_d   = sel_o;
    ring_d  = 1'b0;
    rst_d   = 1'b0;
    gate_d  = 1'b0;
    tm_d    = 1'b0;
    done_d  = done;
    capture = 1'b0;

    if (tm_s) begin
      // Test mode: enter, or enter again when the synchronised sel differs from the ring.
      tm_d   = 1'b1;
      done_d = 1'b0;
      ring_d = 1'b1;
      sel_d  = sel_s;
      if ((state != TSETUP && state != TRUN) || sel_s != sel_o) begin
        state_d = TSETUP;
        cyc_d   = 5'd0;
        rst_d   = 1'b1;
      end else if (state == TSETUP) begin
        if (cyc == SETUP_LAST) begin
          state_d = TRUN;
          gate_d  = 1'b1;
        end else begin
          rst_d = (cyc < PRESET_LAST);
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
          if (start_rise) begin
            state_d = SETUP;
            cyc_d   = 5'd0;
            falls_d = 2'd0;
            sel_d   = sel_s;
            ring_d  = 1'b1;
            rst_d   = 1'b1;
            done_d  = 1'b0;
          end
        end
        SETUP: begin
          ring_d = 1'b1;
          if (cyc == SETUP_LAST) begin
            state_d = COUNT;
            cyc_d   = 5'd0;
            gate_d  = 1'b1;
          end else begin
            rst_d = (cyc < PRESET_LAST);
          end
        end
        COUNT: begin
          ring_d = 1'b1;
          if (q11_fall && falls != 2'd2) falls_d = falls + 2'd1;
          if (cyc == COUNT_LAST) begin
            state_d = STOP;
            cyc_d   = 5'd0;
          end else begin
            gate_d = 1'b1;
          end
        end
        STOP: begin
          if (q11_fall && falls != 2'd2) falls_d = falls + 2'd1;
          state_d = HOLD;
          cyc_d   = 5'd0;
          capture = 1'b1;
        end
        default: begin  // TSETUP or TRUN after test_mode fell: back to IDLE
          state_d = IDLE;
          cyc_d   = 5'd0;
          done_d  = 1'b0;
        end
      endcase
    end
  end

  always_ff @(posedge clk_ref or negedge rst_ni)
    if (!rst_ni) begin
      state    <= IDLE;
      cyc      <= 5'd0;
      falls    <= 2'd0;
      sel_o    <= 1'b0;
      en_n     <= 1'b0;
      en_p     <= 1'b0;
      cnt_rst  <= 1'b1;
      cnt_gate <= 1'b0;
      tm       <= 1'b0;
      done     <= 1'b0;
      code     <= 12'd0;
      code_sel <= 1'b0;
      valid    <= 1'b0;
    end else begin
      state    <= state_d;
      cyc      <= cyc_d;
      falls    <= falls_d;
      sel_o    <= sel_d;
      en_n     <= ring_d & ~sel_d;
      en_p     <= ring_d & sel_d;
      cnt_rst  <= rst_d;
      cnt_gate <= gate_d;
      tm       <= tm_d;
      done     <= done_d;
      if (capture) begin
        code     <= q;
        code_sel <= sel_o;
        valid    <= (falls_d == 2'd1);
      end
    end

endmodule
