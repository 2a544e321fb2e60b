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

test fit-1 {the fit recovers all five parameters from the model's own data} {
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

test fit-4 {a made-up cell with 0.2 % scatter fits within 1.2 % in delay and 0.5 % in slew} {
    # The file was made with Rs 3900 ohm and k 2.65 ps/fF on the rise, 3000 ohm and 2.6 ps/fF on the fall
    set header [ovenwire::header::read [file join $::cases header_tt.lib]]
    set fits [ovenwire::fit::fit_cell [file join $::cases fit_icg.csv] $header ICGx1_ASAP7_75t_R]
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
} -returnCodes error -match glob -result {*value 'x24.*' is not a number}

test write_csv-1 {both drivers go into one file per corner, every point into the residuals} {
    lassign [generate $known $loads $rising] delays slews
    set fit [ovenwire::fit::fit_points $loads $delays $slews $rising]
    dict set fit paper_rs 5000.0
    set cell [dict create rise [dict create 5 $fit 10 $fit] fall [dict create 5 $fit]]
    lassign [ovenwire::fit::write_csv [dict create ICGx1 $cell ICGx4 $cell] $folder tt] drivers residuals
    set lines [split [string trim [slurp $drivers]] \n]
    set points [split [string trim [slurp $residuals]] \n]
    list [string match {#*bin/ovenwire fit*} [lindex $lines 0]] [lindex $lines 1] [llength $lines] \
        [lrange [split [lindex $lines 2] ,] 0 8] [llength $points] [lindex $points 1]
} [list 1 cell,edge,slew_ps,t0_ps,delta0_ps,k_ps_per_ff,rs_ohm,cp_ff,paper_rs_ohm,worst_delay_pct,worst_slew_pct,iterations 8 \
    {ICGx1 rise 5 8 3 2.6 3900 0.3 5000} 44 cell,edge,slew_ps,load_ff,delay_error_pct,slew_error_pct]

cleanupTests
