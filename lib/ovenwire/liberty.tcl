# Liberty writer

namespace eval ovenwire::liberty {}

# Characterisation CSV into a dict keyed by record
# With a cell, every row must lie on the cell's axes and every table, state and pin capacitance
# of the cell must be whole, so that a file cut short or a stray row fails here and not later.
proc ovenwire::liberty::read_characterisation {path {cell ""}} {
    if {![file readable $path]} {
        error "characterisation $path is missing"
    }
    set found [dict create]
    set seen [dict create]
    if {$cell ne ""} {
        set entry [ovenwire::characterise::cell $cell]
    }
    foreach row [ovenwire::files::rows $path "record,pin,related,edge,slew_ps,load_ff,value,state"] {
        lassign $row number fields
        set where "$path line $number"
        lassign $fields record pin related edge slew load value state
        if {$edge ni {rise fall}} {
            error "$where: edge '$edge' is neither rise nor fall"
        }

        # Key each row by what it measures, so that a second row for it is refused
        switch -- $record {
            delay - transition {
                set slew [ovenwire::values::positive $slew "$where: slew"]
                set load [ovenwire::values::positive $load "$where: load"]
                set value [ovenwire::values::positive $value "$where: $record"]
                if {$cell ne ""} {
                    on_axis $where slew $slew [dict get $entry slew]
                    on_axis $where load $load [dict get $entry load]
                }
                set key [list $record $pin $related $edge [format %g $slew] [format %g $load]]
                set stored [list $record $pin $related $edge [list [format %g $slew] [format %g $load]] $value]
            }
            capacitance {
                set value [ovenwire::values::positive $value "$where: capacitance"]
                set key [list capacitance $pin $edge]
                set stored [list capacitance $pin $edge $value]
            }
            pincap {
                set value [ovenwire::values::positive $value "$where: pin capacitance"]
                set key [list pincap $pin $edge $state]
                set stored [list pincap $pin $edge $state $value]
            }
            state {
                set key [list state $pin $related $edge]
                set stored [list state $pin $related $edge $state]
            }
            probe {
                set slew [ovenwire::values::positive $slew "$where: probe slew"]
                set load [ovenwire::values::positive $load "$where: probe load"]
                ovenwire::values::positive $value "$where: probe delay"
                set key [list probe $pin $related $edge [format %g $slew] [format %g $load] $state]
                set stored {}
            }
            default {
                error "$where: unknown record '$record'"
            }
        }
        if {[dict exists $seen $key]} {
            error "$where: a second $record row for [lrange $key 1 end], first given at line [dict get $seen $key]"
        }
        dict set seen $key $number
        if {[llength $stored]} {
            dict set found {*}$stored
        }
    }
    if {![dict exists $found delay]} {
        error "$path holds no delay table"
    }
    if {$cell ne ""} {
        whole $path $cell $found
    }
    return $found
}

# Refuse a value that is not one of the axis points
proc ovenwire::liberty::on_axis {where name value axis} {
    foreach point $axis {
        if {abs($value - $point) <= 1e-9 * abs($point)} {
            return
        }
    }
    error "$where: $name [format %g $value] is not on the axis ([join $axis {, }])"
}

# Every table entry, state and pin capacitance of the cell
proc ovenwire::liberty::whole {path cell found} {
    set entry [ovenwire::characterise::cell $cell]
    foreach arc [dict get $entry arcs] {
        set pin [dict get $arc pin]
        set related [dict get $arc related]
        foreach record {delay transition} {
            foreach edge {rise fall} {
                foreach slew [dict get $entry slew] {
                    foreach load [dict get $entry load] {
                        if {![dict exists $found $record $pin $related $edge [list [format %g $slew] [format %g $load]]]} {
                            error "$path is cut short: no $edge $record from $related to $pin at slew $slew ps, load $load fF"
                        }
                    }
                }
            }
        }
        foreach edge {rise fall} {
            if {![dict exists $found state $pin $related $edge]} {
                error "$path is cut short: no side state of $related to $pin for the $edge edge"
            }
        }
    }
    dict for {input states} [dict get $entry inputs] {
        foreach edge {rise fall} {
            if {![dict exists $found capacitance $input $edge]} {
                error "$path is cut short: no $edge capacitance of $input"
            }
            if {[llength $states] > 1} {
                foreach levels $states {
                    if {![dict exists $found pincap $input $edge [ovenwire::characterise::state_text $levels]]} {
                        error "$path is cut short: no $edge capacitance of $input with [ovenwire::characterise::state_text $levels]"
                    }
                }
            }
        }
    }
}

