# Thermal deck tests
source [file join [file dirname [info script]] common.tcl]

set stack [ovenwire::stack::load]
set layer [ovenwire::stack::net_layer $stack M4]
set net [dict get [ovenwire::thermal::solve $stack 25.0 M4 300e-6 9.95e9] net]
set diffusion [dict get $net diffusion]

# Model rises at given positions, with one node moved by a share of the peak
proc model_rises {net positions {node -1} {share 0.0}} {
    set peak [expr {[dict get $net maximum] - [dict get $net below]}]
    set rises [lmap x $positions {expr {[ovenwire::thermal::temperature $net $x] - [dict get $net below]}}]
    if {$node >= 0} {
        lset rises $node [expr {[lindex $rises $node] + $share * $peak}]
    }
    return $rises
}

test positions-1 {segments are at most L_D/4 within 5 L_D of the ends and at most L_D elsewhere} {
    set positions [ovenwire::thermaldeck::positions 300e-6 $diffusion]
    set worst_end 0.0
    set worst_middle 0.0
    for {set k 1} {$k < [llength $positions]} {incr k} {
        set step [expr {[lindex $positions $k] - [lindex $positions $k-1]}]
        set x [lindex $positions $k-1]
        if {$x < 5 * $diffusion - 1e-12 || $x >= 300e-6 - 5 * $diffusion - 1e-12} {
            set worst_end [expr {max($worst_end, $step / $diffusion)}]
        } else {
            set worst_middle [expr {max($worst_middle, $step / $diffusion)}]
        }
    }
    list [expr {$worst_end <= 0.25 + 1e-9}] [expr {$worst_middle <= 1.0 + 1e-9}] [lindex $positions 0] [format %.6g [lindex $positions end]]
} {1 1 0.0 0.0003}

test positions-2 {a line shorter than 10 L_D is graded all along} {
    set positions [ovenwire::thermaldeck::positions [expr {8 * $diffusion}] $diffusion]
    expr {[llength $positions] - 1}
} 32

test compare-1 {self-consistency: the model's own rises pass} {
    set positions [ovenwire::thermaldeck::positions 300e-6 $diffusion]
    dict get [ovenwire::thermaldeck::compare $net $positions [model_rises $net $positions]] pass
} 1

# Eq. 10 by hand in its cosh form, with the amplitude L_D^2 (theta + dQ / (K_m w t L)) from the paper's terms
proc hand_rises {net layer positions {scale 1.0}} {
    set length [dict get $net length]
    set diffusion [dict get $net diffusion]
    set theta [expr {[dict get $net density] ** 2 * 2.2e-8 / 386.0}]
    set inflow_term [expr {[dict get $net inflow] / (386.0 * [dict get $layer width] * [dict get $layer thickness] * $length)}]
    set amplitude [expr {$scale * $diffusion ** 2 * ($theta + $inflow_term)}]
    lmap x $positions {expr {$amplitude * (1.0 - cosh(($x - $length / 2.0) / $diffusion) / cosh($length / (2.0 * $diffusion)))}}
}

test compare-7 {rises from Eq. 10 by hand pass, and the same rises 2 % high fail} {
    set positions [ovenwire::thermaldeck::positions 300e-6 $diffusion]
    set good [ovenwire::thermaldeck::compare $net $positions [hand_rises $net $layer $positions]]
    set high [ovenwire::thermaldeck::compare $net $positions [hand_rises $net $layer $positions 1.02]]
    list [dict get $good pass] [expr {[dict get $good node_share] < 1e-6}] [dict get $high pass] [format %.3f [dict get $high mean_share]]
} {1 1 0 0.020}

test positions-3 {the last node is the length itself on lines where the sum rounded past it} {
    set found {}
    foreach {name um} {M2 13 M2 14 M3 13 M3 14} {
        set line [dict get [ovenwire::thermal::solve $stack 25.0 $name [expr {$um * 1e-6}] 9.95e9] net]
        set points [ovenwire::thermaldeck::positions [expr {$um * 1e-6}] [dict get $line diffusion]]
        lappend found [expr {[lindex $points end] == $um * 1e-6}] \
            [dict get [ovenwire::thermaldeck::compare $line $points [model_rises $line $points]] pass]
    }
    set found
} {1 1 1 1 1 1 1 1}

