# Local ngspice pool

namespace eval ovenwire::pool {
    variable running [dict create]
    variable done 0
}

proc ovenwire::pool::cores {} {
    if {[info exists ::env(OVENWIRE_JOBS)] && [string is integer -strict $::env(OVENWIRE_JOBS)]} {
        return [expr {max(1, $::env(OVENWIRE_JOBS))}]
    }
    if {![catch {exec nproc} count] && [string is integer -strict $count]} {
        return $count
    }
    return 1
}

# Worker folder with its own start-up file, one thread a run
proc ovenwire::pool::worker {root index} {
    set folder [file join $root worker-$index]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ng_nomodcheck"
    puts $channel "osdi [ovenwire::kit::osdi]"
    close $channel
    return $folder
}

proc ovenwire::pool::finished {channel job} {
    variable running
    variable done
    read $channel
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        set status 0
        if {[catch {close $channel} message options]} {
            set status 1
        }
        dict set running $job status $status
        incr done
    }
}

# Stderr is a terminal only when test -t 2 says so
proc ovenwire::pool::terminal {} {
    return [expr {![catch {exec test -t 2 2>@stderr}]}]
}

# Whole progress lines at each tenth of the runs, which includes the last one
proc ovenwire::pool::report_at {done total {previous ""}} {
    if {$previous eq ""} {
        set previous [expr {$done - 1}]
    }
    return [expr {10 * $done / $total > 10 * $previous / $total}]
}

# Run every deck of the list, with at most one ngspice a core
proc ovenwire::pool::run {decks root {label "runs"}} {
    variable running
    variable done
    set running [dict create]
    set done 0
    set workers [expr {min([cores], max(1, [llength $decks]))}]
    set free {}
    for {set index 0} {$index < $workers} {incr index} {
        lappend free [worker $root $index]
    }

    set queue $decks
    set started 0
    set total [llength $decks]
    set results [dict create]
    set busy [dict create]
    set terminal [terminal]
    set reported 0
    while {[llength $queue] || [dict size $busy]} {
        while {[llength $queue] && [llength $free]} {
            set deck [lindex $queue 0]
            set queue [lrange $queue 1 end]
            set folder [lindex $free 0]
            set free [lrange $free 1 end]
            set log [file rootname $deck].log
            set channel [open |[list sh -c "cd [list $folder] && exec ngspice -b [list [file normalize $deck]] > [list [file normalize $log]] 2>&1"] r]
            fconfigure $channel -blocking 0
            dict set running $deck [dict create folder $folder]
            dict set busy $deck $folder
            fileevent $channel readable [list ovenwire::pool::finished $channel $deck]
            incr started
        }
        set before $done
        while {$done == $before} {
            vwait ovenwire::pool::done
        }
        foreach deck [dict keys $busy] {
            if {[dict exists $running $deck status]} {
                lappend free [dict get $busy $deck]
                dict unset busy $deck
                dict set results $deck [dict get $running $deck status]
            }
        }

        # Report progress in place on a terminal, in whole lines in a log
        set finished [dict size $results]
        if {$terminal} {
            puts -nonewline stderr "\r$label: $finished of $total"
            flush stderr
        } elseif {[report_at $finished $total $reported]} {
            puts stderr "$label: $finished of $total"
            set reported $finished
        }
    }
    if {$terminal} {
        puts stderr ""
    }
    return $results
}

# Log text, or an error for a run that did not finish
proc ovenwire::pool::log {deck status} {
    set path [file rootname $deck].log
    if {![file readable $path]} {
        error "no log for [file tail $deck]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {$status != 0} {
        error "ngspice exited with an error on [file tail $deck]"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|no such command} $line]
            && ![regexp -nocase {error: measure} $line]} {
            error "ngspice failed on [file tail $deck]: [string trim $line]"
        }
    }
    return $text
}

# Run a deck for every job, again with twice the window where the reader's error matches the
# pattern, at most a count of times; the results and the failures, each by job
proc ovenwire::pool::run_jobs {jobs make read pattern retries folder label} {
    set results [dict create]
    set failures [dict create]
    set pending $jobs
    for {set attempt 0} {$attempt <= $retries && [llength $pending]} {incr attempt} {
        set decks [dict create]
        foreach job $pending {
            dict set decks [{*}$make $job [expr {2 ** $attempt}]] $job
        }
        set statuses [run [dict keys $decks] [file join $folder pool] $label]
        set pending {}
        dict for {deck job} $decks {
            if {[catch {{*}$read $job [log $deck [dict get $statuses $deck]]} found]} {
                dict set failures $job $found
                if {[string match $pattern $found]} {
                    lappend pending $job
                }
                continue
            }
            dict unset failures $job
            dict set results $job $found
        }
    }
    return [list $results $failures]
}
