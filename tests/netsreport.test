# Sample nets against their ladders: report tests
source [file join [file dirname [info script]] common.tcl]

test bound-1 {a figure just past 5 % of the ladder on either side is out, just inside is within} {
    lmap model {105.001 104.999 94.999 95.001} {ovenwire::report::net_within $model 100.0}
} {0 1 0 1}

test bound-2 {a figure just past 2 ps of a short ladder figure on either side is out, just inside is within} {
    lmap model {22.001 21.999 17.999 18.001} {ovenwire::report::net_within $model 20.0}
} {0 1 0 1}

test error-1 {a model below the ladder gives a negative error, above it a positive one} {
    list [ovenwire::report::net_error 95.0 100.0] [ovenwire::report::net_error 110.0 100.0]
} {-5.0 10.0}

test error-2 {a ladder figure that is not positive fails} -body {
    ovenwire::report::net_error 1.0 0.0
} -returnCodes error -result {the ladder's figure is 0.0 ps, not positive}

test worst-1 {the largest error in size is picked in both orders, a negative one too} {
    set entries {{2.0 {a rise}} {-3.0 {b fall}} {1.0 {c rise}}}
    list [ovenwire::report::net_worst $entries] [ovenwire::report::net_worst [lreverse $entries]]
} {{-3.0 {b fall}} {-3.0 {b fall}}}

test worst-2 {no errors fail} -body {
    ovenwire::report::net_worst {}
} -returnCodes error -result {no error to pick the worst from}

# Model file of one net, in s, by quantity and edge, less the rows named in skip
proc model_csv {path figures {skip {}} {extra {}}} {
    set lines [list "# made-up model" quantity,value,unit derate,1.001,ratio]
    foreach edge {rise fall} {
        foreach quantity {delay_second_order slew_second_order delay_one_pole slew_one_pole delay_pin delay_source slew_source delay_pin_source} value [dict get $figures $edge] {
            if {"${quantity}_$edge" ni $skip} {
                lappend lines "${quantity}_$edge,${value}e-12,s"
            }
        }
    }
    return [makeFile [join [concat $lines $extra] \n] $path]
}

# Ladder file of a corner, in ps, one row a net, wire and edge, that records the nets given and
# the build's inputs at tt as the ladder stage does, or no record without nets
proc ladder_csv {path rows {nets {}} {build ""}} {
    if {[dict size $nets]} {
        set record [ovenwire::ladder::record [ovenwire::stack::load] $nets tt $build]
        return [makeFile [string trimright [ovenwire::ladder::file_text tt $record $rows] \n] $path]
    }
    return [makeFile [join [concat [list "# made-up ladder"] [list net,wire,edge,near_delay_ps,far_delay_ps,near_slew_ps,far_slew_ps] $rows] \n] $path]
}

set folder [makeDirectory netsreport_out]
set n1 {rise {40 52 41.5 55 36 39.5 50.5 35.8} fall {30 40.5 30.5 41 27.8 31.2 38.5 27.3}}

test model-1 {the model's source figures, the ramp's and the one-pole figures are read in ps} {
    set figures [ovenwire::report::model_figures [model_csv n1.model.csv $n1] n1]
    lmap key {delay slew wire ramp_delay ramp_slew ramp_wire one_pole_delay one_pole_slew} {format %.4f [dict get $figures rise $key]}
} {39.5000 50.5000 3.7000 40.0000 52.0000 4.0000 41.5000 55.0000}

test model-2 {a missing model row fails by file, net and row} -body {
    ovenwire::report::model_figures [model_csv short.model.csv $n1 delay_pin_fall] n1
} -returnCodes error -match glob -result {net n1: *short.model.csv holds no delay_pin_fall row}

test model-3 {a garbled model value fails by file, line and net} -body {
    ovenwire::report::model_figures [model_csv garbled.model.csv $n1 delay_pin_fall {delay_pin_fall,nan,s}] n1
} -returnCodes error -match glob -result {net n1: *garbled.model.csv line 19: delay_pin_fall is 'nan', not a*number}

test model-4 {a second row of a quantity fails} -body {
    ovenwire::report::model_figures [model_csv twice.model.csv $n1 {} {delay_pin_fall,28e-12,s}] n1
} -returnCodes error -match glob -result {net n1: *twice.model.csv line 20: a second row for delay_pin_fall}

test model-5 {a missing model file fails by net} -body {
    ovenwire::report::model_figures [file join $folder none.model.csv] n1
} -returnCodes error -match glob -result {net n1: *none.model.csv is missing; run the delay stage}

test ladder-1 {a net with no ladder fails by file and net} -body {
    set path [ladder_csv one.csv {n1,hot,rise,35.5,39,50,50 n1,hot,fall,27,31,38,38 n1,reference,rise,35.5,39,50,50 n1,reference,fall,27,31,38,38}]
    ovenwire::report::ladder_figures [ovenwire::ladder::results $path] $path n2
} -returnCodes error -match glob -result {net n2: *one.csv holds no ladder of this net; run the ladder stage}

# A made-up build of two nets at tt
set build [file join $folder build]
set sample [makeFile [join [list "namespace eval ovenwire::sample {" "variable nets {" \
    "n1 ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 40 20 9.95e9" \
    "n2 ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M5 100 40 9.95e9" "}" "}"] \n] nets_sample.tcl]
set nets [ovenwire::nets::sample $sample]
file mkdir [file join $build nets tt]
file copy -force [model_csv n1.model.csv $n1] [file join $build nets tt n1.model.csv]
file copy -force [model_csv n2.model.csv {rise {60 70 61 72 50 58.5 69.5 49.2} fall {55 65 56 66 46 54.3 64.2 45.1}}] [file join $build nets tt n2.model.csv]
foreach name {n1 n2} {
    record_model [file join $build nets tt $name.model.csv] $name [dict get $nets $name] tt $build
}
set ladder_rows {n1,hot,rise,35.5,39,50,50 n1,hot,fall,27,31,38,38 n1,reference,rise,35.5,38.9,50,50 n1,reference,fall,27,30.9,38,38
    n2,hot,rise,49,58,60,69 n2,hot,fall,45,54,60,64 n2,reference,rise,49,57.9,60,69 n2,reference,fall,45,53.9,60,64}
foreach cell {ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R} {
    ovenwire::files::write [file join $build netlist $cell.sp] "* stand-in netlist of $cell\n"
}
file mkdir [file join $build ladder tt]
file copy -force [ladder_csv ladder.csv $ladder_rows $nets $build] [file join $build ladder tt ladder.csv]

# n1 rise by hand: the source's delay 39.5 against 39 ps is +1.28 %, its slew 50.5 against 50 is +1.00 %, its
# wire delay 39.5 - 35.8 = 3.7 against 39 - 35.5 = 3.5 ps is +5.71 %, within 2 ps; the ramp's delay 40 is +2.56 %,
# within 2 ps; its slew 52 is +4.00 %, within 2.5 ps; its wire delay 40 - 36 = 4 is +14.29 %, within 2 ps;
# one-pole delay 41.5 is +6.41 %, 2.5 ps out; one-pole slew 55 is +10.00 %, 5 ps out
test report-1 {a row of the written report matches the hand calculation, and each driver has its histogram} -body {
    set path [ovenwire::report::nets $build $::root tt $nets]
    set text [slurp $path]
    list [string first "| n1 | tt | rise | 39.00 | 39.50 | +1.28 % | yes | 50.00 | 50.50 | +1.00 % | yes | 3.50 | 3.70 | +5.71 % | yes | 40.00 | +2.56 % | yes | 52.00 | +4.00 % | yes | 4.00 | +14.29 % | yes | 41.50 | +6.41 % | no | 55.00 | +10.00 % | no |" $text] \
        [regexp {Written by bin/ovenwire nets-report \(commit \S+, [^)]+\)} $text] \
        [file exists [file join $build reports nets ICGx1_ASAP7_75t_R_tt.png]] [file exists [file join $build reports nets ICGx4_ASAP7_75t_R_tt.png]]
} -match glob -result {[1-9]* 1 1 1}

