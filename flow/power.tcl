# Controller power at typical
read_liberty $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Set the activity of input ports that must exist
proc port_activity {names density duty} {
  set ports [get_ports $names]
  if { [llength $ports] != [llength $names] } {
    error "power: ports $names: found [llength $ports] of [llength $names]"
  }
  set_power_activity -input_ports $ports -density $density -duty $duty
}

# Set the activity of the outputs of the flops whose names begin with name
proc register_activity {name density {duty 0.5}} {
  set pins [get_pins -of_objects [get_cells "$name*"] -filter "direction == output"]
  if { [llength $pins] == 0 } {
    error "power: no flop $name"
  }
  set_power_activity -pins $pins -density $density -duty $duty
}

# Set the activity of the signal at a clock gate's enable where it leaves its logic, before
# any buffer, so that every load of that signal sees it
proc enable_activity {gate density duty} {
  set pin [get_pins $gate/GATE]
  if { [llength $pin] != 1 } {
    error "power: no clock gate $gate"
  }
  while 1 {
    set driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
    if { [llength $driver] != 1 } {
      error "power: the enable of $gate has [llength $driver] drivers"
    }
    set cell [get_cells -of_objects $driver]
    if { ![string match sg13g2_buf_* [get_property $cell ref_name]]
         && ![string match sg13g2_dlygate* [get_property $cell ref_name]] } {
      break
    }
    set pin [get_pins [get_full_name $cell]/A]
  }
  set_power_activity -pins $driver -density $density -duty $duty
}

# The SDC times the counter clocks at the fastest ring. Power takes the N ring at its
# typical rate instead (code 471 at tt, 27 C: 0.7378 GHz, so q3 rises every 21.68 ns).
set ring_ghz 0.7378
create_clock -name q3_rise -period 21.68 [get_ports {q[3]}]
create_clock -name q11_fall -period 5554.0 [get_ports {q[11]}]
set_propagated_clock [all_clocks]

# OpenSTA's default activity on every other input
report_power -digits 4 > $::env(REPORTS_DIR)/power_typ.rpt

# Counting: the asynchronous inputs still, each counter bit at its own rate, the timer's clock
# gate open on every edge and the others closed. The cycle counter and the watchdog are given
# the rates of the window, because OpenSTA finds none for a counter that feeds only itself:
# the heartbeat bit cyc[0] changes every 2nd edge (40 ns), cyc[1] and cyc[2] every 4th, cyc[3]
# to cyc[5] every 8th, 16th and 32nd, the beat stages as the bits that they sample, and quiet
# not at all, because q3 rises 21.68 ns apart and so reads a new heartbeat value every time.
port_activity {rst_n} 0 1
port_activity {start sel test_mode therm} 0 0
foreach bit {0 1 2 4 5 6 7 8 9 10} {
  port_activity [list "q\[$bit\]"] [expr {$ring_ghz / pow(2, $bit)}] 0.5
}
enable_activity reset_gate.icg 0 0
enable_activity timer_gate.icg 0 1
enable_activity seq_gate.icg 0 0
enable_activity capture_gate.icg 0 0
set window_registers {}
foreach {bit edges} {0 2 1 4 2 4 3 8 4 16 5 32} {
  lappend window_registers "cyc\[$bit\]" $edges
}
foreach stage {beat_m beat_s beat_last} {
  foreach {bit edges} {0 2 1 4 2 4} {
    lappend window_registers "$stage\[$bit\]" $edges
  }
}
foreach {name edges} $window_registers {
  register_activity $name [expr {1.0 / ($edges * 20.0)}]
}
register_activity quiet 0 0
report_power -digits 4 > $::env(REPORTS_DIR)/power_counting.rpt

# Idle: rings off and the counter holding its code, every clock gate closed
delete_clock [get_clocks {q3_rise q11_fall}]
foreach bit {0 1 2 3 4 5 6 7 8 9 10 11} {
  port_activity [list "q\[$bit\]"] 0 0.5
}
enable_activity timer_gate.icg 0 0
foreach {name edges} $window_registers {
  register_activity $name 0
}
report_power -digits 4 > $::env(REPORTS_DIR)/power_idle.rpt
