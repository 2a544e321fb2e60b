# Fitted driver view tests
source [file join [file dirname [info script]] common.tcl]

set header [ovenwire::header::check [ovenwire::header::parse [slurp [file join $cases header_tt.lib]]] test]
set fits [with_axes ICGx1_ASAP7_75t_R {*}$fit_icg_axes {
    ovenwire::fit::fit_cell [file join $cases fit_icg.csv] $header ICGx1_ASAP7_75t_R
}]
set folder [makeDirectory drivers_out]
lassign [ovenwire::fit::write_csv [dict create ICGx1_ASAP7_75t_R $fits] $folder tt [dict create char/tt/ICGx1_ASAP7_75t_R.csv [file join $cases fit_icg.csv]]] table residuals

# Lines of the small case, and a copy of them written into the test folder
proc case_lines {} {
    return [split [string trimright [slurp [file join $::cases drivers_fits.csv]] \n] \n]
}

proc write_case {name lines} {
    return [ovenwire::files::write [file join $::folder $name.csv] [join $lines \n]\n]
}

# Lines with one field of one line replaced
proc set_field {lines index column value} {
    set fields [split [lindex $lines $index] ,]
    lset fields $column $value
    lset lines $index [join $fields ,]
    return $lines
}

# Error of a case with its path taken off, or taken when it reads
proc refusal {path} {
    if {[catch {ovenwire::drivers::read_fits $path} message]} {
        return [string range $message [string length $path] end]
    }
    return taken
}

test read-1 {the fitted parameters read back as written, in SI} {
    set back [ovenwire::drivers::read_fits $table]
    set slew [lindex [lsort -real [dict keys [dict get $fits fall]]] end]
    set written [dict get $fits fall $slew params]
    set read [dict get $back ICGx1_ASAP7_75t_R fall $slew params]
    lmap name {t0 delta0 k rs cp} {expr {abs([dict get $read $name] / [dict get $written $name] - 1) < 1e-5}}
} {1 1 1 1 1}

test read-2 {a missing parameter file fails} -body {
    ovenwire::drivers::read_fits [file join $folder none.csv]
} -returnCodes error -match glob -result {*none.csv is missing}

test read-3 {a garbled parameter fails} -body {
    ovenwire::drivers::read_fits [write_case garbled [set_field [case_lines] 4 2 x10]]
} -returnCodes error -match glob -result {*garbled.csv line 5: slew_ps is 'x10', not a number}

test read-4 {the small case reads as written, in SI} {
    set back [ovenwire::drivers::read_fits [file join $cases drivers_fits.csv]]
    set params [dict get $back ICGx1_ASAP7_75t_R fall 40 params]
    list [dict keys [dict get $back ICGx1_ASAP7_75t_R]] [dict keys [dict get $back ICGx1_ASAP7_75t_R fall]] \
        [lmap {name value} {t0 8.3e-12 delta0 6.1e-12 k 2600.0 rs 3050.0 cp 2.9e-16} {
            expr {abs([dict get $params $name] / $value - 1.0) < 1e-12}
        }]
} {{rise fall} {10 40} {1 1 1 1 1}}

