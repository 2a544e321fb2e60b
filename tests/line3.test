# Third-order line tests
source [file join [file dirname [info script]] common.tcl]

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

set stack [ovenwire::stack::load]
set layer [ovenwire::stack::net_layer $stack M4]
set length 300e-6
set sections 200
set rs 975.0
set cp 1.2e-15
set load 0.6e-15
set beta $ovenwire::constants::beta

# Line of the given length at one temperature
proc flat_line {temperature load} {
    set thermal [dict create length $::length below $temperature amplitude 0.0 diffusion 1e-6]
    return [ovenwire::ceff::line_segments [dict create length $::length] $::layer $thermal $load $::sections]
}

# Line whose temperature runs linearly from one end to the other, in the pi sections of line_segments
proc ramped_line {near far} {
    set step [expr {$::length / $::sections}]
    set half [expr {[dict get $::layer c] * $step / 2.0}]
    set segments [list [list 0.0 $half]]
    for {set k 1} {$k <= $::sections} {incr k} {
        set r [ramped_r $near $far [expr {($k - 0.5) * $step}]]
        lappend segments [list [expr {$r * $step}] [expr {$k == $::sections ? $half : 2.0 * $half}]]
    }
    lappend segments [list 0.0 $::load]
    return $segments
}

proc ramped_r {near far x} {
    set temperature [expr {$near + ($far - $near) * $x / $::length}]
    return [expr {[ovenwire::nets::r_zero $::layer] * (1.0 + $::beta * $temperature)}]
}

# Exact b2 of a continuous line with resistance r(x) per metre, by Boole's rule, which is exact here
# With Q(y) = C_L + c (L - y), the charge beyond y at the first order:
#   b2 = Rs Cp (eta + lambda) + Rs c int r(y) Q(y) y dy + c int r(x) int_x^L r(y) Q(y) (y - x) dy dx
# Every integrand is a polynomial of degree 5 or less when r is linear in x.
proc exact_b2 {near far} {
    set c [dict get $::layer c]
    set r [list ramped_r $near $far]
    set charge [list apply {{r c load length y} {expr {[{*}$r $y] * ($load + $c * ($length - $y))}}} $r $c $::load $::length]
    set eta [ovenwire::quadrature::boole [list apply {{r c length x} {expr {[{*}$r $x] * $c * ($length - $x)}}} $r $c $::length] 0.0 $::length]
    set lambda [expr {$::load * [ovenwire::quadrature::boole [list apply {{r x} {{*}$r $x}} $r] 0.0 $::length]}]
    set source [ovenwire::quadrature::boole [list apply {{charge y} {expr {[{*}$charge $y] * $y}}} $charge] 0.0 $::length]
    set inner [list apply {{charge length x} {
        ovenwire::quadrature::boole [list apply {{charge x y} {expr {[{*}$charge $y] * ($y - $x)}}} $charge $x] $x $length
    }} $charge $::length]
    set line [ovenwire::quadrature::boole [list apply {{r inner x} {expr {[{*}$r $x] * [{*}$inner $x]}}} $r $inner] 0.0 $::length]
    set b2 [expr {$::rs * $::cp * ($eta + $lambda) + $::rs * $c * $source + $c * $line}]
    return [dict create eta $eta lambda $lambda b2 $b2]
}

test walk-1 {at T_ref the walk gives Eqs. 14 and 15, b2 within the 1/n^2 of the pi sections} {
    set walk [ovenwire::ceff::transfer [flat_line $ovenwire::stack::reference_temperature $load] $rs $cp]
    set paper [ovenwire::moments::uniform $rs $cp $load [dict get $layer r] [dict get $layer c] 0.0 $length]
    puts [format "walk: b1 %.3e, b2 %.3e of Eqs. 14 and 15 at T_ref" \
        [expr {[dict get $walk b1] / [dict get $paper b1] - 1}] [expr {[dict get $walk b2] / [dict get $paper b2] - 1}]]
    list [within [dict get $walk b1] [dict get $paper b1] 1e-12] [within [dict get $walk b2] [dict get $paper b2] [expr {1.0 / $sections ** 2}]]
} {ok ok}

test walk-2 {on a net heated at 100 C the walk gives Eqs. 18 and 19 with the dense eta and lambda} {
    set net [dict get [ovenwire::nets::sample [file join $::cases nets.tcl]] x4_m4_300]
    set thermal [dict get [ovenwire::nets::thermal $stack $net 100.0] net]
    set walk [ovenwire::ceff::transfer [ovenwire::ceff::line_segments $net $layer $thermal $load $sections] $rs $cp]
    set integrals [ovenwire::quadrature::eta_lambda_dense [ovenwire::thermal::profile $thermal] $length \
        [ovenwire::nets::r_zero $layer] [dict get $layer c] $load]
    set paper [ovenwire::moments::aware $rs $cp $load [dict get $layer c] 0.0 $length [dict get $integrals eta] [dict get $integrals lambda]]
    puts [format "walk: b1 %.3e, b2 %.3e of Eqs. 18 and 19 at 100 C" \
        [expr {[dict get $walk b1] / [dict get $paper b1] - 1}] [expr {[dict get $walk b2] / [dict get $paper b2] - 1}]]
    list [within [dict get $walk b1] [dict get $paper b1] 1e-6] [within [dict get $walk b2] [dict get $paper b2] [expr {1.0 / $sections ** 2}]]
} {ok ok}

