# SPEF, derate and netlist writer tests
source [file join [file dirname [info script]] common.tcl]

set stack [ovenwire::stack::load]
set sample_path [file join $cases nets.tcl]
set sample [ovenwire::nets::sample $sample_path]
set tiny [file join $cases parasitics_tiny.lib]
set folder [file normalize [makeDirectory parasitics_out]]
set netlists [file join $folder netlist]
set cells {ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R}
puts "writing the netlists of the sample's cells"
ovenwire::netlist::write_all $cells $netlists
set good_head "namespace eval ovenwire::sample {}"
testConstraint sta [expr {[auto_execok sta] ne ""}]

# A build folder with the kit's netlists of some cells, and the made-up library and driver fits at each corner
proc make_build {name cells corners} {
    set build [file join $::folder $name]
    file mkdir [file join $build netlist]
    foreach cell $cells {
        file copy -force [file join $::netlists $cell.sp] [file join $build netlist]
    }
    foreach corner $corners {
        file mkdir [file join $build lib $corner]
        file copy -force $::tiny [file join $build lib $corner ovenwire_$corner.lib]
        set characterisation [ovenwire::files::write [file join $build char $corner ICGx1_ASAP7_75t_R.csv] "# characterisation\n"]
        set fits [string map [list CHARACTERISATION $characterisation] [slurp [file join $::cases parasitics_fits.csv]]]
        record_fits [ovenwire::files::write [file join $build fit $corner drivers.csv] $fits] $corner $build
    }
    return $build
}

proc write_sample {name rows} {
    return [ovenwire::files::write [file join $::folder $name] "$::good_head\nset ovenwire::sample::nets {$rows}\n"]
}

# Run the stage; its exit status and console
proc stage {build sample args} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin ovenwire] parasitics --build $build \
        --sample $sample {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Every file under a folder, by its path inside it
proc files_under {path} {
    set found {}
    foreach entry [glob -nocomplain -directory $path *] {
        if {[file isdirectory $entry]} {
            foreach inner [files_under $entry] {
                lappend found [file join [file tail $entry] $inner]
            }
        } else {
            lappend found [file tail $entry]
        }
    }
    return [lsort $found]
}

# Resistor and capacitance rows of a SPEF, in kohm and fF
proc spef_rows {path} {
    set rows [dict create cap {} res {} total ""]
    set section ""
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\*D_NET \S+ (\S+)$} $line - total]} {
            dict set rows total $total
        } elseif {$line in {*CAP *RES *END}} {
            set section [string tolower [string range $line 1 end]]
        } elseif {$section in {cap res} && $line ne ""} {
            dict lappend rows $section [lrange $line 1 end]
        }
    }
    return $rows
}

proc total {values} {
    return [tcl::mathop::+ {*}$values]
}

# Factor of each -late and -early line of a derate file, by net, analysis and edge
proc derate_lines {path} {
    set found [dict create]
    foreach line [split [slurp $path] \n] {
        if {[regexp {^set_timing_derate -net_delay -(late|early) -(rise|fall) (\S+) \[get_nets -quiet (\S+)\]$} $line - analysis edge factor name]} {
            if {[dict exists $found $name $analysis $edge]} {
                error "$path repeats the $analysis $edge line of net $name"
            }
            dict set found $name $analysis $edge $factor
        }
    }
    return $found
}

# Run OpenSTA on a script; its exit status and log
proc sta_run {name script} {
    set path [ovenwire::files::write [file join $::folder $name.tcl] $script]
    set status [catch {exec sta -no_init -no_splash -exit $path 2>@1} log]
    return [list $status $log]
}

proc warnings {log} {
    return [lsearch -all -inline -regexp [split $log \n] {^(Warning|Error)}]
}

# Wire delay into the load's CLK pin of each report, in ps
proc wire_delays {log} {
    set found [regexp -all -inline -line {^\s*(\S+)\s+\S+ v load/CLK } $log]
    return [lmap {whole value} $found {set value}]
}

# Write every sample net at ss once, for the tests that read the files
set build [make_build build $cells ss]
puts "running the parasitics stage on the sample at ss"
lassign [stage $build $sample_path --corner ss] status output
if {$status} {
    error "the parasitics stage failed at ss: $output"
}
set spef [file join $build spef ss]
set solution [ovenwire::nets::thermal $stack [dict get $sample x4_m4_300] 100.0]

# Section 1 of x4_m4_300 is 7.5 um of M4 from 0 to 7.5 um; setRC.tcl gives 2.03083e-2 kohm/um
test spef-1 {one section at ss against setRC.tcl's M4 value, its length and the profile at its middle, and the T_ref one by (1 + beta T)/(1 + beta T_ref)} {
    set hot [lindex [dict get [spef_rows [file join $spef x4_m4_300.spef]] res] 0]
    set reference [lindex [dict get [spef_rows [file join $spef x4_m4_300.tref.spef]] res] 0]
    set temperature [ovenwire::thermal::temperature [dict get $solution net] 3.75e-6]
    set factor [expr {(1 + 4.3e-3 * $temperature) / (1 + 4.3e-3 * 25.0)}]
    set hand [expr {2.03083e-2 * 7.5}]
    set ratio [expr {[lindex $hot 2] / [lindex $reference 2]}]
    list [lrange $hot 0 1] [format %.5f $hand] [expr {abs([lindex $reference 2] - $hand) <= 1e-6 * $hand}] \
        [expr {abs([lindex $hot 2] - $hand * $factor) <= 1e-6 * $hand * $factor}] [expr {abs($ratio - $factor) <= 1e-6 * $factor}] \
        [expr {abs($ratio - 1.0 / $factor) > 0.1}]
} {{gate:GCLK x4_m4_300:1} 0.15231 1 1 1 1}

