# Output current tests
source [file join [file dirname [info script]] common.tcl]

set folder [file normalize [makeDirectory csm_out]]
set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
set icg ICGx1_ASAP7_75t_R

test levels-1 {the levels run from 0 to vdd, in 5 % steps near the rails and 10 % steps between} {
    ovenwire::csm::volts 0.7
} {0 0.035 0.07 0.14 0.21 0.28 0.35 0.42 0.49 0.56 0.63 0.665 0.7}

test deck-1 {a deck holds the output source at its level, the clock ramp, the side state and the waveform file} {
    puts "writing an ICGx1 netlist and a deck"
    ovenwire::netlist::write_all $icg [file join $folder netlist]
    set path [ovenwire::csm::deck $icg tt $header [file join $folder netlist $icg.sp] 20e-12 0.35 $folder]
    set text [slurp $path]
    list [file tail $path] [regexp -line {^\.param vdd=0\.7 slew=2e-11 level=0\.35$} $text] \
        [regexp -line {^vout gclk 0 \{level\}$} $text] [regexp -line {^vena ena 0 \{vdd\}$} $text] [regexp -line {^vse se 0 0$} $text] \
        [regexp -line {^vrelated clk 0 pwl\(0 0 \{t1\} 0 \{t1\+ramp\} \{vdd\} \{t2\} \{vdd\} \{t2\+ramp_fall\} 0\)$} $text] \
        [regexp -line {^\.param ramp=2\.5e-11 ramp_fall=2\.5e-11 t1=2e-11 t2=1\.55e-10 tstop=2\.9e-10$} $text] \
        [expr {[string first "wrdata [file join $folder ${icg}_s20_v0.35.data] i(vout)" $text] > 0}] [regexp {cload|\.meas} $text]
} {ICGx1_ASAP7_75t_R_s20_v0.35.sp 1 1 1 1 1 1 1 0}

# A 20 ps slew is a 25 ps ramp from 20 ps, so the clock crosses 50 % at 32.5 ps; the window is
# three ramps and 60 ps, 135 ps, and the second ramp starts at 155 ps
test deck-2 {each edge's window runs from its ramp's start to the next, with the crossing between} {
    ovenwire::csm::marks [file join $folder ${icg}_s20_v0.35.sp]
} {rise {2e-11 3.25e-11 1.55e-10} fall {1.55e-10 1.675e-10 2.9e-10}}

test deck-3 {a retry doubles the window and a cell that is not a driver is refused} {
    set path [ovenwire::csm::deck $icg tt $header [file join $folder netlist $icg.sp] 20e-12 0.35 $folder 2]
    list [ovenwire::csm::marks $path] [catch {ovenwire::csm::deck DFFHQNx1_ASAP7_75t_R tt $header x 2e-11 0 $folder} message] $message
} {{rise {2e-11 3.25e-11 2.9e-10} fall {2.9e-10 3.025e-10 5.6e-10}} 1 {DFFHQNx1_ASAP7_75t_R is not a gating driver}}

test resample-1 {the current follows straight lines between samples and holds its last value past the end} {
    ovenwire::csm::resample {0 0 1 10 3 30} {-1 0 0.5 2 3 4}
} {0 0 5.0 20.0 30.0 30}

# A made-up run with the marks of deck-2: the current steps up 20 ps after each ramp starts and
# then holds, apart from the changes that each case makes
proc wave_text {{late 0.0}} {
    set lines [list " time            i(vout)"]
    for {set index 0} {$index <= 290} {incr index} {
        set time [expr {$index * 1e-12}]
        set current [expr {$time < 40e-12 ? -1e-6 : ($time < 175e-12 ? 50e-6 : -60e-6)}]
        if {$time > 280e-12} {
            set current [expr {$current + $late * ($time - 280e-12) / 10e-12}]
        }
        lappend lines [format " %.8e %.8e" $time $current]
    }
    return [join $lines \n]\n
}

set marks {rise {2e-11 3.25e-11 1.55e-10} fall {1.55e-10 1.675e-10 2.9e-10}}

test read-1 {a run reads to 400 currents an edge from the ramp's start, times from the crossing} {
    set found [ovenwire::csm::read_run [ovenwire::files::write [file join $folder good.data] [wave_text]] $marks]
    set rise [dict get $found rise]
    set fall [dict get $found fall]
    list [llength [dict get $rise currents]] [format %.4g [expr {[dict get $rise start] * 1e12}]] [format %.4g [expr {[dict get $rise stop] * 1e12}]] \
        [lindex [dict get $rise currents] 0] [lindex [dict get $rise currents] end] [lindex [dict get $fall currents] end]
} {400 -12.5 122.5 -1e-6 5e-5 -6e-5}

