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
        {"name": "X/tt/delay/CLK-GCLK/rise", "status": "error", "text": "ngspice failed"}]}}}}]
} -returnCodes error -match glob -result {*X/tt/delay/CLK-GCLK/rise has no table value (error)}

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
