# Effective capacitance tests
source [file join [file dirname [info script]] common.tcl]
if {[info commands ovenwire::ceff::*] eq ""} {
    source [file join $::root lib ovenwire ceff.tcl]
}

# Pass when value is within a relative tolerance of expected, else show both
proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

proc within_all {values expected tolerance} {
    lmap value $values hand $expected {within $value $hand $tolerance}
}

# Solved temperature of a line held at one temperature
proc flat_thermal {length temperature} {
    dict create length $length below $temperature amplitude 0.0 diffusion 1e-6
}

# Line of 300 um on M4 at 25 C into a made-up 0.6 fF load
proc line_300 {} {
    set stack [ovenwire::stack::load]
    set net [dict get [ovenwire::nets::sample [file join $::cases nets.tcl]] x4_m4_300]
    set layer [ovenwire::stack::net_layer $stack M4]
    set thermal [dict get [ovenwire::nets::thermal $stack $net 25.0] net]
    return [ovenwire::ceff::line_segments $net $layer $thermal 0.6e-15]
}

test moments-1 {one section with the load beyond it, both capacitances past r} {
    set r 1200.0
    set c 3e-15
    set load 0.6e-15
    set after [expr {$c + $load}]
    within_all [ovenwire::ceff::moments [list [list $r $c] [list 0 $load]]] \
        [list $after [expr {-$r * $after ** 2}] [expr {$r ** 2 * $after ** 3}]] 1e-12
} {ok ok ok}

test moments-2 {c at the near end and the load past r, y2 = -r CL^2} {
    set r 1200.0
    set c 3e-15
    set load 0.6e-15
    within_all [ovenwire::ceff::moments [list [list 0 $c] [list $r $load]]] \
        [list [expr {$c + $load}] [expr {-$r * $load ** 2}] [expr {$r ** 2 * $load ** 3}]] 1e-12
} {ok ok ok}

test moments-3 {400 pi pieces give the distributed line's moments} {
    set layer {r 2e7 c 1.9e-10}
    set length 300e-6
    set net [dict create length $length]
    set temperature 60.0
    set total_r [expr {[ovenwire::nets::r_zero $layer] * (1 + $ovenwire::constants::beta * $temperature) * $length}]
    set total_c [expr {1.9e-10 * $length}]
    set segments [ovenwire::ceff::line_segments $net $layer [flat_thermal $length $temperature] 0.0 400]
    list [llength $segments] [within_all [ovenwire::ceff::moments $segments] \
        [list $total_c [expr {-$total_r * $total_c ** 2 / 3}] [expr {2 * $total_r ** 2 * $total_c ** 3 / 15}]] 1e-5]
} {402 {ok ok ok}}

test moments-4 {pi pieces beat pieces with all c at the far end} {
    set count 50
    set r [expr {6000.0 / $count}]
    set c [expr {57e-15 / $count}]
    set distributed [expr {-6000.0 * 57e-15 ** 2 / 3}]
    set ell [lrepeat $count [list $r $c]]
    set pi [list [list 0 [expr {$c / 2}]] {*}[lrepeat [expr {$count - 1}] [list $r $c]] [list $r [expr {$c / 2}]]]
    set ell_error [expr {abs([lindex [ovenwire::ceff::moments $ell] 1] / $distributed - 1)}]
    set pi_error [expr {abs([lindex [ovenwire::ceff::moments $pi] 1] / $distributed - 1)}]
    list [expr {$ell_error > 1e-2}] [expr {$pi_error < 2e-4}]
} {1 1}

test moments-5 {a segment with a negative r is refused} -body {
    ovenwire::ceff::moments {{-5 1e-15}}
} -returnCodes error -result {segment '-5 1e-15' needs r and c that are not negative}

test segments-1 {each resistor carries its midpoint temperature, the load comes last} {
    set segments [line_300]
    set resistances [lmap segment $segments {lindex $segment 0}]
    set capacitances [lmap segment $segments {lindex $segment 1}]
    list [llength $segments] [format %.0f [::tcl::mathop::+ {*}$resistances]] \
        [format %.2f [expr {[::tcl::mathop::+ {*}$capacitances] * 1e15}]] [lindex $segments end]
} {202 6095 57.43 {0.0 6e-16}}

test pi-1 {self-consistency: the pi model reproduces the moments it was fitted to} {
    set moments [ovenwire::ceff::moments [line_300]]
    set pi [ovenwire::ceff::pi_model {*}$moments]
    set own [ovenwire::ceff::moments [list [list 0 [dict get $pi c1]] [list [dict get $pi r] [dict get $pi c2]]]]
    within_all $own $moments 1e-12
} {ok ok ok}

