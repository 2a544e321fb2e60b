# Report tests
source [file join [file dirname [info script]] common.tcl]

test spread-1 {the largest spread between states is found at whichever point it lies} {
    set one {a {p1 100.0 p2 50.0} b {p1 101.0 p2 51.0}}
    set two {a {p1 100.0 p2 50.0} b {p1 103.0 p2 50.5}}
    list [format %.3f [ovenwire::report::spread $one]] [format %.3f [ovenwire::report::spread $two]]
} {2.000 3.000}

test spread-2 {the spread does not depend on which state is listed first} {
    set forward {a {p1 100.0} b {p1 103.0}}
    set backward {b {p1 103.0} a {p1 100.0}}
    list [format %.3f [ovenwire::report::spread $forward]] [format %.3f [ovenwire::report::spread $backward]]
} {3.000 3.000}

test worst-1 {the row with the largest share in size is picked, in both orders, negative shares too} {
    set rows {{delay rise 1 1 10 10 0.2} {delay rise 2 2 10 10 -0.5} {delay fall 3 3 10 10 0.9}}
    list [lindex [ovenwire::report::worst_row $rows delay rise] 2] [lindex [ovenwire::report::worst_row [lreverse $rows] delay rise] 2]
} {2 2}

test worst-2 {a table with no row fails} -body {
    ovenwire::report::worst_row {{delay rise 1 1 10 10 0.2}} transition fall
} -returnCodes error -result {no transition fall row to pick from}

test median-1 {median of odd and even counts, in any order} {
    list [ovenwire::report::median {3 1 2}] [ovenwire::report::median {4 1 3 2}]
} {2 2.5}

test largest-1 {the largest size is found for values of either sign, in both orders} {
    list [ovenwire::report::largest {1 -3 2}] [ovenwire::report::largest {2 -3 1}] [ovenwire::report::largest {-1 3}]
} {3 3 3}

test largest-2 {no values fail} -body {
    ovenwire::report::largest {}
} -returnCodes error -result {largest of no values}

proc write_report {name text} {
    return [makeFile $text $name]
}

test playback-1 {a table inside the range of ngspice runs has no error, outside it the distance to the range} {
    set path [write_report report.json {{"checks": {"arcs": {"items": [
        {"name": "X/tt/delay/CLK-GCLK/rise", "status": "pass", "table_ps": 101.0, "ngspice_ps": [100.0, 102.0]},
        {"name": "X/tt/slew/CLK-GCLK/rise", "status": "pass", "table_ps": 105.0, "ngspice_ps": [98.0, 100.0]},
        {"name": "X/tt/slew/CLK-GCLK/fall", "status": "pass", "table_ps": 90.0, "ngspice_ps": [100.0]},
        {"name": "X/tt/capacitance/CLK", "status": "pass"}]}}}}]
    lmap value [dict get [ovenwire::report::playback $path] "X tt"] {format %.1f $value}
} {0.0 5.0 -10.0}

test playback-2 {a report with no arcs items fails} -body {
    ovenwire::report::playback [write_report empty.json {{"checks": {"liberty": {"items": []}}}}]
} -returnCodes error -match glob -result {*has no arcs items}

test playback-3 {a missing report fails} -body {
    ovenwire::report::playback [file join $cases no_report.json]
} -returnCodes error -match glob -result {*is missing; run signoff on the fitted view first}

test playback-4 {an item with no ngspice value fails} -body {
    ovenwire::report::playback [write_report bare.json {{"checks": {"arcs": {"items": [
        {"name": "X/tt/delay/CLK-GCLK/rise", "status": "fail", "table_ps": 101.0, "ngspice_ps": []}]}}}}]
} -returnCodes error -match glob -result {*has no ngspice value}

test playback-5 {a delay item with no table value fails rather than drops out} -body {
    ovenwire::report::playback [write_report broken.json {{"checks": {"arcs": {"items": [
        {"name": "X/tt/delay/CLK-GCLK/rise", "status": "fail", "text": "no crossing"}]}}}}]
} -returnCodes error -match glob -result {*X/tt/delay/CLK-GCLK/rise has no table value}

# Error of reading the playback of one arcs item, with the report's path taken off
proc item_refusal {name item} {
    set path [write_report $name "{\"checks\": {\"arcs\": {\"items\": \[$item\]}}}"]
    if {[catch {ovenwire::report::playback $path} message]} {
        return [string map [list $path REPORT] $message]
    }
    return [list taken [dict get $message "X tt"]]
}

