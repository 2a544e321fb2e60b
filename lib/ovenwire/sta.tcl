# OpenSTA's view of the sample nets

namespace eval ovenwire::sta {
    # Half a period is 3 ns, so each load pin's edge ends before the next clock edge: the longest,
    # x4_m4_480 at ss, arrives at 0.54 ns with a 1.46 ns slew. Both edges reach the input port at
    # 0 ps, the fall edge through a source latency of minus half the period, because OpenSTA keeps
    # arrivals in single precision, which resolves 6e-5 ps below 1 ns and only 2.4e-4 ps at 3 ns.
    variable period_ps 6000.0
    variable views {hot derated sdf tref}
    variable columns net,view,edge,wire_delay_ps,load_slew_ps,arrival_ps
    variable share 0.01
    variable floor_ps 0.5
    # The SDF view must give the hot view's arrival within the last digit of write_sdf -digits 6 in ns
    variable sdf_ps 0.001
    # Half the last digit of a path figure that OpenSTA prints with -digits 6
    variable printed_ps 5e-7

    # Lines of OpenSTA's reports that carry nothing the check reads
    variable number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
    variable passed [list \
        {^$} {^Library: \S+$} {^Arc sense: \S+$} {^Arc type: \S+$} \
        "^Pi model C2=$number Rpi=$number C1=$number, Ceff=$number\$" "^P = $number V = $number T = $number\$" \
        "^------- input_net_transition = $number\$" "^\\|\\s+total_output_net_capacitance = $number\$" \
        "^\\|(\\s+$number)+\$" {^v\s+-+$} "^$number \\|(\\s+$number)+\$" "^Table value = $number\$" \
        "^PVT scale factor = $number\$" "^Driver waveform slew = $number\$" {^\.+$} \
        {^Startpoint: clk \(clock source 'clk'\)$} {^Endpoint: load/CLK \(internal pin\)$} {^Path Group: unconstrained$} \
        {^Path Type: max$} {^\s*Slew\s+Delay\s+Time\s+Description$} {^-+$} {^\(Path is unconstrained\)$} \
        {^\s+Not\s*$} {^Delay type\s+Total\s+Annotated\s+Annotated\s*$}]
    # Rows of report_annotated_delay, each of which must have every arc annotated
    variable annotated {{cell arcs} {internal net arcs} {net arcs from primary inputs} {net arcs to primary outputs}}
}

# Files that a corner's run reads, each refused by its path when missing
proc ovenwire::sta::inputs {nets corner build} {
    set library [ovenwire::nets::library $corner $build]
    set derate [file join $build derate $corner.tcl]
    set found [list $library $derate]
    dict for {name net} $nets {
        ovenwire::parasitics::plain_name $name
        lappend found [file join $build sta $corner $name.v] [file join $build spef $corner $name.spef] \
            [file join $build spef $corner $name.tref.spef]
    }
    foreach path $found {
        if {![file readable $path]} {
            error "$path is missing; run the parasitics stage for $corner"
        }
    }
    return $found
}

