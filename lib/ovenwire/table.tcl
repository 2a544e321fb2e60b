# Table lookup and the grid study

namespace eval ovenwire::table {}

# Interval of an ascending axis that holds the value; the value must lie on the axis
proc ovenwire::table::interval {axis value name} {
    set count [llength $axis]
    if {$count < 2} {
        error "$name axis needs two points or more"
    }
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "$name $value is off the axis ([lindex $axis 0] to [lindex $axis end])"
    }
    for {set index 0} {$index < $count - 2} {incr index} {
        if {$value <= [lindex $axis $index+1]} {
            break
        }
    }
    set low [lindex $axis $index]
    set high [lindex $axis $index+1]
    return [list $index [expr {($value - $low) / double($high - $low)}]]
}

# Bilinear lookup in a table of rows by slew and columns by load, as OpenSTA interpolates
proc ovenwire::table::bilinear {slews loads values slew load} {
    if {[llength $values] != [llength $slews]} {
        error "table has [llength $values] rows for [llength $slews] slews"
    }
    foreach row $values {
        if {[llength $row] != [llength $loads]} {
            error "table row has [llength $row] entries for [llength $loads] loads"
        }
    }
    lassign [interval $slews $slew slew] row u
    lassign [interval $loads $load load] column v
    set a [lindex $values $row $column]
    set b [lindex $values $row $column+1]
    set c [lindex $values $row+1 $column]
    set d [lindex $values $row+1 $column+1]
    return [expr {(1 - $u) * (1 - $v) * $a + (1 - $u) * $v * $b + $u * (1 - $v) * $c + $u * $v * $d}]
}

# Rows of a characterised table in axis order
proc ovenwire::table::rows {entries slews loads} {
    return [lmap slew $slews {lmap load $loads {dict get $entries [list [format %g $slew] [format %g $load]]}}]
}

# Simulate the middle of every grid cell and compare it with interpolation between the corners,
# giving the rows of each arc
proc ovenwire::table::study {name corner build} {
    set entry [ovenwire::characterise::cell $name]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
    set netlist [file join $build netlist $name.sp]
    set data [ovenwire::liberty::read_characterisation [file join $build char $corner $name.csv] $name]
    set slews [dict get $entry slew]
    set loads [dict get $entry load]

    # Take each arc's chosen state for each edge
    set jobs {}
    set chosen [dict create]
    foreach arc [dict get $entry arcs] {
        foreach edge {rise fall} {
            set text [dict get $data state [dict get $arc pin] [dict get $arc related] $edge]
            dict set chosen $arc $edge [ovenwire::characterise::state_of $name $arc $text]
        }
        foreach state [lsort -unique [dict values [dict get $chosen $arc]]] {
            foreach low_slew [lrange $slews 0 end-1] high_slew [lrange $slews 1 end] {
                foreach low_load [lrange $loads 0 end-1] high_load [lrange $loads 1 end] {
                    lappend jobs [list $arc [expr {($low_slew + $high_slew) / 2.0}] [expr {($low_load + $high_load) / 2.0}] $state]
                }
            }
        }
    }
    set folder [file join $build study $corner $name]
    file delete -force $folder
    lassign [ovenwire::characterise::run_arcs $name $corner $header $netlist $jobs $folder] results failures
    if {[dict size $failures]} {
        error "$name $corner: [dict size $failures] midpoints have no value"
    }

    set rows [dict create]
    foreach arc [dict get $entry arcs] {
        set pin [dict get $arc pin]
        set related [dict get $arc related]
        dict set rows "$related to $pin" {}
        foreach edge {rise fall} {
            foreach kind {delay transition} {
                set table [rows [dict get $data $kind $pin $related $edge] $slews $loads]
                dict for {job found} $results {
                    lassign $job job_arc slew load state
                    if {$job_arc ne $arc || $state ne [dict get $chosen $arc $edge]} {
                        continue
                    }
                    set simulated [expr {[dict get $found ${kind}_$edge] * 1e12}]
                    set interpolated [bilinear $slews $loads $table $slew $load]
                    set allowed [ovenwire::values::allowance $simulated]
                    dict lappend rows "$related to $pin" [list $kind $edge $slew $load $interpolated $simulated [expr {($interpolated - $simulated) / $allowed}]]
                }
            }
        }
    }
    return $rows
}
