# Net sample and delay stage tests
source [file join [file dirname [info script]] common.tcl]

proc write_sample {name text} {
    set path [makeFile $text $name]
    return $path
}

# A made-up library of the load cells' CLK pins in the layout of the written one, rise and
# fall capacitance in fF for each cell, unequal between cells and edges
proc write_library {name pins} {
    set lines [list "/* Made-up load pins for the net tests */" "library (made_up_tt) \{" "  capacitive_load_unit (1,ff);"]
    foreach {cell values} $pins {
        lassign $values rise fall
        lappend lines "  cell ($cell) \{" "    pin (CLK) \{" "      direction : input;" "      clock : true;" \
            "      capacitance : [expr {max($rise, $fall)}];" "      rise_capacitance : $rise;" "      fall_capacitance : $fall;" \
            "    \}" "  \}"
    }
    lappend lines "\}"
    return [makeFile [join $lines \n] $name]
}
set load_pins {
    DFFHQNx1_ASAP7_75t_R {0.5874 0.6128} SDFHx1_ASAP7_75t_R {0.6421 0.6633}
    DLLx1_ASAP7_75t_R {0.7311 0.6902} DHLx1_ASAP7_75t_R {0.7015 0.7248}
}
set library [write_library load_pins.lib $load_pins]

set sample_path [file join $cases nets.tcl]
set nets [dict map {name net} [ovenwire::nets::sample $sample_path] {ovenwire::nets::loaded $net $library}]
set stack [ovenwire::stack::load]

set good_head "namespace eval ovenwire::sample {}"

# A made-up fit of both drivers, unequal between edges and slews
set params {t0 10e-12 delta0 5e-12 k 2.6e3 rs 3900.0 cp 0.3e-15}
set fits [dict create]
foreach driver {ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R} scale {1.0 0.25} {
    foreach edge {rise fall} edge_scale {1.0 0.8} {
        foreach slew {5 320} slew_shift {0.0 20e-12} {
            dict set fits $driver $edge $slew params [dict create t0 [expr {10e-12 + $slew_shift}] delta0 5e-12 \
                k [expr {2.6e3 * $scale}] rs [expr {3900.0 * $scale * $edge_scale}] cp [expr {0.3e-15 / $scale}]]
        }
    }
}

test sample-1 {the sample covers each driver, each load cell and layers M2 to M7} {
    set drivers {}
    set loads {}
    set layers {}
    dict for {name net} $nets {
        lappend drivers [dict get $net driver]
        lappend loads [dict get $net load]
        lappend layers [dict get $net layer]
    }
    list [dict size $nets] [lsort -unique $drivers] [llength [lsort -unique $loads]] [lsort -unique $layers]
} {31 {ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R} 4 {M2 M3 M4 M5 M6 M7}}

test sample-2 {every sample net, with the made-up load pins, lies inside its driver's slew and load axes} {
    set outside {}
    dict for {name net} $nets {
        set layer [ovenwire::stack::net_layer $stack [dict get $net layer]]
        set pin [tcl::mathfunc::max {*}[dict values [dict get $net load_capacitance]]]
        set load [expr {([dict get $layer c] * [dict get $net length] + $pin) * 1e15}]
        if {[catch {ovenwire::characterise::inside [dict get $net driver] [expr {[dict get $net slew] * 1e12}] $load}]} {
            lappend outside $name
        }
    }
    set outside
} {}

test sample-3 {a missing sample fails} -body {
    ovenwire::nets::sample [file join $cases no_such_sample.tcl]
} -returnCodes error -match glob -result {net sample * is missing}

test sample-4 {a garbled length fails} -body {
    ovenwire::nets::sample [write_sample garbled.tcl "$good_head\nset ovenwire::sample::nets {a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 2x5 15 9.95e9}"]
} -returnCodes error -match glob -result {*net a has length '2x5', not a positive number}

test sample-5 {a driver with no entry fails} -body {
    ovenwire::nets::sample [write_sample driver.tcl "$good_head\nset ovenwire::sample::nets {a ICGx2_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 25 15 9.95e9}"]
} -returnCodes error -match glob -result {*net a names driver ICGx2_ASAP7_75t_R, which is not a characterised driver}

test sample-6 {a short row fails} -body {
    ovenwire::nets::sample [write_sample short.tcl "$good_head\nset ovenwire::sample::nets {a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 25 15}"]
} -returnCodes error -match glob -result {*not whole rows of seven fields}

test sample-8 {a length of NaN or Inf fails, naming the net} {
    lmap value {NaN Inf -Inf} {
        catch {ovenwire::nets::sample [write_sample nan.tcl "$good_head\nset ovenwire::sample::nets {a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 $value 15 9.95e9}"]} message
        string match "*net a has length '$value', not a positive number" $message
    }
} {1 1 1}

test sample-9 {a zero or negative length, slew or density fails} {
    set found {}
    foreach {field row} {
        length {a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 0 15 9.95e9}
        length {a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 -25 15 9.95e9}
        slew {a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 25 0 9.95e9}
        density {a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 25 15 0}
        density {a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 25 15 -1e9}
    } {
        catch {ovenwire::nets::sample [write_sample zero.tcl "$good_head\nset ovenwire::sample::nets {$row}"]} message
        lappend found [string match "*net a has $field *not a positive number" $message]
    }
    set found
} {1 1 1 1 1}