test pi-7 {a pi circuit's own moments give back its c1, r and c2, by hand} {
    # c1 then r into c2: y1 = c1 + c2, y2 = -r c2^2, y3 = r^2 c2^3
    set c1 2e-15
    set r 500.0
    set c2 7e-15
    set pi [ovenwire::ceff::pi_model [expr {$c1 + $c2}] [expr {-$r * $c2 ** 2}] [expr {$r ** 2 * $c2 ** 3}]]
    within_all [list [dict get $pi c1] [dict get $pi r] [dict get $pi c2]] [list $c1 $r $c2] 1e-12
} {ok ok ok}

test pi-2 {a distributed line has c1 = C/6, c2 = 5C/6 and r = 12R/25} {
    set pi [ovenwire::ceff::pi_model 6e-14 [expr {-6000.0 * 6e-14 ** 2 / 3}] [expr {2 * 6000.0 ** 2 * 6e-14 ** 3 / 15}]]
    within_all [dict values $pi] [list 1e-14 [expr {12 * 6000.0 / 25}] 5e-14] 1e-12
} {ok ok ok}

test pi-3 {a y1 that is not positive is refused} -body {
    ovenwire::ceff::pi_model 0 -1e-25 1e-36
} -returnCodes error -result {y1 must be positive, got 0}

test pi-4 {a y2 that is not negative is refused} -body {
    ovenwire::ceff::pi_model 1e-14 0.0 1e-36
} -returnCodes error -result {y2 must be negative, got 0.0}

test pi-5 {a y3 that is not positive is refused} -body {
    ovenwire::ceff::pi_model 1e-14 -1e-25 -1e-36
} -returnCodes error -result {y3 must be positive, got -1e-36}

test pi-6 {moments that leave c1 negative are refused} -body {
    ovenwire::ceff::pi_model 1.0 -1.0 0.5
} -returnCodes error -result {moments give a negative c1 of -1.0 F}

test pin-1 {with r = 0 the pi load is the lumped total} {
    set pi {c1 1e-14 r 0.0 c2 4e-14}
    list [within [ovenwire::ceff::pin_response_pi 1500 2.5e-15 $pi 150e-12 60e-12] \
            [ovenwire::ceff::pin_response_lumped 1500 2.5e-15 5e-14 150e-12 60e-12] 1e-9] \
        [within [ovenwire::ceff::pin_response_pi 1500 2.5e-15 $pi 150e-12 240e-12] \
            [ovenwire::ceff::pin_response_lumped 1500 2.5e-15 5e-14 150e-12 240e-12] 1e-9]
} {ok ok}

# rs 1 kohm, c1 2 fF, r 2 kohm and c2 1 fF give poles of 4 ps and 1 ps and a zero at 2 ps,
# so the step is 1 - (2/3) exp(-t/4 ps) - (1/3) exp(-t/1 ps)
test pin-2 {step response at 4 ps by hand} {
    set pi {c1 2e-15 r 2000.0 c2 1e-15}
    within [ovenwire::ceff::pin_response_pi 1000 0 $pi 0 4e-12] [expr {1 - 2.0 / 3 * exp(-1) - 1.0 / 3 * exp(-4)}] 1e-12
} ok

# Simpson's rule over the ramp of the step response at the same poles
proc ramp_by_integral {pi ramp t} {
    set intervals 2000
    set from [expr {max(0.0, $t - $ramp)}]
    set width [expr {($t - $from) / $intervals}]
    set sum 0.0
    for {set k 0} {$k <= $intervals} {incr k} {
        set weight [expr {$k == 0 || $k == $intervals ? 1 : ($k % 2 ? 4 : 2)}]
        set sum [expr {$sum + $weight * [ovenwire::ceff::pin_response_pi 1000 0 $pi 0 [expr {$from + $k * $width}]]}]
    }
    return [expr {$sum * $width / 3.0 / $ramp}]
}

test pin-3 {ramp response during and after a 3 ps ramp against the integrated step} {
    set pi {c1 2e-15 r 2000.0 c2 1e-15}
    list [within [ovenwire::ceff::pin_response_pi 1000 0 $pi 3e-12 2e-12] [ramp_by_integral $pi 3e-12 2e-12] 1e-9] \
        [within [ovenwire::ceff::pin_response_pi 1000 0 $pi 3e-12 9e-12] [ramp_by_integral $pi 3e-12 9e-12] 1e-9]
} {ok ok}

# With cp and c1 at zero the pole is (rs + r) c2 = 3 ps and the zero r c2 = 2 ps
test pin-4 {a pi model with cp and c1 both zero keeps its zero} {
    set pi {c1 0.0 r 2000.0 c2 1e-15}
    within [ovenwire::ceff::pin_response_pi 1000 0 $pi 0 1e-12] [expr {1 - exp(-1.0 / 3) / 3}] 1e-12
} ok

test pin-5 {a negative pi resistance is refused} -body {
    ovenwire::ceff::pin_response_pi 1000 0 {c1 1e-15 r -1.0 c2 1e-15} 0 1e-12
} -returnCodes error -result {pi model r must not be negative, got -1.0}

set fixed {ovenwire::ceff::linear_ramp 150e-12 0}

