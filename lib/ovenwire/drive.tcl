# Current-source driver solved in time

namespace eval ovenwire::drive {
    # Steps of one solve, and the doublings of its window until the far node is past its last level
    variable steps 1000
    variable doublings 6
    variable newton 30
    # Pin capacitance range, golden sections and solve steps of its fit: 4 fF / 1.618^12 is 13 aF.
    # Against 8000 steps a lumped delay or slew moves by up to 0.32 of the allowance at 500 steps and
    # 0.12 at 1000, both on ICGx4's fastest fall (10 ps after a 320 ps input, at ff into 1.44 fF).
    variable cp_range {0.0 4e-15}
    variable sections 12
    variable fit_steps 500
    # A fitted source misses the characterisation by at most the allowance on its own grid loads
    variable share_bound 1.0
    variable columns cell,edge,slew_ps,cp_ff,worst_share
}

# Current into the output node at time t and the output at fraction v of the supply, both edges
# taken as a rising output. A table holds times (s, from the input's 50 % point), levels (fractions
# of the supply, ascending) and currents (A), one row a level; before its first time the first
# column holds, after its last the last.
proc ovenwire::drive::current {table t v} {
    set times [dict get $table times]
    set levels [dict get $table levels]
    set currents [dict get $table currents]

    # Time column and its weight
    set last [expr {[llength $times] - 1}]
    if {$t <= [lindex $times 0]} {
        set column 0
        set u 0.0
    } elseif {$t >= [lindex $times end]} {
        set column [expr {$last - 1}]
        set u 1.0
    } else {
        set column [time_index $times $t]
        set u [expr {($t - [lindex $times $column]) / ([lindex $times $column+1] - [lindex $times $column])}]
    }

    # Level row and its weight, straight lines past the ends
    set count [llength $levels]
    set row 0
    while {$row < $count - 2 && $v > [lindex $levels $row+1]} {
        incr row
    }
    set w [expr {($v - [lindex $levels $row]) / ([lindex $levels $row+1] - [lindex $levels $row])}]

    set low [expr {(1.0 - $u) * [lindex $currents $row $column] + $u * [lindex $currents $row $column+1]}]
    set high [expr {(1.0 - $u) * [lindex $currents $row+1 $column] + $u * [lindex $currents $row+1 $column+1]}]
    return [list [expr {$low + $w * ($high - $low)}] [expr {($high - $low) / ([lindex $levels $row+1] - [lindex $levels $row])}]]
}