test sample-10 {a slew on either end of the driver's axis is taken, and one just past either end fails} {
    set found {}
    foreach slew {5 320 4.99 320.01} {
        lappend found [catch {ovenwire::nets::sample [write_sample slew.tcl "$good_head\nset ovenwire::sample::nets {a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 25 $slew 9.95e9}"]} message]
    }
    lappend found [string match "*net a has slew 320.01 ps, off ICGx1_ASAP7_75t_R's slew axis (5 to 320 ps)" $message]
} {0 0 1 1 1}

test sample-11 {a load that is not one of the project's load cells fails, naming the net and the cell} {
    set found {}
    foreach load {ICGx1_ASAP7_75t_R DFFHQNx2_ASAP7_75t_R} {
        catch {ovenwire::nets::sample [write_sample load.tcl "$good_head\nset ovenwire::sample::nets {a ICGx1_ASAP7_75t_R $load M4 25 15 9.95e9}"]} message
        lappend found [string match "*load.tcl: net a names load $load, which is not one of the project's load cells" $message]
    }
    set found
} {1 1}

test sample-12 {a sample that does not read as Tcl fails, naming the file} -body {
    ovenwire::nets::sample [write_sample broken.tcl "namespace eval ovenwire::sample \{"]
} -returnCodes error -match glob -result {net sample *broken.tcl does not read: *}

test positions-1 {the profile ends on the length itself for every whole length from 1 to 600 um} {
    set past {}
    for {set um 1} {$um <= 600} {incr um} {
        set length [expr {$um * 1e-6}]
        set points [ovenwire::nets::positions $length 201]
        if {[lindex $points end] != $length || [llength $points] != 201 || [lindex $points 0] != 0} {
            lappend past $um
        }
    }
    set past
} {}

test positions-2 {a 40 um net, whose last point the old spacing put past the line, writes its profile} {
    set net [dict replace [dict get $nets x1_m4_25] name x1_m4_40 length 40e-6]
    set folder [makeDirectory profile_out]
    set path [ovenwire::nets::write_profile [file join $folder x1_m4_40.profile.csv] x1_m4_40 tt $net [ovenwire::nets::thermal $stack $net 25.0]]
    set last [lindex [split [string trim [slurp $path]] \n] end]
    removeDirectory profile_out
    lindex [split $last ,] 0
} 40

test model-5 {an effective capacitance past the driver's load axis fails, naming the net} -body {
    # 3000 um of M4 loads ICGx1 with about 100 fF against an axis that ends at 46.08 fF
    set net [dict replace [dict get $nets x1_m4_25] name long length 3000e-6]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    ovenwire::nets::model $stack $net [ovenwire::nets::thermal $stack $net 25.0] $header $fits
} -returnCodes error -match glob -result {net long: effective capacitance of the rise edge is * fF, off ICGx1_ASAP7_75t_R's load axis (0.72 to 46.08 fF)}

# The second simulation: the pi model and the lumped ceff behind the same source, in ngspice
test model-6 {the net's ceff and its pi model cross the header's 50 % point together in ngspice} {
    set net [dict get $nets x4_m4_300]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set model [ovenwire::nets::model $stack $net [ovenwire::nets::thermal $stack $net 25.0] $header $fits]
    set found {}
    set folder [makeDirectory ceff_net]
    foreach edge {rise fall} {
        set edge_model [dict get $model edges $edge]
        set ceff [dict get $edge_model effective ceff]
        set ramp [dict get $edge_model ramp]
        set deck [ovenwire::ceff::check_deck [file join $folder $edge.sp] [dict get $edge_model params rs] \
            [dict get $edge_model params cp] [dict get $edge_model pi] $ceff $ramp 0.7]
        set statuses [ovenwire::pool::run [list $deck] [file join $folder pool] "ceff $edge"]
        set times [ovenwire::ceff::read_check [ovenwire::pool::log $deck [dict get $statuses $deck]]]

        # Compare delays after the source's own 50 % point
        set start [expr {$ramp / 2.0}]
        set pin_pi [expr {[dict get $times pin_pi] - $start}]
        set pin_lumped [expr {[dict get $times pin_lumped] - $start}]
        lappend found [expr {abs($pin_lumped - $pin_pi) <= 0.01 * $pin_pi}]
    }
    removeDirectory ceff_net
    set found
} {1 1}

test stage-1 {a net that the thermal stage refuses fails the stage by name and leaves no old profile} -body {
    set folder [makeDirectory stage_out]
    set sample [write_sample stage_sample.tcl "$good_head\nset ovenwire::sample::nets {a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M9 25 15 9.95e9}"]
    set old [ovenwire::files::write [file join $folder build nets tt a.profile.csv] "# an earlier run\n"]
    set status [catch {exec [info nameofexecutable] [file join $::root bin ovenwire] thermal --corner tt \
        --sample $sample --build [file join $folder build] 2>@1} output]
    list $status [file exists $old] $output
} -cleanup {
    removeDirectory stage_out
} -match glob -result {1 0 {thermal: net a at tt: a net cannot run on M9: the platform gives M9 no layer RC*ovenwire thermal: 1 nets could not be written*}}

test sample-7 {a net on M8 is refused with the reason} -body {
    set net [dict replace [dict get $nets x1_m4_25] layer M8]
    ovenwire::nets::thermal $stack $net 25.0
} -returnCodes error -result {a net cannot run on M8: the platform gives M8 no layer RC}

# For a symmetric profile eta and lambda equal their uniform values at the mean temperature,
# so the Elmore ratio is (1 + beta T_mean) / (1 + beta T_ref)
test elmore-1 {the Elmore ratio against a hand calculation from the mean temperature, at ss} {
    set net [dict get $nets x4_m4_300]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty ss]]
    set solution [ovenwire::nets::thermal $stack $net 100.0]
    set model [ovenwire::nets::integrals $stack $net $solution]
    set mean [dict get $solution net mean]
    set hand [expr {(1 + 4.3e-3 * $mean) / (1 + 4.3e-3 * 25.0)}]
    list [format %.4f [dict get $model elmore_ratio]] [expr {abs(([dict get $model elmore_ratio] - 1) - ($hand - 1)) < 1e-5}]
} {1.2917 1}

