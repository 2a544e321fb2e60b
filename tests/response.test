# Response tests
source [file join [file dirname [info script]] common.tcl]
if {![namespace exists ::ovenwire::constants]} {
    source [file join $::root lib ovenwire constants.tcl]
}
foreach file {quadrature moments response} {
    if {[info commands ovenwire::${file}::*] eq ""} {
        source [file join $::root lib ovenwire $file.tcl]
    }
}

# Pass when value is within a relative tolerance of expected, else show both
proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

test poles-1 {1 + 3 s + 2 s^2 = (1 + 2 s)(1 + s)} {
    ovenwire::response::poles 3 2
} {2.0 1.0}

test poles-2 {b2 = 0 leaves one pole} {
    ovenwire::response::poles 2.5e-11 0
} 2.5e-11

test poles-3 {complex poles are refused} -body {
    ovenwire::response::poles 1e-11 1e-22
} -returnCodes error -result {poles are not real}

test step-1 {one pole, and second order with b2 = 0, step to 1 - exp(-t/b1)} {
    list [within [ovenwire::response::one_pole 2e-12 0 3e-12] [expr {1 - exp(-1.5)}] 1e-12] \
        [within [ovenwire::response::second_order 2e-12 0 0 3e-12] [expr {1 - exp(-1.5)}] 1e-12]
} {ok ok}

test step-2 {two poles at t = tau1, 1 - (tau1 exp(-1) - tau2 exp(-2)) / (tau1 - tau2)} {
    # tau1 = 2 ps and tau2 = 1 ps
    set value [ovenwire::response::second_order 3e-12 2e-24 0 2e-12]
    within $value [expr {1 - (2 * exp(-1) - exp(-2)) / (2 - 1)}] 1e-12
} ok

test step-3 {a double pole, 1 - (1 + t/tau) exp(-t/tau)} {
    within [ovenwire::response::second_order 2e-12 1e-24 0 1e-12] [expr {1 - 2 * exp(-1)}] 1e-12
} ok

test step-4 {nothing before the input starts} {
    list [ovenwire::response::second_order 3e-12 2e-24 0 -1e-12] [ovenwire::response::second_order 3e-12 2e-24 5e-12 0]
} {0.0 0.0}

test ramp-1 {one pole after a 2 ps ramp, 1 - tau/ramp (exp(-(t - ramp)/tau) - exp(-t/tau))} {
    # tau = 1 ps and t = 3 ps
    within [ovenwire::response::one_pole 1e-12 2e-12 3e-12] [expr {1 - 0.5 * (exp(-1) - exp(-3))}] 1e-12
} ok

test ramp-2 {one pole during the ramp, (t - tau + tau exp(-t/tau)) / ramp} {
    within [ovenwire::response::one_pole 1e-12 2e-12 1e-12] [expr {exp(-1) / 2}] 1e-12
} ok

# Integral of the two-pole step response, tau1 = 2 and tau2 = 1
proc integral {t} {
    expr {$t - (4 * (1 - exp(-$t / 2.0)) - (1 - exp(-$t))) / (2 - 1)}
}

test ramp-3 {two poles after a ramp of 1.5, (S(t) - S(t - ramp)) / ramp} {
    within [ovenwire::response::second_order 3 2 1.5 4.0] [expr {([integral 4.0] - [integral 2.5]) / 1.5}] 1e-12
} ok

test ramp-4 {two poles during a ramp of 1.5, S(t) / ramp} {
    within [ovenwire::response::second_order 3 2 1.5 1.0] [expr {[integral 1.0] / 1.5}] 1e-12
} ok

test ramp-5 {complex poles are refused by the second-order response} -body {
    ovenwire::response::second_order 1e-11 1e-22 0 1e-11
} -returnCodes error -result {poles are not real}

test crossing-1 {one pole reaches half its step at b1 ln 2} {
    set model {ovenwire::response::one_pole 25e-12 0}
    within [ovenwire::response::crossing $model 0.5] [expr {25e-12 * log(2)}] 1e-9
} ok

test crossing-2 {a fraction of 1.0 is refused} -body {
    ovenwire::response::crossing {ovenwire::response::one_pole 25e-12 0} 1.0
} -returnCodes error -result {fraction 1.0 is outside (0, 1)}

test crossing-3 {a fraction of 0 is refused} -body {
    ovenwire::response::crossing {ovenwire::response::one_pole 25e-12 0} 0
} -returnCodes error -result {fraction 0 is outside (0, 1)}

test crossing-4 {an output that never rises is refused after the fixed doublings} -body {
    ovenwire::response::crossing {apply {{t} {return 0.0}}} 0.5
} -returnCodes error -result {output does not reach 0.5 in 100 doublings from 1e-12 s}

test crossing-5 {a scale of 0 is refused, and one of 1e-30 s still finds the crossing within its doublings} -body {
    set found [ovenwire::response::crossing {ovenwire::response::one_pole 25e-12 0} 0.5 1e-30]
    list [within $found [expr {25e-12 * log(2)}] 1e-9] \
        [catch {ovenwire::response::crossing {ovenwire::response::one_pole 25e-12 0} 0.5 0} message] $message
} -result {ok 1 {scale must be positive, got 0}}

