# Characterisation tests
source [file join [file dirname [info script]] common.tcl]

set icg ICGx1_ASAP7_75t_R

test axis-1 {a point on the axis ends is accepted} {
    ovenwire::characterise::inside $icg 320 46.08
} 1

test axis-2 {a slew just past the axis is refused} -body {
    ovenwire::characterise::inside $icg 320.01 10
} -returnCodes error -match glob -result {*slew 320.01 ps is off the axis (5 to 320 ps)}

test axis-3 {a load just past the axis is refused} -body {
    ovenwire::characterise::inside $icg 40 46.09
} -returnCodes error -match glob -result {*load 46.09 fF is off the axis (0.72 to 46.08 fF)}

test axis-4 {a load just short of the axis is refused} -body {
    ovenwire::characterise::inside $icg 40 0.71
} -returnCodes error -match glob -result {*load 0.71 fF is off the axis*}

test axis-5 {ICGx4 has its own load axis, twice ICGx1's} {
    list [ovenwire::characterise::inside ICGx4_ASAP7_75t_R 40 92.16] \
        [catch {ovenwire::characterise::inside $icg 40 92.16}]
} {1 1}

# probes of two states at two points, slower one way then the other
set probes_ab [dict create {1 0} {{5 1} {rise 10.0 fall 20.0} {9 9} {rise 30.0 fall 40.0}} \
                           {1 1} {{5 1} {rise 11.0 fall 19.0} {9 9} {rise 31.0 fall 39.0}}]
set probes_ba [dict create {1 1} [dict get $probes_ab {1 1}] {1 0} [dict get $probes_ab {1 0}]]

test slowest-1 {the slower state wins whichever is listed first} {
    list [ovenwire::characterise::slowest $probes_ab rise] [ovenwire::characterise::slowest $probes_ba rise]
} {{1 1} {1 1}}

test slowest-2 {each edge picks its own slowest state, in both orders} {
    list [ovenwire::characterise::slowest $probes_ab fall] [ovenwire::characterise::slowest $probes_ba fall]
} {{1 0} {1 0}}

test slowest-3 {wins count before the summed delay} {
    set probes [dict create a {p1 {rise 10.0} p2 {rise 10.0} p3 {rise 100.0}} b {p1 {rise 11.0} p2 {rise 11.0} p3 {rise 50.0}}]
    list [ovenwire::characterise::slowest $probes rise] [ovenwire::characterise::slowest [dict create b [dict get $probes b] a [dict get $probes a]] rise]
} {b b}

test slowest-6 {a tie goes to the state listed first, in both orders} {
    set tied [dict create a {p1 {rise 10.0} p2 {rise 20.0}} b {p1 {rise 10.0} p2 {rise 20.0}}]
    set reversed [dict create b [dict get $tied b] a [dict get $tied a]]
    list [ovenwire::characterise::slowest $tied rise] [ovenwire::characterise::slowest $reversed rise]
} {a b}

test slowest-7 {equal wins and equal sums go to the state listed first, in both orders} {
    set probes [dict create a {p1 {rise 10.0} p2 {rise 20.0}} b {p1 {rise 11.0} p2 {rise 19.0}}]
    set reversed [dict create b [dict get $probes b] a [dict get $probes a]]
    list [ovenwire::characterise::slowest $probes rise] [ovenwire::characterise::slowest $reversed rise]
} {a b}

test probes-1 {the side states are probed at the grid's four corners and its middle point} {
    ovenwire::characterise::probe_points $icg
} {{40 5.76} {5 0.72} {5 46.08} {320 0.72} {320 46.08}}

test slowest-4 {no probe fails} -body {
    ovenwire::characterise::slowest {} rise
} -returnCodes error -result {no side-state probe to choose from}

test slowest-5 {states probed at different points fail} -body {
    ovenwire::characterise::slowest {a {p1 {rise 1.0}} b {p2 {rise 2.0}}} rise
} -returnCodes error -match glob -result {side state {b} was probed at other points}

set log {
delay_rise          =  6.535390e-11 targ=  1.103539e-10 trig=  4.500000e-11
transition_rise     =  1.052368e-10 targ=  1.762205e-10 trig=  7.098369e-11
settled_first       =  6.999999e-01
delay_fall          =  5.910670e-11 targ=  5.841067e-10 trig=  5.250000e-10
transition_fall     =  8.223055e-11 targ=  6.335543e-10 trig=  5.513237e-10
settled_second      =  1.000000e-06
}

