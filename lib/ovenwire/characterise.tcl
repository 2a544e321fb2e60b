# Cell characterisation in ngspice

namespace eval ovenwire::characterise {
    variable lead 20e-12
    variable retries 2
    variable settle_share 0.02
    variable corner_settle {tt 1.0 ss 2.5 ff 0.8}
}

proc ovenwire::characterise::cell {name} {
    if {![dict exists $ovenwire::cells::table $name]} {
        error "cell $name has no characterisation entry"
    }
    return [dict get $ovenwire::cells::table $name]
}

# Refuse a point off the cell's axes
proc ovenwire::characterise::inside {name slew load} {
    set entry [cell $name]
    foreach {axis value unit} [list slew $slew ps load $load fF] {
        set index [dict get $entry $axis]
        set low [lindex $index 0]
        set high [lindex $index end]
        if {$value < $low || $value > $high} {
            error "$name: $axis $value $unit is off the axis ($low to $high $unit)"
        }
    }
    return 1
}

proc ovenwire::characterise::node {port} {
    return [string tolower $port]
}

proc ovenwire::characterise::other {edge} {
    return [expr {$edge eq "rise" ? "fall" : "rise"}]
}

# Output edges for the related pin's rise and fall
proc ovenwire::characterise::edges {sense} {
    switch -- $sense {
        positive_unate {return {rise fall}}
        negative_unate {return {fall rise}}
        default {error "timing sense $sense is not characterised"}
    }
}

proc ovenwire::characterise::side_lines {levels} {
    set lines {}
    dict for {pin level} $levels {
        set volts [expr {$level ? "{vdd}" : "0"}]
        lappend lines "v[node $pin] [node $pin] 0 $volts"
    }
    return [join $lines \n]
}

# Full swing of a ramp whose threshold-to-threshold time is the slew
proc ovenwire::characterise::ramp {header slew {edge rise}} {
    set span [expr {([dict get $header slew_upper_threshold_pct_$edge] - [dict get $header slew_lower_threshold_pct_$edge]) / 100.0}]
    return [expr {$slew * [dict get $header slew_derate_from_library] / $span}]
}

# Output transition guessed from the load, for the window and the time step
proc ovenwire::characterise::guess {name corner load} {
    variable corner_settle
    return [expr {[dict get [cell $name] settle_ps_per_ff] * 1e-12 * [dict get $corner_settle $corner] * $load}]
}

proc ovenwire::characterise::window {name corner header slew load} {
    return [expr {3.0 * [ramp $header $slew] + 60e-12 + 2.5 * [guess $name $corner $load]}]
}

# The step follows the slower of the input slew and the expected output edge, since
# the source's breakpoints already hold the input ramp
proc ovenwire::characterise::max_step {name corner slew load} {
    return [expr {max(0.25e-12, max($slew, [guess $name $corner $load]) / 40.0)}]
}

proc ovenwire::characterise::common {name corner header netlist} {
    set condition [dict get $header operating_conditions]
    set ports {}
    foreach port [ovenwire::netlist::ports $netlist $name] {
        lappend ports [node $port]
    }
    return [dict create cell $name corner $corner models [ovenwire::kit::model_card $corner] \
        netlist [file normalize $netlist] temp [dict get $condition temperature] \
        vdd [dict get $condition voltage] ports [join $ports " "]]
}

