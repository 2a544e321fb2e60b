# Mapping check of a written library

namespace eval ovenwire::mapping {
    variable top gated_counter

    # The design's one latch is wanted, so the warning that Yosys gives for every inferred latch
    # is expected exactly once, and any other latch still fails.
    variable expected [list "Latch inferred for signal `\\gated_counter.\\full'"]

    # ABC prints this from scorr whenever its network holds no latch, which after dfflibmap is always
    variable abc_notice {ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").}

}

# Cell names of a Liberty file, each once
proc ovenwire::mapping::library_cells {path} {
    set cells [dict create]
    set number 0
    foreach line [ovenwire::files::lines $path library] {
        incr number
        if {[regexp {^\s*cell\s*\(\s*"?([^\s")]+)"?\s*\)} $line - name]} {
            if {[dict exists $cells $name]} {
                error "$path line $number: a second cell $name, first given at line [dict get $cells $name]"
            }
            dict set cells $name $number
        }
    }
    if {![dict size $cells]} {
        error "$path holds no cell"
    }
    return [dict keys $cells]
}

proc ovenwire::mapping::yosys_script {library design top netlist} {
    return [join [list \
        "# Mapping of $top onto [file tail $library]" \
        "" \
        "# Convert the library afresh on every run, because ABC's cache of converted libraries" \
        "# can hand back a stale copy of a library rewritten at the same path" \
        "libcache -scl -disable" \
        "" \
        "read_liberty -lib \"$library\"" \
        "read_verilog \"$design\"" \
        "synth -flatten -top $top" \
        "dfflibmap -liberty \"$library\"" \
        "abc -liberty \"$library\"" \
        "opt_clean" \
        "stat -liberty \"$library\"" \
        "write_verilog -noattr -noexpr \"$netlist\""] \n]\n
}

proc ovenwire::mapping::sta_script {library netlist top} {
    return [join [list \
        "# Link of $top against [file tail $library]" \
        [list read_liberty $library] \
        [list read_verilog $netlist] \
        [list link_design $top] \
        "" \
        "# List every instance with its cell" \
        [list puts "instances of $top"] \
        "foreach instance \[get_cells *\] \{" \
        "    puts \"instance \[get_full_name \$instance\] \[get_property \$instance ref_name\]\"" \
        "\}" \
        [list puts "end of instances"]] \n]\n
}

# Run a tool with its console in a file; the exit status, or the signal that ended it
# TMPDIR is set to /tmp because ABC inside Yosys hangs on a long temporary folder path when TERM
# is unset or dumb, as it is under make and CI.
proc ovenwire::mapping::execute {console command} {
    if {[catch {exec env TMPDIR=/tmp {*}$command >& $console} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                return [lindex $code 2]
            }
            CHILDKILLED {
                return "signal [lindex $code 2]"
            }
            default {
                error "[lindex $command 0] could not be started: $message"
            }
        }
    }
    return 0
}

# Message for a run that did not exit cleanly, with its first error line and its console
proc ovenwire::mapping::failed {name status log console} {
    variable expected
    set message "$name exited with status $status"
    if {[string match {signal *} $status]} {
        set message "$name was ended by [lindex $status 1]"
    }

    # Quote the log's first error
    if {[file readable $log]} {
        set number 0
        foreach line [ovenwire::files::lines $log log] {
            incr number
            if {[regexp {(^|: )(ERROR|Error)\M} $line]} {
                append message "; $log line $number: [string trim $line]"
                break
            }
        }
    } else {
        append message "; it wrote no log $log"
    }

    # Show the console's last lines, less the expected warnings
    if {[file readable $console]} {
        set shown {}
        foreach line [ovenwire::files::lines $console console] {
            set known 0
            foreach text $expected {
                if {[string first "Warning: $text" $line] == 0} {
                    set known 1
                }
            }
            if {!$known && [string trim $line] ne ""} {
                lappend shown [string trim $line]
            }
        }
        if {[llength $shown]} {
            append message "; console: [join [lrange $shown end-4 end] { | }]"
        }
    }
    return $message
}

