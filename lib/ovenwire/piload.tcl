# Drivers into pi loads

namespace eval ovenwire::piload {
    # Total wire capacitance in fF, by driver, and the wire's r/c in ohm/fF, which spans M2 to M7
    variable totals {ICGx1_ASAP7_75t_R {4 12 24 44} ICGx4_ASAP7_75t_R {8 24 48 88}}
    variable ratios {67 125 250}
    variable slews {10 40 160}
    # The state that passes the clock; the ICG's three states differ by at most 0.020 % in delay
    variable state {ENA 1 SE 0}
    variable columns cell,edge,slew_ps,total_ff,ratio_ohm_per_ff,c1_ff,r_ohm,c2_ff,pin_delay_ps,pin_slew_ps,far_delay_ps,far_slew_ps
    variable figures {pin_delay pin_slew far_delay far_slew}
}

# O'Brien-Savarino pi model of a uniform wire with no load: C/6, 12 R/25 and 5 C/6
proc ovenwire::piload::pi_of {total ratio} {
    set total [ovenwire::values::positive $total "pi load total capacitance"]
    set ratio [ovenwire::values::positive $ratio "pi load r/c"]
    set resistance [expr {$ratio * $total}]
    return [dict create c1 [expr {$total / 6.0 * 1e-15}] r [expr {12.0 * $resistance / 25.0}] c2 [expr {5.0 * $total / 6.0 * 1e-15}]]
}

# Points of a driver, each {slew total ratio}
proc ovenwire::piload::grid {name} {
    variable totals
    variable ratios
    variable slews
    if {![dict exists $totals $name]} {
        error "$name has no pi-load grid"
    }
    set points {}
    foreach slew $slews {
        ovenwire::characterise::inside $name $slew [lindex [dict get [ovenwire::characterise::cell $name] load] 0]
        foreach total [dict get $totals $name] {
            foreach ratio $ratios {
                lappend points [list $slew $total $ratio]
            }
        }
    }
    return $points
}

# The far node settles after the driver, by about five R C2 more
proc ovenwire::piload::window {name corner header slew pi} {
    set total [expr {([dict get $pi c1] + [dict get $pi c2]) * 1e15}]
    return [expr {[ovenwire::characterise::window $name $corner $header $slew $total] + 5.0 * [dict get $pi r] * [dict get $pi c2]}]
}

# Deck of one point; slew in s
proc ovenwire::piload::deck {name corner header netlist slew total ratio folder {stretch 1}} {
    variable state
    set arc [ovenwire::characterise::only_arc $name]
    set pi [pi_of $total $ratio]
    set values [ovenwire::characterise::common $name $corner $header $netlist]
    set ramp [ovenwire::characterise::ramp $header $slew]
    set window [expr {$stretch * [window $name $corner $header $slew $pi]}]
    lassign [ovenwire::characterise::edges $name $arc] first second
    set values [dict merge $values [ovenwire::characterise::levels $header $first $second]]
    set lead $ovenwire::characterise::lead

    dict set values related_node [ovenwire::characterise::node [dict get $arc related]]
    dict set values pin_node [ovenwire::characterise::node [dict get $arc pin]]
    dict set values sides [ovenwire::characterise::side_lines $state]
    foreach key {c1 r c2} {
        dict set values $key [ovenwire::deck::seconds [dict get $pi $key]]
    }
    dict set values slew [ovenwire::deck::seconds $slew]
    dict set values ramp [ovenwire::deck::seconds $ramp]
    dict set values ramp_fall [ovenwire::deck::seconds [ovenwire::characterise::ramp $header $slew fall]]
    dict set values lead [ovenwire::deck::seconds $lead]
    dict set values second [ovenwire::deck::seconds [expr {$lead + $window}]]
    dict set values stop [ovenwire::deck::seconds [expr {$lead + 2.0 * $window}]]
    dict set values settled [ovenwire::deck::seconds [expr {$lead + 1.99 * $window}]]
    dict set values print_step [ovenwire::deck::seconds [expr {$window / 2000.0}]]
    set total_ff [expr {([dict get $pi c1] + [dict get $pi c2]) * 1e15}]
    dict set values max_step [ovenwire::deck::seconds [ovenwire::characterise::max_step $name $corner $slew $total_ff]]
    dict set values first $first
    dict set values second_edge $second
    dict set values input_rise [expr {[dict get $header input_threshold_pct_rise] / 100.0}]
    dict set values input_fall [expr {[dict get $header input_threshold_pct_fall] / 100.0}]
    set path [file join $folder [format %s_s%g_c%g_r%g.sp $name [expr {$slew * 1e12}] $total $ratio]]
    ovenwire::files::write $path [ovenwire::deck::fill [ovenwire::deck::template piload] $values]
    return $path
}