# Eq. 19 holds only for a uniform r: its Rs C_L term weights r by L - x where the line weights it by x,
# and its eta^2/6 and eta lambda/3 stand for double integrals. On an asymmetric profile the walk is held
# to Eq. 18 and to the exact b2, and Eq. 19's own miss is printed.
test walk-3 {a line from 25 to 125 C, either way round, gives Eq. 18 and the exact b2} {
    set c [dict get $layer c]
    lmap {near far} {25.0 125.0 125.0 25.0} {
        set walk [ovenwire::ceff::transfer [ramped_line $near $far] $rs $cp]
        set exact [exact_b2 $near $far]
        set paper [ovenwire::moments::aware $rs $cp $load $c 0.0 $length [dict get $exact eta] [dict get $exact lambda]]
        puts [format "walk: %g to %g C, b1 %.3e of Eq. 18, b2 %.3e of exact; Eq. 19 %+.2f %% of exact" $near $far \
            [expr {[dict get $walk b1] / [dict get $paper b1] - 1}] [expr {[dict get $walk b2] / [dict get $exact b2] - 1}] \
            [expr {100 * ([dict get $paper b2] / [dict get $exact b2] - 1)}]]
        list [within [dict get $walk b1] [dict get $paper b1] 1e-5] [within [dict get $walk b2] [dict get $exact b2] 3e-5]
    }
} {{ok ok} {ok ok}}

# Uniform line of total R and C, T = R C, cosh y = 1 + sT/2 + s^2 T^2/24 + s^3 T^3/720 and
# sinh(y)/y = 1 + sT/6 + s^2 T^2/120 + s^3 T^3/5040. Then
#   A = cosh y + s C_L R sinh(y)/y = 1 + s (T/2 + R C_L) + s^2 (T^2/24 + R C_L T/6) + s^3 (T^3/720 + R C_L T^2/120)
#   B = C sinh(y)/y + C_L cosh y = (C + C_L) + s (C T/6 + C_L T/2) + s^2 (C T^2/120 + C_L T^2/24)
# and V_s/V_far = (1 + s Rs Cp) A + s Rs B, so
#   b3 = T^3/720 + R C_L T^2/120 + Rs Cp (T^2/24 + R C_L T/6) + Rs (C T^2/120 + C_L T^2/24)
# while V_pin/V_far = A. Each of n pi sections has cosh(theta) = 1 + sT/(2 n^2), which shifts the bare line's
# s^3 term by -T^3/(144 n^2), 5/n^2 of it; the other terms shift less, so 5/n^2 bounds the walk.
proc by_hand {rs cp load} {
    set resistance [expr {[dict get $::layer r] * $::length}]
    set capacitance [expr {[dict get $::layer c] * $::length}]
    set t [expr {$resistance * $capacitance}]
    set a3 [expr {$t ** 3 / 720 + $resistance * $load * $t ** 2 / 120}]
    set b3 [expr {$a3 + $rs * $cp * ($t ** 2 / 24 + $resistance * $load * $t / 6) + $rs * ($capacitance * $t ** 2 / 120 + $load * $t ** 2 / 24)}]
    set a1 [expr {$t / 2 + $resistance * $load}]
    set a2 [expr {$t ** 2 / 24 + $resistance * $load * $t / 6}]
    return [dict create t $t a1 $a1 a2 $a2 a3 $a3 b3 $b3]
}

test walk-4 {b3 of a uniform line with Rs, Cp and a load, by hand, within 5/n^2} {
    set walk [ovenwire::ceff::transfer [flat_line $ovenwire::stack::reference_temperature $load] $rs $cp]
    set hand [by_hand $rs $cp $load]
    puts [format "walk: b3 %.3e of the continuous line, bound %.3e" [expr {[dict get $walk b3] / [dict get $hand b3] - 1}] [expr {5.0 / $sections ** 2}]]
    within [dict get $walk b3] [dict get $hand b3] [expr {5.0 / $sections ** 2}]
} ok

test walk-5 {the bare line's b3 is T^3 (1/720 - 1/(144 n^2)) with the discretisation term} {
    set walk [ovenwire::ceff::transfer [flat_line $ovenwire::stack::reference_temperature 0.0] 0.0 0.0]
    set t [dict get [by_hand 0.0 0.0 0.0] t]
    list [within [dict get $walk b3] [expr {$t ** 3 * (1.0 / 720 - 1.0 / (144.0 * $sections ** 2))}] 1e-8] \
        [within [dict get $walk b2] [expr {$t ** 2 * (1.0 / 24 - 1.0 / (24.0 * $sections ** 2))}] 1e-8]
} {ok ok}

