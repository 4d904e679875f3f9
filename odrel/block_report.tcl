# Figures of the routed block for `python3 -m odrel block-report`, written one record a line
# to $ODREL_RECORDS. Geometry is in database units, time in ns and capacitance in pF.

proc require {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "block_report.tcl: $name is not set"
    }
    return $::env($name)
}

proc ns {seconds} { format %.6f [expr {$seconds * 1e9}] }
proc pf {farads} { format %.7f [expr {$farads * 1e12}] }
proc edge_name {mark} { expr {$mark eq "^" ? "rise" : "fall"} }

set records [open [require ODREL_RECORDS] w]
proc record {args} { puts $::records [join $args " "] }

# design and timing views
read_db [require ODREL_ODB]
foreach path [split [require ODREL_LIBERTY] $::tcl_platform(pathSeparator)] {
    read_liberty $path
}
read_sdc [require ODREL_SDC]
read_spef [require ODREL_SPEF]
set scene [sta::cmd_scene]

# floorplan
set block [ord::get_db_block]
record units [$block getDbUnitsPerMicron]
foreach {key rect} [list die [$block getDieArea] core [$block getCoreArea]] {
    record $key [$rect xMin] [$rect yMin] [$rect xMax] [$rect yMax]
}

# rows
foreach row [$block getRows] {
    lassign [$row getOrigin] x y
    record row [[$row getSite] getName] [$row getOrient] $y [$row getSiteCount]
}

# masters and instances
set registers [dict create]
foreach cell [all_registers -cells] { dict set registers [get_full_name $cell] 1 }
set masters [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    dict set masters [$master getName] $master
    set nets {}
    set signal 0
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net eq "NULL" || [$net getSigType] in {POWER GROUND}} continue
        set signal 1
        if {[llength [$net getBTerms]]} { lappend nets port }
        if {[$net getSigType] eq "CLOCK"} { lappend nets clock }
    }
    # OpenDB keeps the escapes of bus brackets in names and sta does not, so the sta name is
    # written, as the timing records use it.
    set network_inst [sta::find_instance [$inst getName]]
    if {$network_inst eq "NULL"} { error "block_report.tcl: sta does not know [$inst getName]" }
    set name [get_full_name $network_inst]
    set cell [$network_inst liberty_cell]
    if {$cell eq "NULL"} {
        if {$signal} { error "block_report.tcl: $name ([$master getName]) has no Liberty cell" }
        set kind physical
    } elseif {[dict exists $registers $name]} {
        set kind register
    } elseif {[$cell is_buffer]} {
        set kind buffer
    } elseif {[$cell is_inverter]} {
        set kind inverter
    } else {
        set kind logic
    }
    set nets [lsort -unique $nets]
    set box [$inst getBBox]
    record instance $name [$master getName] [$box xMin] [$box yMin] [$box xMax] [$box yMax] $kind \
        [expr {[llength $nets] ? [join $nets ,] : "-"}]
}
foreach name [lsort [dict keys $masters]] {
    set master [dict get $masters $name]
    record master $name [$master getType] [$master getWidth] [$master getHeight]
}

# clocks and the slack of every endpoint
foreach clock [all_clocks] {
    record period [get_name $clock] [ns [$clock period]]
}
foreach {check delay} {setup max hold min} {
    foreach end [find_timing_paths -path_delay $delay -group_path_count 1000000 -endpoint_path_count 1] {
        record slack $check [get_full_name [$end pin]] [ns [$end slack]]
    }
}

# One arc of a graph edge between two pins. Where several arcs share the edges (cells with
# conditional timing groups), the path takes the worst of them, so we do too.
proc arc_delay {from to from_edge to_edge delay} {
    set vertex [lindex [$to vertices] 0]
    set edges [$vertex in_edge_iterator]
    set found {}
    while {[$edges has_next]} {
        set edge [$edges next]
        if {[$edge from_pin] ne $from} continue
        foreach arc [$edge timing_arcs] {
            if {[$arc from_edge_name] eq $from_edge && [$arc to_edge_name] eq $to_edge} {
                lappend found [$edge arc_delay $arc $::scene $delay]
            }
        }
    }
    $edges finish
    if {![llength $found]} {
        error "block_report.tcl: no $from_edge to $to_edge arc from [get_full_name $from] to [get_full_name $to]"
    }
    return [expr {$delay eq "max" ? [tcl::mathfunc::max {*}$found] : [tcl::mathfunc::min {*}$found]}]
}

