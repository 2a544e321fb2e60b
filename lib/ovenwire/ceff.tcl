# Effective capacitance of a wire

namespace eval ovenwire::ceff {
    variable iterations 30
    variable tolerance 1e-6
    variable bisections 60
}

# Admittance moments y1, y2, y3 seen from the near end of an {r c} ladder
proc ovenwire::ceff::moments {segments} {
    if {![llength $segments]} {
        error "the ladder has no segments"
    }
    set y1 0.0
    set y2 0.0
    set y3 0.0

    # Walk from the far end, shunt first and then the series resistor
    foreach segment [lreverse $segments] {
        if {[llength $segment] != 2} {
            error "segment '$segment' is not an {r c} pair"
        }
        lassign $segment r c
        if {![string is double -strict $r] || $r < 0 || ![string is double -strict $c] || $c < 0} {
            error "segment '$segment' needs r and c that are not negative"
        }
        set y1 [expr {$y1 + $c}]
        set y3 [expr {$y3 - 2.0 * $r * $y1 * $y2 + $r * $r * $y1 * $y1 * $y1}]
        set y2 [expr {$y2 - $r * $y1 * $y1}]
    }
    return [list $y1 $y2 $y3]
}

# Coefficients to s^3 of V_source / V_far (b1, b2, b3) and V_pin / V_far (a1, a2, a3)
# The source is an ideal voltage behind rs, with cp at the pin and the {r c} ladder beyond it.
proc ovenwire::ceff::transfer {segments rs cp} {
    if {![llength $segments]} {
        error "the ladder has no segments"
    }
    foreach {name value} [list rs $rs cp $cp] {
        if {[catch {ovenwire::values::finite $value $name}] || $value < 0} {
            error "$name must be a finite number that is not negative, got '$value'"
        }
    }

    # Start at the far end with 1 V and no current
    set voltage {1.0 0.0 0.0 0.0}
    set current {0.0 0.0 0.0 0.0}

    # Walk to the pin, shunt first and then the series resistor
    foreach segment [lreverse $segments] {
        if {[llength $segment] != 2} {
            error "segment '$segment' is not an {r c} pair"
        }
        lassign $segment r c
        if {[catch {ovenwire::values::finite $r r}] || [catch {ovenwire::values::finite $c c}] || $r < 0 || $c < 0} {
            error "segment '$segment' needs finite r and c that are not negative"
        }
        set current [shunt $current $voltage $c]
        set voltage [lmap v $voltage i $current {expr {$v + $r * $i}}]
    }
    set pin $voltage

    # Add cp and rs
    set current [shunt $current $pin $cp]
    set source [lmap v $pin i $current {expr {$v + $rs * $i}}]

    lassign $source -> b1 b2 b3
    lassign $pin -> a1 a2 a3
    return [dict create b1 $b1 b2 $b2 b3 $b3 a1 $a1 a2 $a2 a3 $a3]
}

# Current after a shunt c, adding s c V to the truncated series
proc ovenwire::ceff::shunt {current voltage c} {
    lassign $current i0 i1 i2 i3
    lassign $voltage v0 v1 v2
    return [list $i0 [expr {$i1 + $c * $v0}] [expr {$i2 + $c * $v1}] [expr {$i3 + $c * $v2}]]
}

# Wire of a net as pi sections, each resistor at its midpoint temperature, then the load
# Half of each piece's c goes to either end, which makes the error fall as 1/count^2 rather than 1/count.
proc ovenwire::ceff::line_segments {net layer thermal load {count 200}} {
    if {![string is integer -strict $count] || $count < 1} {
        error "count must be a positive integer, got $count"
    }
    set length [dict get $net length]
    set step [expr {double($length) / $count}]
    set r0 [ovenwire::nets::r_zero $layer]
    set beta $ovenwire::constants::beta
    set half [expr {[dict get $layer c] * $step / 2.0}]

    set segments [list [list 0.0 $half]]
    for {set k 1} {$k <= $count} {incr k} {
        set temperature [ovenwire::thermal::temperature $thermal [expr {($k - 0.5) * $step}]]
        set shunt [expr {$k == $count ? $half : 2.0 * $half}]
        lappend segments [list [expr {$r0 * (1.0 + $beta * $temperature) * $step}] $shunt]
    }
    lappend segments [list 0.0 [expr {double($load)}]]
    return $segments
}

