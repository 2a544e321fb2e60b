# Test runner tests
source [file join [file dirname [info script]] common.tcl]

set runner [file join $::root tests all.tcl]

# Two small suites with the same test names, one passing and one failing in each
set fixture {
    package require tcltest
    namespace import ::tcltest::*
    test check-1 {passes} {expr {1 + 1}} 2
    test check-2 {fails} {expr {1 + 1}} 3
    cleanupTests
}
set fixtures [dict create alpha.test $fixture beta.test $fixture]

# Run all.tcl on a folder of its own and keep its closing summary
proc run_suite {misses {extra {}}} {
    set folder [makeDirectory runner_suite]
    dict for {name text} [dict merge $::fixtures $extra] {
        makeFile $text $name $folder
    }
    set list_file [makeFile $misses misses $folder]
    set status 0
    if {[catch {exec [info nameofexecutable] $::runner $folder $list_file 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    removeDirectory runner_suite

    set lines [split [string map [list $list_file MISSES $folder FOLDER] $output] \n]
    set last [lsearch -regexp $lines {^\d+ passed, \d+ failed$}]
    set first [lsearch -regexp $lines {^(listed misses|failures):$}]
    if {$first < 0} {
        set first $last
    }
    return [list $status {*}[lrange $lines $first $last]]
}

test runner-1 {listed failing tests are excused and comments are ignored} {
    run_suite "# FILE TEST REASON\n\nalpha.test check-2 fails on purpose\nbeta.test  check-2  fails too"
} {0 {listed misses:} {  alpha.test check-2: fails on purpose} {  beta.test check-2: fails too} {2 passed, 0 failed}}

test runner-2 {unlisted failing tests fail the run} {
    run_suite "# none"
} {1 failures: {  alpha.test check-2: failed} {  beta.test check-2: failed} {2 passed, 2 failed}}

test runner-3 {a test name in two files is excused only in the listed file} {
    run_suite "beta.test check-2 fails on purpose"
} {1 {listed misses:} {  beta.test check-2: fails on purpose} failures: {  alpha.test check-2: failed} {2 passed, 1 failed}}

test runner-4 {a listed test that passes fails the run} {
    run_suite "alpha.test check-1 passes now\nalpha.test check-2 fails\nbeta.test check-2 fails"
} {1 {listed misses:} {  alpha.test check-2: fails} {  beta.test check-2: fails} failures: {  alpha.test check-1: listed miss passed; remove it from misses} {2 passed, 1 failed}}

test runner-5 {a listed test that does not exist fails the run} {
    run_suite "alpha.test check-2 fails\nbeta.test check-2 fails\nalpha.test check-9 no such test"
} {1 {listed misses:} {  alpha.test check-2: fails} {  beta.test check-2: fails} failures: {  alpha.test check-9: listed, but no test of that name ran in alpha.test} {2 passed, 1 failed}}

test runner-6 {a listed file that does not exist fails the run} {
    run_suite "alpha.test check-2 fails\nbeta.test check-2 fails\ngamma.test check-2 no such file"
} {1 {listed misses:} {  alpha.test check-2: fails} {  beta.test check-2: fails} failures: {  gamma.test check-2: listed, but gamma.test is not a test file in FOLDER} {2 passed, 1 failed}}

test runner-7 {an entry without a reason or listed twice fails the run} {
    run_suite "alpha.test check-2\nbeta.test check-2 fails\nbeta.test check-2 fails again"
} {1 {listed misses:} {  beta.test check-2: fails} failures: {  MISSES line 1: expected FILE TEST REASON} {  MISSES line 3: beta.test check-2 is listed twice} {  alpha.test check-2: failed} {2 passed, 3 failed}}

test runner-8 {a file without a tcltest summary fails the run} {
    run_suite "alpha.test check-2 fails\nbeta.test check-2 fails" [dict create gamma.test {
        package require tcltest
        namespace import ::tcltest::*
        test stop-1 {passes} {expr {1 + 1}} 2
        error "stops before its summary"
    }]
} {1 {listed misses:} {  alpha.test check-2: fails} {  beta.test check-2: fails} failures: {  gamma.test: no tcltest summary} {2 passed, 1 failed}}

test runner-9 {a skipped test fails the run} {
    run_suite "alpha.test check-2 fails\nbeta.test check-2 fails" [dict create gamma.test {
        package require tcltest
        namespace import ::tcltest::*
        test skip-1 {never runs} -constraints notHere -body {expr {1 + 1}} -result 2
        cleanupTests
    }]
} {1 {listed misses:} {  alpha.test check-2: fails} {  beta.test check-2: fails} failures: {  gamma.test skip-1: skipped, counted as a failure} {2 passed, 1 failed}}

test runner-10 {a missing misses file given by name fails the run} -body {
    set folder [makeDirectory runner_suite]
    makeFile $fixture alpha.test $folder
    set status [catch {exec [info nameofexecutable] $runner $folder [file join $folder misses] 2>@1} output]
    removeDirectory runner_suite
    list $status [lindex [split [string map [list $folder FOLDER] $output] \n] 0]
} -result {1 {misses file FOLDER/misses is missing}}

cleanupTests