# Arc deck at one point and side state; slew in s, load in F
proc ovenwire::characterise::arc_deck {name corner header netlist slew load state folder {stretch 1}} {
    variable lead
    set entry [cell $name]
    set values [common $name $corner $header $netlist]
    set ramp [ramp $header $slew]
    set window [expr {$stretch * [window $name $corner $header $slew [expr {$load * 1e15}]]}]
    lassign [edges [dict get $entry sense]] first second
    set percent [list]
    foreach key [list input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_$first output_threshold_pct_$second \
                 slew_lower_threshold_pct_$first slew_upper_threshold_pct_$first slew_lower_threshold_pct_$second slew_upper_threshold_pct_$second] {
        lappend percent [expr {[dict get $header $key] / 100.0}]
    }
    lassign $percent input_rise input_fall output_first output_second lower_first upper_first lower_second upper_second
    lassign [expr {$first eq "rise" ? [list $lower_first $upper_first] : [list $upper_first $lower_first]}] start_first end_first
    lassign [expr {$second eq "rise" ? [list $lower_second $upper_second] : [list $upper_second $lower_second]}] start_second end_second

    dict set values related [dict get $entry related]
    dict set values pin [dict get $entry pin]
    dict set values related_node [node [dict get $entry related]]
    dict set values pin_node [node [dict get $entry pin]]
    dict set values sides [side_lines [dict create {*}[join [lmap pin [dict get $entry sides] level $state {list $pin $level}]]]]
    dict set values slew [ovenwire::deck::seconds $slew]
    dict set values load [ovenwire::deck::seconds $load]
    dict set values ramp [ovenwire::deck::seconds $ramp]
    dict set values ramp_fall [ovenwire::deck::seconds [ramp $header $slew fall]]
    dict set values lead [ovenwire::deck::seconds $lead]
    dict set values second [ovenwire::deck::seconds [expr {$lead + $window}]]
    dict set values stop [ovenwire::deck::seconds [expr {$lead + 2.0 * $window}]]
    dict set values settled [ovenwire::deck::seconds [expr {$lead + 1.99 * $window}]]
    dict set values print_step [ovenwire::deck::seconds [expr {$window / 2000.0}]]
    dict set values max_step [ovenwire::deck::seconds [max_step $name $corner $slew [expr {$load * 1e15}]]]
    dict set values first $first
    dict set values second_edge $second
    foreach key {input_rise input_fall output_first output_second start_first end_first start_second end_second} {
        dict set values $key [set $key]
    }
    set tag [format %s_s%g_l%g_%s $name [expr {$slew * 1e12}] [expr {$load * 1e15}] [join $state ""]]
    set path [file join $folder $tag.sp]
    ovenwire::files::write $path [ovenwire::deck::fill [ovenwire::deck::template arc] $values]
    return $path
}

# Delay and transition of both edges from one arc run, in s
proc ovenwire::characterise::read_arc {log name vdd} {
    variable settle_share
    lassign [edges [dict get [cell $name] sense]] first second
    set names {}
    foreach edge {rise fall} {
        lappend names delay_$edge transition_$edge
    }
    set found [ovenwire::deck::measures $log [concat $names settled_first settled_second]]
    foreach {key edge} [list settled_first $first settled_second $second] {
        set target [expr {$edge eq "rise" ? $vdd : 0.0}]
        if {abs([dict get $found $key] - $target) > $settle_share * $vdd} {
            error "output not settled before the next edge ($key [dict get $found $key] V)"
        }
    }
    foreach name $names {
        if {[dict get $found $name] <= 0} {
            error "$name is [dict get $found $name] s, not positive"
        }
    }
    return [dict filter $found key delay_* transition_*]
}

# Pick, for each output edge, the state that is slowest at the most probe points
# A tie, at a point or overall, goes to the state listed first in the cell's entry, so equal
# delays always give the same pick.
proc ovenwire::characterise::slowest {probes edge} {
    if {![dict size $probes]} {
        error "no side-state probe to choose from"
    }
    set states [dict keys $probes]
    set points [dict keys [dict get $probes [lindex $states 0]]]
    set wins [dict create]
    set sums [dict create]
    foreach state $states {
        dict set wins $state 0
        dict set sums $state 0.0
        if {[lsort [dict keys [dict get $probes $state]]] ne [lsort $points]} {
            error "side state {$state} was probed at other points"
        }
    }
    foreach point $points {
        set best ""
        foreach state $states {
            set delay [dict get $probes $state $point $edge]
            dict set sums $state [expr {[dict get $sums $state] + $delay}]
            if {$best eq "" || $delay > $most} {
                set best $state
                set most $delay
            }
        }
        dict incr wins $best
    }
    set chosen ""
    foreach state $states {
        if {$chosen eq "" || [dict get $wins $state] > [dict get $wins $chosen]
            || ([dict get $wins $state] == [dict get $wins $chosen] && [dict get $sums $state] > [dict get $sums $chosen])} {
            set chosen $state
        }
    }
    return $chosen
}