# Interval of an ascending time axis that holds t, by bisection
proc ovenwire::drive::time_index {times t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# Complex helpers for the line's modes
proc ovenwire::drive::cmul {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc ovenwire::drive::cexp {x} {
    lassign $x a b
    set size [expr {exp($a)}]
    return [list [expr {$size * cos($b)}] [expr {$size * sin($b)}]]
}

proc ovenwire::drive::cdiv {x y} {
    return [ovenwire::response::complex_quotient $x $y]
}

# Modes of 1 / (1 + a1 s + a2 s^2 + a3 s^3) for a piecewise-linear input: each {weight pole gain},
# the output being the sum of weight Re(gain x) over modes x' = pole x + u
proc ovenwire::drive::modes {a1 a2 a3} {
    set found {}
    foreach term [ovenwire::response::cubic_terms $a1 $a2 $a3] {
        lassign $term weight pole residue
        lappend found [list $weight $pole [cmul $residue $pole]]
    }
    return $found
}

# Ramp-invariant step of each mode over h: its decay, and the weights of the input's start and slope
proc ovenwire::drive::prepare {modes h} {
    set found {}
    foreach mode $modes {
        set pole [lindex $mode 1]
        set decay [cexp [list [expr {[lindex $pole 0] * $h}] [expr {[lindex $pole 1] * $h}]]]
        set first [cdiv [list [expr {[lindex $decay 0] - 1.0}] [lindex $decay 1]] $pole]
        set second [cdiv [list [expr {[lindex $first 0] - $h}] [lindex $first 1]] $pole]
        lappend found [list $decay $first $second]
    }
    return $found
}

# Each mode's state after a step whose input runs from u0 to u1 over h
proc ovenwire::drive::advance {steps states h u0 u1} {
    set slope [expr {($u1 - $u0) / $h}]
    set next {}
    foreach step $steps state $states {
        lassign $step decay first second
        set kept [cmul $decay $state]
        lappend next [list [expr {[lindex $kept 0] + $u0 * [lindex $first 0] + $slope * [lindex $second 0]}] \
            [expr {[lindex $kept 1] + $u0 * [lindex $first 1] + $slope * [lindex $second 1]}]]
    }
    return $next
}

proc ovenwire::drive::output {modes states} {
    set total 0.0
    foreach mode $modes state $states {
        lassign $mode weight - gain
        set total [expr {$total + $weight * [lindex [cmul $gain $state] 0]}]
    }
    return $total
}

# Pin and far-node waveforms of the source with the supply as 1, from the table's first time over a
# window, in a fixed count of trapezoidal steps. The load is {lumped c}, {pi c1 r c2} with C2's node
# as the far node, or {line c1 r c2 a1 a2 a3}: the pi model at the pin, and the far node as the pin
# through 1 / (1 + a1 s + a2 s^2 + a3 s^3).
# Currents are in A, so a table for a supply of vdd volts comes in divided by vdd.
proc ovenwire::drive::waveforms {table cp load window} {
    variable steps
    variable newton
    set start [lindex [dict get $table times] 0]
    set h [expr {double($window) / $steps}]
    switch -- [lindex $load 0] {
        lumped {
            lassign $load - c
            set c1 [expr {$cp + $c}]
            set r 0.0
            set c2 0.0
            set modes {}
        }
        line - pi {
            lassign $load kind c1 r c2 a1 a2 a3
            if {!($r > 0 && $c2 > 0)} {
                error "the ${kind}'s r and c2 must be above zero, got r $r and c2 $c2"
            }
            set c1 [expr {$cp + $c1}]
            set modes [expr {$kind eq "line" ? [modes $a1 $a2 $a3] : {}}]
        }
        default {
            error "load '$load' is neither {lumped c}, {pi c1 r c2} nor {line c1 r c2 a1 a2 a3}"
        }
    }

    # The far capacitor's node follows the pin through r, solved with it in each step
    set v1 0.0
    set v2 0.0
    set states [lmap mode $modes {list 0.0 0.0}]
    set updates [prepare $modes $h]
    set t $start
    lassign [current $table $t $v1] i_old
    set times [list $t]
    set pins [list $v1]
    set fars [list 0.0]
    set g [expr {$r > 0 ? 1.0 / $r : 0.0}]
    for {set step 1} {$step <= $steps} {incr step} {
        set t_new [expr {$start + $step * $h}]
        set link_old [expr {$g * ($v1 - $v2)}]

        # The far capacitor in terms of the new pin voltage: v2 = p + q v1
        if {$c2 > 0 && $g > 0} {
            set denominator [expr {$c2 / $h + $g / 2.0}]
            set p [expr {($c2 / $h * $v2 + $link_old / 2.0) / $denominator}]
            set q [expr {($g / 2.0) / $denominator}]
        } else {
            set p $v2
            set q 0.0
        }

        # Newton on the pin's charge balance, from the last pin voltage
        set x $v1
        set settled 0
        for {set iteration 0} {$iteration < $newton} {incr iteration} {
            lassign [current $table $t_new $x] i_new slope
            set link_new [expr {$g * ($x - ($p + $q * $x))}]
            set residual [expr {$c1 * ($x - $v1) / $h - ($i_new + $i_old) / 2.0 + ($link_new + $link_old) / 2.0}]
            set derivative [expr {$c1 / $h - $slope / 2.0 + $g * (1.0 - $q) / 2.0}]
            set change [expr {$residual / $derivative}]
            set x [expr {$x - $change}]
            if {abs($change) < 1e-12} {
                set settled 1
                break
            }
        }
        if {!$settled} {
            error [format "the pin's charge balance did not settle in %d Newton steps at %.4g s" $newton $t_new]
        }
        set v2 [expr {$p + $q * $x}]
        lassign [current $table $t_new $x] i_old
        set states [advance $updates $states $h $v1 $x]
        set v1 $x
        set t $t_new
        lappend times $t
        lappend pins $v1
        lappend fars [expr {[llength $modes] ? [output $modes $states] : ($c2 > 0 ? $v2 : $v1)}]
    }
    return [dict create times $times pin $pins far $fars]
}

# First time a sampled waveform reaches a level, by a straight line between samples
proc ovenwire::drive::cross {times values level} {
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    if {$previous >= $level} {
        error "the waveform starts at $previous, already past $level"
    }
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$value >= $level} {
            return [expr {$previous_time + ($level - $previous) / ($value - $previous) * ($time - $previous_time)}]
        }
        set previous_time $time
        set previous $value
    }
    return ""
}

