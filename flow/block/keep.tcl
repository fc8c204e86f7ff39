# HAND NETLIST
# Every instance is kept as drawn, and no net but the two clocks gets a buffer.
foreach instance [get_cells *] {
  set_dont_touch $instance
}
foreach net [get_nets *] {
  if {[get_full_name $net] ni {clk ck}} {
    set_dont_touch $net
  }
}
