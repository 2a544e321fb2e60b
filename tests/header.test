# Kit Liberty header tests
source [file join [file dirname [info script]] common.tcl]

set good [slurp [file join $cases header_tt.lib]]

proc header_of {text} {
    return [ovenwire::header::check [ovenwire::header::parse $text] test]
}

test header-1 {thresholds are read for each edge} {
    set header [header_of $good]
    lmap key {output_threshold_pct_rise output_threshold_pct_fall slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall} {
        dict get $header $key
    }
} {55.0 45.0 20.0 80.0}

test header-2 {the operating condition is read} {
    dict get [header_of $good] operating_conditions
} {name PVT_0P7V_25C process 1.0 temperature 25.0 voltage 0.7}

test header-3 {a missing threshold fails} -body {
    header_of [regsub -line {^.*input_threshold_pct_rise.*$} $good {}]
} -returnCodes error -result {test: threshold input_threshold_pct_rise is missing}

test header-4 {a garbled threshold fails} -body {
    header_of [string map {"slew_upper_threshold_pct_rise : 90;" "slew_upper_threshold_pct_rise : ninety;"} $good]
} -returnCodes error -match glob -result {*slew_upper_threshold_pct_rise is 'ninety', not a number}

test header-5 {a threshold of 100 or more fails} -body {
    header_of [string map {"output_threshold_pct_rise : 55;" "output_threshold_pct_rise : 100;"} $good]
} -returnCodes error -match glob -result {*outside 0 to 100}

test header-14 {a threshold of 0 fails, and one just above 0 or just below 100 is read} {
    list [catch {header_of [string map {"output_threshold_pct_rise : 55;" "output_threshold_pct_rise : 0;"} $good]} message] \
        [string match "*output_threshold_pct_rise is 0.0, outside 0 to 100" $message] \
        [dict get [header_of [string map {"output_threshold_pct_rise : 55;" "output_threshold_pct_rise : 0.001;"} $good]] output_threshold_pct_rise] \
        [dict get [header_of [string map {"output_threshold_pct_rise : 55;" "output_threshold_pct_rise : 99.999;"} $good]] output_threshold_pct_rise]
} {1 1 0.001 99.999}

test header-15 {a threshold that is not finite fails} -body {
    header_of [string map {"output_threshold_pct_rise : 55;" "output_threshold_pct_rise : nan;"} $good]
} -returnCodes error -match glob -result {*output_threshold_pct_rise is 'nan', not a finite number}

test header-6 {lower slew threshold at the upper one fails} -body {
    header_of [string map {"slew_lower_threshold_pct_fall : 20;" "slew_lower_threshold_pct_fall : 80;"} $good]
} -returnCodes error -match glob -result {*slew thresholds for fall*}

test header-7 {a nominal voltage that disagrees with the operating condition fails} -body {
    header_of [string map {"nom_voltage : 0.7;" "nom_voltage : 0.63;"} $good]
} -returnCodes error -match glob -result {*disagrees*}

test header-8 {the kit's three SEQ headers give the corners of the specification} {
    lmap corner {tt ss ff} {
        set condition [dict get [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]] operating_conditions]
        list [dict get $condition voltage] [dict get $condition temperature]
    }
} {{0.7 25.0} {0.63 100.0} {0.77 0.0}}

test header-9 {a missing header file fails} -body {
    ovenwire::header::read [file join $cases no_such_header.lib]
} -returnCodes error -result "kit Liberty header [file join $cases no_such_header.lib] is missing"

# Compressed copies of the test header
set compressed [file join [temporaryDirectory] header_tt.lib.gz]
set truncated [file join [temporaryDirectory] header_short.lib.gz]
exec gzip -c [file join $cases header_tt.lib] > $compressed
set channel [open $compressed rb]
set bytes [read $channel]
close $channel
set channel [open $truncated wb]
puts -nonewline $channel [string range $bytes 0 [expr {[string length $bytes] / 2}]]
close $channel

test header-10 {a compressed header reads as the plain one} {
    dict get [ovenwire::header::read $compressed] operating_conditions
} {name PVT_0P7V_25C process 1.0 temperature 25.0 voltage 0.7}

test header-11 {a .gz file that is not gzip fails} -setup {
    set path [makeFile "plain text, not gzip" garbled.lib.gz]
} -body {
    ovenwire::header::read $path
} -cleanup {
    removeFile garbled.lib.gz
} -returnCodes error -result "kit Liberty header [file join [temporaryDirectory] garbled.lib.gz] does not decompress with gzip: not in gzip format"

test header-12 {a truncated .gz file fails} -body {
    ovenwire::header::read $truncated
} -returnCodes error -result "kit Liberty header $truncated does not decompress with gzip: unexpected end of file"

test header-13 {a header file without a library group fails by name} -setup {
    set path [makeFile "cell (ICGx1_ASAP7_75t_R)" nolibrary.lib]
} -body {
    ovenwire::header::read $path
} -cleanup {
    removeFile nolibrary.lib
} -returnCodes error -result "kit Liberty header [file join [temporaryDirectory] nolibrary.lib]: no library group with cells found"

file delete $compressed $truncated

cleanupTests