# Delay from the input's 50 % point and slew at the pin and the far node, in s, at thresholds given
# as fractions on the rising frame; the window doubles until the far node is past its last level
proc ovenwire::drive::figures {table cp load output lower upper {window {}}} {
    variable doublings
    if {$window eq ""} {
        set window [expr {2.0 * ([lindex [dict get $table times] end] - [lindex [dict get $table times] 0])}]
    }
    set top [expr {max($output, $upper)}]
    for {set count 0} {$count <= $doublings} {incr count} {
        set waves [waveforms $table $cp $load $window]
        if {[lindex [dict get $waves far] end] > $top && [lindex [dict get $waves pin] end] > $top} {
            set found [dict create]
            foreach node {pin far} {
                set values [dict get $waves $node]
                set times [dict get $waves times]
                set at [cross $times $values $output]
                set first [cross $times $values $lower]
                set last [cross $times $values $upper]
                dict set found $node [dict create delay $at slew [expr {$last - $first}]]
            }
            return $found
        }
        set window [expr {2.0 * $window}]
    }
    error "the far node does not pass $top in $doublings doublings of the window"
}

# Table of one edge and grid slew of the current-source data, as a rising output with the supply
# as 1: a falling edge takes the output from the top and the current with its sign turned
proc ovenwire::drive::from_csm {data edge slew} {
    set vdd [dict get $data vdd]
    set key [format %g $slew]
    if {![dict exists $data grid $edge $key]} {
        error "the current-source data has no $edge edge at slew $key ps"
    }
    set times [lmap time [dict get $data grid $edge $key] {expr {$time * 1e-12}}]
    set rows [dict create]
    dict for {level currents} [dict get $data data $edge $key] {
        set share [expr {$level / $vdd}]
        if {$edge eq "fall"} {
            set share [expr {1.0 - $share}]
            set currents [lmap current $currents {expr {-$current * 1e-6 / $vdd}}]
        } else {
            set currents [lmap current $currents {expr {$current * 1e-6 / $vdd}}]
        }
        dict set rows $share $currents
    }
    set levels [lsort -real [dict keys $rows]]
    return [dict create times $times levels $levels currents [lmap level $levels {dict get $rows $level}]]
}

# Window of a solve into a total capacitance: the table's span and four times the time the middle
# of the last current takes to carry it a whole swing
proc ovenwire::drive::window {table capacitance} {
    set times [dict get $table times]
    lassign [current $table [lindex $times end] 0.5] middle
    if {!($middle > 0)} {
        error "the table drives no current at half the swing after its last time ($middle A)"
    }
    return [expr {[lindex $times end] - [lindex $times 0] + 4.0 * $capacitance / $middle}]
}

# Pin delay and slew into a lumped load, in s
proc ovenwire::drive::lumped {table cp load output lower upper} {
    set found [figures $table $cp [list lumped $load] $output $lower $upper [window $table [expr {$cp + $load}]]]
    return [dict get $found pin]
}

# Worst error of the source at one slew over the loads, as a share of the specification's
# allowance, with its sign; the characterised delays and slews are in ps by load in fF
proc ovenwire::drive::worst_share {table cp loads delays slews thresholds} {
    variable steps
    variable fit_steps
    lassign [ovenwire::fit::levels $thresholds] output lower upper
    set saved $steps
    set steps $fit_steps
    set worst 0.0
    try {
        foreach load $loads delay $delays slew $slews {
            set found [lumped $table $cp [expr {$load * 1e-15}] $output $lower $upper]
            foreach model [list [dict get $found delay] [dict get $found slew]] reference [list $delay $slew] {
                set share [expr {($model * 1e12 - $reference) / [ovenwire::values::allowance $reference]}]
                if {abs($share) > abs($worst)} {
                    set worst $share
                }
            }
        }
    } finally {
        set steps $saved
    }
    return $worst
}

# Least distance of a fitted pin capacitance from either end of its range, in F: twice the last
# bracket of the golden sections, since a best closer to an end may lie outside the range
proc ovenwire::drive::cp_margin {} {
    variable cp_range
    variable sections
    lassign $cp_range bottom top
    return [expr {2.0 * ($top - $bottom) * ((sqrt(5.0) - 1.0) / 2.0) ** $sections}]
}