test playback-6 {an item in error fails, naming it, even where it holds figures} -body {
    list [item_refusal error.json {{"name": "X/tt/delay/CLK-GCLK/rise", "status": "error", "text": "ngspice failed"}}] \
        [item_refusal error_figures.json {{"name": "X/tt/slew/CLK-GCLK/rise", "status": "error", "text": "cut short", "table_ps": 1.0, "ngspice_ps": [1.0]}}] \
        [item_refusal error_other.json {{"name": "X/tt/leakage/run", "status": "error", "text": "ngspice failed"}}]
} -result {{REPORT: X/tt/delay/CLK-GCLK/rise is in error (ngspice failed); run signoff again once it runs} {REPORT: X/tt/slew/CLK-GCLK/rise is in error (cut short); run signoff again once it runs} {REPORT: X/tt/leakage/run is in error (ngspice failed); run signoff again once it runs}}

test playback-7 {a table value that is null, NaN or too large to be finite fails, naming the item} -body {
    lmap value {null {"NaN"} {"Infinity"} 1e999 {"101"}} {
        item_refusal nonfinite.json "{\"name\": \"X/tt/delay/CLK-GCLK/rise\", \"status\": \"pass\", \"table_ps\": $value, \"ngspice_ps\": \[100.0, 102.0\]}"
    }
} -result {{REPORT: X/tt/delay/CLK-GCLK/rise: table_ps is 'null', not a number} {REPORT: X/tt/delay/CLK-GCLK/rise: table_ps is 'NaN', not a finite number} {REPORT: X/tt/delay/CLK-GCLK/rise: table_ps is 'Infinity', not a finite number} {REPORT: X/tt/delay/CLK-GCLK/rise: table_ps is '1e999', not a finite number} {taken 0.0}}

test playback-8 {an ngspice value that is null, NaN or not above zero fails, naming the item, and one just above zero is taken} -body {
    lmap values {null {[null]} {[100.0, "NaN"]} {[0.0, 102.0]} {[-1.0, 102.0]} {[1e-9, 102.0]}} {
        item_refusal ngspice.json "{\"name\": \"X/tt/slew/CLK-GCLK/rise\", \"status\": \"pass\", \"table_ps\": 101.0, \"ngspice_ps\": $values}"
    }
} -result {{REPORT: X/tt/slew/CLK-GCLK/rise: ngspice_ps is 'null', not a number} {REPORT: X/tt/slew/CLK-GCLK/rise: ngspice_ps is 'null', not a number} {REPORT: X/tt/slew/CLK-GCLK/rise: ngspice_ps is 'NaN', not a finite number} {REPORT: X/tt/slew/CLK-GCLK/rise: ngspice_ps holds 0.0, not above zero} {REPORT: X/tt/slew/CLK-GCLK/rise: ngspice_ps holds -1.0, not above zero} {taken 0.0}}

test playback-9 {a NaN literal, a file cut short, an empty file, a list and an item that is no object fail, naming the file} -body {
    set whole {{"checks": {"arcs": {"items": [{"name": "X/tt/delay/CLK-GCLK/rise", "status": "pass", "table_ps": 101.0, "ngspice_ps": [100.0, 102.0]}]}}}}
    set short [write_report short.json [string range $whole 0 end-20]]
    list [item_refusal literal.json {{"name": "X/tt/delay/CLK-GCLK/rise", "status": "pass", "table_ps": NaN, "ngspice_ps": [100.0]}}] \
        [catch {ovenwire::report::playback $short} message] [string match "$short is not JSON that can be read (*); run signoff on the fitted view again" $message] \
        [catch {ovenwire::report::playback [write_report empty.json ""]} message] [string match "*empty.json is not JSON that can be read (*" $message] \
        [catch {ovenwire::report::playback [write_report list.json {[{"checks": 1}]}]} message] [string match "*list.json holds no JSON object" $message] \
        [item_refusal bare_item.json {"X/tt/delay"}] [item_refusal nameless.json {{"status": "pass"}}] \
        [dict get [ovenwire::report::playback [write_report whole.json $whole]] "X tt"]
} -result {{REPORT is not JSON that can be read (unexpected token "," at position 22; expecting VALUE); run signoff on the fitted view again} 1 1 1 1 1 1 {REPORT: arcs item 1 is not a JSON object} {REPORT: arcs item 1 has no name} 0.0}

# A made-up build of one driver at tt in a temporary folder, from the drivers_report fixtures
proc drivers_build {} {
    close [file tempfile stub ovenwire_report]
    file delete $stub
    set build [file join $stub build]
    foreach {fixture path} {
        drivers_report_view.lib drivers/tt/ovenwire_drivers_tt.lib
        drivers_report.json signoff/drivers/report.json
        drivers_report_reference.csv signoff/drivers/models/reference.tt.csv
        drivers_report_source.csv fit/tt/source.csv
        drivers_report_residuals.csv fit/tt/drivers_residuals.csv
        drivers_report_drivers.csv fit/tt/drivers.csv
    } {
        ovenwire::files::write [file join $build $path] [slurp [file join $::cases $fixture]]
    }
    record_build $build
    return $build
}

