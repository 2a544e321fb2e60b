# Sample nets against their ladders

namespace eval ovenwire::report {
    variable net_figures {delay slew wire ramp_delay ramp_slew ramp_wire one_pole_delay one_pole_slew}
    variable net_labels {delay delay slew slew wire {wire delay} ramp_delay {ramp delay} ramp_slew {ramp slew} ramp_wire {ramp wire delay}
        one_pole_delay {one-pole delay} one_pole_slew {one-pole slew}}
    variable model_quantities {delay_source slew_source delay_pin_source delay_second_order slew_second_order delay_one_pole slew_one_pole delay_pin}

    # Drawn nets of the study
    variable study_seed 20261220
    variable study_count 32
    variable study_layers {M2 M3 M4 M5 M6 M7}
    variable study_lengths {10 429}
    variable study_slews {6 267}
    variable study_density 9.95e9
    variable study_stress_density 9.7e10
    variable study_loads {DFFHQNx1_ASAP7_75t_R SDFHx1_ASAP7_75t_R DLLx1_ASAP7_75t_R DHLx1_ASAP7_75t_R}
    variable study_drivers {ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R}
}

# Error of a model figure against the ladder's, in percent of the ladder
proc ovenwire::report::net_error {model ladder} {
    if {$ladder <= 0.0} {
        error "the ladder's figure is $ladder ps, not positive"
    }
    return [expr {100.0 * ($model - $ladder) / $ladder}]
}

# Whether a model figure lies within 5 % of the ladder's or 2 ps, whichever is larger
proc ovenwire::report::net_within {model ladder} {
    set allowed [ovenwire::values::allowance $ladder]
    return [expr {abs($model - $ladder) <= $allowed}]
}

# Entry with the largest error in size, from entries of an error and where it lies
proc ovenwire::report::net_worst {entries} {
    if {![llength $entries]} {
        error "no error to pick the worst from"
    }
    set worst [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {abs([lindex $entry 0]) > abs([lindex $worst 0])} {
            set worst $entry
        }
    }
    return $worst
}

# Model figures of one net by edge, in ps
proc ovenwire::report::model_figures {path name} {
    variable model_quantities
    if {![file readable $path]} {
        error "net $name: $path is missing; run the delay stage"
    }
    set values [dict create]
    foreach row [ovenwire::files::rows $path quantity,value,unit] {
        lassign $row number fields
        lassign $fields quantity value
        if {[dict exists $values $quantity]} {
            error "net $name: $path line $number: a second row for $quantity"
        }
        dict set values $quantity [list $number $value]
    }

    # Check each row the report reads
    set found [dict create]
    foreach edge {rise fall} {
        foreach quantity $model_quantities {
            set key ${quantity}_$edge
            if {![dict exists $values $key]} {
                error "net $name: $path holds no $key row"
            }
            lassign [dict get $values $key] number value
            set seconds [ovenwire::values::positive $value "net $name: $path line $number: $key"]
            dict set found $edge $quantity [expr {$seconds * 1e12}]
        }
    }

    set figures [dict create]
    dict for {edge model} $found {
        dict set figures $edge [dict create delay [dict get $model delay_source] slew [dict get $model slew_source] \
            wire [expr {[dict get $model delay_source] - [dict get $model delay_pin_source]}] \
            ramp_delay [dict get $model delay_second_order] ramp_slew [dict get $model slew_second_order] \
            ramp_wire [expr {[dict get $model delay_second_order] - [dict get $model delay_pin]}] \
            one_pole_delay [dict get $model delay_one_pole] one_pole_slew [dict get $model slew_one_pole]]
    }
    return $figures
}

# Hot ladder figures of one net by edge, in ps, from the results of ovenwire::ladder::current
proc ovenwire::report::ladder_figures {results path name} {
    if {![dict exists $results $name]} {
        error "net $name: $path holds no ladder of this net; run the ladder stage"
    }
    set figures [dict create]
    foreach edge {rise fall} {
        set hot [dict get $results $name hot $edge]
        set wire [ovenwire::ladder::wire_delay $hot]
        if {$wire <= 0.0} {
            error "net $name: $path gives a hot $edge wire delay of $wire ps, not positive"
        }
        dict set figures $edge [dict create delay [dict get $hot far_delay] slew [dict get $hot far_slew] wire $wire \
            ramp_delay [dict get $hot far_delay] ramp_slew [dict get $hot far_slew] ramp_wire $wire \
            one_pole_delay [dict get $hot far_delay] one_pole_slew [dict get $hot far_slew]]
    }
    return $figures
}

