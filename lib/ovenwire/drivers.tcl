# Fitted driver view

namespace eval ovenwire::drivers {}

proc ovenwire::drivers::thresholds {header edge} {
    return [dict create output [dict get $header output_threshold_pct_$edge] \
        lower [dict get $header slew_lower_threshold_pct_$edge] upper [dict get $header slew_upper_threshold_pct_$edge] \
        flag -$edge]
}

# Tables of the fit at every grid point, in the layout of a characterisation
proc ovenwire::drivers::view_data {cell fits characterisation header} {
    set entry [ovenwire::characterise::cell $cell]
    set pin [dict get $entry pin]
    set related [dict get $entry related]
    set data [dict create capacitance [dict get $characterisation capacitance]]
    foreach edge {rise fall} {
        foreach slew [dict get $entry slew] {
            set params [dict get $fits $edge $slew params]
            foreach load [dict get $entry load] {
                set found [ovenwire::fit::model $params [expr {$load * 1e-15}] [thresholds $header $edge]]
                dict set data delay $pin $related $edge [list $slew $load] [expr {[dict get $found delay] * 1e12}]
                dict set data transition $pin $related $edge [list $slew $load] [expr {[dict get $found slew] * 1e12 / [dict get $header slew_derate_from_library]}]
            }
        }
    }
    return $data
}

# Fit every characterised driver of a corner and write its view and its figures
proc ovenwire::drivers::write_corner {corner build} {
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
    set fits_by_cell [dict create]
    set cells {}
    foreach {cell characterisation} [ovenwire::liberty::characterised $corner $build] {
        if {[dict get [ovenwire::characterise::cell $cell] role] ne "driver"} {
            continue
        }
        set fits [ovenwire::fit::fit_cell [file join $build char $corner $cell.csv] $header $cell]
        dict set fits_by_cell $cell $fits
        lappend cells $cell [view_data $cell $fits $characterisation $header]
    }
    if {![llength $cells]} {
        error "no driver is characterised at $corner"
    }
    set figures [ovenwire::fit::write_csv $fits_by_cell [file join $build fit $corner] $corner]
    set name ovenwire_drivers_$corner
    set text [ovenwire::liberty::library_text $name $header $cells \
        "Ovenwire fitted drivers at $corner, written by bin/ovenwire fit: each table is the fitted ramp source behind Rs and Cp, evaluated at the grid point"]
    set path [file join $build drivers $corner $name.lib]
    ovenwire::characterise::write_file $path $text
    return [list $path {*}$figures]
}

# Fitted parameters of a corner, by cell, edge and slew, in SI
proc ovenwire::drivers::read_fits {path} {
    set rows [ovenwire::report::csv_rows $path "cell,edge,slew_ps,t0_ps,delta0_ps,k_ps_per_ff,rs_ohm,cp_ff,paper_rs_ohm,worst_delay_pct,worst_slew_pct,iterations"]
    set fits [dict create]
    foreach row $rows {
        lassign $row cell edge slew t0 delta0 k rs cp
        foreach value [list $slew $t0 $delta0 $k $rs $cp] {
            if {![string is double -strict $value]} {
                error "$path: '$value' in the row of $cell $edge $slew is not a number"
            }
        }
        if {$edge ni {rise fall}} {
            error "$path: edge '$edge' is neither rise nor fall"
        }
        dict set fits $cell $edge $slew params [dict create t0 [expr {$t0 * 1e-12}] delta0 [expr {$delta0 * 1e-12}] \
            k [expr {$k * 1e3}] rs [expr {double($rs)}] cp [expr {$cp * 1e-15}]]
    }
    if {![dict size $fits]} {
        error "$path holds no fitted driver"
    }
    return $fits
}
