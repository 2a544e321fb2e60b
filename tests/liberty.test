# Liberty writer tests
source [file join [file dirname [info script]] common.tcl]

proc write_csv {path rows} {
    set channel [open $path w]
    puts $channel "# test characterisation"
    puts $channel "record,pin,related,edge,slew_ps,load_ff,value,state"
    puts $channel [join $rows \n]
    close $channel
    return $path
}

# a 2 x 2 characterisation whose four corners all differ, rise and fall apart
set rows {}
foreach {record edge base} {delay rise 10 transition rise 20 delay fall 30 transition fall 40} {
    foreach {slew load offset} {5 1 0 5 2 1 10 1 2 10 2 3} {
        lappend rows "$record,GCLK,CLK,$edge,$slew,$load,[expr {$base + $offset}],ENA=1 SE=0"
    }
}
foreach pin {CLK ENA SE} value {2.1 0.4 0.5} {
    lappend rows "capacitance,$pin,,rise,,,$value," "capacitance,$pin,,fall,,,[format %g [expr {$value + 0.01}]],"
}
set folder [makeDirectory liberty_out]
set csv [write_csv [file join $folder good.csv] $rows]

test read-1 {a characterisation reads back by record, pin and edge} {
    set data [ovenwire::liberty::read_characterisation $csv]
    list [dict get $data delay GCLK CLK fall {10 1}] [dict get $data capacitance ENA fall]
} {32.0 0.41}

test read-2 {a missing characterisation fails} -body {
    ovenwire::liberty::read_characterisation [file join $folder none.csv]
} -returnCodes error -match glob -result {characterisation * is missing}

test read-3 {a garbled value fails} -body {
    ovenwire::liberty::read_characterisation [write_csv [file join $folder bad.csv] [lreplace $rows 0 0 "delay,GCLK,CLK,rise,5,1,12.x,"]]
} -returnCodes error -match glob -result {*bad.csv line 3: delay is '12.x', not a number}

test read-4 {a row with a field missing fails} -body {
    ovenwire::liberty::read_characterisation [write_csv [file join $folder short.csv] [lreplace $rows 0 0 "delay,GCLK,CLK,rise,5,1,12"]]
} -returnCodes error -match glob -result {*expected 8 fields, found 7}

test read-5 {an edge that is neither rise nor fall fails} -body {
    ovenwire::liberty::read_characterisation [write_csv [file join $folder edge.csv] [lreplace $rows 0 0 "delay,GCLK,CLK,up,5,1,12,"]]
} -returnCodes error -match glob -result {*edge 'up'*}

test table-1 {rows follow slew and columns follow load} {
    set data [ovenwire::liberty::read_characterisation $csv]
    set text [ovenwire::liberty::table cell_rise t [dict get $data delay GCLK CLK rise] {5 10} {1 2} ""]
    regsub -all {\s+} [string map [list "\\\n" " "] $text] " "
} {cell_rise (t) { index_1 ("5, 10"); index_2 ("1, 2"); values ( "10, 11", "12, 13" ); }}

test table-2 {a table with an entry missing fails} -body {
    set data [ovenwire::liberty::read_characterisation [write_csv [file join $folder hole.csv] [lrange $rows 1 end]]]
    ovenwire::liberty::table cell_rise t [dict get $data delay GCLK CLK rise] {5 10} {1 2} ""
} -returnCodes error -result {cell_rise has no entry at slew 5 ps, load 1 fF}

test cell-1 {the ICG is a clock-gating cell with rise and fall tables in their own groups} {
    set saved [dict get $ovenwire::cells::table ICGx1_ASAP7_75t_R]
    dict set ovenwire::cells::table ICGx1_ASAP7_75t_R slew {5 10}
    dict set ovenwire::cells::table ICGx1_ASAP7_75t_R load {1 2}
    set text [ovenwire::liberty::icg_cell ICGx1_ASAP7_75t_R [ovenwire::liberty::read_characterisation $csv]]
    dict set ovenwire::cells::table ICGx1_ASAP7_75t_R $saved
    list [regexp {clock_gating_integrated_cell : latch_posedge_precontrol;} $text] \
        [regexp {cell_fall \(delay_ICGx1_ASAP7_75t_R\) \{[^\}]*"30, 31",[^\}]*"32, 33"} $text] \
        [regexp {rise_transition \(delay_ICGx1_ASAP7_75t_R\) \{[^\}]*"20, 21"} $text] \
        [regexp {pin \(ENA\) \{[^\}]*clock_gate_enable_pin : true;[^\}]*rise_capacitance : 0.4;\s*fall_capacitance : 0.41;} $text] \
        [regexp {max_capacitance : 2;} $text]
} {1 1 1 1 1}