proc slew {pin edge delay} {
    [lindex [$pin vertices] 0] slew $edge $delay
}

proc stage {label from from_edge to to_edge delay arrival} {
    set inst [$to instance]
    record stage $label [get_full_name $inst] [get_property $inst ref_name] \
        [$from port_name] $from_edge [$to port_name] $to_edge \
        [ns [slew $from $from_edge $delay]] [pf [[$to net] capacitance $::scene $delay]] \
        [ns [arc_delay $from $to $from_edge $to_edge $delay]] [ns $arrival]
}

# The clock pin that launches a register output, from the graph edges into the output.
proc launching_pin {pin} {
    set vertex [lindex [$pin vertices] 0]
    set edges [$vertex in_edge_iterator]
    set found {}
    while {[$edges has_next]} {
        set from [[$edges next] from_pin]
        if {[$from instance] eq [$pin instance] && [get_property $from is_register_clock]} {
            lappend found $from
        }
    }
    $edges finish
    if {[llength [lsort -unique $found]] != 1} {
        error "block_report.tcl: [get_full_name $pin] has [llength $found] launching clock pins"
    }
    return [lindex $found 0]
}

proc clock_edge {clock_pin pin to_edge delay} {
    set found {}
    foreach edge {rise fall} {
        if {![catch {arc_delay $clock_pin $pin $edge $to_edge $delay}]} { lappend found $edge }
    }
    if {[llength $found] != 1} {
        error "block_report.tcl: [get_full_name $clock_pin] to [get_full_name $pin] has [llength $found] arcs to $to_edge"
    }
    return [lindex $found 0]
}

proc path {label end delay} {
    if {$end eq ""} { error "block_report.tcl: no $label path" }
    record path $label [get_full_name [get_property $end startpoint]] [get_full_name [$end pin]] \
        [ns [$end data_required_time]] [ns [$end data_arrival_time]] [ns [$end slack]]
    set previous {}
    foreach point [get_property $end points] {
        set pin [$point pin]
        set edge [edge_name [$point edge]]
        set arrival [$point arrival]
        if {$previous eq ""} {
            if {[$pin is_top_level_port]} {
                record launch $label [get_full_name $pin] $edge [ns $arrival]
            } else {
                set clock_pin [launching_pin $pin]
                set clock [clock_edge $clock_pin $pin $edge $delay]
                set launch [[sta::vertex_worst_arrival_path_rf [lindex [$clock_pin vertices] 0] $clock $delay] arrival]
                record launch $label [get_full_name $clock_pin] $clock [ns $launch]
                stage $label $clock_pin $clock $pin $edge $delay $arrival
            }
        } else {
            lassign $previous from from_edge
            if {![$pin is_top_level_port] && ![$from is_top_level_port] && [$from instance] eq [$pin instance]} {
                stage $label $from $from_edge $pin $edge $delay $arrival
            } else {
                record wire $label [get_full_name $from] [get_full_name $pin] $edge \
                    [ns [arc_delay $from $pin $from_edge $edge $delay]] [ns $arrival]
            }
        }
        set previous [list $pin $edge]
    }
}

# the worst setup path, and the worst one through an output of our cells
path setup [lindex [find_timing_paths -path_delay max -group_path_count 1] 0] max
set outputs [get_pins -of_objects [get_cells -filter "ref_name =~ odrel_*"] -filter "direction == output"]
if {![llength $outputs]} { error "block_report.tcl: the block has no odrel cell" }
path odrel [lindex [find_timing_paths -path_delay max -through $outputs -group_path_count 1] 0] max

record end
close $records
