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
set kit_lef_text [slurp [ovenwire::stack::tech_lef]]
set kit_rc_text [slurp [ovenwire::stack::setrc]]
set folder [makeDirectory stack_cases]

proc microns {value} {
    return [format %.6g [expr {$value * 1e6}]]
}

proc shown {values} {
    return [lmap value $values {format %.6g $value}]
}

# Apply string edits, refusing edits that change nothing
proc edited {text map} {
    set result [string map $map $text]
    if {$result eq $text} {
        error "the edits $map change nothing"
    }
    return $result
}

# Write an edited copy into the test folder
proc edited_file {text map name} {
    return [makeFile [edited $text $map] $name $::folder]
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
} -returnCodes error -result {layer M3 at line 46: PITCH is 'seven', not a number}

test stack-7 {a garbled DIRECTION fails} -body {
    ovenwire::stack::read_lef [string map {"DIRECTION HORIZONTAL ;" "DIRECTION SIDEWAYS ;"} $tiny_lef]
} -returnCodes error -result {layer M2 at line 25: DIRECTION is 'SIDEWAYS', not HORIZONTAL or VERTICAL}

test stack-8 {a routing layer without a pitch fails} -body {
    ovenwire::stack::read_lef [regsub -line {^\s*PITCH 0.08 0.07 ;$} $tiny_lef {}]
} -returnCodes error -result {routing layer M3 at line 43 has no PITCH}

