# Test runner
set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set misses {}

# Listed misses stay in the suite and are reported, but do not fail the run
set listed [dict create]
set list_file [file join $folder misses]
if {[file exists $list_file]} {
    set channel [open $list_file]
    foreach line [split [read $channel] \n] {
        if {[regexp {^(\S+)\s+(.*)$} $line - name reason] && ![string match {#*} $name]} {
            dict set listed $name $reason
        }
    }
    close $channel
}

foreach file [lsort [glob -directory $folder *.test]] {
    puts "== [file tail $file]"
    flush stdout
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output - total good skipped bad]} {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    if {$skipped} {
        puts "[file tail $file]: $skipped skipped, counted as failures"
        incr failed $skipped
    }
    incr passed $good
    foreach name [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {[string match ====* $name]} {
            continue
        }
        if {[dict exists $listed $name]} {
            lappend misses "$name: [dict get $listed $name]"
        } else {
            incr failed
        }
    }
}

if {[llength $misses]} {
    puts "listed misses:"
    foreach miss $misses {
        puts "  $miss"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
