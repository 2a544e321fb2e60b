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

# Step of 1 / (1 + b1 s + b2 s^2 + b3 s^3) by fourth-order Runge-Kutta on b3 y''' + b2 y'' + b1 y' + y = 1
proc runge_kutta {b1 b2 b3 t steps} {
    set h [expr {double($t) / $steps}]
    set state {0.0 0.0 0.0}
    set slope [list apply {{b1 b2 b3 y v a} {list $v $a [expr {(1.0 - $y - $b1 * $v - $b2 * $a) / $b3}]}} $b1 $b2 $b3]
    for {set k 0} {$k < $steps} {incr k} {
        set k1 [{*}$slope {*}$state]
        set k2 [{*}$slope {*}[lmap x $state d $k1 {expr {$x + $h / 2.0 * $d}}]]
        set k3 [{*}$slope {*}[lmap x $state d $k2 {expr {$x + $h / 2.0 * $d}}]]
        set k4 [{*}$slope {*}[lmap x $state d $k3 {expr {$x + $h * $d}}]]
        set state [lmap x $state d1 $k1 d2 $k2 d3 $k3 d4 $k4 {expr {$x + $h / 6.0 * ($d1 + 2.0 * $d2 + 2.0 * $d3 + $d4)}}]
    }
    return [lindex $state 0]
}

# Coefficients of prod(1 - s/p) from the poles
proc rebuilt {poles} {
    lassign [lmap pole $poles {ovenwire::response::complex_quotient {1.0 0.0} $pole}] u v w
    set sum [expr {-([lindex $u 0] + [lindex $v 0] + [lindex $w 0])}]
    set pairs [expr {[lindex [ovenwire::response::complex_product $u $v] 0] + [lindex [ovenwire::response::complex_product $u $w] 0] \
        + [lindex [ovenwire::response::complex_product $v $w] 0]}]
    set product [expr {-[lindex [ovenwire::response::complex_product [ovenwire::response::complex_product $u $v] $w] 0]}]
    return [list $sum $pairs $product]
}

proc within_all {values expected tolerance} {
    lmap value $values hand $expected {within $value $hand $tolerance}
}

# The bare distributed line to s^3, with x = s R C
set bare [list 0.5 [expr {1.0 / 24}] [expr {1.0 / 720}]]

test hurwitz-1 {just past b1 b2 = b3 fails with its own code, just inside passes} -body {
    puts "hurwitz: b1 b2 = 1 against b3 = 1 -/+ 1e-9"
    set inside [ovenwire::response::hurwitz 1.0 1.0 [expr {1.0 - 1e-9}]]
    set failed [catch {ovenwire::response::hurwitz 1.0 1.0 [expr {1.0 + 1e-9}]} message options]
    list [llength $inside] $failed [dict get $options -errorcode] $message
} -result {3 1 {OVENWIRE POLES UNSTABLE} {1 + b1 s + b2 s^2 + b3 s^3 is not stable: b1 = 1, b2 = 1, b3 = 1.000000001, b1 b2 = 1 (all must be positive and b1 b2 > b3)}}

test hurwitz-2 {a coefficient of zero or below fails as unstable, in each place} {
    lmap coefficients {{0 1 0.5} {1 -1 0.5} {1 1 0.0}} {
        catch {ovenwire::response::hurwitz {*}$coefficients} message options
        dict get $options -errorcode
    }
} {{OVENWIRE POLES UNSTABLE} {OVENWIRE POLES UNSTABLE} {OVENWIRE POLES UNSTABLE}}

test hurwitz-3 {a garbled or infinite coefficient fails and names it} {
    list [catch {ovenwire::response::hurwitz 1 1e-1x 0.5} message] $message \
        [catch {ovenwire::response::hurwitz 1 1 Inf} message] $message \
        [catch {ovenwire::response::edge_third_order 1 1 nan 0 50 50 10 90} message] $message
} {1 {b2 is '1e-1x', not a number} 1 {b3 is 'Inf', not a finite number} 1 {b3 is 'nan', not a finite number}}