test spef-2 {every SPEF's resistance and capacitance add up to the layer RC times the length, the hot one scaled by the profile, to 1e-6} {
    set off {}
    dict for {name net} $sample {
        set layer [ovenwire::stack::net_layer $stack [dict get $net layer]]
        set length [dict get $net length]
        set thermal [dict get [ovenwire::nets::thermal $stack $net 100.0] net]

        # Scale each section by the profile at its middle
        set scale 0.0
        for {set k 1} {$k <= 40} {incr k} {
            set temperature [ovenwire::thermal::temperature $thermal [expr {($k - 0.5) * $length / 40}]]
            set scale [expr {$scale + (1 + 4.3e-3 * $temperature) / (1 + 4.3e-3 * 25.0) / 40}]
        }
        set resistance [expr {[dict get $layer r] * $length * 1e-3}]
        set capacitance [expr {[dict get $layer c] * $length * 1e15}]
        foreach {file expected} [list $name.spef [expr {$resistance * $scale}] $name.tref.spef $resistance] {
            set rows [spef_rows [file join $spef $file]]
            set written [total [lmap row [dict get $rows res] {lindex $row 2}]]
            set capacitances [lmap row [dict get $rows cap] {lindex $row 1}]
            if {abs($written - $expected) > 1e-6 * $expected || abs([total $capacitances] - $capacitance) > 1e-6 * $capacitance
                    || abs([dict get $rows total] - $capacitance) > 1e-6 * $capacitance} {
                lappend off $file
            }
        }
    }
    list [dict size $sample] $off
} {31 {}}

test spef-3 {the nodes run from gate:GCLK through NET:1 to NET:39 to load:CLK, with 41 capacitances, 40 resistors and both pins in *CONN} {
    set path [file join $spef x1_m3_100.tref.spef]
    set rows [spef_rows $path]
    set nodes [lmap row [dict get $rows cap] {lindex $row 0}]
    set expected [list gate:GCLK]
    for {set k 1} {$k < 40} {incr k} {
        lappend expected x1_m3_100:$k
    }
    lappend expected load:CLK
    set chain [lmap row [dict get $rows res] {lrange $row 0 1}]
    set links [lmap from [lrange $expected 0 end-1] to [lrange $expected 1 end] {list $from $to}]
    set half [expr {0.5 * [lindex [dict get $rows cap] 1 1]}]
    list [llength $nodes] [expr {$nodes eq $expected}] [llength $chain] [expr {$chain eq $links}] \
        [expr {[lindex [dict get $rows cap] 0 1] == $half && [lindex [dict get $rows cap] end 1] == $half}] \
        [regexp {\n\*CONN\n\*I gate:GCLK O\n\*I load:CLK I\n} [slurp $path]]
} {41 1 40 1 1 1}

