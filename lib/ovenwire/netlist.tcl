# Cell netlists from the kit

namespace eval ovenwire::netlist {}

# Join continuation lines and drop the extractor's coordinate comments
proc ovenwire::netlist::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {[string match {+*} $line] && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    set clean {}
    foreach card $cards {
        regsub -all {\s+\$\S+} $card {} card
        regsub -all {\s+} [string trim $card] " " card
        lappend clean $card
    }
    return $clean
}

# Index every subcircuit of the kit netlist by its lower-case name
proc ovenwire::netlist::subcircuits {cards} {
    set found [dict create]
    set name ""
    foreach card $cards {
        set words [split [regsub -all {\s+} $card " "] " "]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set name [string tolower [lindex $words 1]]
            set body [list $card]
        } elseif {$name ne ""} {
            lappend body $card
            if {$keyword eq ".ends"} {
                dict set found $name $body
                set name ""
            }
        }
    }
    return $found
}

# Rename a MOSFET card for BSIM-CMG in ngspice
proc ovenwire::netlist::device {card} {
    set words [regexp -all -inline {\S+} $card]
    set kept [list N[string range [lindex $words 0] 1 end]]
    foreach word [lrange $words 1 end] {
        if {[string match -nocase {w=*} $word]} {
            continue
        }
        lappend kept $word
    }
    return [join $kept " "]
}

proc ovenwire::netlist::callee {card} {
    set words [regexp -all -inline {\S+} $card]
    set last [lindex $words end]
    set index end
    while {[string first = $last] >= 0} {
        incr index -1
        set last [lindex $words $index]
    }
    return [string tolower $last]
}

# Cell subcircuit and the PM_ subcircuits that it calls
proc ovenwire::netlist::extract {library cell} {
    set key [string tolower $cell]
    if {![dict exists $library $key]} {
        error "cell $cell is not in the kit netlist"
    }
    set order {}
    set pending [list $key]
    while {[llength $pending]} {
        set name [lindex $pending 0]
        set pending [lrange $pending 1 end]
        if {$name in $order} {
            continue
        }
        if {![dict exists $library $name]} {
            error "subcircuit $name called from $cell is not in the kit netlist"
        }
        lappend order $name
        foreach card [dict get $library $name] {
            if {[string match -nocase x* $card]} {
                lappend pending [callee $card]
            }
        }
    }
    set lines {}
    foreach name [lreverse $order] {
        foreach card [dict get $library $name] {
            if {$card eq "" || [string match {\**} $card]} {
                continue
            }
            if {[string match -nocase m* $card]} {
                set card [device $card]
            }
            lappend lines $card
        }
        lappend lines ""
    }
    return [join $lines \n]
}

# Write each cell's netlist into the folder, reading the kit once
proc ovenwire::netlist::write_all {cells folder} {
    set source [ovenwire::kit::spice_netlist]
    set channel [open $source]
    set text [read $channel]
    close $channel

    set library [subcircuits [cards $text]]
    set written {}
    foreach cell $cells {
        set body [extract $library $cell]
        set path [file join $folder $cell.sp]
        lappend written [ovenwire::files::update $path "* $cell from [file tail $source], devices renamed for BSIM-CMG\n$body\n"]
    }
    return $written
}

# Subcircuit port order of a written cell
proc ovenwire::netlist::ports {path cell} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $cell]} {
            return [lrange $words 2 end]
        }
    }
    error "$path holds no subcircuit $cell"
}
