# Current-source model data of the gating drivers

namespace eval ovenwire::csm {
    # Output levels as shares of vdd: 10 % steps where the driving device is saturated and
    # 5 % steps near the rails, where its current falls steeply to zero in the linear region
    variable levels {0 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.95 1}
    variable points 400
    # The state that passes the clock, as in the pi-load runs
    variable state {ENA 1 SE 0}
    variable columns cell,edge,slew_ps,level_v,time_ps,current_ua
    # Settling: change over the last tenth of a window, as a share of the edge's peak current
    variable settle_share 0.01
    variable settle_floor 1e-9
    # Check of the data, as shares of the peak current of an edge and slew. While the output
    # switches, the current grows with the level by up to 1.3 % of the peak (ICGx4 at ff), between
    # 10 and 20 % of vdd on a rise and 80 and 90 % on a fall, where the device turning off leaves
    # its linear region. The order limit of 2 % allows for that.
    variable leak_share 1e-3
    variable order_share 0.02
}

# The one arc of a gating driver, whose output rises on the clock's rise
proc ovenwire::csm::driver {name} {
    set arc [ovenwire::characterise::only_arc $name]
    if {[dict get [ovenwire::characterise::cell $name] role] ne "driver"} {
        error "$name is not a gating driver"
    }
    if {[ovenwire::characterise::edges $name $arc] ne {rise fall}} {
        error "$name: the output does not follow the clock"
    }
    return $arc
}

# Levels of a corner in V, formatted as the table writes them
proc ovenwire::csm::volts {vdd} {
    variable levels
    return [lmap share $levels {format %.6g [expr {$share * $vdd}]}]
}

proc ovenwire::csm::window {name corner header slew} {
    return [ovenwire::characterise::window $name $corner $header $slew 0.0]
}

proc ovenwire::csm::deck_name {name slew level} {
    return [format %s_s%g_v%g $name [expr {$slew * 1e12}] $level]
}

# Deck of one slew and level; slew in s, level in V
proc ovenwire::csm::deck {name corner header netlist slew level folder {stretch 1}} {
    variable state
    set arc [driver $name]
    set values [ovenwire::characterise::common $name $corner $header $netlist]
    set ramp [ovenwire::characterise::ramp $header $slew]
    set ramp_fall [ovenwire::characterise::ramp $header $slew fall]
    set window [expr {$stretch * [window $name $corner $header $slew]}]
    set lead $ovenwire::characterise::lead
    set second [expr {$lead + $window}]
    set cross_first [expr {$lead + $ramp * [dict get $header input_threshold_pct_rise] / 100.0}]
    set cross_second [expr {$second + $ramp_fall * (1.0 - [dict get $header input_threshold_pct_fall] / 100.0)}]

    set base [file join [file normalize $folder] [deck_name $name $slew $level]]
    file delete $base.data
    dict set values level [format %.6g $level]
    dict set values related_node [ovenwire::characterise::node [dict get $arc related]]
    dict set values pin_node [ovenwire::characterise::node [dict get $arc pin]]
    dict set values sides [ovenwire::characterise::side_lines $state]
    dict set values slew [ovenwire::deck::seconds $slew]
    dict set values ramp [ovenwire::deck::seconds $ramp]
    dict set values ramp_fall [ovenwire::deck::seconds $ramp_fall]
    dict set values lead [ovenwire::deck::seconds $lead]
    dict set values second [ovenwire::deck::seconds $second]
    dict set values stop [ovenwire::deck::seconds [expr {$lead + 2.0 * $window}]]
    dict set values cross_first [ovenwire::deck::seconds $cross_first]
    dict set values cross_second [ovenwire::deck::seconds $cross_second]
    dict set values print_step [ovenwire::deck::seconds [expr {$window / 2000.0}]]
    dict set values max_step [ovenwire::deck::seconds [ovenwire::characterise::max_step $name $corner $slew 0.0]]
    dict set values wave $base.data
    return [ovenwire::files::write $base.sp [ovenwire::deck::fill [ovenwire::deck::template csm] $values]]
}

