# Characterisation report

namespace eval ovenwire::report {}

proc ovenwire::report::run_name {root} {
    set commit unknown
    catch {set commit [exec git -C $root rev-parse --short HEAD]}
    return "commit $commit, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, on [ovenwire::pool::cores] cores"
}

# Probe delays by state and point, for one edge
proc ovenwire::report::probes {path edge} {
    set found [dict create]
    foreach row [csv_rows $path "record,pin,related,edge,slew_ps,load_ff,value,state"] {
        lassign $row record - - row_edge slew load value state
        if {$record eq "probe" && $row_edge eq $edge} {
            dict set found $state "$slew $load" $value
        }
    }
    if {![dict size $found]} {
        error "$path holds no $edge probe"
    }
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
    set path [file join $build reports characterisation.md]
    ovenwire::files::remove $path
    set lines [list "# ICG characterisation" "" \
        "Written by bin/ovenwire report from build/char ([run_name $root])." "" \
        "## Side state of each arc" "" \
        "The delay tables hold the enabling state that was slowest at the grid's four corners and centre." "" \
        "| corner | cell | arc | state | spread between states |" "|---|---|---|---|---|"]
    set capacitance [list "" "## Pin capacitance" "" "| corner | cell | pin | rise (fF) | fall (fF) |" "|---|---|---|---|---|"]
    foreach corner [ovenwire::kit::corner_names] {
        foreach cell [dict keys $ovenwire::cells::table] {
            set csv [file join $build char $corner $cell.csv]
            if {![file exists $csv]} {
                lappend lines "| $corner | $cell | all | not characterised | |"
                continue
            }
            set data [ovenwire::liberty::read_characterisation $csv $cell]
            set entry [ovenwire::characterise::cell $cell]
            set pin [dict get $entry pin]
            set related [dict get $entry related]
            foreach edge {rise fall} {
                lappend lines [format "| %s | %s | %s to %s %s | %s | %.3f %% |" $corner $cell $related $pin $edge \
                    [dict get $data state $pin $related $edge] [spread [probes $csv $edge]]]
            }
            dict for {input edges} [dict get $data capacitance] {
                lappend capacitance [format "| %s | %s | %s | %.3f | %.3f |" $corner $cell $input [dict get $edges rise] [dict get $edges fall]]
            }
        }
    }
    ovenwire::files::write $path [join [concat $lines $capacitance] \n]\n
    return $path
}

# Row of one table whose share of the allowance is largest in size
proc ovenwire::report::worst_row {rows kind edge} {
    set worst ""
    foreach row $rows {
        lassign $row row_kind row_edge
        if {$row_kind ne $kind || $row_edge ne $edge} {
            continue
        }
        if {$worst eq "" || abs([lindex $row end]) > abs([lindex $worst end])} {
            set worst $row
        }
    }
    if {$worst eq ""} {
        error "no $kind $edge row to pick from"
    }
    return $worst
}

# Worst interpolation error between grid points, as a share of the allowance
proc ovenwire::report::grid {build root corners cells} {
    set path [file join $build reports grid.md]
    ovenwire::files::remove $path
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
                    lassign [worst_row $rows $kind $edge] - - slew load interpolated simulated share
                    set worst_all [expr {max($worst_all, abs($share))}]
                    lappend lines [format "| %s | %s | %s %s | %.2f | %g | %g | %.2f | %.2f |" $corner $cell $kind $edge $share $slew $load $interpolated $simulated]
                }
            }
        }
    }
    lappend lines "" [format "The largest share is %.2f." $worst_all]
    ovenwire::files::write $path [join $lines \n]\n
    return $path
}

proc ovenwire::report::csv_rows {path header} {
    return [lmap row [ovenwire::files::rows $path $header] {lindex $row 1}]
}

