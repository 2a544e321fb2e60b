# Pi-load tests
source [file join [file dirname [info script]] common.tcl]

set folder [file normalize [makeDirectory piload_out]]
set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]

proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

# 60 fF at 100 ohm/fF is a 6 kohm wire: C1 10 fF, R 2880 ohm, C2 50 fF
test pi-1 {the pi of a uniform wire against a hand calculation} {
    set pi [ovenwire::piload::pi_of 60 100]
    list [format %.4f [expr {[dict get $pi c1] * 1e15}]] [format %.4f [dict get $pi r]] [format %.4f [expr {[dict get $pi c2] * 1e15}]]
} {10.0000 2880.0000 50.0000}

test pi-2 {a total or ratio of zero, below zero or garbled is refused} {
    lmap {total ratio} {0 100 60 -1 6x0 100 60 NaN} {
        catch {ovenwire::piload::pi_of $total $ratio} message
        set message
    }
} {{pi load total capacitance is '0', not positive} {pi load r/c is '-1', not positive} {pi load total capacitance is '6x0', not a number} {pi load r/c is 'NaN', not a finite number}}

test grid-1 {each driver has 36 points over its own totals, and another cell has none} -body {
    set x1 [ovenwire::piload::grid ICGx1_ASAP7_75t_R]
    set x4 [ovenwire::piload::grid ICGx4_ASAP7_75t_R]
    list [llength $x1] [lsort -unique -real [lmap point $x1 {lindex $point 1}]] [lsort -unique -real [lmap point $x4 {lindex $point 1}]] \
        [lsort -unique -real [lmap point $x4 {lindex $point 2}]] [catch {ovenwire::piload::grid DFFHQNx1_ASAP7_75t_R} message] $message
} -result {36 {4 12 24 44} {8 24 48 88} {67 125 250} 1 {DFFHQNx1_ASAP7_75t_R has no pi-load grid}}

test deck-1 {a deck holds the pi between the pin and the far node, the clock ramp and the side state} {
    ovenwire::netlist::write_all ICGx4_ASAP7_75t_R [file join $folder netlist]
    set path [ovenwire::piload::deck ICGx4_ASAP7_75t_R tt $header [file join $folder netlist ICGx4_ASAP7_75t_R.sp] 40e-12 60 100 $folder]
    set text [slurp $path]
    list [file tail $path] [regexp -line {^\.param vdd=0\.7 slew=4e-11 c1=1e-14 rpi=2880 c2=5e-14$} $text] \
        [regexp -line {^cpi1 gclk 0 \{c1\}$} $text] [regexp -line {^rpi gclk far \{rpi\}$} $text] [regexp -line {^cpi2 far 0 \{c2\}$} $text] \
        [regexp -line {^vena ena 0 \{vdd\}$} $text] [regexp -line {^vse se 0 0$} $text] \
        [regexp -line {^\.meas tran far_delay_rise trig v\(clk\) val=\{vdd\*0\.5\} rise=1 targ v\(far\) val=\{vdd\*0\.5\} rise=1$} $text]
} {ICGx4_ASAP7_75t_R_s40_c60_r100.sp 1 1 1 1 1 1 1}

# The far node settles about five R C2 after the driver: 2880 ohm times 50 fF is 144 ps
test deck-2 {the window grows by five R C2 over the arc deck's} {
    set pi [ovenwire::piload::pi_of 60 100]
    set plain [ovenwire::characterise::window ICGx4_ASAP7_75t_R tt $header 40e-12 60.0]
    format %.3f [expr {([ovenwire::piload::window ICGx4_ASAP7_75t_R tt $header 40e-12 $pi] - $plain) * 1e12}]
} 720.000

# Measures of one run, with both edges settled
proc run_log {args} {
    set values [dict create delay_rise 3e-11 transition_rise 2e-11 far_delay_rise 4e-11 far_transition_rise 3e-11 \
        delay_fall 2.5e-11 transition_fall 1.5e-11 far_delay_fall 3.5e-11 far_transition_fall 2.5e-11 settled_first 0.7 settled_second 0.0]
    set values [dict merge $values $args]
    return [join [lmap {name value} $values {string cat "$name = $value"}] \n]
}

test read-1 {a run reads to the pin and far-node figures of each edge} {
    set found [ovenwire::piload::read_run [run_log] {rise fall} 0.7]
    list [dict get $found rise far_delay] [dict get $found fall pin_slew]
} {4e-11 1.5e-11}

