# Counter clock buffers

# CTS names its buffers and nets after the clock net, and names made from q[3] and q[11] keep
# their brackets in the SPEF, where OpenSTA does not find them. Each counter clock's loads
# (the flops' clock pins for q3, the inverter that takes the falling edge for q11) therefore
# move behind a buffer onto a net with a plain name, so that every wire of its tree is
# annotated. The capture register's data input stays on the port. A counter clock with more
# loads than the Liberty fanout limit of 8 gets one buffer for each group of them, because
# repair_design leaves clock nets alone.
foreach {port net_name} {q[3] q3_clock q[11] q11_clock} {
  set clock_loads {}
  foreach pin [get_pins -of_objects [get_nets $port]] {
    set cell_type [get_property [get_cells -of_objects $pin] ref_name]
    if { [string match sg13g2_inv_* $cell_type]
         || [string match */CLK [get_full_name $pin]] } {
      lappend clock_loads $pin
    }
  }
  if { [llength $clock_loads] == 0 } {
    error "pre_cts: no clock load on $port"
  }

  # Split the loads into even groups of at most 8
  set groups [expr {([llength $clock_loads] + 7) / 8}]
  set size [expr {([llength $clock_loads] + $groups - 1) / $groups}]
  for {set group 0} {$group < $groups} {incr group} {
    set name [expr {$groups == 1 ? $net_name : "${net_name}_$group"}]
    set loads [lrange $clock_loads [expr {$group * $size}] [expr {($group + 1) * $size - 1}]]
    insert_buffer -buffer_cell sg13g2_buf_2 -net $port -load_pins $loads \
      -buffer_name ${name}_root -net_name $name
  }
}
