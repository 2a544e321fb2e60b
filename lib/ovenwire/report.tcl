# Characterisation report

namespace eval ovenwire::report {}

proc ovenwire::report::run_name {root} {
    set commit unknown
    catch {set commit [exec git -C $root rev-parse --short HEAD]}
    return "commit $commit, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, on [ovenwire::pool::cores] cores"
}

# Probe delays by state and point, for one edge
proc ovenwire::report::probes {path edge} {
    set channel [open $path]
    set found [dict create]
    foreach line [split [read $channel] \n] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq "probe" && [lindex $fields 3] eq $edge} {
            dict set found [lindex $fields 7] "[lindex $fields 4] [lindex $fields 5]" [lindex $fields 6]
        }
    }
    close $channel
    return $found
}

# Largest spread of delay between side states over the probe points, in percent
proc ovenwire::report::spread {probes} {
    set worst 0.0
    set states [dict keys $probes]
    foreach point [dict keys [dict get $probes [lindex $states 0]]] {
        set delays [lmap state $states {dict get $probes $state $point}]
        set low [tcl::mathfunc::min {*}$delays]
        set high [tcl::mathfunc::max {*}$delays]
        set worst [expr {max($worst, 100.0 * ($high - $low) / $low)}]
    }
    return $worst
}

proc ovenwire::report::write {build root} {
    set lines [list "# ICG characterisation" "" \
        "Written by bin/ovenwire report from build/char ([run_name $root])." "" \
        "## Side state of each arc" "" \
        "The delay tables hold the enabling state that was slowest at the grid's four corners and centre." "" \
        "| corner | cell | arc | state | spread between states |" "|---|---|---|---|---|"]
    set capacitance [list "" "## Pin capacitance" "" "| corner | cell | pin | rise (fF) | fall (fF) |" "|---|---|---|---|---|"]
    foreach corner [ovenwire::kit::corner_names] {
        foreach cell [dict keys $ovenwire::cells::table] {
            set path [file join $build char $corner $cell.csv]
            if {![file exists $path]} {
                lappend lines "| $corner | $cell | all | not characterised | |"
                continue
            }
            set data [ovenwire::liberty::read_characterisation $path]
            set entry [ovenwire::characterise::cell $cell]
            set pin [dict get $entry pin]
            set related [dict get $entry related]
            foreach edge {rise fall} {
                lappend lines [format "| %s | %s | %s to %s %s | %s | %.3f %% |" $corner $cell $related $pin $edge \
                    [dict get $data state $pin $related $edge] [spread [probes $path $edge]]]
            }
            dict for {input edges} [dict get $data capacitance] {
                lappend capacitance [format "| %s | %s | %s | %.3f | %.3f |" $corner $cell $input [dict get $edges rise] [dict get $edges fall]]
            }
        }
    }
    set path [file join $build reports characterisation.md]
    ovenwire::characterise::write_file $path [join [concat $lines $capacitance] \n]\n
    return $path
}

# Worst interpolation error between grid points, as a share of the allowance
proc ovenwire::report::grid {build root corners cells} {
    set lines [list "# Interpolation between grid points" "" \
        "Written by bin/ovenwire study ([run_name $root]). Every grid cell's middle, in both axes at once, was simulated and compared with bilinear interpolation of the written table. The allowance is 5 % or 2 ps, whichever is larger, and a share above 1 misses it." "" \
        "| corner | cell | table | worst share of the allowance | at slew (ps) | at load (fF) | table (ps) | ngspice (ps) |" \
        "|---|---|---|---|---|---|---|---|"]
    set worst_all 0.0
    foreach corner $corners {
        foreach cell $cells {
            set rows [ovenwire::table::study $cell $corner $build]
            foreach kind {delay transition} {
                foreach edge {rise fall} {
                    set worst ""
                    foreach row $rows {
                        lassign $row row_kind row_edge slew load interpolated simulated share
                        if {$row_kind ne $kind || $row_edge ne $edge} {
                            continue
                        }
                        if {$worst eq "" || abs($share) > abs([lindex $worst end])} {
                            set worst $row
                        }
                    }
                    lassign $worst - - slew load interpolated simulated share
                    set worst_all [expr {max($worst_all, abs($share))}]
                    lappend lines [format "| %s | %s | %s %s | %.2f | %g | %g | %.2f | %.2f |" $corner $cell $kind $edge $share $slew $load $interpolated $simulated]
                }
            }
        }
    }
    lappend lines "" [format "The largest share is %.2f." $worst_all]
    set path [file join $build reports grid.md]
    ovenwire::characterise::write_file $path [join $lines \n]\n
    return $path
}
