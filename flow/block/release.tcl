# CTS moves the clock pins of the hand netlist's instances onto its own nets, so their dont_touch
# is lifted for the CTS step alone and set again after it by keep.tcl.
foreach instance [get_cells *] {
  unset_dont_touch $instance
}

source [file join [file dirname [info script]] delay_calc.tcl]
