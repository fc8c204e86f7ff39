current_design crdl_block

# CLOCKS
# The CRDL cells claim CK phases of 5 ns, so clk is high for 5 ns and low for 5 ns.
set clk_period 10.0
create_clock -name clk -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports clk]
create_generated_clock -name ck -source [get_ports clk] -divide_by 1 [get_pins ck_lag/X]

# PORTS
set io_delay [expr {0.2 * $clk_period}]
set_input_delay $io_delay -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_output_delay $io_delay -clock clk [all_outputs]

# PROTOCOL
proc cells_of {master} {
  return [get_cells -filter "ref_name == $master" *]
}

proc pin_of {cell name} {
  return [get_pins -of_objects $cell -filter "lib_pin_name == $name"]
}

# A gate pair's data input (C) changes only after clk has risen at its NOR, which then holds the rail
# low until ck falls. ck lags clk, so a rail rises on ck's fall (B) alone. The arcs from the data input
# and from clk are disabled, since STA would otherwise time a rail's rise from clk's earlier fall, and
# the gate pair window below checks the premise.
set gate_pairs [cells_of sg13g2_nor3_1]
set_disable_timing -from C -to Y $gate_pairs
set_disable_timing -from A -to Y $gate_pairs

# OpenSTA times a data check in zero cycles, which relates clk's rise to the ck edges of the cycle
# before. The settled sources, which a flip-flop launches, are moved onto the same cycle.
set_multicycle_path -setup 1 -rise_from [get_clocks clk] -fall_to [get_clocks ck]

# Gate pair window: the data input changes after clk has risen at the NOR, on the same clk edge.
foreach gate $gate_pairs {
  set_data_check -rise_from [pin_of $gate A] -to [pin_of $gate C] -hold 0
  set_multicycle_path -hold -1 -rise_from [get_clocks clk] -to [pin_of $gate C]
}

proc driver_master {pin} {
  set driver [get_pins -of_objects [get_nets -of_objects $pin] -filter "direction == output"]
  return [get_property [get_cells -of_objects $driver] ref_name]
}

# The slow corner's largest hold time of sg13g2_dfrbp_1 at D, in ns
set capture_hold 0.31

foreach cell [cells_of crdl_xor2_1] {
  # Sources settled: a source pair that a flip-flop drives is settled before CK falls at the cell. A
  # source pair that another CRDL cell drives is that cell's late pair, which evaluates after CK falls.
  if {[driver_master [pin_of $cell A]] ne "crdl_xor2_1"} {
    foreach source {A A_N} {
      set_data_check -fall_from [pin_of $cell CK] -to [pin_of $cell $source] -setup 0
    }
  }

  # Gates after CK, and data before EI: each gate rail rises after CK has fallen at the cell and
  # before EI rises.
  foreach gate {B B_N} {
    set_data_check -rise_from [pin_of $cell $gate] -fall_to [pin_of $cell CK] -setup 0
    set_data_check -rise_from [pin_of $cell EI] -rise_to [pin_of $cell $gate] -setup 0
  }

  # Capture lead: a flip-flop that samples the cell's output is clocked before CK rises at the cell
  # and equalises the output, by the flip-flop's hold time at least.
  foreach output {X X_N} {
    foreach load [get_pins -of_objects [get_nets -of_objects [pin_of $cell $output]] -filter "direction == input"] {
      set flop [get_cells -of_objects $load]
      if {[get_property $flop ref_name] eq "sg13g2_dfrbp_1"} {
        set_data_check -rise_from [pin_of $cell CK] -rise_to [pin_of $flop CLK] -setup $capture_hold
      }
    }
  }
}
