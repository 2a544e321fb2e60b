# Thermal deck and its check

namespace eval ovenwire::thermaldeck {
    variable node_limit 0.01
    variable mean_limit 0.01
}

# Positions of the nodes: L_D/4 within 5 L_D of each end, L_D elsewhere
proc ovenwire::thermaldeck::positions {length diffusion} {
    set end [expr {min(5.0 * $diffusion, $length / 2.0)}]
    set end_count [expr {int(ceil($end / ($diffusion / 4.0) - 1e-9))}]
    set middle [expr {$length - 2.0 * $end}]
    set middle_count [expr {$middle > 0 ? int(ceil($middle / $diffusion - 1e-9)) : 0}]
    set points {}
    for {set k 0} {$k < $end_count} {incr k} {
        lappend points [expr {$end * $k / $end_count}]
    }
    for {set k 0} {$k < $middle_count} {incr k} {
        lappend points [expr {$end + $middle * $k / $middle_count}]
    }
    for {set k 0} {$k < $end_count} {incr k} {
        lappend points [expr {$length - $end + $end * $k / $end_count}]
    }

    # End on the length itself, which the sum above can round past
    lappend points $length
    return $points
}

proc ovenwire::thermaldeck::uniform {length count} {
    return [lmap k [lsearch -all [lrepeat [expr {$count + 1}] x] x] {expr {$length * $k / $count}}]
}

# Ladder of the heat-flow equation for one net's layer
proc ovenwire::thermaldeck::network {net layer positions} {
    set density [dict get $net density]
    set width [dict get $layer width]
    set thickness [dict get $layer thickness]
    set shunt_per_length [expr {[dict get $net k_eff] * $width / [dict get $layer height]
        - $density ** 2 * $ovenwire::constants::rho_metal * $ovenwire::constants::beta * $width * $thickness}]
    set heat_per_length [expr {$density ** 2 * $ovenwire::constants::rho_metal * $width * $thickness
        + [dict get $net inflow] / [dict get $net length]}]
    set conductance [expr {$ovenwire::constants::k_metal * $width * $thickness}]

    set last [expr {[llength $positions] - 1}]
    set lines {}
    for {set k 1} {$k <= $last} {incr k} {
        set step [expr {[lindex $positions $k] - [lindex $positions $k-1]}]
        set from [expr {$k == 1 ? "0" : "n[expr {$k - 1}]"}]
        set to [expr {$k == $last ? "0" : "n$k"}]
        lappend lines [format "rs%d %s %s %.12g" $k $from $to [expr {$step / $conductance}]]
    }
    for {set k 1} {$k < $last} {incr k} {
        set share [expr {([lindex $positions $k+1] - [lindex $positions $k-1]) / 2.0}]
        lappend lines [format "rg%d n%d 0 %.12g" $k $k [expr {1.0 / ($shunt_per_length * $share)}]]
        lappend lines [format "ih%d 0 n%d %.12g" $k $k [expr {$heat_per_length * $share}]]
    }
    return [join $lines \n]
}

proc ovenwire::thermaldeck::write {path name corner net layer positions} {
    set nodes [lmap k [lrange [lsearch -all $positions *] 1 end-1] {string cat v(n $k )}]
    set values [dict create net $name layer [dict get $layer name] corner $corner \
        network [network $net $layer $positions] nodes [join $nodes " "]]
    ovenwire::files::write $path [ovenwire::deck::fill [ovenwire::deck::template thermal] $values]
    return $path
}

# Node rises from the deck's log, both ends at zero
proc ovenwire::thermaldeck::rises {log count} {
    set names [lmap k [lrange [lsearch -all [lrepeat $count x] x] 1 end-1] {string cat v(n $k )}]
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(v\(n\d+\))\s*=\s*(\S+)} $line - name value]} {
            if {[catch {ovenwire::values::finite $value $name}]} {
                error "thermal deck gives $name = '$value', not a number"
            }
            dict set found $name $value
        }
    }
    set rises [list 0.0]
    foreach name $names {
        if {![dict exists $found $name]} {
            error "thermal deck gives no value for $name"
        }
        lappend rises [dict get $found $name]
    }
    lappend rises 0.0
    return $rises
}

# Compare the deck with Eq. 10 at its nodes and with Eq. 11 for the mean
proc ovenwire::thermaldeck::compare {net positions rises} {
    variable node_limit
    variable mean_limit
    if {[llength $positions] != [llength $rises] || [llength $positions] < 3} {
        error "thermal check needs a rise at every node"
    }
    set below [dict get $net below]
    set peak [expr {[dict get $net maximum] - $below}]
    set mean_rise [expr {[dict get $net mean] - $below}]
    if {$peak <= 0} {
        error "the model gives no rise to compare (peak $peak K)"
    }
    set worst 0.0
    set worst_at 0.0
    foreach x $positions rise $rises {
        set error [expr {abs($rise - ([ovenwire::thermal::temperature $net $x] - $below))}]
        if {$error > $worst} {
            set worst $error
            set worst_at $x
        }
    }
    set area 0.0
    for {set k 1} {$k < [llength $positions]} {incr k} {
        set area [expr {$area + ([lindex $positions $k] - [lindex $positions $k-1]) * ([lindex $rises $k] + [lindex $rises $k-1]) / 2.0}]
    }
    set deck_mean [expr {$area / ([lindex $positions end] - [lindex $positions 0])}]
    set node_share [expr {$worst / $peak}]
    set mean_share [expr {$mean_rise > 0 ? abs($deck_mean - $mean_rise) / $mean_rise : Inf}]
    return [dict create node_share $node_share node_at $worst_at mean_share $mean_share \
        deck_mean $deck_mean model_mean $mean_rise peak $peak \
        pass [expr {$node_share <= $node_limit && $mean_share <= $mean_limit}]]
}
