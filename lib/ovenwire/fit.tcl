# Driver ramp source fit

namespace eval ovenwire::fit {
    variable iterations 200
    variable names {t0 delta0 k rs cp}
    variable columns cell,edge,slew_ps,t0_ps,delta0_ps,k_ps_per_ff,rs_ohm,cp_ff,paper_rs_ohm,worst_delay_pct,worst_slew_pct,iterations
}

# Output, lower and upper fractions on the rising response
proc ovenwire::fit::levels {thresholds} {
    set flag [dict get $thresholds flag]
    if {$flag ni {-rise -fall}} {
        error "unknown flag $flag, must be -rise or -fall"
    }
    set levels [lmap key {output lower upper} {expr {[dict get $thresholds $key] / 100.0}}]
    if {$flag eq "-fall"} {
        set levels [lmap level $levels {expr {1.0 - $level}}]
    }
    lassign $levels output lower upper
    return [list $output [expr {min($lower, $upper)}] [expr {max($lower, $upper)}]]
}

proc ovenwire::fit::derate {thresholds} {
    if {[dict exists $thresholds derate]} {
        return [dict get $thresholds derate]
    }
    return 1.0
}

# Times from the start of the ramp at which the one-pole output reaches each level
proc ovenwire::fit::times {tau ramp levels} {
    set response [list ::ovenwire::response::one_pole $tau $ramp]
    return [lmap level $levels {ovenwire::response::crossing $response $level [expr {$tau + $ramp}]}]
}

# Delay and slew of the ramp source through Rs into Cp plus the load
proc ovenwire::fit::model {params load thresholds} {
    foreach name {t0 delta0 k rs cp} {
        set $name [dict get $params $name]
    }
    set tau [expr {$rs * ($cp + $load)}]
    set ramp [expr {$delta0 + $k * $load}]
    lassign [times $tau $ramp [levels $thresholds]] arrival first last
    return [dict create delay [expr {$t0 + $arrival}] slew [expr {($last - $first) / [derate $thresholds]}]]
}

# Fit vector to parameters: t0 in ps, the rest by their logarithms
proc ovenwire::fit::unpack {vector} {
    lassign $vector t0 rs cp delta0 k
    return [dict create t0 [expr {$t0 * 1e-12}] delta0 [expr {exp($delta0)}] k [expr {exp($k)}] \
        rs [expr {exp($rs)}] cp [expr {exp($cp)}]]
}

proc ovenwire::fit::pack {params} {
    return [list [expr {[dict get $params t0] * 1e12}] [expr {log([dict get $params rs])}] [expr {log([dict get $params cp])}] \
        [expr {log([dict get $params delta0])}] [expr {log([dict get $params k])}]]
}

# Relative errors of delay and slew at every load, delays first, and the crossing times behind them
proc ovenwire::fit::errors {vector loads delays slews thresholds} {
    set params [unpack $vector]
    set levels [levels $thresholds]
    set derate [derate $thresholds]
    set delay_errors {}
    set slew_errors {}
    set crossings {}
    foreach load $loads delay $delays slew $slews {
        set tau [expr {[dict get $params rs] * ([dict get $params cp] + $load)}]
        set ramp [expr {[dict get $params delta0] + [dict get $params k] * $load}]
        set found [times $tau $ramp $levels]
        lassign $found arrival first last
        lappend delay_errors [expr {([dict get $params t0] + $arrival) / $delay - 1.0}]
        lappend slew_errors [expr {($last - $first) / $derate / $slew - 1.0}]
        lappend crossings $found
    }
    return [list [concat $delay_errors $slew_errors] $crossings]
}

