# Characterisation report

namespace eval ovenwire::report {}

proc ovenwire::report::run_name {root} {
    set commit unknown
    catch {set commit [exec git -C $root rev-parse --short HEAD]}
    return "commit $commit, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC, on [ovenwire::pool::cores] cores"
}

# Probe delays of one arc by state and point, for one edge
proc ovenwire::report::probes {path pin related edge} {
    set found [dict create]
    foreach row [csv_rows $path "record,pin,related,edge,slew_ps,load_ff,value,state"] {
        lassign $row record row_pin row_related row_edge slew load value state
        if {$record eq "probe" && $row_pin eq $pin && $row_related eq $related && $row_edge eq $edge} {
            dict set found $state "$slew $load" $value
        }
    }
    if {![dict size $found]} {
        error "$path holds no $edge probe of $related to $pin"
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
    set lines [list "# Characterisation" "" \
        "Written by bin/ovenwire report from build/char ([run_name $root])." "" \
        "## Side state of each arc" "" \
        "The delay tables hold the side state that was slowest at the grid's four corners and centre. An arc with one state has no spread." "" \
        "| corner | cell | arc | state | spread between states |" "|---|---|---|---|---|"]
    set capacitance [list "" "## Pin capacitance" "" \
        "The largest capacitance over the pin's states is written, and the spread is the range over them." "" \
        "| corner | cell | pin | rise (fF) | fall (fF) | spread over states |" "|---|---|---|---|---|---|"]
    foreach corner [ovenwire::kit::corner_names] {
        foreach cell [dict keys $ovenwire::cells::table] {
            set csv [file join $build char $corner $cell.csv]
            if {![file exists $csv]} {
                lappend lines "| $corner | $cell | all | not characterised | |"
                continue
            }
            set data [ovenwire::liberty::read_characterisation $csv $cell]
            foreach arc [ovenwire::characterise::arcs $cell] {
                set pin [dict get $arc pin]
                set related [dict get $arc related]
                foreach edge {rise fall} {
                    set spread [expr {[llength [dict get $arc states]] > 1 ? [format "%.3f %%" [spread [probes $csv $pin $related $edge]]] : "one state"}]
                    lappend lines [format "| %s | %s | %s to %s %s | %s | %s |" $corner $cell $related $pin $edge \
                        [dict get $data state $pin $related $edge] $spread]
                }
            }
            dict for {input edges} [dict get $data capacitance] {
                set spread "one state"
                if {[dict exists $data pincap $input]} {
                    set spread [join [lmap edge {rise fall} {
                        set values [dict values [dict get $data pincap $input $edge]]
                        format "%s %.3f to %.3f" $edge [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]
                    }] ", "]
                }
                lappend capacitance [format "| %s | %s | %s | %.3f | %.3f | %s |" $corner $cell $input [dict get $edges rise] [dict get $edges fall] $spread]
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
            dict for {arc rows} [ovenwire::table::study $cell $corner $build] {
                foreach kind {delay transition} {
                    foreach edge {rise fall} {
                        lassign [worst_row $rows $kind $edge] - - slew load interpolated simulated share
                        set worst_all [expr {max($worst_all, abs($share))}]
                        lappend lines [format "| %s | %s | %s, %s %s | %.2f | %g | %g | %.2f | %.2f |" $corner $cell $arc $kind $edge $share $slew $load $interpolated $simulated]
                    }
                }
            }
        }
    }
    lappend lines "" [format "The largest share is %.2f." $worst_all]
    ovenwire::files::write $path [join $lines \n]\n
    return $path
}

# The ladder study of each net at each corner
proc ovenwire::report::ladder {stack nets corners build root} {
    set path [file join $build reports ladder.md]
    ovenwire::files::remove $path
    set lines [list "# Ladder sections and abstol" "" \
        "Written by bin/ovenwire ladder-study ([run_name $root]). Each net was run hot as the ladder of the tests (40 pi sections, abstol 1e-10 A), again with 100 sections, and again with 40 sections at ngspice's default abstol of 1e-12 A. A change is the largest relative change of any of the eight figures (delay to the driver pin and to the load pin, and both pins' slew, for each edge), and the times are each run's wall time on one thread." "" \
        "| corner | net | load | 100 sections | abstol 1e-12 A | time (s) | time, 100 sections (s) | time, 1e-12 A (s) |" "|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        foreach row [ovenwire::ladder::study $stack $nets $corner $build] {
            lassign $row name load sections abstol base fine default
            lappend lines [format "| %s | %s | %s | %.4f %% | %.4f %% | %.1f | %.1f | %.1f |" $corner $name $load \
                [expr {100.0 * $sections}] [expr {100.0 * $abstol}] $base $fine $default]
        }
    }
    ovenwire::files::write $path [join $lines \n]\n
    return $path
}

# Largest relative change of any figure of one run against the same figure of a reference run
proc ovenwire::report::largest_change {figures reference} {
    if {![dict size $reference]} {
        error "no figure to compare"
    }
    set largest 0.0
    dict for {key value} $reference {
        if {![dict exists $figures $key]} {
            error "figure $key is missing from the run compared"
        }
        set largest [expr {max($largest, abs([dict get $figures $key] - $value) / abs($value))}]
    }
    return $largest
}

# Each arc's probe points run at the decks' abstol and again at ngspice's default, with the
# largest change of any delay or slew and the run time of each set
proc ovenwire::report::abstol {build root corners cells} {
    set path [file join $build reports abstol.md]
    ovenwire::files::remove $path
    set lines [list "# The decks' abstol against ngspice's default" "" \
        "Written by bin/ovenwire abstol ([run_name $root]). Every arc of each cell was run at the grid's four corners and centre, in the state that its characterisation chose for the rise edge, with the decks' abstol of 1e-10 A and again with ngspice's default of 1e-12 A. The change is the largest over the delays and slews of both edges of the runs that gave a value at both, and the times are the wall times of each set in the pool, one thread a run." "" \
        "| corner | cell | runs | runs with no value at 1e-12 A | largest change | time at 1e-10 A (s) | time at 1e-12 A (s) |" "|---|---|---|---|---|---|---|"]
    set worst 0.0
    foreach corner $corners {
        set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
        set vdd [dict get $header operating_conditions voltage]
        foreach cell $cells {
            set data [ovenwire::liberty::read_characterisation [file join $build char $corner $cell.csv] $cell]
            set netlist [file join $build netlist $cell.sp]
            set folder [file join $build abstol $corner $cell]
            file delete -force $folder

            # Write each deck twice, the second at the default abstol
            set pairs {}
            foreach arc [ovenwire::characterise::arcs $cell] {
                set text [dict get $data state [dict get $arc pin] [dict get $arc related] rise]
                set state [ovenwire::characterise::state_of $cell $arc $text]
                foreach point [ovenwire::characterise::probe_points $cell] {
                    lassign $point slew load
                    set deck [ovenwire::characterise::arc_deck $cell $corner $header $netlist $arc [expr {$slew * 1e-12}] [expr {$load * 1e-15}] $state $folder]
                    set default [file rootname $deck]_default.sp
                    ovenwire::files::write $default [string map {abstol=1e-10 abstol=1e-12} [ovenwire::files::text $deck]]
                    lappend pairs [list $arc $deck $default]
                }
            }

            # Time each set in its own pool run
            set seconds {}
            foreach index {1 2} {
                set decks [lmap pair $pairs {lindex $pair $index}]
                set start [clock milliseconds]
                set statuses($index) [ovenwire::pool::run $decks [file join $folder pool] "$cell $corner abstol"]
                lappend seconds [expr {([clock milliseconds] - $start) / 1000.0}]
            }
            # Compare the runs that gave a value at both, and count those that gave none at the default
            set largest ""
            set missing {}
            foreach pair $pairs {
                lassign $pair arc deck default
                set edges [ovenwire::characterise::edges $cell $arc]
                set clocked [ovenwire::characterise::clocked $arc]
                set own [ovenwire::characterise::read_arc [ovenwire::pool::log $deck [dict get $statuses(1) $deck]] $edges $vdd $clocked]
                if {[catch {ovenwire::characterise::read_arc [ovenwire::pool::log $default [dict get $statuses(2) $default]] $edges $vdd $clocked} base]} {
                    lappend missing $base
                    continue
                }
                set change [largest_change $own $base]
                if {$largest eq "" || $change > $largest} {
                    set largest $change
                }
            }
            set shown [expr {$largest eq "" ? "no run to compare" : [format "%.4f %%" [expr {100.0 * $largest}]]}]
            if {$largest ne ""} {
                set worst [expr {max($worst, $largest)}]
            }
            set none [expr {[llength $missing] ? "[llength $missing] ([lindex $missing 0])" : "0"}]
            lappend lines [format "| %s | %s | %d | %s | %s | %.1f | %.1f |" $corner $cell [llength $pairs] $none $shown {*}$seconds]
        }
    }
    lappend lines "" [format "The largest change is %.4f %%." [expr {100.0 * $worst}]]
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

# The signoff command's report.json as a dict, refusing a file that is not a JSON object
proc ovenwire::report::read_report {report} {
    package require json
    if {![file readable $report]} {
        error "$report is missing; run signoff on the fitted view first"
    }
    set text [ovenwire::files::text $report]
    if {[catch {json::json2dict $text} data]} {
        error "$report is not JSON that can be read ($data); run signoff on the fitted view again"
    }
    if {[string index [string trimleft $text] 0] ne "\{"} {
        error "$report holds no JSON object"
    }
    return $data
}

# A dict, or an error that names what it is
proc ovenwire::report::object {value what keys} {
    if {[catch {dict size $value}]} {
        error "$what is not a JSON object"
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            error "$what has no $key"
        }
    }
    return $value
}

# Refuse a report that did not judge the build's driver view of every corner, as it now stands
proc ovenwire::report::judged {report build corners} {
    package require sha256
    set data [object [read_report $report] $report {name inputs}]
    set inputs [object [dict get $data inputs] "$report: its inputs" {}]
    foreach corner $corners {
        set view [ovenwire::drivers::view $build $corner]
        if {![file readable $view]} {
            error "$view is missing; run the fit stage first"
        }

        # Find the view among the inputs by its last three parts, since signoff names them from its own root
        set tail [lrange [file split $view] end-2 end]
        set sums [dict values [dict filter $inputs script {path sum} {expr {[lrange [file split $path] end-2 end] eq $tail}}]]
        if {![llength $sums]} {
            error "$report judged no [file join {*}$tail]; it is the report of signoff run '[dict get $data name]' on another view"
        }
        set own [sha2::sha256 -hex -filename $view]
        foreach sum $sums {
            if {$sum ne $own} {
                error "$report judged another [file join {*}$tail] than $view (sha256 $sum, now $own); run signoff on the current view"
            }
        }
    }

    # Refuse a comparison with the kit that did not run whole
    items $report $data reference
    return $data
}

# Items of one check of the signoff command's report, refusing any in error
proc ovenwire::report::items {report data check} {
    if {[catch {dict exists $data checks $check items} found] || !$found} {
        error "$report has no $check items"
    }
    set items {}
    set seen [dict create]
    set number 0
    foreach item [dict get $data checks $check items] {
        incr number
        set item [object $item "$report: $check item $number" {name status}]
        set name [dict get $item name]
        if {[dict exists $seen $name]} {
            error "$report: $check item $number repeats $name, first given as item [dict get $seen $name]; run signoff again"
        }
        dict set seen $name $number
        if {[dict get $item status] eq "error"} {
            set text [expr {[dict exists $item text] ? [dict get $item text] : "no text"}]
            error "$report: $name is in error ($text); run signoff again once it runs"
        }
        lappend items $item
    }
    return $items
}

# Cell, corner, and for a delay or slew item its table's name, of an arcs item CELL/CORNER/..., refusing a
# corner that the kit does not have
proc ovenwire::report::item_place {report name} {
    set parts [split $name /]
    if {[llength $parts] < 3} {
        error "$report: $name is not an arcs item of the form CELL/CORNER/..."
    }
    lassign $parts cell corner kind
    if {$corner ni [ovenwire::kit::corner_names]} {
        error "$report: $name names corner '$corner', which is not one of [join [ovenwire::kit::corner_names] {, }]"
    }
    set table ""
    if {$kind in {delay slew}} {
        if {![regexp {^([^/]+/[^/]+/(?:delay|slew)/[^/]+/(?:rise|fall))(?:/between|/bend[0-9]+)?$} $name - table]} {
            error "$report: $name is not a $kind item of the form CELL/CORNER/$kind/ARC/EDGE, with /between or /bendN after it where it lies off the grid"
        }
    }
    return [list $cell $corner $table]
}

# The tables of a driver view, each by the name of the signoff command's item on a grid point, and its cells
# The signoff command names an arc RELATED-PIN, with @WHEN after it where the group has a condition, and
# the items of its cell_EDGE table CELL/CORNER/delay/ARC/EDGE and of its EDGE_transition table CELL/CORNER/slew/ARC/EDGE.
proc ovenwire::report::view_tables {view corner} {
    set text [ovenwire::files::text $view "driver view"]
    set index 0
    if {[catch {ovenwire::liberty::reader::statements [ovenwire::liberty::reader::tokens $text] index} top]} {
        error "$view $top; run the fit stage again"
    }
    set libraries [ovenwire::liberty::reader::matching $top group library]
    if {[llength $libraries] != 1 || [llength $top] != 1} {
        error "$view does not hold exactly one library group; run the fit stage again"
    }

    set tables [dict create]
    set cells {}
    foreach group [ovenwire::liberty::reader::matching [dict get [lindex $libraries 0] body] group cell] {
        set cell [lindex [dict get $group arguments] 0]
        if {$cell in $cells} {
            error "$view line [dict get $group line] gives cell $cell a second time; run the fit stage again"
        }
        lappend cells $cell
        foreach pin [ovenwire::liberty::reader::matching [dict get $group body] group pin] {
            set output [lindex [dict get $pin arguments] 0]
            foreach timing [ovenwire::liberty::reader::matching [dict get $pin body] group timing] {
                set body [dict get $timing body]
                set related [ovenwire::liberty::reader::matching $body simple related_pin]
                if {[llength $related] != 1} {
                    error "$view line [dict get $timing line]: a timing group of $cell pin $output gives [llength $related] related_pin attributes, not one"
                }
                set condition ""
                foreach when [ovenwire::liberty::reader::matching $body simple when] {
                    set condition "@[regsub -all {\s+} [string map {* &} [regsub -all {\s*([^\w\s])\s*} [dict get $when value] {\1}]] _]"
                }
                foreach from [dict get [lindex $related 0] value] {
                    foreach {form kind edge} {cell_rise delay rise cell_fall delay fall rise_transition slew rise fall_transition slew fall} {
                        foreach table [ovenwire::liberty::reader::matching $body group $form] {
                            set name $cell/$corner/$kind/$from-$output$condition/$edge
                            if {[dict exists $tables $name]} {
                                error "$view line [dict get $table line]: $cell gives $form of $from to $output a second time; run the fit stage again"
                            }
                            dict set tables $name "$form table of $cell from $from to $output"
                        }
                    }
                }
            }
        }
    }
    return [list $tables $cells]
}

# Refuse an arcs item of no table or cell of the view, and require the signoff command's items of every
# table, on a grid point and between grid points
proc ovenwire::report::covered {report data build corners} {
    set names [lmap item [items $report $data arcs] {dict get $item name}]
    foreach corner $corners {
        set view [ovenwire::drivers::view $build $corner]
        lassign [view_tables $view $corner] tables cells
        if {![dict size $tables]} {
            error "$view holds no delay or transition table; run the fit stage again"
        }
        foreach name $names {
            lassign [item_place $report $name] cell place table
            if {$place ne $corner} {
                continue
            }
            if {$cell ni $cells} {
                error "$report: $name is of cell $cell, which $view does not hold; run signoff on the current view"
            }
            if {$table ne "" && ![dict exists $tables $table]} {
                error "$report: $name is of no table of $view; run signoff on the current view"
            }
        }
        dict for {table what} $tables {
            foreach name [list $table $table/between] {
                if {$name ni $names} {
                    error "$report has no item $name, which signoff writes for the $what in $view; run signoff on the current view"
                }
            }
        }
    }
}

# Playback errors of the signoff command's arcs items, in percent, by cell and corner
proc ovenwire::report::playback {report} {
    set found [dict create]
    foreach item [items $report [read_report $report] arcs] {
        set name [dict get $item name]
        set where "$report: $name"
        lassign [item_place $report $name] cell corner tabled
        if {![dict exists $item table_ps]} {
            if {$tabled ne ""} {
                error "$where has no table value"
            }
            continue
        }
        set table [ovenwire::values::finite [dict get $item table_ps] "$where: table_ps"]
        if {![dict exists $item ngspice_ps] || ![llength [dict get $item ngspice_ps]]} {
            error "$where has no ngspice value"
        }
        set values [lmap value [dict get $item ngspice_ps] {ovenwire::values::finite $value "$where: ngspice_ps"}]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        if {$low <= 0} {
            error "$where: ngspice_ps holds $low, not above zero"
        }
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

# Errors of the view against the kit's tables, in percent, by cell
proc ovenwire::report::kit_errors {path} {
    set found [dict create]
    foreach row [ovenwire::files::rows $path "cell,arc,timing_type,table,index,own_ps,kit_ps"] {
        lassign $row number fields
        set where "$path line $number"
        lassign $fields cell arc type table index own kit
        set own [ovenwire::values::finite $own "$where: own_ps"]
        set kit [ovenwire::values::finite $kit "$where: kit_ps"]
        if {$kit == 0} {
            error "$where: kit_ps is 0, which gives no relative error"
        }
        dict lappend found $cell [expr {100.0 * ($own - $kit) / $kit}]
    }
    return $found
}

# Errors of the ramp fit at every grid point of every driver that the current source fits, by cell
proc ovenwire::report::residuals {path source sources} {
    set found [dict create]
    set seen [dict create]
    foreach row [ovenwire::files::rows $path "cell,edge,slew_ps,load_ff,delay_error_pct,slew_error_pct"] {
        lassign $row number fields
        set where "$path line $number"
        lassign $fields cell edge slew load delay_error slew_error
        if {![dict exists $sources $cell]} {
            error "$where: '$cell' is not a driver that $source fits"
        }
        if {$edge ni {rise fall}} {
            error "$where: edge '$edge' is neither rise nor fall"
        }

        # Refuse a point off the cell's axes, or given twice
        set entry [ovenwire::characterise::cell $cell]
        set slew [format %g [ovenwire::values::finite $slew "$where: slew_ps"]]
        set load [format %g [ovenwire::values::finite $load "$where: load_ff"]]
        if {$slew ni [lmap value [dict get $entry slew] {format %g $value}]} {
            error "$where: slew $slew ps is not on ${cell}'s axis"
        }
        if {$load ni [lmap value [dict get $entry load] {format %g $value}]} {
            error "$where: load $load fF is not on ${cell}'s axis"
        }
        set key [list $cell $edge $slew $load]
        if {[dict exists $seen $key]} {
            error "$where repeats $cell $edge at slew $slew ps, load $load fF, first given at line [dict get $seen $key]"
        }
        dict set seen $key $number
        dict lappend found $cell [ovenwire::values::finite $delay_error "$where: delay_error_pct"] \
            [ovenwire::values::finite $slew_error "$where: slew_error_pct"]
    }

    # Require every grid point of every fitted driver
    foreach cell [dict keys $sources] {
        if {![dict exists $found $cell]} {
            error "$path holds no residual of $cell, which $source fits"
        }
        set entry [ovenwire::characterise::cell $cell]
        foreach edge {rise fall} {
            foreach slew [dict get $entry slew] {
                foreach load [dict get $entry load] {
                    if {![dict exists $seen [list $cell $edge [format %g $slew] [format %g $load]]]} {
                        error "$path holds no $edge residual of $cell at slew $slew ps, load $load fF"
                    }
                }
            }
        }
    }
    return $found
}

# Error histograms of the fitted drivers, and their table
proc ovenwire::report::drivers {build root corners} {
    set folder [file join $build reports drivers]
    set path [file join $build reports drivers.md]
    ovenwire::files::remove $folder $path
    set signoff [file join $build signoff drivers]
    set report [file join $signoff report.json]
    set data [judged $report $build $corners]
    set playback [playback $report]
    covered $report $data $build $corners
    file mkdir $folder
    set lines [list "# Driver views" "" \
        "Written by bin/ovenwire drivers-report ([run_name $root]). The driver view is the current source. Its worst error on the grid loads of each slew, as a share of the specification's allowance of 5 % or 2 ps, is the largest in size over the slews and edges of build/fit/CORNER/source.csv. Ramp errors are the fitted ramp source, which gives the paper's Rs and the net derate, against the characterisation at every grid point. Playback errors are the view's distance from the range that the signoff command's ngspice runs spanned at its own points (over side states and the ways into them), zero inside it, and kit errors are the view against the kit's tables at every entry inside the kit's axes. The errors are in percent." "" \
        "| corner | cell | current source worst share | ramp points | ramp median | ramp worst | playback points | playback worst | kit entries | kit median |" \
        "|---|---|---|---|---|---|---|---|---|---|"]
    set ramps {}
    foreach corner $corners {
        set source [file join $build fit $corner source.csv]
        set sources [ovenwire::drivers::fresh $source $corner $build ovenwire::drive::read_fits 1]

        # Require the ramp fit of every driver that the current source fits, and of no other
        set parameters [file join $build fit $corner drivers.csv]
        set fitted [lsort [dict keys [ovenwire::drivers::fresh $parameters $corner $build ovenwire::drivers::read_fits]]]
        if {$fitted ne [lsort [dict keys $sources]]} {
            error "$parameters fits [join $fitted {, }] but $source fits [join [lsort [dict keys $sources]] {, }]; run the fit stage again"
        }
        lappend ramps $corner $parameters

        set points [file join $build fit $corner drivers_residuals.csv]
        set residuals [ovenwire::drivers::fresh $points $corner $build [list apply {{source sources path} {
            ovenwire::report::residuals $path $source $sources
        }} $source $sources]]
        set reference [file join $signoff models reference.$corner.csv]
        set kit [kit_errors $reference]
        foreach cell [lsort [dict keys $sources]] {
            set fit_errors [dict get $residuals $cell]
            if {![dict exists $playback "$cell $corner"]} {
                error "$report has no playback entry of $cell at $corner"
            }
            if {![dict exists $kit $cell]} {
                error "$reference has no kit entry of $cell"
            }
            set back [dict get $playback "$cell $corner"]
            set kit_errors [dict get $kit $cell]
            set shares {}
            dict for {edge slews} [dict get $sources $cell] {
                dict for {slew fit} $slews {
                    lappend shares [dict get $fit worst]
                }
            }
            lappend lines [format "| %s | %s | %.2f | %d | %.2f | %.2f | %d | %.2f | %d | %.2f |" $corner $cell [largest $shares] \
                [llength $fit_errors] [median [lmap value $fit_errors {expr {abs($value)}}]] [largest $fit_errors] \
                [llength $back] [largest $back] [llength $kit_errors] [median [lmap value $kit_errors {expr {abs($value)}}]]]
            histogram [file join $folder ${cell}_$corner] "$cell at $corner" $fit_errors $back $kit_errors
        }
    }

    # The paper's single Rs beside the ramp's fitted Rs and Cp
    lappend lines "" "## Source resistance" "" \
        "The paper's Rs is the large-load slope of the characterised delay over ln 2. The ramp's Rs and Cp are its fitted values (build/fit/CORNER/drivers.csv)." "" \
        "| corner | cell | edge | slew (ps) | paper's Rs (ohm) | ramp Rs (ohm) | ramp Cp (fF) |" "|---|---|---|---|---|---|---|"
    foreach {corner parameters} $ramps {
        foreach row [csv_rows $parameters $ovenwire::fit::columns] {
            lassign $row cell edge slew t0 delta0 k rs cp paper_rs
            lappend lines [format "| %s | %s | %s | %g | %.0f | %.0f | %.3f |" $corner $cell $edge $slew $paper_rs $rs $cp]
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