proc ovenwire::liberty::index {values} {
    return "\"[join [lmap value $values {format %g $value}] {, }]\""
}

# One table, slew down the rows and load across, every entry present
proc ovenwire::liberty::table {group template entries slews loads indent} {
    set rows {}
    foreach slew $slews {
        set row {}
        foreach load $loads {
            set key [list [format %g $slew] [format %g $load]]
            if {![dict exists $entries $key]} {
                error "$group has no entry at slew $slew ps, load $load fF"
            }
            lappend row [format %.5g [dict get $entries $key]]
        }
        lappend rows "$indent    \"[join $row {, }]\""
    }
    return [join [list "$indent$group ($template) \{" \
        "$indent  index_1 ([index $slews]);" \
        "$indent  index_2 ([index $loads]);" \
        "$indent  values ( \\" \
        "[join $rows ", \\\n"] \\" \
        "$indent  );" \
        "$indent\}"] \n]
}

proc ovenwire::liberty::header {name header} {
    set condition [dict get $header operating_conditions]
    set voltage [dict get $condition voltage]
    set lines [list "library ($name) \{" \
        "  delay_model : table_lookup;" \
        "  time_unit : \"[dict get $header time_unit]\";" \
        "  voltage_unit : \"[dict get $header voltage_unit]\";" \
        "  current_unit : \"[dict get $header current_unit]\";" \
        "  pulling_resistance_unit : \"[dict get $header pulling_resistance_unit]\";" \
        "  leakage_power_unit : \"[dict get $header leakage_power_unit]\";" \
        "  capacitive_load_unit ([join [dict get $header capacitive_load_unit] ,]);"]
    foreach key {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall
                 slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
                 slew_derate_from_library nom_process nom_temperature nom_voltage} {
        lappend lines "  $key : [format %g [dict get $header $key]];"
    }
    lappend lines "  voltage_map (VDD, [format %g $voltage]);" "  voltage_map (VSS, 0);" \
        "  operating_conditions ([dict get $condition name]) \{" \
        "    process : [format %g [dict get $condition process]];" \
        "    temperature : [format %g [dict get $condition temperature]];" \
        "    voltage : [format %g $voltage];" \
        "  \}" \
        "  default_operating_conditions : [dict get $condition name];"
    return [join $lines \n]
}

proc ovenwire::liberty::template {cell slews loads} {
    return [join [list "  lu_table_template (delay_$cell) \{" \
        "    variable_1 : input_net_transition;" \
        "    variable_2 : total_output_net_capacitance;" \
        "    index_1 ([index $slews]);" \
        "    index_2 ([index $loads]);" \
        "  \}"] \n]
}

proc ovenwire::liberty::supplies {} {
    return [join [list "    pg_pin (VDD) \{" "      pg_type : primary_power;" "      voltage_name : \"VDD\";" "    \}" \
        "    pg_pin (VSS) \{" "      pg_type : primary_ground;" "      voltage_name : \"VSS\";" "    \}"] \n]
}

# Input pin with the largest capacitance of its states, and their range where there are several
proc ovenwire::liberty::input_pin {cell name data role} {
    set lines [list "    pin ($name) \{" "      direction : input;" "      related_power_pin : VDD;" "      related_ground_pin : VSS;"]
    if {$role ne ""} {
        lappend lines "      $role : true;"
    }
    if {[ovenwire::characterise::clock_pin $cell $name] || [dict get [ovenwire::characterise::cell $cell] kind] eq "icg" && $name eq "CLK"} {
        lappend lines "      clock : true;"
    }
    set rise [dict get $data capacitance $name rise]
    set fall [dict get $data capacitance $name fall]
    lappend lines "      capacitance : [format %.5g [expr {max($rise, $fall)}]];" \
        "      rise_capacitance : [format %.5g $rise];"
    if {[dict exists $data pincap $name rise]} {
        lappend lines "      rise_capacitance_range ([range [dict get $data pincap $name rise]]);"
    }
    lappend lines "      fall_capacitance : [format %.5g $fall];"
    if {[dict exists $data pincap $name fall]} {
        lappend lines "      fall_capacitance_range ([range [dict get $data pincap $name fall]]);"
    }
    lappend lines "    \}"
    return [join $lines \n]
}

