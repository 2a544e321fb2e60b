# Current-source solve tests
source [file join [file dirname [info script]] common.tcl]

# A ramp behind rs as a current table: the source is 0 until t0, 1 after t0 + ramp, and the current
# is linear in the output, so two levels and four times hold it exactly
proc ramp_table {t0 ramp rs} {
    set times [list -10e-12 $t0 [expr {$t0 + $ramp}] [expr {$t0 + $ramp + 10e-12}]]
    set source {0.0 0.0 1.0 1.0}
    set currents [list [lmap s $source {expr {$s / $rs}}] [lmap s $source {expr {($s - 1.0) / $rs}}]]
    return [dict create times $times levels {0.0 1.0} currents $currents]
}

# A table whose corners all differ, times 0, 10 and 20 ps and levels 0, 0.5 and 1
set uneven [dict create times {0.0 10e-12 20e-12} levels {0.0 0.5 1.0} currents {{1.0 2.0 4.0} {0.5 1.5 3.0} {0.0 0.25 1.0}}]

test current-1 {off the grid in both axes, and in the last interval of each, the lookup is bilinear} {
    lassign [ovenwire::drive::current $uneven 5e-12 0.25] inner inner_slope
    lassign [ovenwire::drive::current $uneven 15e-12 0.75] last last_slope
    # inner: time halfway from 0 to 10 ps gives 1.5 at level 0 and 1.0 at 0.5, so 1.25 at 0.25
    # last: halfway from 10 to 20 ps gives 2.25 at 0.5 and 0.625 at 1, so 1.4375 at 0.75
    list [format %.6f $inner] [format %.6f $inner_slope] [format %.6f $last] [format %.6f $last_slope]
} {1.250000 -1.000000 1.437500 -3.250000}

test current-2 {before the first time the first column holds, after the last the last, and past the levels a straight line} {
    list [lindex [ovenwire::drive::current $uneven -5e-12 0.0] 0] [lindex [ovenwire::drive::current $uneven 30e-12 1.0] 0] \
        [format %.4f [lindex [ovenwire::drive::current $uneven 20e-12 1.2] 0]] [format %.4f [lindex [ovenwire::drive::current $uneven 0.0 -0.1] 0]]
} {1.0 1.0 0.2000 1.1000}

test cross-1 {a crossing by a straight line between samples, none when the level is never reached, and a start past it fails} {
    list [ovenwire::drive::cross {0 1 2} {0.0 0.4 0.8} 0.6] [ovenwire::drive::cross {0 1 2} {0.0 0.4 0.8} 0.9] \
        [catch {ovenwire::drive::cross {0 1 2} {0.7 0.8 0.9} 0.6} message] $message
} {1.5 {} 1 {the waveform starts at 0.7, already past 0.6}}

# A ramp behind rs into a lumped load is the fit's own one-pole form, solved in closed form
test lumped-1 {a ramp table into a lumped load gives the fit's closed-form delay and slew} {
    set table [ramp_table 12e-12 20e-12 975.0]
    set found [ovenwire::drive::figures $table 1.2e-15 {lumped 30e-15} 0.5 0.1 0.9]
    set closed [ovenwire::fit::model {t0 12e-12 delta0 20e-12 k 0.0 rs 975.0 cp 1.2e-15} 30e-15 {output 50 lower 10 upper 90 flag -rise}]
    puts [format "lumped: delay %.4f ps against %.4f ps, slew %.4f ps against %.4f ps" [expr {[dict get $found pin delay] * 1e12}] \
        [expr {[dict get $closed delay] * 1e12}] [expr {[dict get $found pin slew] * 1e12}] [expr {[dict get $closed slew] * 1e12}]]
    list [expr {abs([dict get $found pin delay] / [dict get $closed delay] - 1) < 1e-5}] \
        [expr {abs([dict get $found pin slew] / [dict get $closed slew] - 1) < 1e-5}]
} {1 1}