proc ovenwire::report::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {!$count} {
        error "median of no values"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc ovenwire::report::largest {values} {
    if {![llength $values]} {
        error "largest of no values"
    }
    return [tcl::mathfunc::max {*}[lmap value $values {expr {abs($value)}}]]
}

# Playback errors of the signoff command's arcs items, in percent, by cell and corner
proc ovenwire::report::playback {report} {
    package require json
    if {![file readable $report]} {
        error "$report is missing; run signoff on the fitted view first"
    }
    set channel [open $report]
    set data [json::json2dict [read $channel]]
    close $channel
    if {![dict exists $data checks arcs items]} {
        error "$report has no arcs items"
    }
    set found [dict create]
    foreach item [dict get $data checks arcs items] {
        if {![dict exists $item table_ps]} {
            if {[regexp {/(delay|slew)/} [dict get $item name]]} {
                error "$report: [dict get $item name] has no table value ([dict get $item status])"
            }
            continue
        }
        lassign [split [dict get $item name] /] cell corner
        set table [dict get $item table_ps]
        set values [dict get $item ngspice_ps]
        if {![llength $values]} {
            error "$report: [dict get $item name] has no ngspice value"
        }
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        set error 0.0
        if {$table < $low} {
            set error [expr {100.0 * ($table - $low) / $low}]
        } elseif {$table > $high} {
            set error [expr {100.0 * ($table - $high) / $high}]
        }
        dict lappend found "$cell $corner" $error
    }
    return $found
}

# Error histograms of the fitted drivers, and their table
proc ovenwire::report::drivers {build root corners} {
    set folder [file join $build reports drivers]
    set path [file join $build reports drivers.md]
    ovenwire::files::remove $folder $path
    file mkdir $folder
    set signoff [file join $build signoff drivers]
    set playback [playback [file join $signoff report.json]]
    set lines [list "# Fitted drivers" "" \
        "Written by bin/ovenwire drivers-report ([run_name $root]). Fit errors are the fitted source against the characterisation at every grid point. Playback errors are the fitted view's distance from the range that the signoff command's ngspice runs spanned at its own points (over side states and the ways into them), zero inside it, and kit errors are the fitted view against the kit's tables at every entry inside the kit's axes. All are in percent." "" \
        "| corner | cell | fit points | fit median | fit worst | playback points | playback worst | kit entries | kit median |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        set residuals [csv_rows [file join $build fit $corner drivers_residuals.csv] "cell,edge,slew_ps,load_ff,delay_error_pct,slew_error_pct"]
        set kit [csv_rows [file join $signoff models reference.$corner.csv] "cell,arc,timing_type,table,index,own_ps,kit_ps"]
        foreach cell [lsort -unique [lmap row $residuals {lindex $row 0}]] {
            set fit_errors {}
            foreach row $residuals {
                if {[lindex $row 0] eq $cell} {
                    lappend fit_errors [lindex $row 4] [lindex $row 5]
                }
            }
            set kit_errors {}
            foreach row $kit {
                if {[lindex $row 0] eq $cell} {
                    lappend kit_errors [expr {100.0 * ([lindex $row 5] - [lindex $row 6]) / [lindex $row 6]}]
                }
            }
            if {![dict exists $playback "$cell $corner"] || ![llength $kit_errors]} {
                error "the signoff command's report has no playback or kit entries for $cell at $corner"
            }
            set back [dict get $playback "$cell $corner"]
            lappend lines [format "| %s | %s | %d | %.2f | %.2f | %d | %.2f | %d | %.2f |" $corner $cell \
                [llength $fit_errors] [median [lmap value $fit_errors {expr {abs($value)}}]] [largest $fit_errors] \
                [llength $back] [largest $back] [llength $kit_errors] [median [lmap value $kit_errors {expr {abs($value)}}]]]
            histogram [file join $folder ${cell}_$corner] "$cell at $corner" $fit_errors $back $kit_errors
        }
    }
    ovenwire::files::write $path [join $lines \n]\n
    return $path
}

# One PNG with the three error distributions, drawn by gnuplot
proc ovenwire::report::histogram {stem title fit back kit} {
    foreach {name values} [list fit $fit playback $back kit $kit] {
        ovenwire::files::write $stem.$name.dat [join $values \n]\n
    }
    set script [join [list \
        "set terminal png size 900,500 noenhanced" \
        "set output '$stem.png'" \
        "set title '$title: error distributions (percent)'" \
        "set xlabel 'error (%)'" \
        "set ylabel 'count'" \
        "set style fill solid 0.5" \
        "width = 0.5" \
        "bin(x) = width * floor(x / width) + width / 2.0" \
        "plot '$stem.fit.dat' using (bin(\$1)):(1.0) smooth freq with boxes title 'fit against characterisation', \\" \
        "     '$stem.kit.dat' using (bin(\$1)):(1.0) smooth freq with boxes title 'view against kit tables', \\" \
        "     '$stem.playback.dat' using (bin(\$1)):(1.0) smooth freq with boxes title 'signoff playback'"] \n]
    ovenwire::files::write $stem.gp $script\n
    exec gnuplot $stem.gp
    if {![file exists $stem.png]} {
        error "gnuplot wrote no $stem.png"
    }
    return $stem.png
}
