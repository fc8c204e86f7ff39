proc fail {message} {
  puts stderr "block-sta: $message"
  exit 1
}

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
  return $::env($name)
}

proc pins_of {master names} {
  set pins {}
  foreach name $names {
    set pins [concat $pins [get_pins -of_objects [get_cells -filter "ref_name == $master" *] \
                                      -filter "lib_pin_name == $name"]]
  }
  return $pins
}

# Drivers of a net with loads that the SPEF leaves without parasitics
proc unannotated_drivers {} {
  sta::redirect_string_begin
  report_parasitic_annotation -report_unannotated
  set text [sta::redirect_string_end]
  set drivers {}
  foreach line [split $text "\n"] {
    if {![string match " *" $line]} {
      continue
    }
    set name [string trim $line]
    set pin [get_pins -quiet $name]
    set net [expr {$pin ne "" ? [get_nets -quiet -of_objects $pin] : [get_nets -quiet $name]}]
    if {$net ne "" && $net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
      lappend drivers $name
    }
  }
  return $drivers
}

proc append_line {path line} {
  set stream [open $path a]
  puts $stream $line
  close $stream
}

# INPUTS
set corner [setting BLOCK_STA_CORNER]
set libraries [setting BLOCK_STA_LIBS]
set odb [setting BLOCK_STA_ODB]
set spef [setting BLOCK_STA_SPEF]
set sdc [setting BLOCK_STA_SDC]
set out_dir [setting BLOCK_STA_DIR]
foreach path [concat $libraries [list $odb $spef $sdc]] {
  if {![file isfile $path]} {
    fail "$path does not exist"
  }
}

foreach library $libraries {
  read_liberty $library
}
read_db $odb
read_sdc $sdc
set_propagated_clock [all_clocks]
read_spef $spef
set unannotated [unannotated_drivers]
if {[llength $unannotated]} {
  fail "$spef has no parasitics for the nets of [llength $unannotated] drivers: [lrange $unannotated 0 4]"
}
# OpenSTA's default delay calculator drives the falling X and X_N of crdl_xor2_1, whose Liberty times
# from 20 % and 80 % of the swing, with waveforms of 1e13 ns and more; Arnoldi stays finite.
set_delay_calculator arnoldi

# REPORT
file mkdir $out_dir
set report [file join $out_dir $corner.txt]
set partial $report.partial
file delete -force $partial
set roots [list $::env(PDK_ROOT) {$PDK_ROOT}]
append_line $partial "# openroad -exit -no_init flow/block/sta.tcl (make block-sta)"
append_line $partial "corner $corner"
foreach library $libraries {
  append_line $partial "liberty [string map $roots $library]"
}
append_line $partial "spef $spef"

set endpoints [concat [all_registers -data_pins] [all_registers -async_pins] [all_outputs]]
set paths {-format summary -group_path_count 100000 -endpoint_path_count 1 -digits 3}
append_line $partial "section setup"
report_checks -path_delay max -to $endpoints {*}$paths >> $partial
append_line $partial "section hold"
report_checks -path_delay min -to $endpoints {*}$paths >> $partial
append_line $partial "section max_slew"
report_check_types -max_slew -violators -digits 3 >> $partial
append_line $partial "section max_capacitance"
report_check_types -max_capacitance -violators -digits 3 >> $partial

# Each data check of the SDC ends at its own kind of pin.
set data_checks [list \
  gate_pair_window min [pins_of sg13g2_nor3_1 C] \
  sources_settled max [pins_of crdl_xor2_1 {A A_N}] \
  gates_after_ck max [pins_of crdl_xor2_1 CK] \
  data_before_ei max [pins_of crdl_xor2_1 {B B_N}] \
  capture_lead max [pins_of sg13g2_dfrbp_1 CLK]]
foreach {name delay pins} $data_checks {
  if {[llength $pins] == 0} {
    fail "no pin for the data check $name"
  }
  append_line $partial "section check $name"
  report_checks -path_delay $delay -to $pins {*}$paths >> $partial
}
append_line $partial "end"
file rename -force $partial $report
puts "block-sta: $report"
