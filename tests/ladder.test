# Ladder tests
source [file join [file dirname [info script]] common.tcl]

set stack [ovenwire::stack::load]
set nets [ovenwire::nets::sample [file join $cases nets.tcl]]
set header [ovenwire::header::read [ovenwire::kit::seq_liberty ss]]
set folder [makeDirectory ladder_out]
set build [file join $folder build]
ovenwire::netlist::write_all [list ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R] [file join $build netlist]

proc deck_text {wire args} {
    set net [dict get $::nets x4_m4_300]
    return [slurp [ovenwire::ladder::deck [file join $::folder x4_$wire.sp] x4_m4_300 $net $::stack ss $::header $::build $wire {*}$args]]
}

test deck-1 {the hot ladder carries each section at its own profile temperature, and the reference one at 25 C} {
    set hot [deck_text hot]
    set reference [deck_text reference]
    set solution [ovenwire::nets::thermal $stack [dict get $nets x4_m4_300] 100.0]
    set first [ovenwire::thermal::temperature [dict get $solution net] [expr {300e-6 / 80}]]
    list [regexp -all -line {^rw\d+ } $hot] [regexp -line "^rw1 near w1 rwire r=\\{\\S+/\\(1\\+tc\\*tref\\)\\} temp=[format %.6f $first]$" $hot] \
        [regexp -all -line {^rw\d+ .* temp=25.000000$} $reference] [regexp -line {^xload vss vdd far data load_q DLLx1_ASAP7_75t_R$} $hot]
} {40 1 40 1}

# One section of 7.5 um of M4 from setRC.tcl: 2.03083e-2 kohm/um, brought to 0 C from 25 C by 4.3e-3
test deck-2 {a section's resistance is the layer RC times its length, at 0 C by the deck's own coefficient} {
    regexp -line {^rw1 near w1 rwire r=\{(\S+)/\(1\+tc\*tref\)\} temp=(\S+)$} [deck_text hot] - reference temperature
    set zero [expr {$reference / (1 + 4.3e-3 * 25)}]
    list [format %.5g $reference] [format %.5g [expr {20.3083 * 7.5}]] \
        [format %.5g [expr {$zero * (1 + 4.3e-3 * $temperature)}]] [format %.5g [expr {20.3083 * 7.5 * (1 + 4.3e-3 * $temperature) / (1 + 4.3e-3 * 25)}]]
} {152.31 152.31 196.74 196.74}

test deck-3 {the deck states copper's coefficient itself, whatever the model's beta} -setup {
    set saved $ovenwire::constants::beta
    set ovenwire::constants::beta 4.3
} -body {
    set text [deck_text reference]
    list [regexp {\.model rwire r tnom=0 tc1=4.3e-3} $text] [regexp {\.param tc=4.3e-3 tref=25} $text] [regexp {4\.3[^e]} $text]
} -cleanup {
    set ovenwire::constants::beta $saved
} -result {1 1 0}

test deck-4 {the stop time follows the wire's capacitance, by hand} {
    # x4_m4_300 at ss: ramp 120 / 0.8 = 150 ps; expected edge 3 ps/fF x 2.5 x (0.189434 fF/um x 300 um + 10 fF);
    # wire RC 20.3083 ohm/um x 0.189434 fF/um x (300 um)^2; window 3 ramps + 60 ps + 2 wire RC + 2.5 expected
    # edges, and the stop is 20 ps plus four windows, and eight with the window stretched twice
    set edge [expr {3.0 * 2.5 * (0.189434 * 300 + 10)}]
    set rc [expr {20.3083 * 0.189434e-3 * 300 ** 2}]
    set hand [expr {(20 + 4 * (3 * 150 + 60 + 2 * $rc + 2.5 * $edge)) * 1e-12}]
    regexp {tstop=(\S+)} [deck_text hot] - stop
    regexp {tstop=(\S+)} [deck_text hot 40 2] - stretched
    list [expr {abs($stop - $hand) <= 1e-5 * $hand}] [expr {abs($stretched - (2 * $hand - 20e-12)) <= 1e-5 * $hand}]
} {1 1}

