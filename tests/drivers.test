# Fitted driver view tests
source [file join [file dirname [info script]] common.tcl]

set header [ovenwire::header::check [ovenwire::header::parse [slurp [file join $cases header_tt.lib]]] test]
set fits [ovenwire::fit::fit_cell [file join $cases fit_icg.csv] $header ICGx1_ASAP7_75t_R]
set folder [makeDirectory drivers_out]
lassign [ovenwire::fit::write_csv [dict create ICGx1_ASAP7_75t_R $fits] $folder tt] table residuals

test read-1 {the fitted parameters read back as written, in SI} {
    set back [ovenwire::drivers::read_fits $table]
    set slew [lindex [lsort -real [dict keys [dict get $fits fall]]] end]
    set written [dict get $fits fall $slew params]
    set read [dict get $back ICGx1_ASAP7_75t_R fall $slew params]
    lmap name {t0 delta0 k rs cp} {expr {abs([dict get $read $name] / [dict get $written $name] - 1) < 1e-5}}
} {1 1 1 1 1}

test read-2 {a missing parameter file fails} -body {
    ovenwire::drivers::read_fits [file join $folder none.csv]
} -returnCodes error -match glob -result {*none.csv is missing}

test read-3 {a garbled parameter fails} -body {
    set lines [split [string trim [slurp $table]] \n]
    lset lines 2 [string map {ICGx1_ASAP7_75t_R,rise, ICGx1_ASAP7_75t_R,rise,x} [lindex $lines 2]]
    ovenwire::drivers::read_fits [makeFile [join $lines \n] garbled.csv]
} -returnCodes error -match glob -result {*is not a number}

test view-1 {each view entry sits at its own edge, slew and load, with the characterised pin capacitance} {
    set saved [dict get $ovenwire::cells::table ICGx1_ASAP7_75t_R]
    set slews [lsort -real [dict keys [dict get $fits rise]]]
    dict set ovenwire::cells::table ICGx1_ASAP7_75t_R slew $slews
    dict set ovenwire::cells::table ICGx1_ASAP7_75t_R load {1 4}
    set characterisation [dict create capacitance {CLK {rise 2.0 fall 2.1} ENA {rise 0.4 fall 0.41} SE {rise 0.4 fall 0.41}}]
    set data [ovenwire::drivers::view_data ICGx1_ASAP7_75t_R $fits $characterisation $header]
    dict set ovenwire::cells::table ICGx1_ASAP7_75t_R $saved
    set slew [lindex $slews end]
    set expected [ovenwire::fit::model [dict get $fits fall $slew params] 4e-15 [ovenwire::drivers::thresholds $header fall]]
    list [expr {abs([dict get $data delay GCLK CLK fall [list $slew 4]] - [dict get $expected delay] * 1e12) < 1e-9}] \
        [expr {[dict get $data delay GCLK CLK fall [list $slew 4]] != [dict get $data delay GCLK CLK rise [list $slew 4]]}] \
        [dict get $data capacitance CLK fall]
} {1 1 2.1}

test thresholds-1 {each edge takes its own thresholds from the header} {
    list [ovenwire::drivers::thresholds $header rise] [ovenwire::drivers::thresholds $header fall]
} {{output 55.0 lower 10.0 upper 90.0 flag -rise} {output 45.0 lower 20.0 upper 80.0 flag -fall}}

removeDirectory drivers_out
cleanupTests