# Each figure of one net and edge: model, ladder, error in percent, and within the bound
proc ovenwire::report::net_compare {model ladder} {
    variable net_figures
    set compared [dict create]
    foreach figure $net_figures {
        set own [dict get $model $figure]
        set reference [dict get $ladder $figure]
        dict set compared $figure [dict create model $own ladder $reference \
            error [net_error $own $reference] within [net_within $own $reference]]
    }
    return $compared
}

# Model against the hot ladder of every net at each corner, read whole before anything is written
proc ovenwire::report::net_rows {build corners nets} {
    set rows {}
    foreach corner $corners {
        set path [file join $build ladder $corner ladder.csv]
        if {![file readable $path]} {
            error "$path is missing; run the ladder stage"
        }
        set results [ovenwire::ladder::current $path $nets $corner $build]
        dict for {name net} $nets {
            set model [model_figures [ovenwire::nets::model_file $name $net $corner $build] $name]
            set ladder [ladder_figures $results $path $name]
            foreach edge {rise fall} {
                lappend rows [dict create net $name driver [dict get $net driver] corner $corner edge $edge \
                    figures [net_compare [dict get $model $edge] [dict get $ladder $edge]]]
            }
        }
    }
    return $rows
}

# Width of a histogram's bins: the spread of the errors in about twenty bins, none narrower than 0.5 %
proc ovenwire::report::histogram_width {errors} {
    if {![llength $errors]} {
        error "no errors to draw"
    }
    set spread [expr {[tcl::mathfunc::max {*}$errors] - [tcl::mathfunc::min {*}$errors]}]
    return [expr {max(0.5, $spread / 20.0)}]
}

# One PNG with each figure's error distribution, drawn by gnuplot
proc ovenwire::report::error_histogram {stem title series {against {the hot ladder}}} {
    set plots {}
    set errors {}
    foreach {name label values} $series {
        ovenwire::files::write $stem.$name.dat [join $values \n]\n
        lappend plots "'$stem.$name.dat' using (bin(\$1)):(1.0) smooth freq with boxes title '$label'"
        lappend errors {*}$values
    }

    set width [histogram_width $errors]
    set script [join [list \
        "set terminal png truecolor size 900,500 noenhanced" \
        "set output '$stem.png'" \
        "set title '$title: errors against $against (percent)'" \
        "set xlabel 'error (%)'" \
        "set ylabel 'count'" \
        "set style fill transparent solid 0.4" \
        [format "width = %.6g" $width] \
        "set boxwidth width absolute" \
        "bin(x) = width * floor(x / width) + width / 2.0" \
        "plot [join $plots {, }]"] \n]
    ovenwire::files::write $stem.gp $script\n
    exec gnuplot $stem.gp 2>@1
    if {![file exists $stem.png]} {
        error "gnuplot wrote no $stem.png"
    }
    return $stem.png
}

# Text of one error cell: the error and whether it is within the bound
proc ovenwire::report::error_cells {compared} {
    return [format "%+.2f %% | %s" [dict get $compared error] [expr {[dict get $compared within] ? "yes" : "no"}]]
}