test cubic-1 {the bare line 1 + x/2 + x^2/24 + x^3/720 has roots -2.46 and -13.8 +/- j10.1} {
    set poles [ovenwire::response::cubic_poles {*}$bare]
    puts "cubic: bare line roots [lmap pole $poles {format %.4g%+.4gj {*}$pole}]"
    list [lmap pole $poles {lmap part $pole {format %.3g $part}}] [within_all [rebuilt $poles] $bare 1e-13]
} {{{-2.46 0} {-13.8 10.1} {-13.8 -10.1}} {ok ok ok}}

test cubic-2 {three real poles (1 + 2s)(1 + s)(1 + s/2) come slowest first, at picosecond scale too} {
    set unit 1e-12
    set poles [ovenwire::response::cubic_poles [expr {3.5 * $unit}] [expr {3.5 * $unit ** 2}] [expr {$unit ** 3}]]
    within_all [lmap pole $poles {expr {[lindex $pole 0] * $unit}}] {-0.5 -1.0 -2.0} 1e-12
} {ok ok ok}

test cubic-3 {the real pole slower than the pair and faster than it both rebuild the cubic} {
    # Bare line: real root slowest. (1 + 0.1 s)(1 + s + s^2): real root -10, pair -0.5 +/- j0.866
    set fast [ovenwire::response::cubic_poles 1.1 1.1 0.1]
    list [within_all [rebuilt [ovenwire::response::cubic_poles {*}$bare]] $bare 1e-13] \
        [within_all [rebuilt $fast] {1.1 1.1 0.1} 1e-13] [within [lindex $fast 0 0] -10.0 1e-13] \
        [within [lindex $fast 1 1] [expr {sqrt(0.75)}] 1e-13]
} {{ok ok ok} {ok ok ok} ok ok}

test cubic-4 {a tiny b3 leaves the two poles of the quadratic and a far real pole at -b2/b3} {
    set poles [ovenwire::response::cubic_poles 3.0 2.0 1e-9]
    within_all [lmap pole $poles {lindex $pole 0}] {-0.5 -1.0 -2e9} 1e-8
} {ok ok ok}

test step-5 {three real poles by hand, 1 - 8/3 exp(-t/2) + 2 exp(-t) - 1/3 exp(-2t)} {
    lmap t {0.3 1.0 4.0} {
        within [ovenwire::response::third_order 3.5 3.5 1.0 0 $t] [expr {1 - 8.0 / 3 * exp(-$t / 2) + 2 * exp(-$t) - exp(-2 * $t) / 3}] 1e-12
    }
} {ok ok ok}

test step-6 {the bare line's step with its damped pair, against Runge-Kutta} {
    puts "step: bare line against Runge-Kutta at x = 0.1, 0.4, 1 and 3"
    lmap t {0.1 0.4 1.0 3.0} {
        within [ovenwire::response::third_order {*}$bare 0 $t] [runge_kutta {*}$bare $t 3000] 1e-9
    }
} {ok ok ok ok}

test step-7 {a ringing pair, (1 + s/10)(1 + 0.2 s + s^2), against Runge-Kutta} {
    lmap t {0.5 2.0 3.5 6.0} {
        within [ovenwire::response::third_order 0.3 1.02 0.1 0 $t] [runge_kutta 0.3 1.02 0.1 $t 3000] 1e-9
    }
} {ok ok ok ok}

test step-8 {a double pole, fast or slow, within 1e-8 of its hand form} {
    # (1 + s)^2 (1 + 2s): 1 - 4 exp(-t/2) + (3 + t) exp(-t). (1 + s)^2 (1 + s/2): 1 - exp(-2t) - 2t exp(-t)
    list [lmap t {0.5 1.0 4.0} {
        expr {abs([ovenwire::response::third_order 4.0 5.0 2.0 0 $t] - (1 - 4 * exp(-$t / 2) + (3 + $t) * exp(-$t))) < 1e-8}
    }] [lmap t {0.5 1.0 4.0} {
        expr {abs([ovenwire::response::third_order 2.5 2.0 0.5 0 $t] - (1 - exp(-2 * $t) - 2 * $t * exp(-$t))) < 1e-8}
    }]
} {{1 1 1} {1 1 1}}