# Figures of one run by edge, in s: delay and slew at the pin and at the far node
proc ovenwire::piload::read_run {log edges vdd} {
    set names {}
    foreach edge {rise fall} {
        lappend names delay_$edge transition_$edge far_delay_$edge far_transition_$edge
    }
    lassign $edges first second
    set found [ovenwire::deck::measures $log [concat $names settled_first settled_second]]
    foreach {key edge} [list settled_first $first settled_second $second] {
        set target [expr {$edge eq "rise" ? $vdd : 0.0}]
        if {abs([dict get $found $key] - $target) > $ovenwire::characterise::settle_share * $vdd} {
            error "output not settled before the next edge ($key [dict get $found $key] V)"
        }
    }
    set figures [dict create]
    foreach edge {rise fall} {
        foreach {key name} [list pin_delay delay_$edge pin_slew transition_$edge far_delay far_delay_$edge far_slew far_transition_$edge] {
            set value [dict get $found $name]
            if {$value <= 0} {
                error "$name is $value s, not positive"
            }
            dict set figures $edge $key $value
        }
    }
    return $figures
}

# Row of one point {slew total ratio} and edge from the figures of its run, the pi in fF and ohm
# and the figures in ps
proc ovenwire::piload::row {name edge point found} {
    lassign $point slew total ratio
    set pi [pi_of $total $ratio]
    return [format "%s,%s,%g,%g,%g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g,%.6g" $name $edge $slew $total $ratio \
        [expr {[dict get $pi c1] * 1e15}] [dict get $pi r] [expr {[dict get $pi c2] * 1e15}] \
        [expr {[dict get $found pin_delay] * 1e12}] [expr {[dict get $found pin_slew] * 1e12}] \
        [expr {[dict get $found far_delay] * 1e12}] [expr {[dict get $found far_slew] * 1e12}]]
}

# Run every point of a driver at a corner into build/piload/CORNER/CELL.csv, or CELL.failed
proc ovenwire::piload::run {name corner build} {
    variable columns
    variable state
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
    set netlist [file join $build netlist $name.sp]
    if {![file readable $netlist]} {
        error "$netlist is missing; run the netlist stage first"
    }
    set folder [file join $build piload $corner $name]
    set csv [file join $build piload $corner $name.csv]
    set failed [file join $build piload $corner $name.failed]
    ovenwire::files::remove $folder $csv $failed
    file mkdir $folder

    # Run every point, again with a longer window where the far node had not settled
    set vdd [dict get $header operating_conditions voltage]
    set edges [ovenwire::characterise::edges $name [ovenwire::characterise::only_arc $name]]
    set make [list apply {{name corner header netlist folder job stretch} {
        lassign $job slew total ratio
        ovenwire::piload::deck $name $corner $header $netlist [expr {$slew * 1e-12}] $total $ratio $folder $stretch
    }} $name $corner $header $netlist $folder]
    set read [list apply {{edges vdd job log} {ovenwire::piload::read_run $log $edges $vdd}} $edges $vdd]
    lassign [ovenwire::pool::run_jobs [grid $name] $make $read "output not settled*" $ovenwire::characterise::retries $folder "$name $corner pi loads"] \
        results failures
    if {[dict size $failures]} {
        set lines [list "# $name at $corner: pi loads with no value"]
        dict for {job reason} $failures {
            lassign $job slew total ratio
            lappend lines "slew $slew ps, $total fF at $ratio ohm/fF: $reason"
        }
        ovenwire::files::write $failed [join $lines \n]\n
        error "$name at $corner: [dict size $failures] pi loads with no value, see $failed"
    }

    set rows {}
    foreach job [grid $name] {
        foreach edge {rise fall} {
            lappend rows [row $name $edge $job [dict get $results $job $edge]]
        }
    }
    set text [join [concat [list "# $name at $corner into pi loads, written by bin/ovenwire piload" \
        "# state: [ovenwire::characterise::state_text $state]; delays from the clock's 50 % point, slews 10 to 90 %, in ps" \
        "# rows: [llength $rows]" $columns] $rows] \n]
    return [ovenwire::files::write $csv $text\n]
}