# A far node within 2 % of its rail (0.014 V of 0.7 V) has settled
test read-2 {a far node that has not settled, a missing or garbled measure and a figure that is not positive fail} {
    set found {}
    foreach log [list [run_log settled_first 0.6] [string map {"far_delay_fall = 3.5e-11" ""} [run_log]] \
            [run_log far_transition_rise 3e-1x] [run_log far_delay_fall 0] [run_log settled_second 0.0139] [run_log settled_second 0.0141]] {
        if {[catch {ovenwire::piload::read_run $log {rise fall} 0.7} message]} {
            lappend found $message
        } else {
            lappend found read
        }
    }
    set found
} {{output not settled before the next edge (settled_first 0.6 V)} {measurement far_delay_fall is missing} {measurement far_transition_rise is '3e-1x', not a number} {far_delay_fall is 0.0 s, not positive} read {output not settled before the next edge (settled_second 0.0141 V)}}

# The measures of an ngspice run of ICGx4 at tt, slew 40 ps, into 24 fF at 125 ohm/fF (its node list
# cut out). By hand: C1 = 24 / 6 = 4 fF, R = 12 x 125 x 24 / 25 = 1440 ohm, C2 = 5 x 24 / 6 = 20 fF,
# and each figure is the log's time in ps to six digits (delay_rise 3.621464e-11 s is 36.2146 ps).
test row-1 {the rows of a run hold its pi and its log's delays and slews in ps, as a hand calculation gives} {
    set found [ovenwire::piload::read_run [slurp [file join $cases piload_icgx4_tt_s40_c24_r125.log]] {rise fall} 0.7]
    join [lmap edge {rise fall} {ovenwire::piload::row ICGx4_ASAP7_75t_R $edge {40 24 125} [dict get $found $edge]}] \n
} {ICGx4_ASAP7_75t_R,rise,40,24,125,4,1440,20,36.2146,68.9818,65.9751,103.299
ICGx4_ASAP7_75t_R,fall,40,24,125,4,1440,20,34.8031,53.2137,62.3033,92.241}

# The stage on a grid cut to that one point: each written figure is the measure in the run's own
# log, read here by a pattern of its own, in ps
test run-1 {the stage writes each point's figures as its ngspice log gives them, in ps} -setup {
    set saved [list $ovenwire::piload::slews $ovenwire::piload::totals $ovenwire::piload::ratios]
    set ovenwire::piload::slews 40
    set ovenwire::piload::totals {ICGx4_ASAP7_75t_R 24}
    set ovenwire::piload::ratios 125
} -body {
    set build [file join $folder stage]
    ovenwire::netlist::write_all ICGx4_ASAP7_75t_R [file join $build netlist]
    puts "running the pi-load stage of ICGx4 at tt on one point"
    set rows [lrange [split [string trim [slurp [ovenwire::piload::run ICGx4_ASAP7_75t_R tt $build]]] \n] end-1 end]
    set log [slurp [file join $build piload tt ICGx4_ASAP7_75t_R ICGx4_ASAP7_75t_R_s40_c24_r125.log]]
    set found {}
    foreach row $rows edge {rise fall} {
        set measured {}
        foreach name [list delay_$edge transition_$edge far_delay_$edge far_transition_$edge] {
            regexp -line "^$name\\s*=\\s*(\\S+)" $log - value
            lappend measured [format %.6g [expr {$value * 1e12}]]
        }
        puts "$edge: $row"
        lappend found [expr {[lrange [split $row ,] 0 7] eq [list ICGx4_ASAP7_75t_R $edge 40 24 125 4 1440 20]}] \
            [expr {[lrange [split $row ,] 8 end] eq $measured}]
    }
    set found
} -cleanup {
    lassign $saved ovenwire::piload::slews ovenwire::piload::totals ovenwire::piload::ratios
} -result {1 1 1 1}

# A whole table of ICGx1, every figure made up and unequal
proc table_rows {name} {
    set rows {}
    set count 0
    foreach point [ovenwire::piload::grid $name] {
        lassign $point slew total ratio
        foreach edge {rise fall} {
            incr count
            lappend rows [format "%s,%s,%g,%g,%g,1,2,3,%g,%g,%g,%g" $name $edge $slew $total $ratio \
                [expr {20 + $count}] [expr {30 + $count}] [expr {40 + $count}] [expr {50 + $count}]]
        }
    }
    return $rows
}

proc write_table {path rows {count ""}} {
    if {$count eq ""} {
        set count [llength $rows]
    }
    return [ovenwire::files::write $path [join [concat [list "# made up" "# rows: $count" $ovenwire::piload::columns] $rows] \n]\n]
}

test table-1 {a whole table reads by edge and point} {
    set table [ovenwire::piload::read_table [write_table [file join $folder good.csv] [table_rows ICGx1_ASAP7_75t_R]] ICGx1_ASAP7_75t_R]
    list [dict size [dict get $table rise]] [dict get $table fall {10 4 125} far_slew]
} {36 54.0}