# Least and largest of the values of a dict, for a capacitance range
proc ovenwire::liberty::range {values} {
    set all [dict values $values]
    return [format "%.5g, %.5g" [tcl::mathfunc::min {*}$all] [tcl::mathfunc::max {*}$all]]
}

# Timing group of one arc with its four tables
proc ovenwire::liberty::timing {cell arc data indent} {
    set entry [ovenwire::characterise::cell $cell]
    set pin [dict get $arc pin]
    set related [dict get $arc related]
    set lines [list "${indent}timing () \{" \
        "$indent  related_pin : \"$related\";" \
        "$indent  timing_sense : [dict get $arc sense];" \
        "$indent  timing_type : [dict get $arc type];"]
    foreach {group record edge} {cell_rise delay rise rise_transition transition rise cell_fall delay fall fall_transition transition fall} {
        lappend lines [table $group delay_$cell [dict get $data $record $pin $related $edge] \
            [dict get $entry slew] [dict get $entry load] "$indent  "]
    }
    lappend lines "$indent\}"
    return [join $lines \n]
}

# Integrated clock gate, positive-edge latch ahead of an AND
proc ovenwire::liberty::icg_cell {cell data} {
    set entry [ovenwire::characterise::cell $cell]
    set loads [dict get $entry load]
    set arc [ovenwire::characterise::only_arc $cell]
    set pin [dict get $arc pin]

    set lines [list "  cell ($cell) \{" \
        "    area : [format %.6g [ovenwire::kit::cell_area $cell]];" \
        "    clock_gating_integrated_cell : latch_posedge_precontrol;" \
        [supplies] \
        "    statetable (\"CLK ENA SE\", \"IQ\") \{" \
        "      table : \"L L L : - : L, \\" \
        "               L L H : - : H, \\" \
        "               L H L : - : H, \\" \
        "               L H H : - : H, \\" \
        "               H - - : - : N\";" \
        "    \}" \
        "    pin (IQ) \{" "      direction : internal;" "      internal_node : \"IQ\";" "    \}" \
        "    pin ($pin) \{" \
        "      direction : output;" \
        "      clock_gate_out_pin : true;" \
        "      state_function : \"CLK & IQ\";" \
        "      related_power_pin : VDD;" \
        "      related_ground_pin : VSS;" \
        "      max_capacitance : [format %g [lindex $loads end]];" \
        [timing $cell $arc $data "      "] \
        "    \}" \
        [input_pin $cell CLK $data clock_gate_clock_pin] \
        [input_pin $cell ENA $data clock_gate_enable_pin] \
        [input_pin $cell SE $data clock_gate_test_pin] \
        "  \}"]
    return [join $lines \n]
}

# Flip-flop, latch or logic cell: its storage group, outputs with their arcs, then inputs
proc ovenwire::liberty::plain_cell {cell data} {
    set entry [ovenwire::characterise::cell $cell]
    set lines [list "  cell ($cell) \{" \
        "    area : [format %.6g [ovenwire::kit::cell_area $cell]];" \
        [supplies]]
    if {[dict exists $entry storage]} {
        set storage [dict get $entry storage]
        lassign $storage group variables
        lappend lines "    $group ([join $variables ,]) \{"
        dict for {key value} [lrange $storage 2 end] {
            lappend lines "      $key : \"$value\";"
        }
        lappend lines "    \}"
    }
    dict for {output function} [dict get $entry outputs] {
        lappend lines "    pin ($output) \{" \
            "      direction : output;" \
            "      function : \"$function\";" \
            "      related_power_pin : VDD;" \
            "      related_ground_pin : VSS;" \
            "      max_capacitance : [format %g [lindex [dict get $entry load] end]];"
        foreach arc [dict get $entry arcs] {
            if {[dict get $arc pin] eq $output} {
                lappend lines [timing $cell $arc $data "      "]
            }
        }
        lappend lines "    \}"
    }
    foreach input [dict keys [dict get $entry inputs]] {
        lappend lines [input_pin $cell $input $data ""]
    }
    lappend lines "  \}"
    return [join $lines \n]
}