# Refuse every warning and error line of a Yosys log but the expected ones, and a log cut short;
# the line of each expected warning
proc ovenwire::mapping::yosys_log {path expected} {
    variable abc_notice
    set seen [dict create]
    set finished 0
    set number 0
    foreach line [ovenwire::files::lines $path "Yosys log"] {
        incr number
        if {[regexp {^End of script\.} $line]} {
            set finished 1
            continue
        }
        if {![regexp {^(\S+:\d+: |ABC: )?(Warning|WARNING|ERROR|Error)\M} $line] || $line eq $abc_notice} {
            continue
        }

        # Pass each expected warning once
        set known ""
        foreach text $expected {
            if {[string first "Warning: $text" $line] == 0} {
                set known $text
            }
        }
        if {$known eq ""} {
            error "$path line $number: [string trim $line]"
        }
        if {[dict exists $seen $known]} {
            error "$path line $number: a second warning '$known', first given at line [dict get $seen $known]"
        }
        dict set seen $known $number
    }
    foreach text $expected {
        if {![dict exists $seen $text]} {
            error "$path holds no warning '$text', which the design should give once"
        }
    }
    if {!$finished} {
        error "$path is cut short: it has no 'End of script.' line"
    }
    return $seen
}

# Cell counts and areas of the one top-level stat section, with the chip area
proc ovenwire::mapping::statistics {path top} {
    set lines [ovenwire::files::lines $path "Yosys log"]

    # Find the one top-level stat, not the one inside synth
    set start -1
    set number 0
    foreach line $lines {
        incr number
        if {[regexp {^\d+\. Printing statistics\.$} $line]} {
            if {$start >= 0} {
                error "$path line $number: a second statistics section, first given at line $start"
            }
            set start $number
        }
    }
    if {$start < 0} {
        error "$path holds no statistics section of $top"
    }

    # Read the section up to the next numbered step
    set module ""
    set total ""
    set area ""
    set cells [dict create]
    set in_cells 0
    for {set index $start} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        set number [expr {$index + 1}]
        if {[regexp {^\d+\.} $line]} {
            break
        }
        if {[regexp {^=== (\S+) ===$} $line - module]} {
            if {$module ne $top} {
                error "$path line $number: statistics are of $module, not of $top"
            }
            continue
        }
        if {[regexp {^\s*(\d+)\s+(\S+)\s+cells$} $line - total]} {
            set in_cells 1
            continue
        }
        if {$in_cells} {
            if {[string trim $line] eq ""} {
                set in_cells 0
                continue
            }
            if {![regexp {^\s*(\d+)\s+(\S+)\s+(\S+)$} $line - count cell_area cell]} {
                error "$path line $number: cannot read the statistics row '[string trim $line]'"
            }
            if {[dict exists $cells $cell]} {
                error "$path line $number: a second statistics row for $cell"
            }
            dict set cells $cell [list $count [ovenwire::values::finite $cell_area "$path line $number: area of $cell"]]
            continue
        }
        if {[regexp {^\s*Chip area for module '\\?([^']+)': (\S+)$} $line - module value]} {
            if {$module ne $top} {
                error "$path line $number: chip area is of $module, not of $top"
            }
            set area [ovenwire::values::positive $value "$path line $number: chip area"]
        }
    }

    # Check the rows against their totals
    if {$module eq ""} {
        error "$path line $start: the statistics section names no module"
    }
    if {$total eq "" || ![dict size $cells]} {
        error "$path line $start: the statistics section holds no cell rows"
    }
    set sum 0
    dict for {cell row} $cells {
        incr sum [lindex $row 0]
    }
    if {$sum != $total} {
        error "$path line $start: the cell rows add up to $sum, the statistics give $total cells"
    }
    if {$area eq ""} {
        error "$path line $start: the statistics section holds no chip area of $top"
    }
    return [dict create cells $cells area $area]
}