# The pin capacitance that the held-output currents leave out, fitted at one slew over the loads by
# golden section on the size of the worst share. It holds the output node's own capacitance and the
# Miller charge of the output stage, which grows with the input slew.
proc ovenwire::drive::fit_cp {table loads delays slews thresholds} {
    variable cp_range
    variable sections
    variable share_bound
    lassign $cp_range low high
    lassign $cp_range bottom top
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set left [expr {$high - $ratio * ($high - $low)}]
    set right [expr {$low + $ratio * ($high - $low)}]
    set left_score [expr {abs([worst_share $table $left $loads $delays $slews $thresholds])}]
    set right_score [expr {abs([worst_share $table $right $loads $delays $slews $thresholds])}]
    for {set count 0} {$count < $sections} {incr count} {
        if {$left_score < $right_score} {
            set high $right
            set right $left
            set right_score $left_score
            set left [expr {$high - $ratio * ($high - $low)}]
            set left_score [expr {abs([worst_share $table $left $loads $delays $slews $thresholds])}]
        } else {
            set low $left
            set left $right
            set left_score $right_score
            set right [expr {$low + $ratio * ($high - $low)}]
            set right_score [expr {abs([worst_share $table $right $loads $delays $slews $thresholds])}]
        }
    }
    set cp [expr {($low + $high) / 2.0}]

    # Refuse a best that the range cuts off rather than one found inside it
    set margin [cp_margin]
    if {$cp - $bottom < $margin || $top - $cp < $margin} {
        error [format "the pin capacitance's fit ran to the end of its range (%.4g fF in %.4g to %.4g fF), so its best lies outside" \
            [expr {$cp * 1e15}] [expr {$bottom * 1e15}] [expr {$top * 1e15}]]
    }

    # Refuse a best that still misses the allowance
    set worst [worst_share $table $cp $loads $delays $slews $thresholds]
    if {abs($worst) > $share_bound} {
        error [format "the best pin capacitance, %.4g fF, leaves a worst error of %.4g times the allowance on the grid loads, beyond %g" \
            [expr {$cp * 1e15}] $worst $share_bound]
    }
    return [dict create cp $cp worst $worst]
}

# Fitted pin capacitance of a driver by edge and grid slew, from its characterisation and its data
proc ovenwire::drive::fit_cell {name characterisation data header} {
    set entry [ovenwire::characterise::cell $name]
    set arc [ovenwire::characterise::only_arc $name]
    set loads [dict get $entry load]
    set fits [dict create]
    foreach edge {rise fall} {
        set thresholds [ovenwire::drivers::thresholds $header $edge]
        foreach slew [dict get $entry slew] {
            set delays {}
            set slews {}
            foreach load $loads {
                set point [list [format %g $slew] [format %g $load]]
                lappend delays [dict get $characterisation delay [dict get $arc pin] [dict get $arc related] $edge $point]
                lappend slews [expr {[dict get $characterisation transition [dict get $arc pin] [dict get $arc related] $edge $point] \
                    * [dict get $header slew_derate_from_library]}]
            }
            if {[catch {fit_cp [from_csm $data $edge $slew] $loads $delays $slews $thresholds} fit]} {
                error "$name $edge at slew $slew ps, from [dict get $data path]: $fit"
            }
            dict set fits $edge $slew $fit
        }
    }
    return $fits
}

# The source of one edge at one grid slew for a solve: the current table and its fitted pin capacitance
proc ovenwire::drive::edge_source {data fits edge slew} {
    set key [format %g $slew]
    if {![dict exists $fits $edge $key]} {
        error "the source has no fitted pin capacitance for the $edge edge at slew $key ps"
    }
    return [list [from_csm $data $edge $key] [dict get $fits $edge $key cp]]
}

# Written fits of the source: cell, edge, grid slew, pin capacitance and worst share on the lumped loads
proc ovenwire::drive::write_fits {fits_by_cell path corner inputs} {
    variable columns
    set rows {}
    dict for {cell fits} $fits_by_cell {
        foreach edge {rise fall} {
            foreach slew [lsort -real [dict keys [dict get $fits $edge]]] {
                set fit [dict get $fits $edge $slew]
                lappend rows [format "%s,%s,%g,%.6g,%.4f" $cell $edge $slew [expr {[dict get $fit cp] * 1e15}] [dict get $fit worst]]
            }
        }
    }
    set titles [list "# Ovenwire current sources at $corner, written by bin/ovenwire fit" \
        "# cp_ff: the pin capacitance fitted beside the held-output currents; worst_share: the worst error on the lumped loads over the specification's allowance"]
    return [ovenwire::files::write $path [ovenwire::drivers::fit_text $titles $corner $inputs $columns $rows]]
}