test measure-1 {a full arc log gives both edges} {
    set found [ovenwire::characterise::read_arc $log $icg 0.7]
    lmap key {delay_rise transition_rise delay_fall transition_fall} {format %.4g [expr {[dict get $found $key] * 1e12}]}
} {65.35 105.2 59.11 82.23}

test measure-2 {a missing measurement fails} -body {
    ovenwire::characterise::read_arc [regsub -line {^transition_fall.*$} $log {}] $icg 0.7
} -returnCodes error -result {measurement transition_fall is missing}

test measure-3 {a garbled measurement fails} -body {
    ovenwire::characterise::read_arc [string map {5.910670e-11 5.9106x} $log] $icg 0.7
} -returnCodes error -result {measurement delay_fall is '5.9106x', not a number}

test measure-4 {a measurement that ngspice reports failed fails} -body {
    ovenwire::characterise::read_arc "$log\n .meas tran delay_rise trig v(clk) val=0.35 rise=1 targ v(gclk) val=0.35 rise=1 failed!\n" $icg 0.7
} -returnCodes error -result {measurement delay_rise failed}

test measure-5 {an output that has not settled before the next edge fails} -body {
    ovenwire::characterise::read_arc [string map {6.999999e-01 6.8e-01} $log] $icg 0.7
} -returnCodes error -match glob -result {output not settled*}

test measure-6 {an output settled within 2 % of the swing passes} {
    dict size [ovenwire::characterise::read_arc [string map {6.999999e-01 6.87e-01} $log] $icg 0.7]
} 4

test measure-8 {an output settled at exactly 2 % of the swing passes, and one just past fails} {
    # With a 0.5 V swing 2 % is 0.01 V, which 0.02 * 0.5 gives exactly in binary
    set exact [string map {1.000000e-06 1.000000e-02} $log]
    set past [string map {1.000000e-06 1.000001e-02} $log]
    list [dict size [ovenwire::characterise::read_arc [string map {6.999999e-01 0.5} $exact] $icg 0.5]] \
        [catch {ovenwire::characterise::read_arc [string map {6.999999e-01 0.5} $past] $icg 0.5} message] $message
} {4 1 {output not settled before the next edge (settled_second 0.01000001 V)}}

test measure-9 {a measurement of nan fails} -body {
    ovenwire::characterise::read_arc [string map {8.223055e-11 nan} $log] $icg 0.7
} -returnCodes error -result {measurement transition_fall is 'nan', not a finite number}

test measure-10 {a measurement given twice fails} -body {
    ovenwire::characterise::read_arc "$log\ndelay_rise = 7e-11\n" $icg 0.7
} -returnCodes error -result {measurement delay_rise is given twice}

test measure-7 {a negative delay fails} -body {
    ovenwire::characterise::read_arc [string map {6.535390e-11 -6.535390e-11} $log] $icg 0.7
} -returnCodes error -match glob -result {delay_rise is -6.53539e-11 s, not positive}

test deck-1 {a template value left unfilled fails} -body {
    ovenwire::deck::fill "vdd {{vdd}} {{temp}}" {vdd 0.7}
} -returnCodes error -result {deck template needs a value for temp}

test deck-2 {the arc deck uses the header's thresholds for each edge} {
    set header [ovenwire::header::check [ovenwire::header::parse [slurp [file join $cases header_tt.lib]]] test]
    set folder [makeDirectory deck_out]
    set netlist [file join $::root tests cases kit_tiny.sp]
    dict set ovenwire::cells::table TESTBUFx1_ASAP7_75t_R {
        role mapping related A pin Y sense positive_unate sides {} states {{}} inputs {A {}}
        slew {5 10} load {1 2} settle_ps_per_ff 10
    }
    set deck [slurp [ovenwire::characterise::arc_deck TESTBUFx1_ASAP7_75t_R tt $header $netlist 8e-12 1e-15 {} $folder]]
    removeDirectory deck_out
    list [regexp {val=\{vdd\*0.55\} rise=1} $deck] [regexp {val=\{vdd\*0.45\} fall=1} $deck] \
        [regexp {trig v\(y\) val=\{vdd\*0.8\} fall=1 targ v\(y\) val=\{vdd\*0.2\} fall=1} $deck] [regexp {ramp=1e-11 } $deck] \
        [regexp {ramp_fall=1.33333e-11 } $deck]
} {1 1 1 1 1}