# Columns of the Jacobian of the errors in the fit vector
# A crossing time moves by -(dy/dp) / (dy/dt), both slopes of the response taken by central
# differences at the crossing, so no parameter needs a bisection of its own.
proc ovenwire::fit::jacobian {vector crossings loads delays slews thresholds} {
    set params [unpack $vector]
    foreach name {t0 delta0 k rs cp} {
        set $name [dict get $params $name]
    }
    set derate [derate $thresholds]
    set epsilon 1e-6
    set rows {}
    set slew_rows {}
    foreach load $loads delay $delays slew $slews found $crossings {
        set tau [expr {$rs * ($cp + $load)}]
        set ramp [expr {$delta0 + $k * $load}]
        set step [expr {$epsilon * ($tau + $ramp)}]

        # Move each crossing with log tau and log ramp
        set by_tau {}
        set by_ramp {}
        foreach time $found {
            set slope [expr {([ovenwire::response::one_pole $tau $ramp [expr {$time + $step}]]
                - [ovenwire::response::one_pole $tau $ramp [expr {$time - $step}]]) / (2.0 * $step)}]
            set tau_slope [expr {([ovenwire::response::one_pole [expr {$tau * (1.0 + $epsilon)}] $ramp $time]
                - [ovenwire::response::one_pole [expr {$tau * (1.0 - $epsilon)}] $ramp $time]) / (2.0 * $epsilon)}]
            set ramp_slope [expr {([ovenwire::response::one_pole $tau [expr {$ramp * (1.0 + $epsilon)}] $time]
                - [ovenwire::response::one_pole $tau [expr {$ramp * (1.0 - $epsilon)}] $time]) / (2.0 * $epsilon)}]
            lappend by_tau [expr {-$tau_slope / $slope}]
            lappend by_ramp [expr {-$ramp_slope / $slope}]
        }

        # Chain to t0 in ps and the logarithms of Rs, Cp, Delta0 and k
        set tau_shares [list 0.0 1.0 [expr {$cp / ($cp + $load)}] 0.0 0.0]
        set ramp_shares [list 0.0 0.0 0.0 [expr {$delta0 / $ramp}] [expr {$k * $load / $ramp}]]
        set delay_row {}
        set slew_row {}
        foreach tau_share $tau_shares ramp_share $ramp_shares {
            lassign [lmap a $by_tau b $by_ramp {expr {$tau_share * $a + $ramp_share * $b}}] arrival first last
            lappend delay_row [expr {$arrival / $delay}]
            lappend slew_row [expr {($last - $first) / $derate / $slew}]
        }
        lset delay_row 0 [expr {1e-12 / $delay}]
        lappend rows $delay_row
        lappend slew_rows $slew_row
    }

    # Turn rows into columns
    set rows [concat $rows $slew_rows]
    return [lmap index {0 1 2 3 4} {lmap row $rows {lindex $row $index}}]
}

proc ovenwire::fit::dot {first second} {
    set sum 0.0
    foreach a $first b $second {
        set sum [expr {$sum + $a * $b}]
    }
    return $sum
}

# Least-squares slope of a straight line through the points
proc ovenwire::fit::slope {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[::tcl::mathop::+ {*}$xs] / double($count)}]
    set mean_y [expr {[::tcl::mathop::+ {*}$ys] / double($count)}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) * ($x - $mean_x)}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    return [expr {$sxy / $sxx}]
}

# Delay and slew behind a unit time constant for a ramp of the given length
proc ovenwire::fit::shape {ramp levels derate} {
    lassign [times 1.0 $ramp $levels] arrival first last
    return [list $arrival [expr {($last - $first) / $derate}]]
}