test elmore-2 {at ff the Elmore ratio falls below 1, as the hand calculation gives} {
    set net [dict get $nets x4_m4_300]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty ff]]
    set solution [ovenwire::nets::thermal $stack $net 0.0]
    set model [ovenwire::nets::integrals $stack $net $solution]
    set hand [expr {(1 + 4.3e-3 * [dict get $solution net mean]) / (1 + 4.3e-3 * 25.0)}]
    list [format %.4f [dict get $model elmore_ratio]] [expr {abs([dict get $model elmore_ratio] - $hand) < 1e-5}]
} {0.9034 1}

test uniform-1 {a uniform solution holds its temperature at both ends and the middle, and refuses a garbled one} -body {
    set net [dict get $nets x4_m4_300]
    set uniform [dict get [ovenwire::thermal::uniform [ovenwire::nets::thermal $stack $net 100.0] 25.0] net]
    set found [lmap x {0.0 150e-6 300e-6} {format %.9f [ovenwire::thermal::temperature $uniform $x]}]
    lappend found [dict get $uniform mean] [dict get $uniform extrapolated]
    catch {ovenwire::thermal::uniform [ovenwire::nets::thermal $stack $net 100.0] 2x5} message
    lappend found $message
} -result {25.000000000 25.000000000 25.000000000 25.0 0 {uniform wire temperature is '2x5', not a number}}

# Hot arrival 130 ps, T_ref arrival 120 ps and T_ref pin 60 ps: 1 + 10 / 60
test derate-1 {the net derate against a hand calculation, and below 1 when the hot arrival is the earlier} {
    list [format %.6f [ovenwire::nets::wire_derate 130e-12 120e-12 60e-12 "net a rise"]] \
        [format %.6f [ovenwire::nets::wire_derate 120e-12 130e-12 70e-12 "net a rise"]]
} {1.166667 0.833333}

test derate-2 {a T_ref wire delay of zero or less, or a value that is not a finite number, is refused, naming the net} {
    set found {}
    foreach values {{130e-12 120e-12 120e-12} {130e-12 120e-12 121e-12} {130e-12 NaN 60e-12} {130e-12 120e-12 6x0}} {
        catch {ovenwire::nets::wire_derate {*}$values "net a rise"} message
        lappend found $message
    }
    set found
} {{net a rise: the T_ref wire delay is 0 ps, not positive, so no net derate can carry the change} {net a rise: the T_ref wire delay is -1 ps, not positive, so no net derate can carry the change} {net a rise: T_ref delay is 'NaN', not a finite number} {net a rise: T_ref pin delay is '6x0', not a number}}

# The hotter wire shields its driver, whose pin then arrives earlier, so the arrival moves by less
# than the Elmore ratio would move the wire delay
test derate-3 {at ss the net derate lies between 1 and the Elmore ratio, and each edge has its own} {
    set net [dict get $nets x1_m4_150]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty ss]]
    set model [ovenwire::nets::model $stack $net [ovenwire::nets::thermal $stack $net 100.0] $header $fits]
    set rise [dict get $model edges rise]
    list [expr {[dict get $rise derate] > 1.0 && [dict get $rise derate] < [dict get $model elmore_ratio]}] \
        [expr {[dict get $rise reference pin] > [dict get $rise pin delay]}] \
        [expr {[dict get $rise derate] != [dict get $model edges fall derate]}]
} {1 1 1}

test model-1 {the aware moments exceed the reference ones when the wire is hotter than 25 C} {
    set net [dict get $nets x1_m5_60]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty ss]]
    set model [ovenwire::nets::model $stack $net [ovenwire::nets::thermal $stack $net 100.0] $header $fits]
    set rise [dict get $model edges rise]
    list [expr {[dict get $rise hot b1] > [dict get $rise cold b1]}] [dict get $rise second model] [dict get $model three sections] \
        [dict get $rise effective converged]
} {1 second_order three 1}

