# Table 3 recomputation tests
source [file join [file dirname [info script]] common.tcl]

# Pass when value is within an absolute tolerance of expected, else show both
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# Copper and Table 1's global class, Table 2 at h = 0.20 um, and M8's length, all in SI
set rho_metal 2.2e-8
set beta 4.3e-3
set width 0.45e-6
set thickness 1.20e-6
set capacitance 0.20594e-9
set inductance 1.52e-6
set length 1000e-6
set substrate 105.0

# The row checked here: Rs 20 ohm, Cp 0.5 pF, CL 1.76 pF, the sixth of Table 3
set rs 20.0
set cp 0.5e-12
set load 1.76e-12

# A printed figure of %.1f lies within half its last digit of the value behind it
set printed 0.05

test stack-1 {the via resistance of M2 and M8 is rho_m h / (pi w^2 / 4) with Table 1's sizes, and M1 has none} {
    # M2: 2.2e-8 x 0.20e-6 / (pi x 0.14e-6^2 / 4) = 0.2858 ohm, M8: the same with 0.45e-6, 0.02767 ohm
    set stack [ovenwire::paper::stack]
    set m2 [expr {2.2e-8 * 0.20e-6 / (acos(-1) * 0.14e-6 ** 2 / 4.0)}]
    set m8 [expr {2.2e-8 * 0.20e-6 / (acos(-1) * 0.45e-6 ** 2 / 4.0)}]
    list [dict get [lindex $stack 0] via_resistance] \
        [near [dict get [lindex $stack 1] via_resistance] $m2 [expr {1e-12 * $m2}]] \
        [near [dict get [lindex $stack 7] via_resistance] $m8 [expr {1e-12 * $m8}]] \
        [format %.4g $m2] [format %.4g $m8]
} {{} ok ok 0.2858 0.02767}

# Write the report and take the cells of its sixth table row
set folder [makeDirectory paper_out]
set report [ovenwire::paper::write_table3 [file join $folder table3.md] $::root]
set rows [lsearch -all -inline -regexp [split [slurp $report] \n] {^\| [0-9]}]
set row [lmap cell [lrange [split [lindex $rows 5] |] 1 end-1] {string trim $cell}]
puts "table3: row 6 of [llength $rows] reads $row"

test table3-1 {the row's Rs, Cp and CL columns print the row's inputs in ohm and pF} {
    list [llength $rows] [near [lindex $row 0] $rs 0] [near [lindex $row 1] [expr {$cp * 1e12}] 1e-12] \
        [near [lindex $row 2] [expr {$load * 1e12}] 1e-12]
} {8 ok ok ok}

test table3-2 {the unaware column is 2.30 b1' of Eqs. 14, 15 and 17 at the 105 C substrate} {
    # r0 = rho_m / (w t) at 0 C, raised to the substrate temperature
    set r0 [expr {$rho_metal / ($width * $thickness)}]
    set r [expr {$r0 * (1.0 + $beta * $substrate)}]
    set c $capacitance
    set l $inductance
    set rc [expr {$r * $c * $length ** 2}]
    set b1 [expr {$rs * ($cp + $load + $c * $length) + $rc / 2.0 + $r * $length * $load}]
    set b2 [expr {$rc / 6.0 * ($rs * $c * $length + $r * $length * $load) + $l * $c * $length ** 2 / 2.0 + $rc ** 2 / 24.0
        + $rc / 2.0 * $rs * ($cp + $load) + $l * $length * $load + $r * $length * $rs * $cp * $load}]
    set unaware [expr {2.30 * ($b1 + $b2 / $b1) * 1e12}]
    puts [format "table3: unaware by hand %.3f ps, printed %s ps" $unaware [lindex $row 4]]
    near [lindex $row 4] $unaware $printed
} ok

# Eq. 10 on the M8 solution of the whole stack, every layer at the limiting current density
set net [dict get [ovenwire::thermal::solve [ovenwire::paper::stack] $substrate M8 $length 9.95e9] net]
proc temperature {x} {
    set diffusion [dict get $::net diffusion]
    set shape [expr {(sinh($x / $diffusion) + sinh(($::length - $x) / $diffusion)) / sinh($::length / $diffusion)}]
    return [expr {[dict get $::net below] + [dict get $::net amplitude] * (1.0 - $shape)}]
}

test table3-3 {the aware column is 2.30 b1' of Eqs. 18 and 19, with eta and lambda by Simpson's rule over 4,000 panels} {
    # Each panel is 0.25 um against an L_D of about 17 um, so the end sections are resolved
    set r0 [expr {$rho_metal / ($width * $thickness)}]
    set c $capacitance
    set l $inductance
    set panels 4000
    set step [expr {$length / $panels}]
    set eta 0.0
    set lambda 0.0
    for {set index 0} {$index <= $panels} {incr index} {
        set x [expr {$index * $step}]
        set weight [expr {$index == 0 || $index == $panels ? 1.0 : ($index % 2 ? 4.0 : 2.0)}]
        set r [expr {$r0 * (1.0 + $beta * [temperature $x])}]
        set eta [expr {$eta + $weight * $r * $c * ($length - $x)}]
        set lambda [expr {$lambda + $weight * $r * $load}]
    }
    set eta [expr {$eta * $step / 3.0}]
    set lambda [expr {$lambda * $step / 3.0}]
    set b1 [expr {$rs * ($cp + $load + $c * $length) + $eta + $lambda}]
    set b2 [expr {$eta / 3.0 * ($rs * $c * $length + $lambda) + $l * $c * $length ** 2 / 2.0 + $eta ** 2 / 6.0
        + $eta * $rs * ($cp + $load) + $l * $length * $load + $lambda * $rs * $cp}]
    set aware [expr {2.30 * ($b1 + $b2 / $b1) * 1e12}]
    puts [format "table3: aware by hand %.3f ps, printed %s ps" $aware [lindex $row 7]]
    near [lindex $row 7] $aware $printed
} ok

removeDirectory paper_out
cleanupTests