# Starting parameters from straight lines of delay and slew against load
# At heavy load tau and the ramp both grow in step with the load, so the ratio of the slew slope
# to the delay slope fixes k / Rs, and the delay slope then fixes Rs.
proc ovenwire::fit::start {loads delays slews thresholds} {
    set levels [levels $thresholds]
    set derate [derate $thresholds]
    set delay_slope [slope $loads $delays]
    set slew_slope [slope $loads $slews]
    foreach kind {delay slew} value [list $delay_slope $slew_slope] {
        if {!($value > 0)} {
            error [format "%s does not grow with load (slope %.4g s/F)" $kind $value]
        }
    }
    set ratio [expr {$slew_slope / $delay_slope}]

    # Bisect log (k / Rs) between 1e-3 and 1e3
    set low [expr {log(1e-3)}]
    set high [expr {log(1e3)}]
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        lassign [shape [expr {exp($middle)}] $levels $derate] arrival spread
        if {$spread / $arrival > $ratio} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set rho [expr {exp(($low + $high) / 2.0)}]
    set rs [expr {$delay_slope / [lindex [shape $rho $levels $derate] 0]}]
    set k [expr {$rho * $rs}]

    # Try shares of the light-load slew for the ramp and keep the start with the lowest cost
    set light [lindex $loads 0]
    lassign $levels output lower upper
    set span [expr {($upper - $lower) / $derate}]
    set decay [expr {log((1.0 - $lower) / (1.0 - $upper)) / $derate}]
    set best ""
    foreach share {0.5 0.6 0.7 0.8 0.9} {
        set delta0 [expr {max($share * [lindex $slews 0] / $span - $k * $light, 0.02 * [lindex $slews 0] / $span)}]
        set cp [expr {max((1.0 - $share) * [lindex $slews 0] / ($decay * $rs) - $light, 0.05 * $light)}]
        set params [dict create t0 0.0 delta0 $delta0 k $k rs $rs cp $cp]

        # Take t0 from the light-load delay
        dict set params t0 [expr {[lindex $delays 0] - [dict get [model $params $light $thresholds] delay]}]
        set residuals [lindex [errors [pack $params] $loads $delays $slews $thresholds] 0]
        set cost [dot $residuals $residuals]
        if {$best eq "" || $cost < $best} {
            set best $cost
            set chosen $params
        }
    }
    return $chosen
}

# Solve a small dense system by Gaussian elimination with partial pivoting
proc ovenwire::fit::solve {matrix vector} {
    set size [llength $vector]
    set rows {}
    foreach row $matrix value $vector {
        lappend rows [concat $row [list $value]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $rows $row $column]) > abs([lindex $rows $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $rows $pivot $column] == 0} {
            error "normal equations are singular"
        }
        set swap [lindex $rows $pivot]
        lset rows $pivot [lindex $rows $column]
        lset rows $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $rows $row $column] / [lindex $rows $column $column]}]
            lset rows $row [lmap a [lindex $rows $row] b [lindex $rows $column] {expr {$a - $factor * $b}}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rows $row $size]
        for {set column [expr {$row + 1}]} {$column < $size} {incr column} {
            set sum [expr {$sum - [lindex $rows $row $column] * [lindex $result $column]}]
        }
        lset result $row [expr {$sum / [lindex $rows $row $row]}]
    }
    return $result
}