test table-2 {a second row, a point off the grid, a garbled value, another cell and a table cut short fail by file and line} {
    set rows [table_rows ICGx1_ASAP7_75t_R]
    set found {}
    foreach {name text count} [list \
            twice [lreplace $rows 1 1 [lindex $rows 0]] "" \
            off [lreplace $rows 0 0 [string map {,10,4,67, ,10,5,67,} [lindex $rows 0]]] "" \
            garbled [lreplace $rows 0 0 [string map {,21,31, ,2x1,31,} [lindex $rows 0]]] "" \
            other [lreplace $rows 0 0 [string map {ICGx1 ICGx4} [lindex $rows 0]]] "" \
            short [lrange $rows 0 end-1] 72 \
            missing [lrange $rows 0 end-1] ""] {
        catch {ovenwire::piload::read_table [write_table [file join $folder $name.csv] $text $count] ICGx1_ASAP7_75t_R} message
        lappend found [string map [list $folder DIR] $message]
    }
    set found
} {{DIR/twice.csv line 5: a second row for rise at slew 10 ps, 4 fF, 67 ohm/fF} {DIR/off.csv line 4: slew 10 ps, 5 fF at 67 ohm/fF is not a point of ICGx1_ASAP7_75t_R's pi-load grid} {DIR/garbled.csv line 4: pin_delay_ps is '2x1', not a number} {DIR/other.csv line 4: cell 'ICGx4_ASAP7_75t_R' is not ICGx1_ASAP7_75t_R} {DIR/short.csv holds 71 rows where its row count gives '72'; the file is cut short or garbled} {DIR/missing.csv holds no fall row for slew 160 ps, 44 fF at 250 ohm/fF}}

test median-1 {the median of an odd and an even count, in either order, and of none} {
    list [ovenwire::report::median {3 -1 2}] [ovenwire::report::median {2 -1 3}] [ovenwire::report::median {4 1 -2 3}] \
        [ovenwire::report::median {3 -2 1 4}] [catch {ovenwire::report::median {}} message] $message
} {2 2 2.0 2.0 1 {median of no values}}

# The second simulation: ngspice on the same linear circuit, a ramp behind Rs with Cp at the pin,
# then C1, R and C2, timed from the ramp's start. An ICGx4-like source into 60 fF at 100 ohm/fF.
test source-1 {the fitted source into a pi, at the pin and the far node, against ngspice on the same circuit} {
    set params {t0 12e-12 delta0 7e-12 k 0.75e3 rs 975.0 cp 1.3e-15}
    set pi [ovenwire::piload::pi_of 60 100]
    set found [ovenwire::piload::source_figures $params $pi $header rise]
    set ramp [expr {7e-12 + 0.75e3 * [dict get $found ceff]}]
    set deck [file join $folder source.sp]
    set lines [list "* Fitted source into a pi load" ".option reltol=1e-6 abstol=1e-15 vntol=1e-9" \
        [format "vsrc src 0 pwl(0 0 %.9g 1)" $ramp] "rs src pin 975" "cp pin 0 1.3e-15" \
        [format "c1 pin 0 %.9g" [dict get $pi c1]] [format "rpi pin far %.9g" [dict get $pi r]] [format "c2 far 0 %.9g" [dict get $pi c2]] \
        ".tran 0.05p 3n 0 0.05p"]
    foreach node {pin far} {
        lappend lines ".meas tran ${node}_half when v($node)=0.5 rise=1" ".meas tran ${node}_low when v($node)=0.1 rise=1" \
            ".meas tran ${node}_high when v($node)=0.9 rise=1"
    }
    ovenwire::files::write $deck [join [concat $lines .end] \n]\n
    puts "running the fitted source into 60 fF at 100 ohm/fF in ngspice"
    set statuses [ovenwire::pool::run [list $deck] [file join $folder pool] "pi source check"]
    set times [ovenwire::deck::measures [ovenwire::pool::log $deck [dict get $statuses $deck]] \
        {pin_half pin_low pin_high far_half far_low far_high}]
    set simulated [dict create pin_delay [expr {12e-12 + [dict get $times pin_half]}] pin_slew [expr {[dict get $times pin_high] - [dict get $times pin_low]}] \
        far_delay [expr {12e-12 + [dict get $times far_half]}] far_slew [expr {[dict get $times far_high] - [dict get $times far_low]}]]
    foreach figure {pin_delay pin_slew far_delay far_slew} {
        puts [format "%s: closed form %.4f ps, ngspice %.4f ps" $figure [expr {[dict get $found $figure] * 1e12}] [expr {[dict get $simulated $figure] * 1e12}]]
    }
    lmap figure {pin_delay pin_slew far_delay far_slew} {within [dict get $found $figure] [dict get $simulated $figure] 0.001}
} {ok ok ok ok}

# A falling edge mirrors the thresholds, so its figures equal the rising ones of the same source
test source-2 {the fall edge of a source gives the rise edge's figures when the header's thresholds are symmetric} {
    set params {t0 12e-12 delta0 7e-12 k 0.75e3 rs 975.0 cp 1.3e-15}
    set pi [ovenwire::piload::pi_of 24 250]
    set rise [ovenwire::piload::source_figures $params $pi $header rise]
    set fall [ovenwire::piload::source_figures $params $pi $header fall]
    lmap figure {pin_delay pin_slew far_delay far_slew} {within [dict get $fall $figure] [dict get $rise $figure] 1e-9}
} {ok ok ok ok}

# A build with the made-up fits of tests/cases/parasitics_fits.csv and a made-up ICGx1 table at tt
test report-1 {a row of the report holds the source's error against the cell, and each driver has its histogram} {
    set build [file join $folder build]
    ovenwire::files::write [file join $build netlist ICGx1_ASAP7_75t_R.sp] "* stand-in\n"
    set characterisation [ovenwire::files::write [file join $build char tt ICGx1_ASAP7_75t_R.csv] "# characterisation\n"]
    set fits [string map [list CHARACTERISATION $characterisation] [slurp [file join $cases parasitics_fits.csv]]]
    record_fits [ovenwire::files::write [file join $build fit tt drivers.csv] $fits] tt $build

    # The current source: a ramp behind 4 kohm, with 0.3 fF at the pin
    set csm [ramp_csm [file join $build csm tt ICGx1_ASAP7_75t_R.csv] ICGx1_ASAP7_75t_R 0.7 {rise 4000.0 fall 3000.0} 8.0 5.0]
    record_csm $csm ICGx1_ASAP7_75t_R tt $build
    set cps [dict create]
    foreach edge {rise fall} {
        foreach slew [dict get $ovenwire::cells::table ICGx1_ASAP7_75t_R slew] {
            dict set cps $edge $slew {cp 0.3e-15 worst 0.1}
        }
    }
    ovenwire::drive::write_fits [dict create ICGx1_ASAP7_75t_R $cps] [file join $build fit tt source.csv] tt [ovenwire::drivers::fit_inputs tt $build ICGx1_ASAP7_75t_R 1]
    set table [write_table [file join $build piload tt ICGx1_ASAP7_75t_R.csv] [table_rows ICGx1_ASAP7_75t_R]]
    file mtime $table [expr {[clock seconds] + 1}]
    set text [slurp [ovenwire::piload::report $build $root tt ICGx1_ASAP7_75t_R]]

    # The first rise point: slew 10 ps, 4 fF at 67 ohm/fF, whose made-up pin delay is 21 ps
    set pi [ovenwire::piload::pi_of 4 67]
    set params [ovenwire::fit::at_slew [dict get [ovenwire::nets::fits tt $build] ICGx1_ASAP7_75t_R rise] 10]
    set ramp [ovenwire::piload::source_figures $params $pi $header rise]
    set sources [ovenwire::nets::sources tt $build ICGx1_ASAP7_75t_R]
    set current [ovenwire::drive::at_slew [dict get $sources ICGx1_ASAP7_75t_R data] [dict get $sources ICGx1_ASAP7_75t_R fits] \
        ICGx1_ASAP7_75t_R rise 10 [list pi [dict get $pi c1] [dict get $pi r] [dict get $pi c2]] $header]
    set ramp_error [expr {([dict get $ramp pin_delay] * 1e12 - 21.0) / 21.0 * 100.0}]
    set current_error [expr {([dict get $current pin delay] * 1e12 - 21.0) / 21.0 * 100.0}]
    list [expr {[string first [format "| tt | ICGx1_ASAP7_75t_R | rise | 10 | 4 | 67 | 21.00 | %+.2f %% | %+.2f %% |" $ramp_error $current_error] $text] > 0}] \
        [regexp {\| tt \| ICGx1_ASAP7_75t_R \| rise \| pin delay \| [0-9]+ of 36 \| [^|]+ \| [^|]+ \| [0-9]+ of 36 \|} $text] \
        [file exists [file join $build reports piload ICGx1_ASAP7_75t_R_tt.png]]
} {1 1 1}

test report-2 {a table older than its driver's netlist fails by its path} -body {
    set build [file join $folder build]
    file mtime [file join $build piload tt ICGx1_ASAP7_75t_R.csv] [expr {[file mtime [file join $build netlist ICGx1_ASAP7_75t_R.sp]] - 10}]
    ovenwire::piload::report $build $root tt ICGx1_ASAP7_75t_R
} -returnCodes error -match glob -result {*/piload/tt/ICGx1_ASAP7_75t_R.csv is older than */netlist/ICGx1_ASAP7_75t_R.sp; run the piload stage again}

removeDirectory piload_out
cleanupTests