test stack-9 {a routing layer without a width fails} -body {
    ovenwire::stack::read_lef [regsub -line {^\s*WIDTH 0.02 ; # min width$} $tiny_lef {}]
} -returnCodes error -result {routing layer M1 at line 15 has no WIDTH}

test stack-10 {kit layer RC of M4 in SI units} {
    shown [list [dict get $kit_rc layers M4 r] [dict get $kit_rc layers M4 c] [dict get $kit_rc vias V4]]
} {2.03083e+07 1.89434e-10 11.8}

test stack-11 {wire RC lines are passed over} {
    set rc [ovenwire::stack::read_setrc $tiny_rc]
    list [dict keys [dict get $rc layers]] [dict keys [dict get $rc vias]]
} {{M1 M2} V1}

test stack-12 {a garbled resistance fails} -body {
    ovenwire::stack::read_setrc [string map {4.0E-02 4.0E-0x} $tiny_rc]
} -returnCodes error -result {line 3 'set_layer_rc -layer M2 -resistance 4.0E-0x -capacitance 2.0E-01': -resistance is '4.0E-0x', not a number}

test stack-13 {an unknown option fails} -body {
    ovenwire::stack::read_setrc [string map {"-via V1" "-cut V1"} $tiny_rc]
} -returnCodes error -result {line 6 'set_layer_rc -cut V1 -resistance 2.5E-02': unknown option -cut}

test stack-14 {an option without its value fails} -body {
    ovenwire::stack::read_setrc [string map {" -capacitance 2.0E-01" " -capacitance"} $tiny_rc]
} -returnCodes error -result {line 3 'set_layer_rc -layer M2 -resistance 4.0E-02 -capacitance': an option is missing its value}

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

test stack-24 {a second, different WIDTH in a layer fails} -body {
    ovenwire::stack::read_lef [edited $tiny_lef {"WIDTH 0.02 ; # min width" "WIDTH 0.02 ; # min width\n  WIDTH 0.025 ;"}]
} -returnCodes error -result {layer M1 has a second WIDTH '0.025' at line 20, unlike the '0.02' at line 19}

test stack-25 {a second, different DIRECTION in a layer fails} -body {
    ovenwire::stack::read_lef [edited $tiny_lef {"WIDTH 0.04 ;\nEND M3" "WIDTH 0.04 ;\n  DIRECTION HORIZONTAL ;\nEND M3"}]
} -returnCodes error -result {layer M3 has a second DIRECTION 'HORIZONTAL' at line 48, unlike the 'VERTICAL' at line 45}

test stack-26 {a second, different TYPE in a layer fails} -body {
    ovenwire::stack::read_lef [edited $tiny_lef {"  WIDTH 0.03 ;\n" "  WIDTH 0.03 ;\n  TYPE CUT ;\n"}]
} -returnCodes error -result {layer M2 has a second TYPE 'CUT' at line 31, unlike the 'ROUTING' at line 24}

test stack-27 {a second, different PITCH in a layer fails} -body {
    ovenwire::stack::read_lef [edited $tiny_lef {"WIDTH 0.04 ;\nEND M3" "WIDTH 0.04 ;\n  PITCH 0.09 0.07 ;\nEND M3"}]
} -returnCodes error -result {layer M3 has a second PITCH '0.09 0.07' at line 48, unlike the '0.08 0.07' at line 46}

test stack-28 {a word-for-word repeat of TYPE and DIRECTION is read} {
    set layers [ovenwire::stack::read_lef [edited $tiny_lef {"  SPACING 0.02 ;" "  TYPE ROUTING ;\n  DIRECTION VERTICAL ;"}]]
    list [microns [dict get $layers M1 width]] [microns [dict get $layers M1 pitch]] [dict get $layers M1 direction]
} {0.02 0.04 vertical}

test stack-29 {kit M7, which repeats TYPE and DIRECTION, reads through load} {
    set layer [ovenwire::stack::layer $stack M7]
    list [microns [dict get $layer width]] [microns [dict get $layer pitch]] [dict get $layer direction]
} {0.032 0.064 vertical}

test stack-30 {a pitch equal to the width fails} -body {
    ovenwire::stack::read_lef [edited $tiny_lef {"PITCH 0.04 ;" "PITCH 0.02 ;"}]
} -returnCodes error -result {layer M1 at line 18: PITCH 0.02 is no wider across the tracks than the WIDTH 0.02 at line 19}

test stack-31 {a pitch a little wider than the width is read} {
    set layers [ovenwire::stack::read_lef [edited $tiny_lef {"PITCH 0.04 ;" "PITCH 0.0201 ;"}]]
    list [microns [dict get $layers M1 width]] [microns [dict get $layers M1 pitch]]
} {0.02 0.0201}

test stack-32 {an across-track pitch equal to the width fails} -body {
    ovenwire::stack::read_lef [edited $tiny_lef {"PITCH 0.05 0.06 ;" "PITCH 0.05 0.03 ;"}]
} -returnCodes error -result {layer M2 at line 31: PITCH 0.05 0.03 is no wider across the tracks than the WIDTH 0.03 at line 30}

test stack-33 {a nan WIDTH fails} -body {
    ovenwire::stack::read_lef [edited $tiny_lef {"WIDTH 0.03 ;" "WIDTH nan ;"}]
} -returnCodes error -result {layer M2 at line 30: WIDTH is 'nan', not a finite number}

test stack-34 {an infinite PITCH fails} -body {
    ovenwire::stack::read_lef [edited $tiny_lef {"PITCH 0.08 0.07 ;" "PITCH inf 0.07 ;"}]
} -returnCodes error -result {layer M3 at line 46: PITCH is 'inf', not a finite number}

test stack-35 {a zero WIDTH fails} -body {
    ovenwire::stack::read_lef [edited $tiny_lef {"WIDTH 0.04 ;" "WIDTH 0 ;"}]
} -returnCodes error -result {layer M3 at line 47: WIDTH is '0', not positive}

test stack-36 {a garbled TYPE fails} -body {
    ovenwire::stack::read_lef [regsub {TYPE ROUTING ;} $tiny_lef {TYPE ROUTNG ;}]
} -returnCodes error -result {layer M1 at line 16: TYPE is 'ROUTNG', not one of ROUTING, CUT, MASTERSLICE, OVERLAP, IMPLANT}

test stack-37 {a layer defined twice fails} -body {
    ovenwire::stack::read_lef [edited $tiny_lef {"VIA VIA23 DEFAULT" "LAYER M1\n  TYPE CUT ;\nEND M1\nVIA VIA23 DEFAULT"}]
} -returnCodes error -result {layer M1 at line 50 is already defined at line 15}

test stack-38 {a layer without its END fails} -body {
    ovenwire::stack::read_lef [edited $tiny_lef {"END M3\n" ""}]
} -returnCodes error -result {layer M3 at line 43 has no END M3}

test stack-39 {an unclosed string fails} -body {
    ovenwire::stack::read_lef [edited $tiny_lef {"  \" ;\n" ""}]
} -returnCodes error -result {the quoted string at line 26 is not closed by the end of the LEF}

test stack-40 {a zero layer resistance fails} -body {
    ovenwire::stack::read_setrc [edited $tiny_rc {4.0E-02 0}]
} -returnCodes error -result {line 3 'set_layer_rc -layer M2 -resistance 0 -capacitance 2.0E-01': -resistance is '0', not positive}

test stack-41 {a negative layer resistance fails} -body {
    ovenwire::stack::read_setrc [edited $tiny_rc {4.0E-02 -4.0E-02}]
} -returnCodes error -result {line 3 'set_layer_rc -layer M2 -resistance -4.0E-02 -capacitance 2.0E-01': -resistance is '-4.0E-02', not positive}

test stack-42 {a nan layer resistance fails} -body {
    ovenwire::stack::read_setrc [edited $tiny_rc {4.0E-02 nan}]
} -returnCodes error -result {line 3 'set_layer_rc -layer M2 -resistance nan -capacitance 2.0E-01': -resistance is 'nan', not a finite number}

test stack-43 {a resistance too large for SI units fails} -body {
    ovenwire::stack::read_setrc [edited $tiny_rc {4.0E-02 1e300}]
} -returnCodes error -result {line 3 'set_layer_rc -layer M2 -resistance 1e300 -capacitance 2.0E-01': -resistance is '1e300', too large}

test stack-44 {an infinite capacitance fails} -body {
    ovenwire::stack::read_setrc [edited $tiny_rc {2.0E-01 Inf}]
} -returnCodes error -result {line 3 'set_layer_rc -layer M2 -resistance 4.0E-02 -capacitance Inf': -capacitance is 'Inf', not a finite number}

test stack-45 {a negative capacitance fails} -body {
    ovenwire::stack::read_setrc [edited $tiny_rc {2.0E-01 -2.0E-01}]
} -returnCodes error -result {line 3 'set_layer_rc -layer M2 -resistance 4.0E-02 -capacitance -2.0E-01': -capacitance is '-2.0E-01', negative}

test stack-46 {a zero via resistance fails} -body {
    ovenwire::stack::read_setrc [edited $tiny_rc {2.5E-02 0.0}]
} -returnCodes error -result {line 6 'set_layer_rc -via V1 -resistance 0.0': -resistance is '0.0', not positive}

test stack-47 {a negative via resistance fails} -body {
    ovenwire::stack::read_setrc [edited $tiny_rc {2.5E-02 -1e-9}]
} -returnCodes error -result {line 6 'set_layer_rc -via V1 -resistance -1e-9': -resistance is '-1e-9', not positive}

test stack-48 {a nan via resistance fails} -body {
    ovenwire::stack::read_setrc [edited $tiny_rc {2.5E-02 NaN}]
} -returnCodes error -result {line 6 'set_layer_rc -via V1 -resistance NaN': -resistance is 'NaN', not a finite number}

test stack-49 {a via resistance a little above zero is read} {
    shown [dict get [ovenwire::stack::read_setrc [edited $tiny_rc {2.5E-02 1e-9}]] vias V1]
} 1e-06

test stack-50 {a second line for a layer fails, naming both lines} -body {
    ovenwire::stack::read_setrc "${tiny_rc}set_layer_rc -layer M2 -resistance 3.0E-02 -capacitance 2.0E-01\n"
} -returnCodes error -result {line 7 'set_layer_rc -layer M2 -resistance 3.0E-02 -capacitance 2.0E-01': layer M2 is given again, first at line 3}

test stack-51 {a via given twice fails, naming both lines} -body {
    ovenwire::stack::read_setrc "${tiny_rc}set_layer_rc -via V1 -resistance 2.5E-02\n"
} -returnCodes error -result {line 7 'set_layer_rc -via V1 -resistance 2.5E-02': via V1 is given again, first at line 6}

test stack-52 {an empty setRC.tcl fails} -body {
    ovenwire::stack::read_setrc ""
} -returnCodes error -result {no set_layer_rc -layer line}

test stack-53 {a setRC.tcl with only wire and via RC fails} -body {
    ovenwire::stack::read_setrc [regsub -all -line {^set_layer_rc -layer .*$} $tiny_rc {}]
} -returnCodes error -result {no set_layer_rc -layer line}

set via_zero [edited_file $kit_rc_text {"-via V4 -resistance 1.18E-02" "-via V4 -resistance 0"} setrc_via_zero.tcl]
test stack-54 {load names the setRC file and line of a via at zero} -body {
    ovenwire::stack::load {} $via_zero
} -returnCodes error -result "$via_zero: line 16 'set_layer_rc -via V4 -resistance 0': -resistance is '0', not positive"

set second_m4 [makeFile "${kit_rc_text}set_layer_rc -layer M4 -resistance 2.0E-02 -capacitance 1.9E-01" setrc_second_m4.tcl $folder]
test stack-55 {load names the setRC file and both lines of a second M4} -body {
    ovenwire::stack::load {} $second_m4
} -returnCodes error -result "$second_m4: line 21 'set_layer_rc -layer M4 -resistance 2.0E-02 -capacitance 1.9E-01': layer M4 is given again, first at line 6"

set empty_rc [makeFile "" setrc_empty.tcl $folder]
test stack-56 {load refuses an empty setRC.tcl, naming the file} -body {
    ovenwire::stack::load {} $empty_rc
} -returnCodes error -result "$empty_rc: no set_layer_rc -layer line"

set second_width [edited_file $kit_lef_text {"LAYER M4\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;\n PITCH 0.048 ;\n WIDTH 0.024 ;\n"
    "LAYER M4\n  TYPE ROUTING ;\n  DIRECTION HORIZONTAL ;\n PITCH 0.048 ;\n WIDTH 0.024 ;\n WIDTH 0.03 ;\n"} tech_second_width.lef]
test stack-57 {load names the LEF file and both lines of a second WIDTH in M4} -body {
    ovenwire::stack::load $second_width
} -returnCodes error -result "$second_width: layer M4 has a second WIDTH '0.03' at line 285, unlike the '0.024' at line 284"

set garbled_width [edited_file $tiny_lef {"WIDTH 0.03 ;" "WIDTH 0.0x3 ;"} tech_garbled_width.lef]
test stack-58 {load names the LEF file and line of a garbled WIDTH} -body {
    ovenwire::stack::load $garbled_width
} -returnCodes error -result "$garbled_width: layer M2 at line 30: WIDTH is '0.0x3', not a number"

set tiny_lef_path [file join $cases tech_tiny.lef]
test stack-59 {load refuses a LEF without a declared layer, naming the file} -body {
    ovenwire::stack::load $tiny_lef_path
} -returnCodes error -result "$tiny_lef_path: the declared layer M4 is not a routing layer here"

test stack-60 {load refuses a missing file} -body {
    ovenwire::stack::load {} [file join $folder setrc_missing.tcl]
} -returnCodes error -result "[file join $folder setrc_missing.tcl] is not a readable file"

test stack-61 {load names a relative path in full} -setup {
    set directory [pwd]
    cd $folder
} -body {
    ovenwire::stack::load {} setrc_empty.tcl
} -cleanup {
    cd $directory
} -returnCodes error -result "[file normalize $empty_rc]: no set_layer_rc -layer line"

set floor_above [edited_file $kit_rc_text {"-layer M4 -resistance 2.03083E-02 -capacitance 1.89434E-01" "-layer M4 -resistance 2.03083E-02 -capacitance 1.001E-03"} setrc_floor_above.tcl]
test stack-62 {a capacitance just above 1e-3 fF/um is kept} {
    set layer [ovenwire::stack::net_layer [ovenwire::stack::load {} $floor_above] M4]
    shown [dict get $layer c]
} 1.001e-12

set floor_below [edited_file $kit_rc_text {"-layer M4 -resistance 2.03083E-02 -capacitance 1.89434E-01" "-layer M4 -resistance 2.03083E-02 -capacitance 0.999E-03"} setrc_floor_below.tcl]
test stack-63 {a capacitance just below 1e-3 fF/um is a placeholder} -body {
    set below [ovenwire::stack::load {} $floor_below]
    list [dict get [ovenwire::stack::layer $below M4] c] [catch {ovenwire::stack::net_layer $below M4} message] $message
} -result {{} 1 {a net cannot run on M4: M4 has only a placeholder capacitance in setRC.tcl}}

test stack-64 {a nan declared thickness fails} -setup {
    set declared $ovenwire::stack::layers
    dict set ovenwire::stack::layers M3 thickness nan
} -body {
    ovenwire::stack::load
} -cleanup {
    set ovenwire::stack::layers $declared
} -returnCodes error -result {declared layer M3 thickness is 'nan', not a finite number}

cleanupTests