# Rows of a driver's table by edge and point {slew total ratio}, in ps; every point of the grid, once
proc ovenwire::piload::read_table {path name} {
    variable columns
    variable figures
    set lines [ovenwire::files::lines $path "pi-load table"]
    set found [dict create]
    set count 0
    foreach row [ovenwire::files::rows $path $columns] {
        lassign $row number fields
        set where "$path line $number"
        lassign $fields cell edge slew total ratio c1 r c2
        if {$cell ne $name} {
            error "$where: cell '$cell' is not $name"
        }
        if {$edge ni {rise fall}} {
            error "$where: edge '$edge' is neither rise nor fall"
        }
        set point [list [format %g [ovenwire::values::positive $slew "$where: slew_ps"]] \
            [format %g [ovenwire::values::positive $total "$where: total_ff"]] [format %g [ovenwire::values::positive $ratio "$where: ratio_ohm_per_ff"]]]
        if {$point ni [grid $name]} {
            error "$where: slew $slew ps, $total fF at $ratio ohm/fF is not a point of ${name}'s pi-load grid"
        }
        if {[dict exists $found $edge $point]} {
            error "$where: a second row for $edge at slew $slew ps, $total fF, $ratio ohm/fF"
        }
        set values [dict create]
        foreach figure $figures value [lrange $fields 8 end] column [lrange [split $columns ,] 8 end] {
            dict set values $figure [ovenwire::values::positive $value "$where: $column"]
        }
        dict set found $edge $point $values
        incr count
    }

    # Refuse a table cut short
    set expected ""
    foreach line $lines {
        regexp {^# rows: (.*)$} $line - expected
    }
    if {![string is digit -strict $expected] || $count != $expected} {
        error "$path holds $count rows where its row count gives '$expected'; the file is cut short or garbled"
    }
    foreach edge {rise fall} {
        foreach point [grid $name] {
            if {![dict exists $found $edge $point]} {
                error "$path holds no $edge row for slew [lindex $point 0] ps, [lindex $point 1] fF at [lindex $point 2] ohm/fF"
            }
        }
    }
    return $found
}

# Delay and slew of the present fitted source into a pi load, at the pin and the far node, in s.
# The ramp takes its length from the effective capacitance, as in the net model, and both nodes
# then follow the linear circuit exactly.
proc ovenwire::piload::source_figures {params pi header edge} {
    foreach key {t0 delta0 k rs cp} {
        set $key [dict get $params $key]
    }
    set threshold [expr {[dict get $header output_threshold_pct_$edge] / 100.0}]
    if {$edge eq "fall"} {
        set threshold [expr {1.0 - $threshold}]
    }
    set effective [ovenwire::ceff::effective $rs $cp $pi [list ovenwire::ceff::linear_ramp $delta0 $k] $threshold]
    set ramp [expr {$delta0 + $k * [dict get $effective ceff]}]

    # Poles of the far node, 1 / (1 + a1 s + a2 s^2)
    set zero [expr {[dict get $pi r] * [dict get $pi c2]}]
    set a1 [expr {$rs * ($cp + [dict get $pi c1] + [dict get $pi c2]) + $zero}]
    set a2 [expr {$rs * ($cp + [dict get $pi c1]) * $zero}]

    set thresholds [list [expr {$edge eq "rise" ? 0 : 100}] [dict get $header output_threshold_pct_$edge] \
        [dict get $header slew_lower_threshold_pct_$edge] [dict get $header slew_upper_threshold_pct_$edge] -$edge]
    set scale [expr {$ramp + $a1}]
    lassign [ovenwire::response::measure [list ovenwire::ceff::pin_response_pi $rs $cp $pi $ramp] $scale $ramp {*}$thresholds] pin_delay pin_slew
    lassign [ovenwire::response::measure [list ovenwire::response::second_order $a1 $a2 $ramp] $scale $ramp {*}$thresholds] far_delay far_slew
    return [dict create pin_delay [expr {$t0 + $pin_delay}] pin_slew $pin_slew far_delay [expr {$t0 + $far_delay}] far_slew $far_slew \
        ceff [dict get $effective ceff] converged [dict get $effective converged]]
}

# The fitted ramp source and the current source against the cell at every pi load of every driver and corner
proc ovenwire::piload::compare {build corners drivers} {
    variable figures
    set rows {}
    foreach corner $corners {
        set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
        set fits [ovenwire::nets::fits $corner $build]
        set sources [ovenwire::nets::sources $corner $build $drivers]
        foreach name $drivers {
            set path [file join $build piload $corner $name.csv]
            ovenwire::files::fresh $path [list [file join $build netlist $name.sp]] piload
            set table [read_table $path $name]
            if {![dict exists $fits $name]} {
                error "$name has no fit at $corner"
            }
            set source [dict get $sources $name]
            foreach edge {rise fall} {
                foreach point [grid $name] {
                    lassign $point slew total ratio
                    set pi [pi_of $total $ratio]
                    set params [ovenwire::fit::at_slew [dict get $fits $name $edge] $slew]
                    set ramp [source_figures $params $pi $header $edge]
                    set current [ovenwire::drive::at_slew [dict get $source data] [dict get $source fits] $name $edge $slew \
                        [list pi [dict get $pi c1] [dict get $pi r] [dict get $pi c2]] $header]
                    set models [dict create ramp [dict map {key value} [dict filter $ramp key {*}$figures] {expr {$value * 1e12}}] \
                        current [dict create pin_delay [expr {[dict get $current pin delay] * 1e12}] pin_slew [expr {[dict get $current pin slew] * 1e12}] \
                            far_delay [expr {[dict get $current far delay] * 1e12}] far_slew [expr {[dict get $current far slew] * 1e12}]]]
                    set cell [dict get $table $edge $point]
                    set errors [dict create]
                    dict for {kind model} $models {
                        foreach figure $figures {
                            dict set errors $kind $figure [ovenwire::report::net_error [dict get $model $figure] [dict get $cell $figure]]
                        }
                    }
                    lappend rows [dict create corner $corner driver $name edge $edge slew $slew total $total ratio $ratio \
                        cell $cell models $models errors $errors converged [dict get $ramp converged]]
                }
            }
        }
    }
    return $rows
}

# Report of both sources against the cell on the pi loads, with a histogram per driver and corner
proc ovenwire::piload::report {build root corners drivers} {
    variable figures
    set path [file join $build reports piload.md]
    set folder [file join $build reports piload]
    ovenwire::files::remove $path $folder
    set rows [compare $build $corners $drivers]

    set labels {pin_delay {pin delay} pin_slew {pin slew} far_delay {far delay} far_slew {far slew}}
    set lines [list "# Drivers into pi loads" "" \
        "Written by bin/ovenwire piload-report ([ovenwire::report::run_name $root])." "" \
        "Each ICG drives the pi model of a uniform wire (C1 = C/6, R = 12 R_w/25 and C2 = 5 C/6) at its netlist's transistor level in ngspice (build/piload/CORNER/CELL.csv). Two sources drive the same pi: the fitted ramp (build/fit/CORNER/drivers.csv), a ramp behind Rs with Cp at the pin whose length follows the effective capacitance of the pi, solved exactly, and the current source that the net model uses (build/csm and build/fit/CORNER/source.csv), solved in time. Delays run from the clock's 50 % point, slews from 10 % to 90 %, at the pin and at the far node (C2). An error is the source's figure less the cell's in percent of the cell's, and within means within 5 % or 2 ps. Neither source was fitted on these loads, and these figures gate nothing." "" \
        "## Summary" "" \
        "| corner | driver | edge | figure | ramp within | ramp median | ramp worst | current source within | current source median | current source worst |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    set series [dict create]
    foreach corner $corners {
        foreach name $drivers {
            foreach edge {rise fall} {
                foreach figure $figures {
                    set cells {}
                    foreach kind {ramp current} {
                        set errors {}
                        set entries {}
                        set within 0
                        foreach row $rows {
                            if {[dict get $row corner] ne $corner || [dict get $row driver] ne $name || [dict get $row edge] ne $edge} {
                                continue
                            }
                            set error [dict get $row errors $kind $figure]
                            lappend errors $error
                            lappend entries [list $error [format "%g ps, %g fF, %g ohm/fF" [dict get $row slew] [dict get $row total] [dict get $row ratio]]]
                            dict lappend series [list $corner $name $kind $figure] $error
                            if {[ovenwire::report::net_within [dict get $row models $kind $figure] [dict get $row cell $figure]]} {
                                incr within
                            }
                        }
                        lappend cells [format "%d of %d | %+.2f %% | %+.2f %% (%s)" $within [llength $errors] [ovenwire::report::median $errors] \
                            {*}[ovenwire::report::net_worst $entries]]
                    }
                    lappend lines [format "| %s | %s | %s | %s | %s |" $corner $name $edge [dict get $labels $figure] [join $cells " | "]]
                }
            }
        }
    }

    set settled [llength [lsearch -all -exact [lmap row $rows {dict get $row converged}] 1]]
    lappend lines "" "The ramp's effective capacitance settled at $settled of [llength $rows] points. Where it did not, the ramp takes its last iterate." \
        "" "## Every point" "" \
        "| corner | driver | edge | slew (ps) | C (fF) | r/c (ohm/fF) | pin delay cell (ps) | ramp | current source | pin slew cell (ps) | ramp | current source | far delay cell (ps) | ramp | current source | far slew cell (ps) | ramp | current source |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set cells {}
        foreach figure $figures {
            lappend cells [format "%.2f | %+.2f %% | %+.2f %%" [dict get $row cell $figure] [dict get $row errors ramp $figure] [dict get $row errors current $figure]]
        }
        lappend lines [format "| %s | %s | %s | %g | %g | %g | %s |" [dict get $row corner] [dict get $row driver] [dict get $row edge] \
            [dict get $row slew] [dict get $row total] [dict get $row ratio] [join $cells " | "]]
    }

    # Draw each driver's errors at each corner, both sources
    foreach corner $corners {
        foreach name $drivers {
            set plot {}
            foreach kind {ramp current} title {ramp {current source}} {
                foreach figure $figures {
                    lappend plot ${kind}_$figure "$title [dict get $labels $figure]" [dict get $series [list $corner $name $kind $figure]]
                }
            }
            ovenwire::report::error_histogram [file join $folder ${name}_$corner] "$name at $corner into pi loads" $plot "the cell"
        }
    }
    lappend lines "" "The histograms are build/reports/piload/CELL_CORNER.png."
    return [ovenwire::files::write $path [join $lines \n]\n]
}