test effective-1 {with r = 0 the effective capacitance is the total} {
    set found [ovenwire::ceff::effective 1500 2.5e-15 {c1 1e-14 r 0.0 c2 4e-14} $fixed 0.5]
    list [within [dict get $found ceff] 5e-14 1e-9] [dict get $found converged]
} {ok 1}

test effective-2 {a resistive pi gives a ceff between c1 and the total} {
    set found [ovenwire::ceff::effective 1500 2.5e-15 {c1 1e-14 r 3000.0 c2 4e-14} $fixed 0.5]
    set ceff [dict get $found ceff]
    list [expr {$ceff > 1e-14}] [expr {$ceff < 5e-14}] [dict get $found converged]
} {1 1 1}

test effective-3 {one iteration short of convergence reports converged 0} {
    set pi {c1 1e-14 r 3000.0 c2 4e-14}
    set growing {ovenwire::ceff::linear_ramp 100e-12 1.0}
    set full [ovenwire::ceff::effective 1500 2.5e-15 $pi $growing 0.5]
    set needed [dict get $full iterations]
    set short [ovenwire::ceff::effective 1500 2.5e-15 $pi $growing 0.5 [expr {$needed - 1}]]
    set one [ovenwire::ceff::effective 1500 2.5e-15 $pi $growing 0.5 1]
    list [dict get $full converged] [expr {$needed > 2 && $needed < 30}] [llength [dict get $full history]] \
        [dict get $short converged] [dict get $short iterations] [dict get $one converged] [dict get $one iterations]
} {1 1 3 0 2 0 1}

test effective-4 {more of the capacitance near the pin gives the larger ceff} {
    set near [ovenwire::ceff::effective 1500 2.5e-15 {c1 4e-14 r 3000.0 c2 1e-14} $fixed 0.5]
    set far [ovenwire::ceff::effective 1500 2.5e-15 {c1 1e-14 r 3000.0 c2 4e-14} $fixed 0.5]
    expr {[dict get $near ceff] > [dict get $far ceff]}
} 1

test effective-5 {a count of zero iterations is refused} -body {
    ovenwire::ceff::effective 1500 2.5e-15 {c1 1e-14 r 3000.0 c2 4e-14} $fixed 0.5 0
} -returnCodes error -result {iterations must be a positive integer, got 0}

test check-1 {a missing measure fails} -body {
    ovenwire::ceff::read_check "pin_pi = 1.2e-10\n"
} -returnCodes error -result {measurement pin_lumped is missing}

test check-2 {a garbled measure fails} -body {
    ovenwire::ceff::read_check "pin_pi = 1.2e-10\npin_lumped = 1.3e-1x\n"
} -returnCodes error -result {measurement pin_lumped is '1.3e-1x', not a number}

# The second simulation, with a fitted-like ICGx4 source whose ramp lengthens with load
test check-3 {ngspice times the lumped ceff and the pi model alike, and as the closed forms do} {
    set rs 975.0
    set cp 1.3e-15
    set ramp_of {ovenwire::ceff::linear_ramp 7e-12 0.75e3}
    set pi [ovenwire::ceff::pi_model {*}[ovenwire::ceff::moments [line_300]]]
    set found [ovenwire::ceff::effective $rs $cp $pi $ramp_of 0.5]
    set ceff [dict get $found ceff]
    set ramp [{*}$ramp_of $ceff]
    puts [format "ceff %.3f fF of %.3f fF, ramp %.2f ps" [expr {$ceff * 1e15}] [expr {([dict get $pi c1] + [dict get $pi c2]) * 1e15}] [expr {$ramp * 1e12}]]
    set folder [makeDirectory ceff_check]
    set deck [ovenwire::ceff::check_deck [file join $folder check.sp] $rs $cp $pi $ceff $ramp 0.7]
    set statuses [ovenwire::pool::run [list $deck] [file join $folder pool] "ceff check"]
    set times [ovenwire::ceff::read_check [ovenwire::pool::log $deck [dict get $statuses $deck]]]
    removeDirectory ceff_check

    # Compare delays after the source's own 50 % point, so the 1 % is 1 % of delay
    set start [expr {$ramp / 2.0}]
    set closed_pi [expr {[ovenwire::response::crossing [list ovenwire::ceff::pin_response_pi $rs $cp $pi $ramp] 0.5] - $start}]
    set closed_lumped [expr {[ovenwire::response::crossing [list ovenwire::ceff::pin_response_lumped $rs $cp $ceff $ramp] 0.5] - $start}]
    set pin_pi [expr {[dict get $times pin_pi] - $start}]
    set pin_lumped [expr {[dict get $times pin_lumped] - $start}]
    list [dict get $found converged] [expr {$ceff < [dict get $pi c1] + [dict get $pi c2]}] \
        [within $pin_lumped $pin_pi 0.01] [within $pin_pi $closed_pi 0.01] [within $pin_lumped $closed_lumped 0.01]
} {1 1 ok ok ok}

cleanupTests
