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

# Current-source table of a ramp behind a resistance, in the format of build/csm: the source moves
# from rail to rail over ramp ps, starting t0 ps after the clock's 50 % point, at every slew of the
# cell's axis; the current is linear in the output, so four times hold it exactly. A source that
# stops short of the rail goes to the given share of the swing.
proc ramp_csm {path name vdd resistances t0 ramp {top 1.0}} {
    set times [list -10.0 $t0 [expr {$t0 + $ramp}] [expr {$t0 + $ramp + 10.0}]]
    set rows {}
    foreach edge {rise fall} {
        set rs [dict get $resistances $edge]
        set bottom [expr {1.0 - $top}]
        set shares [expr {$edge eq "rise" ? [list 0.0 0.0 $top $top] : [list 1.0 1.0 $bottom $bottom]}]
        foreach slew [dict get $ovenwire::cells::table $name slew] {
            foreach level [ovenwire::csm::volts $vdd] {
                foreach time $times share $shares {
                    lappend rows [format "%s,%s,%g,%s,%.9g,%.9g" $name $edge $slew $level $time [expr {($share * $vdd - $level) / $rs * 1e6}]]
                }
            }
        }
    }
    set lines [list "# made-up ramp source" "# vdd: $vdd V" "# points: 4 an edge" "# rows: [llength $rows]" $ovenwire::csm::columns {*}$rows]
    return [ovenwire::files::write $path [join $lines \n]\n]
}