# Levenberg-Marquardt on the relative errors of delay and slew
proc ovenwire::fit::fit_points {loads delays slews thresholds {iterations ""}} {
    if {$iterations eq ""} {
        set iterations $ovenwire::fit::iterations
    }
    if {[llength $delays] != [llength $loads] || [llength $slews] != [llength $loads]} {
        error "[llength $delays] delays and [llength $slews] slews for [llength $loads] loads"
    }
    if {[llength $loads] < 3} {
        error "fit needs three loads or more, got [llength $loads]"
    }
    foreach kind {delay slew} values [list $delays $slews] {
        foreach value $values {
            if {!($value > 0)} {
                error "measured $kind $value is not positive"
            }
        }
    }

    set vector [pack [start $loads $delays $slews $thresholds]]
    lassign [errors $vector $loads $delays $slews $thresholds] residuals crossings
    set cost [dot $residuals $residuals]
    set lambda 1e-3
    set count 0
    while {$count < $iterations} {
        incr count

        # Form the normal equations
        set columns [jacobian $vector $crossings $loads $delays $slews $thresholds]
        set normal {}
        set gradient {}
        foreach first $columns {
            lappend normal [lmap second $columns {dot $first $second}]
            lappend gradient [expr {-[dot $first $residuals]}]
        }
        set largest [tcl::mathfunc::max {*}[lmap index {0 1 2 3 4} {lindex $normal $index $index}]]

        # Raise the damping until a step lowers the cost
        set accepted 0
        for {set attempt 0} {$attempt < 12} {incr attempt} {
            set damped $normal
            foreach index {0 1 2 3 4} {
                set diagonal [lindex $normal $index $index]
                lset damped $index $index [expr {$diagonal + $lambda * max($diagonal, 1e-9 * $largest)}]
            }
            set delta [solve $damped $gradient]

            # Limit a step to a factor e in any parameter, so a wild trial cannot overflow the model
            set reach [tcl::mathfunc::max {*}[lmap value [lrange $delta 1 end] {expr {abs($value)}}]]
            if {$reach > 1.0} {
                set delta [lmap value $delta {expr {$value / $reach}}]
            }
            set trial [lmap a $vector b $delta {expr {$a + $b}}]
            lassign [errors $trial $loads $delays $slews $thresholds] trial_residuals trial_crossings
            set trial_cost [dot $trial_residuals $trial_residuals]
            if {$trial_cost < $cost} {
                set accepted 1
                break
            }
            set lambda [expr {$lambda * 10.0}]
        }
        if {!$accepted} {
            break
        }

        # Take the step, and stop once it no longer pays
        set gain [expr {($cost - $trial_cost) / $cost}]
        set vector $trial
        set residuals $trial_residuals
        set crossings $trial_crossings
        set cost $trial_cost
        set lambda [expr {max($lambda / 10.0, 1e-12)}]
        if {$gain < 1e-12} {
            break
        }
    }

    # Collect the errors at every load
    set count_loads [llength $loads]
    set points {}
    foreach load $loads delay_error [lrange $residuals 0 $count_loads-1] slew_error [lrange $residuals $count_loads end] {
        lappend points [list $load $delay_error $slew_error]
    }
    return [dict create params [unpack $vector] residuals $points iterations $count worst [worst $points]]
}

# Largest absolute delay and slew errors of points {load delay_error slew_error}
proc ovenwire::fit::worst {points} {
    set delay 0.0
    set slew 0.0
    foreach point $points {
        lassign $point load delay_error slew_error
        set delay [expr {max($delay, abs($delay_error))}]
        set slew [expr {max($slew, abs($slew_error))}]
    }
    return [dict create delay $delay slew $slew]
}

# The paper's source resistance, the heavy-load delay slope over ln 2
proc ovenwire::fit::paper_rs {loads delays} {
    if {[llength $loads] < 2} {
        error "paper Rs needs two loads or more, got [llength $loads]"
    }
    if {[llength $delays] != [llength $loads]} {
        error "[llength $delays] delays for [llength $loads] loads"
    }
    foreach low [lrange $loads 0 end-1] high [lrange $loads 1 end] {
        if {!($high > $low)} {
            error "loads are not ascending, $high follows $low"
        }
    }
    set slope [expr {([lindex $delays end] - [lindex $delays end-1]) / ([lindex $loads end] - [lindex $loads end-1])}]
    return [expr {$slope / log(2.0)}]
}

