# Fitted driver view

namespace eval ovenwire::drivers {}

proc ovenwire::drivers::thresholds {header edge} {
    return [dict create output [dict get $header output_threshold_pct_$edge] \
        lower [dict get $header slew_lower_threshold_pct_$edge] upper [dict get $header slew_upper_threshold_pct_$edge] \
        flag -$edge]
}

# Tables of the current source at every grid point, in the layout of a characterisation
proc ovenwire::drivers::view_data {cell data fits characterisation header} {
    set entry [ovenwire::characterise::cell $cell]
    set arc [ovenwire::characterise::only_arc $cell]
    set pin [dict get $arc pin]
    set related [dict get $arc related]
    set view [dict create capacitance [dict get $characterisation capacitance]]
    foreach edge {rise fall} {
        lassign [ovenwire::fit::levels [thresholds $header $edge]] output lower upper
        foreach slew [dict get $entry slew] {
            lassign [ovenwire::drive::edge_source $data $fits $edge $slew] table cp
            foreach load [dict get $entry load] {
                set found [ovenwire::drive::lumped $table $cp [expr {$load * 1e-15}] $output $lower $upper]
                dict set view delay $pin $related $edge [list $slew $load] [expr {[dict get $found delay] * 1e12}]
                dict set view transition $pin $related $edge [list $slew $load] [expr {[dict get $found slew] * 1e12 / [dict get $header slew_derate_from_library]}]
            }
        }
    }
    return $view
}

# Path of the driver view of one corner
proc ovenwire::drivers::view {build corner} {
    return [file join $build drivers $corner ovenwire_drivers_$corner.lib]
}

# Fit the drivers of a cell list at one corner and write their view and their figures
proc ovenwire::drivers::write_corner {corner build cells} {
    set name ovenwire_drivers_$corner
    set folder [file join $build fit $corner]
    set library [view $build $corner]

    # Remove the old outputs first, so that a failed fit leaves none that looks current
    ovenwire::files::remove [file join $folder drivers.csv] [file join $folder drivers_residuals.csv] [file join $folder source.csv] $library

    # Keep the drivers of the list
    set drivers {}
    foreach cell $cells {
        if {[llength [lsearch -all -exact $cells $cell]] > 1} {
            error "cell $cell is listed twice for the fit at $corner"
        }
        if {[dict get [ovenwire::characterise::cell $cell] role] eq "driver"} {
            lappend drivers $cell
        }
    }
    if {![llength $drivers]} {
        error "the cell list {$cells} holds no driver to fit at $corner"
    }

    # Fit each driver's ramp source and the pin capacitance of its current source
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
    set fits_by_cell [dict create]
    set sources_by_cell [dict create]
    set views {}
    set characterised [ovenwire::liberty::characterised $corner $build $drivers]
    set ramp_inputs [fit_inputs $corner $build [dict keys $characterised]]
    set source_inputs [fit_inputs $corner $build [dict keys $characterised] 1]
    foreach {cell characterisation} $characterised {
        set source [file join $build char $corner $cell.csv]
        set data [ovenwire::csm::table $cell $corner $build]
        dict set fits_by_cell $cell [ovenwire::fit::fit_cell $source $header $cell]
        set fitted [ovenwire::drive::fit_cell $cell $characterisation $data $header]
        dict set sources_by_cell $cell $fitted
        lappend views $cell [view_data $cell $data $fitted $characterisation $header]
    }

    # Write the view, then the parameters that the delay stage reads
    set text [ovenwire::liberty::library_text $name $header $views \
        "Ovenwire driver views at $corner, written by bin/ovenwire fit: each table is the driver's current source (its output current with the output held, from ngspice, and a fitted pin capacitance) into the grid load"]
    ovenwire::files::write $library $text
    set figures [ovenwire::fit::write_csv $fits_by_cell $folder $corner $ramp_inputs]
    lappend figures [ovenwire::drive::write_fits $sources_by_cell [file join $folder source.csv] $corner $source_inputs]
    return [list $library {*}$figures]
}


# Value of the comment line '# KEY: VALUE' of a parameter file
proc ovenwire::drivers::comment {path lines key} {
    set lead "# $key: "
    foreach line $lines {
        if {[string first $lead $line] == 0} {
            return [string range $line [string length $lead] end]
        }
    }
    error "$path has no '# $key:' line; run the fit stage again"
}

# Files that a corner's fits are made from, by key: the corner's header and each driver's
# characterisation, and for the current source also its held-output currents, each by its path
# under the build, so that a moved build still reads its fits
proc ovenwire::drivers::fit_inputs {corner build cells {tables 0}} {
    set inputs [dict create header [ovenwire::kit::seq_liberty $corner]]
    foreach cell $cells {
        dict set inputs char/$corner/$cell.csv [file join $build char $corner $cell.csv]
        if {$tables} {
            dict set inputs csm/$corner/$cell.csv [file join $build csm $corner $cell.csv]
        }
    }
    return $inputs
}

