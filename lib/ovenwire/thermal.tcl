# Wire temperature profile

namespace eval ovenwire::thermal {
    variable extrapolation_limit 125.0
}

# Andrews effective insulator conductivity, with the base-10 logarithm
proc ovenwire::thermal::andrews {height width thickness} {
    set k $ovenwire::constants::k_insulator
    return [expr {$k * ($height / $width) * 1.685 * pow(log10(1.0 + $height / $width), -0.59) * pow($height / $thickness, -0.078)}]
}

proc ovenwire::thermal::inverse_square_length {layer density} {
    set k_eff [andrews [dict get $layer height] [dict get $layer width] [dict get $layer thickness]]
    set joule [expr {$density ** 2 * $ovenwire::constants::rho_metal * $ovenwire::constants::beta}]
    return [expr {($k_eff / ([dict get $layer thickness] * [dict get $layer height]) - $joule) / $ovenwire::constants::k_metal}]
}

# Diffusion length, refusing a layer with no bounded solution
proc ovenwire::thermal::diffusion {layer density} {
    set inverse [inverse_square_length $layer $density]
    if {$inverse <= 0} {
        error [format "thermal runaway on %s at %.4g A/m2: 1/L_D^2 is %.4g, not positive" [dict get $layer name] $density $inverse]
    }
    return [expr {1.0 / sqrt($inverse)}]
}

# Heat into layer index from the layers above (Eqs. 1 to 5), in W
proc ovenwire::thermal::inflow {layers densities index} {
    set count [llength $layers]
    if {$index == $count - 1} {
        return 0.0
    }
    set rho $ovenwire::constants::rho_metal
    set layer [lindex $layers $index]
    set upper [lindex $layers $index+1]
    set upper_density [lindex $densities $index+1]
    set upper_diffusion [diffusion $upper $upper_density]
    set width [dict get $upper width]
    set thickness [dict get $upper thickness]

    # heat through the via, with the via current equal to the line current
    set current [expr {$upper_density * $width * $thickness}]
    set self_heat [expr {$current ** 2 * [dict get $upper via_resistance]}]
    set over_via [expr {$upper_density ** 2 * $rho * $upper_diffusion * $width * $thickness}]
    set via_total [expr {$self_heat + $over_via}]

    # heat through the insulator
    set share [expr {$width / ($width + [dict get $upper spacing])}]
    set upper_length [dict get $upper length]
    set sum [expr {$upper_density ** 2 * $rho * $thickness * $share * ($upper_length - 2.0 * $upper_diffusion) / $upper_length}]
    for {set above [expr {$index + 2}]} {$above < $count} {incr above} {
        set layer_above [lindex $layers $above]
        set density [lindex $densities $above]
        set sum [expr {$sum + $density ** 2 * $rho * [dict get $layer_above thickness]
            * [dict get $layer_above width] / ([dict get $layer_above width] + [dict get $layer_above spacing])}]
    }
    set insulator [expr {[dict get $layer length] * [dict get $layer width] * $sum}]
    return [expr {2.0 * $via_total + $insulator}]
}

# Solve the stack bottom-up from the corner temperature
proc ovenwire::thermal::solve {stack corner_temperature net_layer net_length net_density} {
    set layers {}
    set densities {}
    set found 0
    foreach layer $stack {
        if {[dict get $layer name] eq $net_layer} {
            dict set layer length $net_length
            lappend densities $net_density
            set found 1
        } else {
            lappend densities $ovenwire::constants::j_limit
        }
        lappend layers $layer
    }
    if {!$found} {
        error "layer $net_layer is not in the stack"
    }

    # check every layer before any heat term reads it
    foreach layer $layers index [lsearch -all $layers *] {
        foreach key {width thickness height length via_resistance spacing} {
            if {![dict exists $layer $key] || ([dict get $layer $key] eq "" && !($key eq "via_resistance" && $index == 0))} {
                error "layer [dict get $layer name] has no $key"
            }
        }
    }

    set below $corner_temperature
    set results {}
    foreach layer $layers density $densities index [lsearch -all $layers *] {
        set diffusion [diffusion $layer $density]
        set inflow [inflow $layers $densities $index]
        set theta [expr {$density ** 2 * $ovenwire::constants::rho_metal / $ovenwire::constants::k_metal}]
        set length [dict get $layer length]
        set source [expr {$theta + $inflow / ($ovenwire::constants::k_metal * [dict get $layer width] * [dict get $layer thickness] * $length)}]
        set amplitude [expr {$diffusion ** 2 * $source}]
        set half [expr {$length / (2.0 * $diffusion)}]
        set mean [expr {$below + $amplitude * (1.0 - tanh($half) / $half)}]
        set entry [dict create name [dict get $layer name] density $density length $length \
            k_eff [andrews [dict get $layer height] [dict get $layer width] [dict get $layer thickness]] \
            diffusion $diffusion theta $theta inflow $inflow source $source amplitude $amplitude \
            below $below mean $mean self_share [expr {$theta / $source}] \
            joule_factor [expr {1.0 + $ovenwire::constants::beta * $below}]]
        lappend results $entry
        if {[dict get $layer name] eq $net_layer} {
            set net $entry
        }
        set below $mean
    }
    dict set net maximum [temperature $net [expr {[dict get $net length] / 2.0}]]
    dict set net extrapolated [expr {[dict get $net mean] > $ovenwire::thermal::extrapolation_limit}]
    return [dict create layers $results net $net corner $corner_temperature]
}

# The same solution with the net at one temperature along its length, as the T_ref SPEF holds it
proc ovenwire::thermal::uniform {solution temperature} {
    set temperature [ovenwire::values::finite $temperature "uniform wire temperature"]
    set net [dict replace [dict get $solution net] below $temperature amplitude 0.0 mean $temperature maximum $temperature \
        theta 0.0 inflow 0.0 source 0.0 self_share 0.0]
    dict set net extrapolated [expr {$temperature > $ovenwire::thermal::extrapolation_limit}]
    return [dict replace $solution net $net]
}

# Eq. 10 in exponential form, so that long lines do not overflow sinh
proc ovenwire::thermal::shape {x length diffusion} {
    set a [expr {$x / $diffusion}]
    set b [expr {($length - $x) / $diffusion}]
    set ratio [expr {(exp(-$b) - exp(-2.0 * $a - $b) + exp(-$a) - exp(-$a - 2.0 * $b)) / (1.0 - exp(-2.0 * ($a + $b)))}]
    return [expr {1.0 - $ratio}]
}

proc ovenwire::thermal::temperature {net x} {
    set length [dict get $net length]
    if {$x < 0 || $x > $length} {
        error "position $x m is off the line (0 to $length m)"
    }
    return [expr {[dict get $net below] + [dict get $net amplitude] * [shape $x $length [dict get $net diffusion]]}]
}

# Profile command for the quadrature
proc ovenwire::thermal::profile {net} {
    return [list ovenwire::thermal::temperature $net]
}