proc ovenwire::characterise::probe_points {name} {
    set entry [cell $name]
    set slews [dict get $entry slew]
    set loads [dict get $entry load]
    set middle_slew [lindex $slews [expr {[llength $slews] / 2}]]
    set middle_load [lindex $loads [expr {[llength $loads] / 2}]]
    set points [list [list $middle_slew $middle_load]]
    foreach slew [list [lindex $slews 0] [lindex $slews end]] {
        foreach load [list [lindex $loads 0] [lindex $loads end]] {
            lappend points [list $slew $load]
        }
    }
    return $points
}

# Run arc decks at each point and state, again with a longer window where the output had not settled
proc ovenwire::characterise::run_arcs {name corner header netlist jobs folder} {
    variable retries
    set vdd [dict get $header operating_conditions voltage]
    set results [dict create]
    set failures [dict create]
    set pending $jobs
    for {set attempt 0} {$attempt <= $retries && [llength $pending]} {incr attempt} {
        set decks [dict create]
        foreach job $pending {
            lassign $job slew load state
            dict set decks [arc_deck $name $corner $header $netlist [expr {$slew * 1e-12}] [expr {$load * 1e-15}] \
                $state $folder [expr {2 ** $attempt}]] $job
        }
        set statuses [ovenwire::pool::run [dict keys $decks] [file join $folder pool] "$name $corner arcs"]
        set pending {}
        dict for {deck job} $decks {
            if {[catch {read_arc [ovenwire::pool::log $deck [dict get $statuses $deck]] $name $vdd} found]} {
                dict set failures $job $found
                if {[string match "output not settled*" $found]} {
                    lappend pending $job
                }
                continue
            }
            dict unset failures $job
            dict set results $job $found
        }
    }
    return [list $results $failures]
}

proc ovenwire::characterise::pincap_deck {name corner header netlist pin levels folder} {
    variable lead
    set entry [cell $name]
    set values [common $name $corner $header $netlist]
    set ramp [ramp $header [expr {[lindex [dict get $entry slew] 0] * 1e-12}]]
    set window [expr {4.0 * [window $name $corner $header [expr {[lindex [dict get $entry slew] 0] * 1e-12}] [lindex [dict get $entry load] 0]]}]
    dict set values pin $pin
    dict set values pin_node [node $pin]
    dict set values sides [side_lines $levels]
    dict set values loads "cload [node [dict get $entry pin]] 0 [lindex [dict get $entry load] 0]f"
    dict set values ramp [ovenwire::deck::seconds $ramp]
    dict set values lead [ovenwire::deck::seconds $lead]
    dict set values second [ovenwire::deck::seconds [expr {$lead + $window}]]
    dict set values stop [ovenwire::deck::seconds [expr {$lead + 2.0 * $window}]]
    dict set values print_step [ovenwire::deck::seconds [expr {$window / 4000.0}]]
    dict set values max_step [ovenwire::deck::seconds [expr {$ramp / 40.0}]]
    set path [file join $folder ${name}_cap_$pin.sp]
    ovenwire::files::write $path [ovenwire::deck::fill [ovenwire::deck::template pincap] $values]
    return $path
}

# Charge over swing, in F, from one pin capacitance run
proc ovenwire::characterise::read_pincap {log vdd t1 t2 stop} {
    set found [ovenwire::deck::measures $log {standing_high standing_low charge_rise charge_fall}]
    set rise [expr {-([dict get $found charge_rise] - [dict get $found standing_high] * ($t2 - $t1)) / $vdd}]
    set fall [expr {([dict get $found charge_fall] - [dict get $found standing_low] * ($stop - $t2)) / $vdd}]
    foreach edge {rise fall} {
        if {[set $edge] <= 0} {
            error "pin capacitance for $edge is [set $edge] F, not positive"
        }
    }
    return [dict create rise $rise fall $fall]
}

proc ovenwire::characterise::deck_times {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp {t1=(\S+) t2=(\S+) tstop=(\S+)} $text - t1 t2 stop]} {
        error "[file tail $path] gives no edge times"
    }
    return [list $t1 $t2 $stop]
}

proc ovenwire::characterise::run_pincaps {name corner header netlist folder} {
    set vdd [dict get $header operating_conditions voltage]
    set decks [dict create]
    dict for {pin levels} [dict get [cell $name] inputs] {
        dict set decks [pincap_deck $name $corner $header $netlist $pin $levels $folder] $pin
    }
    set statuses [ovenwire::pool::run [dict keys $decks] [file join $folder pool] "$name $corner pins"]
    set results [dict create]
    set failures [dict create]
    dict for {deck pin} $decks {
        if {[catch {read_pincap [ovenwire::pool::log $deck [dict get $statuses $deck]] $vdd {*}[deck_times $deck]} found]} {
            dict set failures $pin $found
        } else {
            dict set results $pin $found
        }
    }
    return [list $results $failures]
}