# O'Brien-Savarino pi model of the first three moments
proc ovenwire::ceff::pi_model {y1 y2 y3} {
    if {!($y1 > 0)} {
        error "y1 must be positive, got $y1"
    }
    if {!($y2 < 0)} {
        error "y2 must be negative, got $y2"
    }
    if {!($y3 > 0)} {
        error "y3 must be positive, got $y3"
    }
    set c2 [expr {double($y2) * $y2 / $y3}]
    set c1 [expr {$y1 - $c2}]
    if {$c1 < 0} {
        error "moments give a negative c1 of $c1 F"
    }
    set r [expr {-double($y3) * $y3 / ($y2 * $y2 * $y2)}]
    return [dict create c1 $c1 r $r c2 $c2]
}

proc ovenwire::ceff::check_driver {rs cp ramp} {
    if {!($rs > 0)} {
        error "rs must be positive, got $rs"
    }
    if {!($cp >= 0)} {
        error "cp must not be negative, got $cp"
    }
    if {!($ramp >= 0)} {
        error "ramp must not be negative, got $ramp"
    }
}

# Driver pin voltage with the pi model as the load
proc ovenwire::ceff::pin_response_pi {rs cp pi ramp t} {
    check_driver $rs $cp $ramp
    set c1 [dict get $pi c1]
    set r [dict get $pi r]
    set c2 [dict get $pi c2]
    foreach {name value} [list c1 $c1 r $r c2 $c2] {
        if {!($value >= 0)} {
            error "pi model $name must not be negative, got $value"
        }
    }
    if {$t <= 0} {
        return 0.0
    }

    # Factor the transfer (1 + s tz) / ((1 + s tau1) (1 + s tau2))
    set zero [expr {double($r) * $c2}]
    set a1 [expr {$rs * ($cp + $c1 + $c2) + $zero}]
    set a2 [expr {$rs * ($cp + $c1) * $zero}]
    set taus [ovenwire::response::poles $a1 $a2]

    # Weight each pole by its residue, so the step is 1 - sum(k exp(-t/tau))
    if {[llength $taus] == 1} {
        set weights [list [expr {($a1 - $zero) / $a1}]]
    } else {
        lassign $taus tau1 tau2
        set weights [list [expr {($tau1 - $zero) / ($tau1 - $tau2)}] [expr {($zero - $tau2) / ($tau1 - $tau2)}]]
    }

    # Take the step response for a zero ramp
    if {$ramp == 0} {
        set value 1.0
        foreach tau $taus weight $weights {
            set value [expr {$value - $weight * exp(-$t / $tau)}]
        }
        return $value
    }

    # Integrate the step over the ramp
    if {$t <= $ramp} {
        set value [expr {$t - $a1 + $zero}]
        foreach tau $taus weight $weights {
            set value [expr {$value + $weight * $tau * exp(-$t / $tau)}]
        }
        return [expr {$value / $ramp}]
    }
    set value 0.0
    foreach tau $taus weight $weights {
        set value [expr {$value + $weight * $tau * (exp(-$t / $tau) - exp(-($t - $ramp) / $tau))}]
    }
    return [expr {1.0 + $value / $ramp}]
}

# Driver pin voltage with a lumped capacitance as the load
proc ovenwire::ceff::pin_response_lumped {rs cp c ramp t} {
    check_driver $rs $cp $ramp
    if {!($c >= 0)} {
        error "c must not be negative, got $c"
    }
    return [ovenwire::response::one_pole [expr {$rs * ($cp + $c)}] $ramp $t]
}

# Ramp that lengthens with load, for effective
proc ovenwire::ceff::linear_ramp {base slope capacitance} {
    return [expr {$base + $slope * $capacitance}]
}

