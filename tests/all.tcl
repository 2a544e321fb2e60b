# Test runner

# Read the folder and misses arguments
if {[llength $argv] > 2} {
    puts stderr "usage: tclsh all.tcl ?FOLDER? ?MISSES?"
    exit 2
}
set folder [file dirname [file normalize [info script]]]
if {[llength $argv] >= 1} {
    set folder [file normalize [lindex $argv 0]]
}
set list_file [file join $folder misses]
if {[llength $argv] == 2} {
    set list_file [file normalize [lindex $argv 1]]
}

set passed 0
set failures {}
set misses {}

# Record and print one failure
proc fail {message} {
    lappend ::failures $message
    puts $message
}

# Listed misses stay in the suite and are reported, but do not fail the run
proc read_misses {path explicit} {
    set listed [dict create]
    if {![file exists $path]} {
        if {$explicit} {
            fail "misses file $path is missing"
        }
        return $listed
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line - file name reason]} {
            fail "$path line $number: expected FILE TEST REASON"
        } elseif {[dict exists $listed $file $name]} {
            fail "$path line $number: $file $name is listed twice"
        } else {
            dict set listed $file $name $reason
        }
    }
    return $listed
}

# Outcome of each test from tcltest's own report, checked against its summary
proc parse_report {text} {
    set outcomes [dict create]
    set counts [dict create passed 0 failed 0 skipped 0]
    set current ""
    set failing 0
    set summary {}
    foreach line [split $text \n] {
        if {$failing} {
            # Skip the failure details, which can hold any text, up to the closing line
            if {$line eq "==== $current FAILED"} {
                set result failed
            } else {
                continue
            }
        } elseif {[regexp {^---- (\S+) start$} $line - name]} {
            if {$current ne ""} {
                error "test $current has no result"
            }
            set current $name
            continue
        } elseif {[regexp {^==== (\S+) } $line - name]} {
            # A test whose set-up fails reports its failure without a start line
            if {$current ne "" && $name ne $current} {
                error "test $name failed inside test $current"
            }
            set current $name
            set failing 1
            continue
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line - name]} {
            if {$name ne $current} {
                error "test $name passed outside its own run"
            }
            set result passed
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: } $line - name]} {
            # A test skips before its start, or from its body after it
            if {$current ne "" && $name ne $current} {
                error "test $name skipped inside test $current"
            }
            set current $name
            set result skipped
        } elseif {[regexp {^\S+:\tTotal\t(\d+)\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)$} $line - total good skipped bad]} {
            if {[llength $summary]} {
                error "two tcltest summaries"
            }
            set summary [list $total $good $skipped $bad]
            continue
        } else {
            continue
        }

        # Record the test that just ended
        if {[dict exists $outcomes $current]} {
            error "test $current occurs twice"
        }
        dict set outcomes $current $result
        dict incr counts $result
        set current ""
        set failing 0
    }

    if {$current ne ""} {
        error "test $current has no result"
    }
    if {![llength $summary]} {
        error "no tcltest summary"
    }
    lassign $summary total good skipped bad
    set found [list [dict get $counts passed] [dict get $counts skipped] [dict get $counts failed]]
    if {$found ne [list $good $skipped $bad] || $total != $good + $skipped + $bad} {
        error "report lists [join $found /] passed/skipped/failed, summary says $good/$skipped/$bad of $total"
    }
    return $outcomes
}

# Run one test file with its tcltest report in a file of its own
proc run_file {path} {
    close [file tempfile report]
    set status [catch {exec [info nameofexecutable] $path -verbose {body error pass skip start} -outfile $report 2>@1} output options]
    set text ""
    if {[file exists $report]} {
        set channel [open $report]
        set text [read $channel]
        close $channel
        file delete $report
    }

    # Print the test output, then the report without its start lines
    if {$output ne ""} {
        puts $output
    }
    set report [lsearch -all -inline -not -regexp [split [string trimright $text \n] \n] {^---- \S+ start$}]
    puts [join $report \n]

    set exit 0
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "did not run: $output"
        }
        set exit [lindex $code 2]
    }
    set outcomes [parse_report $text]
    if {$exit} {
        error "exited with status $exit"
    }
    return $outcomes
}

# Find the misses and test files
set listed [read_misses $list_file [expr {[llength $argv] == 2}]]
set files [lsort [glob -nocomplain -directory $folder -tails *.test]]
if {![llength $files]} {
    fail "no test files in $folder"
}

# Refuse entries for files that are not in the suite
dict for {file names} $listed {
    if {$file ni $files} {
        foreach name [dict keys $names] {
            fail "$file $name: listed, but $file is not a test file in $folder"
        }
    }
}

# Run each test file
foreach file $files {
    puts "== $file"
    flush stdout
    if {[catch {run_file [file join $folder $file]} outcomes]} {
        fail "$file: $outcomes"
        set outcomes [dict create]
    }
    set names [dict create]
    if {[dict exists $listed $file]} {
        set names [dict get $listed $file]
    }

    # Count each test, excusing only the listed failures
    dict for {name outcome} $outcomes {
        switch $outcome {
            passed {
                incr passed
                if {[dict exists $names $name]} {
                    fail "$file $name: listed miss passed; remove it from [file tail $list_file]"
                }
            }
            failed {
                if {[dict exists $names $name]} {
                    lappend misses "$file $name: [dict get $names $name]"
                } else {
                    fail "$file $name: failed"
                }
            }
            skipped {
                fail "$file $name: skipped, counted as a failure"
            }
        }
    }

    # Refuse entries for tests that did not run
    foreach name [dict keys $names] {
        if {![dict exists $outcomes $name]} {
            fail "$file $name: listed, but no test of that name ran in $file"
        }
    }
}

# Print the misses, the failures and the counts
if {[llength $misses]} {
    puts "listed misses:"
    foreach miss $misses {
        puts "  $miss"
    }
}
if {[llength $failures]} {
    puts "failures:"
    foreach failure $failures {
        puts "  $failure"
    }
}
puts "$passed passed, [llength $failures] failed"
exit [expr {[llength $failures] > 0}]
