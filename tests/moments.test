# Moment tests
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

# Table 2 line at h = 0.2 um and the first row of Table 3, at the 105 C substrate
set r0 [expr {2.2e-8 / (0.45e-6 * 1.2e-6)}]
set r [expr {$r0 * (1 + $ovenwire::constants::beta * 105)}]
set c 2.0594e-10
set l 1.52e-6
set length 1e-3
set rs 10.0
set cp 0.5e-12
set load 0.176e-12

test uniform-1 {Eqs. 14 and 15 on integers, where each term shows} {
    # b1 = 60 + 1210 + 132, b2 = 75423.33 + 2117.5 + 244016.67 + 6050 + 231 + 264
    set result [ovenwire::moments::uniform 1 2 3 4 5 7 11]
    list [dict get $result b1] [format %.10g [dict get $result b2]]
} {1402.0 328102.5}

test aware-1 {Eqs. 18 and 19 on integers, where each term shows} {
    # b1* = 60 + 13 + 17, b2* = 312 + 2117.5 + 28.17 + 65 + 231 + 34
    set result [ovenwire::moments::aware 1 2 3 5 7 11 13 17]
    list [dict get $result b1] [format %.10g [dict get $result b2]]
} {90.0 2787.666667}

test uniform-2 {the paper's unaware delay of 108.1 ps for Rs 10, Cp 0.5 pF, CL 0.176 pF} {
    set result [ovenwire::moments::uniform $rs $cp $load $r $c $l $length]
    set b1prime [ovenwire::moments::one_pole [dict get $result b1] [dict get $result b2]]
    format %.4g [expr {[ovenwire::moments::t90 $b1prime] * 1e12}]
} 108.1

test aware-2 {a uniform profile gives eta = r c L^2/2 and lambda = r L CL} {
    set result [ovenwire::quadrature::eta_lambda {apply {{x} {return 105.0}}} $length 50e-6 $r0 $c $load]
    list [within [dict get $result eta] [expr {$r * $c * $length**2 / 2}] 1e-12] \
        [within [dict get $result lambda] [expr {$r * $length * $load}] 1e-12]
} {ok ok}

test aware-3 {with that eta and lambda the aware moments equal the uniform ones} {
    set integrals [ovenwire::quadrature::eta_lambda {apply {{x} {return 105.0}}} $length 50e-6 $r0 $c $load]
    set hot [ovenwire::moments::aware $rs $cp $load $c $l $length [dict get $integrals eta] [dict get $integrals lambda]]
    set cold [ovenwire::moments::uniform $rs $cp $load $r $c $l $length]
    list [within [dict get $hot b1] [dict get $cold b1] 1e-12] [within [dict get $hot b2] [dict get $cold b2] 1e-12]
} {ok ok}

test one_pole-1 {b1' = b1 + b2/b1 and the 90 % delay 2.30 b1'} {
    set b1prime [ovenwire::moments::one_pole 2 3]
    list $b1prime [format %.10g [ovenwire::moments::t90 $b1prime]]
} {3.5 8.05}

test one_pole-2 {a zero b1 is refused} -body {
    ovenwire::moments::one_pole 0 3
} -returnCodes error -result {b1 must be positive, got 0}

test one_pole-3 {a negative b1 is refused} -body {
    ovenwire::moments::one_pole -1e-12 3e-24
} -returnCodes error -result {b1 must be positive, got -1e-12}

cleanupTests
