# Codmon controller timing constraints

# Clocks
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]

# q[3] and q[11] are the counter's own bits: the watchdog takes q3's rising edge and the wrap
# count q11's falling edge. q3 rises every 16 ring periods, 12.0 ns apart at the fastest ring
# (1.33 GHz); q11 falls 256 times more slowly. The gated branches of clk_ref need no clocks of
# their own, because the clock propagates through the clock gates.
create_clock -name q3_rise -period 12.0 [get_ports {q[3]}]
create_clock -name q11_fall -period 3072.0 [get_ports {q[11]}]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]

# Asynchronous inputs get a zero delay on clk_ref only so that every input has a clock. The
# exceptions below decide how their paths are timed.
set_input_delay -clock clk_ref 0.0 \
  [get_ports {rst_n start sel test_mode therm q[0] q[1] q[2] q[4] q[5] q[6] q[7] q[8] q[9] q[10]}]

# Outputs, read by the SoC on clk_ref
set_output_delay -clock clk_ref -max 2.0 [all_outputs]
set_output_delay -clock clk_ref -min 0.0 [all_outputs]

# The three clocks are asynchronous. Each crossing between them is named below instead of
# cutting whole clock groups, so that a crossing added later is timed and shows.

# start, sel, test_mode and therm are asynchronous and pass 2-flop synchronisers. The wire into
# the first stage keeps a bound, and a hold check has no meaning there.
set_max_delay -ignore_clock_latency 2.0 -from [get_ports {start sel test_mode therm}]
set_false_path -hold -from [get_ports {start sel test_mode therm}]

# rst_n asserts asynchronously, and its release is taken by the reset synchroniser.
set_max_delay -ignore_clock_latency 2.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The heartbeat (the cycle counter's three Gray bits) enters the q3 domain through the beat
# synchroniser. The three bits must reach its first stage well within one q3 period of each
# other; 3.0 ns is a quarter of the shortest.
set_max_delay -ignore_clock_latency 3.0 -from [get_cells {cyc[0]* cyc[1]* cyc[2]*}] \
  -to [get_pins {beat_m*/D}]
set_false_path -hold -from [get_cells {cyc[0]* cyc[1]* cyc[2]*}] -to [get_pins {beat_m*/D}]

# ring_arm releases the ring side a whole clk_ref cycle before the gate opens, while the
# counter holds its preset and q3 and q11 stand still. Its release at the end of test mode
# may meet a last count, but every SETUP clears the ring side again before it is read.
set_false_path -from [get_cells {ring_arm*}] -to [get_clocks {q3_rise q11_fall}]

# The watchdog (its quiet count and the beat stages) and the q11 fall count settle a few ring
# periods after the gate closes, and valid loads them at HOLD entry, a whole clk_ref cycle
# later.
set_false_path -from [get_cells {quiet* beat_* q11_falls*}] -to [get_pins {valid*/D}]

# The counter holds its code from the close of the gate, a whole clk_ref cycle before the
# capture register loads it. q[3] and q[11] are clocks here as well as data.
set_false_path -from [get_ports {q[*]}] -to [get_pins {code[*]*/D}]
