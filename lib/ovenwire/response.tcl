# Ramp response, crossings, delay and slew

namespace eval ovenwire::response {
    variable steps 60
    variable doublings 100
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

# First time the output of a model reaches a fraction of its final value 1
proc ovenwire::response::crossing {model fraction {scale 1e-12}} {
    variable steps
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

    # Bisect the bracket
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

# Delay and slew of a model at the thresholds, rising or mirrored for a falling edge
proc ovenwire::response::measure {model scale ramp input_pct output_pct lower_pct upper_pct flag} {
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
    set arrival [crossing $model [expr {$output / 100.0}] $scale]
    set first [crossing $model [expr {min($lower, $upper) / 100.0}] $scale]
    set last [crossing $model [expr {max($lower, $upper) / 100.0}] $scale]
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
