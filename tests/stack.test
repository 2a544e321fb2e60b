# Metal stack tests
source [file join [file dirname [info script]] common.tcl]
if {[info commands ovenwire::stack::load] eq ""} {
    source [file join $::root lib ovenwire stack.tcl]
    source [file join $::root tech asap7 stack.tcl]
}

set tiny_lef [slurp [file join $cases tech_tiny.lef]]
set tiny_rc [slurp [file join $cases setrc_tiny.tcl]]
set kit_lef [ovenwire::stack::read_lef [slurp [ovenwire::stack::tech_lef]]]
set kit_rc [ovenwire::stack::read_setrc [slurp [ovenwire::stack::setrc]]]
set stack [ovenwire::stack::load]

proc microns {value} {
    return [format %.6g [expr {$value * 1e6}]]
}

proc shown {values} {
    return [lmap value $values {format %.6g $value}]
}

test stack-1 {routing layers only, with their own width and the pitch across the tracks} {
    set rows {}
    dict for {name layer} [ovenwire::stack::read_lef $tiny_lef] {
        lappend rows $name [microns [dict get $layer width]] [microns [dict get $layer pitch]] [dict get $layer direction]
    }
    set rows
} {M1 0.02 0.04 vertical M2 0.03 0.06 horizontal M3 0.04 0.08 vertical}

test stack-2 {M2 of the kit takes the second of its two pitches} {
    list [microns [dict get $kit_lef M2 pitch]] [dict get $kit_lef M2 direction]
} {0.036 horizontal}

test stack-3 {M1 of the kit has a single pitch} {
    list [microns [dict get $kit_lef M1 pitch]] [dict get $kit_lef M1 direction]
} {0.036 vertical}

test stack-4 {M8 width is its own, not a spacing table row} {
    microns [dict get $kit_lef M8 width]
} 0.04

test stack-5 {a garbled WIDTH fails} -body {
    ovenwire::stack::read_lef [string map {"WIDTH 0.03 ;" "WIDTH 0.0x3 ;"} $tiny_lef]
} -returnCodes error -result {layer M2 at line 30: WIDTH is '0.0x3', not a number}

test stack-6 {a garbled PITCH fails} -body {
    ovenwire::stack::read_lef [string map {"PITCH 0.08 0.07 ;" "PITCH 0.08 seven ;"} $tiny_lef]
} -returnCodes error -result {layer M3 at line 46: PITCH is '0.08 seven', not a number}

test stack-7 {a garbled DIRECTION fails} -body {
    ovenwire::stack::read_lef [string map {"DIRECTION HORIZONTAL ;" "DIRECTION SIDEWAYS ;"} $tiny_lef]
} -returnCodes error -result {layer M2 at line 25: DIRECTION is 'SIDEWAYS', not HORIZONTAL or VERTICAL}

test stack-8 {a routing layer without a pitch fails} -body {
    ovenwire::stack::read_lef [regsub -line {^\s*PITCH 0.08 0.07 ;$} $tiny_lef {}]
} -returnCodes error -result {routing layer M3 has no PITCH}

test stack-9 {a routing layer without a width fails} -body {
    ovenwire::stack::read_lef [regsub -line {^\s*WIDTH 0.02 ; # min width$} $tiny_lef {}]
} -returnCodes error -result {routing layer M1 has no WIDTH}

test stack-10 {kit layer RC of M4 in SI units} {
    shown [list [dict get $kit_rc layers M4 r] [dict get $kit_rc layers M4 c] [dict get $kit_rc vias V4]]
} {2.03083e+07 1.89434e-10 11.8}

test stack-11 {wire RC lines are passed over} {
    set rc [ovenwire::stack::read_setrc $tiny_rc]
    list [dict keys [dict get $rc layers]] [dict keys [dict get $rc vias]]
} {{M1 M2} V1}

test stack-12 {a garbled resistance fails} -body {
    ovenwire::stack::read_setrc [string map {4.0E-02 4.0E-0x} $tiny_rc]
} -returnCodes error -result {setRC line 3 'set_layer_rc -layer M2 -resistance 4.0E-0x -capacitance 2.0E-01': -resistance is '4.0E-0x', not a number}

test stack-13 {an unknown option fails} -body {
    ovenwire::stack::read_setrc [string map {"-via V1" "-cut V1"} $tiny_rc]
} -returnCodes error -result {setRC line 6 'set_layer_rc -cut V1 -resistance 2.5E-02': unknown option -cut}

test stack-14 {an option without its value fails} -body {
    ovenwire::stack::read_setrc [string map {" -capacitance 2.0E-01" " -capacitance"} $tiny_rc]
} -returnCodes error -result {setRC line 3 'set_layer_rc -layer M2 -resistance 4.0E-02 -capacitance': an option is missing its value}

test stack-15 {nine layers in order, each with the via below it} {
    list [lmap layer $stack {dict get $layer name}] [shown [dict get [ovenwire::stack::layer $stack M4] via_resistance]]
} {{M1 M2 M3 M4 M5 M6 M7 M8 M9} 17.2}

test stack-16 {M1 geometry and RC} {
    set layer [ovenwire::stack::layer $stack M1]
    list [microns [dict get $layer thickness]] [microns [dict get $layer spacing]] [microns [dict get $layer length]] \
        [shown [dict get $layer r]] [dict get $layer c] [dict get $layer via_resistance]
} {0.036 0.018 10 7.04175e+07 {} {}}

test stack-17 {M8 and M9 have no layer RC} {
    lmap name {M8 M9} {
        set layer [ovenwire::stack::layer $stack $name]
        list [dict get $layer r] [dict get $layer c] [shown [dict get $layer via_resistance]]
    }
} {{{} {} 8.2} {{} {} 6.3}}

test stack-18 {a net cannot run on M1} -body {
    ovenwire::stack::net_layer $stack M1
} -returnCodes error -result {a net cannot run on M1: M1 has only a placeholder capacitance in setRC.tcl}

test stack-19 {a net cannot run on M8} -body {
    ovenwire::stack::net_layer $stack M8
} -returnCodes error -result {a net cannot run on M8: the platform gives M8 no layer RC}

test stack-20 {a net cannot run on M9} -body {
    ovenwire::stack::net_layer $stack M9
} -returnCodes error -result {a net cannot run on M9: the platform gives M9 no layer RC}

test stack-21 {nets run on M4 to M7} {
    lmap name {M4 M5 M6 M7} {
        dict get [ovenwire::stack::net_layer $stack $name] name
    }
} {M4 M5 M6 M7}

test stack-22 {an unknown layer fails} -body {
    ovenwire::stack::net_layer $stack M10
} -returnCodes error -result {layer M10 is not one of M1, M2, M3, M4, M5, M6, M7, M8, M9}

test stack-23 {the table is written in um, ohm/um, fF/um and ohm} -body {
    set path [ovenwire::stack::write_csv $stack [file join [temporaryDirectory] stack_test asap7.csv]]
    set lines [split [string trim [slurp $path]] \n]
    join [list [llength $lines] {*}[lmap index {0 1 2 5 9} {lindex $lines $index}]] \n
} -cleanup {
    file delete -force [file join [temporaryDirectory] stack_test]
} -result {11
# Layer stack of asap7, written by bin/ovenwire stack
layer,width_um,pitch_um,thickness_um,height_um,length_um,r_ohm_per_um,c_ff_per_um,via_ohm
M1,0.018,0.036,0.036,0.036,10,70.4175,,
M4,0.024,0.048,0.048,0.048,80,20.3083,0.189434,17.2
M8,0.04,0.08,0.08,0.08,1000,,,8.2}

cleanupTests