# Give the build's fit files the records that the fit stage writes, as after a fit of that text
proc record_build {build} {
    foreach {path tables} {fit/tt/source.csv 1 fit/tt/drivers_residuals.csv 0 fit/tt/drivers.csv 0} {
        record_fits [file join $build $path] tt $build $tables
    }
}

# Replace text in one file of a build
proc edit {build path map} {
    set path [file join $build $path]
    set text [slurp $path]
    set edited [string map $map $text]
    if {$edited eq $text} {
        error "the edit $map changes nothing in $path"
    }
    ovenwire::files::write $path $edited
    record_build $build
}

# CSV text with its data rows in reverse order, comments and header kept first
proc reverse_rows {text} {
    set lines [split [string trimright $text \n] \n]
    set head [lsearch -all -inline -regexp $lines {^#}]
    set rows [lsearch -all -inline -not -regexp $lines {^#}]
    return [join [concat $head [lrange $rows 0 0] [lreverse [lrange $rows 1 end]]] \n]\n
}

# Report JSON with the arcs items, one a line, in reverse order
proc reverse_items {text} {
    set lines [split $text \n]
    set places [lsearch -all -regexp $lines {^   \{"name": "[^"]+/tt/}]
    set items [lreverse [lmap place $places {string trimright [lindex $lines $place] ,}]]
    foreach place $places item $items {
        lset lines $place [expr {$place == [lindex $places end] ? $item : "$item,"}]
    }
    return [join $lines \n]
}

# Run the drivers report on a build at tt with small axes for both drivers, and return its error with the build's path
# taken off, or its text
proc drivers_report {build} {
    with_axes ICGx1_ASAP7_75t_R {10 40} {1 2} {
        with_axes ICGx4_ASAP7_75t_R {10 40} {1 2} {
            set status [catch {ovenwire::report::drivers $build $::root tt} result]
        }
    }
    if {$status} {
        return [string map [list $build BUILD] $result]
    }
    return [slurp $result]
}

# The one table row of ICGx1 at tt, and whether the report's outputs exist
proc drivers_row {build} {
    set text [drivers_report $build]
    set row [lsearch -all -inline -regexp [split $text \n] {^\| tt \| ICGx1_ASAP7_75t_R \| [0-9.]+ \|}]
    return [list $row [file exists [file join $build reports drivers ICGx1_ASAP7_75t_R_tt.png]]]
}

proc drop_build {build} {
    file delete -force [file dirname $build]
}

# By hand: the largest source share is 0.45 of 0.20, 0.45, 0.30, 0.10; the ramp's 16 errors have
# sizes 0.05 to 1.50 with 0.40 and 0.46 in the middle (median 0.43) and -1.50 the largest in size
# (+1.20 the largest); the playback errors of the eight items are 0, -10 (90 below 100), +5 (105 above
# 100), 0, -1 (99 below 100) and three times 0, so 10 in size; the kit errors of ICGx1 are +10, -5, +4, -4 and -25 % (the DFF's row is
# another cell's), median size 5
set drivers_expected {{{| tt | ICGx1_ASAP7_75t_R | 0.45 | 16 | 0.43 | 1.50 | 8 | 10.00 | 5 | 5.00 |}} 1}

test drivers-1 {a row of the drivers report matches the hand calculation, with the Rs table and a histogram of the signed errors} -setup {
    set build [drivers_build]
} -body {
    set found [drivers_row $build]
    set text [slurp [file join $build reports drivers.md]]
    set stem [file join $build reports drivers ICGx1_ASAP7_75t_R_tt]
    list [expr {$found eq $drivers_expected}] [lindex $found 0] \
        [expr {[string first "| tt | ICGx1_ASAP7_75t_R | fall | 40 | 4150 | 3050 | 0.290 |" $text] > 0}] \
        [regexp -all -line {^\| tt \| ICGx1_ASAP7_75t_R \| (rise|fall) \| } $text] \
        [lmap value [slurp $stem.playback.dat] {format %.2f $value}] [lmap value [slurp $stem.kit.dat] {format %.2f $value}] \
        [lmap value [lrange [slurp $stem.fit.dat] 4 7] {format %.2f $value}]
} -cleanup {
    drop_build $build
} -result [list 1 [lindex $drivers_expected 0] 1 4 {0.00 -10.00 5.00 0.00 -1.00 0.00 0.00 0.00} {10.00 -5.00 4.00 -4.00 -25.00} {-1.50 0.05 0.25 -0.35}]

test drivers-2 {the figures do not depend on the order of the rows and items, so each largest is found in both orders} -setup {
    set build [drivers_build]
    foreach path {fit/tt/source.csv fit/tt/drivers_residuals.csv signoff/drivers/models/reference.tt.csv} {
        ovenwire::files::write [file join $build $path] [reverse_rows [slurp [file join $build $path]]]
    }
    record_build $build
    set report [file join $build signoff drivers report.json]
    ovenwire::files::write $report [reverse_items [slurp $report]]
} -body {
    set names [regexp -all -inline {"name": "[^"]+"} [slurp $report]]
    list [lrange $names 1 2] [lindex $names end] [drivers_row $build]
} -cleanup {
    drop_build $build
} -result [list {{"name": "ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/fall"} {"name": "ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/rise/between"}} {"name": "tt/plain"} $drivers_expected]

test drivers-3 {the report of another view, or one made before the view was rebuilt, fails and leaves no old report} -setup {
    set build [drivers_build]
    set report [file join $build signoff drivers report.json]
    set old [file join $build reports drivers.md]
} -body {
    set results {}
    ovenwire::files::write $old "old\n"
    edit $build signoff/drivers/report.json {{"name": "drivers"} {"name": "ovenwire"} build/drivers/tt/ovenwire_drivers_tt.lib build/lib/tt/ovenwire_tt.lib}
    lappend results [drivers_report $build] [file exists $old]
    set build_second [drivers_build]
    ovenwire::files::write [file join $build_second drivers tt ovenwire_drivers_tt.lib] "[slurp [file join $build_second drivers tt ovenwire_drivers_tt.lib]]/* rebuilt */\n"
    lappend results [regexp {^BUILD/signoff/drivers/report.json judged another drivers/tt/ovenwire_drivers_tt.lib than BUILD/drivers/tt/ovenwire_drivers_tt.lib \(sha256 31c1d4f1[0-9a-f]+, now [0-9a-f]{64}\); run signoff on the current view$} [drivers_report $build_second]]
    drop_build $build_second
    set results
} -cleanup {
    drop_build $build
} -result {{BUILD/signoff/drivers/report.json judged no drivers/tt/ovenwire_drivers_tt.lib; it is the report of signoff run 'ovenwire' on another view} 0 1}

test drivers-4 {a missing view, or a report with no inputs, fails} -setup {
    set build [drivers_build]
} -body {
    file delete [file join $build drivers tt ovenwire_drivers_tt.lib]
    set first [drivers_report $build]
    drop_build $build
    set build [drivers_build]
    edit $build signoff/drivers/report.json [list {"inputs": } {"unread": }]
    list $first [drivers_report $build]
} -cleanup {
    drop_build $build
} -result {{BUILD/drivers/tt/ovenwire_drivers_tt.lib is missing; run the fit stage first} {BUILD/signoff/drivers/report.json has no inputs}}

# Error of the drivers report on a made-up build with one edit
proc edited_report {path map} {
    set build [drivers_build]
    try {
        edit $build $path $map
        return [drivers_report $build]
    } finally {
        drop_build $build
    }
}

test drivers-5 {a table value of null, NaN or a NaN literal, or a report cut short, fails naming the item or the file} -body {
    set item {"table_ps": 90.0, "ngspice_ps": [100.0, 100.0]}
    list [edited_report signoff/drivers/report.json [list $item {"table_ps": null, "ngspice_ps": [100.0, 100.0]}]] \
        [edited_report signoff/drivers/report.json [list $item {"table_ps": "NaN", "ngspice_ps": [100.0, 100.0]}]] \
        [string match {BUILD/signoff/drivers/report.json is not JSON that can be read (*)*} [edited_report signoff/drivers/report.json [list $item {"table_ps": NaN, "ngspice_ps": [100.0, 100.0]}]]] \
        [string match {BUILD/signoff/drivers/report.json is not JSON that can be read (*)*} [edited_report signoff/drivers/report.json [list "\n  \"reference\"" ""]]]
} -result {{BUILD/signoff/drivers/report.json: ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/fall: table_ps is 'null', not a number} {BUILD/signoff/drivers/report.json: ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/fall: table_ps is 'NaN', not a finite number} 1 1}

test drivers-6 {an arcs or reference item in error fails, naming it} -body {
    list [edited_report signoff/drivers/report.json {{"status": "fail", "text": "made-up"} {"status": "error", "text": "ngspice failed"}}] \
        [edited_report signoff/drivers/report.json {{"name": "tt/plain", "status": "pass"} {"name": "run", "status": "error"}}]
} -result {{BUILD/signoff/drivers/report.json: ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/fall is in error (ngspice failed); run signoff again once it runs} {BUILD/signoff/drivers/report.json: run is in error (made-up); run signoff again once it runs}}

test drivers-7 {a kit value of 0 or NaN, or an own value of NaN, fails naming the line, and a kit value just off 0 is taken, its error of 3e12 % above the median} -body {
    set row ICGx1_ASAP7_75t_R,CLK-GCLK,combinational,cell_rise,1\ 1,30,40
    list [edited_report signoff/drivers/models/reference.tt.csv [list $row ICGx1_ASAP7_75t_R,CLK-GCLK,combinational,cell_rise,1\ 1,30,0]] \
        [edited_report signoff/drivers/models/reference.tt.csv [list $row ICGx1_ASAP7_75t_R,CLK-GCLK,combinational,cell_rise,1\ 1,30,nan]] \
        [edited_report signoff/drivers/models/reference.tt.csv [list $row ICGx1_ASAP7_75t_R,CLK-GCLK,combinational,cell_rise,1\ 1,NaN,40]] \
        [regexp {\| tt \| ICGx1_ASAP7_75t_R \| 0\.45 \| 16 \| 0\.43 \| 1\.50 \| 8 \| 10\.00 \| 5 \| 5\.00 \|} \
            [edited_report signoff/drivers/models/reference.tt.csv [list $row ICGx1_ASAP7_75t_R,CLK-GCLK,combinational,cell_rise,1\ 1,30,1e-9]]]
} -result {{BUILD/signoff/drivers/models/reference.tt.csv line 7: kit_ps is 0, which gives no relative error} {BUILD/signoff/drivers/models/reference.tt.csv line 7: kit_ps is 'nan', not a finite number} {BUILD/signoff/drivers/models/reference.tt.csv line 7: own_ps is 'NaN', not a finite number} 1}

test drivers-8 {a residual of nan, a missing or repeated point, a point off the axes and another driver's rows fail, naming file and line or driver} -body {
    set row ICGx1_ASAP7_75t_R,fall,40,1,1.2000,-0.8000
    list [edited_report fit/tt/drivers_residuals.csv [list $row ICGx1_ASAP7_75t_R,fall,40,1,nan,-0.8000]] \
        [edited_report fit/tt/drivers_residuals.csv [list $row\n ""]] \
        [edited_report fit/tt/drivers_residuals.csv [list $row ICGx1_ASAP7_75t_R,fall,40,2,1.2000,-0.8000]] \
        [edited_report fit/tt/drivers_residuals.csv [list $row ICGx1_ASAP7_75t_R,fall,40,4,1.2000,-0.8000]] \
        [edited_report fit/tt/drivers_residuals.csv [list $row ICGx4_ASAP7_75t_R,fall,40,1,1.2000,-0.8000]]
} -result {{BUILD/fit/tt/drivers_residuals.csv line 12: delay_error_pct is 'nan', not a finite number} {BUILD/fit/tt/drivers_residuals.csv holds no fall residual of ICGx1_ASAP7_75t_R at slew 40 ps, load 1 fF} {BUILD/fit/tt/drivers_residuals.csv line 13 repeats ICGx1_ASAP7_75t_R fall at slew 40 ps, load 2 fF, first given at line 12} {BUILD/fit/tt/drivers_residuals.csv line 12: load 4 fF is not on ICGx1_ASAP7_75t_R's axis} {BUILD/fit/tt/drivers_residuals.csv line 13: 'ICGx4_ASAP7_75t_R' is not a driver that BUILD/fit/tt/source.csv fits}}

test drivers-9 {a residuals file that lacks a driver that the current source fits fails, naming the driver} -body {
    with_axes ICGx1_ASAP7_75t_R {10 40} {1 2} {
        with_axes ICGx4_ASAP7_75t_R {10 40} {1 2} {
            set path [file join $cases drivers_report_residuals.csv]
            set sources [dict create ICGx1_ASAP7_75t_R {} ICGx4_ASAP7_75t_R {}]
            list [catch {ovenwire::report::residuals $path source.csv $sources} message] [string map [list $path RESIDUALS] $message] \
                [llength [dict get [ovenwire::report::residuals $path source.csv [dict create ICGx1_ASAP7_75t_R {}]] ICGx1_ASAP7_75t_R]]
        }
    }
} -result {1 {RESIDUALS holds no residual of ICGx4_ASAP7_75t_R, which source.csv fits} 16}

test drivers-10 {ramp parameters that lack a driver of the current source, or hold a NaN, fail} -body {
    list [edited_report fit/tt/source.csv [list "# rows: 4" "# rows: 8" ICGx1_ASAP7_75t_R,fall,40,0.29,0.1000 [join {
            ICGx1_ASAP7_75t_R,fall,40,0.29,0.1000 ICGx4_ASAP7_75t_R,rise,10,0.3,0.1 ICGx4_ASAP7_75t_R,rise,40,0.3,0.1
            ICGx4_ASAP7_75t_R,fall,10,0.3,0.1 ICGx4_ASAP7_75t_R,fall,40,0.3,0.1} \n]]] \
        [edited_report fit/tt/drivers.csv {,5300, ,NaN,}]
} -result {{BUILD/fit/tt/drivers.csv fits ICGx1_ASAP7_75t_R but BUILD/fit/tt/source.csv fits ICGx1_ASAP7_75t_R, ICGx4_ASAP7_75t_R; run the fit stage again} {BUILD/fit/tt/drivers.csv line 8: paper_rs_ohm is 'NaN', not a finite number}}

# Drivers report on a made-up build whose arcs items, one line each, are rewritten by a command given
# their list; returns its error with the build's path taken off, or the playback cells of its row
proc items_report {command} {
    set build [drivers_build]
    try {
        set path [file join $build signoff drivers report.json]
        set lines [split [slurp $path] \n]
        set places [lsearch -all -regexp $lines {^   \{"name": "[^"]+/tt/}]
        set items [lmap place $places {string trimright [lindex $lines $place] ,}]
        set items [{*}$command $items]
        set lines [lreplace $lines [lindex $places 0] [lindex $places end] [join $items ",\n"]]
        ovenwire::files::write $path [join $lines \n]
        set text [drivers_report $build]
        if {[regexp -line {^\| tt \| ICGx1_ASAP7_75t_R \| [^|]+\| [^|]+\| [^|]+\| [^|]+\| ([^|]+)\| ([^|]+)\|} $text - points worst]} {
            return [list taken [string trim $points] [string trim $worst]]
        }
        return $text
    } finally {
        drop_build $build
    }
}

# The item of a name, from a list of item lines
proc item_line {items name} {
    return [lsearch -inline -glob $items "*\"name\": \"$name\"*"]
}

test drivers-11 {an arcs item repeated with its table value raised 30 %, after or before the first, fails naming the file and the item} -body {
    set name ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/fall
    list [items_report [list apply {{name items} {
            linsert $items 2 [string map {90.0 117.0} [item_line $items $name]]
        }} $name]] \
        [items_report [list apply {{name items} {
            linsert $items 1 [string map {90.0 117.0} [item_line $items $name]]
        }} $name]] \
        [edited_report signoff/drivers/report.json [list {{"name": "tt/plain", "status": "pass", "text": "made-up"}} \
            {{"name": "tt/plain", "status": "pass", "text": "made-up"}, {"name": "tt/plain", "status": "fail", "text": "made-up"}}]]
} -result {{BUILD/signoff/drivers/report.json: arcs item 3 repeats ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/fall, first given as item 2; run signoff again} {BUILD/signoff/drivers/report.json: arcs item 3 repeats ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/fall, first given as item 2; run signoff again} {BUILD/signoff/drivers/report.json: reference item 2 repeats tt/plain, first given as item 1; run signoff again}}

test drivers-12 {an item at a corner that the kit does not have fails naming the file and the item, and one at another corner of the kit is taken} -body {
    list [edited_report signoff/drivers/report.json {ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/fall ICGx1_ASAP7_75t_R/tx/delay/CLK-GCLK/fall}] \
        [edited_report signoff/drivers/report.json {ICGx1_ASAP7_75t_R/tt/capacitance/CLK ICGx1_ASAP7_75t_R/TT/capacitance/CLK}] \
        [items_report {apply {items {
            lappend items [string map {/tt/ /ss/ 90.0 300.0} [item_line $items ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/fall]]
        }}}]
} -result {{BUILD/signoff/drivers/report.json: ICGx1_ASAP7_75t_R/tx/delay/CLK-GCLK/fall names corner 'tx', which is not one of tt, ss, ff} {BUILD/signoff/drivers/report.json: ICGx1_ASAP7_75t_R/TT/capacitance/CLK names corner 'TT', which is not one of tt, ss, ff} {taken 8 10.00}}

test drivers-13 {a report that lacks the on-grid or the between item of any table fails naming the item and the table, and all but one item gone fails too} -body {
    set found {}
    foreach name {delay/CLK-GCLK/rise delay/CLK-GCLK/rise/between delay/CLK-GCLK/fall slew/CLK-GCLK/rise/between slew/CLK-GCLK/fall} {
        lappend found [items_report [list apply {{name items} {
            lsearch -all -inline -not -exact $items [item_line $items ICGx1_ASAP7_75t_R/tt/$name]
        }} $name]]
    }
    lappend found [items_report {apply {items {lrange $items 4 4}}}]
} -result {{BUILD/signoff/drivers/report.json has no item ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/rise, which signoff writes for the cell_rise table of ICGx1_ASAP7_75t_R from CLK to GCLK in BUILD/drivers/tt/ovenwire_drivers_tt.lib; run signoff on the current view} {BUILD/signoff/drivers/report.json has no item ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/rise/between, which signoff writes for the cell_rise table of ICGx1_ASAP7_75t_R from CLK to GCLK in BUILD/drivers/tt/ovenwire_drivers_tt.lib; run signoff on the current view} {BUILD/signoff/drivers/report.json has no item ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/fall, which signoff writes for the cell_fall table of ICGx1_ASAP7_75t_R from CLK to GCLK in BUILD/drivers/tt/ovenwire_drivers_tt.lib; run signoff on the current view} {BUILD/signoff/drivers/report.json has no item ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/rise/between, which signoff writes for the rise_transition table of ICGx1_ASAP7_75t_R from CLK to GCLK in BUILD/drivers/tt/ovenwire_drivers_tt.lib; run signoff on the current view} {BUILD/signoff/drivers/report.json has no item ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/fall, which signoff writes for the fall_transition table of ICGx1_ASAP7_75t_R from CLK to GCLK in BUILD/drivers/tt/ovenwire_drivers_tt.lib; run signoff on the current view} {BUILD/signoff/drivers/report.json has no item ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/rise, which signoff writes for the cell_rise table of ICGx1_ASAP7_75t_R from CLK to GCLK in BUILD/drivers/tt/ovenwire_drivers_tt.lib; run signoff on the current view}}

test drivers-15 {a fit file edited after the fit, or another corner's, fails naming the file, before any figure is read} -body {
    set found {}
    foreach {path map} {
        fit/tt/drivers_residuals.csv {ICGx1_ASAP7_75t_R,rise,10,1,0.1000 ICGx1_ASAP7_75t_R,rise,10,1,0.0100}
        fit/tt/source.csv {"# corner: tt" "# corner: ss"}
        fit/tt/drivers.csv {"# corner: tt" "# corner: ff"}
    } {
        set build [drivers_build]
        set text [slurp [file join $build $path]]
        ovenwire::files::write [file join $build $path] [string map $map $text]
        catch {drivers_report $build} message
        lappend found [regsub {checksum [0-9a-f]{8}} [string map [list $build BUILD] $message] {checksum *}]
        drop_build $build
    }
    set found
} -result {{BUILD/fit/tt/drivers_residuals.csv was changed after it was written: its text no longer gives its checksum *; run the fit stage again (make drivers)} {BUILD/fit/tt/source.csv holds the fits of corner ss, not tt; run the fit stage again (make drivers)} {BUILD/fit/tt/drivers.csv holds the fits of corner ff, not tt; run the fit stage again (make drivers)}}

test drivers-14 {an item of a table or cell that the view does not hold, or a name that is not CELL/CORNER/KIND/ARC/EDGE, fails naming it, and an item at a bend is taken} -body {
    set line [string trimright [item_line [split [slurp [file join $cases drivers_report.json]] \n] ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/rise/between] ,]
    set found {}
    foreach name {ICGx1_ASAP7_75t_R/tt/delay/ENA-GCLK/rise DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise DFFHQNx1_ASAP7_75t_R/tt/capacitance/CLK
            ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/rise/middle ICGx1_ASAP7_75t_R/tt ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/rise/bend1} {
        lappend found [items_report [list apply {{line name items} {
            lappend items [string map [list ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/rise/between $name 120.0 121.0] $line]
        }} $line $name]]
    }
    set found
} -result {{BUILD/signoff/drivers/report.json: ICGx1_ASAP7_75t_R/tt/delay/ENA-GCLK/rise is of no table of BUILD/drivers/tt/ovenwire_drivers_tt.lib; run signoff on the current view} {BUILD/signoff/drivers/report.json: DFFHQNx1_ASAP7_75t_R/tt/delay/CLK-QN/rise is of cell DFFHQNx1_ASAP7_75t_R, which BUILD/drivers/tt/ovenwire_drivers_tt.lib does not hold; run signoff on the current view} {BUILD/signoff/drivers/report.json: DFFHQNx1_ASAP7_75t_R/tt/capacitance/CLK is of cell DFFHQNx1_ASAP7_75t_R, which BUILD/drivers/tt/ovenwire_drivers_tt.lib does not hold; run signoff on the current view} {BUILD/signoff/drivers/report.json: ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK is not a delay item of the form CELL/CORNER/delay/ARC/EDGE, with /between or /bendN after it where it lies off the grid} {BUILD/signoff/drivers/report.json: ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/rise/middle is not a slew item of the form CELL/CORNER/slew/ARC/EDGE, with /between or /bendN after it where it lies off the grid} {BUILD/signoff/drivers/report.json: ICGx1_ASAP7_75t_R/tt is not an arcs item of the form CELL/CORNER/...} {taken 9 10.00}}

# Text of the made-up view with one edit
proc edited_view {map} {
    set text [slurp [file join $::cases drivers_report_view.lib]]
    set edited [string map $map $text]
    if {$edited eq $text} {
        error "the edit $map changes nothing in the view"
    }
    return [makeFile $edited view.lib]
}

test view-1 {the tables of a view are named as the signoff command names their items, a condition too, and a table given twice, a garbled view or one with no table fails} -body {
    set plain [ovenwire::report::view_tables [file join $cases drivers_report_view.lib] tt]
    set conditional [ovenwire::report::view_tables [edited_view {{timing_type : combinational;} {timing_type : combinational;
        when : "ENA & !SE";}}] ss]
    set twice [catch {ovenwire::report::view_tables [edited_view {{fall_transition (} {cell_rise (}}] tt} message]
    set found [list $plain [lindex [dict keys [lindex $conditional 0]] 0] $twice [string map [list [file join [temporaryDirectory] view.lib] VIEW] $message]]
    set garbled [edited_view [list "    \}\n  \}\n\}" "    \}\n  \}"]]
    lappend found [catch {ovenwire::report::view_tables $garbled tt} message] [string map [list $garbled VIEW] $message]
    set build [drivers_build]
    set view [file join $build drivers tt ovenwire_drivers_tt.lib]
    ovenwire::files::write $view [regsub -all {(cell_|_transition)} [slurp $view] {other\1}]
    set empty [dict create checks [dict create arcs [dict create items {}]]]
    lappend found [catch {ovenwire::report::covered REPORT $empty $build tt} message] [string map [list $build BUILD] $message]
    drop_build $build
    set found
} -result {{{ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/rise {cell_rise table of ICGx1_ASAP7_75t_R from CLK to GCLK} ICGx1_ASAP7_75t_R/tt/delay/CLK-GCLK/fall {cell_fall table of ICGx1_ASAP7_75t_R from CLK to GCLK} ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/rise {rise_transition table of ICGx1_ASAP7_75t_R from CLK to GCLK} ICGx1_ASAP7_75t_R/tt/slew/CLK-GCLK/fall {fall_transition table of ICGx1_ASAP7_75t_R from CLK to GCLK}} ICGx1_ASAP7_75t_R} ICGx1_ASAP7_75t_R/ss/delay/CLK-GCLK@ENA&!SE/rise 1 {VIEW line 32: ICGx1_ASAP7_75t_R gives cell_rise of CLK to GCLK a second time; run the fit stage again} 1 {VIEW line 2: the group opened here is not closed; run the fit stage again} 1 {BUILD/drivers/tt/ovenwire_drivers_tt.lib holds no delay or transition table; run the fit stage again}}

test probes-1 {probe delays are read by arc, state and point for the edge asked, and a file with none fails} -body {
    set path [write_report probes.csv "# made-up\nrecord,pin,related,edge,slew_ps,load_ff,value,state\nprobe,GCLK,CLK,rise,5,1,10.5,ENA=1 SE=0\nprobe,GCLK,CLK,fall,5,1,9.5,ENA=1 SE=0\nprobe,GCLK,ENA,rise,5,1,7.5,ENA=1 SE=0"]
    list [ovenwire::report::probes $path GCLK CLK rise] [catch {ovenwire::report::probes [write_report none.csv "record,pin,related,edge,slew_ps,load_ff,value,state"] GCLK CLK rise}]
} -result {{{ENA=1 SE=0} {{5 1} 10.5}} 1}

test rows-1 {a CSV with another header fails} -body {
    ovenwire::report::csv_rows [write_report other.csv "a,b\n1,2"] "a,c"
} -returnCodes error -match glob -result {*other.csv line 1: expected header 'a,c', found 'a,b'}

test rows-2 {a garbled row fails} -body {
    ovenwire::report::csv_rows [write_report short.csv "# made-up\na,b\n1,2\n3"] "a,b"
} -returnCodes error -match glob -result {*short.csv line 4: expected 2 fields, found 1}

test change-1 {the largest relative change is found whichever figure holds it, in both orders} {
    set reference {delay_rise 100.0 delay_fall 50.0}
    list [ovenwire::report::largest_change {delay_rise 100.5 delay_fall 50.0} $reference] \
        [ovenwire::report::largest_change {delay_rise 100.0 delay_fall 49.5} $reference] \
        [ovenwire::report::largest_change {delay_fall 49.5 delay_rise 100.5} [dict create delay_fall 50.0 delay_rise 100.0]]
} {0.005 0.01 0.01}

test change-2 {a figure missing from the run compared, or nothing to compare, fails} -body {
    list [catch {ovenwire::report::largest_change {delay_rise 1.0} {delay_rise 1.0 delay_fall 2.0}} message] $message \
        [catch {ovenwire::report::largest_change {delay_rise 1.0} {}} message] $message
} -result {1 {figure delay_fall is missing from the run compared} 1 {no figure to compare}}

cleanupTests
