# Deck templates

namespace eval ovenwire::deck {
    variable root [file normalize [file join [file dirname [info script]] .. .. decks]]
}

proc ovenwire::deck::template {name} {
    variable root
    set path [file join $root $name.sp]
    if {![file readable $path]} {
        error "deck template $name not found at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Fill every {{key}} and refuse one left over
proc ovenwire::deck::fill {text values} {
    set map {}
    dict for {key value} $values {
        lappend map "{{$key}}" $value
    }
    set filled [string map $map $text]
    if {[regexp {\{\{(\w+)\}\}} $filled - missing]} {
        error "deck template needs a value for $missing"
    }
    return $filled
}

# Seconds in SPICE notation
proc ovenwire::deck::seconds {value} {
    return [format %.6g $value]
}

# Measurements of an ngspice log: name = value, or failed
proc ovenwire::deck::measures {log names} {
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)} $line - name value] && [string tolower $name] in $names} {
            set name [string tolower $name]
            if {[dict exists $found $name]} {
                error "measurement $name is given twice"
            }
            dict set found $name [ovenwire::values::finite $value "measurement $name"]
        } elseif {[regexp -nocase {^\s*\.?meas\w*\s+\w+\s+(\w+).*failed} $line - name]
                  || [regexp -nocase {error: measure\s+(\w+)} $line - name]} {
            error "measurement [string tolower $name] failed"
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "measurement $name is missing"
        }
    }
    return $found
}