test walk-6 {the pin's a1, a2 and a3 are the line's own A, whatever Rs and Cp} {
    set segments [flat_line $ovenwire::stack::reference_temperature $load]
    set walk [ovenwire::ceff::transfer $segments $rs $cp]
    set bare [ovenwire::ceff::transfer $segments 0.0 0.0]
    set hand [by_hand $rs $cp $load]
    list [within_all [list [dict get $walk a1] [dict get $walk a2] [dict get $walk a3]] \
            [list [dict get $hand a1] [dict get $hand a2] [dict get $hand a3]] [expr {5.0 / $sections ** 2}]] \
        [expr {[dict get $walk a3] == [dict get $bare a3] && [dict get $bare a3] == [dict get $bare b3]}]
} {{ok ok ok} 1}

test walk-7 {an empty, garbled or negative ladder or driver is refused} {
    lmap arguments {{{} 975 1e-15} {{{0 1e-15} {1x 1e-15}} 975 1e-15} {{{0 1e-15} {10 -1e-15}} 975 1e-15}
                    {{{0 1e-15} {10}} 975 1e-15} {{{0 1e-15}} -975 1e-15} {{{0 1e-15}} 975 nan}} {
        catch {ovenwire::ceff::transfer {*}$arguments} message
        set message
    }
} {{the ladder has no segments} {segment '1x 1e-15' needs finite r and c that are not negative} {segment '10 -1e-15' needs finite r and c that are not negative} {segment '10' is not an {r c} pair} {rs must be a finite number that is not negative, got '-975'} {cp must be a finite number that is not negative, got 'nan'}}

# Deck of the ladder behind a ramp, rs and cp, timing the far end
proc line_deck {path segments rs cp ramp stop} {
    set seconds ovenwire::deck::seconds
    set lines [list \
        "* Third-order check: the line's own pi sections behind a linear driver" \
        ".option reltol=1e-6 abstol=1e-15 vntol=1e-9" \
        "" \
        [format "vsrc src 0 pwl(0 0 %s 1)" [$seconds $ramp]] \
        [format "rs src n0 %.9g" $rs] \
        [format "cp n0 0 %.9g" $cp]]
    set node 0
    set index 0
    foreach segment $segments {
        lassign $segment r c
        if {$r > 0} {
            lappend lines [format "r%d n%d n%d %.9g" $index $node [expr {$node + 1}] $r]
            incr node
        }
        lappend lines [format "c%d n%d 0 %.9g" $index $node $c]
        incr index
    }
    set step [$seconds [expr {$stop / 20000.0}]]
    lappend lines "" \
        [format ".tran %s %s 0 %s" $step [$seconds $stop] $step] \
        ".meas tran far_low when v(n$node)=0.1 rise=1" \
        ".meas tran far_half when v(n$node)=0.5 rise=1" \
        ".meas tran far_high when v(n$node)=0.9 rise=1" \
        ".end"
    ovenwire::files::write $path [join $lines \n]\n
    return $path
}

# The far end crossed at the same six digits with a step four times finer and reltol 1e-7, so the third
# order's -0.04 % in delay and -0.06 % in slew are its own truncation. The 0.1 % bound holds them with room
# and fails on a 10 % slip in b3, which moves the delay 0.33 % and the slew 0.17 %.
test ngspice-1 {300 um of M4 behind a 20 ps ramp, 975 ohm and 1.2 fF: third order within 0.1 % of ngspice} {
    set ramp 20e-12
    set segments [flat_line $ovenwire::stack::reference_temperature $load]
    set walk [ovenwire::ceff::transfer $segments $rs $cp]
    set third [ovenwire::response::edge_third_order [dict get $walk b1] [dict get $walk b2] [dict get $walk b3] $ramp 50 50 10 90]
    set second [ovenwire::response::edge [dict get $walk b1] [dict get $walk b2] $ramp 50 50 10 90]

    set folder [makeDirectory line3_check]
    set stop [expr {$ramp + 8.0 * [dict get $walk b1]}]
    set deck [line_deck [file join $folder line.sp] $segments $rs $cp $ramp $stop]
    set statuses [ovenwire::pool::run [list $deck] [file join $folder pool] "line check"]
    set times [ovenwire::deck::measures [ovenwire::pool::log $deck [dict get $statuses $deck]] {far_low far_half far_high}]
    removeDirectory line3_check

    set delay [expr {[dict get $times far_half] - $ramp / 2.0}]
    set slew [expr {[dict get $times far_high] - [dict get $times far_low]}]
    set errors {}
    foreach form [list $third $second] {
        set delay_error [expr {100 * ([dict get $form delay] / $delay - 1)}]
        set slew_error [expr {100 * ([dict get $form slew] / $slew - 1)}]
        lappend errors $delay_error $slew_error
        puts [format "ngspice: %s delay %.3f ps (%+.3f %%), slew %.3f ps (%+.3f %%) against %.3f ps and %.3f ps" \
            [dict get $form model] [expr {[dict get $form delay] * 1e12}] $delay_error \
            [expr {[dict get $form slew] * 1e12}] $slew_error [expr {$delay * 1e12}] [expr {$slew * 1e12}]]
    }
    lassign $errors third_delay third_slew
    list [expr {abs($third_delay) < 0.1}] [expr {abs($third_slew) < 0.1}]
} {1 1}

cleanupTests