# Start, clock crossing and end of each edge's window in a deck, in s
proc ovenwire::csm::marks {path} {
    set text [ovenwire::files::text $path "csm deck"]
    if {![regexp {t1=(\S+) t2=(\S+) tstop=(\S+)} $text - t1 t2 stop] || ![regexp {cross1=(\S+) cross2=(\S+)} $text - cross1 cross2]} {
        error "[file tail $path] gives no edge times"
    }
    return [dict create rise [list $t1 $cross1 $t2] fall [list $t2 $cross2 $stop]]
}

# Time and current pairs of a wrdata file, in s and A
proc ovenwire::csm::wave {path} {
    set lines [ovenwire::files::lines $path "waveform"]
    set pairs {}
    set number 0
    set last ""
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || ($number == 1 && [string match time* $line])} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "$path line $number: expected a time and a current, found '$line'"
        }
        lassign $fields time current
        set time [ovenwire::values::finite $time "$path line $number: time"]
        set current [ovenwire::values::finite $current "$path line $number: current"]
        if {$last ne "" && $time < $last} {
            error "$path line $number: time $time s is before the one above it"
        }
        set last $time
        lappend pairs $time $current
    }
    if {[llength $pairs] < 4} {
        error "$path holds [expr {[llength $pairs] / 2}] samples, too few for a waveform"
    }
    return $pairs
}

# Current at each time of a rising list, by straight lines between the samples, holding the
# first and last currents outside them
proc ovenwire::csm::resample {pairs times} {
    set count [llength $pairs]
    set index 0
    set currents {}
    foreach time $times {
        while {$index + 2 < $count && [lindex $pairs $index+2] < $time} {
            incr index 2
        }
        lassign [lrange $pairs $index $index+3] t0 i0 t1 i1
        if {$index + 2 >= $count || $time <= $t0} {
            lappend currents $i0
        } else {
            lappend currents [expr {$i0 + ($i1 - $i0) * double($time - $t0) / ($t1 - $t0)}]
        }
    }
    return $currents
}

proc ovenwire::csm::grid {start stop} {
    variable points
    set step [expr {($stop - $start) / ($points - 1)}]
    set times {}
    for {set index 0} {$index < $points} {incr index} {
        lappend times [expr {$start + $index * $step}]
    }
    return $times
}

# One run's current on each edge's grid, times relative to the clock crossing, in s and A.
# A grid can run past the run's own window, to the given stop of its edge, so that every
# level of a slew shares one grid when some were run again with a longer window. The current
# at the window's end is held there, since the run goes on into the next edge.
proc ovenwire::csm::read_run {path marks {stops {}}} {
    variable settle_share
    variable settle_floor
    set pairs [wave $path]
    set result [dict create]
    dict for {edge mark} $marks {
        lassign $mark start cross stop
        if {[lindex $pairs end-1] < $stop * (1.0 - 1e-9)} {
            error "$path ends at [lindex $pairs end-1] s, before the $edge window ends at $stop s"
        }

        # Check that the last tenth of the window has settled
        set peak 0.0
        set low Inf
        set high -Inf
        set tail [expr {$stop - 0.1 * ($stop - $start)}]
        foreach {time current} $pairs {
            if {$time < $start || $time > $stop} {
                continue
            }
            set peak [expr {max($peak, abs($current))}]
            if {$time >= $tail} {
                set low [expr {min($low, $current)}]
                set high [expr {max($high, $current)}]
            }
        }
        if {$high - $low > max($settle_share * $peak, $settle_floor)} {
            error [format "output not settled after the %s edge (%.4g uA change over the last tenth of the window, peak %.4g uA)" \
                $edge [expr {($high - $low) * 1e6}] [expr {$peak * 1e6}]]
        }

        set end [expr {$stop - $cross}]
        if {[dict exists $stops $edge]} {
            if {[dict get $stops $edge] < $end * (1.0 - 1e-9)} {
                error "$edge grid stop [dict get $stops $edge] s is inside the window of $path"
            }
            set end [dict get $stops $edge]
        }
        set times [grid [expr {$start - $cross}] $end]
        set absolute [lmap time $times {expr {min($time + $cross, $stop)}}]
        dict set result $edge [dict create start [expr {$start - $cross}] stop $end currents [resample $pairs $absolute]]
    }
    return $result
}