# (1 - exp(-d)) / d as the sum of (-d)^k / (k + 1)! to twelve terms, exact to rounding for d < 0.5
proc phi_series {d} {
    set sum 0.0
    set term 1.0
    for {set k 0} {$k < 12} {incr k} {
        set sum [expr {$sum + $term}]
        set term [expr {-$term * $d / ($k + 2)}]
    }
    return $sum
}

# The closed form loses about 2e-16 / d to cancellation, so 3e-13 holds on both sides of the switch
# at d = 1e-3, and the series left in use up to 0.02 or beyond would miss it
test phi-1 {either side of the switch at d = 1e-3 the shape factor is within 3e-13 of its series} {
    lmap d {1e-5 5e-4 0.000999 0.001 0.0011 0.005 0.0199 0.05 0.0999 0.3} {
        within [ovenwire::response::phi $d] [phi_series $d] 3e-13
    }
} {ok ok ok ok ok ok ok ok ok ok}

test edge-1 {step into one pole, 50 % delay b1 ln 2 and 10-90 % slew b1 ln 9} {
    set result [ovenwire::response::edge 1e-11 0 0 50 50 10 90]
    list [dict get $result model] [within [dict get $result delay] [expr {1e-11 * log(2)}] 1e-9] \
        [within [dict get $result slew] [expr {1e-11 * log(9)}] 1e-9]
} {second_order ok ok}

test edge-2 {complex poles fall back to b1' = b1 + b2/b1 and say so} {
    # b1' = 1e-11 + 1e-22 / 1e-11 = 2e-11
    set result [ovenwire::response::edge 1e-11 1e-22 0 50 50 10 90]
    list [dict get $result model] [dict get $result note] [within [dict get $result delay] [expr {2e-11 * log(2)}] 1e-9]
} {one_pole {poles are not real, one-pole b1' = 2e-11 s used} ok}

test edge-3 {the output is at its thresholds at the delay and slew after a ramp} {
    # tau1 = 20 ps and tau2 = 5 ps, 30 ps ramp crossing 50 % at 15 ps
    set result [ovenwire::response::edge 25e-12 100e-24 30e-12 50 50 20 80]
    set arrival [expr {15e-12 + [dict get $result delay]}]
    set first [ovenwire::response::crossing {ovenwire::response::second_order 25e-12 100e-24 30e-12} 0.2]
    list [within [ovenwire::response::second_order 25e-12 100e-24 30e-12 $arrival] 0.5 1e-9] \
        [within [ovenwire::response::second_order 25e-12 100e-24 30e-12 [expr {$first + [dict get $result slew]}]] 0.8 1e-9]
} {ok ok}

test edge-4 {a falling edge with unequal thresholds takes them from the top} {
    # Rise: delay b1 ln(1/0.6), slew b1 ln(0.9/0.2). Fall: delay b1 ln(1/0.4), slew b1 ln(0.8/0.1)
    set rise [ovenwire::response::edge 1e-11 0 0 50 40 10 80]
    set fall [ovenwire::response::edge 1e-11 0 0 50 40 10 80 -fall]
    list [within [dict get $rise delay] [expr {1e-11 * log(1 / 0.6)}] 1e-9] \
        [within [dict get $rise slew] [expr {1e-11 * log(4.5)}] 1e-9] \
        [within [dict get $fall delay] [expr {1e-11 * log(2.5)}] 1e-9] \
        [within [dict get $fall slew] [expr {1e-11 * log(8)}] 1e-9]
} {ok ok ok ok}

test edge-5 {a falling input crosses 30 % at 0.7 of its ramp} {
    set rise [ovenwire::response::edge_one_pole 2e-11 1e-11 30 50 20 80]
    set fall [ovenwire::response::edge_one_pole 2e-11 1e-11 30 50 20 80 -fall]
    within [expr {[dict get $rise delay] - [dict get $fall delay]}] 0.4e-11 1e-9
} ok

test edge-6 {with symmetric thresholds a falling edge matches a rising one} {
    set rise [ovenwire::response::edge 25e-12 100e-24 30e-12 50 50 20 80]
    set fall [ovenwire::response::edge 25e-12 100e-24 30e-12 50 50 20 80 -fall]
    list [within [dict get $fall delay] [dict get $rise delay] 1e-12] [within [dict get $fall slew] [dict get $rise slew] 1e-12]
} {ok ok}

test edge-7 {the one-pole edge is the second-order edge with b2 = 0} {
    set one [ovenwire::response::edge_one_pole 2e-11 1e-11 50 50 10 90]
    set second [ovenwire::response::edge 2e-11 0 1e-11 50 50 10 90]
    list [dict get $one model] [within [dict get $one delay] [dict get $second delay] 1e-12] \
        [within [dict get $one slew] [dict get $second slew] 1e-12]
} {one_pole ok ok}

test edge-8 {an unknown flag is refused} -body {
    ovenwire::response::edge 1e-11 0 0 50 50 10 90 -falling
} -returnCodes error -result {unknown flag -falling, must be -rise or -fall}

cleanupTests