test compare-2 {a node just past 1 % of the peak rise fails, and one just inside passes} {
    set positions [ovenwire::thermaldeck::positions 300e-6 $diffusion]
    list [dict get [ovenwire::thermaldeck::compare $net $positions [model_rises $net $positions 150 0.0101]] pass] \
         [dict get [ovenwire::thermaldeck::compare $net $positions [model_rises $net $positions 150 0.0099]] pass]
} {0 1}

test compare-3 {the worst node is found whichever of two moved nodes is larger} {
    set positions [ovenwire::thermaldeck::positions 300e-6 $diffusion]
    set one [model_rises $net $positions 100 0.002]
    lset one 200 [expr {[lindex $one 200] + 0.004 * ([dict get $net maximum] - [dict get $net below])}]
    set two [model_rises $net $positions 200 0.002]
    lset two 100 [expr {[lindex $two 100] + 0.004 * ([dict get $net maximum] - [dict get $net below])}]
    list [expr {[dict get [ovenwire::thermaldeck::compare $net $positions $one] node_at] == [lindex $positions 200]}] \
         [expr {[dict get [ovenwire::thermaldeck::compare $net $positions $two] node_at] == [lindex $positions 100]}]
} {1 1}

test compare-4 {a mean just past 1 % of the mean rise fails} {
    set positions [ovenwire::thermaldeck::positions 300e-6 $diffusion]
    set rises [lmap rise [model_rises $net $positions] {expr {$rise * 1.0105}}]
    set result [ovenwire::thermaldeck::compare $net $positions $rises]
    list [dict get $result pass] [expr {[dict get $result mean_share] > 0.01}]
} {0 1}

test compare-5 {a model mean of no rise fails rather than passes} {
    set positions [ovenwire::thermaldeck::positions 300e-6 $diffusion]
    set flat [dict replace $net mean [dict get $net below]]
    dict get [ovenwire::thermaldeck::compare $flat $positions [model_rises $net $positions]] pass
} 0

test compare-6 {rises missing at some nodes fail} -body {
    ovenwire::thermaldeck::compare $net {0 1e-6 2e-6} {0 0}
} -returnCodes error -result {thermal check needs a rise at every node}

test rises-1 {a node missing from the deck's log fails} -body {
    ovenwire::thermaldeck::rises "v(n1) = 1.0e-3\nv(n3) = 1.0e-3\n" 5
} -returnCodes error -result {thermal deck gives no value for v(n2)}

test rises-2 {a garbled node value fails} -body {
    ovenwire::thermaldeck::rises "v(n1) = 1.0e-3\nv(n2) = 1.0e-3x\nv(n3) = 1.0e-3\n" 5
} -returnCodes error -result {thermal deck gives v(n2) = '1.0e-3x', not a number}

# ngspice runs: the graded deck passes and a uniform 40-segment deck on 300 um of M4 misses the mean
foreach {kind positions} [list graded [ovenwire::thermaldeck::positions 300e-6 $diffusion] uniform [ovenwire::thermaldeck::uniform 300e-6 40]] {
    set folder [makeDirectory deck_$kind]
    set path [ovenwire::thermaldeck::write [file join $folder m4.sp] m4 tt $net $layer $positions]
    set statuses [ovenwire::pool::run [list $path] [file join $folder pool]]
    set deck_result($kind) [ovenwire::thermaldeck::compare $net $positions \
        [ovenwire::thermaldeck::rises [ovenwire::pool::log $path [dict get $statuses $path]] [llength $positions]]]
    removeDirectory deck_$kind
}

test deck-1 {the graded thermal deck agrees with Eqs. 10 and 11} {
    dict get $deck_result(graded) pass
} 1

test deck-2 {a uniform 40-segment deck on 300 um of M4 fails the mean check} {
    list [dict get $deck_result(uniform) pass] [expr {[dict get $deck_result(uniform) mean_share] > 0.01}]
} {0 1}

test rises-3 {a node value of nan fails} -body {
    ovenwire::thermaldeck::rises "v(n1) = 1.0e-3\nv(n2) = nan\n" 4
} -returnCodes error -result {thermal deck gives v(n2) = 'nan', not a number}

cleanupTests
