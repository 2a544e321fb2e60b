# Kit Liberty header

namespace eval ovenwire::header {
    variable thresholds {
        input_threshold_pct_rise input_threshold_pct_fall
        output_threshold_pct_rise output_threshold_pct_fall
        slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall
        slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall
    }
    variable units {
        time_unit capacitive_load_unit voltage_unit current_unit
        pulling_resistance_unit leakage_power_unit
    }
}

proc ovenwire::header::number {value what} {
    return [ovenwire::values::finite $value $what]
}

# Library-level attributes ahead of the first cell
proc ovenwire::header::parse {text} {
    set start [string first "library" $text]
    set stop [string first "cell (" $text]
    if {$start < 0 || $stop < 0} {
        error "no library group with cells found"
    }
    set head [string range $text $start $stop]
    regsub -all {/\*.*?\*/} $head {} head

    set found [dict create]
    foreach {- name value} [regexp -all -inline -line {^\s*(\w+)\s*:\s*([^;]*?)\s*;} $head] {
        dict set found $name [string trim $value {" }]
    }
    foreach {- name value} [regexp -all -inline -line {^\s*(capacitive_load_unit|voltage_map)\s*\(([^)]*)\)\s*;} $head] {
        set value [string map {" " "" "\"" ""} $value]
        dict lappend found $name [split $value ,]
    }
    if {[regexp {operating_conditions\s*\(\s*"?(\w+)"?\s*\)\s*\{([^\}]*)\}} $head - name body]} {
        set condition [dict create name $name]
        foreach {- key value} [regexp -all -inline -line {^\s*(\w+)\s*:\s*([^;]*?)\s*;} $body] {
            dict set condition $key [number $value "operating condition $key"]
        }
        dict set found operating_conditions $condition
    }
    return $found
}

proc ovenwire::header::read {path} {
    if {![file isfile $path]} {
        error "kit Liberty header $path is missing"
    }
    if {![file readable $path]} {
        error "kit Liberty header $path is not readable"
    }

    # Read a compressed file whole, so that gzip finishes and reports a damaged one on close
    if {[string match *.gz $path]} {
        if {[catch {
            set channel [open |[list gzip -dc $path]]
            set text [::read $channel]
            close $channel
        } message]} {
            error "kit Liberty header $path does not decompress with gzip: [string map [list "gzip: $path: " ""] [string trim $message]]"
        }
        set text [string range $text 0 199999]
    } else {
        set channel [open $path]
        set text [::read $channel 200000]
        close $channel
    }

    if {[catch {parse $text} found]} {
        error "kit Liberty header $path: $found"
    }
    return [check $found $path]
}

# Thresholds, units and the operating condition, each checked
proc ovenwire::header::check {found where} {
    variable thresholds
    variable units
    set header [dict create]

    foreach name $thresholds {
        if {![dict exists $found $name]} {
            error "$where: threshold $name is missing"
        }
        set value [number [dict get $found $name] "$where: $name"]
        if {$value <= 0.0 || $value >= 100.0} {
            error "$where: $name is $value, outside 0 to 100"
        }
        dict set header $name $value
    }
    foreach edge {rise fall} {
        if {[dict get $header slew_lower_threshold_pct_$edge] >= [dict get $header slew_upper_threshold_pct_$edge]} {
            error "$where: slew thresholds for $edge are not lower below upper"
        }
    }
    set derate 1.0
    if {[dict exists $found slew_derate_from_library]} {
        set derate [number [dict get $found slew_derate_from_library] "$where: slew_derate_from_library"]
    }
    dict set header slew_derate_from_library $derate

    foreach name $units {
        if {![dict exists $found $name]} {
            error "$where: $name is missing"
        }
        dict set header $name [dict get $found $name]
    }
    if {[dict get $header time_unit] ne "1ps" || [dict get $header capacitive_load_unit] ne {{1 ff}}} {
        error "$where: expected time in 1ps and capacitance in 1ff"
    }
    dict set header capacitive_load_unit [lindex [dict get $header capacitive_load_unit] 0]

    if {![dict exists $found operating_conditions]} {
        error "$where: no operating_conditions group"
    }
    set condition [dict get $found operating_conditions]
    foreach key {process temperature voltage} {
        if {![dict exists $condition $key]} {
            error "$where: operating condition has no $key"
        }
    }
    dict set header operating_conditions $condition
    foreach key {nom_process nom_temperature nom_voltage} {
        dict set header $key [number [dict get $found $key] "$where: $key"]
    }
    if {[dict get $header nom_voltage] != [dict get $condition voltage]
        || [dict get $header nom_temperature] != [dict get $condition temperature]} {
        error "$where: nominal voltage or temperature disagrees with the operating condition"
    }
    return $header
}
