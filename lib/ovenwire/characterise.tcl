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

# Arcs of a cell, each a dict of related, pin, type, sense and states
proc ovenwire::characterise::arcs {name} {
    return [dict get [cell $name] arcs]
}

# The one arc of a cell that has a single arc, such as a driver
proc ovenwire::characterise::only_arc {name} {
    set arcs [arcs $name]
    if {[llength $arcs] != 1} {
        error "cell $name has [llength $arcs] arcs, not one"
    }
    return [lindex $arcs 0]
}

# Whether an arc is timed from a clock edge that stores a value
proc ovenwire::characterise::clocked {arc} {
    return [expr {[dict get $arc type] in {rising_edge falling_edge}}]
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

# Output edges of an arc's two runs: the related pin's rise and fall, or on a clocked
# arc the storing of a 1 and then of a 0
proc ovenwire::characterise::edges {name arc} {
    if {[clocked $arc]} {
        set function [dict get [cell $name] outputs [dict get $arc pin]]
        switch -- $function {
            IQ {return {rise fall}}
            IQN {return {fall rise}}
            default {error "$name: clocked output [dict get $arc pin] is $function, neither IQ nor IQN"}
        }
    }
    switch -- [dict get $arc sense] {
        positive_unate {return {rise fall}}
        negative_unate {return {fall rise}}
        default {error "$name: timing sense [dict get $arc sense] is not characterised on a combinational arc"}
    }
}

# Supply lines of the pins that a state holds, leaving out the data pin of a clocked arc
proc ovenwire::characterise::side_lines {levels} {
    set lines {}
    dict for {pin level} $levels {
        if {$pin eq "data"} {
            continue
        }
        set volts [expr {$level ? "{vdd}" : "0"}]
        lappend lines "v[node $pin] [node $pin] 0 $volts"
    }
    return [join $lines \n]
}

# Loads on every output of the cell
proc ovenwire::characterise::load_lines {name load} {
    return [join [lmap output [dict keys [dict get [cell $name] outputs]] {
        string cat "cload_[node $output] [node $output] 0 " $load
    }] \n]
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

# Thresholds of an arc's two output edges, as fractions, with each slew measured from its start
proc ovenwire::characterise::levels {header first second} {
    set values [dict create]
    foreach {key edge} [list output_first $first output_second $second] {
        dict set values $key [expr {[dict get $header output_threshold_pct_$edge] / 100.0}]
    }
    foreach {tag edge} [list first $first second $second] {
        set lower [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
        set upper [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
        lassign [expr {$edge eq "rise" ? [list $lower $upper] : [list $upper $lower]}] start end
        dict set values start_$tag $start
        dict set values end_$tag $end
    }
    return $values
}

# Arc deck at one point and side state; slew in s, load in F
proc ovenwire::characterise::arc_deck {name corner header netlist arc slew load state folder {stretch 1}} {
    if {[clocked $arc]} {
        return [clocked_deck $name $corner $header $netlist $arc $slew $load $state $folder $stretch]
    }
    variable lead
    set values [common $name $corner $header $netlist]
    set ramp [ramp $header $slew]
    set window [expr {$stretch * [window $name $corner $header $slew [expr {$load * 1e15}]]}]
    lassign [edges $name $arc] first second
    set values [dict merge $values [levels $header $first $second]]

    dict set values related [dict get $arc related]
    dict set values pin [dict get $arc pin]
    dict set values related_node [node [dict get $arc related]]
    dict set values pin_node [node [dict get $arc pin]]
    dict set values sides [side_lines $state]
    dict set values loads [load_lines $name {{load}}]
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
    dict set values input_rise [expr {[dict get $header input_threshold_pct_rise] / 100.0}]
    dict set values input_fall [expr {[dict get $header input_threshold_pct_fall] / 100.0}]
    set path [file join $folder [deck_name $name $arc $slew $load $state].sp]
    ovenwire::files::write $path [ovenwire::deck::fill [ovenwire::deck::template arc] $values]
    return $path
}

proc ovenwire::characterise::deck_name {name arc slew load state} {
    set levels [join [lmap {pin level} $state {expr {$pin eq "data" ? $level : "$pin$level"}}] ""]
    return [format %s_%s_%s_s%g_l%g_%s $name [dict get $arc related] [dict get $arc pin] [expr {$slew * 1e12}] [expr {$load * 1e15}] $levels]
}

# Pieces of a clock that makes its active edge at each given time and returns a half period later
proc ovenwire::characterise::clock_wave {active times period ramp} {
    lassign [expr {$active eq "rise" ? {0 {{vdd}}} : {{{vdd}} 0}}] rest high
    set points [list 0 $rest]
    foreach time $times {
        lappend points [ovenwire::deck::seconds $time] $rest [ovenwire::deck::seconds [expr {$time + $ramp}]] $high \
            [ovenwire::deck::seconds [expr {$time + $period / 2.0}]] $high [ovenwire::deck::seconds [expr {$time + $period / 2.0 + $ramp}]] $rest
    }
    return [join $points " "]
}

# Clocked arc deck: an edge that stores a 0, then the measured edges that store a 1 and a 0.
# The data pin moves three quarters of a period after each edge, while the cell holds.
proc ovenwire::characterise::clocked_deck {name corner header netlist arc slew load state folder {stretch 1}} {
    variable lead
    set values [common $name $corner $header $netlist]
    set ramp [ramp $header $slew]
    set period [expr {2.0 * $stretch * [window $name $corner $header $slew [expr {$load * 1e15}]]}]
    lassign [edges $name $arc] first second
    set values [dict merge $values [levels $header $first $second]]
    set active [expr {[dict get $arc type] eq "rising_edge" ? "rise" : "fall"}]
    set data [dict get $state data]

    # Store a 0 at the first edge, then a 1 and a 0 at the measured ones
    set start [expr {2.0 * $lead}]
    set times [list $start [expr {$start + $period}] [expr {$start + 2.0 * $period}]]
    set data_ramp [ramp $header [expr {[lindex [dict get [cell $name] slew] 0] * 1e-12}]]
    set moves [list [expr {$start + 0.75 * $period}] [expr {$start + 1.75 * $period}]]
    set data_wave [list 0 0 [ovenwire::deck::seconds [lindex $moves 0]] 0 [ovenwire::deck::seconds [expr {[lindex $moves 0] + $data_ramp}]] "{vdd}" \
        [ovenwire::deck::seconds [lindex $moves 1]] "{vdd}" [ovenwire::deck::seconds [expr {[lindex $moves 1] + $data_ramp}]] 0]

    dict set values related [dict get $arc related]
    dict set values pin [dict get $arc pin]
    dict set values related_node [node [dict get $arc related]]
    dict set values pin_node [node [dict get $arc pin]]
    dict set values data_node [node $data]
    dict set values active $active
    dict set values input_active [expr {[dict get $header input_threshold_pct_$active] / 100.0}]
    dict set values sides [side_lines $state]
    dict set values loads [load_lines $name {{load}}]
    dict set values clock_wave [clock_wave $active $times $period $ramp]
    dict set values data_wave [join $data_wave " "]
    dict set values slew [ovenwire::deck::seconds $slew]
    dict set values load [ovenwire::deck::seconds $load]
    dict set values t1 [ovenwire::deck::seconds [lindex $times 1]]
    dict set values t2 [ovenwire::deck::seconds [lindex $times 2]]
    dict set values stop [ovenwire::deck::seconds [expr {[lindex $times 2] + 0.5 * $period}]]
    dict set values settled [ovenwire::deck::seconds [expr {[lindex $times 2] + 0.495 * $period}]]
    dict set values print_step [ovenwire::deck::seconds [expr {$period / 2000.0}]]
    dict set values max_step [ovenwire::deck::seconds [max_step $name $corner $slew [expr {$load * 1e15}]]]
    dict set values first $first
    dict set values second_edge $second
    set path [file join $folder [deck_name $name $arc $slew $load $state].sp]
    ovenwire::files::write $path [ovenwire::deck::fill [ovenwire::deck::template clocked] $values]
    return $path
}

# Delay and transition of both edges from one arc run, in s
# A clocked run must also show the output at the rail that the first edge stored, so that the
# measured edges start from a known stored value.
proc ovenwire::characterise::read_arc {log edges vdd {clocked 0}} {
    variable settle_share
    lassign $edges first second
    set names {}
    foreach edge {rise fall} {
        lappend names delay_$edge transition_$edge
    }
    set checks [list settled_first $first settled_second $second]
    if {$clocked} {
        lappend checks ready $second
    }
    set found [ovenwire::deck::measures $log [concat $names [dict keys $checks]]]
    foreach {key edge} $checks {
        set target [expr {$edge eq "rise" ? $vdd : 0.0}]
        if {abs([dict get $found $key] - $target) > $settle_share * $vdd} {
            if {$key eq "ready"} {
                error "output not at its stored value before the first measured edge (ready [dict get $found $key] V)"
            }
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

# Run arc decks for jobs of {arc slew load state}, again with a longer window where the output had not settled
proc ovenwire::characterise::run_arcs {name corner header netlist jobs folder} {
    variable retries
    set vdd [dict get $header operating_conditions voltage]
    set make [list apply {{name corner header netlist folder job stretch} {
        lassign $job arc slew load state
        ovenwire::characterise::arc_deck $name $corner $header $netlist $arc [expr {$slew * 1e-12}] [expr {$load * 1e-15}] \
            $state $folder $stretch
    }} $name $corner $header $netlist $folder]
    set read [list apply {{name vdd job log} {
        set arc [lindex $job 0]
        ovenwire::characterise::read_arc $log [ovenwire::characterise::edges $name $arc] $vdd [ovenwire::characterise::clocked $arc]
    }} $name $vdd]
    return [ovenwire::pool::run_jobs $jobs $make $read "output not settled*" $retries $folder "$name $corner arcs"]
}

# Whether a pin is the clock of one of the cell's clocked arcs
proc ovenwire::characterise::clock_pin {name pin} {
    foreach arc [arcs $name] {
        if {[clocked $arc] && [dict get $arc related] eq $pin} {
            return 1
        }
    }
    return 0
}

# Pin capacitance deck in one state. A clock pin first makes a whole pulse, so that the
# cell holds the state's data before the measured swing.
proc ovenwire::characterise::pincap_deck {name corner header netlist pin levels folder} {
    variable lead
    set entry [cell $name]
    set values [common $name $corner $header $netlist]
    set fastest [expr {[lindex [dict get $entry slew] 0] * 1e-12}]
    set ramp [ramp $header $fastest]
    set window [expr {4.0 * [window $name $corner $header $fastest [lindex [dict get $entry load] 0]]}]
    set first $lead
    set wave [list 0 0]
    set start ""
    if {[clock_pin $name $pin]} {
        set first [expr {$lead + $window}]
        lappend wave [ovenwire::deck::seconds $lead] 0 [ovenwire::deck::seconds [expr {$lead + $ramp}]] "{vdd}" \
            [ovenwire::deck::seconds [expr {$lead + $window / 2.0}]] "{vdd}" [ovenwire::deck::seconds [expr {$lead + $window / 2.0 + $ramp}]] 0
        set start uic
    }
    lappend wave "{t1}" 0 "{t1+ramp}" "{vdd}" "{t2}" "{vdd}" "{t2+ramp}" 0
    dict set values pin $pin
    dict set values pin_node [node $pin]
    dict set values pin_wave [join $wave " "]
    dict set values start $start
    dict set values sides [side_lines $levels]
    dict set values loads [load_lines $name [lindex [dict get $entry load] 0]f]
    dict set values ramp [ovenwire::deck::seconds $ramp]
    dict set values lead [ovenwire::deck::seconds $first]
    dict set values second [ovenwire::deck::seconds [expr {$first + $window}]]
    dict set values stop [ovenwire::deck::seconds [expr {$first + 2.0 * $window}]]
    dict set values print_step [ovenwire::deck::seconds [expr {$window / 4000.0}]]
    dict set values max_step [ovenwire::deck::seconds [expr {$ramp / 40.0}]]
    set path [file join $folder ${name}_cap_${pin}_[state_tag $levels].sp]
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

# Capacitance of every input in each of its states, by pin and state
proc ovenwire::characterise::run_pincaps {name corner header netlist folder} {
    set vdd [dict get $header operating_conditions voltage]
    set decks [dict create]
    dict for {pin states} [dict get [cell $name] inputs] {
        foreach levels $states {
            dict set decks [pincap_deck $name $corner $header $netlist $pin $levels $folder] [list $pin $levels]
        }
    }
    set statuses [ovenwire::pool::run [dict keys $decks] [file join $folder pool] "$name $corner pins"]
    set results [dict create]
    set failures [dict create]
    dict for {deck job} $decks {
        if {[catch {read_pincap [ovenwire::pool::log $deck [dict get $statuses $deck]] $vdd {*}[deck_times $deck]} found]} {
            dict set failures $job $found
        } else {
            dict set results {*}$job $found
        }
    }
    return [list $results $failures]
}

# Levels of a state as text, the data pin of a clocked arc left out
proc ovenwire::characterise::state_text {state} {
    set words {}
    dict for {pin level} $state {
        if {$pin ne "data"} {
            lappend words $pin=$level
        }
    }
    return [join $words " "]
}

# The state of an arc whose text a characterisation recorded
proc ovenwire::characterise::state_of {name arc text} {
    foreach state [dict get $arc states] {
        if {[state_text $state] eq $text} {
            return $state
        }
    }
    error "$name: state '$text' of [dict get $arc related] to [dict get $arc pin] is not one of the arc's"
}

proc ovenwire::characterise::state_tag {state} {
    set tag [string map {= "" " " _} [state_text $state]]
    return [expr {$tag eq "" ? "plain" : $tag}]
}

# Output edge on which each state of an arc is slowest, from probes at the grid's corners and centre
proc ovenwire::characterise::choose {name corner header netlist arc folder} {
    set states [dict get $arc states]
    if {[llength $states] == 1} {
        return [list [dict create rise [lindex $states 0] fall [lindex $states 0]] {} {}]
    }
    set jobs {}
    foreach state $states {
        foreach point [probe_points $name] {
            lappend jobs [list $arc {*}$point $state]
        }
    }
    lassign [run_arcs $name $corner $header $netlist $jobs $folder] probes failures
    if {[dict size $failures]} {
        return [list {} $probes $failures]
    }
    set table [dict create]
    dict for {job found} $probes {
        lassign $job - slew load state
        foreach edge {rise fall} {
            dict set table $state "$slew $load" $edge [dict get $found delay_$edge]
        }
    }
    set chosen [dict create]
    foreach edge {rise fall} {
        dict set chosen $edge [slowest $table $edge]
    }
    return [list $chosen $probes {}]
}

# Largest capacitance of one edge over a pin's states, with its state; a tie goes to the first
proc ovenwire::characterise::largest {states edge} {
    if {![dict size $states]} {
        error "no pin capacitance to choose from"
    }
    set chosen ""
    dict for {levels found} $states {
        set value [dict get $found $edge]
        if {$chosen eq "" || $value > [lindex $chosen 0]} {
            set chosen [list $value $levels]
        }
    }
    return $chosen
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

    # Choose each arc's side state, then run its grid once for each state chosen
    set failures [dict create]
    set rows [list "# $name at $corner, written by bin/ovenwire characterise" "record,pin,related,edge,slew_ps,load_ff,value,state"]
    set table_rows {}
    set probe_rows {}
    foreach arc [dict get $entry arcs] {
        set pin [dict get $arc pin]
        set related [dict get $arc related]
        lassign [choose $name $corner $header $netlist $arc $folder] chosen probes probe_failures
        set failures [dict merge $failures $probe_failures]
        if {[dict size $probe_failures]} {
            continue
        }
        set jobs {}
        foreach state [lsort -unique [dict values $chosen]] {
            foreach slew [dict get $entry slew] {
                foreach load [dict get $entry load] {
                    lappend jobs [list $arc $slew $load $state]
                }
            }
        }
        lassign [run_arcs $name $corner $header $netlist $jobs $folder] grid grid_failures
        set failures [dict merge $failures $grid_failures]
        if {[dict size $grid_failures]} {
            continue
        }

        # Gather the arc's rows
        foreach edge {rise fall} {
            lappend rows "state,$pin,$related,$edge,,,,[state_text [dict get $chosen $edge]]"
        }
        foreach edge {rise fall} {
            set state [dict get $chosen $edge]
            foreach kind {delay transition} {
                foreach slew [dict get $entry slew] {
                    foreach load [dict get $entry load] {
                        set value [dict get $grid [list $arc $slew $load $state] ${kind}_$edge]
                        lappend table_rows [format "%s,%s,%s,%s,%g,%g,%.6g," $kind $pin $related $edge $slew $load [expr {$value * 1e12}]]
                    }
                }
            }
        }
        dict for {job found} $probes {
            lassign $job - slew load state
            foreach edge {rise fall} {
                lappend probe_rows [format "probe,%s,%s,%s,%g,%g,%.6g,%s" $pin $related $edge $slew $load \
                    [expr {[dict get $found delay_$edge] * 1e12}] [state_text $state]]
            }
        }
    }
    lassign [run_pincaps $name $corner $header $netlist $folder] capacitances cap_failures

    if {[dict size $failures] || [dict size $cap_failures]} {
        set lines [list "# $name at $corner: points with no value"]
        dict for {job reason} $failures {
            lassign $job arc slew load state
            lappend lines "[dict get $arc related] to [dict get $arc pin], slew $slew ps, load $load fF, [state_text $state]: $reason"
        }
        dict for {job reason} $cap_failures {
            lassign $job pin levels
            lappend lines "capacitance of $pin, [state_text $levels]: $reason"
        }
        ovenwire::files::write $failed [join $lines \n]\n
        error "$name at $corner: [expr {[dict size $failures] + [dict size $cap_failures]}] points with no value, see $failed"
    }

    # Write the largest capacitance of each input, and each state's where there are several
    set cap_rows {}
    dict for {input states} $capacitances {
        foreach edge {rise fall} {
            if {[dict size $states] > 1} {
                dict for {levels found} $states {
                    lappend cap_rows [format "pincap,%s,,%s,,,%.6g,%s" $input $edge [expr {[dict get $found $edge] * 1e15}] [state_text $levels]]
                }
            }
            lassign [largest $states $edge] value levels
            lappend cap_rows [format "capacitance,%s,,%s,,,%.6g,%s" $input $edge [expr {$value * 1e15}] [state_text $levels]]
        }
    }
    ovenwire::files::write $csv [join [concat $rows $table_rows $cap_rows $probe_rows] \n]\n
    return $csv
}
