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
    set found [ovenwire::characterise::read_arc $log {rise fall} 0.7]
    lmap key {delay_rise transition_rise delay_fall transition_fall} {format %.4g [expr {[dict get $found $key] * 1e12}]}
} {65.35 105.2 59.11 82.23}

test measure-2 {a missing measurement fails} -body {
    ovenwire::characterise::read_arc [regsub -line {^transition_fall.*$} $log {}] {rise fall} 0.7
} -returnCodes error -result {measurement transition_fall is missing}

test measure-3 {a garbled measurement fails} -body {
    ovenwire::characterise::read_arc [string map {5.910670e-11 5.9106x} $log] {rise fall} 0.7
} -returnCodes error -result {measurement delay_fall is '5.9106x', not a number}

test measure-4 {a measurement that ngspice reports failed fails} -body {
    ovenwire::characterise::read_arc "$log\n .meas tran delay_rise trig v(clk) val=0.35 rise=1 targ v(gclk) val=0.35 rise=1 failed!\n" {rise fall} 0.7
} -returnCodes error -result {measurement delay_rise failed}

test measure-5 {an output that has not settled before the next edge fails} -body {
    ovenwire::characterise::read_arc [string map {6.999999e-01 6.8e-01} $log] {rise fall} 0.7
} -returnCodes error -match glob -result {output not settled*}

test measure-6 {an output settled within 2 % of the swing passes} {
    dict size [ovenwire::characterise::read_arc [string map {6.999999e-01 6.87e-01} $log] {rise fall} 0.7]
} 4

test measure-8 {an output settled at exactly 2 % of the swing passes, and one just past fails} {
    # With a 0.5 V swing 2 % is 0.01 V, which 0.02 * 0.5 gives exactly in binary
    set exact [string map {1.000000e-06 1.000000e-02} $log]
    set past [string map {1.000000e-06 1.000001e-02} $log]
    list [dict size [ovenwire::characterise::read_arc [string map {6.999999e-01 0.5} $exact] {rise fall} 0.5]] \
        [catch {ovenwire::characterise::read_arc [string map {6.999999e-01 0.5} $past] {rise fall} 0.5} message] $message
} {4 1 {output not settled before the next edge (settled_second 0.01000001 V)}}

test measure-9 {a measurement of nan fails} -body {
    ovenwire::characterise::read_arc [string map {8.223055e-11 nan} $log] {rise fall} 0.7
} -returnCodes error -result {measurement transition_fall is 'nan', not a finite number}

test measure-10 {a measurement given twice fails} -body {
    ovenwire::characterise::read_arc "$log\ndelay_rise = 7e-11\n" {rise fall} 0.7
} -returnCodes error -result {measurement delay_rise is given twice}

test measure-7 {a negative delay fails} -body {
    ovenwire::characterise::read_arc [string map {6.535390e-11 -6.535390e-11} $log] {rise fall} 0.7
} -returnCodes error -match glob -result {delay_rise is -6.53539e-11 s, not positive}

test deck-1 {a template value left unfilled fails} -body {
    ovenwire::deck::fill "vdd {{vdd}} {{temp}}" {vdd 0.7}
} -returnCodes error -result {deck template needs a value for temp}

test deck-2 {the arc deck uses the header's thresholds for each edge} {
    set header [ovenwire::header::check [ovenwire::header::parse [slurp [file join $cases header_tt.lib]]] test]
    set folder [makeDirectory deck_out]
    set netlist [file join $::root tests cases kit_tiny.sp]
    dict set ovenwire::cells::table TESTBUFx1_ASAP7_75t_R {
        role mapping kind logic outputs {Y A} arcs {{related A pin Y type combinational sense positive_unate states {{}}}}
        inputs {A {{}}} slew {5 10} load {1 2} settle_ps_per_ff 10
    }
    set arc [ovenwire::characterise::only_arc TESTBUFx1_ASAP7_75t_R]
    set deck [slurp [ovenwire::characterise::arc_deck TESTBUFx1_ASAP7_75t_R tt $header $netlist $arc 8e-12 1e-15 {} $folder]]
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
        role mapping kind logic outputs {Y A} arcs {{related A pin Y type combinational sense positive_unate states {{}}}}
        inputs {A {{}}} slew {10 20} load {1 2} settle_ps_per_ff 10
    }
    lassign [ovenwire::characterise::run_pincaps TESTCAPx1 tt $header [file join $cases capacitor_cell.sp] $folder] found failures
    set capacitance [dict get $found A {}]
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