# ICGx1 at tt by hand: the source's fall delay 31.2 against 31 is +0.65 %, its slew 38.5 against 38 is +1.32 %, the
# larger of its two, and its wire delay 3.9 against 4 is -2.50 %, the smaller in size beside the rise's +5.71 %; the
# ramp's fall delay 30 is -3.23 %, its slew 40.5 is +6.58 % (2.5 ps out), its wire delay 2.2 is -45.00 % (1.8 ps in),
# one-pole delay 30.5 is -1.61 % (in), one-pole slew 41 is +7.89 % (out)
test report-2 {the summary counts and worst errors of a driver match the hand calculation} -body {
    set text [slurp [ovenwire::report::nets $build $::root tt $nets]]
    string first "| tt | ICGx1_ASAP7_75t_R | 2 of 2 | 2 of 2 | 2 of 2 | 2 of 2 | 1 of 2 | 2 of 2 | 1 of 2 | 0 of 2 | +1.28 % (n1 rise) | +1.32 % (n1 fall) | +5.71 % (n1 rise) | -3.23 % (n1 fall) | +6.58 % (n1 fall) | -45.00 % (n1 fall) | +6.41 % (n1 rise) | +10.00 % (n1 rise) |" $text
} -match glob -result {[1-9]*}

test report-3 {a sample net with no ladder fails by net, and the old report is removed} -body {
    ovenwire::files::write [file join $build reports nets.md] "old\n"
    set bigger [dict replace $nets n3 [dict replace [dict get $nets n1] name n3]]
    file copy -force [file join $build nets tt n1.model.csv] [file join $build nets tt n3.model.csv]
    list [catch {ovenwire::report::nets $build $::root tt $bigger} message] $message \
        [file exists [file join $build reports nets.md]] [file exists [file join $build reports nets]]
} -match glob -result {1 {*/ladder/tt/ladder.csv records no net n3; run the ladder stage again} 0 0}