# Text of a library holding the given cells, each with its data
# A cell taken from the committed library carries its groups' text in place of a characterisation
proc ovenwire::liberty::library_text {name header cells comment} {
    set lines [list "/* $comment */" [header $name $header]]
    foreach {cell data} $cells {
        if {[dict exists $data committed]} {
            lappend lines [dict get $data committed template]
            continue
        }
        set entry [ovenwire::characterise::cell $cell]
        lappend lines [template $cell [dict get $entry slew] [dict get $entry load]]
    }
    foreach {cell data} $cells {
        if {[dict exists $data committed]} {
            lappend lines [dict get $data committed cell]
        } elseif {[dict get [ovenwire::characterise::cell $cell] kind] eq "icg"} {
            lappend lines [icg_cell $cell $data]
        } else {
            lappend lines [plain_cell $cell $data]
        }
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Text of one top-level group of a library written here, from its opening line to its closing brace
proc ovenwire::liberty::group {path text opening} {
    set start [string first "\n$opening \{\n" $text]
    if {$start < 0} {
        error "$path holds no group '$opening'"
    }
    if {[string first "\n$opening \{\n" $text [expr {$start + 1}]] >= 0} {
        error "$path holds the group '$opening' twice"
    }
    incr start
    set depth 0
    set length [string length $text]
    for {set index $start} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $start $index]
                }
            }
        }
    }
    error "$path: the group '$opening' is not closed"
}

# A cell's template and cell groups from the committed library, whose header must be today's
proc ovenwire::liberty::committed {path name header cell} {
    if {![file readable $path]} {
        error "committed library $path is missing; run make models"
    }
    set text [ovenwire::files::text $path "committed library"]
    set head [header $name $header]
    if {[string first "\n$head\n" $text] < 0} {
        error "$path was written with another header than the kit's today; run make models"
    }
    return [dict create committed [dict create \
        template [group $path $text "  lu_table_template (delay_$cell)"] cell [group $path $text "  cell ($cell)"]]]
}

# Characterisation of each listed cell at a corner; a cell with no whole characterisation fails
proc ovenwire::liberty::characterised {corner build cells} {
    if {![llength $cells]} {
        error "no cell is listed for $corner"
    }
    set found {}
    foreach cell $cells {
        ovenwire::characterise::cell $cell
        set csv [file join $build char $corner $cell.csv]
        set failed [file join $build char $corner $cell.failed]
        if {[file exists $failed]} {
            error "$cell has points with no value at $corner (see $failed); leave it out of the cell list, with its pending row, or mend the run"
        }
        if {![file exists $csv]} {
            error "$cell is not characterised at $corner ($csv is missing)"
        }
        lappend found $cell [read_characterisation $csv $cell]
    }
    return $found
}

# Library of one corner from every characterised cell
# Library of one corner: the characterised cells fresh, the rest of the list from the committed library
proc ovenwire::liberty::write_corner {corner build cells {fresh ""} {models ""}} {
    if {$fresh eq ""} {
        set fresh $cells
    }
    foreach cell $fresh {
        if {$cell ni $cells} {
            error "cell $cell is characterised but not in the library's list"
        }
    }
    set name ovenwire_$corner
    set path [file join $build lib $corner $name.lib]
    ovenwire::files::remove $path
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
    set found [characterised $corner $build $fresh]
    set pairs {}
    set taken {}
    foreach cell $cells {
        if {$cell in $fresh} {
            lappend pairs $cell [dict get $found $cell]
        } else {
            lappend pairs $cell [committed [file join $models $corner $name.lib] $name $header $cell]
            lappend taken $cell
        }
    }
    set comment "Ovenwire library at $corner, written by bin/ovenwire liberty from the project's own ngspice runs"
    if {[llength $taken]} {
        append comment "; [join $taken {, }] taken from the committed output of make models"
    }
    ovenwire::files::write $path [library_text $name $header $pairs $comment]
    return $path
}

# The committed output of make models: the corner's library, said so in its first line
proc ovenwire::liberty::commit_corner {corner build models root} {
    set name ovenwire_$corner
    set built [file join $build lib $corner $name.lib]
    if {![file readable $built]} {
        error "$built is missing; run the liberty stage first"
    }
    set channel [open $built]
    set text [read $channel]
    close $channel
    if {[string match "*taken from the committed output*" [lindex [split $text \n] 0]]} {
        error "$built holds cells taken from the committed library; characterise every cell before make models"
    }
    set comment "/* Ovenwire library at $corner, the committed output of make models ([ovenwire::report::run_name $root]): bin/ovenwire liberty from the project's own ngspice runs of every cell. CI characterises a sample of its cells again and signoff's rebuilt check holds this file to them. */"
    set path [file join $models $corner $name.lib]
    ovenwire::files::write $path [join [lreplace [split $text \n] 0 0 $comment] \n]
    return $path
}
