proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc fail {message} {
  puts stderr "pin_access: $message"
  exit 1
}

proc first_file {candidates} {
  foreach path $candidates {
    if {[file isfile $path]} {
      return [file normalize $path]
    }
  }
  fail "none of these exists: [join $candidates {, }]"
}

proc gcd {a b} {
  while {$b != 0} {
    lassign [list $b [expr {$a % $b}]] a b
  }
  return $a
}

proc um {dbu} {
  return [format %.3f [expr {$dbu / 1000.0}]]
}

# KIT AND PLATFORM
foreach name {PDK_ROOT FLOW_HOME} {
  if {![info exists ::env($name)]} {
    fail "$name is not set"
  }
}
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set kit_lef $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
set tech_lef [first_file [list $kit_lef/sg13g2_tech.lef $platform/lef/sg13g2_tech.lef]]
set kit_cell_lef [first_file [list $kit_lef/sg13g2_stdcell.lef $platform/lef/sg13g2_stdcell.lef]]
set make_tracks [first_file [list $platform/make_tracks.tcl]]

set out_dir [setting PIN_ACCESS_DIR build/pin_access]
set neighbour_name [setting PIN_ACCESS_NEIGHBOUR sg13g2_inv_1]
set lefs [setting PIN_ACCESS_LEFS [lsort [glob -nocomplain lef/*.lef]]]
if {[llength $lefs] == 0} {
  fail "no LEF of a cell under test (PIN_ACCESS_LEFS is empty and lef/ holds none)"
}

# LIBRARIES
read_lef $tech_lef
read_lef $kit_cell_lef
set db [ord::get_db]
set tech [$db getTech]
set cells {}
set lef_of {}
foreach path $lefs {
  if {![file isfile $path]} {
    fail "$path: no such LEF"
  }
  set path [file normalize $path]
  read_lef -library $path
  set library [$db findLib [file rootname [file tail $path]]]
  if {$library eq "NULL" || [llength [$library getMasters]] == 0} {
    fail "$path: no MACRO read"
  }
  foreach master [$library getMasters] {
    set name [$master getName]
    if {[dict exists $lef_of $name]} {
      fail "$name is in both [dict get $lef_of $name] and $path"
    }
    dict set lef_of $name $path
    lappend cells $master
  }
}

set site [[$db findLib sg13g2_stdcell] findSite CoreSite]
set neighbour [$db findMaster $neighbour_name]
if {$site eq "NULL" || $neighbour eq "NULL"} {
  fail "the kit's LEF lacks CoreSite or $neighbour_name"
}
set site_width [$site getWidth]
set row_height [$site getHeight]
set neighbour_sites [expr {[$neighbour getWidth] / $site_width}]

# Each signal pin of a cell under test gets a neighbour of its own: an input is driven by a
# neighbour's output and an output drives a neighbour's input.
proc neighbour_pin {direction} {
  foreach mterm [$::neighbour getMTerms] {
    if {[$mterm getSigType] ne "SIGNAL"} {
      continue
    }
    set io [$mterm getIoType]
    if {($direction eq "OUTPUT" && $io eq "INPUT") || ($direction ne "OUTPUT" && $io eq "OUTPUT")} {
      return [$mterm getName]
    }
  }
  fail "$::neighbour_name has no pin to join a $direction pin"
}

proc signal_pins {master} {
  set pins {}
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] in {SIGNAL CLOCK ANALOG RESET SCAN TIEOFF}} {
      lappend pins $mterm
    }
  }
  return $pins
}

# TRACK OFFSETS
# The platform's tracks do not follow the tech LEF's pitches (Metal2 is 0.42 um in x there and
# 0.48 um in the LEF), so a cell meets its tracks at another offset on each site. The offsets of
# Metal1 to Metal3 repeat every x_period in x and every y_period in y.
set block [odb::dbBlock_create [odb::dbChip_create $db $tech] pin_access]
$block setDefUnits [$tech getDbUnitsPerMicron]
$block setDieArea [odb::Rect x 0 0 100000 100000]
source $make_tracks
set x_period $site_width
set y_period $row_height
foreach layer_name {Metal1 Metal2 Metal3} {
  set grid [$block findTrackGrid [$tech findLayer $layer_name]]
  if {$grid eq "NULL"} {
    fail "$make_tracks made no $layer_name tracks"
  }
  set x_pitch [lindex [$grid getGridPatternX 0] 2]
  set y_pitch [lindex [$grid getGridPatternY 0] 2]
  set x_period [expr {$x_period * $x_pitch / [gcd $x_period $x_pitch]}]
  set y_period [expr {$y_period * $y_pitch / [gcd $y_period $y_pitch]}]
}
foreach grid [$block getTrackGrids] {
  odb::dbTrackGrid_destroy $grid
}
set all_phases [expr {$x_period / $site_width}]
set all_rows [expr {$y_period / $row_height}]
set phases [setting PIN_ACCESS_PHASES $all_phases]
set rows [setting PIN_ACCESS_ROWS 2]
if {![string is integer -strict $phases] || $phases < 1 || $phases > $all_phases} {
  fail "PIN_ACCESS_PHASES must be 1 to $all_phases, not '$phases'"
}
if {![string is integer -strict $rows] || $rows < 1 || $rows > $all_rows} {
  fail "PIN_ACCESS_ROWS must be 1 to $all_rows, not '$rows'"
}

# BLOCK
# Rows alternate R0 and MX. In each row every cell under test is placed once at each x offset, with
# a neighbour for each of its signal pins (two at least) abutting it on the left and right.
set placements {}
set row_sites 0
for {set row 0} {$row < $rows} {incr row} {
  set orient [expr {$row % 2 ? "MX" : "R0"}]
  set y [expr {$row * $row_height}]
  set cursor 0
  foreach master $cells {
    if {[$master getWidth] % $site_width != 0} {
      fail "[$master getName] is [um [$master getWidth]] um wide, off the [um $site_width] um site grid"
    }
    set pins [signal_pins $master]
    set neighbours [expr {max([llength $pins], 2)}]
    set left [expr {($neighbours + 1) / 2}]
    set master_sites [expr {[$master getWidth] / $site_width}]
    for {set phase 0} {$phase < $phases} {incr phase} {
      set first [expr {$cursor + $left * $neighbour_sites}]
      set first [expr {$first + ($phase - $first % $all_phases + $all_phases) % $all_phases}]
      set name [$master getName]_row${row}_phase$phase
      set instance [odb::dbInst_create $block $master $name]
      $instance setOrient $orient
      $instance setLocation [expr {$first * $site_width}] $y
      $instance setPlacementStatus FIRM

      set joins {}
      set next [expr {$first - $left * $neighbour_sites}]
      for {set k 0} {$k < $neighbours} {incr k} {
        if {$next == $first} {
          set next [expr {$first + $master_sites}]
        }
        set kit [odb::dbInst_create $block $neighbour ${name}_neighbour$k]
        $kit setOrient $orient
        $kit setLocation [expr {$next * $site_width}] $y
        $kit setPlacementStatus FIRM
        set next [expr {$next + $neighbour_sites}]

        if {$k < [llength $pins]} {
          set mterm [lindex $pins $k]
          set net [odb::dbNet_create $block ${name}_[$mterm getName]]
          lappend joins [list [$instance findITerm [$mterm getName]] \
                              [$kit findITerm [neighbour_pin [$mterm getIoType]]] $net]
        }
      }
      lappend placements [list $instance $orient $joins]
      set cursor $next
    }
  }
  set row_sites [expr {max($row_sites, $cursor)}]
}

for {set row 0} {$row < $rows} {incr row} {
  odb::dbRow_create $block row$row $site 0 [expr {$row * $row_height}] \
    [expr {$row % 2 ? "MX" : "R0"}] HORIZONTAL $row_sites $site_width
}
$block setDieArea [odb::Rect x 0 0 [expr {$row_sites * $site_width}] [expr {$rows * $row_height}]]
source $make_tracks
set_routing_layers -signal Metal2-Metal5

# PIN ACCESS
# Only one pin of the block is joined in each run. The router stops at the first pin without an
# access point (DRT-0073) or at the first cell with no valid pattern of access points (DRT-0085), and
# it keeps access points per master pin, not per instance, so a run over more pins would lose the
# count of the others.
proc run_pin_access {iterm} {
  set instance [[$iterm getInst] getName]
  set name $instance/[[$iterm getMTerm] getName]
  utl::report "pin_access: $name"
  utl::teeStringBegin
  set failed [catch {pin_access} message]
  set output [utl::teeStringEnd]
  if {$failed} {
    if {[string first "No access point for $name (" $output] >= 0} {
      return 0
    }
    if {[regexp "Valid access pattern combination not found for\\s+$instance\\s" "$output\n$message\n"]} {
      return pattern
    }
    fail "pin_access failed on $name: $message"
  }
  set count 0
  set mpins [[$iterm getMTerm] getMPins]
  foreach point [$::block getAccessPoints] {
    if {[$point getMPin] in $mpins} {
      incr count
    }
  }
  return $count
}

set lines {}
set pin_count 0
foreach placement $placements {
  lassign $placement instance orient joins
  lassign [$instance getLocation] x y
  lappend lines [list place [$instance getName] [[$instance getMaster] getName] $orient [um $x] [um $y]]
  foreach join $joins {
    lassign $join iterm neighbour_iterm net
    $iterm connect $net
    $neighbour_iterm connect $net
    lappend lines [list pin [$instance getName] [[$iterm getMTerm] getName] [run_pin_access $iterm]]
    incr pin_count
    $iterm disconnect
    $neighbour_iterm disconnect
  }
}

# REPORT
file mkdir $out_dir
set report [file join $out_dir report.txt]
set stream [open $report.partial w]
puts $stream "# openroad -exit -no_init flow/pin_access.tcl (make pin-access)"
# the kit's and the flow's folders by name, so that a report reads the same on every machine
set roots [list $::env(PDK_ROOT) {$PDK_ROOT} $::env(FLOW_HOME) {$FLOW_HOME}]
puts $stream "tech [string map $roots $tech_lef]"
puts $stream "kit [string map $roots $kit_cell_lef]"
puts $stream "tracks [string map $roots $make_tracks]"
puts $stream "neighbour $neighbour_name"
puts $stream "rows $rows $all_rows"
puts $stream "phases $phases $all_phases"
dict for {name path} $lef_of {
  puts $stream "lef $name $path"
}
foreach line $lines {
  puts $stream [join $line " "]
}
puts $stream "end $pin_count"
close $stream
file rename -force $report.partial $report
utl::report "pin_access: $pin_count pins in [llength $placements] placements, $report"