# The walk of the 200 sections and Eqs. 18 and 19 give the same b1 and b2 on a symmetric profile,
# and the truncated second-order form runs late of the third-order one on a long line
test third-1 {the third-order b1 and b2 agree with Eqs. 18 and 19, b3 is positive, and the second-order delay is the later} {
    set net [dict get $nets x4_m4_300]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty ss]]
    set model [ovenwire::nets::model $stack $net [ovenwire::nets::thermal $stack $net 100.0] $header $fits]
    set found {}
    foreach edge {rise fall} {
        set figures [dict get $model edges $edge]
        lappend found [expr {abs([dict get $figures line b1] / [dict get $figures hot b1] - 1.0) < 1e-6}] \
            [expr {abs([dict get $figures line b2] / [dict get $figures hot b2] - 1.0) < 1e-4}] [expr {[dict get $figures line b3] > 0}] \
            [dict get $figures third model] [expr {[dict get $figures second delay] > [dict get $figures third delay]}]
    }
    set found
} {1 1 1 third_order 1 1 1 1 third_order 1}

# A build holding a stand-in of each file that a net's model records
proc model_inputs_build {build net} {
    dict for {key path} [ovenwire::nets::model_inputs $net tt $build] {
        if {[string match */* $key] && ![file exists $path]} {
            ovenwire::files::write $path "# stand-in of $key\n"
        }
    }
    return $build
}

test third-2 {the model file holds the third-order coefficients and figures of each edge beside the second-order ones} {
    set net [ovenwire::nets::loaded [dict get $nets x1_m4_60] [file join $cases parasitics_tiny.lib]]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set solution [ovenwire::nets::thermal $stack $net 25.0]
    set path [file join [makeDirectory third_out] x1_m4_60.model.csv]
    ovenwire::nets::write_model $path x1_m4_60 tt $net $solution [ovenwire::nets::model $stack $net $solution $header $fits] \
        [model_inputs_build [file join [file dirname $path] build] $net]
    set keys [lmap line [split [slurp $path] \n] {lindex [split $line ,] 0}]
    removeDirectory third_out
    lmap key {b1_third_rise b2_third_rise b3_third_fall delay_third_order_rise slew_third_order_fall delay_second_order_rise delay_one_pole_fall derate_rise} {
        expr {$key in $keys}
    }
} {1 1 1 1 1 1 1 1}

test model-2 {each edge takes its own fitted Rs, interpolated at the net's slew} {
    set net [dict get $nets x4_m4_300]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set model [ovenwire::nets::model $stack $net [ovenwire::nets::thermal $stack $net 25.0] $header $fits]
    # 120 ps lies 115/315 of the way from 5 to 320 ps, so t0 is 10 + 20 * 115/315 ps
    list [format %.1f [dict get $model edges rise params rs]] [format %.1f [dict get $model edges fall params rs]] \
        [format %.4f [expr {[dict get $model edges rise params t0] * 1e12}]]
} [list 975.0 780.0 [format %.4f [expr {10 + 20 * 115.0 / 315}]]]

test model-3 {the net delay counts t0 and grows with a heavier effective capacitance} {
    set net [dict get $nets x1_m4_150]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set solution [ovenwire::nets::thermal $stack $net 25.0]
    set light [ovenwire::nets::model $stack $net $solution $header $fits]
    set heavy [ovenwire::nets::model $stack [dict replace $net load_capacitance {rise 10e-15 fall 10e-15}] $solution $header $fits]
    set rise [dict get $light edges rise]
    list [expr {[dict get $rise second delay] > [dict get $rise params t0]}] \
        [expr {[dict get $heavy edges rise effective ceff] > [dict get $rise effective ceff]}] \
        [expr {[dict get $heavy edges rise second delay] > [dict get $rise second delay]}]
} {1 1 1}

test model-4 {a driver with no fit fails} -body {
    set net [dict get $nets x1_m4_25]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    ovenwire::nets::model $stack $net [ovenwire::nets::thermal $stack $net 25.0] $header [dict remove $fits ICGx1_ASAP7_75t_R]
} -returnCodes error -result {net x1_m4_25: driver ICGx1_ASAP7_75t_R has no fit}

# Fits of ICGx1 at tt in a build: a stand-in characterisation and netlist, the made-up ramp fits of
# drivers_fits.csv, and a ramp behind 4 kohm with 0.3 fF at its pin as its current source, each with
# the record that its stage writes
proc icgx1_fits {build} {
    ovenwire::files::write [file join $build char tt ICGx1_ASAP7_75t_R.csv] "# characterisation\n"
    ovenwire::files::write [file join $build netlist ICGx1_ASAP7_75t_R.sp] "* stand-in netlist of ICGx1_ASAP7_75t_R\n"
    file mkdir [file join $build fit tt]
    file copy -force [file join $::cases drivers_fits.csv] [file join $build fit tt drivers.csv]
    record_fits [file join $build fit tt drivers.csv] tt $build
    set table [ramp_csm [file join $build csm tt ICGx1_ASAP7_75t_R.csv] ICGx1_ASAP7_75t_R 0.7 {rise 4000.0 fall 3000.0} 8.0 5.0]
    record_csm $table ICGx1_ASAP7_75t_R tt $build
    set source [dict create]
    foreach edge {rise fall} {
        foreach slew [dict get $ovenwire::cells::table ICGx1_ASAP7_75t_R slew] {
            dict set source $edge $slew {cp 0.3e-15 worst 0.1}
        }
    }
    ovenwire::drive::write_fits [dict create ICGx1_ASAP7_75t_R $source] [file join $build fit tt source.csv] tt \
        [ovenwire::drivers::fit_inputs tt $build ICGx1_ASAP7_75t_R 1]
    return $table
}

# A copied build whose characterisation was run again after the fit, while the original's was not
test fits-1 {a fit reads in a copy of its build, and a copy whose characterisation or current table changed after the fit is refused by its own file, whatever the times} -body {
    set folder [makeDirectory fits_out]
    set build [file join $folder build]
    icgx1_fits $build
    set copy [file join $folder copy]
    file copy $build $copy
    set found [list [dict keys [ovenwire::nets::fits tt $copy]] [dict keys [ovenwire::nets::sources tt $copy ICGx1_ASAP7_75t_R]]]
    set characterisation [file join $copy char tt ICGx1_ASAP7_75t_R.csv]
    ovenwire::files::write $characterisation "# characterisation run again\n"
    file mtime $characterisation [expr {[file mtime [file join $copy fit tt drivers.csv]] - 100}]
    catch {ovenwire::nets::fits tt $copy} message
    lappend found [string map [list $folder DIR] $message] [dict keys [ovenwire::nets::fits tt $build]]
    catch {ovenwire::nets::sources tt $copy ICGx1_ASAP7_75t_R} message
    lappend found [string map [list $folder DIR] $message]
} -cleanup {
    removeDirectory fits_out
} -result {ICGx1_ASAP7_75t_R ICGx1_ASAP7_75t_R {DIR/copy/fit/tt/drivers.csv is stale: its char/tt/ICGx1_ASAP7_75t_R.csv (DIR/copy/char/tt/ICGx1_ASAP7_75t_R.csv) has changed since it was written; run the fit stage again (make drivers)} ICGx1_ASAP7_75t_R {DIR/copy/fit/tt/source.csv is stale: its char/tt/ICGx1_ASAP7_75t_R.csv (DIR/copy/char/tt/ICGx1_ASAP7_75t_R.csv) has changed since it was written; run the fit stage again (make drivers)}}

# The gate's bound: 5 % of the ladder or 2 ps, whichever is larger, on either side
test gate-1 {a figure just inside the bound passes and just past fails, above and below, at 5 % and at the 2 ps floor} {
    lmap model {104.99 105.01 95.01 94.99 21.99 22.01 18.01 17.99} ladder {100 100 100 100 20 20 20 20} {
        dict get [ovenwire::nets::gate_figure $model $ladder] pass
    }
} {1 0 1 0 1 0 1 0}

# A build of one ICGx1 net at tt whose current source is a ramp behind 4 kohm, and a ladder made
# from the model's own figures: the rise 4 % late in delay, the fall 6 % late
proc gate_build {name {top 1.0}} {
    set build [file join [makeDirectory $name] build]
    set table [icgx1_fits $build]

    # Stall the rise at the given share of the swing: no current at or above it, so the final
    # current at the rail is still leakage and the table passes its check
    if {$top < 1.0} {
        set lines {}
        foreach line [split [string trimright [slurp $table] \n] \n] {
            set fields [split $line ,]
            if {[lindex $fields 1] eq "rise" && [lindex $fields 3] >= $top * 0.7 - 1e-9} {
                lset fields 5 [format %.9g [expr {min([lindex $fields 5], 0.0)}]]
            }
            lappend lines [join $fields ,]
        }
        ovenwire::files::write $table [join $lines \n]\n
        record_csm $table ICGx1_ASAP7_75t_R tt $build
        ovenwire::drive::write_fits [ovenwire::drive::read_fits [file join $build fit tt source.csv]] [file join $build fit tt source.csv] tt \
            [ovenwire::drivers::fit_inputs tt $build ICGx1_ASAP7_75t_R 1]
    }
    file mkdir [file join $build lib tt]
    file copy [write_library ${name}.lib {DFFHQNx1_ASAP7_75t_R {0.5874 0.6128}}] [file join $build lib tt ovenwire_tt.lib]

    # Write stand-in netlists, which the ladder file's record only checksums
    foreach cell {ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R} {
        ovenwire::files::write [file join $build netlist $cell.sp] "* stand-in netlist of $cell\n"
    }
    return $build
}

# A made-up ladder file at tt that records the sample's nets and the build's inputs as the ladder stage does
proc write_ladders {build sample rows} {
    set record [ovenwire::ladder::record $::stack [ovenwire::nets::sample $sample] tt $build]
    return [ovenwire::files::write [file join $build ladder tt ladder.csv] [ovenwire::ladder::file_text tt $record $rows]]
}

# Output of one check of bin/ovenwire on a build, with its exit status
proc check_run {part sample build} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin ovenwire] check --part $part --corner tt --sample $sample --build $build 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string map [list $build BUILD] $output]]
}

test gate-2 {the gate passes an edge within the bound and fails one past it, with a line for each} -body {
    set build [gate_build gate_out]
    set sample [write_sample gate_sample.tcl "$good_head\nset ovenwire::sample::nets {\n    a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 150 40 9.95e9\n}"]
    set net [ovenwire::nets::loaded [dict get [ovenwire::nets::sample $sample] a] [ovenwire::nets::library tt $build]]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set model [ovenwire::nets::model $stack $net [ovenwire::nets::thermal $stack $net 25.0] $header \
        [ovenwire::nets::fits tt $build] [ovenwire::nets::sources tt $build ICGx1_ASAP7_75t_R]]
    set rows {}
    foreach edge {rise fall} scale {1.04 1.06} {
        set source [dict get $model edges $edge source]
        set pin [expr {[dict get $source pin delay] * 1e12}]
        set far [expr {[dict get $source far delay] * 1e12}]
        set slew [expr {[dict get $source far slew] * 1e12}]
        # Hold the wire delay and the slew, and move the delay by moving both pins alike
        set shift [expr {$far * ($scale - 1.0)}]
        foreach wire {hot reference} {
            lappend rows [format "a,%s,%s,%.6f,%.6f,10,%.6f" $wire $edge [expr {$pin + $shift}] [expr {$far + $shift}] $slew]
        }
    }
    write_ladders $build $sample $rows
    set status [catch {exec [info nameofexecutable] [file join $::root bin ovenwire] check --part gate --corner tt --sample $sample --build $build 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set lines [split $output \n]
    list $status [llength $lines] [string match "PASS gate a tt rise: delay *" [lindex $lines 0]] [string match "FAIL gate a tt fall: delay *" [lindex $lines 1]] \
        [lindex $lines end]
} -cleanup {
    removeDirectory gate_out
} -result {1 3 1 1 {check: 1 failed}}

test gate-3 {a corner whose driver has no current source cannot run, and fails} -body {
    set build [gate_build gate_bare]
    file delete [file join $build fit tt source.csv]
    set sample [write_sample gate_bare.tcl "$good_head\nset ovenwire::sample::nets {\n    a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 25 15 9.95e9\n}"]
    set status [catch {exec [info nameofexecutable] [file join $::root bin ovenwire] check --part gate --corner tt --sample $sample --build $build 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status [string map [list $build BUILD] $output]
} -cleanup {
    removeDirectory gate_bare
} -result {1 {FAIL gate tt: the check could not run (BUILD/fit/tt/source.csv is missing; run the fit stage first (make drivers))
check: 1 failed}}

# A source that drives nothing above 80 % of the swing never brings the far node past 90 % in the window's doublings
test gate-4 {a net whose solve does not settle is a failed point of the gate, with its reason} -body {
    set build [gate_build gate_stuck 0.8]
    set sample [write_sample gate_stuck.tcl "$good_head\nset ovenwire::sample::nets {\n    a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 25 15 9.95e9\n}"]
    write_ladders $build $sample {a,hot,rise,30,32,10,12 a,hot,fall,30,32,10,12 a,reference,rise,30,32,10,12 a,reference,fall,30,32,10,12}
    set status [catch {exec [info nameofexecutable] [file join $::root bin ovenwire] check --part gate --corner tt --sample $sample --build $build 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
} -cleanup {
    removeDirectory gate_stuck
} -match glob -result {1 {FAIL gate a tt: the check could not run (net a rise: the current source gives no figures (the far node does not pass 0.9 in 6 doublings of the window))
check: 2 failed}}

test gate-5 {the gate and the ladder check refuse a ladder file of a net changed since, by the net} -body {
    set build [gate_build gate_stale]
    set sample [write_sample gate_stale.tcl "$good_head\nset ovenwire::sample::nets {\n    a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 25 15 9.95e9\n}"]
    write_ladders $build $sample {a,hot,rise,30,32,10,12 a,hot,fall,30,32,10,12 a,reference,rise,30,32,10,12 a,reference,fall,30,32,10,12}
    set fresh [lindex [check_run ladder $sample $build] 1]
    write_sample gate_stale.tcl "$good_head\nset ovenwire::sample::nets {\n    a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 26 15 9.95e9\n}"
    list [string match "PASS ladder a tt rise: *\nPASS ladder a tt fall: *\ncheck: 0 failed" $fresh] \
        {*}[concat [check_run gate $sample $build] [check_run ladder $sample $build]]
} -cleanup {
    removeDirectory gate_stale
} -result {1 1 {FAIL gate tt: the check could not run (BUILD/ladder/tt/ladder.csv is stale: net a was run as 'ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 2.4999999999999998e-5 1.5e-11 9950000000.0', but is now 'ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 2.6e-5 1.5e-11 9950000000.0'; run the ladder stage again)
check: 1 failed} 1 {FAIL ladder tt: the check could not run (BUILD/ladder/tt/ladder.csv is stale: net a was run as 'ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 2.4999999999999998e-5 1.5e-11 9950000000.0', but is now 'ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 2.6e-5 1.5e-11 9950000000.0'; run the ladder stage again)
check: 1 failed}}

# A T_ref far end 0.5 ps before its pin, on a wire whose 2 ps floor would have passed the derate
test gate-6 {the ladder check refuses a row whose far end is before its near end, by file, line and net} -body {
    set build [gate_build gate_early]
    set sample [write_sample gate_early.tcl "$good_head\nset ovenwire::sample::nets {\n    a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 25 15 9.95e9\n}"]
    write_ladders $build $sample {a,hot,rise,30,32,10,12 a,hot,fall,30,32,10,12 a,reference,rise,30,29.5,10,12 a,reference,fall,30,32,10,12}
    check_run ladder $sample $build
} -cleanup {
    removeDirectory gate_early
} -result {1 {FAIL ladder tt: the check could not run (BUILD/ladder/tt/ladder.csv line 20: net a, reference rise: the far-end delay of 29.5 ps is not after the near-end delay of 30 ps)
check: 1 failed}}

# 20 model runs, their profile and ramp forms in 3 s and their source solves in 5 s, are 0.15 s and
# 0.25 s a run, 0.4 s in all with the source solve 62.5 % of it; a ladder run of 1.6 s is 4 model runs
test timing-1 {the parts, the model's and the ladder's seconds, the source's share and the ratio follow the times given} {
    dict map {key value} [ovenwire::nets::timing_figures 3000000 5000000 20 1600000] {format %.10g $value}
} {forms 0.15 source 0.25 model 0.4 share 0.625 ladder 1.6 ratio 4}

# One microsecond and one run in each place is the least that is taken
test timing-2 {a time or count of one, just past zero, is taken} {
    dict map {key value} [ovenwire::nets::timing_figures 1 1 1 1] {format %.10g $value}
} {forms 1e-06 source 1e-06 model 2e-06 share 0.5 ladder 1e-06 ratio 0.5}

test timing-3 {a time or count of zero, below zero, garbled or part of a run fails, naming it} {
    lmap times {{0 1 1 1} {1 0 1 1} {1 1 0 1} {1 1 1 0} {-1 1 1 1} {1 1 1 x} {1 1 1.5 1}} {
        catch {ovenwire::nets::timing_figures {*}$times} message
        set message
    }
} {{profile and ramp forms time is '0', not positive} {source solve time is '0', not positive} {count of model runs is '0', not positive} {ladder time is '0', not positive} {profile and ramp forms time is '-1', not positive} {ladder time is 'x', not a number} {count of model runs is '1.5', not a whole number}}

# eta 0.0004 and lambda -0.0012 of the dense rule are 0.0400 % and -0.1200 %; the Elmore ratio 1.0123
# against the dense 1.0100 is 0.0023 above, which is 23 % of the dense ratio's 0.01 over 1
test lines-1 {the quadrature check prints its errors, the Elmore ratio's excess and its share by hand} {
    set integrals {check {eta_error 0.0004 lambda_error -0.0012 pass 0} elmore_ratio 1.0123 elmore_ratio_dense 1.0100}
    list [ovenwire::nets::quadrature_line a tt $integrals] \
        [ovenwire::nets::quadrature_line b ss [dict replace $integrals elmore_ratio 1.0 elmore_ratio_dense 1.0 check {eta_error 0 lambda_error 0 pass 1}]]
} {{FAIL quadrature a tt: eta 0.0400 %, lambda -0.1200 % from the dense rule (limit 0.1 %); Elmore ratio 0.0023 above the dense rule's, 23.000 % of its excess over 1} {PASS quadrature b ss: eta 0.0000 %, lambda 0.0000 % from the dense rule (limit 0.1 %); Elmore ratio 0 above the dense rule's, 0.000 % of its excess over 1}}

test lines-2 {the thermal check prints its nodes' and its mean's shares in percent, with the rises beside} {
    list [ovenwire::nets::thermal_line a tt {pass 1 node_share 0.00421 peak 12.5 mean_share 0.00137 model_mean 8.25}] \
        [ovenwire::nets::thermal_line b ff {pass 0 node_share 0.0125 peak 0.75 mean_share 0.0098 model_mean 0.5}]
} {{PASS thermal a tt: nodes 0.421 % of the peak rise 12.5 K, mean 0.137 % of the mean rise 8.25 K (limits 1 %)} {FAIL thermal b ff: nodes 1.250 % of the peak rise 0.75 K, mean 0.980 % of the mean rise 0.5 K (limits 1 %)}}

test lines-3 {the profile's header gives the net's layer, length in um, density and substrate, and its model figures} -body {
    set sample [write_sample profile_sample.tcl "$good_head\nset ovenwire::sample::nets {\n    a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M5 37.5 15 2.5e10\n}"]
    set net [dict get [ovenwire::nets::sample $sample] a]
    set solution [ovenwire::nets::thermal $stack $net 100.0]
    set thermal [dict get $solution net]
    set lines [split [slurp [ovenwire::nets::write_profile [file join [makeDirectory profile_out] a.profile.csv] a ss $net $solution]] \n]
    list [lindex $lines 0] [lindex $lines 1] \
        [expr {[lindex $lines 2] eq [format "# k_ins,eff %.5g W/(m K) (Andrews, base-10 logarithm), L_D %.5g um" [dict get $thermal k_eff] [expr {[dict get $thermal diffusion] * 1e6}]]}] \
        [lindex $lines 5] [lindex $lines 6] [lindex $lines end-1] [llength $lines]
} -cleanup {
    removeDirectory profile_out
} -match glob -result {{# a at ss, written by bin/ovenwire thermal} {# layer M5, length 37.5 um, current density 2.5e+10 A/m2, substrate 100 C} 1 {# extrapolated above 125 C: no} x_um,temperature_c 37.5,* 209}

test load-1 {a net's load is its load cell's CLK pin in the library; eta, lambda and F take rise_capacitance, above or below fall} {
    # x1_m4_150 ends on DLLx1 (rise above fall) and x1_m4_25 on DFFHQNx1 (rise below fall), each with its own CLK pin.
    # F hardly moves with the load, so lambda, which is C_L times the integral of r(x), shows which load was taken.
    set path [write_library load_one.lib {DFFHQNx1_ASAP7_75t_R {0.5874 0.6128} DLLx1_ASAP7_75t_R {0.7311 0.6902}}]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set folder [makeDirectory load_one]
    set found {}
    foreach name {x1_m4_150 x1_m4_25} rise {0.7311e-15 0.5874e-15} fall {0.6902e-15 0.6128e-15} {
        set net [ovenwire::nets::loaded [dict get [ovenwire::nets::sample $sample_path] $name] $path]
        set solution [ovenwire::nets::thermal $stack $net 25.0]
        set model [ovenwire::nets::model $stack $net $solution $header $fits]
        set rise_only [ovenwire::nets::integrals $stack [dict replace $net load_capacitance [list rise $rise fall $rise]] $solution]
        set fall_only [ovenwire::nets::integrals $stack [dict replace $net load_capacitance [list rise $fall fall $fall]] $solution]
        set text [slurp [ovenwire::nets::write_model [file join $folder $name.model.csv] $name tt $net $solution $model \
            [model_inputs_build [file join $folder build] $net]]]
        lappend found [list [expr {abs([dict get $net load_capacitance rise] - $rise) <= 1e-12 * $rise}] \
            [expr {[dict get $model edges rise load] == [dict get $net load_capacitance rise]}] \
            [expr {[dict get $model three lambda] == [dict get $rise_only three lambda]}] \
            [expr {abs([dict get $model edges fall lambda] - [dict get $fall_only three lambda]) <= 1e-12 * [dict get $fall_only three lambda]}] \
            [regexp -line "^load_capacitance_rise,[format %.9g $rise],F\$" $text] [regexp -line "^load_capacitance_fall,[format %.9g $fall],F\$" $text] \
            [string match "*\n# load: the CLK pin of [dict get $net load], each edge's own capacitance, read from $path\n*" $text] \
            [string match -nocase *provisional* $text]]
    }
    removeDirectory load_one
    set found
} {{1 1 1 1 1 1 1 0} {1 1 1 1 1 1 1 0}}

test load-2 {a net whose load cell is missing from the library is refused by net, cell and library} -body {
    set path [write_library no_dll.lib {DFFHQNx1_ASAP7_75t_R {0.5874 0.6128} DHLx1_ASAP7_75t_R {0.7015 0.7248}}]
    ovenwire::nets::loaded [dict get $nets x1_m4_150] $path
} -returnCodes error -match glob -result {net x1_m4_150: *no_dll.lib has no cell DLLx1_ASAP7_75t_R, so its pin CLK cannot be read}

test stage-2 {the delay stage refuses by name a net whose load cell the library lacks, and writes the others} -body {
    set folder [makeDirectory delay_out]
    set build [file join $folder build]
    icgx1_fits $build
    set path [file join $build lib tt ovenwire_tt.lib]
    file mkdir [file dirname $path]
    file copy [write_library no_dll.lib {DFFHQNx1_ASAP7_75t_R {0.5874 0.6128}}] $path
    set old [ovenwire::files::write [file join $build nets tt b.model.csv] "# an earlier run\n"]
    set sample [write_sample delay_sample.tcl "$good_head\nset ovenwire::sample::nets {
        a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 25 15 9.95e9
        b ICGx1_ASAP7_75t_R DLLx1_ASAP7_75t_R M4 25 15 9.95e9
    }"]
    set status [catch {exec [info nameofexecutable] [file join $::root bin ovenwire] delay --corner tt \
        --sample $sample --build $build 2>@1} output]
    set written [slurp [file join $build nets tt a.model.csv]]
    list $status [file exists $old] [regexp -line {^load_capacitance_rise,5.874e-16,F$} $written] $output
} -cleanup {
    removeDirectory delay_out
} -match glob -result {1 0 1 {delay: *a.model.csv*delay: net b at tt: net b: *ovenwire_tt.lib has no cell DLLx1_ASAP7_75t_R, so its pin CLK cannot be read*ovenwire delay: 1 nets could not be written*}}

test check-1 {the quadrature check reads each net's load from the library, and fails a net whose load cell it lacks} -body {
    set folder [makeDirectory check_out]
    set path [file join $folder build lib tt ovenwire_tt.lib]
    file mkdir [file dirname $path]
    file copy [write_library check_pins.lib {DFFHQNx1_ASAP7_75t_R {0.5874 0.6128}}] $path
    set picked [ovenwire::nets::pick [ovenwire::nets::sample $sample_path] {x1_m4_25 x1_m4_150}]
    ovenwire::nets::check_quadrature $stack $picked tt [file join $folder build]
} -cleanup {
    removeDirectory check_out
} -match glob -result 1 -output {PASS quadrature x1_m4_25 tt: *
FAIL quadrature x1_m4_150 tt: the check could not run (net x1_m4_150: *ovenwire_tt.lib has no cell DLLx1_ASAP7_75t_R, so its pin CLK cannot be read)
}

cleanupTests
