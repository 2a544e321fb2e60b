# Driver fit tests
source [file join [file dirname [info script]] common.tcl]
if {[info commands ovenwire::fit::*] eq ""} {
    source [file join $::root lib ovenwire fit.tcl]
}

# Pass when value is within a relative tolerance of expected, else show both
proc within {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance * abs($expected)} {
        return ok
    }
    return "$value is not within $tolerance of $expected"
}

set rising {output 50 lower 10 upper 90 flag -rise}
set known {t0 8e-12 delta0 3e-12 k 2.6e3 rs 3900 cp 0.3e-15}
set loads {0.72e-15 1.44e-15 2.88e-15 5.76e-15 11.52e-15 23.04e-15 46.08e-15}

# Delays and slews of the model at every load
proc generate {params loads thresholds} {
    set delays {}
    set slews {}
    foreach load $loads {
        set found [ovenwire::fit::model $params $load $thresholds]
        lappend delays [dict get $found delay]
        lappend slews [dict get $found slew]
    }
    return [list $delays $slews]
}

test model-1 {a step through Rs (Cp + C) gives t0 + tau ln 2 and a 10-90 slew of tau ln 9} {
    # tau = 1 kohm x (1 fF + 4 fF) = 5 ps
    set params {t0 2e-12 delta0 1e-18 k 0 rs 1000 cp 1e-15}
    set found [ovenwire::fit::model $params 4e-15 $rising]
    list [within [dict get $found delay] [expr {2e-12 + 5e-12 * log(2)}] 1e-6] \
        [within [dict get $found slew] [expr {5e-12 * log(9)}] 1e-6]
} {ok ok}

test model-2 {after a 2 ps ramp the output is 1 - tau/ramp exp(-t/tau) (exp(ramp/tau) - 1)} {
    # Delta = 1 ps + 0.25 ps/fF x 4 fF = 2 ps and tau = 5 ps, so 20 %, 40 % and 80 % fall after the ramp
    set params {t0 2e-12 delta0 1e-12 k 250 rs 1000 cp 1e-15}
    set rise [ovenwire::fit::model $params 4e-15 {output 40 lower 20 upper 80 flag -rise}]
    set fall [ovenwire::fit::model $params 4e-15 {output 40 lower 20 upper 80 flag -fall}]
    set scale [expr {5.0 * (exp(0.4) - 1.0) / 2.0}]
    list [within [dict get $rise delay] [expr {2e-12 + 5e-12 * log($scale / 0.6)}] 1e-9] \
        [within [dict get $fall delay] [expr {2e-12 + 5e-12 * log($scale / 0.4)}] 1e-9] \
        [within [dict get $rise slew] [expr {5e-12 * log(4)}] 1e-9]
} {ok ok ok}

test fit-1 {self-consistency: the fit recovers all five parameters from the model's own data} {
    lassign [generate $known $loads $rising] delays slews
    set params [dict get [ovenwire::fit::fit_points $loads $delays $slews $rising] params]
    lmap name {t0 delta0 k rs cp} {within [dict get $params $name] [dict get $known $name] 1e-4}
} {ok ok ok ok ok}

test fit-2 {one iteration falls short of what the full count reaches} {
    lassign [generate $known $loads $rising] delays slews
    set short [ovenwire::fit::fit_points $loads $delays $slews $rising 1]
    set full [ovenwire::fit::fit_points $loads $delays $slews $rising]
    list [dict get $short iterations] [expr {[dict get $short worst delay] > 1e-4}] [expr {[dict get $full worst delay] < 1e-6}]
} {1 1 1}

test fit-3 {the namespace count is the default limit} -setup {
    set saved $ovenwire::fit::iterations
    set ovenwire::fit::iterations 2
} -body {
    lassign [generate $known $loads $rising] delays slews
    dict get [ovenwire::fit::fit_points $loads $delays $slews $rising] iterations
} -cleanup {
    set ovenwire::fit::iterations $saved
} -result 2