proc ovenwire::characterise::state_text {name state} {
    return [join [lmap pin [dict get [cell $name] sides] level $state {string cat $pin = $level}] " "]
}

# Characterise one cell at one corner into build/char/CORNER/CELL.csv
proc ovenwire::characterise::run {name corner build} {
    set entry [cell $name]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
    set netlist [file join $build netlist $name.sp]
    if {![file readable $netlist]} {
        error "$netlist is missing; run the netlist stage first"
    }
    set folder [file join $build char $corner $name]
    file delete -force $folder
    file mkdir $folder
    set csv [file join $build char $corner $name.csv]
    set failed [file join $build char $corner $name.failed]
    file delete $csv $failed

    # probe the enabling side states
    set jobs {}
    foreach state [dict get $entry states] {
        foreach point [probe_points $name] {
            lappend jobs [list {*}$point $state]
        }
    }
    lassign [run_arcs $name $corner $header $netlist $jobs $folder] probes failures
    set chosen [dict create]
    if {![dict size $failures]} {
        set table [dict create]
        dict for {job found} $probes {
            lassign $job slew load state
            dict set table $state "$slew $load" rise [dict get $found delay_rise]
            dict set table $state "$slew $load" fall [dict get $found delay_fall]
        }
        foreach edge {rise fall} {
            dict set chosen $edge [slowest $table $edge]
        }

        # run the grid once for each chosen state
        set jobs {}
        foreach state [lsort -unique [dict values $chosen]] {
            foreach slew [dict get $entry slew] {
                foreach load [dict get $entry load] {
                    lappend jobs [list $slew $load $state]
                }
            }
        }
        lassign [run_arcs $name $corner $header $netlist $jobs $folder] grid failures
    }
    lassign [run_pincaps $name $corner $header $netlist $folder] capacitances cap_failures

    if {[dict size $failures] || [dict size $cap_failures]} {
        set lines [list "# $name at $corner: points with no value"]
        dict for {job reason} $failures {
            lassign $job slew load state
            lappend lines "slew $slew ps, load $load fF, [state_text $name $state]: $reason"
        }
        dict for {pin reason} $cap_failures {
            lappend lines "capacitance of $pin: $reason"
        }
        ovenwire::files::write $failed [join $lines \n]\n
        error "$name at $corner: [expr {[dict size $failures] + [dict size $cap_failures]}] points with no value, see $failed"
    }

    set related [dict get $entry related]
    set pin [dict get $entry pin]
    set rows [list "# $name at $corner, written by bin/ovenwire characterise" "record,pin,related,edge,slew_ps,load_ff,value,state"]
    foreach edge {rise fall} {
        lappend rows "state,$pin,$related,$edge,,,,[state_text $name [dict get $chosen $edge]]"
    }
    foreach edge {rise fall} {
        set state [dict get $chosen $edge]
        foreach kind {delay transition} {
            foreach slew [dict get $entry slew] {
                foreach load [dict get $entry load] {
                    set value [dict get $grid [list $slew $load $state] ${kind}_$edge]
                    lappend rows [format "%s,%s,%s,%s,%g,%g,%.6g," $kind $pin $related $edge $slew $load [expr {$value * 1e12}]]
                }
            }
        }
    }
    dict for {input found} $capacitances {
        foreach edge {rise fall} {
            lappend rows [format "capacitance,%s,,%s,,,%.6g,%s" $input $edge [expr {[dict get $found $edge] * 1e15}] \
                [join [lmap {side level} [dict get $entry inputs $input] {string cat $side = $level}] " "]]
        }
    }
    dict for {job found} $probes {
        lassign $job slew load state
        foreach edge {rise fall} {
            lappend rows [format "probe,%s,%s,%s,%g,%g,%.6g,%s" $pin $related $edge $slew $load \
                [expr {[dict get $found delay_$edge] * 1e12}] [state_text $name $state]]
        }
    }
    ovenwire::files::write $csv [join $rows \n]\n
    return $csv
}