test deck-5 {the count of sections can be raised, and a wire that is neither hot nor reference is refused} -body {
    list [regexp -all -line {^rw\d+ } [deck_text hot 100]] [catch {deck_text cold} message] $message
} -result {100 1 {wire cold is neither hot nor reference}}

test deck-6 {a net whose load has no netlist fails by name} -body {
    set net [dict get $nets x4_m4_60]
    ovenwire::ladder::deck [file join $folder none.sp] x4_m4_60 $net $stack ss $header $build hot
} -returnCodes error -match glob -result {net x4_m4_60: *DFFHQNx1_ASAP7_75t_R.sp is missing; run the netlist stage for DFFHQNx1_ASAP7_75t_R}

set log {
ready               =  1.000000e-06
near_delay_rise     =  5.000000e-11
far_delay_rise      =  1.200000e-10
near_slew_rise      =  4.000000e-11
far_slew_rise       =  9.000000e-11
settled_rise        =  6.299000e-01
near_delay_fall     =  4.000000e-11
far_delay_fall      =  1.100000e-10
near_slew_fall      =  3.500000e-11
far_slew_fall       =  8.500000e-11
settled_fall        =  2.000000e-06
}

test read-1 {a whole run gives both edges at both pins} {
    set found [ovenwire::ladder::read_run $log 0.63]
    list [dict size $found] [format %.4g [expr {[dict get $found far_delay_fall] * 1e12}]]
} {8 110}

test read-2 {a far end not low before the measured rise fails} -body {
    ovenwire::ladder::read_run [string map {1.000000e-06 1.500000e-02} $log] 0.63
} -returnCodes error -result {far end not at its rail (ready 0.015 V)}

test read-3 {a far end just inside 2 % of the swing passes and one just past fails} {
    # 2 % of 0.5 V is 0.01 V, which 0.02 * 0.5 gives exactly
    list [dict size [ovenwire::ladder::read_run [string map {6.299000e-01 0.5 2.000000e-06 0.01} $log] 0.5]] \
        [catch {ovenwire::ladder::read_run [string map {6.299000e-01 0.5 2.000000e-06 0.01000001} $log] 0.5} message] $message
} {8 1 {far end not at its rail (settled_fall 0.01000001 V)}}

test read-4 {a missing or negative figure fails} -body {
    list [catch {ovenwire::ladder::read_run [regsub -line {^far_slew_fall.*$} $log {}] 0.63} one] $one \
        [catch {ovenwire::ladder::read_run [string map {4.000000e-11 -4.000000e-11} $log] 0.63} two] $two
} -result {1 {measurement far_slew_fall is missing} 1 {near_slew_rise is -4e-11 s, not positive}}

# A made-up ladder file of one net, hot and at T_ref
proc ladder_file {name rows} {
    return [ovenwire::files::write [file join $::folder $name] "# made-up ladders\n$ovenwire::ladder::columns\n[join $rows \n]\n"]
}
set rows {
    a,hot,rise,50,120,40,90 a,hot,fall,40,110,35,85 a,reference,rise,50,110,40,88 a,reference,fall,40,100,35,84
}

test results-1 {ladder rows read back by net, wire and edge} {
    dict get [ovenwire::ladder::results [ladder_file good.csv $rows]] a reference fall far_delay
} 100.0

test results-2 {a second row, a missing wire, a garbled value and an unknown wire fail, naming the file} {
    set found {}
    foreach {name text} [list twice.csv [concat $rows a,hot,rise,1,2,3,4] short.csv [lrange $rows 0 2] \
        garbled.csv [lreplace $rows 0 0 a,hot,rise,50,1x0,40,90] cold.csv [lreplace $rows 0 0 a,cold,rise,50,120,40,90]] {
        catch {ovenwire::ladder::results [ladder_file $name $text]} message
        lappend found [string match "*$name*" $message]
    }
    set found
} {1 1 1 1}

