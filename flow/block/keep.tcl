# HAND NETLIST
# Every instance is kept as drawn, and no net but the two clocks gets a buffer. A dont_touch instance
# is skipped by global_connect, so the supply pins are joined to VDD and VSS first, with the
# platform's own rules (pdn.tcl).
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect
foreach instance [get_cells *] {
  set_dont_touch $instance
}
foreach net [get_nets *] {
  if {[get_full_name $net] ni {clk ck VDD VSS}} {
    set_dont_touch $net
  }
}