test step-9 {a triple pole, (1 + s)^3, within 1e-6 of 1 - (1 + t + t^2/2) exp(-t)} {
    lmap t {0.5 1.0 4.0} {
        expr {abs([ovenwire::response::third_order 3.0 3.0 1.0 0 $t] - (1 - (1 + $t + $t * $t / 2) * exp(-$t))) < 1e-6}
    }
} {1 1 1}

# Coefficients of the cubic with the given real poles, the product of (1 - s / p)
proc cubic_of {poles} {
    lassign [lmap pole $poles {expr {-1.0 / $pole}}] a b c
    return [list [expr {$a + $b + $c}] [expr {$a * $b + $a * $c + $b * $c}] [expr {$a * $b * $c}]]
}

# Real poles of the terms, and whether each neighbouring pair was set apart by exactly the spread
# of 1e-4 of its mean, against the poles of the cubic itself
proc spread_poles {poles} {
    set coefficients [cubic_of $poles]
    set found [lmap term [ovenwire::response::cubic_terms {*}$coefficients] {lindex $term 1 0}]
    set roots [lmap pole [ovenwire::response::cubic_poles {*}$coefficients] {lindex $pole 0}]
    set parted {}
    foreach index {0 1} {
        set near [lindex $found $index]
        set far [lindex $found $index+1]
        if {$found eq $roots} {
            lappend parted 0
        } else {
            lappend parted [expr {abs(($near - $far) / abs(($near + $far) / 2.0) - 1e-4) < 1e-9}]
        }
    }
    return $parted
}

# Two poles are set apart when their gap is below 1e-4 of the faster one: at a slower pole of 1,
# a gap below 1.0001e-4, which 5e-9 either side of it tells from 1e-4 of the slower pole too; the
# pair is the slow one or the fast one beside a third pole
test spread-1 {real poles just inside the spread share are set apart, and just past it are left, for either pair} {
    list [spread_poles {-1.0 -1.000100005 -5.0}] [spread_poles {-1.0 -1.000100015 -5.0}] \
        [spread_poles {-0.2 -1.0 -1.000100005}] [spread_poles {-0.2 -1.0 -1.000100015}]
} {{1 0} {0 0} {0 1} {0 0}}

