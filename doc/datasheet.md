# Codmon process monitor

Codmon is a process monitor macro for IHP SG13G2 (sg13_lv devices, 1.2 V). It reads the speed
of the die's NMOS and PMOS devices as two independent 12-bit codes. Each code counts the
falling edges of a ring oscillator whose delay cells have a single active device polarity (an
NMOS pull-down, or a PMOS pull-up, against an rppd resistor) during 32 cycles of a 50 MHz
reference. Power-management firmware places the die on the corner map below from the code
pair and sets the supply under dynamic voltage scaling. A tester reads the selected ring
divided by 64 on a test pin.

The macro contains the drawn ring pair (ro_pair), a transmission-gate selector, a clock gate,
a 12-bit ripple counter, the test-pin driver and the controller (rtl/codmon_ctrl.sv, on
sg13g2_stdcell). Only one ring runs at a time.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V), one domain |
| clk_ref | in | 50 MHz reference, the time base of every code |
| rst_n | in | asynchronous assert, synchronous release: rings off, counter preset, done = valid = 0 |
| start | in | asynchronous; a rising edge starts one measurement, ignored while one runs or in test mode |
| sel | in | 0 selects the N ring, 1 the P ring |
| test_mode | in | asynchronous tester pin: aborts a measurement, the selected ring runs, test_out = f_osc/64 |
| code[11:0] | out | the last code, held in a capture register |
| code_sel | out | the ring that made the code (0 = N, 1 = P) |
| valid | out | 1 when the code had its first edge, did not wrap and clk_ref did not stop |
| done | out | 1 while the capture register holds a finished measurement |
| test_out | out | f_osc/64 in test mode, 0 otherwise; drives 0.5 pF |

## Timing

All times are in clk_ref cycles (20 ns).

| parameter | value |
|---|---|
| window (t_enable) | 32 cycles, 640 ns |
| start to done falling | 2 to 3 cycles |
| start to done rising | about 42 cycles (0.84 us): 2 to 3 for the synchroniser, 6 SETUP, 32 COUNT, 1 STOP, 1 capture |
| start high, start low before each rise | at least 2 cycles each |
| sel stable | from 1 cycle before start rises to 3 cycles after |
| test_mode or sel change to the new ring at test_out | the 9th clk_ref edge after the change at the pin |
| rst_n | asserted before clk_ref stops, held until clk_ref runs again |

code, code_sel and valid change only while done = 0. A start held high while rst_n is released
starts a measurement. Firmware uses a code only when valid = 1 and it lies between 200 and 3500.

## Operating range

| condition | range |
|---|---|
| supply | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| process corners judged | tt (1.2 V, 27 C), ss (1.08 V, -40 C), ff (1.32 V, 125 C), sf and fs (1.2 V, 27 C) |
| rppd | typical model in every corner; its own spread is reported below |

## Transfer function

The code is the number of falling edges of the selected ring in the window, minus one, because
the counter is preset to 4095:

    f_code = (code + 1) / 640 ns

The codes are raw, with no trim.

FIGURES_AND_TABLES

## Using the model in a DVS simulation

model/codmon_model.sv is a real-number SystemVerilog model of both rings, the selector, the
clock gate, the ripple counter and the test pin. It has the analog macro's pins toward the
controller, and two real inputs, vdd (V) and temp (C), which it reads at every half period of
the ring, so a supply ramp moves the code as it happens. Each ring's frequency is

    f = F (1 + K_V dV + K_T dT + K_VT dV dT) (1 + sigma z),   dV = vdd - 1.2 V,  dT = temp - 27 C

where z is a standard normal draw made once per instance from its SEED (SEED = 0 gives the
nominal die). The defaults are the tt fit; the model bench fits them again at every corner,
and the fitted values of each corner are in the table of the model section above. At
vdd = V_THERM (0.75 V) the P ring follows the thermometer line instead. The model runs in Icarus
Verilog 13 (`iverilog -g2012`).

model/dvs_example.sv (`make dvs-example`) connects the model to the controller and lowers the
supply while the N code stays above a floor:

```systemverilog
codmon_ctrl ctrl (.clk_ref, .rst_n, .start, .sel, .test_mode(1'b0), .q, .en_n, .en_p,
                  .sel_o, .cnt_gate, .cnt_rst, .tm, .code, .code_sel, .valid, .done);
codmon_model #(.SEED(7)) monitor (.vdd(soc_vdd), .temp(die_temp), .en_n, .en_p, .sel_o,
                                  .cnt_gate, .cnt_rst, .tm, .q, .test_out);

// Read one ring's code; -1 when it is not valid or out of range
task automatic read_code(input logic ring, output int value);
  @(negedge clk_ref) sel = ring;
  repeat (2) @(negedge clk_ref);
  start = 1;
  repeat (3) @(negedge clk_ref);
  start = 0;
  wait (!done);
  wait (done);
  value = (valid && code >= 200 && code <= 3500) ? int'(code) : -1;
endtask

// Lower the supply while the N code stays above the floor
repeat (8) begin
  read_code(1'b0, n_code);
  read_code(1'b1, p_code);
  if (n_code > N_FLOOR + 8) soc_vdd -= 0.02;
  else if (n_code >= 0 && n_code < N_FLOOR) soc_vdd += 0.02;
end
```

With the tt defaults, SEED = 7, 85 C and a floor of 455, it steps from 1.20 V (N 478, P 435)
down to 1.14 V (N 460, P 419) and stays there.

## Integration notes

- Place the macro away from large switching blocks and keep vdd quiet during the 640 ns
  window: each code follows the supply at about 0.7 % per 10 mV (K_V near 0.7 per V at tt).
- Route clk_ref as a clock. A code is only as accurate as the reference period.
- Keep rst_n asserted while clk_ref is gated, so that no ring runs unclocked.
- Read code, code_sel and valid after done rises; they do not change while done = 1.
- Corner placement uses the code pair together with the die temperature, since both codes move
  with temperature (the corner maps below are at -40, 27 and 125 C).