test report-5 {a ladder file that records nothing, another net or a changed netlist fails by its path and the net or netlist} -body {
    set stale [file join $folder stale_build]
    file delete -force $stale
    file mkdir [file join $stale ladder tt]
    file copy [file join $build nets] [file join $stale nets]
    file copy [file join $build netlist] [file join $stale netlist]
    set found {}
    set longer [dict replace $nets n2 [dict replace [dict get $nets n2] length 1.5e-4]]
    file copy -force [ladder_csv other_ladder.csv $ladder_rows $longer $stale] [file join $stale ladder tt ladder.csv]
    lappend found [catch {ovenwire::report::nets $stale $::root tt $nets} message] [string map [list $stale BUILD] $message]
    file copy -force [ladder_csv stale_ladder.csv $ladder_rows $nets $stale] [file join $stale ladder tt ladder.csv]
    ovenwire::files::write [file join $stale netlist DLLx1_ASAP7_75t_R.sp] "* changed\n"
    lappend found [catch {ovenwire::report::nets $stale $::root tt $nets} message] [string map [list $stale BUILD] $message]
    file copy -force [ladder_csv bare_ladder.csv $ladder_rows] [file join $stale ladder tt ladder.csv]
    lappend found [catch {ovenwire::report::nets $stale $::root tt $nets} message] [string map [list $stale BUILD] $message]
} -result {1 {BUILD/ladder/tt/ladder.csv is stale: net n2 was run as 'ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M5 0.00015 4e-11 9950000000.0', but is now 'ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M5 9.999999999999999e-5 4e-11 9950000000.0'; run the ladder stage again} 1 {BUILD/ladder/tt/ladder.csv is stale: its netlist/DLLx1_ASAP7_75t_R.sp (BUILD/netlist/DLLx1_ASAP7_75t_R.sp) has changed since it was written; run the ladder stage again} 1 {BUILD/ladder/tt/ladder.csv records no corner; run the ladder stage again}}