# Fit every grid slew of both edges of a characterised cell
proc ovenwire::fit::fit_cell {path header cell} {
    set arc [ovenwire::characterise::only_arc $cell]
    set pin [dict get $arc pin]
    set related [dict get $arc related]
    set data [ovenwire::liberty::read_characterisation $path $cell]

    set result [dict create]
    foreach edge {rise fall} {
        if {![dict exists $data delay $pin $related $edge] || ![dict exists $data transition $pin $related $edge]} {
            error "$path has no $edge delay and transition from $related to $pin"
        }
        set delay_table [dict get $data delay $pin $related $edge]
        set transition_table [dict get $data transition $pin $related $edge]
        set thresholds [dict create output [dict get $header output_threshold_pct_$edge] \
            lower [dict get $header slew_lower_threshold_pct_$edge] upper [dict get $header slew_upper_threshold_pct_$edge] \
            flag -$edge derate [dict get $header slew_derate_from_library]]

        # Gather the loads of each slew in ascending order
        set slews [lsort -real -unique [lmap key [dict keys $delay_table] {lindex $key 0}]]
        foreach slew $slews {
            set loads {}
            set delays {}
            set transitions {}
            foreach key [lsort -real -index 1 [dict keys $delay_table]] {
                lassign $key key_slew load
                if {$key_slew ne $slew} {
                    continue
                }
                if {![dict exists $transition_table $key]} {
                    error "$path has no $edge transition at slew $slew ps, load $load fF"
                }
                lappend loads [expr {$load * 1e-15}]
                lappend delays [expr {[dict get $delay_table $key] * 1e-12}]
                lappend transitions [expr {[dict get $transition_table $key] * 1e-12}]
            }
            try {
                set fit [fit_points $loads $delays $transitions $thresholds]
            } on error message {
                error "$path: $edge fit at slew $slew ps: $message"
            }
            dict set fit paper_rs [paper_rs $loads $delays]
            dict set result $edge $slew $fit
        }
    }
    return $result
}

# Parameters between the two grid slews around a slew in ps
proc ovenwire::fit::at_slew {fits slew} {
    variable names
    set axis [lsort -real [dict keys $fits]]
    lassign [ovenwire::table::interval $axis $slew slew] index fraction
    set low [dict get $fits [lindex $axis $index] params]
    set high [dict get $fits [lindex $axis $index+1] params]
    set params [dict create]
    foreach name $names {
        set a [dict get $low $name]
        set b [dict get $high $name]
        dict set params $name [expr {$a + $fraction * ($b - $a)}]
    }
    return $params
}

# Driver parameters and every residual of the cells at one corner
# The parameter file records the characterisations it was fitted from, for a later freshness
# check, and its row count, so that a file cut short is refused.
proc ovenwire::fit::write_csv {fits_by_cell folder corner inputs} {
    variable columns
    set title "# Ovenwire drivers at $corner, written by bin/ovenwire fit"
    set rows {}
    set points {}
    dict for {cell fits} $fits_by_cell {
        foreach edge {rise fall} {
            foreach slew [lsort -real [dict keys [dict get $fits $edge]]] {
                set fit [dict get $fits $edge $slew]
                set params [dict get $fit params]

                # Convert to ps, fF and ps per fF
                set row [list $cell $edge $slew]
                foreach {name scale} {t0 1e12 delta0 1e12 k 1e-3 rs 1 cp 1e15} {
                    lappend row [format %.6g [expr {[dict get $params $name] * $scale}]]
                }
                lappend row [format %.6g [dict get $fit paper_rs]] \
                    [format %.4f [expr {100.0 * [dict get $fit worst delay]}]] \
                    [format %.4f [expr {100.0 * [dict get $fit worst slew]}]] [dict get $fit iterations]
                lappend rows [join $row ,]

                foreach point [dict get $fit residuals] {
                    lassign $point load delay_error slew_error
                    lappend points [join [list $cell $edge $slew [format %.6g [expr {$load * 1e15}]] \
                        [format %.4f [expr {100.0 * $delay_error}]] [format %.4f [expr {100.0 * $slew_error}]]] ,]
                }
            }
        }
    }
    set drivers [ovenwire::files::write [file join $folder drivers.csv] [ovenwire::drivers::fit_text [list $title] $corner $inputs $columns $rows]]
    set lines [concat [list $title] [ovenwire::record::lines # $corner [ovenwire::record::sums $inputs]] \
        [list cell,edge,slew_ps,load_ff,delay_error_pct,slew_error_pct] $points]
    set residuals [ovenwire::files::write [file join $folder drivers_residuals.csv] [ovenwire::record::seal [join $lines \n]\n #]]
    return [list $drivers $residuals]
}
