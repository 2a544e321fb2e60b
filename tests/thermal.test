# Thermal model tests
source [file join [file dirname [info script]] common.tcl]
foreach file {constants thermal thermaldeck} {
    if {[info commands ovenwire::${file}::*] eq "" && ![info exists ovenwire::${file}::k_metal]} {
        source [file join $::root lib ovenwire $file.tcl]
    }
}

# A made-up three-layer stack: widths 24, 24, 32 nm, thickness and height twice the width
proc test_stack {} {
    set stack {}
    foreach name {M1 M2 M3} width {24e-9 24e-9 32e-9} spacing {24e-9 24e-9 32e-9} length {10e-6 80e-6 200e-6} via {"" 17.2 11.8} {
        lappend stack [dict create name $name width $width spacing $spacing thickness [expr {2 * $width}] \
            height [expr {2 * $width}] length $length via_resistance $via]
    }
    return $stack
}

test andrews-1 {Andrews conductivity by hand, base-10 logarithm} {
    # 0.12 * 2 * 1.685 * log10(3)^-0.59 * 1^-0.078
    format %.6g [ovenwire::thermal::andrews 48e-9 24e-9 48e-9]
} [format %.6g [expr {0.12 * 2 * 1.685 * pow(log10(3.0), -0.59)}]]

test andrews-2 {the thickness term enters with its exponent} {
    format %.6g [expr {[ovenwire::thermal::andrews 48e-9 24e-9 24e-9] / [ovenwire::thermal::andrews 48e-9 24e-9 48e-9]}]
} [format %.6g [expr {pow(2.0, -0.078)}]]

test shape-1 {Eq. 10 in exponential form equals the sinh form where both can be computed} {
    set length 30e-6
    set diffusion 1.2e-6
    set x 4e-6
    set direct [expr {1.0 - (sinh($x / $diffusion) + sinh(($length - $x) / $diffusion)) / sinh($length / $diffusion)}]
    format %.12g [expr {[ovenwire::thermal::shape $x $length $diffusion] - $direct}]
} 0

test shape-2 {a 2 mm line gives a finite profile that reaches the plateau, where sinh would overflow} {
    set values [lmap x {0 1e-6 1e-3 2e-3} {format %.6f [ovenwire::thermal::shape $x 2e-3 1.2e-6]}]
    list $values [expr {2e-3 / 1.2e-6 > 710}]
} {{0.000000 0.565402 1.000000 0.000000} 1}

test inflow-1 {the top layer takes no heat from above} {
    set stack [test_stack]
    ovenwire::thermal::inflow $stack {9.95e9 9.95e9 9.95e9} 2
} 0.0

test inflow-2 {heat into M2 from M3 by Eqs. 1 to 5, by hand} {
    set stack [test_stack]
    set density 9.95e9
    set rho 2.2e-8
    set upper [lindex $stack 2]
    set diffusion [ovenwire::thermal::diffusion $upper $density]
    set width 32e-9
    set thickness 64e-9
    set self_heat [expr {($density * $width * $thickness) ** 2 * 11.8}]
    set over_via [expr {$density ** 2 * $rho * $diffusion * $width * $thickness}]
    set insulator [expr {80e-6 * 24e-9 * $density ** 2 * $rho * $thickness * 0.5 * (200e-6 - 2 * $diffusion) / 200e-6}]
    format %.9g [expr {[ovenwire::thermal::inflow $stack [list $density $density $density] 1] / (2 * ($self_heat + $over_via) + $insulator)}]
} 1

test solve-1 {the mean of Eq. 11 equals the average of the Eq. 10 profile} {
    set solution [ovenwire::thermal::solve [test_stack] 25.0 M2 80e-6 9.95e9]
    set net [dict get $solution net]
    set sum 0.0
    set count 4000
    for {set k 0} {$k < $count} {incr k} {
        set sum [expr {$sum + [ovenwire::thermal::temperature $net [expr {80e-6 * ($k + 0.5) / $count}]]}]
    }
    set rise [expr {[dict get $net mean] - [dict get $net below]}]
    expr {abs($sum / $count - [dict get $net mean]) < 1e-4 * $rise}
} 1

test solve-2 {each layer stands on the mean of the one below, the first on the corner} {
    set solution [ovenwire::thermal::solve [test_stack] 100.0 M3 200e-6 9.95e9]
    set layers [dict get $solution layers]
    list [dict get [lindex $layers 0] below] [expr {[dict get [lindex $layers 2] below] == [dict get [lindex $layers 1] mean]}]
} {100.0 1}

test solve-3 {the left-out Joule factor is 1 + beta T_below} {
    set net [dict get [ovenwire::thermal::solve [test_stack] 100.0 M1 10e-6 9.95e9] net]
    format %.4f [dict get $net joule_factor]
} 1.4300

test solve-4 {a layer not in the stack fails} -body {
    ovenwire::thermal::solve [test_stack] 25.0 M9 10e-6 9.95e9
} -returnCodes error -result {layer M9 is not in the stack}

test solve-5 {a layer with a missing thickness fails} -body {
    set stack [test_stack]
    lset stack 1 [dict replace [lindex $stack 1] thickness ""]
    ovenwire::thermal::solve $stack 25.0 M2 80e-6 9.95e9
} -returnCodes error -result {layer M2 has no thickness}

# The runaway density where k_eff/(t h) = J^2 rho beta, for M1 of the test stack
set layer [lindex [test_stack] 0]
set runaway [expr {sqrt([ovenwire::thermal::andrews 48e-9 24e-9 48e-9] / (48e-9 * 48e-9) / (2.2e-8 * 4.3e-3))}]

test runaway-1 {just below the runaway density a diffusion length exists} {
    expr {[ovenwire::thermal::diffusion $layer [expr {$runaway * 0.999}]] > 0}
} 1

test runaway-2 {just past the runaway density the layer is refused} -body {
    ovenwire::thermal::diffusion $layer [expr {$runaway * 1.001}]
} -returnCodes error -match glob -result {thermal runaway on M1 at *: 1/L_D^2 is *, not positive}

test extrapolated-1 {a mean 1 mK above 125 C is flagged and one 1 mK below is not} {
    set rise [expr {[dict get [ovenwire::thermal::solve [test_stack] 0.0 M3 200e-6 9.95e9] net mean]}]
    lmap mean {125.001 124.999} {
        dict get [ovenwire::thermal::solve [test_stack] [expr {$mean - $rise}] M3 200e-6 9.95e9] net extrapolated
    }
} {1 0}

test profile-1 {a position off the line fails} -body {
    set net [dict get [ovenwire::thermal::solve [test_stack] 25.0 M2 80e-6 9.95e9] net]
    ovenwire::thermal::temperature $net 81e-6
} -returnCodes error -match glob -result {position 81e-6 m is off the line*}

cleanupTests