# Run every slew and level of a driver at a corner into build/csm/CORNER/CELL.csv, or CELL.failed
proc ovenwire::csm::run {name corner build} {
    variable state
    variable columns
    variable points
    driver $name
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
    set netlist [file join $build netlist $name.sp]
    if {![file readable $netlist]} {
        error "$netlist is missing; run the netlist stage first"
    }
    set folder [file normalize [file join $build csm $corner $name]]
    set csv [file join $build csm $corner $name.csv]
    set failed [file join $build csm $corner $name.failed]
    ovenwire::files::remove $folder $csv $failed
    file mkdir $folder

    # Run every point, again with a longer window where the current had not settled
    set vdd [dict get $header operating_conditions voltage]
    set slews [dict get [ovenwire::characterise::cell $name] slew]
    set jobs {}
    foreach slew $slews {
        foreach level [volts $vdd] {
            lappend jobs [list $slew $level]
        }
    }
    set make [list apply {{name corner header netlist folder job stretch} {
        lassign $job slew level
        ovenwire::csm::deck $name $corner $header $netlist [expr {$slew * 1e-12}] $level $folder $stretch
    }} $name $corner $header $netlist $folder]
    set read [list apply {{name folder job log} {
        set base [file join $folder [ovenwire::csm::deck_name $name [expr {[lindex $job 0] * 1e-12}] [lindex $job 1]]]
        ovenwire::csm::read_run $base.data [ovenwire::csm::marks $base.sp]
    }} $name $folder]
    lassign [ovenwire::pool::run_jobs $jobs $make $read "output not settled*" $ovenwire::characterise::retries $folder "$name $corner csm"] \
        results failures
    if {[dict size $failures]} {
        set lines [list "# $name at $corner: output currents with no value"]
        dict for {job reason} $failures {
            lassign $job slew level
            lappend lines "slew $slew ps, level $level V: $reason"
        }
        ovenwire::files::write $failed [join $lines \n]\n
        error "$name at $corner: [dict size $failures] output currents with no value, see $failed"
    }

    # Bring every level of a slew onto the grid of its longest window
    foreach slew $slews {
        set stops [dict create]
        foreach level [volts $vdd] {
            dict for {edge found} [dict get $results [list $slew $level]] {
                if {![dict exists $stops $edge] || [dict get $found stop] > [dict get $stops $edge]} {
                    dict set stops $edge [dict get $found stop]
                }
            }
        }
        foreach level [volts $vdd] {
            set job [list $slew $level]
            dict for {edge found} [dict get $results $job] {
                if {[dict get $found stop] != [dict get $stops $edge]} {
                    set base [file join $folder [deck_name $name [expr {$slew * 1e-12}] $level]]
                    dict set results $job [read_run $base.data [marks $base.sp] $stops]
                    break
                }
            }
        }
    }

    # Gather the rows and check them
    set table [dict create vdd $vdd grid {} data {}]
    set rows {}
    foreach edge {rise fall} {
        foreach slew $slews {
            foreach level [volts $vdd] {
                set found [dict get $results [list $slew $level] $edge]
                set times [lmap time [grid [dict get $found start] [dict get $found stop]] {format %.6g [expr {$time * 1e12}]}]
                set currents [lmap current [dict get $found currents] {format %.6g [expr {$current * 1e6}]}]
                dict set table grid $edge $slew $times
                dict set table data $edge $slew $level $currents
                foreach time $times current $currents {
                    lappend rows "$name,$edge,$slew,$level,$time,$current"
                }
            }
        }
    }
    if {[catch {check $table} message]} {
        ovenwire::files::write $failed "# $name at $corner: output currents that fail the check\n$message\n"
        error "$name at $corner: $message, see $failed"
    }
    set text [join [concat [list "# $name at $corner, output current into GCLK held at each level, written by ovenwire::csm::run" \
        "# state: [ovenwire::characterise::state_text $state]; CLK rises then falls, times from its 50 % point in ps, current from the cell into GCLK in uA"] \
        [ovenwire::record::lines # $corner [ovenwire::record::sums [inputs $name $corner $build]]] \
        [list "# vdd: $vdd V" "# points: $points an edge" "# rows: [llength $rows]" $columns] $rows] \n]
    return [ovenwire::files::write $csv [ovenwire::record::seal $text\n #]]
}

# Files that a driver's table is made from, by key: the deck template, the corner's models and
# header, the BSIM-CMG library and the driver's netlist by its path under the build
proc ovenwire::csm::inputs {name corner build} {
    return [dict create deck [file join $ovenwire::deck::root csm.sp] models [ovenwire::kit::model_card $corner] \
        osdi [ovenwire::kit::osdi] header [ovenwire::kit::seq_liberty $corner] netlist/$name.sp [file join $build netlist $name.sp]]
}

# A driver's table of a corner, refused when it is another corner's, holds another supply than the
# corner's header, or was made from files that have changed or are gone
proc ovenwire::csm::table {name corner build} {
    set path [file join $build csm $corner $name.csv]
    set again "run the csm stage again (make csm)"
    if {![file readable $path]} {
        error "$path is missing; run the csm stage first (make csm)"
    }
    ovenwire::record::verify $path # $corner [inputs $name $corner $build] "current table" $again
    set table [read_table $path $name]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
    set supply [dict get $header operating_conditions voltage]
    if {abs([dict get $table vdd] - $supply) > 1e-9 * $supply} {
        error "$path holds currents at a supply of [dict get $table vdd] V, not the $supply V of corner $corner; $again"
    }
    return $table
}

# A driver's table: its path, vdd, grid by edge and slew (times in ps) and data by edge, slew and
# level (currents in uA), with every edge, slew and level of the set once on one grid, and passing
# the check
proc ovenwire::csm::read_table {path name} {
    variable columns
    driver $name
    set lines [ovenwire::files::lines $path "csm table"]
    set end [llength $lines]
    if {[lindex $lines end] eq ""} {
        incr end -1
    }
    foreach key {vdd points expected} pattern {{^# vdd: (\S+) V$} {^# points: (\S+) an edge$} {^# rows: (.*)$}} {
        set $key ""
        foreach line $lines {
            regexp $pattern $line - $key
        }
    }
    set vdd [ovenwire::values::positive $vdd "$path: vdd"]
    if {![string is digit -strict $points] || $points < 2} {
        error "$path gives '$points' points an edge"
    }
    set levels [volts $vdd]
    set slews [dict get [ovenwire::characterise::cell $name] slew]

    # Read each row onto its edge, slew and level, in order of time
    set grid [dict create]
    set data [dict create]
    set seen [dict create]
    set numbers [dict create]
    set count 0
    foreach row [ovenwire::files::rows $path $columns] {
        lassign $row number fields
        set where "$path line $number"
        lassign $fields cell edge slew level time current
        if {$cell ne $name} {
            error "$where: cell '$cell' is not $name"
        }
        if {$edge ni {rise fall}} {
            error "$where: edge '$edge' is neither rise nor fall"
        }
        set slew [format %g [ovenwire::values::positive $slew "$where: slew_ps"]]
        if {$slew ni $slews} {
            error "$where: slew $slew ps is not on ${name}'s slew axis"
        }
        set level [format %.6g [ovenwire::values::finite $level "$where: level_v"]]
        if {$level ni $levels} {
            error "$where: level $level V is not one of the levels at vdd $vdd V"
        }
        set time [ovenwire::values::finite $time "$where: time_ps"]
        set current [ovenwire::values::finite $current "$where: current_ua"]
        if {[dict exists $seen [list $edge $slew $level $time]]} {
            error "$where: a second row for $edge at slew $slew ps, level $level V, time $time ps"
        }
        dict set seen [list $edge $slew $level $time] $number
        set index 0
        if {[dict exists $data [list $edge $slew $level]]} {
            set index [llength [dict get $data [list $edge $slew $level]]]
        }
        if {$index >= $points} {
            error "$where: more than $points points for $edge at slew $slew ps, level $level V"
        }
        if {![dict exists $grid [list $edge $slew]]} {
            dict set grid [list $edge $slew] {}
        }
        set times [dict get $grid [list $edge $slew]]
        if {$index < [llength $times]} {
            set expected_time [lindex $times $index]
            if {abs($time - $expected_time) > 1e-6 * max(abs($expected_time), 1.0)} {
                error "$where: time $time ps is off the grid of $edge at slew $slew ps, which has $expected_time ps here"
            }
        } else {
            if {$index > 0 && $time <= [lindex $times end]} {
                error "$where: time $time ps does not follow [lindex $times end] ps"
            }
            dict lappend grid [list $edge $slew] $time
        }
        dict lappend data [list $edge $slew $level] $current
        dict lappend numbers [list $edge $slew $level] $number
        incr count
    }

    # Refuse a table cut short, then one with an edge, slew or level missing
    if {![string is digit -strict $expected] || $count != $expected} {
        error "$path line $end: the file ends after $count rows where its row count gives '$expected'; it is cut short or garbled"
    }
    foreach edge {rise fall} {
        foreach slew $slews {
            foreach level $levels {
                if {![dict exists $data [list $edge $slew $level]]} {
                    error "$path line $end: the file ends with no $edge rows for slew $slew ps at level $level V"
                }
                set held [llength [dict get $data [list $edge $slew $level]]]
                if {$held != $points} {
                    error "$path line $end: $edge at slew $slew ps, level $level V holds $held points, not $points"
                }
            }
        }
    }
    set table [dict create path $path vdd $vdd grid {} data {}]
    dict for {key times} $grid {
        dict set table grid {*}$key $times
    }
    dict for {key currents} $data {
        dict set table data {*}$key $currents
    }

    # Check the currents, naming the rows of a refusal
    if {[catch {check $table} message options]} {
        lassign [dict get $options -errorcode] system kind edge slew levels index
        if {"$system $kind" ne "OVENWIRE CSM"} {
            error "$path: $message"
        }
        set rows [lsort -integer [lmap level $levels {lindex [dict get $numbers [list $edge $slew $level]] $index}]]
        switch -- [llength $rows] {
            0 {error "$path: $message"}
            1 {error "$path line $rows: $message"}
            default {error "$path lines [join $rows { and }]: $message"}
        }
    }
    return $table
}

# Check a table without a solver: the final current at the rail that an edge reaches is leakage,
# and at every time the current does not grow with the output level. Limits are shares of the
# largest current of the edge and slew. The worst of each, as those shares, is returned. A refusal
# carries the error code {OVENWIRE CSM edge slew levels index}: the levels and time index of the
# currents at fault.
proc ovenwire::csm::check {table} {
    variable leak_share
    variable order_share
    set vdd [dict get $table vdd]
    set levels [volts $vdd]
    set worst [dict create leak 0.0 order 0.0]
    dict for {edge slews} [dict get $table data] {
        set rail [expr {$edge eq "rise" ? [lindex $levels end] : [lindex $levels 0]}]
        dict for {slew currents} $slews {
            set peak 0.0
            foreach level $levels {
                foreach current [dict get $currents $level] {
                    set peak [expr {max($peak, abs($current))}]
                }
            }
            if {$peak <= 0.0} {
                return -code error -errorcode [list OVENWIRE CSM $edge $slew {} {}] "$edge at slew $slew ps has no current at any level"
            }
            set times [dict get $table grid $edge $slew]

            # Leakage at the rail that the edge reaches
            set final [lindex [dict get $currents $rail] end]
            set share [expr {abs($final) / $peak}]
            dict set worst leak [expr {max([dict get $worst leak], $share)}]
            if {$share > $leak_share} {
                return -code error -errorcode [list OVENWIRE CSM $edge $slew [list $rail] end] \
                    [format "%s at slew %s ps, level %s V: final current %.4g uA is %.3g %% of the peak %.4g uA, above %.3g %%" \
                        $edge $slew $rail $final [expr {100.0 * $share}] $peak [expr {100.0 * $leak_share}]]
            }

            # Order in level at every time
            foreach lower [lrange $levels 0 end-1] upper [lrange $levels 1 end] {
                set index 0
                foreach time $times below [dict get $currents $lower] above [dict get $currents $upper] {
                    set share [expr {($above - $below) / $peak}]
                    dict set worst order [expr {max([dict get $worst order], $share)}]
                    if {$share > $order_share} {
                        return -code error -errorcode [list OVENWIRE CSM $edge $slew [list $lower $upper] $index] \
                            [format "%s at slew %s ps, level %s V, %s ps: current %.4g uA exceeds %.4g uA at level %s V by %.3g %% of the peak, above %.3g %%" \
                                $edge $slew $upper $time $above $below $lower [expr {100.0 * $share}] [expr {100.0 * $order_share}]]
                    }
                    incr index
                }
            }
        }
    }
    return $worst
}