# Lumped capacitance that crosses the threshold with the pi model, iterated with the ramp
proc ovenwire::ceff::effective {rs cp pi ramp_of threshold {iterations {}}} {
    variable tolerance
    variable bisections
    if {$iterations eq ""} {
        set iterations $ovenwire::ceff::iterations
    }
    if {![string is integer -strict $iterations] || $iterations < 1} {
        error "iterations must be a positive integer, got $iterations"
    }
    if {!($threshold > 0 && $threshold < 1)} {
        error "threshold $threshold is outside (0, 1)"
    }
    set total [expr {[dict get $pi c1] + [dict get $pi c2]}]
    if {!($total > 0)} {
        error "the pi model has no capacitance"
    }

    set capacitance $total
    set history {}
    set converged 0
    for {set step 1} {$step <= $iterations} {incr step} {
        set ramp [{*}$ramp_of $capacitance]
        if {![string is double -strict $ramp] || $ramp < 0} {
            error "ramp_of gave '$ramp' for $capacitance F, not a ramp length"
        }

        # Time the pi model at the threshold
        set scale [expr {$ramp + $rs * ($cp + $total)}]
        set arrival [ovenwire::response::crossing [list ovenwire::ceff::pin_response_pi $rs $cp $pi $ramp] $threshold $scale]

        # Bisect the lumped output at that time, which matches the crossings since both rise monotonically
        set low 0.0
        set high $total
        for {set count 0} {$count < $bisections} {incr count} {
            set middle [expr {($low + $high) / 2.0}]
            if {[pin_response_lumped $rs $cp $middle $ramp $arrival] > $threshold} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set next [expr {($low + $high) / 2.0}]
        lappend history $next

        set change [expr {abs($next - $capacitance) / $next}]
        set capacitance $next
        if {$change < $tolerance} {
            set converged 1
            break
        }
    }
    return [dict create ceff $capacitance converged $converged iterations [llength $history] history $history]
}

# Deck of the pi model and the lumped ceff behind the same driver
proc ovenwire::ceff::check_deck {path rs cp pi ceff ramp vdd} {
    check_driver $rs $cp $ramp
    if {!($ramp > 0)} {
        error "ramp must be positive for a PWL source, got $ramp"
    }
    set total [expr {[dict get $pi c1] + [dict get $pi c2]}]
    set slowest [expr {$rs * ($cp + $total) + [dict get $pi r] * [dict get $pi c2]}]
    set stop [expr {2.0 * $ramp + 10.0 * $slowest}]
    set seconds ovenwire::deck::seconds
    set lines [list \
        "* Effective capacitance check: pi model and lumped ceff behind one driver" \
        [format ".param vdd=%g ramp=%s" $vdd [$seconds $ramp]] \
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9" \
        "" \
        "vsrc src 0 pwl(0 0 {ramp} {vdd})" \
        "" \
        "* pi model" \
        [format "rspi src pin_pi %.9g" $rs] \
        [format "cppi pin_pi 0 %.9g" $cp] \
        [format "c1pi pin_pi 0 %.9g" [dict get $pi c1]] \
        [format "rpi pin_pi far_pi %.9g" [dict get $pi r]] \
        [format "c2pi far_pi 0 %.9g" [dict get $pi c2]] \
        "" \
        "* lumped effective capacitance" \
        [format "rslumped src pin_lumped %.9g" $rs] \
        [format "cplumped pin_lumped 0 %.9g" $cp] \
        [format "ceff pin_lumped 0 %.9g" $ceff] \
        "" \
        [format ".tran %s %s 0 %s" [$seconds [expr {$stop / 4000.0}]] [$seconds $stop] [$seconds [expr {$stop / 4000.0}]]] \
        ".meas tran pin_pi when v(pin_pi)={0.5*vdd} rise=1" \
        ".meas tran pin_lumped when v(pin_lumped)={0.5*vdd} rise=1" \
        ".end"]
    ovenwire::files::write $path [join $lines \n]\n
    return $path
}

# Pin crossings of a check deck log
proc ovenwire::ceff::read_check {log} {
    set found [ovenwire::deck::measures $log {pin_pi pin_lumped}]
    return [dict create pin_pi [dict get $found pin_pi] pin_lumped [dict get $found pin_lumped]]
}
