# Output file and input value tests
source [file join [file dirname [info script]] common.tcl]

set folder [makeDirectory files_out]

test write-1 {a file is written whole under its own name and leaves no temporary file} {
    set path [ovenwire::files::write [file join $folder deep one.txt] "whole\n"]
    list [slurp $path] [glob -nocomplain -directory [file dirname $path] *.tmp]
} [list "whole\n" {}]

test write-2 {a write onto a folder fails by name and leaves no file in it} -body {
    set blocked [file join $folder blocked]
    file mkdir $blocked
    list [catch {ovenwire::files::write $blocked "later\n"} message] $message [glob -nocomplain -directory $blocked *]
} -match glob -result {1 {*blocked is a folder, not a file to write} {}}

test update-1 {an unchanged text leaves the file and its time alone, a changed one is written whole} -body {
    set path [ovenwire::files::write [file join $folder kept.sp] "same\n"]
    file mtime $path 1000000000
    set found [list [ovenwire::files::update $path "same\n"] [file mtime $path]]
    lappend found [file tail [ovenwire::files::update $path "other\n"]] [string trim [slurp $path]] [expr {[file mtime $path] > 1000000000}]
    lappend found [string trim [slurp [ovenwire::files::update [file join $folder new.sp] "first\n"]]] [glob -nocomplain -directory $folder *.tmp]
} -match glob -result {*kept.sp 1000000000 kept.sp other 1 first {}}

test update-2 {a folder in the way is refused as by a write} -body {
    file mkdir [file join $folder update_blocked]
    ovenwire::files::update [file join $folder update_blocked] "text\n"
} -returnCodes error -match glob -result {*update_blocked is a folder, not a file to write}

test fresh-1 {an output older than an input, made from one that is gone, or missing is refused} -body {
    set input [ovenwire::files::write [file join $folder input.csv] "x\n"]
    set output [ovenwire::files::write [file join $folder output.csv] "y\n"]
    file mtime $input [expr {[file mtime $output] - 1}]
    set found [list [ovenwire::files::fresh $output [list $input] fit]]
    file mtime $input [expr {[file mtime $output] + 1}]
    lappend found [catch {ovenwire::files::fresh $output [list $input] fit} message] $message
    lappend found [catch {ovenwire::files::fresh $output [list [file join $folder gone.csv]] fit} message] [string match "*which is gone*" $message]
    lappend found [catch {ovenwire::files::fresh [file join $folder none.csv] {} fit} message] [string match "*none.csv is missing; run the fit stage first" $message]
} -match glob -result {*output.csv 1 {*output.csv is older than *input.csv; run the fit stage again} 1 1 1 1}

test text-1 {a missing file is refused by what it is} -body {
    ovenwire::files::lines [file join $folder absent.txt] "OpenSTA log"
} -returnCodes error -match glob -result {OpenSTA log *absent.txt is missing}

test values-1 {nan, inf, garbage and a value past the double range fail, zero and below fail as not positive} {
    set found {}
    foreach value {nan Inf -inf 1e400 abc 0 -1e-300} {
        catch {ovenwire::values::positive $value x} message
        lappend found $message
    }
    lappend found [ovenwire::values::positive 1e-300 x] [ovenwire::values::finite -2.5 x]
} {{x is 'nan', not a finite number} {x is 'Inf', not a finite number} {x is '-inf', not a finite number} {x is '1e400', not a finite number} {x is 'abc', not a number} {x is '0', not positive} {x is '-1e-300', not positive} 1e-300 -2.5}

test allowance-1 {the allowance is 5 % of the reference or 2 ps, whichever is larger, and other bounds when given} {
    lmap arguments {100.0 -100.0 39.0 41.0 {100.0 0.01 0.5} {20.0 0.01 0.5}} {
        format %.6g [ovenwire::values::allowance {*}$arguments]
    }
} {5 5 2 2.05 1 0.5}

removeDirectory files_out
cleanupTests
