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
} {32 0.41}

test read-2 {a missing characterisation fails} -body {
    ovenwire::liberty::read_characterisation [file join $folder none.csv]
} -returnCodes error -match glob -result {characterisation * is missing}

test read-3 {a garbled value fails} -body {
    ovenwire::liberty::read_characterisation [write_csv [file join $folder bad.csv] [lreplace $rows 0 0 "delay,GCLK,CLK,rise,5,1,12.x,"]]
} -returnCodes error -match glob -result {*value '12.x' is not a number}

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

removeDirectory liberty_out
cleanupTests
