# Counter clock buffers

# CTS names its buffers and nets after the clock net, and names made from q[1] and q[11] keep
# their brackets in the SPEF, where OpenSTA does not find them. Each counter clock's inverter,
# which takes the falling edge, therefore moves behind a buffer onto a net with a plain name,
# so that every wire of its tree is annotated. The capture mux, a data load, stays on the port
# to keep the buffer within the fanout limit of 8 once the inverter is cloned at each flop.
foreach {port net_name} {q[1] q1_clock q[11] q11_clock} {
  set clock_loads {}
  foreach pin [get_pins -of_objects [get_nets $port]] {
    if { [string match sg13g2_inv_* [get_property [get_cells -of_objects $pin] ref_name]] } {
      lappend clock_loads $pin
    }
  }
  if { [llength $clock_loads] == 0 } {
    error "pre_cts: no clock inverter on $port"
  }
  insert_buffer -buffer_cell sg13g2_buf_2 -net $port -load_pins $clock_loads \
    -buffer_name ${net_name}_root -net_name $net_name
}