# The 2 x 2 axes of the rows above, in place of ICGx1's, for the checks that need a cell
proc with_small_axes {script} {
    set saved [dict get $ovenwire::cells::table ICGx1_ASAP7_75t_R]
    dict set ovenwire::cells::table ICGx1_ASAP7_75t_R slew {5 10}
    dict set ovenwire::cells::table ICGx1_ASAP7_75t_R load {1 2}
    set state [dict create GCLK {CLK {rise {ENA=1 SE=0} fall {ENA=1 SE=0}}}]
    try {
        uplevel 1 $script
    } finally {
        dict set ovenwire::cells::table ICGx1_ASAP7_75t_R $saved
    }
}
set whole [concat $rows [list "state,GCLK,CLK,rise,,,,ENA=1 SE=0" "state,GCLK,CLK,fall,,,,ENA=1 SE=0"]]

test read-6 {a second row for the same entry fails, naming both lines} -body {
    ovenwire::liberty::read_characterisation [write_csv [file join $folder twice.csv] [concat $rows [list "delay,GCLK,CLK,rise,5,1,999,"]]]
} -returnCodes error -match glob -result {*twice.csv line 25: a second delay row for GCLK CLK rise 5 1, first given at line 3}

test read-7 {a second pin capacitance row fails} -body {
    ovenwire::liberty::read_characterisation [write_csv [file join $folder cap.csv] [concat $rows [list "capacitance,ENA,,fall,,,0.9,"]]]
} -returnCodes error -match glob -result {*cap.csv line 25: a second capacitance row for ENA fall, first given at line 22}

test read-8 {an infinite value fails} -body {
    ovenwire::liberty::read_characterisation [write_csv [file join $folder inf.csv] [lreplace $rows 0 0 "delay,GCLK,CLK,rise,5,1,inf,"]]
} -returnCodes error -match glob -result {*inf.csv line 3: delay is 'inf', not a finite number}

test read-9 {a value that is not a number fails, nan included} -body {
    ovenwire::liberty::read_characterisation [write_csv [file join $folder nan.csv] [lreplace $rows 5 5 "transition,GCLK,CLK,rise,10,2,nan,"]]
} -returnCodes error -match glob -result {*nan.csv line 8: transition is 'nan', not a finite number}

test read-10 {a value of 0 fails and the least positive one is read} -body {
    set small [ovenwire::liberty::read_characterisation [write_csv [file join $folder small.csv] [lreplace $rows 0 0 "delay,GCLK,CLK,rise,5,1,1e-300,"]]]
    list [dict get $small delay GCLK CLK rise {5 1}] \
        [catch {ovenwire::liberty::read_characterisation [write_csv [file join $folder zero.csv] [lreplace $rows 0 0 "delay,GCLK,CLK,rise,5,1,0,"]]} message] $message
} -match glob -result {1e-300 1 {*zero.csv line 3: delay is '0', not positive}}

test read-11 {with the cell named, a row off its axes fails} -body {
    with_small_axes {
        ovenwire::liberty::read_characterisation [write_csv [file join $folder off.csv] [concat $whole [list "delay,GCLK,CLK,rise,7,1,12,"]]] ICGx1_ASAP7_75t_R
    }
} -returnCodes error -match glob -result {*off.csv line 27: slew 7 is not on the axis (5, 10)}

test read-12 {with the cell named, a file cut short fails and names what is missing} -body {
    with_small_axes {
        ovenwire::liberty::read_characterisation [write_csv [file join $folder cut.csv] [lrange $whole 0 13]] ICGx1_ASAP7_75t_R
    }
} -returnCodes error -match glob -result {*cut.csv is cut short: no fall transition from CLK to GCLK at slew 10 ps, load 1 fF}

test read-13 {with the cell named, a whole file reads, and one without its states fails} -body {
    with_small_axes {
        set data [ovenwire::liberty::read_characterisation [write_csv [file join $folder whole.csv] $whole] ICGx1_ASAP7_75t_R]
        list [dict get $data transition GCLK CLK fall {10 2}] \
            [catch {ovenwire::liberty::read_characterisation $csv ICGx1_ASAP7_75t_R} message] $message
    }
} -match glob -result {43.0 1 {*good.csv is cut short: no side state of CLK to GCLK for the rise edge}}

test characterised-1 {a listed cell with failed points stops the library, naming the cell} -body {
    set build [file join $folder build_failed]
    file mkdir [file join $build char tt]
    ovenwire::files::write [file join $build char tt ICGx1_ASAP7_75t_R.failed] "# failed\n"
    ovenwire::liberty::characterised tt $build ICGx1_ASAP7_75t_R
} -returnCodes error -match glob -result {ICGx1_ASAP7_75t_R has points with no value at tt (see *ICGx1_ASAP7_75t_R.failed)*}

