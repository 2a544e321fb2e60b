# Ramp response, crossings, delay and slew

namespace eval ovenwire::response {
    variable steps 60
    variable doublings 100
    variable scan 200
    variable spread 1e-4
    variable cluster 1e-3
}

# Time constants of the real poles of 1 / (1 + b1 s + b2 s^2), slower first
proc ovenwire::response::poles {b1 b2} {
    if {$b1 <= 0} {
        error "b1 must be positive, got $b1"
    }
    if {$b2 < 0} {
        error "b2 must not be negative, got $b2"
    }
    if {$b2 == 0} {
        return [list [expr {double($b1)}]]
    }
    set discriminant [expr {double($b1) * $b1 - 4.0 * $b2}]
    if {$discriminant < 0} {
        return -code error -errorcode {OVENWIRE POLES COMPLEX} "poles are not real"
    }

    # Take the fast pole from the product to avoid cancellation
    set tau1 [expr {($b1 + sqrt($discriminant)) / 2.0}]
    set tau2 [expr {$b2 / $tau1}]
    return [list $tau1 $tau2]
}

# (1 - exp(-d)) / d for d >= 0, by its series near zero
proc ovenwire::response::phi {d} {
    if {$d < 1e-3} {
        return [expr {1.0 - $d / 2.0 + $d * $d / 6.0 - $d * $d * $d / 24.0 + $d * $d * $d * $d / 120.0}]
    }
    return [expr {(1.0 - exp(-$d)) / $d}]
}

# Step response S(t) and the part of its integral left after t - b1, for t >= 0
# With e = exp(-t/tau1) and d = t (tau1 - tau2) / (tau1 tau2), S = 1 - e (1 + t/tau1 phi(d)) and the
# rest is e (b1 + t tau2/tau1 phi(d)). This form holds for equal poles and never exponentiates a positive number.
proc ovenwire::response::pieces {taus t} {
    lassign $taus tau1 tau2
    set e [expr {exp(-$t / $tau1)}]
    if {$tau2 eq ""} {
        return [list [expr {1.0 - $e}] [expr {$tau1 * $e}]]
    }
    set shape [phi [expr {$t * ($tau1 - $tau2) / ($tau1 * $tau2)}]]
    set step [expr {1.0 - $e * (1.0 + $t / $tau1 * $shape)}]
    set rest [expr {$e * ($tau1 + $tau2 + $t * $tau2 / $tau1 * $shape)}]
    return [list $step $rest]
}

# Response to a 0 to 1 ramp of the given length starting at t = 0
proc ovenwire::response::ramp_output {taus ramp t} {
    if {$ramp < 0} {
        error "ramp must not be negative, got $ramp"
    }
    if {$t <= 0} {
        return 0.0
    }

    # Take the step response for a zero ramp
    if {$ramp == 0} {
        return [lindex [pieces $taus $t] 0]
    }

    # Difference the step integral across the ramp
    set b1 [::tcl::mathop::+ {*}$taus]
    set rest [lindex [pieces $taus $t] 1]
    if {$t <= $ramp} {
        return [expr {($t - $b1 + $rest) / $ramp}]
    }
    set before [lindex [pieces $taus [expr {$t - $ramp}]] 1]
    return [expr {1.0 + ($rest - $before) / $ramp}]
}

# Output of the second-order form (Eq. 13) at time t
proc ovenwire::response::second_order {b1 b2 ramp t} {
    return [ramp_output [poles $b1 $b2] $ramp $t]
}

# Output of a one-pole form with time constant b1 at time t
proc ovenwire::response::one_pole {b1 ramp t} {
    return [ramp_output [poles $b1 0] $ramp $t]
}

# Refuse 1 + b1 s + b2 s^2 + b3 s^3 unless it is Hurwitz: all positive and b1 b2 > b3
proc ovenwire::response::hurwitz {b1 b2 b3} {
    foreach name {b1 b2 b3} {
        set $name [ovenwire::values::finite [set $name] $name]
    }
    if {!($b1 > 0 && $b2 > 0 && $b3 > 0 && $b1 * $b2 > $b3)} {
        return -code error -errorcode {OVENWIRE POLES UNSTABLE} [format \
            "1 + b1 s + b2 s^2 + b3 s^3 is not stable: b1 = %.12g, b2 = %.12g, b3 = %.12g, b1 b2 = %.12g (all must be positive and b1 b2 > b3)" \
            $b1 $b2 $b3 [expr {$b1 * $b2}]]
    }
    return [list $b1 $b2 $b3]
}