test spef-4 {the header is IEEE 1481 in kohm and fF, and the comments name the writer, net, corner, profile and partner} {
    set hot [slurp [file join $spef x4_m4_300.spef]]
    set reference [slurp [file join $spef x4_m4_300.tref.spef]]
    set mean [format %.6f [dict get $solution net mean]]
    set maximum [format %.6f [dict get $solution net maximum]]
    set derate [file join $build derate ss.tcl]
    list [regexp -line {^// x4_m4_300 at ss, written by bin/ovenwire parasitics$} $hot] \
        [regexp -line "^// Profile mean $mean C, maximum $maximum C; mean above 125 C \\(extrapolated\\): no$" $hot] \
        [expr {[string first "Never derate this file: $derate pairs with x4_m4_300.tref.spef only" $hot] > 0}] \
        [expr {[string first "Pairs with $derate only" $reference] > 0}] \
        [regexp -line "^// Profile mean $mean C, maximum $maximum C;" $reference] \
        [regexp {\n\*SPEF "IEEE 1481-1998"\n\*DESIGN "x4_m4_300"\n\*DATE "[^"]+"\n\*VENDOR "Ovenwire"\n\*PROGRAM "Ovenwire"\n\*VERSION "0.1"\n\*DESIGN_FLOW "PIN_CAP NONE"\n\*DIVIDER /\n\*DELIMITER :\n\*BUS_DELIMITER \[ \]\n\*T_UNIT 1 PS\n\*C_UNIT 1 FF\n\*R_UNIT 1 KOHM\n\*L_UNIT 1 HENRY\n} $hot]
} {1 1 1 1 1 1}

test spef-5 {a mean of 125 C is not flagged as extrapolated, and one just above it is} {
    set net [dict get $sample x4_m4_300]
    set layer [ovenwire::stack::net_layer $stack M4]
    lmap mean {125.0 125.001} {
        set text [ovenwire::parasitics::spef_text x4_m4_300 ss $net $layer [dict replace [dict get $solution net] mean $mean] hot $build]
        regexp -line {extrapolated\): (\S+)$} $text - flag
        set flag
    }
} {no yes}

test spef-8 {the *CAP entries are numbered 1 to 41 and the *RES entries 1 to 40, in order} {
    set section ""
    set numbers [dict create cap {} res {}]
    foreach line [split [slurp [file join $spef x1_m3_100.spef]] \n] {
        if {$line in {*CAP *RES *END}} {
            set section [string tolower [string range $line 1 end]]
        } elseif {$section in {cap res} && $line ne ""} {
            dict lappend numbers $section [lindex $line 0]
        }
    }
    set expected [dict create cap {} res {}]
    for {set k 1} {$k <= 41} {incr k} {
        dict lappend expected cap $k
        if {$k <= 40} {
            dict lappend expected res $k
        }
    }
    list [expr {[dict get $numbers cap] eq [dict get $expected cap]}] [expr {[dict get $numbers res] eq [dict get $expected res]}]
} {1 1}

# setRC.tcl gives M4 2.03083e-2 kohm/um and 1.89434e-1 fF/um, M3 3.63251e-2 kohm/um and 1.53955e-1 fF/um
test spef-9 {the layer comment gives setRC.tcl's resistance in ohm/um and capacitance in fF/um, the length, T_ref and beta} {
    list [regexp -inline -line {^// Layer .*$} [slurp [file join $spef x4_m4_300.spef]]] \
        [regexp -inline -line {^// Layer .*$} [slurp [file join $spef x1_m3_100.tref.spef]]]
} {{{// Layer M4, 300 um, 20.3083 ohm/um and 0.189434 fF/um at 25 C, beta 0.0043 per C; pin capacitances are left to the Liberty}} {{// Layer M3, 100 um, 36.3251 ohm/um and 0.153955 fF/um at 25 C, beta 0.0043 per C; pin capacitances are left to the Liberty}}}

# Two sections of 1 kohm and 2 kohm over nodes of 1, 2 and 3 fF with a 0.5 fF pin:
# 1 x (2 + 3 + 0.5) + 2 x (3 + 0.5) = 12.5 ps, and the driver node's 1 fF counts for nothing
test elmore-1 {the Elmore delay to the load pin sums each resistance times the capacitance beyond it, the pin's with it} {
    list [ovenwire::parasitics::elmore {resistances {1 2} capacitances {1 2 3}} 0.5] \
        [ovenwire::parasitics::elmore {resistances {1 2} capacitances {9 2 3}} 0.5] \
        [ovenwire::parasitics::elmore {resistances {2 1} capacitances {1 2 3}} 0.5]
} {12.5 12.5 14.5}

# Node names, node capacitances in fF and section resistances in kohm of a one-net SPEF whose
# resistors run in *CAP order from the first node to the last
proc spef_line {path} {
    set text [slurp $path]
    foreach unit {{*C_UNIT 1 FF} {*R_UNIT 1 KOHM}} {
        if {[string first "\n$unit\n" $text] < 0} {
            error "$path: no '$unit' line"
        }
    }
    set rows [spef_rows $path]
    set nodes {}
    set capacitances {}
    set row 0
    foreach entry [dict get $rows cap] {
        incr row
        lassign $entry node value
        lappend nodes $node
        lappend capacitances [ovenwire::values::positive $value "$path: *CAP row $row ($node)"]
    }
    set resistances {}
    set row 0
    foreach entry [dict get $rows res] {
        incr row
        lassign $entry from to value
        if {$from ne [lindex $nodes [expr {$row - 1}]] || $to ne [lindex $nodes $row]} {
            error "$path: *RES row $row runs from $from to $to, not between *CAP nodes $row and [expr {$row + 1}]"
        }
        lappend resistances [ovenwire::values::positive $value "$path: *RES row $row ($from to $to)"]
    }
    if {[llength $resistances] == 0 || [llength $resistances] != [llength $nodes] - 1} {
        error "$path: [llength $resistances] resistors between [llength $nodes] nodes"
    }
    return [dict create nodes $nodes capacitances $capacitances resistances $resistances]
}

# Deck of the line driven by a 0 to 1 V step of 0.01 ps at its first node and open at its last.
# The pi form keeps the SPEF's node capacitances. The far form puts each section's whole
# capacitance on its far node, section k holding twice node k-1's less section k-1's.
proc line_deck {path line form} {
    set capacitances [dict get $line capacitances]
    set count [llength [dict get $line resistances]]
    if {$form eq "far"} {
        set section 0.0
        set moved [list 0.0]
        foreach capacitance [lrange $capacitances 0 end-1] {
            set section [expr {2.0 * $capacitance - $section}]
            lappend moved $section
        }
        set capacitances $moved
    }

    # Hold ngspice's own error far below the 0.1 % checked
    set lines [list "* [dict get $line file]: $count sections, $form form, from a step into [lindex [dict get $line nodes] 0]" \
        ".option klu method=gear reltol=1e-6 abstol=1e-15 vntol=1e-9" \
        "vstep n0 0 pwl(0 0 1p 0 1.01p 1)"]
    set k 0
    foreach resistance [dict get $line resistances] {
        incr k
        lappend lines [format "r%d n%d n%d %.9g" $k [expr {$k - 1}] $k [expr {$resistance * 1e3}]]
    }
    set k 0
    foreach capacitance $capacitances {
        if {$capacitance > 0} {
            lappend lines [format "c%d n%d 0 %.9g" $k $k [expr {$capacitance * 1e-15}]]
        }
        incr k
    }
    set stop [expr {2.0 * [total [dict get $line resistances]] * [total $capacitances]}]
    lappend lines [format ".tran 0.01p %.6gp 0 0.05p" $stop] \
        "* Both times run from the step's own 50 % point" \
        ".meas tran t50 trig v(n0) val=0.5 rise=1 targ v(n$count) val=0.5 rise=1" \
        ".meas tran t90 trig v(n0) val=0.5 rise=1 targ v(n$count) val=0.9 rise=1" \
        ".end"
    return [ovenwire::files::write $path [join $lines \n]\n]
}

# Times of the far end to 50 % and 90 % in ps in each form, run in ngspice
proc line_times {spef_path forms} {
    set line [dict merge [spef_line $spef_path] [dict create file [file tail $spef_path]]]
    set decks [dict create]
    foreach form $forms {
        dict set decks $form [line_deck [file join $::folder line $form.sp] $line $form]
    }
    set statuses [ovenwire::pool::run [dict values $decks] [file join $::folder line pool] "line runs"]
    set times [dict create]
    dict for {form deck} $decks {
        set found [ovenwire::deck::measures [ovenwire::pool::log $deck [dict get $statuses $deck]] {t50 t90}]
        dict set times $form [list [expr {[dict get $found t50] * 1e12}] [expr {[dict get $found t90] * 1e12}]]
    }
    return $times
}

# Far end of a distributed RC line, open there, a time t after a unit step, by the series over
# odd n; with 200 terms (n to 399) every term left out is below exp(-19000) from RC/20 on
proc distributed_step {rc t terms} {
    set pi [expr {acos(-1.0)}]
    set sum 0.0
    for {set k 0} {$k < $terms} {incr k} {
        set n [expr {2 * $k + 1}]
        set sum [expr {$sum + ($k % 2 ? -1.0 : 1.0) / $n * exp(-$n * $n * $pi * $pi * $t / (4.0 * $rc))}]
    }
    return [expr {1.0 - 4.0 / $pi * $sum}]
}

# Time at which the distributed line's far end reaches a level, by bisection from RC/20 to 10 RC
proc distributed_crossing {rc level} {
    set low [expr {$rc / 20.0}]
    set high [expr {10.0 * $rc}]
    for {set halving 0} {$halving < 80} {incr halving} {
        set middle [expr {($low + $high) / 2.0}]
        if {[distributed_step $rc $middle 200] < $level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Relative miss of each form's 50 % and 90 % times against the distributed line of the same R and C
proc line_misses {spef_path forms} {
    set line [spef_line $spef_path]
    set rc [expr {[total [dict get $line resistances]] * [total [dict get $line capacitances]]}]
    set exact [lmap level {0.5 0.9} {distributed_crossing $rc $level}]
    set misses [dict create]
    dict for {form times} [line_times $spef_path $forms] {
        dict set misses $form [lmap time $times hand $exact {expr {$time / $hand - 1.0}}]
        puts [format "%s form: 50 %% at %.4f ps, 90 %% at %.4f ps; distributed %.4f and %.4f ps (RC %.4f ps); misses %+.4f %% and %+.4f %%" \
            $form {*}$times {*}$exact $rc {*}[lmap miss [dict get $misses $form] {expr {100.0 * $miss}}]]
    }
    return [list $rc $exact $misses]
}

# The first term alone gives 0.3788 RC and 1.0311 RC, and the second moves the first
# to 0.3787 RC
test spef-6 {ngspice on the 40 pi sections of x4_m4_300's T_ref SPEF gives the distributed line's 50 % and 90 % times to 0.1 %} {
    puts "running the T_ref SPEF of x4_m4_300 as a line in ngspice"
    lassign [line_misses [file join $spef x4_m4_300.tref.spef] pi] rc exact misses
    list [format %.4f [expr {[lindex $exact 0] / $rc}]] [format %.4f [expr {[lindex $exact 1] / $rc}]] \
        {*}[lmap miss [dict get $misses pi] {expr {abs($miss) < 1e-3}}]
} {0.3787 1.0311 1 1}

# With each section's c at its far node the Elmore delay grows by RC/(2N), which is 1/N = 2.5 %
# of RC/2 at N = 40, and the 50 % and 90 % times follow it
test spef-7 {the same sections with each c at its far node miss by more than the pi sections, and by 2 % to 3 % at 50 % and 90 %} {
    puts "running the line with each section's c at its far node"
    lassign [line_misses [file join $spef x4_m4_300.tref.spef] {pi far}] rc exact misses
    lmap pi [dict get $misses pi] far [dict get $misses far] {
        list [expr {abs($far) > abs($pi)}] [expr {$far > 0.02 && $far < 0.03}]
    }
} {{1 1} {1 1}}

# A self-consistency test: the file's factors are the model's own, which tests/nets.test derate-1
# holds to a hand calculation and the ladder check to ngspice. The hot wire shields the driver, so
# each factor lies between 1 and the Elmore ratio (1 + beta T_mean) / (1 + beta T_ref).
test derate-1 {each edge's factor of x4_m4_300 in the ss derate file is the model's third-order arrival change over its T_ref wire delay} {
    set found [dict get [derate_lines [file join $build derate ss.tcl]] x4_m4_300]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty ss]]
    set fits [ovenwire::nets::fits ss $build]
    set net [ovenwire::nets::loaded [dict get $sample x4_m4_300] [ovenwire::nets::library ss $build]]
    set model [ovenwire::nets::model $stack $net $solution $header $fits]
    set elmore [expr {(1 + 4.3e-3 * [dict get $solution net mean]) / (1 + 4.3e-3 * 25.0)}]
    set checks {}
    foreach edge {rise fall} {
        set figures [dict get $model edges $edge]
        set hand [expr {1.0 + ([dict get $figures third delay] - [dict get $figures reference delay]) \
            / ([dict get $figures reference delay] - [dict get $figures reference pin])}]
        set factor [dict get $found late $edge]
        lappend checks [expr {abs($factor - $hand) < 1e-8}] [expr {$factor > 1.0 && $factor < $elmore}]
    }
    lappend checks [expr {[dict get $found late rise] != [dict get $found late fall]}]
} {1 1 1 1 1}

test derate-2 {every sample net has a -late and an -early line for each edge, the same factor in both, and the closing check lists every net with its driver and load cells and Elmore delays} {
    set path [file join $build derate ss.tcl]
    set found [derate_lines $path]
    set uneven {}
    dict for {name lines} $found {
        if {[lsort [dict keys $lines]] ne {early late} || [dict get $lines late] ne [dict get $lines early]
                || [lsort [dict keys [dict get $lines late]]] ne {fall rise}} {
            lappend uneven $name
        }
    }
    regexp -line {^\}\} (.*)$} [slurp $path] - arguments
    lassign $arguments listed drivers share
    set wrong {}
    dict for {name entry} $listed {
        if {[dict get $entry driver] ne [dict get $sample $name driver] || [dict get $entry load] ne [dict get $sample $name load]
                || [lsort [dict keys $entry]] ne {driver elmore_fall elmore_rise load}} {
            lappend wrong $name
        }
    }
    set text [slurp $path]
    list [expr {[lsort [dict keys $found]] eq [lsort [dict keys $sample]]}] $uneven [expr {[lsort [dict keys $listed]] eq [lsort [dict keys $sample]]}] \
        $wrong [lsort $drivers] $share \
        [regexp -line "^# Load this file only with the nets' NET.tref.spef files in $spef, whose sections are all at T_ref.$" $text] \
        [regexp -line {^# Never load it with NET.spef, whose sections are already hot} $text]
} {1 {} 1 {} {ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R} 1e-5 1 1}

test derate-3 {a factor or Elmore delay that is not a positive finite number, a missing edge, or a driver or load missing or of the wrong role is refused, naming the net} -body {
    set good {driver ICGx4_ASAP7_75t_R load DLLx1_ASAP7_75t_R elmore {rise 10.5 fall 10.6}}
    set found [lmap factor {NaN 0 -1.2 1.2x} {
        catch {ovenwire::parasitics::derate_text ss $build [dict create x4_m4_300 [dict merge $good {rise 1.29 fall 1.28}] \
            a [dict merge $good [list rise 1.2 fall $factor]]]} message
        set message
    }]
    foreach derate [list [dict merge $good {rise 1.2}] [dict merge $good {rise 1.2 fall 1.2 elmore {rise 10.5}}] \
            [dict merge $good {rise 1.2 fall 1.2 elmore {rise 10.5 fall 0}}] [dict merge $good {rise 1.2 fall 1.2 driver DFFHQNx1_ASAP7_75t_R}] \
            [dict remove [dict merge $good {rise 1.2 fall 1.2}] driver] [dict merge $good {rise 1.2 fall 1.2 load ICGx1_ASAP7_75t_R}] \
            [dict merge $good {rise 1.2 fall 1.2 load INVx1_ASAP7_75t_R}] [dict remove [dict merge $good {rise 1.2 fall 1.2}] load]] {
        catch {ovenwire::parasitics::derate_text ss $build [dict create a $derate]} message
        lappend found $message
    }
    set found
} -result {{net a: fall derate is 'NaN', not a finite number} {net a: fall derate is '0', not positive} {net a: fall derate is '-1.2', not positive} {net a: fall derate is '1.2x', not a number} {net a: no fall derate} {net a: no fall Elmore delay} {net a: fall Elmore delay is '0', not positive} {net a: driver DFFHQNx1_ASAP7_75t_R is not a gating driver} {net a: no driver cell} {net a: load ICGx1_ASAP7_75t_R is not a load cell} {net a: load INVx1_ASAP7_75t_R is not a load cell} {net a: no load cell}}

# The T_ref SPEF's Elmore delay with the Liberty's CLK capacitance of DLLx1 for each edge
test derate-4 {the closing check carries each net's T_ref Elmore delay to the load pin with the load's pin capacitance of each edge} {
    set path [file join $build derate ss.tcl]
    regexp -line {^\}\} (.*)$} [slurp $path] - arguments
    set entry [dict get [lindex $arguments 0] x4_m4_300]
    set network [spef_line [file join $spef x4_m4_300.tref.spef]]
    set net [ovenwire::nets::loaded [dict get $sample x4_m4_300] [ovenwire::nets::library ss $build]]
    lmap edge {rise fall} {
        set pin [expr {[dict get $net load_capacitance $edge] * 1e15}]
        set hand 0.0
        set k 0
        foreach resistance [dict get $network resistances] {
            incr k
            set hand [expr {$hand + $resistance * ([total [lrange [dict get $network capacitances] $k end]] + $pin)}]
        }
        expr {abs([dict get $entry elmore_$edge] - $hand) <= 1e-8 * $hand}
    }
} {1 1}

test verilog-1 {the netlist of x1_m3_100 ties ENA high and the other inputs low, and leaves the load's output open} {
    lrange [split [slurp [file join $build sta ss x1_m3_100.v]] \n] 2 end
} [list "module x1_m3_100 (clk);" "  input clk;" "  wire x1_m3_100;" "" \
    "  ICGx1_ASAP7_75t_R gate (.ENA(1'b1), .SE(1'b0), .CLK(clk), .GCLK(x1_m3_100));" \
    "  SDFHx1_ASAP7_75t_R load (.CLK(x1_m3_100), .SE(1'b0), .D(1'b0), .SI(1'b0), .QN());" "endmodule" ""]

test verilog-2 {a net name that SPEF, Verilog or Tcl would need to escape is refused} -body {
    ovenwire::parasitics::verilog_text x4-m4 ss [dict get $sample x4_m4_300] $build
} -returnCodes error -result {net 'x4-m4': the name is not a plain identifier, which SPEF, Verilog and OpenSTA's Tcl all read unescaped}

test verilog-3 {a netlist port that the cells table does not list is refused, naming the net and the file} -body {
    set odd [file join $folder odd]
    ovenwire::files::write [file join $odd netlist ICGx4_ASAP7_75t_R.sp] [slurp [file join $netlists ICGx4_ASAP7_75t_R.sp]]
    ovenwire::files::write [file join $odd netlist DLLx1_ASAP7_75t_R.sp] \
        [regsub -line -nocase {^(\.subckt DLLx1_ASAP7_75t_R .*)$} [slurp [file join $netlists DLLx1_ASAP7_75t_R.sp]] {\1 RN}]
    ovenwire::parasitics::verilog_text x4_m4_300 ss [dict get $sample x4_m4_300] $odd
} -returnCodes error -match glob -result {net x4_m4_300: */odd/netlist/DLLx1_ASAP7_75t_R.sp gives DLLx1_ASAP7_75t_R the port RN, which the cells table lists as neither input nor output}

test refuse-1 {nets with no thermal solution fail the stage by name, and no file of the corner is left, nor the SDF of an earlier sta run} -body {
    set failing [make_build failing $cells tt]
    foreach path {spef/tt/a.spef spef/tt/a.tref.spef sta/tt/a.v sta/tt/sta.csv derate/tt.tcl sdf/tt/a.sdf} {
        ovenwire::files::write [file join $failing $path] "an earlier run\n"
    }
    set rows {
        a ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M4 300 120 9.95e9
        on_m8 ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M8 25 15 9.95e9
        runaway ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 25 15 1e13
    }
    lassign [stage $failing [write_sample failing.tcl $rows] --corner tt] status output
    list $status [files_under [file join $failing spef]] [files_under [file join $failing sta]] [files_under [file join $failing derate]] \
        [files_under [file join $failing sdf]] $output
} -match glob -result {1 {} {} {} {} {parasitics: 2 of 3 nets at tt have no parasitics, so no file of tt is written:
net on_m8 at tt: a net cannot run on M8: the platform gives M8 no layer RC
net runaway at tt: thermal runaway on M4 at 1e+13 A/m2: *
ovenwire parasitics: 1 corners could not be written}}

test refuse-2 {a garbled profile fails naming the net and writes no SPEF} {
    set net [dict get $sample x4_m4_300]
    set layer [ovenwire::stack::net_layer $stack M4]
    set path [file join $folder garbled x4_m4_300.spef]
    set found {}
    foreach {key value} {amplitude 2x5 below Inf diffusion 0 mean NaN length 150e-6} {
        catch {ovenwire::parasitics::write_spef $path x4_m4_300 ss $net $layer [dict replace [dict get $solution net] $key $value] hot $build} message
        lappend found $message
    }
    catch {ovenwire::parasitics::write_spef $path x4_m4_300 ss $net $layer [dict remove [dict get $solution net] maximum] hot $build} message
    lappend found $message [file exists $path]
} [list {net x4_m4_300: profile amplitude is '2x5', not a number} {net x4_m4_300: profile below is 'Inf', not a finite number} \
    {net x4_m4_300: profile diffusion is '0', not positive} {net x4_m4_300: profile mean is 'NaN', not a finite number} \
    {net x4_m4_300: the profile is 150e-6 m long, the net 0.0003 m} {net x4_m4_300: the profile has no maximum} 0]

test refuse-3 {a sample net whose load has no netlist fails the stage by name, and no file of the corner is left} -body {
    set partial [make_build partial {ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R} tt]
    set rows {
        a ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M4 300 120 9.95e9
        b ICGx4_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 60 120 9.95e9
    }
    lassign [stage $partial [write_sample partial.tcl $rows] --corner tt] status output
    list $status [files_under [file join $partial spef]] [files_under [file join $partial sta]] [files_under [file join $partial derate]] $output
} -match glob -result {1 {} {} {} {parasitics: 1 of 2 nets at tt have no parasitics, so no file of tt is written:
net b at tt: */partial/netlist/DFFHQNx1_ASAP7_75t_R.sp is missing; run the netlist stage for DFFHQNx1_ASAP7_75t_R
ovenwire parasitics: 1 corners could not be written}}

test refuse-4 {a corner with no library fails by its path, after the old files are removed} -body {
    set bare [make_build bare $cells {}]
    set old [ovenwire::files::write [file join $bare derate tt.tcl] "an earlier run\n"]
    lassign [stage $bare $sample_path --corner tt --net x4_m4_300] status output
    list $status [file exists $old] $output
} -match glob -result {1 0 {parasitics: */bare/lib/tt/ovenwire_tt.lib is missing; run the liberty stage first (make lib)
ovenwire parasitics: 1 corners could not be written}}

test refuse-5 {a corner with no driver fits fails by its path, since the derate needs the model, and leaves no file} -body {
    set unfitted [make_build unfitted $cells tt]
    file delete [file join $unfitted fit tt drivers.csv]
    set old [ovenwire::files::write [file join $unfitted derate tt.tcl] "an earlier run\n"]
    lassign [stage $unfitted $sample_path --corner tt --net x4_m4_300] status output
    list $status [file exists $old] [files_under [file join $unfitted spef]] $output
} -match glob -result {1 0 {} {parasitics: */unfitted/fit/tt/drivers.csv is missing; run the fit stage first (make drivers)
ovenwire parasitics: 1 corners could not be written}}

# The made-up library of tests/cases/parasitics_tiny.lib has scalar timing, so OpenSTA times the
# wire by its own reduction of the SPEF without a driver model in the way. The clock period is
# short because OpenSTA keeps arrivals in single precision, which near 1 ns rounds to 6e-5 ps.
proc sta_script {name spef derate} {
    set lines [list [list read_liberty $::tiny] [list read_verilog [file join $::build sta ss $name.v]] [list link_design $name] \
        [list read_spef [file join $::spef $spef]]]
    if {$derate} {
        lappend lines [list source [file join $::build derate ss.tcl]]
    }
    lappend lines "report_parasitic_annotation" "create_clock -name clk -period 20 \[get_ports clk\]" \
        "report_checks -unconstrained -fall_to \[get_pins load/CLK\] -digits 6"
    if {$derate} {
        lappend lines "unset_timing_derate" "report_checks -unconstrained -fall_to \[get_pins load/CLK\] -digits 6"
    }
    return [join $lines \n]\n
}

test sta-1 {OpenSTA links every net's netlist and reads its T_ref SPEF and the derate file with no warning, and applies F} -constraints sta -body {
    set derates [derate_lines [file join $build derate ss.tcl]]
    set failed {}
    dict for {name net} $sample {
        lassign [sta_run tref_$name [sta_script $name $name.tref.spef 1]] status log
        lassign [wire_delays $log] derated plain
        set expected [expr {$plain * [dict get $derates $name late fall]}]
        if {$status || [llength [warnings $log]] || ![string match "*Found 0 partially unannotated drivers.*" $log]
                || abs($derated - $expected) > 1e-5 * $expected} {
            lappend failed $name [warnings $log]
        }
    }
    set failed
} -result {}

test sta-2 {OpenSTA reads every net's hot SPEF with no warning} -constraints sta -body {
    set failed {}
    dict for {name net} $sample {
        lassign [sta_run hot_$name [sta_script $name $name.spef 0]] status log
        if {$status || [llength [warnings $log]] || [llength [wire_delays $log]] != 1} {
            lappend failed $name [warnings $log]
        }
    }
    set failed
} -result {}

test sta-3 {the derate file raises an error naming a driven net of the design that it does not list} -constraints sta -body {
    set other [ovenwire::files::write [file join $folder other.v] [string map {x4_m4_300 other_net} [slurp [file join $build sta ss x4_m4_300.v]]]]
    set script [join [list [list read_liberty $tiny] [list read_verilog $other] "link_design other_net" \
        [list source [file join $build derate ss.tcl]] "puts loaded"] \n]
    lassign [sta_run other $script] status log
    list $status [warnings $log] [string match *loaded* $log]
} -match glob -result {1 {{Error: *derate/ss.tcl has no derate line for other_net, which OpenSTA would time at 1.0}} 0}

test sta-4 {the check names the gating drivers' nets that the file lacks, and passes over a net that a flop drives} -constraints sta -body {
    set script [join [list [list read_liberty $tiny] [list read_verilog [file join $cases sta_two_flops.v]] "link_design sta_two_flops" \
        [list source [file join $build derate ss.tcl]] "puts loaded"] \n]
    lassign [sta_run two_flops $script] status log
    list $status [warnings $log]
} -match glob -result {1 {{Error: *derate/ss.tcl has no derate line for capture_clock, launch_clock, which OpenSTA would time at 1.0}}}

test sta-5 {a listed net with a second load is refused, naming it} -constraints sta -body {
    set text [slurp [file join $build sta ss x4_m4_300.v]]
    set second [regsub {(\n  DLLx1_ASAP7_75t_R load [^\n]*)} $text "\\1\n  DLLx1_ASAP7_75t_R second (.CLK(x4_m4_300), .D(1'b0), .Q());"]
    set path [ovenwire::files::write [file join $folder branched.v] $second]
    set script [join [list [list read_liberty $tiny] [list read_verilog $path] "link_design x4_m4_300" \
        [list source [file join $build derate ss.tcl]] "puts loaded"] \n]
    lassign [sta_run branched $script] status log
    list [string match "*second (.CLK(x4_m4_300)*" $second] $status [warnings $log]
} -match glob -result {1 1 {{Error: *derate/ss.tcl holds one factor for x4_m4_300, which drives more than one load}}}

test sta-6 {a session whose mode serves two corners is refused before any line is read} -constraints sta -body {
    set fast [ovenwire::files::write [file join $folder tiny_ff.lib] [string map {"library (parasitics_tiny)" "library (parasitics_tiny_ff)"} [slurp $tiny]]]
    set script [join [list "define_corners ss ff" [list read_liberty -corner ss $tiny] [list read_liberty -corner ff $fast] \
        [list read_verilog [file join $build sta ss x4_m4_300.v]] "link_design x4_m4_300" \
        [list source [file join $build derate ss.tcl]] "puts loaded"] \n]
    lassign [sta_run two_corners $script] status log
    list $status [warnings $log]
} -match glob -result {1 {{Error: *derate/ss.tcl holds one corner's derates, but mode default serves the scenes ss, ff; give each corner its own mode before sourcing its derate file}}}

test sta-7 {a listed net driven by another ICG cell than the one its factors are for is refused, naming the net and both cells} -constraints sta -body {
    set path [ovenwire::files::write [file join $folder recelled.v] [string map {ICGx4_ASAP7_75t_R ICGx1_ASAP7_75t_R} [slurp [file join $build sta ss x4_m4_300.v]]]]
    set script [join [list [list read_liberty $tiny] [list read_verilog $path] "link_design x4_m4_300" \
        [list read_spef [file join $spef x4_m4_300.tref.spef]] [list source [file join $build derate ss.tcl]] "puts loaded"] \n]
    lassign [sta_run recelled $script] status log
    list $status [warnings $log] [string match *loaded* $log]
} -match glob -result {1 {{Error: *derate/ss.tcl holds the factors of other driver or load cells: x4_m4_300 is driven by ICGx1_ASAP7_75t_R, not ICGx4_ASAP7_75t_R}} 0}

test sta-9 {a listed net loaded by another cell than the one its factors are for is refused, naming the net and both cells} -constraints sta -body {
    set path [ovenwire::files::write [file join $folder reloaded.v] [string map {DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R} [slurp [file join $build sta ss x4_m4_300.v]]]]
    set script [join [list [list read_liberty $tiny] [list read_verilog $path] "link_design x4_m4_300" \
        [list read_spef [file join $spef x4_m4_300.tref.spef]] [list source [file join $build derate ss.tcl]] "puts derate_sourced"] \n]
    lassign [sta_run reloaded $script] status log
    list $status [warnings $log] [string match *derate_sourced* $log]
} -match glob -result {1 {{Error: *derate/ss.tcl holds the factors of other driver or load cells: x4_m4_300 is loaded by DHLx1_ASAP7_75t_R, not DLLx1_ASAP7_75t_R}} 0}

test sta-10 {the derate file sourced before any SPEF, or under a delay calculator that keeps no Elmore model, says so rather than blaming a hot SPEF} -constraints sta -body {
    set found {}
    foreach {label lines} [list bare {} two_pole [list "set_delay_calculator dmp_ceff_two_pole" [list read_spef [file join $spef x4_m4_300.tref.spef]]]] {
        set script [join [list [list read_liberty [file join $build lib ss ovenwire_ss.lib]] [list read_verilog [file join $build sta ss x4_m4_300.v]] \
            "link_design x4_m4_300" {*}$lines [list source [file join $build derate ss.tcl]] "puts derate_sourced"] \n]
        lassign [sta_run unreduced_$label $script] status log
        lappend found $status [warnings $log] [string match *derate_sourced* $log]
    }
    set found
} -match glob -result {1 {{Error: *derate/ss.tcl finds no Elmore delay in OpenSTA for x4_m4_300 rise, x4_m4_300 fall; read each net's T_ref SPEF before this file, and time with a delay calculator that keeps the Elmore model of each net, such as the default dmp_ceff_elmore}} 0 1 {{Error: *derate/ss.tcl finds no Elmore delay in OpenSTA for x4_m4_300 rise, x4_m4_300 fall; read each net's T_ref SPEF before this file, *}} 0}

# At tt the hot SPEF of x1_m2_40 is the nearest to its T_ref one, 2.2e-4 of the Elmore delay above it
test sta-8 {the derate file sourced on a net's hot SPEF is refused at ss and tt, naming the net and edge, and on its T_ref SPEF is not} -constraints sta -body {
    set warm [make_build warm $cells tt]
    puts "running the parasitics stage on the sample at tt, and OpenSTA on each net's hot and T_ref SPEF with the derate file at ss and tt"
    lassign [stage $warm $sample_path --corner tt] status output
    if {$status} {
        error "the parasitics stage failed at tt: $output"
    }
    set found [dict create]
    foreach {corner folder_of} [list ss $build tt $warm] {
        dict for {name net} $sample {
            foreach {file pattern} [list $name.spef "*Error: *derate/$corner.tcl pairs with each net's T_ref SPEF only, and on a hot SPEF counts the heating twice: $name rise: an Elmore delay of * ps, against the T_ref SPEF's * ps; $name fall: *" \
                    $name.tref.spef "*Found 0 partially unannotated drivers.*"] {
                set script [join [list [list read_liberty [file join $folder_of lib $corner ovenwire_$corner.lib]] \
                    [list read_verilog [file join $folder_of sta $corner $name.v]] [list link_design $name] \
                    [list read_spef [file join $folder_of spef $corner $file]] [list source [file join $folder_of derate $corner.tcl]] \
                    "report_parasitic_annotation"] \n]
                lassign [sta_run ${corner}_$file $script] status log
                if {$file eq "$name.spef"} {
                    set verdict [expr {$status != 0 && [string match $pattern $log] ? "hot refused" : "hot passed"}]
                } else {
                    set verdict [expr {$status == 0 && ![llength [warnings $log]] && [string match $pattern $log] ? "tref passed" : "tref refused"}]
                }
                dict incr found "$corner $verdict"
            }
        }
    }
    set found
} -result {{ss hot refused} 31 {ss tref passed} 31 {tt hot refused} 31 {tt tref passed} 31}

removeDirectory parasitics_out
cleanupTests
