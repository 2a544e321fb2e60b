# Test set-up
package require tcltest
namespace import ::tcltest::*
set ::root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $::root lib]
package require ovenwire
set ::cases [file join $::root tests cases]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Run a script with a cell's axes set to those of a small test case
proc with_axes {cell slews loads script} {
    set saved [dict get $ovenwire::cells::table $cell]
    dict set ovenwire::cells::table $cell slew $slews
    dict set ovenwire::cells::table $cell load $loads
    try {
        uplevel 1 $script
    } finally {
        dict set ovenwire::cells::table $cell $saved
    }
}

# Axes of tests/cases/fit_icg.csv
set ::fit_icg_axes {{10 40 160} {0.72 2.88 5.76 11.52 46.08}}