# The hot far end at 120 ps less the T_ref pin at 50 ps is 70 ps, against a T_ref wire delay of
# 60 ps; 5 % of 70 ps is 3.5 ps
test derate-1 {T_ref wire delay times the derate just inside 5 % of the target passes, just past fails, on either side} {
    set hot {near_delay 48 far_delay 120}
    set reference {near_delay 50 far_delay 110}
    lmap derate {1.2249 1.2251 1.1084 1.1082} {dict get [ovenwire::ladder::derate_check $hot $reference $derate] pass}
} {1 0 1 0}

test derate-2 {on a short wire the 2 ps floor holds, just inside and just past} {
    set hot {near_delay 50 far_delay 60}
    set reference {near_delay 50 far_delay 58}
    lmap derate {1.499 1.501 1.0001 0.9999} {dict get [ovenwire::ladder::derate_check $hot $reference $derate] pass}
} {1 0 1 0}

# A driver 10 ps faster hot: the derate that carries the arrival is 70 / 60, while the hot wire
# delay alone would ask for 80 / 60
test derate-3 {the target counts from the T_ref pin arrival, not the hot one} {
    set hot {near_delay 40 far_delay 120}
    set reference {near_delay 50 far_delay 110}
    list [dict get [ovenwire::ladder::derate_check $hot $reference [expr {70.0 / 60.0}]] pass] \
        [dict get [ovenwire::ladder::derate_check $hot $reference [expr {80.0 / 60.0}]] pass] \
        [format %.3f [dict get [ovenwire::ladder::derate_check $hot $reference 1.0] target]]
} {1 0 70.000}

# A reference rise of 50 ps at the pin: the far end a hair later reads, level with it or a hair
# earlier fails, and a hot far end earlier than its pin fails too
test results-3 {a far end no later than its near end fails by file, line and net, just past either side} {
    set found {}
    foreach far {50.001 50 49.999} {
        set path [ladder_file far_$far.csv [lreplace $rows 2 2 a,reference,rise,50,$far,40,88]]
        lappend found [catch {ovenwire::ladder::results $path} message] [string map [list $path PATH] $message]
    }
    set path [ladder_file far_hot.csv [lreplace $rows 1 1 a,hot,fall,40,39.5,35,85]]
    lappend found [catch {ovenwire::ladder::results $path} message] [string map [list $path PATH] $message]
} {0 {a {hot {rise {near_delay 50.0 far_delay 120.0 near_slew 40.0 far_slew 90.0} fall {near_delay 40.0 far_delay 110.0 near_slew 35.0 far_slew 85.0}} reference {rise {near_delay 50.0 far_delay 50.001 near_slew 40.0 far_slew 88.0} fall {near_delay 40.0 far_delay 100.0 near_slew 35.0 far_slew 84.0}}}} 1 {PATH line 5: net a, reference rise: the far-end delay of 50 ps is not after the near-end delay of 50 ps} 1 {PATH line 5: net a, reference rise: the far-end delay of 49.999 ps is not after the near-end delay of 50 ps} 1 {PATH line 4: net a, hot fall: the far-end delay of 39.5 ps is not after the near-end delay of 40 ps}}

test inputs-1 {a corner's ladders are made from the deck template, the kit's files, the declared stack, the model's constants, the profile code and each netlist once, by key} {
    set picked [dict filter $nets key x4_m4_300]
    set inputs [ovenwire::ladder::inputs $picked ss $build]
    set expected [dict create deck [file join $root decks ladder.sp] models [ovenwire::kit::model_card ss] osdi [ovenwire::kit::osdi] \
        header [ovenwire::kit::seq_liberty ss] lef [ovenwire::stack::tech_lef] setrc [ovenwire::stack::setrc] stack [file join $root tech asap7 stack.tcl] \
        constants [file join $root lib ovenwire constants.tcl] profile [file join $root lib ovenwire thermal.tcl] \
        netlist/ICGx4_ASAP7_75t_R.sp [file join $build netlist ICGx4_ASAP7_75t_R.sp] netlist/DLLx1_ASAP7_75t_R.sp [file join $build netlist DLLx1_ASAP7_75t_R.sp]]
    set same [expr {[dict keys $inputs] eq [dict keys $expected]}]
    dict for {key path} $expected {
        if {[file normalize [dict get $inputs $key]] ne [file normalize $path]} {
            set same 0
        }
    }
    list $same [dict size [ovenwire::ladder::inputs [dict replace $picked other [dict get $picked x4_m4_300]] ss $build]]
} {1 11}