# 300 um of M4 at T_ref behind the same ramp: the pin against the exact pi, the far node against
# the third-order form of the whole line, which the pi and the pin's cubic approach within 0.5 %
test line-1 {a ramp table into a line gives the pi's exact pin and the third-order far node} {
    set stack [ovenwire::stack::load]
    set layer [ovenwire::stack::net_layer $stack M4]
    set thermal [dict create length 300e-6 below 25.0 amplitude 0.0 diffusion 1e-6]
    set segments [ovenwire::ceff::line_segments {name line length 300e-6} $layer $thermal 0.6e-15]
    set pi [ovenwire::ceff::pi_model {*}[ovenwire::ceff::moments $segments]]
    set walk [ovenwire::ceff::transfer $segments 975.0 1.2e-15]
    set load [list line [dict get $pi c1] [dict get $pi r] [dict get $pi c2] [dict get $walk a1] [dict get $walk a2] [dict get $walk a3]]
    set found [ovenwire::drive::figures [ramp_table 12e-12 20e-12 975.0] 1.2e-15 $load 0.5 0.1 0.9]
    lassign [ovenwire::response::measure [list ovenwire::ceff::pin_response_pi 975.0 1.2e-15 $pi 20e-12] 1e-10 20e-12 0 50 10 90 -rise] pin_delay pin_slew
    set third [ovenwire::response::edge_third_order [dict get $walk b1] [dict get $walk b2] [dict get $walk b3] 20e-12 0 50 10 90 -rise]
    set far_delay [expr {12e-12 + [dict get $third delay]}]
    set errors [list [expr {[dict get $found pin delay] / (12e-12 + $pin_delay) - 1}] [expr {[dict get $found pin slew] / $pin_slew - 1}] \
        [expr {[dict get $found far delay] / $far_delay - 1}] [expr {[dict get $found far slew] / [dict get $third slew] - 1}]]
    puts [format "line: pin delay %+.4f %%, pin slew %+.4f %%, far delay %+.4f %%, far slew %+.4f %%" {*}[lmap error $errors {expr {100 * $error}}]]
    lmap error $errors bound {1e-3 1e-3 5e-3 5e-3} {expr {abs($error) < $bound}}
} {1 1 1 1}

# A ramp behind 975 ohm and 1.2 fF into 10 fF, 2880 ohm and 50 fF: both nodes against the closed forms
test pi-1 {a ramp table into a pi gives the exact pin and the exact far node} {
    set pi [ovenwire::piload::pi_of 60 100]
    set found [ovenwire::drive::figures [ramp_table 12e-12 20e-12 975.0] 1.2e-15 [list pi [dict get $pi c1] [dict get $pi r] [dict get $pi c2]] 0.5 0.1 0.9]
    set closed [ovenwire::piload::source_figures {t0 12e-12 delta0 20e-12 k 0.0 rs 975.0 cp 1.2e-15} $pi \
        [ovenwire::header::read [ovenwire::kit::seq_liberty tt]] rise]
    set errors [lmap {node key} {pin delay pin slew far delay far slew} {
        expr {[dict get $found $node $key] / [dict get $closed ${node}_$key] - 1.0}
    }]
    puts [format "pi: pin delay %+.4f %%, pin slew %+.4f %%, far delay %+.4f %%, far slew %+.4f %%" {*}[lmap error $errors {expr {100 * $error}}]]
    lmap error $errors {expr {abs($error) < 1e-3}}
} {1 1 1 1}