# Text of a fit file: its titles, its record, its row count, columns and rows, closed by its checksum
proc ovenwire::drivers::fit_text {titles corner inputs columns rows} {
    set lines [concat $titles [ovenwire::record::lines # $corner [ovenwire::record::sums $inputs]] \
        [list "# rows: [llength $rows]" $columns] $rows]
    return [ovenwire::record::seal [join $lines \n]\n #]
}

# Data of a corner's fit file as its reader gives it by cell, refused unless the file holds that
# corner's fits whole, made from the header and the files under the build that it records as they
# are now, with every cell of the data among them; tables asks for the held-output currents too
proc ovenwire::drivers::fresh {path corner build reader {tables 0}} {
    set again "run the fit stage again (make drivers)"
    if {![file readable $path]} {
        error "$path is missing; run the fit stage first (make drivers)"
    }
    set record [ovenwire::record::parse $path [ovenwire::files::text $path] #]
    set inputs [dict create header [ovenwire::kit::seq_liberty $corner]]
    foreach key [ovenwire::record::build_keys $record] {
        dict set inputs $key [file join $build $key]
    }
    set keys [list apply {{corner again path record} {
        foreach key [ovenwire::record::build_keys $record] {
            if {![regexp "^(char|csm)/$corner/\[^/\]+\\.csv\$" $key]} {
                error "$path records $key, which is not a characterisation or a current table of corner $corner; $again"
            }
        }
    }} $corner $again]
    set record [ovenwire::record::verify $path # $corner $inputs fits $again kit header inspect $keys]
    set data [{*}$reader $path]
    foreach cell [dict keys $data] {
        foreach kind [expr {$tables ? {char csm} : {char}}] {
            if {![dict exists $record sums $kind/$corner/$cell.csv]} {
                error "$path records no $kind/$corner/$cell.csv, from which its $cell rows must come; $again"
            }
        }
    }
    return $data
}

# Fitted parameters of a corner, by cell, edge and slew, in SI
proc ovenwire::drivers::read_fits {path} {
    set lines [ovenwire::files::lines $path]
    set fits [dict create]
    set seen [dict create]
    set count 0
    foreach row [ovenwire::files::rows $path $ovenwire::fit::columns] {
        lassign $row number fields
        set where "$path line $number"
        lassign $fields cell edge slew t0 delta0 k rs cp paper_rs worst_delay worst_slew iterations
        if {$cell eq ""} {
            error "$where: no cell"
        }
        if {$edge ni {rise fall}} {
            error "$where: edge '$edge' is neither rise nor fall"
        }

        # Check every number
        set grid [format %g [ovenwire::values::positive $slew "$where: slew_ps"]]
        set t0 [ovenwire::values::finite $t0 "$where: t0_ps"]
        foreach name {delta0 k rs cp} column {delta0_ps k_ps_per_ff rs_ohm cp_ff} {
            set $name [ovenwire::values::positive [set $name] "$where: $column"]
        }
        foreach value [list $paper_rs $worst_delay $worst_slew $iterations] column {paper_rs_ohm worst_delay_pct worst_slew_pct iterations} {
            ovenwire::values::finite $value "$where: $column"
        }

        # Refuse a second row for one cell, edge and slew
        set key [list $cell $edge $grid]
        if {[dict exists $seen $key]} {
            error "$where repeats $cell $edge at slew $grid ps, first given at line [dict get $seen $key]"
        }
        dict set seen $key $number
        dict set fits $cell $edge $slew params [dict create t0 [expr {$t0 * 1e-12}] delta0 [expr {$delta0 * 1e-12}] \
            k [expr {$k * 1e3}] rs $rs cp [expr {$cp * 1e-15}]]
        incr count
    }

    # Refuse a file cut short
    set expected [comment $path $lines rows]
    if {![string is digit -strict $expected]} {
        error "$path: row count '$expected' is not a whole number"
    }
    if {$count != $expected} {
        error "$path holds $count rows where its row count gives $expected; the file is cut short or garbled"
    }
    if {!$count} {
        error "$path holds no fitted driver"
    }

    # Require both edges of every cell at the same slews
    dict for {cell edges} $fits {
        foreach edge {rise fall} {
            if {![dict exists $edges $edge]} {
                error "$path: $cell has no $edge rows"
            }
        }
        set slews [lmap edge {rise fall} {lsort -real [lmap slew [dict keys [dict get $edges $edge]] {format %g $slew}]}]
        if {[lindex $slews 0] ne [lindex $slews 1]} {
            error "$path: $cell has rise slews [join [lindex $slews 0] {, }] ps but fall slews [join [lindex $slews 1] {, }] ps"
        }
    }
    return $fits
}
