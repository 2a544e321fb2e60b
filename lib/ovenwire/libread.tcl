# Liberty reader

namespace eval ovenwire::liberty::reader {}

# Tokens of a Liberty text, each as its text and line, with comments blanked
proc ovenwire::liberty::reader::tokens {text} {
    # Blank each comment but keep its newlines, so that lines still count
    set clean ""
    set from 0
    while {[set open [string first "/*" $text $from]] >= 0} {
        set close [string first "*/" $text [expr {$open + 2}]]
        if {$close < 0} {
            set line [expr {[regexp -all \n [string range $text 0 $open]] + 1}]
            error "line $line: a comment is not closed"
        }
        append clean [string range $text $from [expr {$open - 1}]]
        append clean [regsub -all {[^\n]} [string range $text $open [expr {$close + 1}]] " "]
        set from [expr {$close + 2}]
    }
    append clean [string range $text $from end]

    # Cut strings, punctuation and words; between them only space and line continuations may stand
    # A string crosses a line only by a continuation, so that a quote left open fails on its own line.
    set tokens {}
    set line 1
    set last 0
    foreach match [regexp -all -indices -inline {"(?:[^"\\\n]|\\.)*"|[(){};:,]|[^\s(){};:,"\\]+} $clean] {
        lassign $match start end
        set gap [string range $clean $last [expr {$start - 1}]]
        incr line [regexp -all \n $gap]
        if {![regexp {^[\s\\]*$} $gap]} {
            error "line $line: unexpected '[string trim $gap]'"
        }
        set word [string range $clean $start $end]
        lappend tokens [list $word $line]
        incr line [regexp -all \n $word]
        set last [expr {$end + 1}]
    }
    set gap [string range $clean $last end]
    if {![regexp {^[\s\\]*$} $gap]} {
        error "line [expr {$line + [regexp -all \n $gap]}]: unexpected '[string trim $gap]'"
    }
    return $tokens
}

proc ovenwire::liberty::reader::unquote {word} {
    if {[string index $word 0] eq "\""} {
        return [string range $word 1 end-1]
    }
    return $word
}

# Statements from the token at index to the brace that closes the group opened on line
# opened, or to the end when opened is 0. Each is a dict of kind (simple, complex or group),
# name, line, and value, arguments or body.
proc ovenwire::liberty::reader::statements {tokens index_name {opened 0}} {
    upvar 1 $index_name index
    set found {}
    set count [llength $tokens]
    while {$index < $count} {
        lassign [lindex $tokens $index] name line
        incr index
        if {$name eq "\}" && $opened} {
            return $found
        }
        if {$name in {( ) \{ \} ; : ,} || [string index $name 0] eq "\""} {
            error "line $line: expected a name, found '$name'"
        }
        set next [lindex $tokens $index 0]
        incr index

        # Take a simple attribute, name : value ;
        if {$next eq ":"} {
            set value [lindex $tokens $index 0]
            if {[lindex $tokens $index+1 0] ne ";" || $value in {( ) \{ \} ; : ,}} {
                error "line $line: $name is not one value ended by ';'"
            }
            incr index 2
            lappend found [dict create kind simple name $name line $line value [unquote $value]]
            continue
        }
        if {$next ne "("} {
            error "line $line: $name is followed by '$next', not ':' or '('"
        }

        # Gather the arguments up to the closing parenthesis
        set arguments {}
        while {[set word [lindex $tokens $index 0]] ne ")"} {
            if {$word in {( \{ \} ; :} || $index >= $count} {
                error "line $line: the arguments of $name are not closed"
            }
            if {$word ne ","} {
                lappend arguments [unquote $word]
            }
            incr index
        }
        incr index

        # Take a complex attribute, or a group with its body
        switch -- [lindex $tokens $index 0] {
            ";" {
                incr index
                lappend found [dict create kind complex name $name line $line arguments $arguments]
            }
            "\{" {
                incr index
                set body [statements $tokens index $line]
                lappend found [dict create kind group name $name line $line arguments $arguments body $body]
            }
            default {
                error "line $line: $name (...) is followed by neither ';' nor '\{'"
            }
        }
    }
    if {$opened} {
        error "line $opened: the group opened here is not closed"
    }
    return $found
}

# Statements of a kind and name, and with an argument when one is given
proc ovenwire::liberty::reader::matching {statements kind name {argument ""}} {
    set found {}
    foreach statement $statements {
        if {[dict get $statement kind] ne $kind || [dict get $statement name] ne $name} {
            continue
        }
        if {$argument ne "" && $argument ni [dict get $statement arguments]} {
            continue
        }
        lappend found $statement
    }
    return $found
}

proc ovenwire::liberty::reader::lines {statements} {
    return [join [lmap statement $statements {dict get $statement line}] ", "]
}

# Rise and fall capacitance of a pin in the project's own written library, in farads
proc ovenwire::liberty::pin_capacitance {path cell pin} {
    set what "pin $pin of cell $cell"
    if {![file isfile $path] || ![file readable $path]} {
        error "Liberty $path is missing, so $what cannot be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    # Parse the whole text, so that a garbled file fails here
    set index 0
    if {[catch {reader::statements [reader::tokens $text] index} top]} {
        error "$path $top, so $what cannot be read"
    }
    set libraries [reader::matching $top group library]
    if {[llength $libraries] != 1 || [llength $top] != 1} {
        error "$path does not hold exactly one library group, so $what cannot be read"
    }
    set library [dict get [lindex $libraries 0] body]

    # Refuse any unit but the femtofarad that the writer uses
    set units [reader::matching $library complex capacitive_load_unit]
    if {![llength $units]} {
        error "$path gives no capacitive_load_unit, so $what cannot be read"
    }
    if {[llength $units] > 1} {
        error "$path gives capacitive_load_unit more than once (lines [reader::lines $units]), so $what cannot be read"
    }
    set unit [dict get [lindex $units 0] arguments]
    if {[llength $unit] != 2 || [catch {ovenwire::values::finite [lindex $unit 0] unit}] || [lindex $unit 0] != 1
            || [lindex $unit 1] ne "ff"} {
        error "$path line [dict get [lindex $units 0] line]: capacitive_load_unit is ([join $unit ,]), not (1,ff), so $what cannot be read"
    }

    # Find the cell and its pin, each exactly once
    set cells [reader::matching $library group cell $cell]
    if {![llength $cells]} {
        error "$path has no cell $cell, so its pin $pin cannot be read"
    }
    if {[llength $cells] > 1} {
        error "$path gives cell $cell more than once (lines [reader::lines $cells]), so its pin $pin cannot be read"
    }
    set pins [reader::matching [dict get [lindex $cells 0] body] group pin $pin]
    if {![llength $pins]} {
        error "$path: cell $cell has no pin $pin"
    }
    if {[llength $pins] > 1} {
        error "$path: cell $cell gives pin $pin more than once (lines [reader::lines $pins])"
    }
    set body [dict get [lindex $pins 0] body]

    # Read each edge's own attribute, which a _range attribute is not
    set found [dict create]
    foreach edge {rise fall} {
        set attributes [reader::matching $body simple ${edge}_capacitance]
        if {![llength $attributes]} {
            error "$path: $what has no ${edge}_capacitance"
        }
        if {[llength $attributes] > 1} {
            error "$path: $what gives ${edge}_capacitance more than once (lines [reader::lines $attributes])"
        }
        set attribute [lindex $attributes 0]
        set value [ovenwire::values::positive [dict get $attribute value] \
            "$path line [dict get $attribute line]: ${edge}_capacitance of $what"]
        dict set found $edge [expr {$value / 1e15}]
    }
    return $found
}