# Simpson's rule over the ramp of the bare line's step
proc cubic_by_integral {ramp t} {
    set intervals 2000
    set from [expr {max(0.0, $t - $ramp)}]
    set width [expr {($t - $from) / $intervals}]
    set sum 0.0
    for {set k 0} {$k <= $intervals} {incr k} {
        set weight [expr {$k == 0 || $k == $intervals ? 1 : ($k % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * [ovenwire::response::third_order {*}$::bare 0 [expr {$from + $k * $width}]]}]
    }
    return [expr {$sum * $width / 3.0 / $ramp}]
}

test ramp-6 {third order during and after a ramp of 0.7, against the integrated step} {
    list [within [ovenwire::response::third_order {*}$bare 0.7 0.4] [cubic_by_integral 0.7 0.4] 1e-9] \
        [within [ovenwire::response::third_order {*}$bare 0.7 1.5] [cubic_by_integral 0.7 1.5] 1e-9]
} {ok ok}

test ramp-7 {third order is 0 before the input starts and refuses a negative ramp} -body {
    list [ovenwire::response::third_order {*}$bare 0.7 0] [ovenwire::response::third_order {*}$bare 0 -1] \
        [catch {ovenwire::response::third_order {*}$bare -0.1 1} message] $message
} -result {0.0 0.0 1 {ramp must not be negative, got -0.1}}

# The ringing pair overshoots to about 1.73 near t = 3.3 and swings back to about 0.47 near t = 6.4,
# so 0.6 is crossed up, down and up again
set ringing {ovenwire::response::third_order 0.3 1.02 0.1 0}

test first-1 {on a response that overshoots, the first crossing is found, not a later one} {
    set first [ovenwire::response::first_crossing $ringing 0.6 1.0]
    set later [ovenwire::response::crossing $ringing 0.6 6.0]
    puts [format "first crossing of 0.6 at %.4f, doubling from 6 finds %.4f" $first $later]
    set before 1
    for {set k 0} {$k < 1000} {incr k} {
        if {[{*}$ringing [expr {$first * $k / 1000.0}]] >= 0.6} {
            set before 0
        }
    }
    list [within [{*}$ringing $first] 0.6 1e-9] $before [expr {$first < 3.2}] [expr {$later > 6.0}]
} {ok 1 1 1}

test first-2 {a crossing in the first window and one several doublings out are both found} {
    set model {ovenwire::response::one_pole 25e-12 0}
    list [within [ovenwire::response::first_crossing $model 0.5 1e-9] [expr {25e-12 * log(2)}] 1e-9] \
        [within [ovenwire::response::first_crossing $model 0.5 1e-14] [expr {25e-12 * log(2)}] 1e-9]
} {ok ok}

test first-3 {a fraction outside (0, 1), a zero scale and a garbled count are refused} {
    set model {ovenwire::response::one_pole 25e-12 0}
    lmap arguments {{1.0 1e-12 10} {0.5 0 10} {0.5 1e-12 ten} {0.5 1e-12 0}} {
        catch {ovenwire::response::first_crossing $model {*}$arguments} message
        set message
    }
} {{fraction 1.0 is outside (0, 1)} {scale must be positive, got 0} {count must be a positive integer, got ten} {count must be a positive integer, got 0}}

test first-4 {an output that never rises is refused after the fixed doublings} -body {
    ovenwire::response::first_crossing {apply {{t} {return 0.0}}} 0.5 1e-12 4
} -returnCodes error -result {output does not reach 0.5 in 100 doublings from 1e-12 s}

test edge-9 {the third-order edge with a vanishing b3 is the second-order edge} {
    set second [ovenwire::response::edge 25e-12 100e-24 30e-12 50 50 10 90]
    set third [ovenwire::response::edge_third_order 25e-12 100e-24 1e-44 30e-12 50 50 10 90]
    list [dict get $third model] [dict get $third note] [within [dict get $third delay] [dict get $second delay] 1e-6] \
        [within [dict get $third slew] [dict get $second slew] 1e-6]
} {third_order {} ok ok}

test edge-10 {the third-order output is at its thresholds at the delay and slew after a ramp} {
    set result [ovenwire::response::edge_third_order {*}$bare 0.4 50 50 20 80]
    set model [list ovenwire::response::third_order {*}$bare 0.4]
    set first [ovenwire::response::first_crossing $model 0.2 1.0]
    list [within [{*}$model [expr {0.2 + [dict get $result delay]}]] 0.5 1e-9] \
        [within [{*}$model [expr {$first + [dict get $result slew]}]] 0.8 1e-9]
} {ok ok}

test edge-11 {falling edges take unequal thresholds from the top, and thresholds given high-low are refused} {
    # With the thresholds mirrored, a fall at 40 % and 10 to 80 % is the rise at 60 % and 20 to 90 %
    set rise [ovenwire::response::edge_third_order {*}$bare 0 50 60 20 90]
    set fall [ovenwire::response::edge_third_order {*}$bare 0 50 40 10 80 -fall]
    set reversed [catch {ovenwire::response::edge_third_order {*}$bare 0 50 40 80 10 -fall} message]
    list [within [dict get $fall delay] [dict get $rise delay] 1e-12] [within [dict get $fall slew] [dict get $rise slew] 1e-12] \
        $reversed $message
} {ok ok 1 {lower threshold 80 is not below upper threshold 10}}

test edge-12 {an unstable net fails with the Hurwitz code, with no fallback} -body {
    catch {ovenwire::response::edge_third_order 1e-11 1e-22 2e-33 0 50 50 10 90} message options
    list [dict get $options -errorcode] [string match {*not stable*} $message]
} -result {{OVENWIRE POLES UNSTABLE} 1}

cleanupTests