test read-2 {a grid can run past the run's window, holding the settled current, but not stop inside it} {
    set found [ovenwire::csm::read_run [file join $folder good.data] $marks {rise 250e-12}]
    list [format %.4g [expr {[dict get $found rise stop] * 1e12}]] [lindex [dict get $found rise currents] end] \
        [catch {ovenwire::csm::read_run [file join $folder good.data] $marks {fall 100e-12}} message] [string map [list $folder DIR] $message]
} {250 5e-5 1 {fall grid stop 100e-12 s is inside the window of DIR/good.data}}

# A change of 1 % of the 60 uA peak, 0.6 uA, over the last tenth of the window has not settled
test read-3 {a garbled, missing, short or unsettled waveform fails by file and line} {
    set found {}
    foreach {name text} [list \
            garbled [string map {" 1.00000000e-11 -1.00000000e-06" " 1.00000000e-11 -1.0x000000e-06"} [wave_text]] \
            extra [string map {" 1.00000000e-11 -1.00000000e-06" " 1.00000000e-11 -1.00000000e-06 3"} [wave_text]] \
            short [join [lrange [split [wave_text] \n] 0 250] \n] \
            unsettled [wave_text 0.61e-6] \
            settled [wave_text 0.59e-6]] {
        if {[catch {ovenwire::csm::read_run [ovenwire::files::write [file join $folder $name.data] $text] $marks} message]} {
            lappend found [string map [list $folder DIR] $message]
        } else {
            lappend found read
        }
    }
    lappend found [catch {ovenwire::csm::read_run [file join $folder none.data] $marks} message] [string map [list $folder DIR] $message]
} {{DIR/garbled.data line 12: current is '-1.0x000000e-06', not a number} {DIR/extra.data line 12: expected a time and a current, found '1.00000000e-11 -1.00000000e-06 3'} {DIR/short.data ends at 2.49e-10 s, before the fall window ends at 2.9e-10 s} {output not settled after the fall edge (0.61 uA change over the last tenth of the window, peak 60 uA)} read 1 {waveform DIR/none.data is missing}}

# One sample of the made-up run moved by 5 uA, far more than 1 % of the peak, on either side of the
# start of a window's last tenth: 141.5 ps on the rise (20 to 155 ps) and 276.5 ps on the fall
# (155 to 290 ps)
proc spiked_text {at} {
    set lines [split [string trimright [wave_text] \n] \n]
    set current [expr {$at < 175e-12 ? 45e-6 : -55e-6}]
    return [join [linsert $lines [expr {int(ceil($at * 1e12)) + 1}] [format " %.8e %.8e" $at $current]] \n]\n
}

test settle-1 {a change just before a window's last tenth has settled and one just inside it has not, on either edge} {
    set found {}
    foreach at {141.49e-12 141.51e-12 276.49e-12 276.51e-12} {
        if {[catch {ovenwire::csm::read_run [ovenwire::files::write [file join $folder spiked.data] [spiked_text $at]] $marks} message]} {
            lappend found $message
        } else {
            lappend found read
        }
    }
    join $found \n
} {read
output not settled after the rise edge (5 uA change over the last tenth of the window, peak 50 uA)
read
output not settled after the fall edge (5 uA change over the last tenth of the window, peak 60 uA)}

# A made-up ICGx1 table at tt with three points an edge: the current falls with the level, from
# 100 uA a V at the crossing to 200 uA a V at the end
proc table_rows {} {
    set rows {}
    foreach edge {rise fall} {
        foreach slew $ovenwire::cells::slews {
            foreach level [ovenwire::csm::volts 0.7] {
                foreach time [list -$slew 0 [expr {4 * $slew}]] weight {0 100 200} {
                    set current [expr {$edge eq "rise" ? $weight * (0.7 - $level) : -$weight * $level}]
                    lappend rows [format "%s,%s,%s,%s,%s,%.6g" $::icg $edge $slew $level $time $current]
                }
            }
        }
    }
    return $rows
}