# Refuse a net's netlist whose gate or load instance is not of the sample net's cell, or is
# missing or repeated
proc ovenwire::sta::netlist_cells {path name net} {
    set found [dict create]
    set line 0
    foreach text [ovenwire::files::lines $path "netlist of net $name"] {
        incr line
        if {![regexp {^\s*(\S+)\s+(gate|load)\s*\(} $text - cell instance]} {
            continue
        }
        if {[dict exists $found $instance]} {
            error "$path line $line: a second $instance instance in the netlist of net $name"
        }
        set wanted [dict get $net [expr {$instance eq "gate" ? "driver" : "load"}]]
        if {$cell ne $wanted} {
            error "$path line $line: the $instance of net $name is $cell, but the sample gives $wanted"
        }
        dict set found $instance $cell
    }
    foreach instance {gate load} {
        if {![dict exists $found $instance]} {
            error "$path holds no $instance instance for net $name"
        }
    }
}

# The one value of a record's label, refused when missing
proc ovenwire::sta::recorded {path record label again} {
    if {![dict exists $record values $label]} {
        error "$path records no $label; $again"
    }
    return [lindex [dict get $record values $label] 0]
}

# Refuse a SPEF entry of *CAP or *RES whose value is not a positive finite number, naming it
proc ovenwire::sta::spef_entries {path again} {
    set section ""
    set line 0
    set counts [dict create *CAP 0 *RES 0]
    foreach row [ovenwire::files::lines $path SPEF] {
        incr line
        set fields [regexp -all -inline {\S+} $row]
        if {![llength $fields] || [string match //* [lindex $fields 0]]} {
            continue
        }
        if {[string index [lindex $fields 0] 0] eq "*"} {
            set section [lindex $fields 0]
            continue
        }
        if {$section ni {*CAP *RES}} {
            continue
        }
        set width [expr {$section eq "*CAP" ? 3 : 4}]
        set kind [expr {$section eq "*CAP" ? "capacitance" : "resistance"}]
        if {[llength $fields] != $width || ![string is digit -strict [lindex $fields 0]]} {
            error "$path line $line: '[string trim $row]' is not a $section entry of the form the parasitics stage writes; $again"
        }
        set nodes [join [lrange $fields 1 end-1] " to "]
        ovenwire::values::positive [lindex $fields end] "$path line $line: $section entry [lindex $fields 0] ($nodes), a $kind,"
        dict incr counts $section
    }
    dict for {key count} $counts {
        if {$count == 0} {
            error "$path holds no $key entry; $again"
        }
    }
}

# Hold a SPEF to the record that the parasitics stage sealed it with: the corner, the files it was
# made from, the sample net's fields and the wire that the file's name gives. Its values are read
# before the checksum, so that an edited value is named as such rather than as a changed checksum.
proc ovenwire::sta::spef_check {path name net corner wire build} {
    set again "run the parasitics stage for $corner"
    set record [ovenwire::record::verify $path // $corner [ovenwire::parasitics::inputs $corner $build] parasitics $again \
        labels {net wire} kit header inspect [list apply {{again path record} {
            ovenwire::ladder::net_lines $path [dict get $record values]
            ovenwire::sta::spef_entries $path $again
        }} $again]]
    lassign [recorded $path $record net $again] number fields
    set now [ovenwire::ladder::net_fields $name $net]
    if {![ovenwire::ladder::same_fields $fields $now]} {
        error "$path line $number: the SPEF is of net '$fields', but the sample gives '$now'; $again"
    }
    lassign [recorded $path $record wire $again] number found
    if {$found ne $wire} {
        error "$path line $number: the SPEF holds the $found wire, but its name gives the $wire one; $again"
    }
    return $path
}

# Refuse a derate file that sets a net's factor twice for one analysis and edge, naming both
# lines, or holds a derate line of another form than the parasitics stage writes. OpenSTA keeps
# the last of two factors without a message.
proc ovenwire::sta::derate_lines {path again} {
    set given [dict create]
    set line 0
    foreach row [ovenwire::files::lines $path "derate file"] {
        incr line
        if {[string first timing_derate $row] < 0} {
            continue
        }
        set shown [string trim $row]
        if {![regexp {^\s*set_timing_derate((?:\s+-[a-z_]+)*)\s+(\S+)\s+\[get_nets(?:\s+-quiet)?\s+([A-Za-z_][A-Za-z0-9_]*)\]\s*$} $row - options factor name]} {
            error "$path line $line: '$shown' is not a derate of one net in the form the parasitics stage writes; $again"
        }
        set analyses {}
        set edges {}
        set kinds {}
        foreach option $options {
            switch -- $option {
                -early - -late {lappend analyses [string range $option 1 end]}
                -rise - -fall {lappend edges [string range $option 1 end]}
                -net_delay - -cell_delay - -cell_check {lappend kinds $option}
                default {error "$path line $line: '$shown' has the option $option, which the parasitics stage never writes; $again"}
            }
        }
        if {$kinds ne "-net_delay"} {
            error "$path line $line: '$shown' is not a -net_delay derate; $again"
        }
        ovenwire::values::positive $factor "$path line $line: the factor of net $name"
        if {![llength $analyses]} {
            set analyses {late early}
        }
        if {![llength $edges]} {
            set edges {rise fall}
        }
        foreach analysis $analyses {
            foreach edge $edges {
                if {[dict exists $given $name $analysis $edge]} {
                    error "$path sets the $analysis $edge factor of net $name twice, at lines [dict get $given $name $analysis $edge] and $line, and OpenSTA would time the net with the last; $again"
                }
                dict set given $name $analysis $edge $line
            }
        }
    }
}

# Hold a derate file to the record that the parasitics stage sealed it with: the corner, the files
# it was made from and each net's fields. Its derate lines are read before the checksum, so that a
# factor set twice is named as such.
proc ovenwire::sta::derate_check {path nets corner build} {
    set again "run the parasitics stage for $corner"
    set record [ovenwire::record::verify $path # $corner [ovenwire::parasitics::inputs $corner $build 1] derates $again \
        labels {voltage temperature} repeated net kit header inspect [list apply {{again path record} {
            ovenwire::ladder::net_lines $path [dict get $record values]
            ovenwire::sta::derate_lines $path $again
        }} $again]]
    set defined [ovenwire::ladder::net_lines $path [dict get $record values]]
    dict for {name net} $nets {
        if {![dict exists $defined $name]} {
            error "$path records no net $name; $again"
        }
        lassign [dict get $defined $name] number fields
        set now [ovenwire::ladder::net_fields $name $net]
        if {![ovenwire::ladder::same_fields $fields $now]} {
            error "$path line $number: the derates are of net '$fields', but the sample gives '$now'; $again"
        }
    }
    return $path
}

# Script of a corner from the template sta/nets.tcl
proc ovenwire::sta::script_text {root nets corner build} {
    variable period_ps
    set template [file join $root sta nets.tcl]
    set text [join [ovenwire::files::lines $template "OpenSTA template"] \n]
    set calls {}
    dict for {name net} $nets {
        ovenwire::parasitics::plain_name $name
        lappend calls [format "time_net %s %.6g" $name [expr {[dict get $net slew] * 1e12}]]
    }
    return [string map [list @CORNER@ $corner @LIBRARY@ [list [ovenwire::nets::library $corner $build]] \
        @NETLISTS@ [list [file join $build sta $corner]] @SPEF@ [list [file join $build spef $corner]] \
        @DERATE@ [list [file join $build derate $corner.tcl]] @CHECK@ [ovenwire::parasitics::check_name $corner] \
        @SDF@ [list [file join $build sdf $corner]] @PERIOD@ [format %g $period_ps] @HALF@ [format %g [expr {$period_ps / 2.0}]] \
        @NETS@ [join $calls \n]] $text]
}

# A number of a report line, checked
proc ovenwire::sta::value {text where what} {
    return [ovenwire::values::finite $text "$where: $what"]
}

# Wire delay, load-pin slew and arrival of each edge in one net's report of one view, whose
# driver and load must be the sample net's cells
proc ovenwire::sta::read_section {path name view entries net} {
    variable number
    variable passed
    variable annotated
    set where "$path, net $name $view"
    set arcs [dict create]
    set paths {}
    set arc ""
    set inside 0
    set counted {}
    set totals 0
    set annotation [dict create]
    set unannotated 0
    foreach entry $entries {
        lassign $entry line text
        set at "$path line $line (net $name $view)"

        # SDF annotation: every arc of each kind, and of all, must take its delay from the file
        if {[regexp {^(\S.*\S)\s+([0-9]+)\s+([0-9]+)\s+([0-9]+)\s*$} $text - kind total done missing] && $kind in $annotated} {
            if {$missing != 0 || $done != $total} {
                error "$at: $missing of $total $kind have no delay from the SDF"
            }
            if {$kind in $counted} {
                error "$at: a second row for $kind"
            }
            lappend counted $kind
            continue
        }
        if {[regexp {^\s+([0-9]+)\s+([0-9]+)\s+([0-9]+)\s*$} $text - total done missing]} {
            if {$total == 0} {
                error "$at: the SDF annotates no arc"
            }
            if {$missing != 0 || $done != $total} {
                error "$at: $missing of $total arcs have no delay from the SDF"
            }
            incr totals
            continue
        }

        # Annotation: the driver pin must have its parasitics
        if {[regexp {^Found ([0-9]+) (unannotated|partially unannotated) drivers\.$} $text - count kind]} {
            if {[dict exists $annotation $kind]} {
                error "$at: a second count of $kind drivers"
            }
            if {$kind eq "partially unannotated" && $count != 0} {
                error "$at: OpenSTA finds $count partially unannotated drivers"
            }
            dict set annotation $kind $count
            continue
        }
        if {[regexp {^ (\S+)$} $text - pin]} {
            if {![dict exists $annotation unannotated] || [dict exists $annotation "partially unannotated"]} {
                error "$at: the pin $pin is listed outside the unannotated drivers"
            }
            if {$pin ne "clk" && ![string match load/* $pin]} {
                error "$at: OpenSTA finds no parasitics for the driver $pin"
            }
            incr unannotated
            continue
        }

        # Driver cell of report_dcalc
        if {[regexp {^Cell: (\S+)$} $text - cell]} {
            if {$cell ne [dict get $net driver]} {
                error "$at: report_dcalc times the driver cell $cell, but the sample gives [dict get $net driver]"
            }
            continue
        }

        # Driver arc of report_dcalc
        if {[regexp {^CLK (\^|v) -> GCLK (\^|v)$} $text - from to]} {
            if {$from ne $to} {
                error "$at: the driver arc '$text' is not positive unate"
            }
            set arc [expr {$to eq "^" ? "rise" : "fall"}]
            if {[dict exists $arcs $arc]} {
                error "$at: a second $arc driver arc"
            }
            dict set arcs $arc {}
            continue
        }
        if {[regexp "^(Delay|Slew) = ($number)\$" $text - kind figure]} {
            if {$arc eq ""} {
                error "$at: '$text' comes before any driver arc"
            }
            dict set arcs $arc [string tolower $kind] [value $figure $at [string tolower $kind]]
            continue
        }

        # Rows of a path report, to its arrival
        if {[regexp {^Startpoint: } $text]} {
            if {$inside} {
                error "$at: a path report starts before the last one ends"
            }
            set inside 1
            set rows [dict create]
        }
        if {[regexp "^\\s*($number)\\s+($number)\\s+($number) (\\^|v) (\\S+) \\((\\S+)\\)\$" $text - slew delay time edge pin cell]} {
            if {!$inside} {
                error "$at: a path row outside a path report"
            }
            if {[dict exists $rows $pin]} {
                error "$at: a second row for $pin"
            }
            dict set rows $pin [dict create slew [value $slew $at slew] delay [value $delay $at delay] time [value $time $at time] \
                edge [expr {$edge eq "^" ? "rise" : "fall"}] cell $cell]
            continue
        }
        if {[regexp "^\\s*($number)\\s+data arrival time\$" $text - arrival]} {
            if {!$inside} {
                error "$at: a data arrival time outside a path report"
            }
            lappend paths [list $line {*}[path_figures $at $rows [value $arrival $at "data arrival time"] $net]]
            set inside 0
            continue
        }

        # Every other line must be one that OpenSTA is known to print
        set known 0
        foreach pattern $passed {
            if {[regexp $pattern $text]} {
                set known 1
                break
            }
        }
        if {!$known} {
            error "$at: cannot parse '$text'"
        }
    }
    if {$inside} {
        error "$where: a path report has no data arrival time"
    }

    # Both edges of the driver and the whole parasitic annotation, or in the SDF view the whole
    # annotation table, and both edges of the path
    if {$view eq "sdf"} {
        if {[llength $counted] != [llength $annotated] || $totals != 1} {
            error "$where: report_annotated_delay gives no whole table of the SDF's arcs"
        }
        if {[dict size $annotation]} {
            error "$where: a report_parasitic_annotation section in the view that reads no SPEF"
        }
    } else {
        foreach kind {unannotated "partially unannotated"} {
            if {![dict exists $annotation $kind]} {
                error "$where: report_parasitic_annotation gives no count of $kind drivers"
            }
        }
        if {[dict get $annotation unannotated] != $unannotated} {
            error "$where: report_parasitic_annotation counts [dict get $annotation unannotated] unannotated drivers and lists $unannotated"
        }
        foreach edge {rise fall} {
            foreach kind {delay slew} {
                if {![dict exists $arcs $edge $kind]} {
                    error "$where: report_dcalc gives no $kind for the $edge driver arc"
                }
            }
        }
    }
    set figures [dict create]
    foreach entry $paths {
        lassign $entry line edge found
        if {[dict exists $figures $edge]} {
            error "$path line $line (net $name $view): a second $edge path to load/CLK"
        }
        dict set figures $edge $found
    }
    foreach edge {rise fall} {
        if {![dict exists $figures $edge]} {
            error "$where: no $edge path to load/CLK"
        }
    }
    return $figures
}

# Edge and figures of one path from the clock port through the sample net's driver to its load's CLK
proc ovenwire::sta::path_figures {at rows arrival net} {
    variable period_ps
    foreach pin {clk gate/GCLK load/CLK} cell [list in [dict get $net driver] [dict get $net load]] {
        if {![dict exists $rows $pin]} {
            error "$at: the path has no row for $pin"
        }
        if {[dict get $rows $pin cell] ne $cell} {
            error "$at: the path gives $pin as a pin of [dict get $rows $pin cell], but the sample gives $cell"
        }
    }
    set port [dict get $rows clk]
    set load [dict get $rows load/CLK]
    set edge [dict get $load edge]
    dict for {pin row} $rows {
        if {[dict get $row edge] ne $edge} {
            error "$at: $pin is on the [dict get $row edge] edge in a $edge path"
        }
    }
    if {[dict get $port time] != 0.0} {
        error "$at: the clock's $edge edge at the input port is at [dict get $port time] ps, not 0.0 ps"
    }
    if {$arrival != [dict get $load time]} {
        error "$at: the data arrival time $arrival ps is not load/CLK's [dict get $load time] ps"
    }
    set found [dict create wire_delay [dict get $load delay] load_slew [dict get $load slew] arrival $arrival]
    foreach {key label} {wire_delay "wire delay" load_slew "load-pin slew" arrival arrival} {
        if {[dict get $found $key] <= 0.0} {
            error "$at: the $edge $label is [dict get $found $key] ps, not positive"
        }
    }
    if {[dict get $found arrival] + [dict get $found load_slew] >= $period_ps / 2.0} {
        error [format "%s: the %s edge at load/CLK, arriving at %.4f ps with a slew of %.4f ps, does not end within half the clock period of %g ps" \
            $at $edge [dict get $found arrival] [dict get $found load_slew] $period_ps]
    }
    return [list $edge $found]
}

# Figures of every net, view and edge in a corner's log, by net, view and edge
proc ovenwire::sta::read_log {path nets} {
    variable views
    if {![file readable $path]} {
        error "OpenSTA log $path is missing"
    }
    set lines [ovenwire::files::lines $path "OpenSTA log"]
    set line 0
    foreach text $lines {
        incr line
        if {[regexp {^\s*(Warning|Error)\M} $text]} {
            error "$path line $line: OpenSTA says '[string trim $text]'"
        }
    }

    # Split the log into each net's report of each view
    set sections [dict create]
    set open ""
    set line 0
    foreach text $lines {
        incr line
        if {[regexp {^ovenwire view (\S+) (\S+)$} $text - name view]} {
            if {$open ne ""} {
                error "$path line $line: the report of net [join $open { }] has no end"
            }
            if {![dict exists $nets $name] || $view ni $views} {
                error "$path line $line: a report of net $name $view, which is not a sample net and view"
            }
            if {[dict exists $sections $name $view]} {
                error "$path line $line: a second report of net $name $view"
            }
            set open [list $name $view]
            set entries {}
        } elseif {[regexp {^ovenwire end (\S+) (\S+)$} $text - name view]} {
            if {$open ne [list $name $view]} {
                error "$path line $line: the end of net $name $view, which is not the open report"
            }
            dict set sections $name $view $entries
            set open ""
        } elseif {$open ne ""} {
            lappend entries [list $line $text]
        } elseif {$text ne ""} {
            error "$path line $line: cannot parse '$text' outside any net's report"
        }
    }
    if {$open ne ""} {
        error "$path ends inside the report of net [join $open { }]"
    }

    set results [dict create]
    dict for {name net} $nets {
        foreach view $views {
            if {![dict exists $sections $name $view]} {
                error "$path holds no $view report of net $name"
            }
            dict set results $name $view [read_section $path $name $view [dict get $sections $name $view] $net]
        }
    }
    return $results
}

proc ovenwire::sta::csv_text {corner log results} {
    variable columns
    set lines [list "# OpenSTA views of the sample nets at $corner, written by bin/ovenwire sta from $log" \
        "# hot: the hot SPEF alone; derated: the T_ref SPEF with the corner's derate file; sdf: the SDF that the hot view wrote, alone; tref: the T_ref SPEF alone" \
        "# arrivals count from the clock's edge at the input port, where both edges arrive at 0 ps; the sdf view's load slew is OpenSTA's own with no parasitics" \
        $columns]
    dict for {name views} $results {
        dict for {view edges} $views {
            foreach edge {rise fall} {
                set figures [dict get $edges $edge]
                lappend lines [format "%s,%s,%s,%.6f,%.6f,%.6f" $name $view $edge \
                    [dict get $figures wire_delay] [dict get $figures load_slew] [dict get $figures arrival]]
            }
        }
    }
    return [join $lines \n]\n
}

# One corner: the script from the template, OpenSTA's run and its log, and the table, or no table
proc ovenwire::sta::run_corner {nets corner build root} {
    set folder [file join $build sta $corner]
    set script [file join $folder nets.tcl]
    set log [file join $folder sta.log]
    set table [file join $folder sta.csv]
    set sdf [file join $build sdf $corner]
    ovenwire::files::remove $script $log $table $sdf

    inputs $nets $corner $build
    derate_check [file join $build derate $corner.tcl] $nets $corner $build
    dict for {name net} $nets {
        netlist_cells [file join $folder $name.v] $name $net
        foreach {file wire} {spef hot tref.spef reference} {
            spef_check [file join $build spef $corner $name.$file] $name $net $corner $wire $build
        }
    }
    file mkdir $sdf
    ovenwire::files::write $script [script_text $root $nets $corner $build]
    set status [ovenwire::mapping::execute $log [list sta -no_init -no_splash -exit $script]]

    # OpenSTA writes each SDF itself, so a failed run takes every SDF of the corner with it
    if {[catch {read_log $log $nets} results]} {
        ovenwire::files::remove $sdf
        if {$status ne "0"} {
            error "OpenSTA exited with status $status on $script: $results"
        }
        error $results
    }
    if {$status ne "0"} {
        ovenwire::files::remove $sdf
        error "OpenSTA exited with status $status on $script; see $log"
    }
    ovenwire::files::write $table [csv_text $corner $log $results]
    return [list $script $log $table]
}

# Rows of a corner's table by net, view and edge, every net of the selection whole
proc ovenwire::sta::read_table {path nets} {
    variable columns
    variable views
    set found [ovenwire::files::net_edges $path $columns view $views {wire_delay load_slew arrival}]
    dict for {name net} $nets {
        foreach view $views {
            foreach edge {rise fall} {
                if {![dict exists $found $name $view $edge]} {
                    error "$path holds no $view $edge row for net $name; run the sta stage"
                }
            }
        }
    }
    return $found
}

# A corner's table, refused when older than anything its run read
proc ovenwire::sta::results {nets corner build} {
    set folder [file join $build sta $corner]
    set table [file join $folder sta.csv]
    ovenwire::files::fresh $table [list [file join $folder nets.tcl] {*}[inputs $nets $corner $build]] sta
    return [read_table $table $nets]
}

# The derated arrival against the hot one, within 1 % of the hot arrival or 0.5 ps
proc ovenwire::sta::compare {hot derated} {
    variable share
    variable floor_ps
    set allowed [ovenwire::values::allowance $hot $share $floor_ps]
    set error [expr {$derated - $hot}]
    return [dict create hot $hot derated $derated error $error allowed $allowed pass [expr {abs($error) <= $allowed}]]
}

# The SDF view's arrival and wire delay against the hot view's, within a fixed step
proc ovenwire::sta::compare_sdf {hot sdf} {
    variable sdf_ps
    set error [expr {[dict get $sdf arrival] - [dict get $hot arrival]}]
    set wire [expr {[dict get $sdf wire_delay] - [dict get $hot wire_delay]}]
    return [dict create error $error wire_error $wire allowed $sdf_ps pass [expr {abs($error) <= $sdf_ps && abs($wire) <= $sdf_ps}]]
}

# Half the spacing of single-precision numbers at a positive time in ps
proc ovenwire::sta::half_step {time} {
    set exponent [expr {int(floor(log($time) / log(2.0)))}]
    if {2.0 ** ($exponent + 1) <= $time} {
        incr exponent
    } elseif {2.0 ** $exponent > $time} {
        incr exponent -1
    }
    return [expr {2.0 ** ($exponent - 24)}]
}

# The derated view's wire delay against the T_ref view's times the edge's factor, within OpenSTA's
# arithmetic. Both views time the same T_ref SPEF behind the same driver, so OpenSTA computes one
# wire delay in both and the derate multiplies it in single precision, after the factor itself is
# rounded to single precision from its printed digits (2^-22 of the product covers the three
# roundings). Each printed wire delay is the load pin's single-precision arrival less the driver
# pin's, off by up to half a step of single precision at the load pin's arrival, and printed to
# 6 decimals. Both edges reach the input port at 0 ps.
proc ovenwire::sta::compare_derate {factor derated tref} {
    variable printed_ps
    set wire [dict get $derated wire_delay]
    set scaled [expr {[dict get $tref wire_delay] * $factor}]
    set allowed [expr {[half_step [dict get $derated arrival]] + $printed_ps \
        + $factor * ([half_step [dict get $tref arrival]] + $printed_ps) + 2.0 ** -22 * $wire}]
    set error [expr {$wire - $scaled}]
    return [dict create derated $wire scaled $scaled error $error allowed $allowed pass [expr {abs($error) <= $allowed}]]
}

# Each net's derate of each edge at a corner from the model, the factor that its derate file must carry
proc ovenwire::sta::factors {stack nets corner build} {
    set library [ovenwire::nets::library $corner $build]
    set temperature [ovenwire::nets::corner_temperature $corner]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
    set fits [ovenwire::nets::fits $corner $build]
    set found [dict create]
    dict for {name net} $nets {
        set model [ovenwire::nets::model $stack [ovenwire::nets::loaded $net $library] \
            [ovenwire::nets::thermal $stack $net $temperature] $header $fits]
        foreach edge {rise fall} {
            dict set found $name $edge [dict get $model edges $edge derate]
        }
    }
    return $found
}

# Load-pin arrivals of the derated and SDF views against the hot one, and the derated wire delay
# against the T_ref one times the model's factor, on every net, corner and edge; returns the count
# that failed
proc ovenwire::sta::check {nets corners build} {
    set failed 0
    foreach corner $corners {
        if {[catch {
            if {![info exists stack]} {
                set stack [ovenwire::stack::load]
            }
            set results [results $nets $corner $build]
            set factors [factors $stack $nets $corner $build]
        } message]} {
            puts "FAIL sta $corner: the check could not run ($message)"
            incr failed
            continue
        }
        dict for {name net} $nets {
            foreach edge {rise fall} {
                set hot [dict get $results $name hot $edge]
                set derated [dict get $results $name derated $edge]
                set result [compare [dict get $hot arrival] [dict get $derated arrival]]
                set verdict [expr {[dict get $result pass] ? "PASS" : "FAIL"}]
                if {$verdict eq "FAIL"} {
                    incr failed
                }
                puts [format "%s sta %s %s %s: T_ref SPEF with the derate gives an arrival of %.3f ps at load/CLK, the hot SPEF %.3f ps, off by %+.3f ps (limit %.3f ps); wire delay %.3f against %.3f ps, load slew %.3f against %.3f ps" \
                    $verdict $name $corner $edge [dict get $result derated] [dict get $result hot] [dict get $result error] \
                    [dict get $result allowed] [dict get $derated wire_delay] [dict get $hot wire_delay] \
                    [dict get $derated load_slew] [dict get $hot load_slew]]

                set sdf [dict get $results $name sdf $edge]
                set result [compare_sdf $hot $sdf]
                set verdict [expr {[dict get $result pass] ? "PASS" : "FAIL"}]
                if {$verdict eq "FAIL"} {
                    incr failed
                }
                puts [format "%s sdf %s %s %s: the SDF alone gives an arrival of %.4f ps at load/CLK and a wire delay of %.4f ps, off the hot SPEF's by %+.4f and %+.4f ps (limit %.4f ps)" \
                    $verdict $name $corner $edge [dict get $sdf arrival] [dict get $sdf wire_delay] [dict get $result error] \
                    [dict get $result wire_error] [dict get $result allowed]]

                set factor [dict get $factors $name $edge]
                set result [compare_derate $factor $derated [dict get $results $name tref $edge]]
                set verdict [expr {[dict get $result pass] ? "PASS" : "FAIL"}]
                if {$verdict eq "FAIL"} {
                    incr failed
                }
                puts [format "%s derate %s %s %s: the derated wire delay of %.6f ps against the T_ref wire delay times the model's factor %.9g, %.6f ps, off by %+.7f ps (limit %.7f ps)" \
                    $verdict $name $corner $edge [dict get $result derated] $factor [dict get $result scaled] [dict get $result error] \
                    [dict get $result allowed]]
            }
        }
    }
    return $failed
}

# One cell pair of the report: OpenSTA's figure and its error against the ladder
proc ovenwire::sta::error_cells {figure ladder} {
    return [format "%.2f | %+.2f %%" $figure [ovenwire::report::net_error $figure $ladder]]
}

# OpenSTA's wire delay and load slew in both views, against the model and the hot ladder
proc ovenwire::sta::report {build root corners nets} {
    set path [file join $build reports sta.md]
    ovenwire::files::remove $path

    # Read every figure before anything is written
    set rows {}
    foreach corner $corners {
        set results [results $nets $corner $build]
        set ladder_path [file join $build ladder $corner ladder.csv]
        if {![file readable $ladder_path]} {
            error "$ladder_path is missing; run the ladder stage"
        }
        set ladders [ovenwire::ladder::current $ladder_path $nets $corner $build]
        dict for {name net} $nets {
            set model [ovenwire::report::model_figures [ovenwire::nets::model_file $name $net $corner $build] $name]
            set ladder [ovenwire::report::ladder_figures $ladders $ladder_path $name]
            foreach edge {rise fall} {
                lappend rows [dict create net $name corner $corner edge $edge sta [dict get $results $name] \
                    model [dict get $model $edge] ladder [dict get $ladder $edge]]
            }
        }
    }

    set lines [list "# OpenSTA's view of the sample nets" "" \
        "Written by bin/ovenwire sta-report ([ovenwire::report::run_name $root])." "" \
        "OpenSTA times each sample net four times (build/sta/CORNER/sta.csv): with its hot SPEF alone, with its T_ref SPEF and the corner's derate file, with the SDF that the hot run wrote, alone, and with its T_ref SPEF alone. The tables leave out the last. Its figures are set beside the model's (build/nets/CORNER/NET.model.csv) and the hot ladder's (build/ladder/CORNER/ladder.csv). The wire delay runs from the driver pin to the load pin, and the slew is the load pin's, from 10 % to 90 %. The arrival runs from the clock's edge at the input port to the load pin, and the ladder's from the driver input's 50 % point. An error is OpenSTA's figure less the ladder's in percent of the ladder." "" \
        "The check of make test (bin/ovenwire check --part sta) holds the derated arrival to the hot one within 1 % or 0.5 ps, the SDF's to the hot one within 0.001 ps, and the derated wire delay to the T_ref one times the model's factor within OpenSTA's single-precision arithmetic. The derate carries the driver's speed-up into the hotter wire as well as the wire's own slow-down, so the derated wire delay differs from the hot one while the arrival agrees. OpenSTA's errors against the ladder are a report and gate nothing." "" \
        "## Load-pin arrival" "" \
        "| net | corner | edge | ladder (ps) | hot SPEF (ps) | error | T_ref SPEF and derate (ps) | against hot | SDF (ps) |" \
        "|---|---|---|---|---|---|---|---|---|"]
    foreach row $rows {
        set edge [dict get $row edge]
        set hot [dict get $row sta hot $edge arrival]
        set derated [dict get $row sta derated $edge arrival]
        lappend lines [format "| %s | %s | %s | %.2f | %s | %.2f | %+.2f ps | %.4f |" [dict get $row net] [dict get $row corner] $edge \
            [dict get $row ladder delay] [error_cells $hot [dict get $row ladder delay]] $derated [expr {$derated - $hot}] \
            [dict get $row sta sdf $edge arrival]]
    }
    lappend lines ""
    foreach {key label ladder_key model_key} {wire_delay "Wire delay" wire wire load_slew "Load slew" slew slew} {
        lappend lines "## $label" "" \
            "| net | corner | edge | ladder (ps) | hot SPEF (ps) | error | T_ref SPEF and derate (ps) | error | model (ps) |" \
            "|---|---|---|---|---|---|---|---|---|"
        foreach row $rows {
            set edge [dict get $row edge]
            set ladder [dict get $row ladder $ladder_key]
            lappend lines [format "| %s | %s | %s | %.2f | %s | %s | %.2f |" [dict get $row net] [dict get $row corner] $edge $ladder \
                [error_cells [dict get $row sta hot $edge $key] $ladder] [error_cells [dict get $row sta derated $edge $key] $ladder] \
                [dict get $row model $model_key]]
        }
        lappend lines ""
    }
    return [ovenwire::files::write $path [join [lrange $lines 0 end-1] \n]\n]
}