# The pin's charge over swing against Q = C V for a 1.5 fF capacitor behind 2 kohm
test pincap-1 {pin capacitance equals a hand calculation of charge over swing} -body {
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set folder [makeDirectory pincap_out]
    dict set ovenwire::cells::table TESTCAPx1 {
        role mapping related A pin Y sense positive_unate sides {} states {{}} inputs {A {}}
        slew {10 20} load {1 2} settle_ps_per_ff 10
    }
    lassign [ovenwire::characterise::run_pincaps TESTCAPx1 tt $header [file join $cases capacitor_cell.sp] $folder] found failures
    set capacitance [dict get $found A]
    list [dict size $failures] [format %.3f [expr {[dict get $capacitance rise] * 1e15}]] [format %.3f [expr {[dict get $capacitance fall] * 1e15}]]
} -cleanup {
    removeDirectory pincap_out
} -result {0 1.500 1.500}

test pincap-2 {a negative charge over swing fails} -body {
    ovenwire::characterise::read_pincap "standing_high = 0\nstanding_low = 0\ncharge_rise = 1e-15\ncharge_fall = 1e-15\n" 0.7 0 1e-10 2e-10
} -returnCodes error -match glob -result {pin capacitance for rise is *not positive}

test pool-1 {a deck that ngspice cannot run gives an error, not a value} -body {
    set folder [makeDirectory pool_out]
    set deck [file join $folder broken.sp]
    set channel [open $deck w]
    puts $channel "* broken deck\nr1 a 0 1k\n.tran 1p 10p\nnosuchcard here\n.end"
    close $channel
    set statuses [ovenwire::pool::run [list $deck] [file join $folder pool]]
    ovenwire::pool::log $deck [dict get $statuses $deck]
} -cleanup {
    removeDirectory pool_out
} -returnCodes error -result {ngspice exited with an error on broken.sp}

test pool-2 {an error line in a log that exited cleanly still fails} -body {
    set folder [makeDirectory pool_log]
    set deck [file join $folder quiet.sp]
    set channel [open [file rootname $deck].log w]
    puts $channel "delay_rise = 1e-11\nError: Transient op failed, timestep too small"
    close $channel
    ovenwire::pool::log $deck 0
} -cleanup {
    removeDirectory pool_log
} -returnCodes error -match glob -result {ngspice failed on quiet.sp: Error: Transient op failed*}

# A model card cut short makes every ngspice run of the cell fail
test stage-1 {a cell whose every run fails stops the stage, leaves its reasons and no table} -body {
    set folder [makeDirectory stage_out]
    set kit [file join $folder pdk]
    file mkdir [file join $kit asap7 models ngspice]
    file link -symbolic [file join $kit asap7 netlist] [file join $::env(PDK_ROOT) asap7 netlist]
    file link -symbolic [file join $kit asap7 models osdi] [file join $::env(PDK_ROOT) asap7 models osdi]
    set card [slurp [file join $::env(PDK_ROOT) asap7 models ngspice 7nm_TT.pm]]
    ovenwire::files::write [file join $kit asap7 models ngspice 7nm_TT.pm] [string range $card 0 [expr {[string length $card] / 3}]]
    set build [file join $folder build]
    set old [ovenwire::files::write [file join $build char tt ICGx1_ASAP7_75t_R.csv] "# an earlier run\n"]
    set command [list env PDK_ROOT=$kit [info nameofexecutable] [file join $::root bin ovenwire]]
    exec {*}$command netlist --cell ICGx1_ASAP7_75t_R --build $build
    set status [catch {exec {*}$command characterise --corner tt --cell ICGx1_ASAP7_75t_R --build $build 2>@1} output]
    list $status [regexp {ovenwire characterise: 1 cell and corner pairs could not be characterised} $output] \
        [regexp {characterise: ICGx1_ASAP7_75t_R at tt: \d+ points with no value} $output] \
        [file exists $old] [file exists [file join $build char tt ICGx1_ASAP7_75t_R.failed]]
} -cleanup {
    removeDirectory stage_out
} -result {1 1 1 0 1}

cleanupTests