proc write_table {path rows {count ""}} {
    if {$count eq ""} {
        set count [llength $rows]
    }
    return [ovenwire::files::write $path [join [concat [list "# made up" "# vdd: 0.7 V" "# points: 3 an edge" "# rows: $count" \
        $ovenwire::csm::columns] $rows] \n]\n]
}

test table-1 {a whole table reads by edge, slew and level onto one grid, and passes the check} {
    set table [ovenwire::csm::read_table [write_table [file join $folder good.csv] [table_rows]] $icg]
    list [dict get $table vdd] [dict get $table grid fall 40] [dict get $table data rise 20 0.35] [ovenwire::csm::check $table]
} {0.7 {-40.0 0.0 160.0} {0.0 35.0 70.0} {leak 0.0 order 0.0}}

# Rows start on line 6; the first is rise at 5 ps and 0 V, at -5 ps
test table-2 {a second row, an off-grid slew or time, a garbled or infinite value, a missing level and a short table fail by file and line} {
    set rows [table_rows]
    set found {}
    foreach {name text count} [list \
            twice [lreplace $rows 1 1 [lindex $rows 0]] "" \
            slew [lreplace $rows 0 0 [string map {,5,0,-5, ,7,0,-5,} [lindex $rows 0]]] "" \
            time [lreplace $rows 4 4 [string map {,0.035,0, ,0.035,0.5,} [lindex $rows 4]]] "" \
            garbled [lreplace $rows 2 2 [string map {,140 ,1x0} [lindex $rows 2]]] "" \
            infinite [lreplace $rows 2 2 [string map {,140 ,Inf} [lindex $rows 2]]] "" \
            level [lreplace $rows 3 5] "" \
            short [lrange $rows 0 end-1] [llength $rows]] {
        catch {ovenwire::csm::read_table [write_table [file join $folder $name.csv] $text $count] $icg} message
        lappend found [string map [list $folder DIR] $message]
    }
    set found
} {{DIR/twice.csv line 7: a second row for rise at slew 5 ps, level 0 V, time -5.0 ps} {DIR/slew.csv line 6: slew 7 ps is not on ICGx1_ASAP7_75t_R's slew axis} {DIR/time.csv line 10: time 0.5 ps is off the grid of rise at slew 5 ps, which has 0.0 ps here} {DIR/garbled.csv line 8: current_ua is '1x0', not a number} {DIR/infinite.csv line 8: current_ua is 'Inf', not a finite number} {DIR/level.csv line 548: the file ends with no rise rows for slew 5 ps at level 0.035 V} {DIR/short.csv line 550: the file ends after 545 rows where its row count gives '546'; it is cut short or garbled}}

test table-3 {a level off the set and another cell are refused by line} {
    set rows [table_rows]
    set found {}
    foreach {name text} [list offset [lreplace $rows 0 0 [string map {,5,0,-5, ,5,0.01,-5,} [lindex $rows 0]]] \
            other [lreplace $rows 0 0 [string map {ICGx1 ICGx4} [lindex $rows 0]]]] {
        catch {ovenwire::csm::read_table [write_table [file join $folder $name.csv] $text] $icg} message
        lappend found [string map [list $folder DIR] $message]
    }
    set found
} {{DIR/offset.csv line 6: level 0.01 V is not one of the levels at vdd 0.7 V} {DIR/other.csv line 6: cell 'ICGx4_ASAP7_75t_R' is not ICGx1_ASAP7_75t_R}}

# The first rows are rise at 5 ps and 0 V, at -5, 0 and 20 ps, on lines 6 to 8. A time written the
# same as the one above it is a second row, so the order check sees an equal time only as -0.0 after 0.
proc timed {row time} {
    return [join [lreplace [split $row ,] 4 4 $time] ,]
}

test table-4 {a time equal to the one above it or before it fails by file and line, and one just after it reads} {
    set rows [table_rows]
    set found {}
    foreach {name text} [list \
            equal [lreplace $rows 0 1 [timed [lindex $rows 0] 0] [timed [lindex $rows 1] -0.0]] \
            repeated [lreplace $rows 1 1 [timed [lindex $rows 1] -5.0]] \
            before [lreplace $rows 1 1 [timed [lindex $rows 1] -6]] \
            after [lmap row $rows {expr {[string match ICGx1_ASAP7_75t_R,rise,5,*,0,* $row] ? [timed $row -4.999999] : $row}}]] {
        if {[catch {ovenwire::csm::read_table [write_table [file join $folder $name.csv] $text] $icg} message]} {
            lappend found [string map [list $folder DIR] $message]
        } else {
            lappend found [dict get $message grid rise 5]
        }
    }
    join $found \n
} {DIR/equal.csv line 7: time -0.0 ps does not follow 0.0 ps
DIR/repeated.csv line 7: a second row for rise at slew 5 ps, level 0 V, time -5.0 ps
DIR/before.csv line 7: time -6.0 ps does not follow -5.0 ps
-5.0 -4.999999 20.0}

# Rise at 20 ps holds lines 84 to 122, three a level: 0.35 V on lines 102 to 104 and 0.42 V on 105 to
# 107. Its currents at 0.35 V turned negative give 28 uA at 0.42 V against -35 uA at 0.35 V at 0 ps,
# 45 % of the peak of 140 uA. Rise at 5 ps ends at 0.7 V on line 44, and fall at 320 ps is last.
test table-5 {a table whose currents fail the check is refused by file, rows, edge, slew and level} {
    set rows [table_rows]
    set found {}
    foreach {name text} [list \
            negated [lmap row $rows {
                if {[string match ICGx1_ASAP7_75t_R,rise,20,0.35,* $row]} {
                    set fields [split $row ,]
                    set row [join [lreplace $fields end end [expr {-[lindex $fields end]}]] ,]
                }
                set row
            }] \
            leak [lreplace $rows 38 38 [regsub {,0$} [lindex $rows 38] {,0.2}]] \
            none [lmap row $rows {expr {[string match ICGx1_ASAP7_75t_R,fall,320,* $row] ? [regsub {,[^,]+$} $row {,0}] : $row}}]] {
        catch {ovenwire::csm::read_table [write_table [file join $folder $name.csv] $text] $icg} message
        lappend found [string map [list $folder DIR] $message]
    }
    join $found \n
} {DIR/negated.csv lines 103 and 106: rise at slew 20 ps, level 0.42 V, 0.0 ps: current 28 uA exceeds -35 uA at level 0.35 V by 45 % of the peak, above 2 %
DIR/leak.csv line 44: rise at slew 5 ps, level 0.7 V: final current 0.2 uA is 0.143 % of the peak 140 uA, above 0.1 %
DIR/none.csv: fall at slew 320 ps has no current at any level}

# The peak of rise at 5 ps is 140 uA: a final 0.2 uA at vdd is 0.14 % of it, above 0.1 %, and
# 143 uA at 0.035 V against 140 uA at 0 V is 2.1 % of the new peak of 143 uA, above 2 %
test check-1 {a final current at the reached rail above leakage, or a current that grows with the level, fails the check} {
    set table [ovenwire::csm::read_table [file join $folder good.csv] $icg]
    set found {}
    foreach {key currents} {0.7 {0 0 0.2} 0.035 {0 66.5 143}} {
        set changed $table
        dict set changed data rise 5 $key $currents
        catch {ovenwire::csm::check $changed} message
        lappend found $message
    }
    set found
} {{rise at slew 5 ps, level 0.7 V: final current 0.2 uA is 0.143 % of the peak 140 uA, above 0.1 %} {rise at slew 5 ps, level 0.035 V, 20.0 ps: current 143 uA exceeds 140 uA at level 0 V by 2.1 % of the peak, above 2 %}}

# The second run holds GCLK at 0.35 V behind a clock pulse of its own and reads the current with
# .meas, sharing only the models and the netlist with the deck under test
test run-1 {one real level of ICGx1 at tt: a rising output drives current into the node and a falling one draws it, as a separate run does} {
    set deck [ovenwire::csm::deck $icg tt $header [file join $folder netlist $icg.sp] 20e-12 0.35 $folder]
    puts "running ICGx1 at tt, slew 20 ps, GCLK held at 0.35 V"
    set statuses [ovenwire::pool::run [list $deck] [file join $folder pool] "csm run"]
    ovenwire::pool::log $deck [dict get $statuses $deck]
    set found [ovenwire::csm::read_run [file rootname $deck].data [ovenwire::csm::marks $deck]]
    set rise [lindex [dict get $found rise currents] end]
    set fall [lindex [dict get $found fall currents] end]

    set check [file join $folder check.sp]
    ovenwire::files::write $check [join [list "* ICGx1 output held at 0.35 V after a clock pulse" \
        ".include \"[ovenwire::kit::model_card tt]\"" ".include \"[file join $folder netlist $icg.sp]\"" ".temp 25" \
        ".option klu rshunt=1e12 reltol=1e-4" "vvdd vdd 0 0.7" "vvss vss 0 0" "vena ena 0 0.7" "vse se 0 0" \
        "vclk clk 0 pulse(0 0.7 50p 30p 30p 600p 2n)" "xdut vss vdd ena se clk gclk $icg" "vheld gclk 0 0.35" \
        ".tran 0.1p 1.2n 0 0.5p" ".meas tran high find i(vheld) at=600p" ".meas tran low find i(vheld) at=1.15n" .end] \n]\n
    puts "running the separate check of the static current"
    set statuses [ovenwire::pool::run [list $check] [file join $folder pool] "csm check"]
    set static [ovenwire::deck::measures [ovenwire::pool::log $check [dict get $statuses $check]] {high low}]
    puts [format "static current at 0.35 V: rise %.4g uA, check %.4g uA; fall %.4g uA, check %.4g uA" \
        [expr {$rise * 1e6}] [expr {[dict get $static high] * 1e6}] [expr {$fall * 1e6}] [expr {[dict get $static low] * 1e6}]]
    list [expr {$rise > 0}] [expr {$fall < 0}] [expr {abs($rise - [dict get $static high]) <= 0.1 * abs([dict get $static high])}] \
        [expr {abs($fall - [dict get $static low]) <= 0.1 * abs([dict get $static low])}]
} {1 1 1 1}

# A build with ICGx1's netlist and a ramp table of each corner, at that corner's supply and with its record
test table-6 {the stages read a table through its record: another corner's table in tt's place, one whose corner line says tt, one at another supply, and one changed after it was written are refused by file} -body {
    set build [file join $folder table_build]
    file delete -force $build
    ovenwire::files::write [file join $build netlist $icg.sp] "* stand-in netlist of $icg\n"
    foreach corner {tt ss} vdd {0.7 0.63} {
        record_csm [ramp_csm [file join $build csm $corner $icg.csv] $icg $vdd {rise 4000.0 fall 3000.0} 8.0 5.0] $icg $corner $build
    }
    set tt [file join $build csm tt $icg.csv]
    set ss [file join $build csm ss $icg.csv]
    set found [list [dict get [ovenwire::csm::table $icg tt $build] vdd] [dict get [ovenwire::csm::table $icg ss $build] vdd]]
    set good [slurp $tt]
    proc attempt {} {
        catch {ovenwire::csm::table $::icg tt $::build} message
        return [regsub {checksum [0-9a-f]{8}} [string map [list $::build BUILD] $message] {checksum *}]
    }
    file copy -force $ss $tt
    lappend found [attempt]
    ovenwire::files::write $tt [ovenwire::record::seal [regsub {# checksum: \S+\n$} [string map {"# corner: ss" "# corner: tt"} [slurp $ss]] ""] #]
    lappend found [attempt]
    ovenwire::files::write $tt [string map {"# vdd: 0.7 V" "# vdd: 0.63 V"} $good]
    lappend found [attempt]
    record_csm [ramp_csm $tt $icg 0.63 {rise 4000.0 fall 3000.0} 8.0 5.0] $icg tt $build
    lappend found [attempt]
    ovenwire::files::write [file join $build netlist $icg.sp] "* another netlist of $icg\n"
    lappend found [attempt]
} -result {0.7 0.63 {BUILD/csm/tt/ICGx1_ASAP7_75t_R.csv holds the current table of corner ss, not tt; run the csm stage again (make csm)} {BUILD/csm/tt/ICGx1_ASAP7_75t_R.csv says corner tt but holds the current table of corner ss, whose header and models it was made from; run the csm stage again (make csm)} {BUILD/csm/tt/ICGx1_ASAP7_75t_R.csv was changed after it was written: its text no longer gives its checksum *; run the csm stage again (make csm)} {BUILD/csm/tt/ICGx1_ASAP7_75t_R.csv holds currents at a supply of 0.63 V, not the 0.7 V of corner tt; run the csm stage again (make csm)} {BUILD/csm/tt/ICGx1_ASAP7_75t_R.csv is stale: its netlist/ICGx1_ASAP7_75t_R.sp (BUILD/netlist/ICGx1_ASAP7_75t_R.sp) has changed since it was written; run the csm stage again (make csm)}}

removeDirectory csm_out
cleanupTests