# Times at which a one-pole output behind a ramp reaches a level, by bisection of the closed forms:
# (t - tau (1 - exp(-t/tau))) / D during the ramp, 1 - tau/D exp(-t/tau) (exp(D/tau) - 1) after it
proc ramp_crossing {tau ramp level} {
    set low 0.0
    set high [expr {$ramp + 50.0 * $tau}]
    for {set step 0} {$step < 200} {incr step} {
        set time [expr {($low + $high) / 2.0}]
        if {$time <= $ramp} {
            set output [expr {($time - $tau * (1.0 - exp(-$time / $tau))) / $ramp}]
        } else {
            set output [expr {1.0 - $tau / $ramp * exp(-$time / $tau) * (exp($ramp / $tau) - 1.0)}]
        }
        if {$output < $level} {
            set low $time
        } else {
            set high $time
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Least-squares slope, written here apart from the code under test
proc line_slope {xs ys} {
    set count [llength $xs]
    set mean_x [expr {[tcl::mathop::+ {*}$xs] / $count}]
    set mean_y [expr {[tcl::mathop::+ {*}$ys] / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    return [expr {$sxy / $sxx}]
}

test start-1 {the start's k/Rs gives the model's heavy-load slew-to-delay slope ratio the data's, and its Rs the delay slope} {
    # With Delta0 = k Cp the ramp over tau is k/Rs at every load, so delay and slew are straight lines
    # in the load whose slopes are Rs t50 and Rs (t90 - t10) of a unit tau behind a ramp of k/Rs
    set rs 3900.0
    set k 2.6e3
    set cp 0.3e-15
    set rho [expr {$k / $rs}]
    set arrival [ramp_crossing 1.0 $rho 0.5]
    set spread [expr {[ramp_crossing 1.0 $rho 0.9] - [ramp_crossing 1.0 $rho 0.1]}]
    set delays [lmap load $loads {expr {8e-12 + $rs * ($cp + $load) * $arrival}}]
    set slews [lmap load $loads {expr {$rs * ($cp + $load) * $spread}}]
    set measured [expr {[line_slope $loads $slews] / [line_slope $loads $delays]}]

    # At heavy load tau and the ramp grow as Rs C and k C, so the model's slope ratio is that of a ramp of k/Rs
    set params [ovenwire::fit::start $loads $delays $slews $rising]
    set found [expr {[dict get $params k] / [dict get $params rs]}]
    set heavy [expr {([ramp_crossing 1.0 $found 0.9] - [ramp_crossing 1.0 $found 0.1]) / [ramp_crossing 1.0 $found 0.5]}]
    list [within $heavy $measured 1e-7] [within $found $rho 1e-7] [within [dict get $params rs] $rs 1e-7] \
        [within [expr {[dict get $params rs] * [ramp_crossing 1.0 $found 0.5]}] [line_slope $loads $delays] 1e-7]
} {ok ok ok ok}

# A power of two, so the mean of seven equal slews is exact and their slope exactly zero
set flat [expr {2.0 ** -36}]

test start-2 {a flat slew, slope 0, is refused} -body {
    lassign [generate $known $loads $rising] delays
    ovenwire::fit::start $loads $delays [lrepeat 7 $flat] $rising
} -returnCodes error -result {slew does not grow with load (slope 0 s/F)}

test start-3 {a slew that grows by a part in a million over the loads is taken} {
    lassign [generate $known $loads $rising] delays
    set slews [lmap load $loads {expr {$flat * (1.0 + 1e-6 * $load / [lindex $loads end])}}]
    set params [ovenwire::fit::start $loads $delays $slews $rising]
    list [dict keys $params] [lmap name {delta0 k rs cp} {expr {[dict get $params $name] > 0}}]
} {{t0 delta0 k rs cp} {1 1 1 1}}

test start-4 {a delay that falls with load is refused} -body {
    lassign [generate $known $loads $rising] delays slews
    ovenwire::fit::start $loads [lreverse $delays] $slews $rising
} -returnCodes error -match glob -result {delay does not grow with load (slope -*}

test worst-1 {the largest size of each error wins, a negative one included, in either order} {
    set points {{1e-15 0.01 -0.04} {2e-15 -0.03 0.02} {4e-15 0.02 0.03}}
    list [ovenwire::fit::worst $points] [ovenwire::fit::worst [lreverse $points]]
} {{delay 0.03 slew 0.04} {delay 0.03 slew 0.04}}

test worst-2 {a positive error larger than a negative one wins, in either order} {
    set points {{1e-15 -0.01 0.05} {2e-15 0.02 -0.005}}
    list [ovenwire::fit::worst $points] [ovenwire::fit::worst [lreverse $points]]
} {{delay 0.02 slew 0.05} {delay 0.02 slew 0.05}}

test fit-4 {a made-up cell with 0.2 % scatter fits within 1.2 % in delay and 0.5 % in slew} {
    # The file was made with Rs 3900 ohm and k 2.65 ps/fF on the rise, 3000 ohm and 2.6 ps/fF on the fall
    set header [ovenwire::header::read [file join $::cases header_tt.lib]]
    set fits [with_axes ICGx1_ASAP7_75t_R {*}$::fit_icg_axes {
        ovenwire::fit::fit_cell [file join $::cases fit_icg.csv] $header ICGx1_ASAP7_75t_R
    }]
    set misses {}
    foreach edge {rise fall} rs {3900 3000} k {2.65e3 2.6e3} {
        dict for {slew fit} [dict get $fits $edge] {
            set worst [dict get $fit worst]
            if {[dict get $worst delay] > 0.012 || [dict get $worst slew] > 0.005} {
                lappend misses "$edge $slew misses by $worst"
            }
            foreach name {rs k} expected [list $rs $k] {
                set result [within [dict get $fit params $name] $expected 0.01]
                if {$result ne "ok"} {
                    lappend misses "$edge $slew $name $result"
                }
            }
        }
    }
    list [dict keys $fits] [dict keys [dict get $fits fall]] $misses
} {{rise fall} {10 40 160} {}}

# The second simulation: a PWL ramp of Delta0 + k C behind Rs into Cp + C in ngspice, one deck a load
proc simulate {folder params load levels edge} {
    dict with params {}
    set ramp [expr {$delta0 + $k * $load}]
    set tau [expr {$rs * ($cp + $load)}]
    set stop [expr {$ramp + 12.0 * $tau}]
    set step [expr {$stop / 4000.0}]
    lassign [expr {$edge eq "rise" ? {0 1} : {1 0}}] from to
    lassign $levels output lower upper
    set deck [join [list "* Ramp source behind Rs into Cp plus the load" \
        [format "vsource in 0 pwl(0 %d %.9g %d)" $from $ramp $to] \
        [format "rsource in out %.9g" $rs] \
        [format "cload out 0 %.9g" [expr {$cp + $load}]] \
        ".option reltol=1e-7 abstol=1e-15 vntol=1e-9" \
        [format ".tran %.6g %.6g 0 %.6g" $step $stop $step] \
        ".meas tran arrival when v(out)=$output $edge=1" \
        ".meas tran first when v(out)=$lower $edge=1" \
        ".meas tran last when v(out)=$upper $edge=1" \
        ".end"] \n]
    ovenwire::files::write [file join $folder deck.sp] $deck\n

    # Run in the deck's folder
    set here [pwd]
    cd $folder
    try {
        set text [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
    foreach name {arrival first last} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $text - $name]} {
            error "ngspice gave no $name at load $load F"
        }
    }
    return [list [expr {$t0 + $arrival}] [expr {abs($last - $first)}]]
}

# Fitted parameters against those of the simulated source
# .meas prints six digits, so every time carries up to 5e-6 of rounding, and ngspice at reltol 1e-7
# agreed with the closed form within 6e-6. The fit turned that into at most 3.5e-4 (Delta0, the least
# determined), so 0.2 % leaves a margin of five and still fails a factor of 2 or a swapped edge.
proc recovered {params edge levels thresholds} {
    set folder [makeDirectory fit_ngspice]
    set delays {}
    set slews {}
    foreach load $::loads {
        lassign [simulate $folder $params $load $levels $edge] delay slew
        lappend delays $delay
        lappend slews $slew
    }
    removeDirectory fit_ngspice
    set found [dict get [ovenwire::fit::fit_points $::loads $delays $slews $thresholds] params]
    set misses [lmap name {t0 delta0 k rs cp} {expr {abs([dict get $found $name] / [dict get $params $name] - 1.0)}}]
    puts [format "fit: %s source from ngspice recovered within %.2g" $edge [tcl::mathfunc::max {*}$misses]]
    lmap name {t0 delta0 k rs cp} {within [dict get $found $name] [dict get $params $name] 2e-3}
}

test fit-5 {the fit recovers the five parameters of a rising ramp source that ngspice simulated} {
    recovered $known rise {0.5 0.1 0.9} $rising
} {ok ok ok ok ok}

test fit-6 {the fit recovers the five parameters of a falling source at 45 % and 20-80 %, which a swapped edge misses} {
    # The thresholds are not symmetric, so fitting this edge as a rising one moved t0 by 3 % and Rs by a factor of about 7
    set params {t0 6e-12 delta0 4.5e-12 k 2.2e3 rs 3000 cp 0.5e-15}
    recovered $params fall {0.45 0.8 0.2} {output 45 lower 20 upper 80 flag -fall}
} {ok ok ok ok ok}

# Parameters that all differ from slew to slew
set fits {
    5 {params {t0 1.0 delta0 10.0 k 100.0 rs 1000.0 cp 1e-15}}
    10 {params {t0 2.0 delta0 30.0 k 50.0 rs 3000.0 cp 2e-15}}
    40 {params {t0 8.0 delta0 90.0 k 20.0 rs 2000.0 cp 5e-15}}
}

test at_slew-1 {off the grid each parameter is interpolated on its own} {
    set params [ovenwire::fit::at_slew $fits 6]
    list [dict keys $params] [lmap name {t0 delta0 k rs cp} expected {1.2 14.0 90.0 1400.0 1.2e-15} {
        within [dict get $params $name] $expected 1e-12
    }]
} {{t0 delta0 k rs cp} {ok ok ok ok ok}}

test at_slew-2 {in the last interval} {
    set params [ovenwire::fit::at_slew $fits 25]
    lmap name {t0 delta0 k rs cp} expected {5.0 60.0 35.0 2500.0 3.5e-15} {within [dict get $params $name] $expected 1e-12}
} {ok ok ok ok ok}

test at_slew-3 {a slew just past the top of the axis is refused} -body {
    ovenwire::fit::at_slew $fits 40.001
} -returnCodes error -result {slew 40.001 is off the axis (5 to 40)}

test at_slew-4 {a slew just short of the axis is refused} -body {
    ovenwire::fit::at_slew $fits 4.999
} -returnCodes error -result {slew 4.999 is off the axis (5 to 40)}

test paper_rs-1 {the slope of the two heaviest loads over ln 2} {
    # 2 kohm x ln 2 x 2 fF between the heaviest two, and a different slope below them
    set delay [expr {30e-12 + 2000 * log(2) * 2e-15}]
    within [ovenwire::fit::paper_rs {1e-15 2e-15 4e-15} [list 10e-12 30e-12 $delay]] 2000.0 1e-12
} ok

test paper_rs-2 {loads in descending order are refused} -body {
    ovenwire::fit::paper_rs {4e-15 2e-15 1e-15} {30e-12 20e-12 15e-12}
} -returnCodes error -result {loads are not ascending, 2e-15 follows 4e-15}

test paper_rs-3 {one load is refused} -body {
    ovenwire::fit::paper_rs {4e-15} {30e-12}
} -returnCodes error -result {paper Rs needs two loads or more, got 1}

set folder [makeDirectory fit_out]
set header [ovenwire::header::read [file join $::cases header_tt.lib]]

test fit_cell-1 {a missing characterisation fails} -body {
    ovenwire::fit::fit_cell [file join $folder none.csv] $header ICGx1_ASAP7_75t_R
} -returnCodes error -match glob -result {characterisation * is missing}

test fit_cell-2 {a garbled characterisation fails} -body {
    set text [string map {delay,GCLK,CLK,rise,10,2.88, delay,GCLK,CLK,rise,10,2.88,x} [slurp [file join $::cases fit_icg.csv]]]
    set path [file join $folder garbled.csv]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    ovenwire::fit::fit_cell $path $header ICGx1_ASAP7_75t_R
} -returnCodes error -match glob -result {*garbled.csv line 4: delay is 'x24.584', not a number}

test fit_cell-3 {a slew that falls with load fails, naming the file, edge and slew} -body {
    set lines [lmap line [split [slurp [file join $::cases fit_icg.csv]] \n] {
        set fields [split $line ,]
        if {[lrange $fields 0 4] eq {transition GCLK CLK fall 40}} {
            lset fields 6 [expr {100.0 - [lindex $fields 5]}]
        }
        join $fields ,
    }]
    set path [ovenwire::files::write [file join $folder falling.csv] [join $lines \n]]
    with_axes ICGx1_ASAP7_75t_R {*}$::fit_icg_axes {
        ovenwire::fit::fit_cell $path $header ICGx1_ASAP7_75t_R
    }
} -returnCodes error -match glob -result {*falling.csv: fall fit at slew 40 ps: slew does not grow with load (slope -1000 s/F)}

# Inputs of a made-up fit: the tt header and the test case as each cell's characterisation
proc fit_inputs {cells} {
    set inputs [dict create header [ovenwire::kit::seq_liberty tt]]
    foreach cell $cells {
        dict set inputs char/tt/$cell.csv [file join $::cases fit_icg.csv]
    }
    return $inputs
}

test write_csv-1 {both drivers go into one file per corner, every point into the residuals, each file recording the corner and each input's checksum} {
    lassign [generate $known $loads $rising] delays slews
    set fit [ovenwire::fit::fit_points $loads $delays $slews $rising]
    dict set fit paper_rs 5000.0
    set cell [dict create rise [dict create 5 $fit 10 $fit] fall [dict create 5 $fit]]
    lassign [ovenwire::fit::write_csv [dict create ICGx1 $cell ICGx4 $cell] $folder tt [fit_inputs {ICGx1 ICGx4}]] drivers residuals
    set text [slurp $drivers]
    set lines [split [string trim $text] \n]
    set points [split [string trim [slurp $residuals]] \n]
    set sum [ovenwire::record::checksum [file join $cases fit_icg.csv]]
    list [string match {#*bin/ovenwire fit*} [lindex $lines 0]] [lrange $lines 1 6] [llength $lines] \
        [lrange [split [lindex $lines 7] ,] 0 8] \
        [expr {[lindex $lines end] eq "# checksum: [ovenwire::record::text_checksum [string range $text 0 [string last "# checksum" $text]-1]]"}] \
        [expr {[ovenwire::record::opened $drivers # again] eq [string range $text 0 [string last "# checksum" $text]-1]}] \
        [llength $points] [lrange $points 1 5] [string match "# checksum: *" [lindex $points end]]
} [list 1 [list {# corner: tt} "# made from: header [ovenwire::record::checksum [ovenwire::kit::seq_liberty tt]]" \
    "# made from: char/tt/ICGx1.csv [ovenwire::record::checksum [file join $cases fit_icg.csv]]" \
    "# made from: char/tt/ICGx4.csv [ovenwire::record::checksum [file join $cases fit_icg.csv]]" {# rows: 6} \
    cell,edge,slew_ps,t0_ps,delta0_ps,k_ps_per_ff,rs_ohm,cp_ff,paper_rs_ohm,worst_delay_pct,worst_slew_pct,iterations] 14 \
    {ICGx1 rise 5 8 3 2.6 3900 0.3 5000} 1 1 \
    49 [list {# corner: tt} "# made from: header [ovenwire::record::checksum [ovenwire::kit::seq_liberty tt]]" \
        "# made from: char/tt/ICGx1.csv [ovenwire::record::checksum [file join $cases fit_icg.csv]]" \
        "# made from: char/tt/ICGx4.csv [ovenwire::record::checksum [file join $cases fit_icg.csv]]" \
        cell,edge,slew_ps,load_ff,delay_error_pct,slew_error_pct] 1]

test write_csv-2 {every column of both files carries its own unit, from a fit set by hand} {
    set rise {params {t0 8.5e-12 delta0 3.25e-12 k 2.6e3 rs 3900.0 cp 0.3e-15} paper_rs 5100.0
        worst {delay 0.0123 slew 0.0456} iterations 17 residuals {{0.72e-15 0.001 -0.002} {1.44e-15 -0.003 0.004}}}
    set fall {params {t0 -1.5e-12 delta0 2.75e-12 k 3.1e3 rs 2900.0 cp 0.45e-15} paper_rs 4200.0
        worst {delay 0.0087 slew 0.0021} iterations 9 residuals {{0.72e-15 0.0005 0.0007}}}
    set cell [dict create rise [dict create 10 $rise] fall [dict create 10 $fall]]
    lassign [ovenwire::fit::write_csv [dict create ICGx1 $cell] $folder tt [fit_inputs ICGx1]] drivers residuals
    set lines [split [string trim [slurp $drivers]] \n]
    set points [split [string trim [slurp $residuals]] \n]
    list [lindex $lines 4] [lrange $lines 6 end-1] [lrange $points 5 end-1]
} [list {# rows: 2} \
    {ICGx1,rise,10,8.5,3.25,2.6,3900,0.3,5100,1.2300,4.5600,17 ICGx1,fall,10,-1.5,2.75,3.1,2900,0.45,4200,0.8700,0.2100,9} \
    {ICGx1,rise,10,0.72,0.1000,-0.2000 ICGx1,rise,10,1.44,-0.3000,0.4000 ICGx1,fall,10,0.72,0.0500,0.0700}]

cleanupTests