# Fits of the source by cell, edge and slew, each with cp in F and its worst share. A cp at an end
# of the fit's range or past it, or a share beyond the bound, is one that the fit would refuse.
proc ovenwire::drive::read_fits {path} {
    variable columns
    variable cp_range
    variable share_bound
    lassign [lmap end $cp_range {expr {$end * 1e15}}] bottom top
    set margin [expr {[cp_margin] * 1e15}]
    set lines [ovenwire::files::lines $path "source fits"]
    set fits [dict create]
    set count 0
    foreach row [ovenwire::files::rows $path $columns] {
        lassign $row number fields
        set where "$path line $number"
        lassign $fields cell edge slew cp worst
        if {![dict exists $ovenwire::cells::table $cell] || [dict get $ovenwire::cells::table $cell role] ne "driver"} {
            error "$where: '$cell' is not a gating driver"
        }
        if {$edge ni {rise fall}} {
            error "$where: edge '$edge' is neither rise nor fall"
        }
        set key [format %g [ovenwire::values::positive $slew "$where: slew_ps"]]
        if {$key ni [dict get [ovenwire::characterise::cell $cell] slew]} {
            error "$where: slew $slew ps is not on ${cell}'s axis"
        }
        if {[dict exists $fits $cell $edge $key]} {
            error "$where: a second row for $cell $edge at slew $key ps"
        }
        set cp [ovenwire::values::finite $cp "$where: cp_ff"]
        if {$cp - $bottom < $margin || $top - $cp < $margin} {
            error [format "%s: cp_ff is %s, not inside the fit's range of %g to %g fF by its margin of %.4g fF" $where $cp $bottom $top $margin]
        }
        set worst [ovenwire::values::finite $worst "$where: worst_share"]
        if {abs($worst) > $share_bound} {
            error "$where: worst_share is $worst, beyond the fit's bound of $share_bound in size"
        }
        dict set fits $cell $edge $key [dict create cp [expr {$cp * 1e-15}] worst $worst]
        incr count
    }
    set expected [ovenwire::drivers::comment $path $lines rows]
    if {![string is digit -strict $expected] || $count != $expected} {
        error "$path holds $count rows where its row count gives '$expected'; the file is cut short or garbled"
    }
    dict for {cell edges} $fits {
        foreach edge {rise fall} {
            foreach slew [dict get [ovenwire::characterise::cell $cell] slew] {
                if {![dict exists $edges $edge [format %g $slew]]} {
                    error "$path holds no $edge row for $cell at slew $slew ps"
                }
            }
        }
    }
    return $fits
}

# Pin and far-node delay and slew of a driver's source into a load at any slew on its axis, in s:
# solved at the two grid slews around it and interpolated, as a table lookup would be
proc ovenwire::drive::at_slew {data fits name edge slew load header} {
    set axis [dict get [ovenwire::characterise::cell $name] slew]
    lassign [ovenwire::table::interval $axis $slew slew] index fraction
    lassign [ovenwire::fit::levels [ovenwire::drivers::thresholds $header $edge]] output lower upper
    set found {}
    foreach grid [list [lindex $axis $index] [lindex $axis $index+1]] {
        lassign [edge_source $data $fits $edge $grid] table cp
        if {[lindex $load 0] eq "line"} {
            lassign $load - c1 r c2 a1
            set window [expr {[window $table [expr {$cp + $c1 + $c2}]] + 4.0 * $a1}]
        } elseif {[lindex $load 0] eq "pi"} {
            lassign $load - c1 r c2
            set window [expr {[window $table [expr {$cp + $c1 + $c2}]] + 4.0 * $r * $c2}]
        } else {
            set window [window $table [expr {$cp + [lindex $load 1]}]]
        }
        lappend found [figures $table $cp $load $output $lower $upper $window]
    }
    lassign $found low high
    set result [dict create]
    foreach node {pin far} {
        foreach key {delay slew} {
            dict set result $node $key [expr {(1.0 - $fraction) * [dict get $low $node $key] + $fraction * [dict get $high $node $key]}]
        }
    }
    return $result
}