# Poles of 1 / (1 + b1 s + b2 s^2 + b3 s^3) as {re im}: one real pole, then a damped pair or two more real poles
# Three real poles come slowest first.
proc ovenwire::response::cubic_poles {b1 b2 b3} {
    lassign [hurwitz $b1 $b2 $b3] b1 b2 b3

    # Scale time by b1, so the cubic is 1 + p + a p^2 + c p^3 with p = s b1
    set a [expr {$b2 / $b1 / $b1}]
    set c [expr {$b3 / $b1 / $b1 / $b1}]

    # Bracket a real root below zero, then bisect it to the last bit
    set high 0.0
    set low -1.0
    set count 0
    while {[cubic $a $c $low] > 0} {
        if {[incr count] > 2000} {
            error "no real root found for a = $a, c = $c"
        }
        set high $low
        set low [expr {2.0 * $low}]
    }
    while 1 {
        set middle [expr {($low + $high) / 2.0}]
        if {$middle <= $low || $middle >= $high} {
            break
        }
        if {[cubic $a $c $middle] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    set root [expr {abs([cubic $a $c $low]) < abs([cubic $a $c $high]) ? $low : $high}]

    # Deflate to c p^2 + q1 p + q0, taking q1 from whichever identity cancels less
    set q0 [expr {-1.0 / $root}]
    set forward [expr {$a + $root * $c}]
    set backward [expr {($q0 - 1.0) / $root}]
    if {abs($forward) / ($a + abs($root * $c)) >= abs($q0 - 1.0) / ($q0 + 1.0)} {
        set q1 $forward
    } else {
        set q1 $backward
    }

    # Solve the quadratic, the small real root from the product
    set discriminant [expr {$q1 * $q1 - 4.0 * $c * $q0}]
    set poles [list [list $root 0.0]]
    if {$discriminant < 0} {
        set real [expr {-$q1 / (2.0 * $c)}]
        set imaginary [expr {sqrt(-$discriminant) / (2.0 * $c)}]
        lappend poles [list $real $imaginary] [list $real [expr {-$imaginary}]]
    } else {
        set fast [expr {-($q1 + sqrt($discriminant)) / (2.0 * $c)}]
        lappend poles [list [expr {$q0 / $c / $fast}] 0.0] [list $fast 0.0]
        set poles [lsort -real -decreasing -index 0 $poles]
    }
    return [lmap pole $poles {lmap part $pole {expr {$part / $b1}}}]
}

proc ovenwire::response::cubic {a c p} {
    return [expr {1.0 + $p * (1.0 + $p * ($a + $p * $c))}]
}

proc ovenwire::response::complex_product {x y} {
    lassign $x a b
    lassign $y c d
    return [list [expr {$a * $c - $b * $d}] [expr {$a * $d + $b * $c}]]
}

proc ovenwire::response::complex_quotient {x y} {
    lassign $x a b
    lassign $y c d
    set size [expr {hypot($c, $d)}]
    set c [expr {$c / $size}]
    set d [expr {$d / $size}]
    return [list [expr {($a * $c + $b * $d) / $size}] [expr {($b * $c - $a * $d) / $size}]]
}

# Step terms of the cubic: each {weight pole residue}, the step being 1 + sum(weight Re(residue exp(pole t)))
# Residues grow as poles meet and lose the bits that the roots lack, so poles that nearly meet are set a
# fixed share of their size apart about their mean (spread for two, cluster for three). Those shares keep
# the step within about 1e-8 of exact for a double pole and 1e-6 for a triple one.
proc ovenwire::response::cubic_terms {b1 b2 b3} {
    variable spread
    variable cluster
    set poles [cubic_poles $b1 $b2 $b3]

    # Part a triple pole
    set mean [expr {([lindex $poles 0 0] + [lindex $poles 1 0] + [lindex $poles 2 0]) / 3.0}]
    set radius 0.0
    foreach pole $poles {
        set radius [expr {max($radius, hypot([lindex $pole 0] - $mean, [lindex $pole 1]))}]
    }
    if {$radius < $cluster * abs($mean)} {
        set poles [list [list [expr {$mean * (1.0 - $cluster)}] 0.0] [list $mean 0.0] [list [expr {$mean * (1.0 + $cluster)}] 0.0]]
    }

    # Part a double pole
    lassign $poles first second third
    lassign $second real imaginary
    if {$imaginary != 0} {
        if {abs($imaginary) < $spread * abs($real)} {
            set imaginary [expr {$spread * abs($real)}]
            set poles [list $first [list $real $imaginary] [list $real [expr {-$imaginary}]]]
        }
    } else {
        set values [lmap pole $poles {lindex $pole 0}]
        foreach index {0 1} {
            set near [lindex $values $index]
            set far [lindex $values $index+1]
            if {$near - $far < $spread * abs($far)} {
                set middle [expr {($near + $far) / 2.0}]
                lset values $index [expr {$middle * (1.0 - $spread / 2.0)}]
                lset values $index+1 [expr {$middle * (1.0 + $spread / 2.0)}]
            }
        }
        set poles [lmap value $values {list $value 0.0}]
    }

    # Residue -1 / prod(1 - p / q) over the other poles q, one of each conjugate pair at weight 2
    set terms {}
    foreach pole $poles index {0 1 2} {
        if {[lindex $pole 1] < 0} {
            continue
        }
        set denominator {-1.0 0.0}
        foreach other [lreplace $poles $index $index] {
            set factor [complex_quotient $pole $other]
            set denominator [complex_product $denominator [list [expr {1.0 - [lindex $factor 0]}] [expr {-[lindex $factor 1]}]]]
        }
        set weight [expr {[lindex $pole 1] > 0 ? 2.0 : 1.0}]
        lappend terms [list $weight $pole [complex_quotient {1.0 0.0} $denominator]]
    }
    return $terms
}

# Step response and the part of its integral left after t - b1, summed over the terms as real numbers
proc ovenwire::response::cubic_pieces {terms t} {
    set step 1.0
    set rest 0.0
    set lag 0.0
    foreach term $terms {
        lassign $term weight pole residue
        lassign $pole real imaginary
        set decay [expr {exp($real * $t)}]
        set wave [list [expr {$decay * cos($imaginary * $t)}] [expr {$decay * sin($imaginary * $t)}]]
        set share [complex_quotient $residue $pole]
        set step [expr {$step + $weight * [lindex [complex_product $residue $wave] 0]}]
        set rest [expr {$rest + $weight * [lindex [complex_product $share $wave] 0]}]
        set lag [expr {$lag + $weight * [lindex $share 0]}]
    }
    return [list $step $rest $lag]
}

# Response of the cubic terms to a 0 to 1 ramp of the given length starting at t = 0
proc ovenwire::response::cubic_output {terms ramp t} {
    if {$ramp < 0} {
        error "ramp must not be negative, got $ramp"
    }
    if {$t <= 0} {
        return 0.0
    }
    lassign [cubic_pieces $terms $t] step rest lag
    if {$ramp == 0} {
        return $step
    }

    # Difference the step integral across the ramp
    if {$t <= $ramp} {
        return [expr {($t - $lag + $rest) / $ramp}]
    }
    set before [lindex [cubic_pieces $terms [expr {$t - $ramp}]] 1]
    return [expr {1.0 + ($rest - $before) / $ramp}]
}

# Output of the third-order form at time t
proc ovenwire::response::third_order {b1 b2 b3 ramp t} {
    return [cubic_output [cubic_terms $b1 $b2 $b3] $ramp $t]
}

# Bisect a bracket of a crossing: below the fraction at low, at or past it at high
proc ovenwire::response::bisect {model fraction low high} {
    variable steps
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$model $middle] < $fraction} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# First time the output of a model reaches a fraction of its final value 1
proc ovenwire::response::crossing {model fraction {scale 1e-12}} {
    variable doublings
    if {!($fraction > 0 && $fraction < 1)} {
        error "fraction $fraction is outside (0, 1)"
    }
    if {!($scale > 0)} {
        error "scale must be positive, got $scale"
    }

    # Double the upper bound until the output is past the fraction
    set low 0.0
    set high [expr {double($scale)}]
    set count 0
    while {[{*}$model $high] < $fraction} {
        if {[incr count] > $doublings} {
            error "output does not reach $fraction in $doublings doublings from $scale s"
        }
        set low $high
        set high [expr {2.0 * $high}]
    }

    return [bisect $model $fraction $low $high]
}

# First time the output reaches a fraction, bracketed by a forward scan before the bisection
# Each window holds the same count of samples, the first runs from 0 to scale and each later one
# doubles the time scanned. An output that rings can cross more than once, and the scan keeps the first.
proc ovenwire::response::first_crossing {model fraction {scale 1e-12} {count {}}} {
    variable doublings
    variable scan
    if {$count eq ""} {
        set count $scan
    }
    if {!($fraction > 0 && $fraction < 1)} {
        error "fraction $fraction is outside (0, 1)"
    }
    if {!($scale > 0)} {
        error "scale must be positive, got $scale"
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "count must be a positive integer, got $count"
    }

    # Scan forward for the first sample at or past the fraction
    set low 0.0
    set start 0.0
    set width [expr {double($scale)}]
    set high ""
    for {set window 0} {$window <= $doublings && $high eq ""} {incr window} {
        for {set k 1} {$k <= $count} {incr k} {
            set time [expr {$start + $width * $k / $count}]
            if {[{*}$model $time] >= $fraction} {
                set high $time
                break
            }
            set low $time
        }
        set start [expr {$start + $width}]
        set width [expr {$start}]
    }
    if {$high eq ""} {
        error "output does not reach $fraction in $doublings doublings from $scale s"
    }

    return [bisect $model $fraction $low $high]
}

# Delay and slew of a model at the thresholds, rising or mirrored for a falling edge
proc ovenwire::response::measure {model scale ramp input_pct output_pct lower_pct upper_pct flag {finder crossing}} {
    if {$flag ni {{} -rise -fall}} {
        error "unknown flag $flag, must be -rise or -fall"
    }
    if {!($input_pct >= 0 && $input_pct <= 100)} {
        error "input threshold $input_pct is outside 0 to 100"
    }
    if {!($lower_pct < $upper_pct)} {
        error "lower threshold $lower_pct is not below upper threshold $upper_pct"
    }

    # Mirror the thresholds onto the rising response
    set levels [list $input_pct $output_pct $lower_pct $upper_pct]
    if {$flag eq "-fall"} {
        set levels [lmap level $levels {expr {100.0 - $level}}]
    }
    lassign $levels input output lower upper

    # Time the crossings
    set start [expr {$input / 100.0 * $ramp}]
    set arrival [$finder $model [expr {$output / 100.0}] $scale]
    set first [$finder $model [expr {min($lower, $upper) / 100.0}] $scale]
    set last [$finder $model [expr {max($lower, $upper) / 100.0}] $scale]
    return [list [expr {$arrival - $start}] [expr {$last - $first}]]
}

# Delay and slew of the second-order form, falling back to the one-pole b1' on complex poles
proc ovenwire::response::edge {b1 b2 ramp input_pct output_pct lower_pct upper_pct {flag {}}} {
    set scale [expr {$b1 + $ramp}]
    try {
        poles $b1 $b2
        set model [list ::ovenwire::response::second_order $b1 $b2 $ramp]
        set kind second_order
        set note ""
    } trap {OVENWIRE POLES COMPLEX} {} {
        set b1prime [expr {$b1 + double($b2) / $b1}]
        set model [list ::ovenwire::response::one_pole $b1prime $ramp]
        set kind one_pole
        set note "poles are not real, one-pole b1' = [format %.4g $b1prime] s used"
    }
    lassign [measure $model $scale $ramp $input_pct $output_pct $lower_pct $upper_pct $flag] delay slew
    return [dict create delay $delay slew $slew model $kind note $note]
}

# Delay and slew of the paper's one-pole form
proc ovenwire::response::edge_one_pole {b1prime ramp input_pct output_pct lower_pct upper_pct {flag {}}} {
    poles $b1prime 0
    set model [list ::ovenwire::response::one_pole $b1prime $ramp]
    set scale [expr {$b1prime + $ramp}]
    lassign [measure $model $scale $ramp $input_pct $output_pct $lower_pct $upper_pct $flag] delay slew
    return [dict create delay $delay slew $slew model one_pole note ""]
}

# Delay and slew of the third-order form, refused when the cubic is not stable
proc ovenwire::response::edge_third_order {b1 b2 b3 ramp input_pct output_pct lower_pct upper_pct {flag {}}} {
    set model [list ::ovenwire::response::cubic_output [cubic_terms $b1 $b2 $b3] $ramp]
    set scale [expr {$b1 + $ramp}]
    lassign [measure $model $scale $ramp $input_pct $output_pct $lower_pct $upper_pct $flag first_crossing] delay slew
    return [dict create delay $delay slew $slew model third_order note ""]
}
