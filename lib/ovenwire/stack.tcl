# Kit metal stack

# A capacitance below 1e-3 fF/um counts as no value, because setRC.tcl carries
# 1e-10 fF/um for M1 in place of the negative fit it replaced.
namespace eval ovenwire::stack {
    variable micron 1e-6
    variable least_capacitance 1e-12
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
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Statements of each LAYER block with their first line
proc ovenwire::stack::layer_blocks {text} {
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
            set layer $name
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
                    }
                    lappend words $token
                }
            }
        }
        if {$layer eq ""} {
            set words {}
        }
    }

    if {$layer ne ""} {
        error "layer $layer has no END $layer"
    }
    if {$quoted} {
        error "a quoted string is not closed by the end of the LEF"
    }
    return $blocks
}

# Positive numbers of one statement
proc ovenwire::stack::lef_numbers {layer line keyword values counts} {
    set shown [join $values]
    if {[llength $values] ni $counts} {
        error "layer $layer at line $line: $keyword is '$shown', expected [join $counts { or }] values"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "layer $layer at line $line: $keyword is '$shown', not a number"
        }
        if {$value <= 0.0} {
            error "layer $layer at line $line: $keyword is '$shown', not positive"
        }
    }
    return $values
}

proc ovenwire::stack::routing_layer {layer found} {
    variable micron
    foreach keyword {DIRECTION WIDTH PITCH} {
        if {![dict exists $found $keyword]} {
            error "routing layer $layer has no $keyword"
        }
    }

    lassign [dict get $found DIRECTION] line values
    set direction [string tolower [join $values]]
    if {$direction ni {horizontal vertical}} {
        error "layer $layer at line $line: DIRECTION is '[join $values]', not HORIZONTAL or VERTICAL"
    }

    lassign [dict get $found WIDTH] line values
    set width [lef_numbers $layer $line WIDTH $values 1]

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
        error "routing layer $layer has pitch $pitch no wider than its width $width"
    }

    return [dict create width [expr {$width * $micron}] pitch [expr {$pitch * $micron}] direction $direction]
}

# Width, pitch and direction of each routing layer
proc ovenwire::stack::read_lef {text} {
    set layers [dict create]
    dict for {layer statements} [layer_blocks $text] {
        set found [dict create]
        foreach statement $statements {
            lassign $statement line words
            set keyword [lindex $words 0]
            if {$keyword in {TYPE DIRECTION WIDTH PITCH} && ![dict exists $found $keyword]} {
                dict set found $keyword [list $line [lrange $words 1 end]]
            }
        }
        if {![dict exists $found TYPE] || [lindex [dict get $found TYPE] 1] ne "ROUTING"} {
            continue
        }
        dict set layers $layer [routing_layer $layer $found]
    }
    return $layers
}

proc ovenwire::stack::setrc_number {value option where} {
    if {![string is double -strict $value]} {
        error "$where: $option is '$value', not a number"
    }
    return $value
}

# Layer and via RC in ohm/m, F/m and ohm
proc ovenwire::stack::read_setrc {text} {
    set layers [dict create]
    set vias [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "setRC line $number '$line'"

        # Pass over the global wire RC
        regexp {^(\S+)} $line - command
        if {$command eq "set_wire_rc"} {
            continue
        }
        if {$command ne "set_layer_rc"} {
            error "$where: expected set_layer_rc or set_wire_rc"
        }
        if {![string is list $line] || [llength $line] % 2 == 0} {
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

        # Store a layer or a via
        if {[dict exists $options -layer] == [dict exists $options -via]} {
            error "$where: expected exactly one of -layer and -via"
        }
        if {![dict exists $options -resistance]} {
            error "$where: -resistance is missing"
        }
        set resistance [setrc_number [dict get $options -resistance] -resistance $where]
        if {[dict exists $options -layer]} {
            if {![dict exists $options -capacitance]} {
                error "$where: -capacitance is missing"
            }
            set capacitance [setrc_number [dict get $options -capacitance] -capacitance $where]
            dict set layers [dict get $options -layer] [dict create r [expr {$resistance * 1e9}] c [expr {$capacitance * 1e-9}]]
        } else {
            if {[dict exists $options -capacitance]} {
                error "$where: a via takes no -capacitance"
            }
            dict set vias [dict get $options -via] [expr {$resistance * 1e3}]
        }
    }
    return [dict create layers $layers vias $vias]
}

# Declared layers joined with the LEF and setRC.tcl
proc ovenwire::stack::load {} {
    variable micron
    variable layers
    variable least_capacitance

    set lef_path [tech_lef]
    set geometry [try {
        read_lef [contents $lef_path]
    } on error {message} {
        error "[file tail $lef_path]: $message"
    }]
    set rc_path [setrc]
    set rc [try {
        read_setrc [contents $rc_path]
    } on error {message} {
        error "[file tail $rc_path]: $message"
    }]

    set stack {}
    dict for {name declared} $layers {
        if {![dict exists $geometry $name]} {
            error "declared layer $name is not a routing layer of [file tail $lef_path]"
        }
        foreach key {thickness height length} {
            if {![dict exists $declared $key] || ![string is double -strict [dict get $declared $key]]} {
                error "declared layer $name has no numeric $key"
            }
        }
        set width [dict get $geometry $name width]
        set pitch [dict get $geometry $name pitch]

        # Keep only usable layer RC
        set r ""
        set c ""
        if {[dict exists $rc layers $name]} {
            if {[dict get $rc layers $name r] > 0.0} {
                set r [dict get $rc layers $name r]
            }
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
            thickness [expr {[dict get $declared thickness] * $micron}] \
            height [expr {[dict get $declared height] * $micron}] \
            length [expr {[dict get $declared length] * $micron}] \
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
    set r [dict get $entry r]
    set c [dict get $entry c]
    if {$r eq "" && $c eq ""} {
        set reason "the platform gives $name no layer RC"
    } elseif {$c eq ""} {
        set reason "$name has only a placeholder capacitance in setRC.tcl"
    } elseif {$r eq ""} {
        set reason "$name has no usable resistance in setRC.tcl"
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

    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}
