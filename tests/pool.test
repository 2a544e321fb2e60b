# Local ngspice pool tests
source [file join [file dirname [info script]] common.tcl]

test pool-1 {a single run reports its one count} {
    ovenwire::pool::report_at 1 1
} 1

test pool-2 {the last of 98 runs reports} {
    ovenwire::pool::report_at 98 98
} 1

test pool-3 {10 of 98 passes the first tenth and reports, 9 of 98 does not} {
    list [ovenwire::pool::report_at 10 98] [ovenwire::pool::report_at 9 98]
} {1 0}

test pool-4 {98 runs finishing one at a time report at each tenth} {
    set reported {}
    for {set done 1} {$done <= 98} {incr done} {
        if {[ovenwire::pool::report_at $done 98]} {
            lappend reported $done
        }
    }
    set reported
} {10 20 30 40 49 59 69 79 89 98}

test pool-5 {several runs finishing at once report only past a tenth} {
    list [ovenwire::pool::report_at 11 98 8] [ovenwire::pool::report_at 19 98 11]
} {1 0}

test pool-6 {stderr into a pipe is not a terminal} {
    exec [info nameofexecutable] << "
        lappend auto_path [list [file join $::root lib]]
        package require ovenwire
        puts \[ovenwire::pool::terminal\]
    " 2>@1
} 0

cleanupTests
