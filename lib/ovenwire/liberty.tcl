# Liberty writer

namespace eval ovenwire::liberty {}

# Characterisation CSV into a dict keyed by record
proc ovenwire::liberty::read_characterisation {path} {
    if {![file readable $path]} {
        error "characterisation $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set found [dict create]
    set header ""
    set number 0
    foreach line $lines {
        incr number
        if {$line eq "" || [string match {#*} $line]} {
            continue
        }
        if {$header eq ""} {
            set header $line
            if {$header ne "record,pin,related,edge,slew_ps,load_ff,value,state"} {
                error "$path: unexpected header '$header'"
            }
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != 8} {
            error "$path line $number: expected 8 fields, found [llength $fields]"
        }
        lassign $fields record pin related edge slew load value state
        if {$edge ni {rise fall}} {
            error "$path line $number: edge '$edge' is neither rise nor fall"
        }
        switch -- $record {
            delay - transition {
                foreach {name field} [list slew $slew load $load value $value] {
                    if {![string is double -strict $field]} {
                        error "$path line $number: $name '$field' is not a number"
                    }
                }
                if {$value <= 0} {
                    error "$path line $number: $record $value is not positive"
                }
                dict set found $record $pin $related $edge [list $slew $load] $value
            }
            capacitance {
                if {![string is double -strict $value] || $value <= 0} {
                    error "$path line $number: capacitance '$value' is not a positive number"
                }
                dict set found capacitance $pin $edge $value
            }
            state {
                dict set found state $pin $related $edge $state
            }
            probe {
            }
            default {
                error "$path line $number: unknown record '$record'"
            }
        }
    }
    if {![dict exists $found delay]} {
        error "$path holds no delay table"
    }
    return $found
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
            set key [list $slew $load]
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

proc ovenwire::liberty::input_pin {name data role} {
    set lines [list "    pin ($name) \{" "      direction : input;" "      related_power_pin : VDD;" "      related_ground_pin : VSS;"]
    if {$role ne ""} {
        lappend lines "      $role : true;"
    }
    if {$name eq "CLK"} {
        lappend lines "      clock : true;"
    }
    set rise [dict get $data capacitance $name rise]
    set fall [dict get $data capacitance $name fall]
    lappend lines "      capacitance : [format %.5g [expr {max($rise, $fall)}]];" \
        "      rise_capacitance : [format %.5g $rise];" \
        "      fall_capacitance : [format %.5g $fall];" \
        "    \}"
    return [join $lines \n]
}

# Integrated clock gate, positive-edge latch ahead of an AND
proc ovenwire::liberty::icg_cell {cell data} {
    set entry [ovenwire::characterise::cell $cell]
    set slews [dict get $entry slew]
    set loads [dict get $entry load]
    set related [dict get $entry related]
    set pin [dict get $entry pin]
    set arcs [dict get $data delay $pin $related]
    set slews_found [lsort -real -unique [lmap key [dict keys [dict get $arcs rise]] {lindex $key 0}]]
    if {$slews_found ne [lsort -real $slews]} {
        error "$cell: characterised slews {$slews_found} differ from the axis {$slews}"
    }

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
        "      timing () \{" \
        "        related_pin : \"$related\";" \
        "        timing_sense : [dict get $entry sense];" \
        "        timing_type : combinational;"]
    foreach {group record edge} {cell_rise delay rise rise_transition transition rise cell_fall delay fall fall_transition transition fall} {
        lappend lines [table $group delay_$cell [dict get $data $record $pin $related $edge] $slews $loads "        "]
    }
    lappend lines "      \}" "    \}" \
        [input_pin CLK $data clock_gate_clock_pin] \
        [input_pin ENA $data clock_gate_enable_pin] \
        [input_pin SE $data clock_gate_test_pin] \
        "  \}"
    return [join $lines \n]
}

# Text of a library holding the given cells, each with its data
proc ovenwire::liberty::library_text {name header cells comment} {
    set lines [list "/* $comment */" [header $name $header]]
    foreach {cell data} $cells {
        set entry [ovenwire::characterise::cell $cell]
        lappend lines [template $cell [dict get $entry slew] [dict get $entry load]]
    }
    foreach {cell data} $cells {
        lappend lines [icg_cell $cell $data]
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

# Characterisation of every cell of a corner, leaving out and naming those with failed points
proc ovenwire::liberty::characterised {corner build} {
    set cells {}
    foreach cell [dict keys $ovenwire::cells::table] {
        set csv [file join $build char $corner $cell.csv]
        set failed [file join $build char $corner $cell.failed]
        if {[file exists $failed]} {
            puts stderr "liberty: $corner leaves out $cell (points with no value, see $failed)"
            continue
        }
        if {![file exists $csv]} {
            puts stderr "liberty: $corner leaves out $cell (not characterised)"
            continue
        }
        lappend cells $cell [read_characterisation $csv]
    }
    if {![llength $cells]} {
        error "no cell is characterised at $corner"
    }
    return $cells
}

# Library of one corner from every characterised cell
proc ovenwire::liberty::write_corner {corner build} {
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
    set name ovenwire_$corner
    set text [library_text $name $header [characterised $corner $build] \
        "Ovenwire library at $corner, written by bin/ovenwire liberty from the project's own ngspice runs"]
    set path [file join $build lib $corner $name.lib]
    ovenwire::characterise::write_file $path $text
    return $path
}
