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

# Write a made-up build file again with the record that its stage writes: the corner and the
# checksums of its inputs under the build after the title lines, closed by its checksum. A fit
# file's inputs are the characterisations of the cells in its rows (and their current tables
# with tables), a current table's are those of its driver.
proc record_file {path corner inputs} {
    set lines [split [string trimright [regsub {# checksum: [0-9a-f]{8}\n$} [slurp $path] ""] \n] \n]
    set lines [lsearch -all -inline -not -regexp $lines {^# (corner|made from|fitted from): }]
    set first 0
    while {$first < [llength $lines] && [string match "#*" [lindex $lines $first]] && ![regexp {^# (vdd|rows|points): } [lindex $lines $first]]} {
        incr first
    }
    set record [ovenwire::record::lines # $corner [ovenwire::record::sums $inputs]]
    ovenwire::files::write $path [ovenwire::record::seal [join [concat [lrange $lines 0 $first-1] $record [lrange $lines $first end]] \n]\n #]
    return $path
}

proc record_fits {path corner build {tables 0}} {
    set cells {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^(ICG\w+),} $line - cell] && $cell ni $cells} {
            lappend cells $cell
        }
    }
    set inputs [ovenwire::drivers::fit_inputs $corner $build $cells $tables]
    dict for {key input} $inputs {
        if {[string match */* $key] && ![file exists $input]} {
            ovenwire::files::write $input "# stand-in of $key\n"
        }
    }
    return [record_file $path $corner $inputs]
}

proc record_csm {path name corner build} {
    return [record_file $path $corner [ovenwire::csm::inputs $name $corner $build]]
}

# Write a made-up model file again with the record that the delay stage writes: the corner, the
# net's fields and the checksums of its inputs, each input made as a stand-in where the build lacks
# it, closed by its checksum
proc record_model {path name net corner build} {
    set inputs [ovenwire::nets::model_inputs $net $corner $build]
    dict for {key input} $inputs {
        if {[string match */* $key] && ![file exists $input]} {
            ovenwire::files::write $input "# stand-in of $key\n"
        }
    }
    set lines [split [string trimright [regsub {# checksum: [0-9a-f]{8}\n$} [slurp $path] ""] \n] \n]
    set lines [lsearch -all -inline -not -regexp $lines {^# (corner|made from|net): }]
    set record [ovenwire::record::lines # $corner [ovenwire::record::sums $inputs] [list net [ovenwire::ladder::net_fields $name $net]]]
    ovenwire::files::write $path [ovenwire::record::seal [join [concat [lrange $lines 0 0] $record [lrange $lines 1 end]] \n]\n #]
    return $path
}