test inputs-2 {a net with a netlist missing fails by net} -body {
    ovenwire::ladder::inputs [dict filter $nets key x4_m4_60] ss $build
} -returnCodes error -match glob -result {net x4_m4_60: *DFFHQNx1_ASAP7_75t_R.sp is missing; run the netlist stage for DFFHQNx1_ASAP7_75t_R}

# Stand in for the ngspice pool: every run gives the same figures, or at the corners named fails
proc with_runs {script {failing {}}} {
    set ::failing $failing
    rename ovenwire::pool::run_jobs saved_run_jobs
    proc ovenwire::pool::run_jobs {jobs make read pattern retries folder label} {
        set results [dict create]
        set failures [dict create]
        foreach job $jobs {
            if {[file tail $folder] in $::failing} {
                dict set failures $job "far end not at its rail (ready 0.3 V)"
                continue
            }
            dict set results $job {near_delay_rise 50e-12 far_delay_rise 120e-12 near_slew_rise 40e-12 far_slew_rise 90e-12
                near_delay_fall 40e-12 far_delay_fall 110e-12 near_slew_fall 35e-12 far_slew_fall 85e-12}
        }
        return [list $results $failures]
    }
    try {
        uplevel 1 $script
    } finally {
        rename ovenwire::pool::run_jobs {}
        rename saved_run_jobs ovenwire::pool::run_jobs
    }
}

# A folder laid out like a tree: a build with the two netlists, and a sample of its own
proc tree_folder {name} {
    set tree [file join $::folder $name]
    file delete -force $tree
    file mkdir [file join $tree build]
    file copy [file join $::build netlist] [file join $tree build netlist]
    file copy [file join $::cases nets.tcl] [file join $tree nets.tcl]
    return $tree
}

# Nets that a reader of the folder asks for, from its own sample
proc tree_nets {tree {names x4_m4_300}} {
    return [ovenwire::nets::pick [ovenwire::nets::sample [file join $tree nets.tcl]] $names]
}

# Ladders of x4_m4_300 written in the folder by the ladder stage at a corner
proc tree_run {tree corner} {
    set nets [tree_nets $tree]
    return [with_runs {ovenwire::ladder::run $::stack $nets $corner [file join $tree build]}]
}

# A reader's verdict on the folder's ladder file of a corner: the hot fall far-end delay, or the
# refusal with the folder's path shortened to TREE
proc tree_read {tree corner {nets ""}} {
    if {$nets eq ""} {
        set nets [tree_nets $tree]
    }
    set build [file join $tree build]
    if {[catch {ovenwire::ladder::current [file join $build ladder $corner ladder.csv] $nets $corner $build} found]} {
        return [list 1 [string map [list $tree TREE] $found]]
    }
    return [list 0 [dict get $found x4_m4_300 hot fall far_delay]]
}

# Write a file again with its text changed by a map
proc edit_file {path map} {
    ovenwire::files::write $path [string map $map [slurp $path]]
}