# Count of each library cell in a mapped netlist; any other cell or leftover logic fails
proc ovenwire::mapping::netlist_cells {path top library} {
    set cells [library_cells $library]
    set counts [dict create]
    set modules 0
    set number 0
    foreach line [ovenwire::files::lines $path "mapped netlist"] {
        incr number
        if {[regexp {^\s*module\s+\\?([^\s(;]+)} $line - module]} {
            if {$module ne $top || $modules} {
                error "$path line $number: module $module beside $top; the design must map flat"
            }
            incr modules
            continue
        }
        if {[regexp {^\s*(always|initial|reg)\M} $line]} {
            error "$path line $number: behavioural logic left unmapped: [string trim $line]"
        }
        if {[regexp {^\s*assign\s[^=]*=([^;]*)} $line - value] && [regexp {[~&|^!?+*/<>%]} $value]} {
            error "$path line $number: logic left unmapped as an expression: [string trim $line]"
        }
        if {![regexp {^\s*(\\\S+|[A-Za-z_][\w$]*)\s+(#\(|\\\S+\s+\(|[A-Za-z_][\w$]*\s*\()} $line - type rest]} {
            continue
        }

        # Name the instance and its cell
        set type [string trimleft $type \\]
        set instance [string trimleft [lindex [regexp -inline {^\S+} $rest] 0] \\]
        if {[string index $type 0] eq "\$"} {
            error "$path line $number: instance $instance is the internal cell $type, left unmapped"
        }
        if {$type ni $cells} {
            error "$path line $number: instance $instance is of $type, which is not a cell of $library"
        }
        dict incr counts $type
    }
    if {!$modules} {
        error "$path holds no module $top"
    }
    if {![dict size $counts]} {
        error "$path holds no cell instance"
    }
    return $counts
}

# Count of each library cell in OpenSTA's listing of the linked design
proc ovenwire::mapping::sta_cells {path top library} {
    set cells [library_cells $library]
    set counts [dict create]
    set start 0
    set end 0
    set number 0
    foreach line [ovenwire::files::lines $path "OpenSTA log"] {
        incr number
        if {[regexp {^(Warning|Error)\M} $line]} {
            error "$path line $number: [string trim $line]"
        }
        if {$line eq "instances of $top"} {
            set start $number
        } elseif {$line eq "end of instances"} {
            set end $number
        } elseif {$start && !$end && [regexp {^instance } $line]} {
            if {![regexp {^instance (\S+) (\S+)$} $line - instance type]} {
                error "$path line $number: cannot read the instance row '$line'"
            }
            if {$type ni $cells} {
                error "$path line $number: instance $instance is of $type, which is not a cell of $library"
            }
            dict incr counts $type
        }
    }
    if {!$start} {
        error "$path holds no instance list of $top; the link did not finish"
    }
    if {!$end} {
        error "$path is cut short: its instance list has no end"
    }
    if {![dict size $counts]} {
        error "$path line $start: the instance list of $top is empty"
    }
    return $counts
}

# Refuse counts that differ from the mapped netlist's, cell by cell
proc ovenwire::mapping::agree {path what counts netlist} {
    foreach cell [lsort -unique [concat [dict keys $counts] [dict keys $netlist]]] {
        set found [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
        set mapped [expr {[dict exists $netlist $cell] ? [dict get $netlist $cell] : 0}]
        if {$found != $mapped} {
            error "$path: $what $found $cell, the mapped netlist holds $mapped"
        }
    }
}

# Map the design onto one corner's library, link it in OpenSTA and write the cell counts
proc ovenwire::mapping::run {corner library build root} {
    variable top
    variable expected
    set folder [file normalize [file join $build map $corner]]
    set library [file normalize $library]
    set design [file normalize [file join $root tests cases $top.v]]
    set netlist [file join $folder $top.v]
    set summary [file join $folder summary.csv]

    # Remove the old outputs first
    ovenwire::files::remove $folder
    if {![file readable $library]} {
        error "library $library is missing; run the liberty stage first"
    }
    library_cells $library

    try {
        # Map in Yosys
        set script [ovenwire::files::write [file join $folder map.ys] [yosys_script $library $design $top $netlist]]
        set log [file join $folder yosys.log]
        set console [file join $folder yosys.console]
        set status [execute $console [list yosys -q -l $log -s $script]]
        if {$status ne "0"} {
            error [failed yosys $status $log $console]
        }
        yosys_log $log $expected
        set counts [netlist_cells $netlist $top $library]
        set found [statistics $log $top]
        agree $log "statistics count" [dict map {cell row} [dict get $found cells] {lindex $row 0}] $counts

        # Link in OpenSTA
        set script [ovenwire::files::write [file join $folder link.tcl] [sta_script $library $netlist $top]]
        set sta_log [file join $folder sta.log]
        set status [execute $sta_log [list sta -no_init -no_splash -exit $script]]
        if {$status ne "0"} {
            error [failed OpenSTA $status $sta_log $sta_log]
        }
        agree $sta_log "OpenSTA links" [sta_cells $sta_log $top $library] $counts
    } on error {message options} {
        ovenwire::files::remove $netlist
        return -options $options $message
    }

    # Write the cell counts
    set rows [list "# Mapping of $top onto $library at $corner, linked in OpenSTA" \
        "# [tcl::mathop::+ {*}[dict values $counts]] instances, chip area [format %g [dict get $found area]] from Yosys stat" \
        "cell,count,total_area"]
    foreach cell [lsort [dict keys $counts]] {
        lappend rows "$cell,[dict get $counts $cell],[format %g [lindex [dict get $found cells $cell] 1]]"
    }
    return [ovenwire::files::write $summary [join $rows \n]\n]
}