test report-6 {a model file of a net changed in the sample since, of another corner, or changed after it was written, and a changed input, fail by file} -body {
    set copy [file join $folder model_build]
    file delete -force $copy
    file copy $build $copy
    set found {}
    proc attempt {nets} {
        catch {ovenwire::report::nets $::copy $::root tt $nets} message
        return [regsub {checksum [0-9a-f]{8}} [string map [list $::copy BUILD] $message] {checksum *}]
    }
    set model [file join $copy nets tt n2.model.csv]
    set text [slurp $model]

    # The sample's n2 driven at 20 ps in place of 40, its ladder run again
    set faster [dict replace $nets n2 [dict replace [dict get $nets n2] slew 2e-11]]
    file copy -force [ladder_csv faster_ladder.csv $ladder_rows $faster $copy] [file join $copy ladder tt ladder.csv]
    lappend found [attempt $faster]
    file copy -force [ladder_csv same_ladder.csv $ladder_rows $nets $copy] [file join $copy ladder tt ladder.csv]
    ovenwire::files::write $model [ovenwire::record::seal [regsub {# checksum: \S+\n$} [string map {"# corner: tt" "# corner: ss"} $text] ""] #]
    lappend found [attempt $nets]
    ovenwire::files::write $model [regsub -line {^delay_source_rise,.*$} $text {delay_source_rise,59.5e-12,s}]
    lappend found [attempt $nets]
    ovenwire::files::write $model $text
    ovenwire::files::write [file join $copy fit tt source.csv] "# another fit\n"
    lappend found [attempt $nets]
} -result {{BUILD/nets/tt/n2.model.csv line 3: the model is of net 'n2 ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M5 9.999999999999999e-5 4e-11 9950000000.0', but the sample's net is 'n2 ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M5 9.999999999999999e-5 2e-11 9950000000.0'; run the delay stage again} {BUILD/nets/tt/n2.model.csv holds the model of corner ss, not tt; run the delay stage again} {BUILD/nets/tt/n2.model.csv was changed after it was written: its text no longer gives its checksum *; run the delay stage again} {BUILD/nets/tt/n1.model.csv is stale: its fit/tt/source.csv (BUILD/fit/tt/source.csv) has changed since it was written; run the delay stage again}}

test report-4 {a sample net with no model file fails by net} -body {
    file delete [file join $build nets tt n2.model.csv]
    ovenwire::report::nets $build $::root tt $nets
} -returnCodes error -match glob -result {net n2: *n2.model.csv is missing; run the delay stage}

test study-1 {the fixed-seed draw repeats, stays in its ranges, covers both drivers and every load, and reads back as a sample} -body {
    set stack [ovenwire::stack::load]
    set rows [ovenwire::report::study_draw $stack]
    set checks [list [expr {[llength $rows] >= 30}] [expr {$rows eq [ovenwire::report::study_draw $stack]}]]
    set outside {}
    foreach row $rows {
        lassign $row name driver load layer length slew density
        set wire_ff [expr {[dict get [ovenwire::stack::net_layer $stack $layer] c] * $length * 1e9}]
        if {$layer ni {M2 M3 M4 M5 M6 M7} || $length < 10 || $length > 429 || $slew < 6 || $slew > 267
            || $density < 9.95e9 || $density > 9.7e10 || ($driver eq "ICGx1_ASAP7_75t_R" && $wire_ff > 46.08)} {
            lappend outside $name
        }
    }
    lappend checks $outside [lsort -unique [lmap row $rows {lindex $row 1}]] [llength [lsort -unique [lmap row $rows {lindex $row 2}]]] \
        [expr {[llength [lsearch -all -exact -index 6 $rows 9.95e9]] < [llength $rows]}] \
        [dict size [ovenwire::nets::sample [ovenwire::report::study_sample $rows [file join $folder study nets.tcl]]]]
} -result {1 1 {} {ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R} 4 1 32}

test study-2 {a drawn net with no model file is counted with the delay stage's refusal, and one with no refusal fails} -body {
    set study [file join $folder study]
    file mkdir [file join $study nets tt]
    makeFile "" [file join $study nets tt a.model.csv]
    set log [makeFile "delay: net b at tt: effective capacitance is off the axis\nouter text" [file join $study delay.log]]
    list [ovenwire::report::study_refused $study tt {a b} delay model $log] \
        [catch {ovenwire::report::study_refused $study tt {a b c} delay model $log} message] $message
} -match glob -result {{b {{tt: effective capacitance is off the axis}}} 1 {net c at tt has no model file and no refusal in *delay.log}}

test study-7 {the study's copy of a build holds every file that the copied records name, so that its fits and current sources read there, and the copy refuses a record whose named file is missing} -body {
    set main [file join $folder study_main]
    set study [file join $folder study_copy]
    file delete -force $main $study
    foreach cell {ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R} {
        ovenwire::files::write [file join $main netlist $cell.sp] "* stand-in netlist of $cell\n"
    }
    ovenwire::files::write [file join $main lib tt ovenwire_tt.lib] "library (stand_in) {}\n"
    ovenwire::files::write [file join $main char tt ICGx1_ASAP7_75t_R.csv] "# characterisation\n"
    ovenwire::files::write [file join $main fit tt drivers.csv] [slurp [file join $cases drivers_fits.csv]]
    record_fits [file join $main fit tt drivers.csv] tt $main
    record_csm [ramp_csm [file join $main csm tt ICGx1_ASAP7_75t_R.csv] ICGx1_ASAP7_75t_R 0.7 {rise 4000.0 fall 3000.0} 8.0 5.0] ICGx1_ASAP7_75t_R tt $main
    set source [dict create]
    foreach edge {rise fall} {
        foreach slew [dict get $ovenwire::cells::table ICGx1_ASAP7_75t_R slew] {
            dict set source $edge $slew {cp 0.3e-15 worst 0.1}
        }
    }
    ovenwire::drive::write_fits [dict create ICGx1_ASAP7_75t_R $source] [file join $main fit tt source.csv] tt \
        [ovenwire::drivers::fit_inputs tt $main ICGx1_ASAP7_75t_R 1]
    set copied [ovenwire::report::study_inputs $main $study tt {ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}]

    # Move the main build away, so that nothing of it can be read
    file rename $main $main.away
    set found [list $copied [dict keys [ovenwire::nets::fits tt $study]] [dict keys [ovenwire::nets::sources tt $study ICGx1_ASAP7_75t_R]]]
    file rename $main.away $main
    file delete [file join $main char tt ICGx1_ASAP7_75t_R.csv]
    catch {ovenwire::report::study_inputs $main [file join $folder study_short] tt {ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R}} message
    lappend found [string map [list $main MAIN] $message]
} -result {{char/tt/ICGx1_ASAP7_75t_R.csv csm/tt/ICGx1_ASAP7_75t_R.csv fit/tt/drivers.csv fit/tt/source.csv lib/tt/ovenwire_tt.lib netlist/DFFHQNx1_ASAP7_75t_R.sp netlist/ICGx1_ASAP7_75t_R.sp} ICGx1_ASAP7_75t_R ICGx1_ASAP7_75t_R {MAIN/char/tt/ICGx1_ASAP7_75t_R.csv is missing, though the record of fit/tt/drivers.csv names it}}

test study-3 {failed ladder runs are read by net, and a net the study did not run fails} -body {
    set text "ovenwire ladder: 2 ladder runs gave no figures:\nnet a at tt, wire hot: far end not at its rail\nnet a at tt, wire reference: far end not at its rail"
    list [ovenwire::report::study_ladder_failures $text {a b}] [catch {ovenwire::report::study_ladder_failures $text {b}} message] $message
} -result {{a {tt, wire hot: far end not at its rail}} 1 {the ladder stage names net a, which the study did not run}}

# Twenty bins across the spread, none narrower than 0.5 %: a spread of 10 % is the edge
test width-1 {a histogram's bins are a twentieth of the spread, with 0.5 % as the floor, in either order} {
    lmap errors {{-1 4} {4 -1} {0 10} {0 9.8} {0 10.2} {10.2 0} {-30 2.5 10}} {
        format %.6g [ovenwire::report::histogram_width $errors]
    }
} {0.5 0.5 0.5 0.5 0.51 0.51 2}

test width-2 {no errors fail} -body {
    ovenwire::report::histogram_width {}
} -returnCodes error -result {no errors to draw}

# A stand-in for bin/ovenwire that writes each ladder stage's arguments, and fails the run of the
# first net it is given of those named in the study's file fail.txt
proc fake_root {name} {
    set root [makeDirectory $name]
    file mkdir [file join $root bin]
    set fake [list \
        {set study [lindex $argv [expr {[lsearch -exact $argv --build] + 1}]]} \
        {set channel [open [file join $study arguments.txt] a]; puts $channel $argv; close $channel} \
        {set failing {}} \
        {if {[file exists [file join $study fail.txt]]} {set channel [open [file join $study fail.txt]]; set failing [read -nonewline $channel]; close $channel}} \
        {set lines {}} \
        {foreach {key value} [lrange $argv 1 end] {if {$key eq "--net" && $value in $failing} {lappend lines "net $value at tt, wire hot: far end not at its rail"}}} \
        {if {[llength $lines]} {puts stderr "ovenwire ladder: 1 ladder runs gave no figures:\n[lindex $lines 0]"; exit 1}}]
    makeFile [join $fake \n] [file join $root bin ovenwire]
    return $root
}

test study-4 {the study runs the ladders on the nets kept, then once more without a net whose run failed} -body {
    set root [fake_root study_root]
    set study [makeDirectory study_ladders]
    makeFile b [file join $study fail.txt]
    set arguments [list --sample S --build $study --kit asap7 --corner tt]
    set result [ovenwire::report::study_ladders $root $arguments {a b c} $study]
    list $result [string map [list $study STUDY] [slurp [file join $study arguments.txt]]]
} -cleanup {
    removeDirectory study_root
    removeDirectory study_ladders
} -errorOutput {ovenwire ladder: 1 ladder runs gave no figures:
net b at tt, wire hot: far end not at its rail
} -result {{{a c} {b {ladder at tt, wire hot: far end not at its rail}}} {ladder --sample S --build STUDY --kit asap7 --corner tt --net a --net b --net c
ladder --sample S --build STUDY --kit asap7 --corner tt --net a --net c
}}

test study-5 {a second failed run, or every net's run failed, fails the study} -body {
    set root [fake_root study_root]
    set study [makeDirectory study_ladders]
    set arguments [list --sample S --build $study --kit asap7 --corner tt]
    makeFile "b c" [file join $study fail.txt]
    set found {}
    foreach kept {b {a b c}} {
        lappend found [catch {ovenwire::report::study_ladders $root $arguments $kept $study} message] [string map [list $study STUDY] $message]
    }
    set found
} -cleanup {
    removeDirectory study_root
    removeDirectory study_ladders
} -match glob -errorOutput * -result {1 {every ladder run of the study failed; see STUDY/ladder.log} 1 {the ladder stage failed on the study; see STUDY/ladder.log}}

# Stand-ins for the study's stages and input copy: each stage call is kept as its stage, picked nets and
# log, and thermal and delay write every output but the refused nets' with a refusal in their log
proc study_stand_ins {root build refusals ladder_failures} {
    set ::study_calls {}
    set ::study_expected [list $root [file join $build study] $refusals $ladder_failures]
    rename ovenwire::report::study_stage saved_study_stage
    rename ovenwire::report::study_inputs saved_study_inputs
    proc ovenwire::report::study_inputs {args} {}
    proc ovenwire::report::study_stage {root stage arguments log} {
        lassign $::study_expected own study refusals ladder_failures
        if {$root ne $own} {
            error "stand-in: $stage called with root '$root'"
        }
        if {[file dirname $log] ne $study} {
            error "stand-in: $stage called with log '$log' outside the study"
        }
        set options [dict create]
        set nets {}
        set corners {}
        foreach {key value} $arguments {
            switch -- $key {
                --net {lappend nets $value}
                --corner {lappend corners $value}
                default {dict set options $key $value}
            }
        }
        if {[dict keys $options] ne {--sample --build --kit} || [dict get $options --build] ne $study} {
            error "stand-in: $stage called with arguments '$arguments'"
        }
        lappend ::study_calls [list $stage $nets $corners [file tail $log]]

        set lines {}
        switch -- $stage {
            thermal - delay {
                set suffix [dict get {thermal profile delay model} $stage]
                foreach corner $corners {
                    file mkdir [file join $study nets $corner]
                    foreach name [dict keys [ovenwire::nets::sample [dict get $options --sample]]] {
                        if {[dict exists $refusals $stage $corner $name]} {
                            lappend lines "$stage: net $name at $corner: [dict get $refusals $stage $corner $name]"
                        } else {
                            ovenwire::files::write [file join $study nets $corner $name.$suffix.csv] "stand-in\n"
                        }
                    }
                }
            }
            ladder {
                foreach name $nets {
                    if {[dict exists $ladder_failures $name]} {
                        lappend lines "net $name at [dict get $ladder_failures $name]"
                    }
                }
                if {[llength $lines]} {
                    set lines [linsert $lines 0 "ovenwire ladder: [llength $lines] ladder runs gave no figures:"]
                }
            }
        }
        ovenwire::files::write $log [expr {[llength $lines] ? "[join $lines \n]\n" : ""}]
        return [expr {[llength $lines] > 0}]
    }
}

proc drop_study_stand_ins {} {
    rename ovenwire::report::study_stage {}
    rename ovenwire::report::study_inputs {}
    rename saved_study_stage ovenwire::report::study_stage
    rename saved_study_inputs ovenwire::report::study_inputs
}

# The drawn net of a given place in the draw
proc drawn {place} {
    return [lindex [ovenwire::report::study_draw [ovenwire::stack::load]] $place 0]
}

test study-6 {the study passes each stage its nets and log, counts the refusals of thermal at ss and delay at tt, and runs the ladders and the report without them} -setup {
    set study_build [makeDirectory study_build]
    set refusals [dict create thermal [dict create ss [dict create [drawn 2] {too hot}]] \
        delay [dict create tt [dict create [drawn 5] {effective capacitance is off the axis}]]]
    set failures [dict create [drawn 9] {tt, wire hot: far end not at its rail}]
    study_stand_ins $::root $study_build $refusals $failures
} -body {
    set path [ovenwire::report::study_nets $study_build $::root {tt ss} asap7]
    set names [lmap row [ovenwire::report::study_draw [ovenwire::stack::load]] {lindex $row 0}]
    set passed [lsearch -all -inline -not -regexp $names "^([drawn 2]|[drawn 5])\$"]
    set kept [lsearch -all -inline -not -exact $passed [drawn 9]]
    set calls {}
    foreach call $::study_calls {
        lassign $call stage nets corners log
        lappend calls [list $stage [expr {$nets eq $passed ? "passed" : $nets eq $kept ? "kept" : $nets}] $corners $log]
    }
    list $path $calls [lsearch -all -inline -regexp [split [slurp $path] \n] {^\| }] [llength $kept]
} -cleanup {
    drop_study_stand_ins
    removeDirectory study_build
} -match glob -output "study-nets: 32 drawn, 29 kept, 3 refused ([drawn 2], [drawn 5], [drawn 9])\n" -result [list */study_build/study/reports/study.md \
    {{thermal {} {tt ss} thermal.log} {delay {} {tt ss} delay.log} {ladder passed {tt ss} ladder.log} {ladder kept {tt ss} ladder.log} {nets-report kept {tt ss} nets-report.log}} \
    [list {| refused net | stage and reason |} "| [drawn 2] | thermal at ss: too hot |" "| [drawn 5] | delay at tt: effective capacitance is off the axis |" \
        "| [drawn 9] | ladder at tt, wire hot: far end not at its rail |"] 29]

cleanupTests