# Edges of each kind of arc
test edges-1 {a clocked arc's runs store a 1 and then a 0, so QN falls first and Q rises first} {
    list [ovenwire::characterise::edges DFFHQNx1_ASAP7_75t_R [ovenwire::characterise::only_arc DFFHQNx1_ASAP7_75t_R]] \
        [ovenwire::characterise::edges DHLx1_ASAP7_75t_R [lindex [ovenwire::characterise::arcs DHLx1_ASAP7_75t_R] 0]] \
        [ovenwire::characterise::edges DHLx1_ASAP7_75t_R [lindex [ovenwire::characterise::arcs DHLx1_ASAP7_75t_R] 1]] \
        [ovenwire::characterise::edges INVx1_ASAP7_75t_R [ovenwire::characterise::only_arc INVx1_ASAP7_75t_R]]
} {{fall rise} {rise fall} {rise fall} {fall rise}}

test edges-2 {a combinational arc that is not unate is refused} -body {
    ovenwire::characterise::edges INVx1_ASAP7_75t_R {related A pin Y type combinational sense non_unate states {{}}}
} -returnCodes error -result {INVx1_ASAP7_75t_R: timing sense non_unate is not characterised on a combinational arc}

test state-1 {a state's text leaves out the data pin, and an empty state has a tag of its own} {
    list [ovenwire::characterise::state_text {data SI SE 1 D 0}] [ovenwire::characterise::state_tag {data D}] \
        [ovenwire::characterise::state_tag {ENA 1 SE 0}]
} {{SE=1 D=0} plain ENA1_SE0}

test largest-1 {the largest capacitance of an edge wins in both orders, and a tie goes to the first} {
    set one [dict create {D 0} {rise 1.0e-15 fall 2.0e-15} {D 1} {rise 1.5e-15 fall 2.0e-15}]
    set two [dict create {D 1} [dict get $one {D 1}] {D 0} [dict get $one {D 0}]]
    list [ovenwire::characterise::largest $one rise] [ovenwire::characterise::largest $two rise] \
        [ovenwire::characterise::largest $one fall] [ovenwire::characterise::largest $two fall]
} {{1.5e-15 {D 1}} {1.5e-15 {D 1}} {2.0e-15 {D 0}} {2.0e-15 {D 1}}}

test largest-2 {no capacitance to choose from fails} -body {
    ovenwire::characterise::largest {} rise
} -returnCodes error -result {no pin capacitance to choose from}

# A clocked deck of the scan flop with the scan input as its data pin
test clocked-1 {the clocked deck stores a 0, then times the edges that store a 1 and a 0, from no charge} {
    set header [ovenwire::header::check [ovenwire::header::parse [slurp [file join $cases header_tt.lib]]] test]
    set folder [makeDirectory clocked_out]
    set netlist [file join $folder SDFHx1_ASAP7_75t_R.sp]
    ovenwire::files::write $netlist ".subckt SDFHx1_ASAP7_75t_R VSS VDD CLK SE D SI QN\n.ends\n"
    set arc [ovenwire::characterise::only_arc SDFHx1_ASAP7_75t_R]
    set deck [slurp [ovenwire::characterise::arc_deck SDFHx1_ASAP7_75t_R tt $header $netlist $arc 40e-12 5.76e-15 {data SI SE 1 D 0} $folder]]
    removeDirectory clocked_out

    # Period: twice (3 ramps of 50 ps + 60 ps + 2.5 x 10 ps/fF x 5.76 fF) = 708 ps, the first edge at 40 ps
    regexp {pwl\(([^)]*)\)\s*\n\s*\n\* data} $deck - clock
    regexp {vdata si 0 pwl\(([^)]*)\)} $deck - data
    list [regexp -line {^vse se 0 \{vdd\}$} $deck] [regexp -line {^vd d 0 0$} $deck] [regexp {\.tran \S+ \{tstop\} 0 \S+ uic} $deck] \
        [lrange $clock 0 5] [lindex $clock 10] [lindex $clock 18] [lrange $data 2 5] \
        [regexp {delay_fall trig v\(clk\) val=\{vdd\*0.5\} rise=1 td=\{t1\} targ v\(qn\) val=\{vdd\*0.45\} fall=1 td=\{t1\}} $deck] \
        [regexp {ready find v\(qn\) at=\{t1\}} $deck] [regexp {t1=7.48e-10 t2=1.456e-09 tstop=1.81e-09} $deck]
} {1 1 1 {0 0 4e-11 0 9e-11 vdd} 7.48e-10 1.456e-09 {5.71e-10 0 5.7725e-10 vdd} 1 1 1}

