# Kit metal stack

# A capacitance below 1e-3 fF/um counts as no value, because setRC.tcl carries
# 1e-10 fF/um for M1 in place of the negative fit it replaced.
namespace eval ovenwire::stack {
    variable micron 1e-6
    variable least_capacitance 1e-12
    variable layer_types {ROUTING CUT MASTERSLICE OVERLAP IMPLANT}
}

proc ovenwire::stack::tech_lef {} {
    set path [file join [ovenwire::kit::root FLOW_HOME] platforms asap7 lef asap7_tech_1x_201209.lef]
    return [ovenwire::kit::existing $path "the platform's technology LEF"]
}

proc ovenwire::stack::setrc {} {
    set path [file join [ovenwire::kit::root FLOW_HOME] platforms asap7 setRC.tcl]
    return [ovenwire::kit::existing $path "the platform's layer RC"]
}

proc ovenwire::stack::contents {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "$path is not a readable file"
    }
    set channel [open $path]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Run a reader on a file, naming the file in its errors
proc ovenwire::stack::parsed {path reader} {
    set text [contents $path]
    try {
        set result [$reader $text]
    } on error {message} {
        error "$path: $message"
    }
    return $result
}

# First line and statements of each LAYER block
proc ovenwire::stack::layer_blocks {text} {
    set openings [dict create]
    set blocks [dict create]
    set layer ""
    set quoted 0
    set words {}
    set start 0
    set number 0
    foreach line [split $text \n] {
        incr number

        # Open and close blocks
        if {!$quoted && $layer eq "" && [regexp {^\s*LAYER\s+(\S+)\s*(?:#.*)?$} $line - name]} {
            if {[dict exists $openings $name]} {
                error "layer $name at line $number is already defined at line [dict get $openings $name]"
            }
            set layer $name
            dict set openings $layer $number
            dict set blocks $layer {}
            continue
        }
        if {!$quoted && $layer ne "" && [regexp {^\s*END\s+(\S+)\s*(?:#.*)?$} $line - name] && $name eq $layer} {
            if {[llength $words]} {
                error "layer $layer at line $start: statement has no closing ;"
            }
            set layer ""
            continue
        }

        # Split statements at semicolons outside strings
        foreach token [regexp -all -inline {"|;|#|[^\s";#]+} $line] {
            if {$quoted} {
                if {$token eq "\""} {
                    set quoted 0
                }
                continue
            }
            switch -- $token {
                "#" {
                    break
                }
                ";" {
                    if {$layer ne "" && [llength $words]} {
                        dict lappend blocks $layer [list $start $words]
                    }
                    set words {}
                }
                default {
                    if {[llength $words] == 0} {
                        set start $number
                    }
                    if {$token eq "\""} {
                        set quoted 1
                        set quote_line $number
                    }
                    lappend words $token
                }
            }
        }
        if {$layer eq ""} {
            set words {}
        }
    }

    if {$quoted} {
        error "the quoted string at line $quote_line is not closed by the end of the LEF"
    }
    if {$layer ne ""} {
        error "layer $layer at line [dict get $openings $layer] has no END $layer"
    }
    return [dict map {layer statements} $blocks {
        dict create line [dict get $openings $layer] statements $statements
    }]
}

# Positive numbers of one statement
proc ovenwire::stack::lef_numbers {layer line keyword values counts} {
    if {[llength $values] ni $counts} {
        error "layer $layer at line $line: $keyword is '[join $values]', expected [join $counts { or }] values"
    }
    return [lmap value $values {
        ovenwire::values::positive $value "layer $layer at line $line: $keyword"
    }]
}

proc ovenwire::stack::routing_layer {layer first found} {
    variable micron
    foreach keyword {DIRECTION WIDTH PITCH} {
        if {![dict exists $found $keyword]} {
            error "routing layer $layer at line $first has no $keyword"
        }
    }

    lassign [dict get $found DIRECTION] line values
    set direction [string tolower [join $values]]
    if {$direction ni {horizontal vertical}} {
        error "layer $layer at line $line: DIRECTION is '[join $values]', not HORIZONTAL or VERTICAL"
    }

    lassign [dict get $found WIDTH] width_line values
    set width [lef_numbers $layer $width_line WIDTH $values 1]

    # Take the pitch across the routing direction
    lassign [dict get $found PITCH] line values
    set pitches [lef_numbers $layer $line PITCH $values {1 2}]
    if {[llength $pitches] == 1} {
        set pitch [lindex $pitches 0]
    } elseif {$direction eq "horizontal"} {
        set pitch [lindex $pitches 1]
    } else {
        set pitch [lindex $pitches 0]
    }
    if {$pitch <= $width} {
        error "layer $layer at line $line: PITCH [join $values] is no wider across the tracks than the WIDTH $width at line $width_line"
    }

    return [dict create width [expr {$width * $micron}] pitch [expr {$pitch * $micron}] direction $direction]
}

# Width, pitch and direction of each routing layer
proc ovenwire::stack::read_lef {text} {
    variable layer_types
    set layers [dict create]
    dict for {layer block} [layer_blocks $text] {
        set first [dict get $block line]

        # Collect TYPE, DIRECTION, WIDTH and PITCH
        # A repeat that differs is refused. One that matches word for word is read,
        # because the kit's M7 repeats its TYPE and DIRECTION.
        set found [dict create]
        foreach statement [dict get $block statements] {
            lassign $statement line words
            set keyword [lindex $words 0]
            set values [lrange $words 1 end]
            if {$keyword ni {TYPE DIRECTION WIDTH PITCH}} {
                continue
            }
            if {![dict exists $found $keyword]} {
                dict set found $keyword [list $line $values]
                continue
            }
            lassign [dict get $found $keyword] first_line first_values
            if {$values ne $first_values} {
                error "layer $layer has a second $keyword '[join $values]' at line $line, unlike the '[join $first_values]' at line $first_line"
            }
        }

        # Keep the routing layers
        if {![dict exists $found TYPE]} {
            error "layer $layer at line $first has no TYPE"
        }
        lassign [dict get $found TYPE] line values
        if {[join $values] ni $layer_types} {
            error "layer $layer at line $line: TYPE is '[join $values]', not one of [join $layer_types {, }]"
        }
        if {[join $values] eq "ROUTING"} {
            dict set layers $layer [routing_layer $layer $first $found]
        }
    }
    return $layers
}

# A setRC.tcl number in SI units
proc ovenwire::stack::setrc_number {options option scale where} {
    set value [dict get $options $option]
    set number [ovenwire::values::finite $value "$where: $option"]
    set scaled [expr {$number * $scale}]
    if {abs($scaled) > 1.7976931348623157e308} {
        error "$where: $option is '$value', too large"
    }
    return $scaled
}

# Layer and via RC in ohm/m, F/m and ohm
proc ovenwire::stack::read_setrc {text} {
    set layers [dict create]
    set vias [dict create]
    set lines [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "line $number '$line'"

        # Pass over the global wire RC
        regexp {^(\S+)} $line - command
        if {$command eq "set_wire_rc"} {
            continue
        }
        if {$command ne "set_layer_rc"} {
            error "$where: expected set_layer_rc or set_wire_rc"
        }
        if {![string is list $line]} {
            error "$where: unbalanced braces or quotes"
        }
        if {[llength $line] % 2 == 0} {
            error "$where: an option is missing its value"
        }

        # Collect the options
        set options [dict create]
        foreach {option value} [lrange $line 1 end] {
            if {$option ni {-layer -via -resistance -capacitance}} {
                error "$where: unknown option $option"
            }
            if {[dict exists $options $option]} {
                error "$where: $option is given twice"
            }
            dict set options $option $value
        }
        if {[dict exists $options -layer] == [dict exists $options -via]} {
            error "$where: expected exactly one of -layer and -via"
        }
        if {![dict exists $options -resistance]} {
            error "$where: -resistance is missing"
        }

        # Refuse a layer or via given twice
        set kind [expr {[dict exists $options -layer] ? "layer" : "via"}]
        set name [dict get $options -$kind]
        if {[dict exists $lines $kind $name]} {
            error "$where: $kind $name is given again, first at line [dict get $lines $kind $name]"
        }
        dict set lines $kind $name $number

        # Store a layer in ohm/m and F/m or a via in ohm
        set resistance [setrc_number $options -resistance [expr {$kind eq "layer" ? 1e9 : 1e3}] $where]
        if {$resistance <= 0.0} {
            error "$where: -resistance is '[dict get $options -resistance]', not positive"
        }
        if {$kind eq "via"} {
            if {[dict exists $options -capacitance]} {
                error "$where: a via takes no -capacitance"
            }
            dict set vias $name $resistance
            continue
        }
        if {![dict exists $options -capacitance]} {
            error "$where: -capacitance is missing"
        }
        set capacitance [setrc_number $options -capacitance 1e-9 $where]
        if {$capacitance < 0.0} {
            error "$where: -capacitance is '[dict get $options -capacitance]', negative"
        }
        dict set layers $name [dict create r $resistance c $capacitance]
    }

    if {[dict size $layers] == 0} {
        error "no set_layer_rc -layer line"
    }
    return [dict create layers $layers vias $vias]
}

# Declared layers joined with the LEF and setRC.tcl
proc ovenwire::stack::load {{lef_path ""} {setrc_path ""}} {
    variable micron
    variable layers
    variable least_capacitance

    # Read the kit's files unless others are given
    if {$lef_path eq ""} {
        set lef_path [tech_lef]
    }
    if {$setrc_path eq ""} {
        set setrc_path [setrc]
    }
    set lef_path [file normalize $lef_path]
    set setrc_path [file normalize $setrc_path]
    set geometry [parsed $lef_path read_lef]
    set rc [parsed $setrc_path read_setrc]

    set stack {}
    dict for {name declared} $layers {
        if {![dict exists $geometry $name]} {
            error "$lef_path: the declared layer $name is not a routing layer here"
        }
        set sizes [dict create]
        foreach key {thickness height length} {
            if {![dict exists $declared $key]} {
                error "declared layer $name has no $key"
            }
            dict set sizes $key [expr {[ovenwire::values::positive [dict get $declared $key] "declared layer $name $key"] * $micron}]
        }
        set width [dict get $geometry $name width]
        set pitch [dict get $geometry $name pitch]

        # Keep the layer RC above the capacitance floor
        set r ""
        set c ""
        if {[dict exists $rc layers $name]} {
            set r [dict get $rc layers $name r]
            if {[dict get $rc layers $name c] >= $least_capacitance} {
                set c [dict get $rc layers $name c]
            }
        }

        # Take the via down to the layer below
        set via_resistance ""
        if {[regexp {^M(\d+)$} $name - level] && [dict exists $rc vias V[expr {$level - 1}]]} {
            set via_resistance [dict get $rc vias V[expr {$level - 1}]]
        }

        lappend stack [dict create \
            name $name \
            width $width \
            pitch $pitch \
            spacing [expr {$pitch - $width}] \
            thickness [dict get $sizes thickness] \
            height [dict get $sizes height] \
            length [dict get $sizes length] \
            r $r \
            c $c \
            via_resistance $via_resistance \
            direction [dict get $geometry $name direction]]
    }
    return $stack
}

proc ovenwire::stack::layer {stack name} {
    foreach entry $stack {
        if {[dict get $entry name] eq $name} {
            return $entry
        }
    }
    error "layer $name is not one of [join [lmap entry $stack {dict get $entry name}] {, }]"
}

proc ovenwire::stack::net_layer {stack name} {
    set entry [layer $stack $name]
    if {[dict get $entry r] eq ""} {
        set reason "the platform gives $name no layer RC"
    } elseif {[dict get $entry c] eq ""} {
        set reason "$name has only a placeholder capacitance in setRC.tcl"
    } else {
        return $entry
    }
    error "a net cannot run on $name: $reason"
}

proc ovenwire::stack::csv_value {value scale} {
    if {$value eq ""} {
        return ""
    }
    return [format %.6g [expr {$value * $scale}]]
}

# Stack table in um, ohm/um, fF/um and ohm
proc ovenwire::stack::write_csv {stack path} {
    set lines [list "# Layer stack of $::ovenwire::kit::name, written by bin/ovenwire stack"]
    lappend lines layer,width_um,pitch_um,thickness_um,height_um,length_um,r_ohm_per_um,c_ff_per_um,via_ohm
    foreach entry $stack {
        set row [list [dict get $entry name]]
        foreach {key scale} {width 1e6 pitch 1e6 thickness 1e6 height 1e6 length 1e6 r 1e-6 c 1e9 via_resistance 1} {
            lappend row [csv_value [dict get $entry $key] $scale]
        }
        lappend lines [join $row ,]
    }
    return [ovenwire::files::write $path [join $lines \n]\n]
}