test read-5 {a second row for one cell, edge and slew fails, naming both lines} -body {
    set lines [linsert [case_lines] 7 [lindex [case_lines] 4]]
    ovenwire::drivers::read_fits [write_case twice [lreplace $lines 2 2 {# rows: 5}]]
} -returnCodes error -match glob -result {*twice.csv line 8 repeats ICGx1_ASAP7_75t_R rise at slew 10 ps, first given at line 5}

test read-6 {the same slew written another way is still a second row} -body {
    ovenwire::drivers::read_fits [write_case spelled [set_field [set_field [case_lines] 6 2 10.0] 7 2 1e1]]
} -returnCodes error -match glob -result {*spelled.csv line 8 repeats ICGx1_ASAP7_75t_R fall at slew 10 ps, first given at line 7}

test read-7 {a NaN or negative Rs fails} {
    lmap value {nan -3900} {refusal [write_case rs [set_field [case_lines] 5 6 $value]]}
} {{ line 6: rs_ohm is 'nan', not a finite number} { line 6: rs_ohm is '-3900', not positive}}

test read-8 {Delta0, k, Rs and Cp at zero fail, just above zero they are taken, and a negative t0 is taken} {
    set results {}
    foreach column {4 5 6 7} {
        foreach value {0 1e-9} {
            lappend results [refusal [write_case positive [set_field [case_lines] 4 $column $value]]]
        }
    }
    set early [ovenwire::drivers::read_fits [write_case early [set_field [case_lines] 4 3 -2.5]]]
    lappend results [dict get $early ICGx1_ASAP7_75t_R rise 10 params t0]
} {{ line 5: delta0_ps is '0', not positive} taken { line 5: k_ps_per_ff is '0', not positive} taken\
    { line 5: rs_ohm is '0', not positive} taken { line 5: cp_ff is '0', not positive} taken -2.5e-12}

test read-9 {an infinite t0 or worst error fails} {
    list [refusal [write_case infinite [set_field [case_lines] 4 3 inf]]] \
        [refusal [write_case infinite [set_field [case_lines] 4 9 -inf]]]
} {{ line 5: t0_ps is 'inf', not a finite number} { line 5: worst_delay_pct is '-inf', not a finite number}}

test read-10 {a cell with no fall rows fails} -body {
    ovenwire::drivers::read_fits [write_case rise_only [lreplace [lrange [case_lines] 0 5] 2 2 {# rows: 2}]]
} -returnCodes error -match glob -result {*rise_only.csv: ICGx1_ASAP7_75t_R has no fall rows}

test read-11 {edges with different slews fail} -body {
    ovenwire::drivers::read_fits [write_case slews [set_field [case_lines] 7 2 80]]
} -returnCodes error -match glob -result {*slews.csv: ICGx1_ASAP7_75t_R has rise slews 10, 40 ps but fall slews 10, 80 ps}

test read-12 {a file cut short by a row fails} -body {
    ovenwire::drivers::read_fits [write_case short [lrange [case_lines] 0 end-1]]
} -returnCodes error -match glob -result {*short.csv holds 3 rows where its row count gives 4; the file is cut short or garbled}

test read-13 {a file cut inside its last row fails} -body {
    set lines [case_lines]
    ovenwire::drivers::read_fits [write_case cut [lreplace $lines end end [string range [lindex $lines end] 0 end-5]]]
} -returnCodes error -match glob -result {*cut.csv line 8: expected 12 fields, found 11}

test read-14 {a file with no header fails} -body {
    ovenwire::drivers::read_fits [write_case headless [lreplace [case_lines] 3 3]]
} -returnCodes error -match glob -result {*headless.csv line 4: expected header 'cell,edge,*', found 'ICGx1_ASAP7_75t_R,rise,10,*'}

test read-15 {a file cut before its header fails} -body {
    ovenwire::drivers::read_fits [write_case comments [lrange [case_lines] 0 2]]
} -returnCodes error -match glob -result {*comments.csv holds no header}

test read-16 {a file with no row count fails} -body {
    ovenwire::drivers::read_fits [write_case uncounted [lreplace [case_lines] 2 2]]
} -returnCodes error -match glob -result {*uncounted.csv has no '# rows:' line; run the fit stage again}

test read-17 {a row with a field too many fails} -body {
    set lines [case_lines]
    ovenwire::drivers::read_fits [write_case wide [lreplace $lines 6 6 [lindex $lines 6],1]]
} -returnCodes error -match glob -result {*wide.csv line 7: expected 12 fields, found 13}

# One-pole output after a ramp of length D: 1 - tau/D exp(-t/tau) (exp(D/tau) - 1), which reaches
# the level y at t = tau ln(tau (exp(D/tau) - 1) / (D (1 - y)))
proc after_ramp {tau ramp level} {
    return [expr {$tau * log($tau * (exp($ramp / $tau) - 1.0) / ($ramp * (1.0 - $level)))}]
}

test view-1 {each view entry is the hand-solved current source of a ramp at its own edge, slew and load, with its pin capacitance} {
    # At 4 fF the rise has tau = 2 kohm x 5 fF = 10 ps after a 1 ps ramp, which ends at 4.8 %,
    # and the fall tau = 1 kohm x 5 fF = 5 ps after a 2 ps ramp, which ends at 17.6 %, so every
    # threshold (rise 55 %, 10-90 %; fall 45 %, 20-80 %, so 55 %, 20 % and 80 % rising) falls after the ramp.
    # The rise starts 4 ps and the fall 5 ps after the clock, so each table is written apart.
    set saved [dict get $ovenwire::cells::table ICGx1_ASAP7_75t_R]
    dict set ovenwire::cells::table ICGx1_ASAP7_75t_R slew {10 40}
    dict set ovenwire::cells::table ICGx1_ASAP7_75t_R load {1 4}
    set rise [ovenwire::csm::read_table [ramp_csm [file join $folder view_rise.csv] ICGx1_ASAP7_75t_R 0.7 {rise 2000.0 fall 1000.0} 4.0 1.0] ICGx1_ASAP7_75t_R]
    set fall [ovenwire::csm::read_table [ramp_csm [file join $folder view_fall.csv] ICGx1_ASAP7_75t_R 0.7 {rise 2000.0 fall 1000.0} 5.0 2.0] ICGx1_ASAP7_75t_R]
    set data [dict replace $rise data [dict merge [dict get $rise data] [dict create fall [dict get $fall data fall]]] \
        grid [dict merge [dict get $rise grid] [dict create fall [dict get $fall grid fall]]]]
    set fits [dict create rise {10 {cp 1e-15 worst 0} 40 {cp 1e-15 worst 0}} fall {10 {cp 1e-15 worst 0} 40 {cp 1e-15 worst 0}}]
    set characterisation [dict create capacitance {CLK {rise 2.0 fall 2.1} ENA {rise 0.4 fall 0.41} SE {rise 0.4 fall 0.41}}]
    set view [ovenwire::drivers::view_data ICGx1_ASAP7_75t_R $data $fits $characterisation $header]
    dict set ovenwire::cells::table ICGx1_ASAP7_75t_R $saved

    # Delays and slews in ps; the fall slew, with both levels after the ramp, is tau ln 4
    set expected [list \
        [expr {4.0 + [after_ramp 10.0 1.0 0.55]}] [expr {[after_ramp 10.0 1.0 0.9] - [after_ramp 10.0 1.0 0.1]}] \
        [expr {5.0 + [after_ramp 5.0 2.0 0.55]}] [expr {[after_ramp 5.0 2.0 0.8] - [after_ramp 5.0 2.0 0.2]}]]
    set found [list [dict get $view delay GCLK CLK rise {40 4}] [dict get $view transition GCLK CLK rise {40 4}] \
        [dict get $view delay GCLK CLK fall {40 4}] [dict get $view transition GCLK CLK fall {40 4}]]
    list [lmap value $found hand $expected {expr {abs($value - $hand) < 2e-3}}] \
        [format %.4f [lindex $expected 3]] [dict get $view capacitance CLK fall]
} {{1 1 1 1} 6.9315 2.1}

test thresholds-1 {each edge takes its own thresholds from the header} {
    list [ovenwire::drivers::thresholds $header rise] [ovenwire::drivers::thresholds $header fall]
} {{output 55.0 lower 10.0 upper 90.0 flag -rise} {output 45.0 lower 20.0 upper 80.0 flag -fall}}

# A build with old fit outputs and a characterisation of ICGx1 on the axes of fit_icg.csv
set build [file join $folder build]
set outputs [lmap path {fit/tt/drivers.csv fit/tt/drivers_residuals.csv drivers/tt/ovenwire_drivers_tt.lib fit/tt/source.csv} {file join $build $path}]
set characterisation [file join $build char tt ICGx1_ASAP7_75t_R.csv]

proc old_build {text} {
    foreach path $::outputs {
        ovenwire::files::write $path "old\n"
    }
    ovenwire::files::write $::characterisation $text
    set ::saved_cell [dict get $ovenwire::cells::table ICGx1_ASAP7_75t_R]
    dict set ovenwire::cells::table ICGx1_ASAP7_75t_R slew {10 40 160}
    dict set ovenwire::cells::table ICGx1_ASAP7_75t_R load {0.72 2.88 5.76 11.52 46.08}

    # A ramp source behind 3.5 kohm (2.8 kohm on the fall) as its current source, after its netlist, which
    # the made-up characterisation fits with a pin capacitance inside the fit's range
    ovenwire::files::write [file join $::build netlist ICGx1_ASAP7_75t_R.sp] "* stand-in\n"
    set table [ramp_csm [file join $::build csm tt ICGx1_ASAP7_75t_R.csv] ICGx1_ASAP7_75t_R 0.7 {rise 3500.0 fall 2800.0} 8.0 5.0]
    record_csm $table ICGx1_ASAP7_75t_R tt $::build
}

# A characterisation of ICGx1's axes made from the ramp source behind the resistances of old_build's
# current source, with its 8 ps start and 5 ps ramp lengthened by 1 ps/pF and a 0.3 fF pin, so that
# both the ramp fit and the current source's pin capacitance fit it inside their bounds
proc ramp_characterisation {} {
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty tt]]
    set derate [dict get $header slew_derate_from_library]
    set lines [list "# Made-up ICGx1_ASAP7_75t_R characterisation from a ramp source behind 3.5 kohm (2.8 kohm on the fall)" \
        record,pin,related,edge,slew_ps,load_ff,value,state]
    set rows {}
    foreach edge {rise fall} rs {3500.0 2800.0} {
        set params [dict create t0 8e-12 delta0 5e-12 k 1.0 rs $rs cp 0.3e-15]
        foreach slew {10 40 160} {
            foreach load {0.72 2.88 5.76 11.52 46.08} {
                set found [ovenwire::fit::model $params [expr {$load * 1e-15}] [ovenwire::drivers::thresholds $header $edge]]
                lappend lines [format "delay,GCLK,CLK,%s,%s,%s,%.6g," $edge $slew $load [expr {[dict get $found delay] * 1e12}]]
                lappend rows [format "transition,GCLK,CLK,%s,%s,%s,%.6g," $edge $slew $load [expr {[dict get $found slew] * 1e12 / $derate}]]
            }
        }
    }
    lappend lines {*}$rows "state,GCLK,CLK,rise,,,,ENA=1 SE=0" "state,GCLK,CLK,fall,,,,ENA=1 SE=0"
    foreach pin {CLK ENA SE} value {2.0 0.4 0.41} {
        foreach edge {rise fall} {
            lappend lines "capacitance,$pin,,$edge,,,$value,"
        }
    }
    return [join $lines \n]\n
}

proc restore {} {
    dict set ovenwire::cells::table ICGx1_ASAP7_75t_R $::saved_cell
    file delete -force $::build
}

test write_corner-1 {a list with no driver fails and leaves no old output} -setup {
    old_build [slurp [file join $cases fit_icg.csv]]
} -body {
    catch {ovenwire::drivers::write_corner tt $build {}} message
    list $message [lmap path $outputs {file exists $path}]
} -cleanup restore -result {{the cell list {} holds no driver to fit at tt} {0 0 0 0}}

test write_corner-2 {a garbled characterisation fails, naming its file, and leaves no old output} -setup {
    old_build [string map {delay,GCLK,CLK,rise,10,2.88, delay,GCLK,CLK,rise,10,2.88,x} [slurp [file join $cases fit_icg.csv]]]
} -body {
    catch {ovenwire::drivers::write_corner tt $build ICGx1_ASAP7_75t_R} message
    list [string match "$characterisation line 4: *" $message] [lmap path $outputs {file exists $path}]
} -cleanup restore -result {1 {0 0 0 0}}

test write_corner-3 {the fit writes its view and parameters, which record their corner and the files they came from by path under the build} -setup {
    old_build [ramp_characterisation]
} -body {
    set written [ovenwire::drivers::write_corner tt $build ICGx1_ASAP7_75t_R]
    set back [ovenwire::drivers::read_fits [lindex $outputs 0]]
    set records [lmap path [list [lindex $outputs 0] [lindex $outputs 3]] {ovenwire::record::parse $path [slurp $path] #}]
    list [expr {$written eq [list [lindex $outputs 2] [lindex $outputs 0] [lindex $outputs 1] [lindex $outputs 3]]}] \
        [lmap record $records {dict get $record corner}] [lmap record $records {dict keys [dict get $record sums]}] \
        [expr {[dict get [lindex $records 1] sums csm/tt/ICGx1_ASAP7_75t_R.csv] eq [ovenwire::record::checksum [file join $build csm tt ICGx1_ASAP7_75t_R.csv]]}] \
        [dict keys $back] [dict keys [dict get $back ICGx1_ASAP7_75t_R rise]] \
        [string match "*cell (ICGx1_ASAP7_75t_R)*" [slurp [lindex $outputs 2]]] \
        [lsort [dict keys [dict get [ovenwire::drive::read_fits [lindex $outputs 3]] ICGx1_ASAP7_75t_R fall]]] \
        [dict keys [ovenwire::nets::fits tt $build]] [dict keys [ovenwire::nets::sources tt $build ICGx1_ASAP7_75t_R]]
} -cleanup restore -result {1 {tt tt} {{header char/tt/ICGx1_ASAP7_75t_R.csv} {header char/tt/ICGx1_ASAP7_75t_R.csv csm/tt/ICGx1_ASAP7_75t_R.csv}} 1 ICGx1_ASAP7_75t_R {10 40 160} 1 {10 160 40} ICGx1_ASAP7_75t_R ICGx1_ASAP7_75t_R}

test write_corner-6 {the written fits read in a moved build, and another corner's fits, a changed or gone input, a key of another corner and a cell with no recorded characterisation are refused by file} -setup {
    old_build [ramp_characterisation]
} -body {
    ovenwire::drivers::write_corner tt $build ICGx1_ASAP7_75t_R
    set moved [file join $folder moved]
    file delete -force $moved
    file rename $build $moved
    set found [list [dict keys [ovenwire::nets::fits tt $moved]] [dict keys [ovenwire::nets::sources tt $moved ICGx1_ASAP7_75t_R]]]
    file rename $moved $build
    set drivers [lindex $outputs 0]
    set source [lindex $outputs 3]
    set text [slurp $drivers]
    proc attempt {script} {
        catch {uplevel 1 $script} message
        return [string map [list $::build BUILD] $message]
    }

    # Another corner's file in tt's folder, and one whose corner line says tt
    file mkdir [file join $build fit ss]
    ovenwire::files::write [file join $build fit ss drivers.csv] $text
    lappend found [attempt {ovenwire::nets::fits ss $build}]
    ovenwire::files::write [file join $build fit ss drivers.csv] [ovenwire::record::seal [regsub {# checksum: \S+\n$} [string map {"# corner: tt" "# corner: ss"} $text] ""] #]
    lappend found [attempt {ovenwire::nets::fits ss $build}]

    # A current table changed; a characterisation changed since the fit, then gone
    set table [file join $build csm tt ICGx1_ASAP7_75t_R.csv]
    ovenwire::files::write $table "[slurp $table]# edited\n"
    lappend found [attempt {ovenwire::nets::sources tt $build ICGx1_ASAP7_75t_R}]
    ovenwire::files::write $characterisation "[slurp $characterisation]# run again\n"
    lappend found [attempt {ovenwire::nets::fits tt $build}]
    file delete $characterisation
    lappend found [attempt {ovenwire::nets::fits tt $build}]

    # A record that names an ss characterisation, or none for a cell of its rows
    ovenwire::files::write $drivers [ovenwire::record::seal [regsub {# checksum: \S+\n$} [string map {"made from: char/tt/" "made from: char/ss/"} $text] ""] #]
    lappend found [attempt {ovenwire::nets::fits tt $build}]
    ovenwire::files::write $drivers [ovenwire::record::seal [regsub -line {^# made from: char/.*\n} [regsub {# checksum: \S+\n$} $text ""] ""] #]
    lappend found [attempt {ovenwire::nets::fits tt $build}]
} -cleanup restore -result {ICGx1_ASAP7_75t_R ICGx1_ASAP7_75t_R {BUILD/fit/ss/drivers.csv holds the fits of corner tt, not ss; run the fit stage again (make drivers)} {BUILD/fit/ss/drivers.csv says corner ss but holds the fits of corner tt, whose header it was made from; run the fit stage again (make drivers)} {BUILD/fit/tt/source.csv is stale: its csm/tt/ICGx1_ASAP7_75t_R.csv (BUILD/csm/tt/ICGx1_ASAP7_75t_R.csv) has changed since it was written; run the fit stage again (make drivers)} {BUILD/fit/tt/drivers.csv is stale: its char/tt/ICGx1_ASAP7_75t_R.csv (BUILD/char/tt/ICGx1_ASAP7_75t_R.csv) has changed since it was written; run the fit stage again (make drivers)} {BUILD/fit/tt/drivers.csv was made from its char/tt/ICGx1_ASAP7_75t_R.csv (BUILD/char/tt/ICGx1_ASAP7_75t_R.csv), which is gone; run the fit stage again (make drivers)} {BUILD/fit/tt/drivers.csv records char/ss/ICGx1_ASAP7_75t_R.csv, which is not a characterisation or a current table of corner tt; run the fit stage again (make drivers)} {BUILD/fit/tt/drivers.csv records no char/tt/ICGx1_ASAP7_75t_R.csv, from which its ICGx1_ASAP7_75t_R rows must come; run the fit stage again (make drivers)}}

test write_corner-4 {a driver listed twice fails and leaves no old output} -setup {
    old_build [slurp [file join $cases fit_icg.csv]]
} -body {
    catch {ovenwire::drivers::write_corner tt $build {ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R ICGx1_ASAP7_75t_R}} message
    list $message [lmap path $outputs {file exists $path}]
} -cleanup restore -result {{cell ICGx1_ASAP7_75t_R is listed twice for the fit at tt} {0 0 0 0}}

test write_corner-5 {the residuals of a fit of both drivers carry every grid point of each, as the drivers report reads them} -setup {
    old_build [ramp_characterisation]
    set saved_x4 [dict get $ovenwire::cells::table ICGx4_ASAP7_75t_R]
    dict set ovenwire::cells::table ICGx4_ASAP7_75t_R slew {10 40 160}
    dict set ovenwire::cells::table ICGx4_ASAP7_75t_R load {0.72 2.88 5.76 11.52 46.08}
    ovenwire::files::write [file join $build char tt ICGx4_ASAP7_75t_R.csv] \
        [string map {ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R} [ramp_characterisation]]
    ovenwire::files::write [file join $build netlist ICGx4_ASAP7_75t_R.sp] "* stand-in\n"
    set table [ramp_csm [file join $build csm tt ICGx4_ASAP7_75t_R.csv] ICGx4_ASAP7_75t_R 0.7 {rise 3500.0 fall 2800.0} 8.0 5.0]
    record_csm $table ICGx4_ASAP7_75t_R tt $build
} -body {
    ovenwire::drivers::write_corner tt $build {ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R}
    set source [lindex $outputs 3]
    set residuals [ovenwire::report::residuals [lindex $outputs 1] $source [ovenwire::drive::read_fits $source]]
    list [expr {[ovenwire::drivers::view $build tt] eq [lindex $outputs 2]}] [file exists [lindex $outputs 2]] \
        [lsort [dict keys $residuals]] [llength [dict get $residuals ICGx1_ASAP7_75t_R]] [llength [dict get $residuals ICGx4_ASAP7_75t_R]]
} -cleanup {
    dict set ovenwire::cells::table ICGx4_ASAP7_75t_R $saved_x4
    restore
} -result {1 1 {ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R} 60 60}

test stage-1 {the fit stage fits corners side by side, and a corner that fails makes the stage fail, naming it} -body {
    set bare [file join $folder bare]
    file mkdir $bare
    set saved [expr {[info exists ::env(OVENWIRE_JOBS)] ? $::env(OVENWIRE_JOBS) : ""}]
    set ::env(OVENWIRE_JOBS) 2
    set status [catch {exec [info nameofexecutable] [file join $::root bin ovenwire] fit --corner tt --corner ss \
        --cell ICGx1_ASAP7_75t_R --build $bare 2>@1} output]
    if {$saved eq ""} {
        unset ::env(OVENWIRE_JOBS)
    } else {
        set ::env(OVENWIRE_JOBS) $saved
    }
    list $status [regexp -all -line {^fit: (tt|ss) failed$} $output] [string match "*2 corners could not be fitted*" $output] \
        [glob -nocomplain -directory $bare -tails *]
} -result {1 2 1 {}}

removeDirectory drivers_out
cleanupTests