test characterised-2 {a listed cell that was never characterised stops the library} -body {
    ovenwire::liberty::characterised tt [file join $folder build_none] ICGx4_ASAP7_75t_R
} -returnCodes error -match glob -result {ICGx4_ASAP7_75t_R is not characterised at tt (*ICGx4_ASAP7_75t_R.csv is missing)}

test characterised-3 {an empty cell list fails} -body {
    ovenwire::liberty::characterised tt [file join $folder build_none] {}
} -returnCodes error -result {no cell is listed for tt}

test write-1 {a failed library stage leaves no library of an earlier run behind} -body {
    set build [file join $folder build_stale]
    set old [ovenwire::files::write [file join $build lib tt ovenwire_tt.lib] "library (old) {}\n"]
    list [catch {ovenwire::liberty::write_corner tt $build ICGx1_ASAP7_75t_R} message] [file exists $old]
} -result {1 0}

# A made-up 2 x 2 characterisation of a flop, a latch and an inverter, each from its own rows
proc small_rows {arcs inputs} {
    set rows {}
    set base 10
    foreach arc $arcs {
        lassign $arc pin related
        foreach edge {rise fall} {
            lappend rows "state,$pin,$related,$edge,,,,"
            foreach record {delay transition} {
                foreach {slew load} {5 1 5 2 10 1 10 2} {
                    lappend rows "$record,$pin,$related,$edge,$slew,$load,[incr base],"
                }
            }
        }
    }
    foreach {pin states} $inputs {
        foreach edge {rise fall} {
            set largest 0
            foreach {state value} $states {
                if {[llength $states] > 2} {
                    lappend rows "pincap,$pin,,$edge,,,$value,$state"
                }
                set largest [expr {max($largest, $value)}]
            }
            lappend rows "capacitance,$pin,,$edge,,,$largest,"
        }
    }
    return $rows
}

