# Access points OpenROAD finds on every odrel macro pin, in four orientations

# Inputs
foreach name {FLOW_HOME ODREL_LEF_DIR} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "pin_access: $name is not set"
    exit 2
  }
}
set platform [file join $::env(FLOW_HOME) platforms sky130hd]
set lef_dir $::env(ODREL_LEF_DIR)
set site_lef [file join $lef_dir odrel_dh.lef]
set macro_lefs [lsort [lsearch -all -inline -not -exact \
  [glob -nocomplain -directory $lef_dir -type f *.lef] $site_lef]]
if {$macro_lefs eq {}} {
  puts stderr "pin_access: no macro LEF in $lef_dir"
  exit 2
}

# Libraries
read_lef [file join $platform lef sky130_fd_sc_hd.tlef]
read_lef [file join $platform lef sky130_fd_sc_hd_merged.lef]
read_lef $site_lef
set db [ord::get_db]
set macros {}
foreach path $macro_lefs {
  read_lef $path
  set lib [$db findLib [file rootname [file tail $path]]]
  if {$lib eq "NULL" || [llength [$lib getMasters]] == 0} {
    puts stderr "pin_access: $path holds no macro"
    exit 2
  }
  foreach master [$lib getMasters] {
    lappend macros [$master getName]
  }
}
set macros [lsort $macros]

proc signal_pins {master} {
  set pins {}
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] ni {POWER GROUND}} {
      lappend pins [$mterm getName]
    }
  }
  return $pins
}

# Netlist
# pin_access skips a dangling pin, so every signal pin gets a net of its own.
set orients {R0 MY MX R180}
set wires {}
set cells {}
foreach macro $macros {
  foreach orient $orients {
    set inst ${macro}_$orient
    set connections {}
    foreach pin [signal_pins [$db findMaster $macro]] {
      lappend wires "  wire ${inst}_$pin;"
      lappend connections ".$pin\(${inst}_$pin\)"
    }
    lappend cells "  $macro $inst ([join $connections {, }]);"
  }
}
set channel [file tempfile netlist top.v]
puts $channel "module top ();\n[join $wires \n]\n[join $cells \n]\nendmodule"
close $channel
read_verilog $netlist
file delete $netlist
link_design top

add_global_connection -net VPWR -pin_pattern {^VP(WR|B)$} -power
add_global_connection -net VGND -pin_pattern {^V(GND|NB)$} -ground
global_connect

# Floorplan
# Two odrel_dh rows: R0 and MY go in the lower one, MX and R180 in the upper one.
# Each macro takes one column unflipped and one mirrored in y, four sites apart,
# so that no instance's access points depend on a neighbour.
set dbu [[$db getTech] getDbUnitsPerMicron]
set site_width [expr {round(0.46 * $dbu)}]
set row_height [expr {round(5.44 * $dbu)}]
set gap [expr {4 * $site_width}]
set margin_x [expr {10 * $site_width}]
set margin_y $row_height

set core_width 0
foreach macro $macros {
  incr core_width [expr {2 * ([[$db findMaster $macro] getWidth] + $gap)}]
}
set core [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + 2 * $row_height}]]
set die [list 0 0 [expr {[lindex $core 2] + $margin_x}] [expr {[lindex $core 3] + $margin_y}]]

proc microns {values} {
  return [lmap value $values {ord::dbu_to_microns $value}]
}

initialize_floorplan -die_area [microns $die] -core_area [microns $core] \
  -site unithd -additional_sites odrel_dh

# Tracks and routing layers as the sky130hd platform sets them
source [file join $platform make_tracks.tcl]
set_routing_layers -signal met1-met5

# Placement
set block [ord::get_db_block]
set rows {}
foreach row [$block getRows] {
  if {[[$row getSite] getName] eq "odrel_dh"} {
    lappend rows [list [lindex [$row getOrigin] 1] [$row getOrient]]
  }
}
set rows [lsort -integer -index 0 $rows]
if {[lmap row $rows {lindex $row 1}] ne {R0 MX}} {
  puts stderr "pin_access: expected odrel_dh rows R0 and MX, found $rows"
  exit 2
}
set lower [lindex $rows 0 0]
set upper [lindex $rows 1 0]
array set slots [list R0 [list 0 $lower] MX [list 0 $upper] MY [list 1 $lower] R180 [list 1 $upper]]

set x $margin_x
foreach macro $macros {
  set pitch [expr {[[$db findMaster $macro] getWidth] + $gap}]
  foreach orient $orients {
    lassign $slots($orient) column y
    place_inst -name ${macro}_$orient -status FIRM -orientation $orient \
      -location [microns [list [expr {$x + $column * $pitch}] $y]]
  }
  incr x [expr {2 * $pitch}]
}
check_placement -verbose

# Pin access
# pin_access logs DRT-0073 for the first pin without an access point on each unique
# instance, then stops with an error before it stores any access point. Leave the
# named pins dangling so that the next pass skips them, and run again until one completes.
while 1 {
  utl::teeStringBegin
  set failed [catch {pin_access} message]
  set log [utl::teeStringEnd]
  if {!$failed} {
    break
  }
  set named [regexp -all -inline {\[ERROR DRT-0073\] No access point for ([^/ ]+)/(\S+) \(} $log]
  if {$named eq {}} {
    puts stderr "pin_access: $message"
    exit 1
  }
  foreach {- inst pin} $named {
    set iterm [[$block findInst $inst] findITerm $pin]
    if {[$iterm getNet] eq "NULL"} {
      puts stderr "pin_access: DRT-0073 again for $inst/$pin after it was left dangling"
      exit 1
    }
    $iterm disconnect
  }
}

# Access point catalogue
# The Tcl binding returns dbITerm getAccessPoints as an opaque map pointer, so the
# counts come from odb::dumpAPs, which writes out that same map per instance and pin.
set channel [file tempfile dump access_points.txt]
close $channel
odb::dumpAPs $block $dump
set channel [open $dump]
set lines [split [string trimright [read $channel] \n] \n]
close $channel
file delete $dump

array set found {}
foreach line $lines {
  switch -regexp -matchvar match -- $line {
    {^Inst: (\S+)$} {
      set inst [lindex $match 1]
    }
    {^  iterm: (\S+)$} {
      set term $inst/[lindex $match 1]
      set found($term) 0
    }
    {^    pin \(-?\d+, -?\d+\):$} {
    }
    {^      ap \(} {
      incr found($term)
    }
    default {
      puts stderr "pin_access: unexpected line in the access point dump: $line"
      exit 1
    }
  }
}

# Listing
set listed 0
set failures {}
puts "pin_access listing"
foreach name [lsort [lmap inst [$block getInsts] {$inst getName}]] {
  set inst [$block findInst $name]
  foreach pin [signal_pins [$inst getMaster]] {
    if {![info exists found($name/$pin)]} {
      puts stderr "pin_access: $name/$pin is missing from the access point dump"
      exit 1
    }
    set preferred [llength [[$inst findITerm $pin] getPrefAccessPoints]]
    puts "access $name $pin $found($name/$pin) $preferred"
    incr listed
    if {$found($name/$pin) == 0 || $preferred == 0} {
      lappend failures $name/$pin
    }
  }
}
puts "pin_access end $listed"

if {$failures ne {}} {
  puts "pin_access FAIL [join $failures { }]"
  exit 1
}
puts "pin_access PASS"
