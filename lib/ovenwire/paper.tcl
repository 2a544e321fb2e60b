# The paper's Table 3, recomputed

namespace eval ovenwire::paper {
    # Table 1: width, thickness, spacing and insulator height in um, for M1, M2 to M4 and M5 to M9
    variable classes {
        local {0.10 0.20 0.10 0.20}
        intermediate {0.14 0.35 0.14 0.20}
        global {0.45 1.20 0.45 0.20}
    }
    variable layer_classes {local intermediate intermediate intermediate global global global global global}
    variable lengths {10 20 40 80 200 400 800 1000 2000}
    variable substrate 105.0

    # Table 2 at h = 0.20 um, for M8, in F/m and H/m
    variable capacitance 0.20594e-9
    variable inductance 1.52e-6

    # Table 3: Rs (ohm), Cp (pF), CL (pF), proposed model (ps), temperature unaware (ps)
    variable rows {
        10 0.5 0.176 109.9 108.1
        20 0.5 0.176 125.1 122.1
        10 5 0.176 209.1 204
        20 5 0.176 330.8 325
        10 0.5 1.76 393.4 375.4
        20 0.5 1.76 451 429.9
        10 5 1.76 548 524.5
        20 5 1.76 732.5 705.5
    }
}

# The 65 nm stack of Table 1; vias are copper with the diameter of the line
proc ovenwire::paper::stack {} {
    variable classes
    variable layer_classes
    variable lengths
    set stack {}
    set index 0
    foreach class $layer_classes length $lengths {
        incr index
        lassign [dict get $classes $class] width thickness spacing height
        set width [expr {$width * 1e-6}]
        set height [expr {$height * 1e-6}]
        set via [expr {$index == 1 ? "" : $ovenwire::constants::rho_metal * $height / (acos(-1) * $width ** 2 / 4.0)}]
        lappend stack [dict create name M$index width $width thickness [expr {$thickness * 1e-6}] \
            spacing [expr {$spacing * 1e-6}] height $height length [expr {$length * 1e-6}] via_resistance $via]
    }
    return $stack
}

# Both columns of every row of Table 3 for M8
proc ovenwire::paper::table3 {} {
    variable rows
    variable substrate
    variable capacitance
    variable inductance
    set stack [stack]
    set layer [lindex $stack 7]
    set length [dict get $layer length]
    set solution [ovenwire::thermal::solve $stack $substrate M8 $length $ovenwire::constants::j_limit]
    set net [dict get $solution net]
    set r0 [expr {$ovenwire::constants::rho_metal / ([dict get $layer width] * [dict get $layer thickness])}]
    set r_substrate [expr {$r0 * (1.0 + $ovenwire::constants::beta * $substrate)}]

    set results {}
    foreach {rs cp load proposed unaware} $rows {
        set cp [expr {$cp * 1e-12}]
        set load [expr {$load * 1e-12}]
        set cold [ovenwire::moments::uniform $rs $cp $load $r_substrate $capacitance $inductance $length]
        set cold_t90 [ovenwire::moments::t90 [ovenwire::moments::one_pole [dict get $cold b1] [dict get $cold b2]]]
        set integrals [ovenwire::quadrature::eta_lambda [ovenwire::thermal::profile $net] $length [dict get $net diffusion] $r0 $capacitance $load]
        set hot [ovenwire::moments::aware $rs $cp $load $capacitance $inductance $length [dict get $integrals eta] [dict get $integrals lambda]]
        set hot_t90 [ovenwire::moments::t90 [ovenwire::moments::one_pole [dict get $hot b1] [dict get $hot b2]]]
        lappend results [list $rs $cp $load $proposed $unaware [expr {$hot_t90 * 1e12}] [expr {$cold_t90 * 1e12}]]
    }
    return [dict create rows $results net $net]
}

proc ovenwire::paper::write_table3 {path root} {
    set found [table3]
    set net [dict get $found net]
    set lines [list "# Table 3 of the paper, recomputed" "" \
        "Written by bin/ovenwire table3 ([ovenwire::report::run_name $root]). The figures are the 90 % step delay 2.30 b1' (Eq. 17) of M8, 1000 um long, in the 65 nm stack of the paper's Table 1 with the capacitance and inductance of its Table 2 at h = 0.20 um. The temperature-unaware column uses Eqs. 14 and 15 at the 105 C substrate. The temperature-aware column uses Eqs. 18 to 21 on the profile of Eq. 10, with every layer at 9.95e9 A/m2 and copper vias as wide as their line, since the paper gives no via resistivity. These columns are reported beside the paper's and are not a pass mark." "" \
        [format "M8 profile: L_D %.4g um, mean %.3f C, maximum %.3f C, extrapolated above 125 C: %s." [expr {[dict get $net diffusion] * 1e6}] [dict get $net mean] [dict get $net maximum] [expr {[dict get $net extrapolated] ? "yes" : "no"}]] "" \
        "| Rs (ohm) | Cp (pF) | CL (pF) | unaware, paper (ps) | unaware, here (ps) | difference | aware, paper (ps) | aware, here (ps) | difference |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row [dict get $found rows] {
        lassign $row rs cp load proposed unaware hot cold
        lappend lines [format "| %g | %g | %g | %.1f | %.1f | %+.2f %% | %.1f | %.1f | %+.2f %% |" $rs [expr {$cp * 1e12}] [expr {$load * 1e12}] \
            $unaware $cold [expr {100.0 * ($cold / $unaware - 1.0)}] $proposed $hot [expr {100.0 * ($hot / $proposed - 1.0)}]]
    }
    ovenwire::files::write $path [join $lines \n]\n
    return $path
}