# A clocked run of a QN output: it falls on storing a 1 and rises on storing a 0
set clocked_log {
ready               =  6.990000e-01
delay_fall          =  6.219628e-11 targ=  8.071963e-10 trig=  7.450000e-10
transition_fall     =  5.010000e-11 targ=  8.300000e-10 trig=  7.800000e-10
settled_first       =  1.000000e-06
delay_rise          =  6.244473e-11 targ=  1.507000e-09 trig=  1.445000e-09
transition_rise     =  5.200000e-11 targ=  1.530000e-09 trig=  1.478000e-09
settled_second      =  6.999900e-01
}

test clocked-2 {a clocked run that stored its value reads both edges} {
    lmap key {delay_rise delay_fall} {format %.4g [expr {[dict get [ovenwire::characterise::read_arc $clocked_log {fall rise} 0.7 1] $key] * 1e12}]}
} {62.44 62.2}

test clocked-3 {a clocked run whose output was not at its stored value before the first edge fails} -body {
    ovenwire::characterise::read_arc [string map {6.990000e-01 6.000000e-01} $clocked_log] {fall rise} 0.7 1
} -returnCodes error -result {output not at its stored value before the first measured edge (ready 0.6 V)}

test clocked-4 {a clocked run with no ready measure fails} -body {
    ovenwire::characterise::read_arc [regsub -line {^ready.*$} $clocked_log {}] {fall rise} 0.7 1
} -returnCodes error -result {measurement ready is missing}

# The capacitor cell with a clocked arc from A, so that A is a clock pin with its leading pulse
test pincap-3 {a clock pin's leading pulse leaves its charge over swing at the hand figure} -body {
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set folder [makeDirectory pincap_clock]
    dict set ovenwire::cells::table TESTCAPx1 {
        role load kind ff outputs {Y IQ} arcs {{related A pin Y type rising_edge sense non_unate states {{data D}}}}
        inputs {A {{} {}}} slew {10 20} load {1 2} settle_ps_per_ff 10
    }
    set deck [ovenwire::characterise::pincap_deck TESTCAPx1 tt $header [file join $cases capacitor_cell.sp] A {} $folder]
    set text [slurp $deck]
    set statuses [ovenwire::pool::run [list $deck] [file join $folder pool] "clock pin"]
    set found [ovenwire::characterise::read_pincap [ovenwire::pool::log $deck [dict get $statuses $deck]] 0.7 {*}[ovenwire::characterise::deck_times $deck]]
    list [regexp {\.tran \S+ \{tstop\} 0 \S+ uic} $text] [regexp {pwl\(0 0 2e-11 0 \S+ \{vdd\} \S+ \{vdd\} \S+ 0 \{t1\} 0} $text] \
        [format %.3f [expr {[dict get $found rise] * 1e15}]] [format %.3f [expr {[dict get $found fall] * 1e15}]]
} -cleanup {
    dict unset ovenwire::cells::table TESTCAPx1
    removeDirectory pincap_clock
} -result {1 1 1.500 1.500}

test state-2 {a recorded state is found among the arc's states, and one the arc lacks fails} -body {
    set arc [ovenwire::characterise::only_arc SDFHx1_ASAP7_75t_R]
    list [ovenwire::characterise::state_of SDFHx1_ASAP7_75t_R $arc {SE=1 D=0}] \
        [catch {ovenwire::characterise::state_of SDFHx1_ASAP7_75t_R $arc {SE=2 D=0}} message] $message
} -result {{data SI SE 1 D 0} 1 {SDFHx1_ASAP7_75t_R: state 'SE=2 D=0' of CLK to QN is not one of the arc's}}

cleanupTests
