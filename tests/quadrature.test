# Quadrature tests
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

test boole-1 {a quintic is integrated exactly} {
    # x^6/6 - 3 x^5/5 + x^2 + x from 0.3 to 2.1 is -3.7002525 - 0.3886635
    set f {apply {{x} {expr {$x**5 - 3 * $x**4 + 2 * $x + 1}}}}
    within [ovenwire::quadrature::boole $f 0.3 2.1] -4.088916 1e-12
} ok

test boole-2 {a constant is integrated exactly, so the weights sum to 90} {
    ovenwire::quadrature::boole {apply {{x} {return 2.5}}} -1.0 3.0
} 10.0

test boole-3 {x^6 is off by the rule's error term 8 h^7 f''''''/945} {
    set value [ovenwire::quadrature::boole {apply {{x} {expr {$x**6}}}} 0.0 1.0]
    within [expr {$value - 1 / 7.0}] [expr {8 * 0.25**7 * 720 / 945.0}] 1e-9
} ok

# M8 line of the paper with L_D = 50 um
set r0 [expr {2.2e-8 / (0.45e-6 * 1.2e-6)}]
set c 2.0594e-10
set load 0.176e-12
set diffusion 50e-6
set beta $ovenwire::constants::beta

# Plateau of 100 C with a quadratic foot down to 40 C at x = 0 and a quartic foot down to 80 C at x = L
proc plateau {length diffusion x} {
    set a [expr {3.0 * $diffusion}]
    set t 100.0
    if {$x < $a} {
        set t [expr {$t - 60.0 * (1 - $x / $a)**2}]
    }
    if {$x > $length - $a} {
        set t [expr {$t - 20.0 * (1 - ($length - $x) / $a)**4}]
    }
    return $t
}
proc mirrored {length diffusion x} {
    plateau $length $diffusion [expr {$length - $x}]
}

# Closed forms of the plateau integrals, feet of A = 60 and B = 20 over a = 3 L_D
proc plateau_eta {length diffusion} {
    set a [expr {3.0 * $diffusion}]
    expr {$::c * $::r0 * ((1 + $::beta * 100) * $length**2 / 2
        - $::beta * 60 * $a * ($length / 3 - $a / 12) - $::beta * 20 * $a**2 / 30)}
}
proc mirrored_eta {length diffusion} {
    set a [expr {3.0 * $diffusion}]
    expr {$::c * $::r0 * ((1 + $::beta * 100) * $length**2 / 2
        - $::beta * 20 * $a * ($length / 5 - $a / 30) - $::beta * 60 * $a**2 / 12)}
}
proc plateau_lambda {length diffusion} {
    set a [expr {3.0 * $diffusion}]
    expr {$::load * $::r0 * ($length * (1 + $::beta * 100) - $::beta * 60 * $a / 3 - $::beta * 20 * $a / 5)}
}

# Quartic over the whole line, 40 + 90 u + 50 u^3 - 60 u^4 with u = x / L
proc quartic {length x} {
    set u [expr {$x / $length}]
    expr {40 + 90 * $u + 50 * $u**3 - 60 * $u**4}
}
proc quartic_mirrored {length x} {
    quartic $length [expr {$length - $x}]
}

test eta-1 {three sections on 20 L_D are exact on the plateau} {
    set length [expr {20 * $diffusion}]
    set result [ovenwire::quadrature::eta_lambda [list plateau $length $diffusion] $length $diffusion $r0 $c $load]
    list [dict get $result sections] [dict get $result tmax] \
        [within [dict get $result eta] [plateau_eta $length $diffusion] 1e-12] \
        [within [dict get $result lambda] [plateau_lambda $length $diffusion] 1e-12]
} {three 100.0 ok ok}

test eta-2 {the mirrored plateau changes eta and keeps lambda} {
    set length [expr {20 * $diffusion}]
    set result [ovenwire::quadrature::eta_lambda [list mirrored $length $diffusion] $length $diffusion $r0 $c $load]
    list [within [dict get $result eta] [mirrored_eta $length $diffusion] 1e-12] \
        [within [dict get $result lambda] [plateau_lambda $length $diffusion] 1e-12] \
        [expr {abs([mirrored_eta $length $diffusion] / [plateau_eta $length $diffusion] - 1) > 1e-4}]
} {ok ok 1}

test eta-3 {three sections agree with the dense rule within 1e-4} {
    set length [expr {20 * $diffusion}]
    set profile [list plateau $length $diffusion]
    set three [ovenwire::quadrature::eta_lambda $profile $length $diffusion $r0 $c $load $beta]
    set dense [ovenwire::quadrature::eta_lambda_dense $profile $length $r0 $c $load $beta 2000]
    dict get [ovenwire::quadrature::check $three $dense 1e-4] pass
} 1

test eta-4 {the dense rule on its own meets the closed forms} {
    set length [expr {20 * $diffusion}]
    set dense [ovenwire::quadrature::eta_lambda_dense [list plateau $length $diffusion] $length $r0 $c $load]
    list [within [dict get $dense eta] [plateau_eta $length $diffusion] 1e-8] \
        [within [dict get $dense lambda] [plateau_lambda $length $diffusion] 1e-8]
} {ok ok}

test eta-5 {at 6.1 L_D the line still has three sections} {
    set length [expr {6.1 * $diffusion}]
    set result [ovenwire::quadrature::eta_lambda [list plateau $length $diffusion] $length $diffusion $r0 $c $load]
    list [dict get $result sections] \
        [within [dict get $result eta] [plateau_eta $length $diffusion] 1e-12] \
        [within [dict get $result lambda] [plateau_lambda $length $diffusion] 1e-12]
} {three ok ok}

test eta-6 {at 5.9 L_D the line is taken in halves, exact on a quartic} {
    set length [expr {5.9 * $diffusion}]
    set result [ovenwire::quadrature::eta_lambda [list quartic $length] $length $diffusion $r0 $c $load]
    # Integrals of T and of T (1 - u) over u from 0 to 1 are 85.5 and 35.5
    list [dict get $result sections] [dict get $result tmax] \
        [within [dict get $result eta] [expr {$c * $r0 * $length**2 * (0.5 + $beta * 35.5)}] 1e-12] \
        [within [dict get $result lambda] [expr {$load * $r0 * $length * (1 + $beta * 85.5)}] 1e-12]
} {halves 87.5 ok ok}

test eta-7 {the mirrored quartic in halves changes eta and keeps lambda} {
    set length [expr {5.9 * $diffusion}]
    set result [ovenwire::quadrature::eta_lambda [list quartic_mirrored $length] $length $diffusion $r0 $c $load]
    # Integral of T u over u from 0 to 1 is 50
    list [within [dict get $result eta] [expr {$c * $r0 * $length**2 * (0.5 + $beta * 50)}] 1e-12] \
        [within [dict get $result lambda] [expr {$load * $r0 * $length * (1 + $beta * 85.5)}] 1e-12]
} {ok ok}

test eta-8 {a second beta is used when passed} {
    set length [expr {20 * $diffusion}]
    set result [ovenwire::quadrature::eta_lambda {apply {{x} {return 50.0}}} $length $diffusion $r0 $c $load 0.01]
    within [dict get $result lambda] [expr {$r0 * 1.5 * $length * $load}] 1e-12
} ok

test eta-9 {a line of no length is refused} -body {
    ovenwire::quadrature::eta_lambda {apply {{x} {return 50.0}}} 0 $diffusion $r0 $c $load
} -returnCodes error -result {length must be positive, got 0}

test eta-10 {a diffusion length of 0 is refused, and the least positive one is taken} -body {
    set tiny [ovenwire::quadrature::eta_lambda {apply {{x} {return 50.0}}} 1e-4 1e-300 $r0 $c $load]
    list [dict get $tiny sections] [catch {ovenwire::quadrature::eta_lambda {apply {{x} {return 50.0}}} 1e-4 0 $r0 $c $load} message] $message
} -result {three 1 {diffusion length must be positive, got 0}}

test dense-1 {one panel is enough for a straight integrand, and no panel is refused} -body {
    # At a uniform 50 C, eta = r0 (1 + 50 beta) c L^2 / 2 and lambda = r0 (1 + 50 beta) L CL
    set one [ovenwire::quadrature::eta_lambda_dense {apply {{x} {return 50.0}}} 1e-4 $r0 $c $load 0.01 1]
    set hot [expr {$r0 * 1.5}]
    list [within [dict get $one eta] [expr {$hot * $c * 1e-8 / 2.0}] 1e-12] [within [dict get $one lambda] [expr {$hot * 1e-4 * $load}] 1e-12] \
        [catch {ovenwire::quadrature::eta_lambda_dense {apply {{x} {return 50.0}}} 1e-4 $r0 $c $load 0.01 0} message] $message
} -result {ok ok 1 {panels must be a positive integer, got 0}}

test dense-2 {the dense rule's last node is the length itself for every whole length from 1 to 600 um} {
    # The profile refuses a point past the line, as the thermal profile does
    set past {}
    for {set um 1} {$um <= 600} {incr um} {
        set length [expr {$um * 1e-6}]
        set profile [list apply {{length x} {
            if {$x > $length} {error "position $x m is off the line"}
            return 50.0
        }} $length]
        if {[catch {ovenwire::quadrature::eta_lambda_dense $profile $length $r0 $c $load 0.01}]} {
            lappend past $um
        }
    }
    set past
} {}

test check-1 {an error just past the limit fails} {
    dict get [ovenwire::quadrature::check {eta 1.00101 lambda 2.0} {eta 1.0 lambda 2.0}] pass
} 0

test check-2 {an error just inside the limit passes} {
    dict get [ovenwire::quadrature::check {eta 1.00099 lambda 2.0} {eta 1.0 lambda 2.0}] pass
} 1

test check-3 {eta worse than lambda is the worst} {
    set result [ovenwire::quadrature::check {eta 1.0005 lambda 2.0002} {eta 1.0 lambda 2.0}]
    lmap key {eta_error lambda_error worst pass} {format %.6g [dict get $result $key]}
} {0.0005 0.0001 0.0005 1}

test check-4 {lambda worse than eta is the worst} {
    set result [ovenwire::quadrature::check {eta 1.0001 lambda 2.004} {eta 1.0 lambda 2.0}]
    lmap key {eta_error lambda_error worst pass} {format %.6g [dict get $result $key]}
} {0.0001 0.002 0.002 0}

test check-5 {a result without lambda is refused} -body {
    ovenwire::quadrature::check {eta 1.0} {eta 1.0 lambda 2.0}
} -returnCodes error -result {three result has no lambda}

test check-6 {a garbled number is refused} -body {
    ovenwire::quadrature::check {eta 1.0 lambda 2.0} {eta 1.0 lambda 2.0e}
} -returnCodes error -result {dense lambda is not a number: 2.0e}

cleanupTests