# Model against the hot ladders: the table of every net, the summary and one histogram per driver and corner
proc ovenwire::report::nets {build root corners nets} {
    variable net_figures
    variable net_labels
    set folder [file join $build reports nets]
    set path [file join $build reports nets.md]
    ovenwire::files::remove $folder $path

    set rows [net_rows $build $corners $nets]
    set lines [list "# Sample nets against their ladders" "" \
        "Written by bin/ovenwire nets-report ([run_name $root])." "" \
        "Each net's model (build/nets/CORNER/NET.model.csv) is set against its hot ladder (build/ladder/CORNER/ladder.csv). The delay runs from the ICG input's 50 % point to the load pin, and the slew is the load pin's. The wire delay runs from the driver pin to the load pin, and the model's is its delay less its delay at the driver pin. The model's figures come from the driver's current source into the hot line, and bin/ovenwire check --part gate holds them to the bound. The earlier model's figures (the ramp source behind Rs and Cp with the second-order form of the line) and the paper's one-pole delay and slew are given beside and gate nothing. An error is the model less the ladder in percent of the ladder, and a figure is within the bound when it lies within 5 % of the ladder or 2 ps, whichever is larger." "" \
        "| net | corner | edge | ladder delay (ps) | model delay (ps) | error | within | ladder slew (ps) | model slew (ps) | error | within | ladder wire delay (ps) | model wire delay (ps) | error | within | ramp delay (ps) | error | within | ramp slew (ps) | error | within | ramp wire delay (ps) | error | within | one-pole delay (ps) | error | within | one-pole slew (ps) | error | within |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    set groups [dict create]
    foreach row $rows {
        set figures [dict get $row figures]
        set cells {}
        foreach figure {delay slew wire} {
            lappend cells [format "%.2f | %.2f | %s" [dict get $figures $figure ladder] [dict get $figures $figure model] [error_cells [dict get $figures $figure]]]
        }
        foreach figure {ramp_delay ramp_slew ramp_wire one_pole_delay one_pole_slew} {
            lappend cells [format "%.2f | %s" [dict get $figures $figure model] [error_cells [dict get $figures $figure]]]
        }
        lappend lines "| [dict get $row net] | [dict get $row corner] | [dict get $row edge] | [join $cells { | }] |"
        dict lappend groups [list [dict get $row corner] [dict get $row driver]] $row
    }

    # Summarise each driver and corner, and draw its errors
    lappend lines "" "## Summary" "" \
        "Each count is of the net edges within the bound, and each worst error is the largest in size, with the net and edge where it lies. The histograms of the model's delay, slew and wire delay errors, with the earlier ramp model's beside them, are in build/reports/nets/DRIVER_CORNER.png." "" \
        "| corner | driver | [join [lmap figure $net_figures {string cat "[dict get $net_labels $figure] within"}] { | }] | [join [lmap figure $net_figures {string cat "worst [dict get $net_labels $figure]"}] { | }] |" \
        "|---|---|[string repeat ---| [expr {2 * [llength $net_figures]}]]"
    try {
        file mkdir $folder
        dict for {group members} $groups {
            lassign $group corner driver
            set counts {}
            set worsts {}
            set series {}
            foreach figure $net_figures {
                set within 0
                set entries {}
                foreach row $members {
                    set compared [dict get $row figures $figure]
                    incr within [dict get $compared within]
                    lappend entries [list [dict get $compared error] "[dict get $row net] [dict get $row edge]"]
                }
                lappend counts "$within of [llength $members]"
                lassign [net_worst $entries] error where
                lappend worsts [format "%+.2f %% (%s)" $error $where]
                if {$figure in {delay slew wire ramp_delay ramp_slew ramp_wire}} {
                    lappend series $figure [dict get $net_labels $figure] [lmap entry $entries {lindex $entry 0}]
                }
            }
            lappend lines "| $corner | $driver | [join $counts { | }] | [join $worsts { | }] |"
            error_histogram [file join $folder ${driver}_$corner] "$driver at $corner" $series
        }
        ovenwire::files::write $path [join $lines \n]\n
    } on error {message options} {
        ovenwire::files::remove $folder $path
        return -options $options $message
    }
    return $path
}

# Longest drawn net of a driver on a layer: the whole range, or for ICGx1 the length whose
# wire capacitance reaches the end of its load axis
proc ovenwire::report::study_longest {stack driver layer} {
    variable study_lengths
    set longest [lindex $study_lengths 1]
    if {$driver eq "ICGx1_ASAP7_75t_R"} {
        set axis_end [expr {[lindex [dict get [ovenwire::characterise::cell $driver] load] end] * 1e-15}]
        set c [dict get [ovenwire::stack::net_layer $stack $layer] c]
        set longest [expr {min($longest, int(floor($axis_end / $c * 1e6)))}]
    }
    return $longest
}

# Fixed-seed draw of the study's nets, each a row of the sample file
# The drivers and loads are cycled rather than drawn, so every pair appears equally often.
proc ovenwire::report::study_draw {stack} {
    variable study_seed
    variable study_count
    variable study_layers
    variable study_lengths
    variable study_slews
    variable study_density
    variable study_stress_density
    variable study_loads
    variable study_drivers
    expr {srand($study_seed)}
    lassign $study_lengths shortest
    lassign $study_slews fastest slowest
    set rows {}
    for {set k 0} {$k < $study_count} {incr k} {
        set driver [lindex $study_drivers [expr {$k % 2}]]
        set load [lindex $study_loads [expr {($k / 2) % [llength $study_loads]}]]
        set layer [lindex $study_layers [expr {int(rand() * [llength $study_layers])}]]
        set longest [study_longest $stack $driver $layer]
        set length [expr {$shortest + int(rand() * ($longest - $shortest + 1))}]
        set slew [expr {$fastest + int(rand() * ($slowest - $fastest + 1))}]

        # Raise one net in eight above the usual density
        set density $study_density
        if {$k % 8 == 7} {
            set density [format %.3g [expr {$study_density + rand() * ($study_stress_density - $study_density)}]]
        }
        set name [format "s%02d_%s_%s_%d" [expr {$k + 1}] [string tolower [string range $driver 3 4]] [string tolower $layer] $length]
        lappend rows [list $name $driver $load $layer $length $slew $density]
    }
    return $rows
}

# Sample file of the drawn nets, in the format of tests/cases/nets.tcl
proc ovenwire::report::study_sample {rows path} {
    variable study_seed
    set lines [list "# Drawn net sample" "" \
        "# Written by bin/ovenwire study-nets from seed $study_seed." \
        "namespace eval ovenwire::sample \{" \
        "    # name driver load layer length_um slew_ps density" \
        "    variable nets \{"]
    foreach row $rows {
        lappend lines "        [join $row { }]"
    }
    lappend lines "    \}" "\}"
    return [ovenwire::files::write $path [join $lines \n]\n]
}

# Copy the main build's library, fit, current tables and netlists into the study's build, and
# every file under the build that a copied file's record names, so that the study's readers find
# each input that the records hold them to
proc ovenwire::report::study_inputs {build study corners cells} {
    set inputs {}
    foreach corner $corners {
        lappend inputs [file join lib $corner ovenwire_$corner.lib] liberty [file join fit $corner drivers.csv] fit \
            [file join fit $corner source.csv] fit
        foreach cell $cells {
            if {[dict get [ovenwire::characterise::cell $cell] role] eq "driver"} {
                lappend inputs [file join csm $corner $cell.csv] csm
            }
        }
    }
    foreach cell $cells {
        lappend inputs [file join netlist $cell.sp] netlist
    }
    set copied [dict create]
    while {[llength $inputs]} {
        set named {}
        foreach {input stage} $inputs {
            if {[dict exists $copied $input]} {
                continue
            }
            set source [file join $build $input]
            if {![file readable $source]} {
                if {[string match "record of *" $stage]} {
                    error "$source is missing, though the $stage names it"
                }
                error "$source is missing; run the $stage stage first"
            }
            file mkdir [file dirname [file join $study $input]]
            file copy -force $source [file join $study $input]
            dict set copied $input 1

            # Follow the record of a build file that has one
            set text [ovenwire::files::text $source]
            foreach prefix {# //} {
                foreach key [ovenwire::record::build_keys [ovenwire::record::parse $source $text $prefix]] {
                    lappend named $key "record of $input"
                }
            }
        }
        set inputs $named
    }
    return [lsort [dict keys $copied]]
}

# Nets with no output of a stage at some corner, each with the stage's own refusal from its log
proc ovenwire::report::study_refused {study corners names stage suffix log} {
    set text [expr {[file readable $log] ? [ovenwire::files::text $log] : ""}]
    set refused [dict create]
    foreach corner $corners {
        foreach name $names {
            if {[file exists [file join $study nets $corner $name.$suffix.csv]]} {
                continue
            }
            if {![regexp -line "^$stage: net [string map {. \\.} $name] at $corner: (.*)$" $text - message]} {
                error "net $name at $corner has no $suffix file and no refusal in $log"
            }
            dict lappend refused $name "$corner: $message"
        }
    }
    return $refused
}

# Stage arguments with the nets picked
proc ovenwire::report::study_picked {arguments names} {
    foreach name $names {
        lappend arguments --net $name
    }
    return $arguments
}

# Nets whose ladder run failed, each with the ladder stage's message, from its log
proc ovenwire::report::study_ladder_failures {text names} {
    set failed [dict create]
    foreach {- name where} [regexp -all -inline -line {^net (\S+) at (.*)$} $text] {
        if {$name ni $names} {
            error "the ladder stage names net $name, which the study did not run"
        }
        if {![dict exists $failed $name]} {
            dict set failed $name $where
        }
    }
    return $failed
}

# Run the ladders on the nets kept, once more without any net whose run failed; returns the nets
# kept and each net left out with its reason
proc ovenwire::report::study_ladders {root arguments kept study} {
    set refused [dict create]
    foreach attempt {1 2} {
        set log [file join $study ladder.log]
        if {![study_stage $root ladder [study_picked $arguments $kept] $log]} {
            break
        }
        set failed [study_ladder_failures [ovenwire::files::text $log] $kept]
        if {$attempt == 2 || ![dict size $failed]} {
            error "the ladder stage failed on the study; see $log"
        }
        dict for {name message} $failed {
            dict set refused $name "ladder at $message"
        }
        set kept [lmap name $kept {if {[dict exists $failed $name]} continue; set name}]
        if {![llength $kept]} {
            error "every ladder run of the study failed; see $log"
        }
    }
    return [list $kept $refused]
}

# Run one stage of bin/ovenwire on the study, its errors kept in a log
proc ovenwire::report::study_stage {root stage arguments log} {
    set status [catch {exec [info nameofexecutable] [file join $root bin ovenwire] $stage {*}$arguments >@stdout 2> $log}]
    if {[file size $log]} {
        puts stderr [string trimright [ovenwire::files::text $log] \n]
    }
    return $status
}

# Draw the study's nets and run thermal, delay, ladder and nets-report on them in build/study
proc ovenwire::report::study_nets {build root corners kit} {
    variable study_seed
    variable study_loads
    variable study_drivers
    set study [file join $build study]
    ovenwire::files::remove $study
    set stack [ovenwire::stack::load]
    set sample [study_sample [study_draw $stack] [file join $study nets.tcl]]
    set names [dict keys [ovenwire::nets::sample $sample]]
    study_inputs $build $study $corners [concat $study_drivers $study_loads]
    set arguments [list --sample $sample --build $study --kit $kit]
    foreach corner $corners {
        lappend arguments --corner $corner
    }

    # Run thermal and delay, and count each net that either refuses
    set refused [dict create]
    foreach {stage suffix} {thermal profile delay model} {
        set log [file join $study $stage.log]
        set status [study_stage $root $stage $arguments $log]
        set found [study_refused $study $corners $names $stage $suffix $log]
        if {$status && ![dict size $found]} {
            error "the $stage stage failed with no net refused; see $log"
        }
        dict for {name messages} $found {
            if {![dict exists $refused $name]} {
                dict set refused $name "$stage at [join $messages {; }]"
            }
        }
    }
    set kept [lmap name $names {if {[dict exists $refused $name]} continue; set name}]
    if {![llength $kept]} {
        error "every drawn net was refused; see [file join $study delay.log]"
    }

    # Run the ladders, and the report on the nets they kept
    lassign [study_ladders $root $arguments $kept $study] kept failed
    set refused [dict merge $refused $failed]
    if {[study_stage $root nets-report [study_picked $arguments $kept] [file join $study nets-report.log]]} {
        error "the nets-report stage failed on the study; see [file join $study nets-report.log]"
    }

    set lines [list "# Drawn nets" "" \
        "Written by bin/ovenwire study-nets ([run_name $root])." "" \
        "[llength $names] nets were drawn from seed $study_seed into build/study/nets.tcl and run through the thermal, delay and ladder stages at [join $corners {, }]. [llength $kept] were kept, and the model's figures against their ladders are in nets.md beside this file. A net refused by the thermal or delay stage, or whose ladder run failed, is left out of nets.md and listed below." "" \
        "| refused net | stage and reason |" "|---|---|"]
    dict for {name reason} $refused {
        lappend lines "| $name | $reason |"
    }
    if {![dict size $refused]} {
        lappend lines "| none | |"
    }
    set path [ovenwire::files::write [file join $study reports study.md] [join $lines \n]\n]
    puts "study-nets: [llength $names] drawn, [llength $kept] kept, [dict size $refused] refused[expr {[dict size $refused] ? " ([join [dict keys $refused] {, }])" : ""}]"
    return $path
}
