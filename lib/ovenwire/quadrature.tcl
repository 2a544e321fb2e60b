# Integrals eta and lambda of a heated line

# Weights of Boole's rule, over 90
namespace eval ovenwire::quadrature {
    variable weights {7 32 12 32 7}
}

# Integrate a command prefix over [a, b] by Boole's rule
proc ovenwire::quadrature::boole {f a b} {
    variable weights
    set sum 0.0
    set k 0
    foreach weight $weights {
        set x [expr {$a + $k * ($b - $a) / 4.0}]
        set sum [expr {$sum + $weight * [{*}$f $x]}]
        incr k
    }
    return [expr {($b - $a) / 90.0 * $sum}]
}

# Resistance per metre at x
proc ovenwire::quadrature::resistance {profile r0 beta x} {
    return [expr {$r0 * (1.0 + $beta * [{*}$profile $x])}]
}

# Integrand of eta, r(x) c (L - x)
proc ovenwire::quadrature::eta_integrand {profile length r0 c beta x} {
    return [expr {[resistance $profile $r0 $beta $x] * $c * ($length - $x)}]
}

# Integrand of lambda, r(x) C_L
proc ovenwire::quadrature::lambda_integrand {profile r0 load beta x} {
    return [expr {[resistance $profile $r0 $beta $x] * $load}]
}

# Eta and lambda in three sections, or in two halves on a line shorter than 6 L_D
proc ovenwire::quadrature::eta_lambda {profile length diffusion r0 c load {beta {}}} {
    if {$beta eq ""} {
        set beta $::ovenwire::constants::beta
    }
    if {$length <= 0} {
        error "length must be positive, got $length"
    }
    if {$diffusion <= 0} {
        error "diffusion length must be positive, got $diffusion"
    }
    set eta_f [list ::ovenwire::quadrature::eta_integrand $profile $length $r0 $c $beta]
    set lambda_f [list ::ovenwire::quadrature::lambda_integrand $profile $r0 $load $beta]
    set tmax [{*}$profile [expr {$length / 2.0}]]

    # Split a short line at its middle
    if {$length < 6.0 * $diffusion} {
        set middle [expr {$length / 2.0}]
        set eta [expr {[boole $eta_f 0.0 $middle] + [boole $eta_f $middle $length]}]
        set lambda [expr {[boole $lambda_f 0.0 $middle] + [boole $lambda_f $middle $length]}]
        return [dict create eta $eta lambda $lambda sections halves tmax $tmax]
    }

    # Integrate the end sections
    set edge [expr {3.0 * $diffusion}]
    set far [expr {$length - $edge}]
    set eta1 [boole $eta_f 0.0 $edge]
    set eta3 [boole $eta_f $far $length]
    set lambda1 [boole $lambda_f 0.0 $edge]
    set lambda3 [boole $lambda_f $far $length]

    # Close the middle at T_max
    set hot [expr {$r0 * (1.0 + $beta * $tmax)}]
    set eta2 [expr {$hot * $c * ($far * $far - $edge * $edge) / 2.0}]
    set lambda2 [expr {($length - 6.0 * $diffusion) * $hot * $load}]

    return [dict create eta [expr {$eta1 + $eta2 + $eta3}] lambda [expr {$lambda1 + $lambda2 + $lambda3}] \
        sections three tmax $tmax]
}

# Eta and lambda by composite Simpson over the whole line
proc ovenwire::quadrature::eta_lambda_dense {profile length r0 c load {beta {}} {panels 2000}} {
    if {$beta eq ""} {
        set beta $::ovenwire::constants::beta
    }
    if {![string is integer -strict $panels] || $panels < 1} {
        error "panels must be a positive integer, got $panels"
    }
    set step [expr {double($length) / $panels}]

    # Weight ends 1, midpoints 4, inner ends 2
    set eta 0.0
    set lambda 0.0
    for {set node 0} {$node <= 2 * $panels} {incr node} {
        if {$node == 0 || $node == 2 * $panels} {
            set weight 1.0
        } elseif {$node % 2} {
            set weight 4.0
        } else {
            set weight 2.0
        }
        # End on the length itself, which node * step / 2 can round past
        set x [expr {$node == 2 * $panels ? double($length) : $node * $step / 2.0}]
        set r [resistance $profile $r0 $beta $x]
        set eta [expr {$eta + $weight * $r * $c * ($length - $x)}]
        set lambda [expr {$lambda + $weight * $r * $load}]
    }
    return [dict create eta [expr {$eta * $step / 6.0}] lambda [expr {$lambda * $step / 6.0}]]
}

# Compare the sectioned integrals with the dense ones
proc ovenwire::quadrature::check {three dense {limit 0.001}} {
    foreach name {three dense} {
        set result [set $name]
        if {[catch {dict size $result}]} {
            error "$name result is not a dict: $result"
        }
        foreach key {eta lambda} {
            if {![dict exists $result $key]} {
                error "$name result has no $key"
            }
            set value [dict get $result $key]
            if {![string is double -strict $value]} {
                error "$name $key is not a number: $value"
            }
        }
    }

    # Measure each error against the dense value
    set errors {}
    foreach key {eta lambda} {
        set value [dict get $three $key]
        set reference [dict get $dense $key]
        if {$reference != 0} {
            lappend errors [expr {abs(double($value) - $reference) / abs($reference)}]
        } elseif {$value == 0} {
            lappend errors 0.0
        } else {
            lappend errors Inf
        }
    }
    lassign $errors eta_error lambda_error
    set worst [expr {max($eta_error, $lambda_error)}]
    return [dict create eta_error $eta_error lambda_error $lambda_error worst $worst \
        pass [expr {$worst <= $limit}]]
}