test refuse-1 {a load of another kind, a line with no resistance and a window too short to double past fail} {
    set table [ramp_table 12e-12 20e-12 975.0]
    set found {}
    foreach load {{capacitor 1e-15} {line 1e-15 0.0 1e-15 1e-12 1e-25 1e-38}} {
        catch {ovenwire::drive::waveforms $table 1e-15 $load 1e-10} message
        lappend found $message
    }
    set saved $ovenwire::drive::doublings
    set ovenwire::drive::doublings 0
    catch {ovenwire::drive::figures $table 1e-15 {lumped 1e-12} 0.5 0.1 0.9 20e-12} message
    set ovenwire::drive::doublings $saved
    lappend found $message
} {{load 'capacitor 1e-15' is neither {lumped c}, {pi c1 r c2} nor {line c1 r c2 a1 a2 a3}} {the line's r and c2 must be above zero, got r 0.0 and c2 1e-15} {the far node does not pass 0.9 in 0 doublings of the window}}

test newton-1 {a step whose charge balance does not settle in the Newton count fails, naming the time} -body {
    set saved $ovenwire::drive::newton
    set ovenwire::drive::newton 1
    try {
        ovenwire::drive::waveforms $uneven 1e-15 {lumped 1e-14} 20e-12
    } finally {
        set ovenwire::drive::newton $saved
    }
} -returnCodes error -match glob -result {the pin's charge balance did not settle in 1 Newton steps at *s}

# A ramp behind 2 kohm with 0.8 fF at its pin gives the characterised figures; the fit must find
# 0.8 fF from the ramp's table alone, within its 13 aF
test fit-1 {the pin capacitance fit recovers a known capacitance, whichever side it starts from} {
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set thresholds [ovenwire::drivers::thresholds $header rise]
    set loads {1.0 4.0 16.0}
    set delays {}
    set slews {}
    foreach load $loads {
        set found [ovenwire::fit::model {t0 12e-12 delta0 20e-12 k 0.0 rs 2000.0 cp 0.8e-15} [expr {$load * 1e-15}] $thresholds]
        lappend delays [expr {[dict get $found delay] * 1e12}]
        lappend slews [expr {[dict get $found slew] * 1e12}]
    }
    set table [ramp_table 12e-12 20e-12 2000.0]
    set fitted [ovenwire::drive::fit_cp $table $loads $delays $slews $thresholds]
    set saved $ovenwire::drive::cp_range
    set ovenwire::drive::cp_range {0.5e-15 3e-15}
    set narrow [ovenwire::drive::fit_cp $table $loads $delays $slews $thresholds]
    set ovenwire::drive::cp_range $saved
    puts [format "fit: %.4f fF and %.4f fF, worst shares %.4f and %.4f" [expr {[dict get $fitted cp] * 1e15}] [expr {[dict get $narrow cp] * 1e15}] \
        [dict get $fitted worst] [dict get $narrow worst]]
    list [expr {abs([dict get $fitted cp] - 0.8e-15) < 13e-18}] [expr {abs([dict get $narrow cp] - 0.8e-15) < 13e-18}] \
        [expr {abs([dict get $fitted worst]) < 0.01}]
} {1 1 1}

# The same 0.8 fF sought in ranges that leave it out, above and below
test fit-2 {a fit whose best lies outside its range fails at either end instead of taking the end} {
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set thresholds [ovenwire::drivers::thresholds $header rise]
    set loads {1.0 4.0 16.0}
    set delays {}
    set slews {}
    foreach load $loads {
        set found [ovenwire::fit::model {t0 12e-12 delta0 20e-12 k 0.0 rs 2000.0 cp 0.8e-15} [expr {$load * 1e-15}] $thresholds]
        lappend delays [expr {[dict get $found delay] * 1e12}]
        lappend slews [expr {[dict get $found slew] * 1e12}]
    }
    set table [ramp_table 12e-12 20e-12 2000.0]
    set saved $ovenwire::drive::cp_range
    set found {}
    foreach range {{1e-15 3e-15} {0.0 0.6e-15}} {
        set ovenwire::drive::cp_range $range
        catch {ovenwire::drive::fit_cp $table $loads $delays $slews $thresholds} message
        lappend found [string match "the pin capacitance's fit ran to the end of its range (*), so its best lies outside" $message]
    }
    set ovenwire::drive::cp_range $saved
    set found
} {1 1}

# The 0.8 fF ramp's delays made 6.5 % and 7.5 % long with its slews kept: no pin capacitance fits
# both, and the best leaves a worst error of -0.94 and then 1.08 times the allowance
test fit-3 {a fit whose best still misses the allowance fails, and one just inside it passes} {
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set thresholds [ovenwire::drivers::thresholds $header rise]
    set loads {1.0 4.0 16.0}
    set table [ramp_table 12e-12 20e-12 2000.0]
    set found {}
    foreach scale {1.065 1.075} {
        set delays {}
        set slews {}
        foreach load $loads {
            set figures [ovenwire::fit::model {t0 12e-12 delta0 20e-12 k 0.0 rs 2000.0 cp 0.8e-15} [expr {$load * 1e-15}] $thresholds]
            lappend delays [expr {[dict get $figures delay] * 1e12 * $scale}]
            lappend slews [expr {[dict get $figures slew] * 1e12}]
        }
        if {[catch {ovenwire::drive::fit_cp $table $loads $delays $slews $thresholds} fit]} {
            lappend found $fit
        } else {
            puts [format "fit with delays %.3f times: %.4f fF, worst share %.4f" $scale [expr {[dict get $fit cp] * 1e15}] [dict get $fit worst]]
            lappend found [format %.2f [dict get $fit worst]]
        }
    }
    set found
} {-0.94 {the best pin capacitance, 1.384 fF, leaves a worst error of 1.078 times the allowance on the grid loads, beyond 1}}

# A ramp behind 2 kohm with 0.8 fF at its pin as both the table and the characterisation, fitted in
# a range that leaves 0.8 fF out
test fit-4 {a failed fit of a driver names the driver, edge, slew and current table} -body {
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set folder [makeDirectory drive_cell]
    set arc [ovenwire::characterise::only_arc ICGx1_ASAP7_75t_R]
    set saved $ovenwire::drive::cp_range
    with_axes ICGx1_ASAP7_75t_R {10 40 160} {1 4 16} {
        set data [ovenwire::csm::read_table [ramp_csm [file join $folder ramp.csv] ICGx1_ASAP7_75t_R 0.7 {rise 2000.0 fall 2000.0} 4.0 3.0] ICGx1_ASAP7_75t_R]
        set characterisation [dict create]
        foreach edge {rise fall} {
            foreach slew {10 40 160} {
                foreach load {1 4 16} {
                    set figures [ovenwire::fit::model {t0 4e-12 delta0 3e-12 k 0.0 rs 2000.0 cp 0.8e-15} [expr {$load * 1e-15}] \
                        [ovenwire::drivers::thresholds $header $edge]]
                    dict set characterisation delay [dict get $arc pin] [dict get $arc related] $edge [list $slew $load] [expr {[dict get $figures delay] * 1e12}]
                    dict set characterisation transition [dict get $arc pin] [dict get $arc related] $edge [list $slew $load] [expr {[dict get $figures slew] * 1e12}]
                }
            }
        }
        set ovenwire::drive::cp_range {2e-15 4e-15}
        catch {ovenwire::drive::fit_cell ICGx1_ASAP7_75t_R $characterisation $data $header} message
        set ovenwire::drive::cp_range $saved
    }
    removeDirectory drive_cell
    string map [list $folder DIR] $message
} -match glob -result {ICGx1_ASAP7_75t_R rise at slew 10 ps, from DIR/ramp.csv: the pin capacitance's fit ran to the end of its range (* fF in 2 to 4 fF), so its best lies outside}

# Shares of the allowance: a 105.1 ps delay against 100 ps is 1.02, and against 20 ps 0.5 ps is 0.25
test share-1 {the worst share keeps its sign and is the largest in size, in either order of the loads} {
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set thresholds [ovenwire::drivers::thresholds $header rise]
    set table [ramp_table 12e-12 20e-12 2000.0]
    lassign [ovenwire::fit::levels $thresholds] output lower upper
    set found {}
    foreach load {1.0 16.0} {
        set pin [ovenwire::drive::lumped $table 0.8e-15 [expr {$load * 1e-15}] $output $lower $upper]
        lappend found [expr {[dict get $pin delay] * 1e12}] [expr {[dict get $pin slew] * 1e12}]
    }
    lassign $found d1 s1 d16 s16
    # Make the small load's delay 5 % short plus a little, and the large load's slew 3 % long
    set delays [list [expr {$d1 / 1.06}] $d16]
    set slews [list $s1 [expr {$s16 / 1.03}]]
    set forward [ovenwire::drive::worst_share $table 0.8e-15 {1.0 16.0} $delays $slews $thresholds]
    set backward [ovenwire::drive::worst_share $table 0.8e-15 {16.0 1.0} [lreverse $delays] [lreverse $slews] $thresholds]
    list [expr {$forward == $backward}] [expr {$forward > 0}] [format %.3f [expr {$forward * [ovenwire::values::allowance [lindex $delays 0]] / [lindex $delays 0] + 1.0}]]
} {1 1 1.060}

test fits-1 {written fits read back, and a garbled, repeated, off-axis or missing row and a file cut short fail by file and line} {
    set folder [makeDirectory drive_fits]
    set fits [dict create]
    foreach edge {rise fall} {
        foreach slew [dict get $ovenwire::cells::table ICGx4_ASAP7_75t_R slew] {
            dict set fits $edge $slew [dict create cp [expr {1e-15 + $slew * 1e-18}] worst [expr {$edge eq "rise" ? 0.25 : -0.3}]]
        }
    }
    set path [ovenwire::drive::write_fits [dict create ICGx4_ASAP7_75t_R $fits] [file join $folder source.csv] tt [dict create header [ovenwire::kit::seq_liberty tt]]]
    set back [ovenwire::drive::read_fits $path]
    # Keep the corner line and drop the rest of the record, so that the rows stand where they did
    set lines [lsearch -all -inline -not -regexp [split [string trimright [slurp $path] \n] \n] {^# (made from|checksum): }]
    set found [list [format %.4g [dict get $back ICGx4_ASAP7_75t_R fall 320 cp]] [dict get $back ICGx4_ASAP7_75t_R rise 5 worst]]
    foreach {name text} [list \
            garbled [lreplace $lines 5 5 [string map {,1.005, ,1.0x5,} [lindex $lines 5]]] \
            twice [lreplace $lines 6 6 [lindex $lines 5]] \
            off [lreplace $lines 5 5 [string map {,5,1.005, ,6,1.005,} [lindex $lines 5]]] \
            short [lrange $lines 0 end-1] \
            missing [lreplace [lrange $lines 0 end-1] 3 3 "# rows: 13"]] {
        catch {ovenwire::drive::read_fits [ovenwire::files::write [file join $folder $name.csv] [join $text \n]\n]} message
        lappend found [string map [list $folder DIR] $message]
    }
    removeDirectory drive_fits
    set found
} {1.32e-15 0.25 {DIR/garbled.csv line 6: cp_ff is '1.0x5', not a number} {DIR/twice.csv line 7: a second row for ICGx4_ASAP7_75t_R rise at slew 5 ps} {DIR/off.csv line 6: slew 6 ps is not on ICGx4_ASAP7_75t_R's axis} {DIR/short.csv holds 13 rows where its row count gives '14'; the file is cut short or garbled} {DIR/missing.csv holds no fall row for ICGx4_ASAP7_75t_R at slew 320 ps}}

# The fit's range is 0 to 4 fF and its bound 1 in size: a cp at an end or past it and a share past
# the bound fail by file and line, and a value just inside passes. Row 5 is the rise at 5 ps.
test fits-2 {a cp within the fit's margin of an end of its range, or a share beyond the bound, fails by file and line} {
    set folder [makeDirectory drive_bounds]
    set fits [dict create]
    foreach edge {rise fall} {
        foreach slew [dict get $ovenwire::cells::table ICGx4_ASAP7_75t_R slew] {
            dict set fits $edge $slew {cp 1e-15 worst 0.5}
        }
    }
    set path [ovenwire::drive::write_fits [dict create ICGx4_ASAP7_75t_R $fits] [file join $folder source.csv] tt [dict create header [ovenwire::kit::seq_liberty tt]]]
    # Keep the corner line and drop the rest of the record, so that the rows stand where they did
    set lines [lsearch -all -inline -not -regexp [split [string trimright [slurp $path] \n] \n] {^# (made from|checksum): }]
    set found {}
    foreach {cp worst} {0 0.5 0.0249 0.5 0.0248 0.5 -0.000001 0.5 4 0.5 3.9751 0.5 3.9752 0.5 4.000001 0.5 400 0.5
            1 1.0000 1 1.0001 1 -1.0000 1 -1.0001 1 57.3} {
        set text [lreplace $lines 5 5 "ICGx4_ASAP7_75t_R,rise,5,$cp,$worst"]
        if {[catch {ovenwire::drive::read_fits [ovenwire::files::write [file join $folder bound.csv] [join $text \n]\n]} message]} {
            lappend found [string map [list $folder DIR] $message]
        } else {
            set fit [dict get $message ICGx4_ASAP7_75t_R rise 5]
            lappend found [list [format %.7g [expr {[dict get $fit cp] * 1e15}]] [dict get $fit worst]]
        }
    }
    removeDirectory drive_bounds
    join [linsert $found 0 [format %.6f [expr {[ovenwire::drive::cp_margin] * 1e15}]]] \n
} {0.024845
DIR/bound.csv line 6: cp_ff is 0.0, not inside the fit's range of 0 to 4 fF by its margin of 0.02484 fF
0.0249 0.5
DIR/bound.csv line 6: cp_ff is 0.0248, not inside the fit's range of 0 to 4 fF by its margin of 0.02484 fF
DIR/bound.csv line 6: cp_ff is -1e-6, not inside the fit's range of 0 to 4 fF by its margin of 0.02484 fF
DIR/bound.csv line 6: cp_ff is 4.0, not inside the fit's range of 0 to 4 fF by its margin of 0.02484 fF
3.9751 0.5
DIR/bound.csv line 6: cp_ff is 3.9752, not inside the fit's range of 0 to 4 fF by its margin of 0.02484 fF
DIR/bound.csv line 6: cp_ff is 4.000001, not inside the fit's range of 0 to 4 fF by its margin of 0.02484 fF
DIR/bound.csv line 6: cp_ff is 400.0, not inside the fit's range of 0 to 4 fF by its margin of 0.02484 fF
1 1.0
DIR/bound.csv line 6: worst_share is 1.0001, beyond the fit's bound of 1.0 in size
1 -1.0
DIR/bound.csv line 6: worst_share is -1.0001, beyond the fit's bound of 1.0 in size
DIR/bound.csv line 6: worst_share is 57.3, beyond the fit's bound of 1.0 in size}

# Two grid slews of the same ramp at different pin capacitances: a slew between them interpolates
# the figures, here in the first interval and in the last
test slew-1 {figures between grid slews are interpolated in slew, in the first interval and the last} {
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set folder [makeDirectory drive_slew]
    set found {}
    with_axes ICGx1_ASAP7_75t_R {10 40 160} {1 4} {
        set data [ovenwire::csm::read_table [ramp_csm [file join $folder ramp.csv] ICGx1_ASAP7_75t_R 0.7 {rise 2000.0 fall 1500.0} 4.0 3.0] ICGx1_ASAP7_75t_R]
        set fits [dict create rise {10 {cp 1e-15 worst 0} 40 {cp 2e-15 worst 0} 160 {cp 4e-15 worst 0}} \
            fall {10 {cp 1e-15 worst 0} 40 {cp 2e-15 worst 0} 160 {cp 4e-15 worst 0}}]
        set grid {}
        foreach slew {10 40 160} {
            lappend grid [dict get [ovenwire::drive::at_slew $data $fits ICGx1_ASAP7_75t_R rise $slew {lumped 4e-15} $header] pin delay]
        }
        foreach slew {17.5 130} weights {{0.75 0.25 0.0} {0.0 0.25 0.75}} {
            set between [dict get [ovenwire::drive::at_slew $data $fits ICGx1_ASAP7_75t_R rise $slew {lumped 4e-15} $header] pin delay]
            set hand [expr {[lindex $weights 0] * [lindex $grid 0] + [lindex $weights 1] * [lindex $grid 1] + [lindex $weights 2] * [lindex $grid 2]}]
            lappend found [expr {abs($between - $hand) < 1e-18}]
        }
        lappend found [expr {[lindex $grid 0] < [lindex $grid 1] && [lindex $grid 1] < [lindex $grid 2]}] \
            [catch {ovenwire::drive::at_slew $data $fits ICGx1_ASAP7_75t_R rise 200 {lumped 4e-15} $header} message] $message
    }
    removeDirectory drive_slew
    set found
} {1 1 1 1 {slew 200 is off the axis (10 to 160)}}

cleanupTests