test plain-1 {a flop is written with its ff group, an edge arc, a clock pin and the clock's range over states} -body {
    with_axes DFFHQNx1_ASAP7_75t_R {5 10} {1 2} {
        set rows [small_rows {{QN CLK}} {CLK {D=0 0.46 D=1 0.47} D {CLK=0 0.55}}]
        set data [ovenwire::liberty::read_characterisation [write_csv [file join $folder flop.csv] $rows] DFFHQNx1_ASAP7_75t_R]
        set text [ovenwire::liberty::plain_cell DFFHQNx1_ASAP7_75t_R $data]
    }
    list [regexp {ff \(IQ,IQN\) \{\s*next_state : "D";\s*clocked_on : "CLK";\s*\}} $text] \
        [regexp {pin \(QN\) \{\s*direction : output;\s*function : "IQN";} $text] \
        [regexp {related_pin : "CLK";\s*timing_sense : non_unate;\s*timing_type : rising_edge;\s*cell_rise} $text] \
        [regexp {pin \(CLK\) \{[^\}]*clock : true;\s*capacitance : 0.47;\s*rise_capacitance : 0.47;\s*rise_capacitance_range \(0.46, 0.47\);} $text] \
        [regexp {pin \(D\) \{[^\}]*clock} $text] [regexp {pin \(D\) \{[^\}]*range} $text]
} -result {1 1 1 1 0 0}

test plain-2 {a latch is written with its latch group and both its arcs on Q} -body {
    with_axes DLLx1_ASAP7_75t_R {5 10} {1 2} {
        set rows [small_rows {{Q CLK} {Q D}} {CLK {D=0 0.46 D=1 0.47} D {CLK=0 0.55}}]
        set data [ovenwire::liberty::read_characterisation [write_csv [file join $folder latch.csv] $rows] DLLx1_ASAP7_75t_R]
        set text [ovenwire::liberty::plain_cell DLLx1_ASAP7_75t_R $data]
    }
    list [regexp {latch \(IQ,IQN\) \{\s*enable : "!CLK";\s*data_in : "D";} $text] \
        [regexp {related_pin : "CLK";\s*timing_sense : non_unate;\s*timing_type : falling_edge;} $text] \
        [regexp {related_pin : "D";\s*timing_sense : positive_unate;\s*timing_type : combinational;} $text]
} -result {1 1 1}

test plain-3 {an inverter is written with its function and no storage or clock} -body {
    with_axes INVx1_ASAP7_75t_R {5 10} {1 2} {
        set rows [small_rows {{Y A}} {A {{} 0.5}}]
        set data [ovenwire::liberty::read_characterisation [write_csv [file join $folder inverter.csv] $rows] INVx1_ASAP7_75t_R]
        set text [ovenwire::liberty::plain_cell INVx1_ASAP7_75t_R $data]
    }
    list [regexp {function : "!A";} $text] [regexp {timing_sense : negative_unate;\s*timing_type : combinational;} $text] \
        [regexp {ff |latch |clock : true} $text]
} -result {1 1 0}

test read-14 {with the cell named, a clock pin measured in several states needs every state's row} -body {
    with_axes DFFHQNx1_ASAP7_75t_R {5 10} {1 2} {
        set rows [small_rows {{QN CLK}} {CLK {D=0 0.46 D=1 0.47} D {CLK=0 0.55}}]
        set rows [lsearch -all -inline -not $rows "pincap,CLK,,fall,,,0.47,D=1"]
        ovenwire::liberty::read_characterisation [write_csv [file join $folder one_state.csv] $rows] DFFHQNx1_ASAP7_75t_R
    }
} -returnCodes error -match glob -result {*one_state.csv is cut short: no fall capacitance of CLK with D=1}

# A committed library of the flop, and a build that characterises only the inverter
test committed-1 {a cell of the list that is not characterised now is taken whole from the committed library} -body {
    set build [file join $folder build_committed]
    set models [file join $folder models]
    with_axes DFFHQNx1_ASAP7_75t_R {5 10} {1 2} {
        with_axes INVx1_ASAP7_75t_R {5 10} {1 2} {
            ovenwire::files::write [file join $build char tt DFFHQNx1_ASAP7_75t_R.csv] \
                "# made-up\nrecord,pin,related,edge,slew_ps,load_ff,value,state\n[join [small_rows {{QN CLK}} {CLK {D=0 0.46 D=1 0.47} D {CLK=0 0.55}}] \n]\n"
            ovenwire::files::write [file join $build char tt INVx1_ASAP7_75t_R.csv] \
                "# made-up\nrecord,pin,related,edge,slew_ps,load_ff,value,state\n[join [small_rows {{Y A}} {A {{} 0.5}}] \n]\n"
            set first [slurp [ovenwire::liberty::write_corner tt $build {DFFHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R}]]
            file mkdir [file join $models tt]
            file copy -force [file join $build lib tt ovenwire_tt.lib] [file join $models tt ovenwire_tt.lib]
            file delete [file join $build char tt DFFHQNx1_ASAP7_75t_R.csv]
            set second [slurp [ovenwire::liberty::write_corner tt $build {DFFHQNx1_ASAP7_75t_R INVx1_ASAP7_75t_R} INVx1_ASAP7_75t_R $models]]
        }
    }
    set strip {apply {{text} {join [lrange [split $text \n] 1 end] \n}}}
    list [expr {[{*}$strip $first] eq [{*}$strip $second]}] [string match "*DFFHQNx1_ASAP7_75t_R taken from the committed output of make models*" $second]
} -result {1 1}

test committed-2 {a committed library that lacks the cell, was written with another header, or is missing fails} -body {
    set models [file join $folder models]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set path [file join $models tt ovenwire_tt.lib]
    set text [slurp $path]
    set found [list [catch {ovenwire::liberty::committed $path ovenwire_tt $header BUFx2_ASAP7_75t_R} one] $one]
    ovenwire::files::write [file join $models other.lib] [string map {"nom_voltage : 0.7;" "nom_voltage : 0.8;"} $text]
    lappend found [catch {ovenwire::liberty::committed [file join $models other.lib] ovenwire_tt $header INVx1_ASAP7_75t_R} two] $two \
        [catch {ovenwire::liberty::committed [file join $models none.lib] ovenwire_tt $header INVx1_ASAP7_75t_R} three] $three
} -match glob -result {1 {*ovenwire_tt.lib holds no group '  lu_table_template (delay_BUFx2_ASAP7_75t_R)'} 1 {*other.lib was written with another header than the kit's today; run make models} 1 {committed library *none.lib is missing; run make models}}

test committed-3 {a group found twice or left open fails} -body {
    set text "\n  cell (A) \{\n  \}\n  cell (A) \{\n  \}\n"
    list [catch {ovenwire::liberty::group lib $text "  cell (A)"} one] $one \
        [catch {ovenwire::liberty::group lib "\n  cell (B) \{\n    pin (Y) \{\n  \}\n" "  cell (B)"} two] $two \
        [ovenwire::liberty::group lib "x\n  cell (C) \{\n    pin (Y) \{ \}\n  \}\ny" "  cell (C)"]
} -result {1 {lib holds the group '  cell (A)' twice} 1 {lib: the group '  cell (B)' is not closed} {  cell (C) {
    pin (Y) { }
  }}}

test committed-4 {make models refuses a build whose library took cells from the committed one} -body {
    ovenwire::liberty::commit_corner tt [file join $folder build_committed] [file join $folder models_out] $::root
} -returnCodes error -match glob -result {*holds cells taken from the committed library; characterise every cell before make models}

removeDirectory liberty_out
cleanupTests