# Write a ladder file again with its text changed by a pattern, and closed by a new checksum as
# its writer would close it, so that a reader must find the change by what the record says
proc reseal {path pattern replacement} {
    set text [regsub {# checksum: [0-9a-f]{8}\n$} [slurp $path] ""]
    ovenwire::files::write $path [ovenwire::record::seal [regsub -line $pattern $text $replacement] #]
}

test run-1 {the written ladders record the corner, each input by key with its checksum, each net's fields and each deck's checksum, and close with the file's checksum} {
    set tree [tree_folder recorded]
    set path [tree_run $tree ss]
    set text [slurp $path]
    set lines [regexp -all -inline -line {^# (?:corner|made from|net|deck of net|checksum): .*$} $text]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty ss]]
    set net [dict get [tree_nets $tree] x4_m4_300]
    set body [string range $text 0 [string last "# checksum: " $text]-1]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines 8] [lindex $lines 9] [lindex $lines 10] [lindex $lines 11] \
        [lindex $lines 12] [lindex $lines 13] [expr {[lindex $lines 14] eq "# deck of net: x4_m4_300 reference [ovenwire::ladder::deck_checksum x4_m4_300 $net $stack ss $header [file join $tree build] reference]"}] \
        [expr {[lindex $lines end] eq "# checksum: [ovenwire::record::text_checksum $body]"}] [string first $tree $text]
} [list 16 {# corner: ss} "# made from: deck [ovenwire::record::checksum [file join $root decks ladder.sp]]" \
    "# made from: constants [ovenwire::record::checksum [file join $root lib ovenwire constants.tcl]]" \
    "# made from: profile [ovenwire::record::checksum [file join $root lib ovenwire thermal.tcl]]" \
    "# made from: netlist/ICGx4_ASAP7_75t_R.sp [ovenwire::record::checksum [file join $build netlist ICGx4_ASAP7_75t_R.sp]]" \
    "# made from: netlist/DLLx1_ASAP7_75t_R.sp [ovenwire::record::checksum [file join $build netlist DLLx1_ASAP7_75t_R.sp]]" \
    {# net: x4_m4_300 ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M4 0.0003 1.2e-10 9950000000.0} \
    "# deck of net: x4_m4_300 hot [ovenwire::ladder::deck_checksum x4_m4_300 [dict get $nets x4_m4_300] $stack ss $header $build hot]" 1 1 -1]

test deck-7 {a deck's checksum holds its profile and thresholds but no path, and is the written deck's with its files named by key} {
    set net [dict get $nets x4_m4_300]
    set sum [ovenwire::ladder::deck_checksum x4_m4_300 $net $stack ss $header $build hot]
    set written [deck_text hot]
    set map [list [file normalize [file join $build netlist ICGx4_ASAP7_75t_R.sp]] netlist/ICGx4_ASAP7_75t_R.sp \
        [file normalize [file join $build netlist DLLx1_ASAP7_75t_R.sp]] netlist/DLLx1_ASAP7_75t_R.sp [ovenwire::kit::model_card ss] models \
        "xdriver vss vdd ena se clk near " "xdriver ports of netlist/ICGx4_ASAP7_75t_R.sp " \
        "xload vss vdd far data load_q " "xload ports of netlist/DLLx1_ASAP7_75t_R.sp "]
    set found [list [expr {[ovenwire::record::text_checksum [string map $map $written]] eq $sum}] \
        [expr {$sum eq [ovenwire::ladder::deck_checksum x4_m4_300 $net $stack ss $header [file join $folder elsewhere] hot]}] \
        [expr {$sum eq [ovenwire::ladder::deck_checksum x4_m4_300 $net $stack ss $header $build reference]}]]
    dict set header input_threshold_pct_rise 49.0
    lappend found [expr {$sum eq [ovenwire::ladder::deck_checksum x4_m4_300 $net $stack ss $header $build hot]}]
} {1 1 0 0}

test fresh-1 {a file whose inputs and net are unchanged is read, also after a netlist is written again alike with a later time} {
    set tree [tree_folder unchanged]
    set path [tree_run $tree ss]
    set before [tree_read $tree ss]
    set netlist [file join $tree build netlist DLLx1_ASAP7_75t_R.sp]
    ovenwire::files::write $netlist [slurp $netlist]
    file mtime $netlist [expr {[file mtime $path] + 10}]
    list $before [tree_read $tree ss]
} {{0 110.0} {0 110.0}}

test fresh-2 {a netlist changed since fails by file and key, and so does one gone} {
    set tree [tree_folder changed]
    tree_run $tree ss
    set netlist [file join $tree build netlist DLLx1_ASAP7_75t_R.sp]
    ovenwire::files::write $netlist "[slurp $netlist]* changed\n"
    set found [tree_read $tree ss]
    file delete $netlist
    concat $found [tree_read $tree ss]
} {1 {TREE/build/ladder/ss/ladder.csv is stale: its netlist/DLLx1_ASAP7_75t_R.sp (TREE/build/netlist/DLLx1_ASAP7_75t_R.sp) has changed since it was written; run the ladder stage again} 1 {net x4_m4_300: TREE/build/netlist/DLLx1_ASAP7_75t_R.sp is missing; run the netlist stage for DLLx1_ASAP7_75t_R}}

test fresh-3 {a copy of the folder reads its ladders, and refuses them by net once its own sample gives the net longer or shorter} {
    set tree [tree_folder original]
    tree_run $tree ss
    set found {}
    foreach {name length} {copy_same 300 copy_longer 600 copy_shorter 150} {
        set copy [file join $folder $name]
        file delete -force $copy
        file copy $tree $copy
        edit_file [file join $copy nets.tcl] [list "DLLx1_ASAP7_75t_R M4 300 120" "DLLx1_ASAP7_75t_R M4 $length 120"]
        lappend found {*}[tree_read $copy ss]
    }
    set found
} {0 110.0 1 {TREE/build/ladder/ss/ladder.csv is stale: net x4_m4_300 was run as 'ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M4 0.0003 1.2e-10 9950000000.0', but is now 'ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M4 0.0006 1.2e-10 9950000000.0'; run the ladder stage again} 1 {TREE/build/ladder/ss/ladder.csv is stale: net x4_m4_300 was run as 'ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M4 0.0003 1.2e-10 9950000000.0', but is now 'ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M4 0.00015 1.2e-10 9950000000.0'; run the ladder stage again}}

test fresh-4 {a net whose driver, load, layer, slew or density has changed, or whose length is one step of a double longer or shorter, fails by net} {
    set tree [tree_folder fields]
    tree_run $tree ss
    foreach cell {ICGx1_ASAP7_75t_R DHLx1_ASAP7_75t_R} {
        ovenwire::files::write [file join $tree build netlist $cell.sp] "* stand-in netlist of $cell\n"
    }
    set net [dict get [tree_nets $tree] x4_m4_300]
    set found {}
    binary scan [binary format Q [dict get $net length]] w bits
    binary scan [binary format w [expr {$bits + 1}]] Q above
    binary scan [binary format w [expr {$bits - 1}]] Q below
    foreach {key value} [list driver ICGx1_ASAP7_75t_R load DHLx1_ASAP7_75t_R layer M5 slew 8e-11 density 9.96e9 length $above length $below] {
        set nets [dict create x4_m4_300 [dict replace $net $key $value]]
        lappend found [string match "1 {TREE/build/ladder/ss/ladder.csv is stale: net x4_m4_300 was run as *; run the ladder stage again}" [tree_read $tree ss $nets]]
    }
    set found
} {1 1 1 1 1 1 1}

test fresh-5 {a moved folder still reads its ladders} {
    set tree [tree_folder before_move]
    tree_run $tree ss
    set moved [file join $folder after_move]
    file delete -force $moved
    file rename $tree $moved
    list [file exists $tree] [tree_read $moved ss]
} {0 {0 110.0}}

test fresh-6 {a file of another corner, or of none, is refused by its path and corner} {
    set tree [tree_folder corners]
    tree_run $tree ss
    set ss [file join $tree build ladder ss ladder.csv]
    file mkdir [file join $tree build ladder tt]
    file copy $ss [file join $tree build ladder tt ladder.csv]
    set found [tree_read $tree tt]
    tree_run $tree tt
    file copy -force [file join $tree build ladder tt ladder.csv] $ss
    lappend found {*}[tree_read $tree ss]
    edit_file $ss {"# corner: tt\n" ""}
    lappend found {*}[tree_read $tree ss]
} {1 {TREE/build/ladder/tt/ladder.csv holds the ladders of corner ss, not tt; run the ladder stage again} 1 {TREE/build/ladder/ss/ladder.csv holds the ladders of corner tt, not ss; run the ladder stage again} 1 {TREE/build/ladder/ss/ladder.csv records no corner; run the ladder stage again}}

test fresh-7 {a file that lacks a key or the net asked for is refused by the key or net} {
    set tree [tree_folder lacking]
    set path [tree_run $tree ss]
    set text [slurp $path]
    set found {}
    foreach pattern {{^# made from: osdi .*\n} {^# made from: netlist/ICGx4_ASAP7_75t_R.sp .*\n} {^# net: x4_m4_300 .*\n} {^# deck of net: x4_m4_300 reference .*\n}} {
        ovenwire::files::write $path $text
        reseal $path $pattern ""
        lappend found {*}[tree_read $tree ss]
    }
    set found
} {1 {TREE/build/ladder/ss/ladder.csv records no checksum of its osdi; run the ladder stage again} 1 {TREE/build/ladder/ss/ladder.csv records no checksum of its netlist/ICGx4_ASAP7_75t_R.sp; run the ladder stage again} 1 {TREE/build/ladder/ss/ladder.csv records no net x4_m4_300; run the ladder stage again} 1 {TREE/build/ladder/ss/ladder.csv records no reference deck of net x4_m4_300; run the ladder stage again}}

test fresh-8 {nets and netlists recorded beyond those asked for are fine} {
    set tree [tree_folder extra]
    ovenwire::files::write [file join $tree build netlist DFFHQNx1_ASAP7_75t_R.sp] "* stand-in netlist\n"
    set two [tree_nets $tree {x4_m4_300 x4_m4_60}]
    with_runs {ovenwire::ladder::run $stack $two ss [file join $tree build]}
    list [tree_read $tree ss] [lindex [tree_read $tree ss [dict filter $two key x4_m4_60]] 0]
} {{0 110.0} 0}

test fresh-9 {a garbled or repeated record line fails by file and line} {
    set tree [tree_folder garbled]
    set path [tree_run $tree ss]
    set text [slurp $path]
    set found {}
    foreach {pattern replacement} {
        {(# made from: deck )[0-9a-f]{8}} {\11x2}
        {(# made from: deck) [0-9a-f]{8}} {\1}
        {(# corner: )ss} {\1s s}
        {(# net: x4_m4_300 \S+ \S+ \S+) \S+} {\1 nan}
        {(# net: x4_m4_300 \S+ \S+ \S+) \S+} {\1}
        {(# net: x4_m4_300) } {\1 "}
        {(# made from: lef [^\n]*\n)} {\1\1}
        {(# net: [^\n]*\n)} {\1\1}
        {(# corner: ss\n)} {\1\1}
        {(# deck of net: x4_m4_300) hot \S+} {\1 warm 0123abcd}
        {(# deck of net: x4_m4_300 hot [^\n]*\n)} {\1\1}
    } {
        ovenwire::files::write $path [regsub $pattern $text $replacement]
        lappend found [lindex [tree_read $tree ss] 1]
    }
    set found
} {{TREE/build/ladder/ss/ladder.csv line 3: 'deck 1x2' is not an input and its checksum} {TREE/build/ladder/ss/ladder.csv line 3: 'deck' is not an input and its checksum} {TREE/build/ladder/ss/ladder.csv line 2: 's s' is not a corner} {TREE/build/ladder/ss/ladder.csv line 14: net x4_m4_300 has 'nan', not a finite number} {TREE/build/ladder/ss/ladder.csv line 14: 'x4_m4_300 ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M4 1.2e-10 9950000000.0' is not a net's name, driver, load, layer, length, slew and density} {TREE/build/ladder/ss/ladder.csv line 14: 'x4_m4_300 "ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M4 0.0003 1.2e-10 9950000000.0' is not a net's name, driver, load, layer, length, slew and density} {TREE/build/ladder/ss/ladder.csv line 8: lef is recorded twice} {TREE/build/ladder/ss/ladder.csv line 15: net x4_m4_300 is recorded twice} {TREE/build/ladder/ss/ladder.csv line 3: a second corner, ss} {TREE/build/ladder/ss/ladder.csv line 15: 'x4_m4_300 warm 0123abcd' is not a net, a wire and the checksum of its deck} {TREE/build/ladder/ss/ladder.csv line 16: the hot deck of net x4_m4_300 is recorded twice}}

test fresh-10 {a data row or a net line edited after the run, here to a density ten times higher in the sample and the record alike, is refused by the file's checksum} {
    set tree [tree_folder edited]
    set path [tree_run $tree ss]
    set text [slurp $path]
    set found {}
    edit_file $path {x4_m4_300,hot,fall,40,110 x4_m4_300,hot,fall,40,111}
    lappend found {*}[regsub {checksum [0-9a-f]{8}} [tree_read $tree ss] checksum]
    ovenwire::files::write $path $text
    edit_file [file join $tree nets.tcl] {"DLLx1_ASAP7_75t_R M4 300 120 9.95e9" "DLLx1_ASAP7_75t_R M4 300 120 9.95e10"}
    edit_file $path {"M4 0.0003 1.2e-10 9950000000.0" "M4 0.0003 1.2e-10 99500000000.0"}
    lappend found {*}[regsub {checksum [0-9a-f]{8}} [tree_read $tree ss] checksum]
} {1 {TREE/build/ladder/ss/ladder.csv was changed after it was written: its text no longer gives its checksum; run the ladder stage again} 1 {TREE/build/ladder/ss/ladder.csv was changed after it was written: its text no longer gives its checksum; run the ladder stage again}}

test fresh-11 {a changed constant of the model or a changed profile makes the ladders stale, since each hot deck carries the profile} -setup {
    set saved [list $ovenwire::constants::k_insulator $ovenwire::constants::beta]
} -body {
    set tree [tree_folder constants]
    tree_run $tree ss
    set found [tree_read $tree ss]
    set ovenwire::constants::k_insulator 0.125
    lappend found {*}[tree_read $tree ss]
    lassign $saved ovenwire::constants::k_insulator
    set ovenwire::constants::beta [expr {4.3e-3 * 1000}]
    lappend found {*}[tree_read $tree ss]
} -cleanup {
    lassign $saved ovenwire::constants::k_insulator ovenwire::constants::beta
} -result {0 110.0 1 {TREE/build/ladder/ss/ladder.csv is stale: the hot deck of net x4_m4_300 is not the one that was run, so the code or an input that writes it has changed; run the ladder stage again} 1 {TREE/build/ladder/ss/ladder.csv is stale: the hot deck of net x4_m4_300 is not the one that was run, so the code or an input that writes it has changed; run the ladder stage again}}

test fresh-12 {an ss file whose corner line was changed to tt is named as another corner's ladders, before its checksum is read} {
    set tree [tree_folder relabelled]
    set ss [tree_run $tree ss]
    file mkdir [file join $tree build ladder tt]
    set tt [file join $tree build ladder tt ladder.csv]
    file copy $ss $tt
    edit_file $tt {"# corner: ss" "# corner: tt"}
    set found [tree_read $tree tt]
    reseal $tt {^# corner: ss$} {# corner: tt}
    lappend found {*}[tree_read $tree tt]
} {1 {TREE/build/ladder/tt/ladder.csv says corner tt but holds the ladders of corner ss, whose header and models it was made from; run the ladder stage again} 1 {TREE/build/ladder/tt/ladder.csv says corner tt but holds the ladders of corner ss, whose header and models it was made from; run the ladder stage again}}

test run-2 {runs that fail at tt leave no old ladders at any corner named, and so does a netlist missing} {
    set copy [file join $folder failed_build]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $build netlist] [file join $copy netlist]
    set found {}
    foreach failing {tt {}} {
        if {$failing eq ""} {
            file delete [file join $copy netlist ICGx4_ASAP7_75t_R.sp]
        }
        foreach corner {tt ss} {
            ovenwire::files::write [file join $copy ladder $corner ladder.csv] "# old ladders\n"
        }
        lappend found [catch {with_runs {ovenwire::ladder::run $stack [dict filter $nets key x4_m4_300] {tt ss} $copy} $failing} message] \
            [string map [list $copy BUILD] $message] [file exists [file join $copy ladder tt ladder.csv]] [file exists [file join $copy ladder ss ladder.csv]]
    }
    set found
} {1 {2 ladder runs gave no figures:
net x4_m4_300 at tt, wire hot: far end not at its rail (ready 0.3 V)
net x4_m4_300 at tt, wire reference: far end not at its rail (ready 0.3 V)} 0 0 1 {net x4_m4_300: BUILD/netlist/ICGx4_ASAP7_75t_R.sp is missing; run the netlist stage for ICGx4_ASAP7_75t_R} 0 0}

removeDirectory ladder_out
cleanupTests
