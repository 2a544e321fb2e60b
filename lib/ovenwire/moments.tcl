# Moments of the truncated line response

namespace eval ovenwire::moments {}

# b1 and b2 of a line at one temperature (Eqs. 14 and 15)
proc ovenwire::moments::uniform {rs cp load r c l length} {
    set rc [expr {double($r) * $c * $length * $length}]
    set b1 [expr {$rs * ($cp + $load + $c * $length) + $rc / 2.0 + $r * $length * $load}]
    set b2 [expr {$rc / 6.0 * ($rs * $c * $length + $r * $length * $load)
        + $l * $c * $length * $length / 2.0
        + $rc * $rc / 24.0
        + $rc / 2.0 * $rs * ($cp + $load)
        + $l * $length * $load
        + $r * $length * $rs * $cp * $load}]
    return [dict create b1 $b1 b2 $b2]
}

# b1* and b2* of a line with a temperature profile (Eqs. 18 and 19)
proc ovenwire::moments::aware {rs cp load c l length eta lambda} {
    set eta [expr {double($eta)}]
    set b1 [expr {$rs * ($cp + $load + $c * $length) + $eta + $lambda}]
    set b2 [expr {$eta / 3.0 * ($rs * $c * $length + $lambda)
        + $l * $c * $length * $length / 2.0
        + $eta * $eta / 6.0
        + $eta * $rs * ($cp + $load)
        + $l * $length * $load
        + $lambda * $rs * $cp}]
    return [dict create b1 $b1 b2 $b2]
}

# Modified one-pole time constant b1' (Eq. 16)
proc ovenwire::moments::one_pole {b1 b2} {
    if {$b1 <= 0} {
        error "b1 must be positive, got $b1"
    }
    return [expr {$b1 + double($b2) / $b1}]
}

# Paper's 90 % step delay (Eq. 17)
proc ovenwire::moments::t90 {b1prime} {
    if {$b1prime <= 0} {
        error "b1' must be positive, got $b1prime"
    }
    return [expr {2.30 * $b1prime}]
}
