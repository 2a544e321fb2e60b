# OpenSTA view tests
source [file join [file dirname [info script]] common.tcl]

set folder [file normalize [makeDirectory sta_out]]
set recorded [file join $cases sta_x1_m4_25.log]
set sample [ovenwire::nets::sample [file join $cases nets.tcl]]
set one [ovenwire::nets::pick $sample x1_m4_25]
set good_head "namespace eval ovenwire::sample {}"
testConstraint sta [expr {[auto_execok sta] ne ""}]

# The recorded log is OpenSTA 3.1.0's report of x1_m4_25 at ss, hot, derated, from the SDF and at
# T_ref. It was made by `bin/ovenwire sta --corner ss --net x1_m4_25` on a copy of the make test
# build of commit 7367cee, after the parasitics and sta stages were run again there by the code
# that added the T_ref view. That run's derate file gave x1_m4_25 the factors 1.18937012 (rise)
# and 1.15569612 (fall).
# Each edit replaces lines first to last of it by the given lines, so {N N-1 lines} inserts before line N.
proc variant {name args} {
    set lines [split [string trimright [slurp $::recorded] \n] \n]
    foreach edit [lsort -integer -decreasing -index 0 $args] {
        lassign $edit first last replacement
        set lines [lreplace $lines [expr {$first - 1}] [expr {$last - 1}] {*}$replacement]
    }
    return [ovenwire::files::write [file join $::folder $name.log] [join $lines \n]\n]
}

# Error of reading a log, with the folder's path shortened to DIR
proc log_error {path {nets ""}} {
    if {$nets eq ""} {
        set nets $::one
    }
    if {![catch {ovenwire::sta::read_log $path $nets} message]} {
        return "no error"
    }
    return [string map [list $::folder DIR] $message]
}

proc figures {results} {
    set found {}
    foreach view {hot derated sdf tref} {
        foreach edge {rise fall} {
            set figures [dict get $results x1_m4_25 $view $edge]
            lappend found [format "%.4f %.4f %.4f" [dict get $figures wire_delay] [dict get $figures load_slew] [dict get $figures arrival]]
        }
    }
    return $found
}

test log-1 {the recorded log reads to the load pin's wire delay, slew and arrival from each clock edge, as printed} {
    figures [ovenwire::sta::read_log $recorded $one]
} {{1.8367 85.1550 53.8968} {1.8330 63.7206 46.7844} {1.6927 84.8846 53.9195} {1.6422 63.4158 46.7803} {1.8367 12.2411 53.8968} {1.8330 9.3660 46.7844} {1.4232 84.8846 53.6500} {1.4211 63.4158 46.5591}}

test log-2 {a Warning or Error line anywhere fails the log, naming the file and line} {
    list [log_error [variant warning {6 5 {{Warning 168: nets.tcl line 1, unknown field nets.}}}]] \
        [log_error [variant error {185 184 {{Error: derate/ss.tcl has no derate line for x1_m4_25, which OpenSTA would time at 1.0}}}]]
} {{DIR/warning.log line 6: OpenSTA says 'Warning 168: nets.tcl line 1, unknown field nets.'} {DIR/error.log line 185: OpenSTA says 'Error: derate/ss.tcl has no derate line for x1_m4_25, which OpenSTA would time at 1.0'}}

test log-3 {a missing log, a missing view and a missing net fail by name} {
    list [log_error [file join $folder absent.log]] [log_error [variant no_derated {93 184 {}}]] \
        [log_error $recorded [ovenwire::nets::pick $sample {x1_m4_25 x4_m4_300}]]
} [list "OpenSTA log DIR/absent.log is missing" "DIR/no_derated.log holds no derated report of net x1_m4_25" \
    "[file join $cases sta_x1_m4_25.log] holds no hot report of net x4_m4_300"]

test log-4 {a line that is not one of OpenSTA's known lines fails, inside a report or between them} {
    list [log_error [variant odd_line {21 20 {{Delay calculation skipped}}}]] [log_error [variant garbled {21 21 {{Delay = 52.05x94}}}]] \
        [log_error [variant no_number {71 71 {{  85.1550       nan   53.8968 ^ load/CLK (DFFHQNx1_ASAP7_75t_R)}}}]] \
        [log_error [variant stray {93 92 {{stray text}}}]]
} {{DIR/odd_line.log line 21 (net x1_m4_25 hot): cannot parse 'Delay calculation skipped'} {DIR/garbled.log line 21 (net x1_m4_25 hot): cannot parse 'Delay = 52.05x94'} {DIR/no_number.log line 71 (net x1_m4_25 hot): cannot parse '  85.1550       nan   53.8968 ^ load/CLK (DFFHQNx1_ASAP7_75t_R)'} {DIR/stray.log line 93: cannot parse 'stray text' outside any net's report}}

test log-5 {a log cut short, a report of a net not asked for and a second report of a view fail} {
    list [log_error [variant cut {317 317 {}}]] [log_error [variant other {93 93 {{ovenwire view x4_m4_300 derated}}} {184 184 {{ovenwire end x4_m4_300 derated}}}]] \
        [log_error [variant twice {93 93 {{ovenwire view x1_m4_25 hot}}} {184 184 {{ovenwire end x1_m4_25 hot}}}]]
} {{DIR/cut.log ends inside the report of net x1_m4_25 tref} {DIR/other.log line 93: a report of net x4_m4_300 derated, which is not a sample net and view} {DIR/twice.log line 93: a second report of net x1_m4_25 hot}}

test log-6 {one partially unannotated driver fails, and so does a driver pin with no parasitics} {
    list [log_error [variant partial {5 5 {{Found 1 partially unannotated drivers.}}}]] \
        [log_error [variant driver {2 4 {{Found 3 unannotated drivers.} { clk} { gate/GCLK} { load/QN}}}]]
} {{DIR/partial.log line 5 (net x1_m4_25 hot): OpenSTA finds 1 partially unannotated drivers} {DIR/driver.log line 4 (net x1_m4_25 hot): OpenSTA finds no parasitics for the driver gate/GCLK}}

test log-7 {a wire delay, load-pin slew or arrival of 0.0001 ps reads and one of 0 fails, as not positive} {
    set small [variant small {71 72 {{   0.0001    0.0001    0.0001 ^ load/CLK (DFFHQNx1_ASAP7_75t_R)} {                       0.0001   data arrival time}}}]
    list [lindex [figures [ovenwire::sta::read_log $small $one]] 0] \
        [log_error [variant wire {71 71 {{  85.1550    0.0000   53.8968 ^ load/CLK (DFFHQNx1_ASAP7_75t_R)}}}]] \
        [log_error [variant slew {71 71 {{   0.0000    1.8367   53.8968 ^ load/CLK (DFFHQNx1_ASAP7_75t_R)}}}]] \
        [log_error [variant arrival {71 72 {{  85.1550    1.8367    0.0000 ^ load/CLK (DFFHQNx1_ASAP7_75t_R)} {                       0.0000   data arrival time}}}]]
} {{0.0001 0.0001 0.0001} {DIR/wire.log line 72 (net x1_m4_25 hot): the rise wire delay is 0.0 ps, not positive} {DIR/slew.log line 72 (net x1_m4_25 hot): the rise load-pin slew is 0.0 ps, not positive} {DIR/arrival.log line 72 (net x1_m4_25 hot): the rise arrival is 0.0 ps, not positive}}

test log-8 {a load-pin edge whose arrival and slew end just short of half the 6000 ps period reads, and one ending at it fails} {
    set short [variant short {71 72 {{  85.1550    1.8367 2914.8449 ^ load/CLK (DFFHQNx1_ASAP7_75t_R)} {                    2914.8449   data arrival time}}}]
    set long [variant long {71 72 {{  85.1550    1.8367 2914.8450 ^ load/CLK (DFFHQNx1_ASAP7_75t_R)} {                    2914.8450   data arrival time}}}]
    list [lindex [figures [ovenwire::sta::read_log $short $one]] 0] [log_error $long]
} {{1.8367 85.1550 2914.8449} {DIR/long.log line 72 (net x1_m4_25 hot): the rise edge at load/CLK, arriving at 2914.8450 ps with a slew of 85.1550 ps, does not end within half the clock period of 6000 ps}}

test log-9 {a clock edge off its time at the port, an arrival time unlike the load pin's, and a path with no load pin fail} {
    list [log_error [variant edge {84 84 {{  15.0000    0.0000 2999.9999 v clk (in)}}}]] \
        [log_error [variant unlike {72 72 {{                      53.8962   data arrival time}}}]] \
        [log_error [variant no_load {71 71 {}}]]
} {{DIR/edge.log line 87 (net x1_m4_25 hot): the clock's fall edge at the input port is at 2999.9999 ps, not 3000.0 ps} {DIR/unlike.log line 72 (net x1_m4_25 hot): the data arrival time 53.8962 ps is not load/CLK's 53.8968 ps} {DIR/no_load.log line 71 (net x1_m4_25 hot): the path has no row for load/CLK}}

test log-10 {a second rise path, a missing fall path and a missing driver slew fail} {
    set lines [split [slurp $recorded] \n]
    list [log_error [variant second [list 77 76 [lrange $lines 61 75]]]] [log_error [variant no_fall {77 91 {}}]] \
        [log_error [variant no_slew {57 57 {}}]]
} {{DIR/second.log line 87 (net x1_m4_25 hot): a second rise path to load/CLK} {DIR/no_fall.log, net x1_m4_25 hot: no fall path to load/CLK} {DIR/no_slew.log, net x1_m4_25 hot: report_dcalc gives no slew for the fall driver arc}}

test log-11 {a driver or load cell that is not the sample net's fails in any view, naming the file, line and net} {
    set other [dict create x1_m4_25 [dict replace [dict get $one x1_m4_25] driver ICGx4_ASAP7_75t_R]]
    list [log_error [variant cell {7 7 {{Cell: ICGx4_ASAP7_75t_R}}}]] \
        [log_error [variant gate {70 70 {{  85.0384   52.0601   52.0601 ^ gate/GCLK (ICGx4_ASAP7_75t_R)}}}]] \
        [log_error [variant load {296 296 {{  84.8846    1.4232   53.6500 ^ load/CLK (DLLx1_ASAP7_75t_R)}}}]] \
        [log_error $recorded $other]
} [list {DIR/cell.log line 7 (net x1_m4_25 hot): report_dcalc times the driver cell ICGx4_ASAP7_75t_R, but the sample gives ICGx1_ASAP7_75t_R} \
    {DIR/gate.log line 72 (net x1_m4_25 hot): the path gives gate/GCLK as a pin of ICGx4_ASAP7_75t_R, but the sample gives ICGx1_ASAP7_75t_R} \
    {DIR/load.log line 297 (net x1_m4_25 tref): the path gives load/CLK as a pin of DLLx1_ASAP7_75t_R, but the sample gives DFFHQNx1_ASAP7_75t_R} \
    "[file join $cases sta_x1_m4_25.log] line 7 (net x1_m4_25 hot): report_dcalc times the driver cell ICGx1_ASAP7_75t_R, but the sample gives ICGx4_ASAP7_75t_R"]

test log-12 {a view that reads a SPEF with its report_parasitic_annotation section missing, cut or miscounted fails, naming the file, net and view} {
    list [log_error [variant no_annotation_hot {2 5 {}}]] [log_error [variant no_annotation_derated {94 97 {}}]] \
        [log_error [variant no_annotation_tref {227 230 {}}]] [log_error [variant no_partial {5 5 {}}]] \
        [log_error [variant miscounted {2 2 {{Found 3 unannotated drivers.}}}]] \
        [log_error [variant annotated_sdf {186 185 {{Found 0 unannotated drivers.} {Found 0 partially unannotated drivers.}}}]]
} {{DIR/no_annotation_hot.log, net x1_m4_25 hot: report_parasitic_annotation gives no count of unannotated drivers} {DIR/no_annotation_derated.log, net x1_m4_25 derated: report_parasitic_annotation gives no count of unannotated drivers} {DIR/no_annotation_tref.log, net x1_m4_25 tref: report_parasitic_annotation gives no count of unannotated drivers} {DIR/no_partial.log, net x1_m4_25 hot: report_parasitic_annotation gives no count of partially unannotated drivers} {DIR/miscounted.log, net x1_m4_25 hot: report_parasitic_annotation counts 3 unannotated drivers and lists 2} {DIR/annotated_sdf.log, net x1_m4_25 sdf: a report_parasitic_annotation section in the view that reads no SPEF}}

# The limit is 1 % of the hot arrival or 0.5 ps, whichever is larger
proc verdicts {hot values} {
    lmap value $values {dict get [ovenwire::sta::compare $hot $value] pass}
}

test compare-1 {with 1 % of the hot arrival above 0.5 ps: at the limit each way passes, just past it fails} {
    verdicts 100.0 {101.0 101.001 99.0 98.999}
} {1 0 1 0}

test compare-2 {with 1 % of the hot arrival below 0.5 ps: 0.5 ps each way passes, just past it fails} {
    verdicts 20.0 {20.5 20.501 19.5 19.499}
} {1 0 1 0}

test compare-3 {the 1 % is of the hot arrival, so the two views in either order give different verdicts} {
    list [verdicts 100.0 101.005] [verdicts 101.005 100.0] [format %.5f [dict get [ovenwire::sta::compare 101.005 100.0] allowed]]
} {0 1 1.01005}

# A build with the committed library of a corner and the made-up driver fits, from which the
# model gives each net's derate
proc fitted_build {name corner} {
    set build [file join $::folder $name]
    file mkdir [file join $build lib $corner]
    file copy -force [file join $::root models $corner ovenwire_$corner.lib] [file join $build lib $corner]
    set characterisation [ovenwire::files::write [file join $build char $corner ICGx1_ASAP7_75t_R.csv] "# characterisation\n"]
    set fits [string map [list CHARACTERISATION $characterisation] [slurp [file join $::cases parasitics_fits.csv]]]
    record_fits [ovenwire::files::write [file join $build fit $corner drivers.csv] $fits] $corner $build
    return $build
}

# A fitted build at ss with empty stand-ins for every other file the check's freshness test names, and a table
proc table_build {name names rows} {
    set build [fitted_build $name ss]
    foreach path [list derate/ss.tcl sta/ss/nets.tcl] {
        ovenwire::files::write [file join $build $path] "stand-in\n"
    }
    foreach net $names {
        foreach path [list sta/ss/$net.v spef/ss/$net.spef spef/ss/$net.tref.spef] {
            ovenwire::files::write [file join $build $path] "stand-in\n"
        }
    }
    ovenwire::files::write [file join $build sta ss sta.csv] [join [list "# made up" $ovenwire::sta::columns {*}$rows] \n]\n
    return $build
}

# Rows of one net whose derated wire delay is 10.1 ps and whose T_ref one is 10.1 ps over the
# model's factor at ss, to 4 decimals, less a given offset on the rising edge
proc table_rows {name hot_rise hot_fall derated_rise derated_fall {offset 0.0}} {
    set rise [format %.4f [expr {10.1 / [dict get $::pair_factors $name rise] - $offset}]]
    set fall [format %.4f [expr {10.1 / [dict get $::pair_factors $name fall]}]]
    list "$name,hot,rise,10,50,$hot_rise" "$name,hot,fall,10,50,$hot_fall" "$name,derated,rise,10.1,49,$derated_rise" \
        "$name,derated,fall,10.1,49,$derated_fall" "$name,sdf,rise,10,12,$hot_rise" "$name,sdf,fall,10,12,$hot_fall" \
        "$name,tref,rise,$rise,49,[expr {$derated_rise - 0.2}]" "$name,tref,fall,$fall,49,[expr {$derated_fall - 0.2}]"
}

proc write_sample {name rows} {
    return [ovenwire::files::write [file join $::folder $name] "$::good_head\nset ovenwire::sample::nets {$rows}\n"]
}

# Run a stage; its exit status and console, with the folder's path shortened to DIR
proc stage {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin ovenwire] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status [string map [list $::folder DIR] $output]]
}

set pair [write_sample pair.tcl {
    a ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R M4 25 15 9.95e9
    b ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R M4 300 120 9.95e9
}]
set pair_factors [ovenwire::sta::factors [ovenwire::stack::load] [ovenwire::nets::sample $pair] ss [fitted_build factors ss]]

test table-1 {a garbled, duplicated, non-finite or missing row fails, naming the file and line or net} {
    set path [file join $folder table sta.csv]
    set found {}
    foreach rows [list [lreplace [table_rows a 50 40 50 40] 1 1 a,hot,fall,10,50] [concat [table_rows a 50 40 50 40] [list a,hot,rise,10,50,50]] \
            [lreplace [table_rows a 50 40 50 40] 2 2 a,derated,rise,10,nan,50] [lreplace [table_rows a 50 40 50 40] 3 3 a,derated,sideways,10,49,40] \
            [lrange [table_rows a 50 40 50 40] 0 2]] {
        ovenwire::files::write $path [join [list "# made up" $ovenwire::sta::columns {*}$rows] \n]\n
        catch {ovenwire::sta::read_table $path [dict create a {}]} message
        lappend found [string map [list $folder DIR] $message]
    }
    set found
} {{DIR/table/sta.csv line 4: expected 6 fields, found 5} {DIR/table/sta.csv line 11: a second row for a hot rise} {DIR/table/sta.csv line 5: load_slew is 'nan', not a finite number} {DIR/table/sta.csv line 6: edge 'sideways' is neither rise nor fall} {DIR/table/sta.csv holds no derated fall row for net a; run the sta stage}}

test check-1 {the check part passes a net within the limits and fails one past them, with a line for each edge and view} -body {
    set build [table_build checked {a b} [concat [table_rows a 50 40 50.5 40.4] [table_rows b 200 190 202.001 188.2 0.01]]]
    stage check --part sta --corner ss --build $build --sample $pair
} -match glob -result {1 {PASS sta a ss rise: T_ref SPEF with the derate gives an arrival of 50.500 ps at load/CLK, the hot SPEF 50.000 ps, off by +0.500 ps (limit 0.500 ps); wire delay 10.100 against 10.000 ps, load slew 49.000 against 50.000 ps
PASS sdf a ss rise: the SDF alone gives an arrival of 50.0000 ps at load/CLK and a wire delay of 10.0000 ps, off the hot SPEF's by +0.0000 and +0.0000 ps (limit 0.0010 ps)
PASS derate a ss rise: the derated wire delay of 10.1000 ps against the T_ref wire delay times the model's factor 1.18*, 10.1000 ps, off by +0.0000* ps (limit 0.00012 ps)
PASS sta a ss fall: T_ref SPEF with the derate gives an arrival of 40.400 ps at load/CLK, the hot SPEF 40.000 ps, off by +0.400 ps (limit 0.500 ps); wire delay 10.100 against 10.000 ps, load slew 49.000 against 50.000 ps
PASS sdf a ss fall: the SDF alone gives an arrival of 40.0000 ps at load/CLK and a wire delay of 10.0000 ps, off the hot SPEF's by +0.0000 and +0.0000 ps (limit 0.0010 ps)
PASS derate a ss fall: the derated wire delay of 10.1000 ps against the T_ref wire delay times the model's factor 1.16*, 10.1000 ps, off by +0.0000* ps (limit 0.00037 ps)
FAIL sta b ss rise: T_ref SPEF with the derate gives an arrival of 202.001 ps at load/CLK, the hot SPEF 200.000 ps, off by +2.001 ps (limit 2.000 ps); wire delay 10.100 against 10.000 ps, load slew 49.000 against 50.000 ps
PASS sdf b ss rise: the SDF alone gives an arrival of 200.0000 ps at load/CLK and a wire delay of 10.0000 ps, off the hot SPEF's by +0.0000 and +0.0000 ps (limit 0.0010 ps)
FAIL derate b ss rise: the derated wire delay of 10.1000 ps against the T_ref wire delay times the model's factor 1.23*, 10.08* ps, off by +0.012* ps (limit 0.00013 ps)
PASS sta b ss fall: T_ref SPEF with the derate gives an arrival of 188.200 ps at load/CLK, the hot SPEF 190.000 ps, off by -1.800 ps (limit 1.900 ps); wire delay 10.100 against 10.000 ps, load slew 49.000 against 50.000 ps
PASS sdf b ss fall: the SDF alone gives an arrival of 190.0000 ps at load/CLK and a wire delay of 10.0000 ps, off the hot SPEF's by +0.0000 and +0.0000 ps (limit 0.0010 ps)
PASS derate b ss fall: the derated wire delay of 10.1000 ps against the T_ref wire delay times the model's factor 1.24*, 10.1000 ps, off by +0.0000* ps (limit 0.00039 ps)
check: 2 failed}}

# Net a at ss: OpenSTA's hot rise arrival 50 ps against the ladder's 48 ps is +4.17 %, the
# derated one 0.5 ps later; its hot wire delay 10 ps against the ladder's 48 - 36 = 12 ps is -16.67 %
test report-1 {a row of each table of the written report matches the hand calculation, and a stale ladder file is refused} {
    set build [table_build reported {a b} [concat [table_rows a 50 40 50.5 40.4] [table_rows b 200 190 202.001 188.2]]]
    set ladder {}
    foreach name {a b} {
        foreach wire {hot reference} {
            lappend ladder "$name,$wire,rise,36,48,30,45" "$name,$wire,fall,30,41,28,44"
        }
        set model [list "# made up" quantity,value,unit]
        foreach edge {rise fall} {
            foreach quantity {delay_source slew_source delay_pin_source delay_second_order slew_second_order delay_one_pole slew_one_pole delay_pin} \
                    value {49e-12 46e-12 38e-12 52e-12 48e-12 50e-12 47e-12 39e-12} {
                lappend model "${quantity}_$edge,$value,s"
            }
        }
        ovenwire::files::write [file join $build nets ss $name.model.csv] [join $model \n]\n
    }
    set nets [ovenwire::nets::sample $pair]
    foreach name {a b} {
        record_model [file join $build nets ss $name.model.csv] $name [dict get $nets $name] ss $build
    }
    foreach cell {ICGx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R ICGx4_ASAP7_75t_R DLLx1_ASAP7_75t_R} {
        ovenwire::files::write [file join $build netlist $cell.sp] "* stand-in netlist of $cell\n"
    }
    ovenwire::files::write [file join $build ladder ss ladder.csv] [ovenwire::ladder::file_text ss [ovenwire::ladder::record [ovenwire::stack::load] $nets ss $build] $ladder]
    set text [slurp [ovenwire::sta::report $build $root ss $nets]]
    list [expr {[string first "| a | ss | rise | 48.00 | 50.00 | +4.17 % | 50.50 | +0.50 ps | 50.0000 |" $text] > 0}] \
        [expr {[string first "| a | ss | rise | 12.00 | 10.00 | -16.67 % | 10.10 | -15.83 % | 11.00 |" $text] > 0}] \
        [expr {[string first "| b | ss | fall | 44.00 | 50.00 | +13.64 % | 49.00 | +11.36 % | 46.00 |" $text] > 0}] \
        [catch {ovenwire::sta::report $build $root ss [dict replace $nets a [dict replace [dict get $nets a] slew 2e-11]]} message] \
        [string match "*ladder.csv is stale: net a was run as *, but is now *" $message] \
        [catch {ovenwire::files::write [file join $build netlist DLLx1_ASAP7_75t_R.sp] "* changed\n"; ovenwire::sta::report $build $root ss $nets} message] \
        [string match "*ladder.csv is stale: its netlist/DLLx1_ASAP7_75t_R.sp (*) has changed since it was written*" $message]
} {1 1 1 1 1 1 1}

# The SDF view must give the hot arrival and wire delay within 0.001 ps, whichever is the larger.
# Two figures of 4 decimals lie exactly 0.001 ps apart in double precision only near zero, so the
# cases at the bound are there.
test sdf-1 {an SDF arrival or wire delay just inside 0.001 ps of the hot one passes, just past fails, in either direction} {
    set hot {arrival 250.0 wire_delay 50.0}
    set found {}
    foreach {arrival wire} {250.0009 50.0 249.9991 50.0 250.0011 50.0 249.9989 50.0 250.0 50.0011 250.0 49.9989 250.0 50.0009 250.0 49.9991} {
        lappend found [dict get [ovenwire::sta::compare_sdf $hot [dict create arrival $arrival wire_delay $wire]] pass]
    }
    set found
} {1 1 0 0 0 0 1 1}

test sdf-3 {an SDF arrival or wire delay exactly 0.001 ps off the hot one passes, in either direction} {
    set found {}
    foreach {hot sdf} {
        {arrival 0.0001 wire_delay 0.0008} {arrival 0.0011 wire_delay 0.0008}
        {arrival 0.0011 wire_delay 0.0008} {arrival 0.0001 wire_delay 0.0008}
        {arrival 0.0001 wire_delay 0.0008} {arrival 0.0001 wire_delay 0.0018}
        {arrival 0.0001 wire_delay 0.0018} {arrival 0.0001 wire_delay 0.0008}
    } {
        set result [ovenwire::sta::compare_sdf $hot $sdf]
        lappend found [list [expr {abs([dict get $result error]) == 0.001 || abs([dict get $result wire_error]) == 0.001}] [dict get $result pass]]
    }
    set found
} {{1 1} {1 1} {1 1} {1 1}}

test sdf-2 {an SDF view with an arc left unannotated, a row missing, or no table at all fails, naming the file and line} {
    list [log_error [variant unannotated {189 189 {{cell arcs                             2           1           1}}}]] \
        [log_error [variant total {194 194 {{                                      4           4           1}}}]] \
        [log_error [variant row_missing {190 190 {}}]] [log_error [variant no_table {186 194 {}}]]
} {{DIR/unannotated.log line 189 (net x1_m4_25 sdf): 1 of 2 cell arcs have no delay from the SDF} {DIR/total.log line 194 (net x1_m4_25 sdf): 1 of 4 arcs have no delay from the SDF} {DIR/row_missing.log, net x1_m4_25 sdf: report_annotated_delay gives no whole table of the SDF's arcs} {DIR/no_table.log, net x1_m4_25 sdf: report_annotated_delay gives no whole table of the SDF's arcs}}

test sdf-4 {a total row of no arcs fails the SDF view, and one of a single arc reads} {
    set single [variant single {189 194 {{cell arcs                             1           1           0} {internal net arcs                     0           0           0} {net arcs from primary inputs          0           0           0} {net arcs to primary outputs           0           0           0} ---------------------------------------------------------------- {                                      1           1           0}}}]
    list [log_error [variant empty {194 194 {{                                      0           0           0}}}]] \
        [lindex [figures [ovenwire::sta::read_log $single $one]] 4]
} {{DIR/empty.log line 194 (net x1_m4_25 sdf): the SDF annotates no arc} {1.8367 12.2411 53.8968}}

# Half a step of single precision is 2^-19 ps from 32 to 64 ps and 2^-13 ps from 2048 to 4096 ps
test derate-1 {half a step of single precision changes at a power of two and not before} {
    lmap time {63.999 64.0 2047.999 2048.0 3060.0} {expr {[ovenwire::sta::half_step $time] * 2.0 ** 24}}
} {32.0 64.0 1024.0 2048.0 2048.0}

# Derated wire 12 ps against 10 ps at T_ref times 1.2, arriving at 60 and 58 ps on the rising edge:
# 2^-19 + 5e-5 + 1.2 (2^-19 + 5e-5) + 2^-22 x 12 = 1.170572e-4 ps. On the falling edge both
# arrive after 3000 ps, where half a step is 2^-13 ps: 2.2 (2^-13 + 5e-5) + 2^-22 x 12 = 3.814157e-4 ps.
test derate-2 {a derated wire delay just inside its bound of the T_ref one times the factor passes, just past fails, in either direction} {
    set derated {wire_delay 12.0 arrival 60.0}
    set tref {wire_delay 10.0 arrival 58.0}
    set found {}
    foreach edge {rise fall} {
        set allowed [dict get [ovenwire::sta::compare_derate $edge 1.2 $derated $tref] allowed]
        lappend found [format %.6e $allowed]
        foreach step [list [expr {$allowed - 1e-9}] [expr {$allowed + 1e-9}]] {
            foreach sign {1 -1} {
                set wire [expr {12.0 + $sign * $step}]
                lappend found [dict get [ovenwire::sta::compare_derate $edge 1.2 [dict replace $derated wire_delay $wire] $tref] pass]
            }
        }
    }
    set found
} {1.170572e-04 1 1 0 0 3.814157e-04 1 1 0 0}

test derate-3 {in the recorded log each derated wire delay is the T_ref one times the run's factor, and with no factor or the two swapped it is not} {
    set results [dict get [ovenwire::sta::read_log $recorded $one] x1_m4_25]
    set run {rise 1.18937012 fall 1.15569612}
    set found {}
    foreach {form factors} [list recorded $run missing {rise 1.0 fall 1.0} swapped [list rise [dict get $run fall] fall [dict get $run rise]]] {
        lappend found $form [lmap edge {rise fall} {
            set result [ovenwire::sta::compare_derate $edge [dict get $factors $edge] [dict get $results derated $edge] [dict get $results tref $edge]]
            format "%s %+.5f %.5f" [dict get $result pass] [dict get $result error] [dict get $result allowed]
        }]
    }
    set found
} {recorded {{1 -0.00001 0.00011} {1 -0.00016 0.00037}} missing {{0 +0.26950 0.00010} {0 +0.22110 0.00034}} swapped {{0 +0.04791 0.00011} {0 -0.04801 0.00038}}}

test check-2 {a table older than a SPEF it was made from, or none at all, fails the check by its path} {
    set stale [table_build stale {a b} [concat [table_rows a 50 40 50 40] [table_rows b 200 190 200 190]]]
    file mtime [file join $stale spef ss b.tref.spef] [expr {[clock seconds] + 10}]
    set missing [table_build missing {a b} {}]
    file delete [file join $missing sta ss sta.csv]
    list [stage check --part sta --corner ss --build $stale --sample $pair] [stage check --part sta --corner ss --build $missing --sample $pair]
} {{1 {FAIL sta ss: the check could not run (DIR/stale/sta/ss/sta.csv is older than DIR/stale/spef/ss/b.tref.spef; run the sta stage again)
check: 1 failed}} {1 {FAIL sta ss: the check could not run (DIR/missing/sta/ss/sta.csv is missing; run the sta stage first)
check: 1 failed}}}

test stage-1 {the stage refuses a corner with a SPEF missing, by its path, and leaves no table} {
    set build [table_build refused {a b} {}]
    file delete [file join $build spef ss a.spef]
    lassign [stage sta --corner ss --build $build --sample $pair] status output
    list $status $output [file exists [file join $build sta ss sta.csv]]
} {1 {sta: ss: DIR/refused/spef/ss/a.spef is missing; run the parasitics stage for ss
ovenwire sta: 1 corners could not be timed} 0}

# A fitted build at each of some corners with the kit's netlists, and the parasitics stage run on it
proc parasitics_build {name corners sample} {
    foreach corner $corners {
        set build [fitted_build $name $corner]
    }
    ovenwire::netlist::write_all {ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R DLLx1_ASAP7_75t_R} [file join $build netlist]
    lassign [stage parasitics {*}[concat {*}[lmap corner $corners {list --corner $corner}]] --build $build --sample $sample] status output
    if {$status} {
        error "the parasitics stage failed: $output"
    }
    return $build
}

test stage-2 {OpenSTA times both sample nets at ss in the four views, writes their SDF, and the check gives a line for each edge and view} -constraints sta -body {
    puts "running the parasitics and sta stages on two nets at ss"
    set build [parasitics_build timed ss $pair]
    lassign [stage sta --corner ss --build $build --sample $pair] status output
    set table [ovenwire::sta::read_table [file join $build sta ss sta.csv] [dict create a {} b {}]]
    lassign [stage check --part sta --corner ss --build $build --sample $pair] check_status check_output
    puts $check_output
    set lines [split $check_output \n]
    set failed [llength [lsearch -all $lines FAIL*]]
    list $status $output [dict size $table] [llength [lsearch -all -regexp $lines {^(PASS|FAIL) sta [ab] ss (rise|fall): }]] \
        [lsearch -all -inline $lines "* a ss *"] [lsearch -all -inline $lines "* derate b ss *"] [lindex $lines end] \
        [expr {$check_status == ($failed > 0)}] $failed [lsort [glob -tails -directory [file join $build sdf ss] *]]
} -match glob -result {0 {sta: DIR/timed/sta/ss/nets.tcl
sta: DIR/timed/sta/ss/sta.log
sta: DIR/timed/sta/ss/sta.csv} 2 4 {{PASS sta a ss rise: *} {PASS sdf a ss rise: *} {PASS derate a ss rise: *} {PASS sta a ss fall: *} {PASS sdf a ss fall: *} {PASS derate a ss fall: *}} {{PASS derate b ss rise: *} {PASS derate b ss fall: *}} {check: * failed} 1 * {a.sdf b.sdf}}

test stage-3 {an Error from OpenSTA fails the stage with its line quoted, and leaves no table and no SDF} -constraints sta -body {
    set build [parasitics_build erred ss $pair]
    set derate [file join $build derate ss.tcl]
    set text [regsub -all -line {^set_timing_derate .* a\]$} [slurp $derate] {}]
    ovenwire::files::write $derate [regsub {\}\} \{a \{[^\}]*\} } $text "\}\} \{"]
    lassign [stage sta --corner ss --build $build --sample $pair] status output
    list $status $output [file exists [file join $build sta ss sta.csv]] [file exists [file join $build sdf ss]]
} -match glob -result {1 {sta: ss: OpenSTA exited with status 1 on DIR/erred/sta/ss/nets.tcl: DIR/erred/sta/ss/sta.log line *: OpenSTA says 'Error: *derate/ss.tcl has no derate line for a, which OpenSTA would time at 1.0'
ovenwire sta: 1 corners could not be timed} 0 0}

test stage-4 {a netlist whose gate or load is not the sample net's cell fails the stage by net and file before OpenSTA runs, and leaves no table and no SDF} -constraints sta -body {
    set build [parasitics_build recelled ss $pair]
    set netlist [file join $build sta ss a.v]
    set found {}
    foreach {from to} {ICGx1_ASAP7_75t_R ICGx4_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R DLLx1_ASAP7_75t_R} {
        set text [slurp $netlist]
        ovenwire::files::write $netlist [string map [list $from $to] $text]
        lappend found {*}[stage sta --corner ss --build $build --sample $pair] [file exists [file join $build sta ss sta.log]] \
            [file exists [file join $build sta ss sta.csv]] [file exists [file join $build sdf ss]]
        ovenwire::files::write $netlist $text
    }
    set found
} -result {1 {sta: ss: DIR/recelled/sta/ss/a.v line 7: the gate of net a is ICGx4_ASAP7_75t_R, but the sample gives ICGx1_ASAP7_75t_R
ovenwire sta: 1 corners could not be timed} 0 0 0 1 {sta: ss: DIR/recelled/sta/ss/a.v line 8: the load of net a is DLLx1_ASAP7_75t_R, but the sample gives DFFHQNx1_ASAP7_75t_R
ovenwire sta: 1 corners could not be timed} 0 0 0}

# At tt the factors of nets a and b lie within 5e-4 of 1, so with no set_timing_derate line their
# arrivals move by less than the arrival check's 0.5 ps floor, and that check alone passes them
test stage-5 {with every set_timing_derate line deleted, or the rise and fall factors swapped, the check fails net b's derated wire delays at every corner} -constraints sta -body {
    puts "running the parasitics stage on two nets at tt, ss and ff, and the sta stage and check on three forms of their derate files"
    set build [parasitics_build varied {tt ss ff} $pair]
    set corners {tt ss ff}
    set texts [dict create]
    foreach corner $corners {
        dict set texts $corner [slurp [file join $build derate $corner.tcl]]
    }
    set found {}
    foreach form {intact deleted swapped} {
        foreach corner $corners {
            set text [dict get $texts $corner]
            switch $form {
                deleted {set text [regsub -all -line {^set_timing_derate .*$} $text {}]}
                swapped {set text [string map {" -rise " " -fall " " -fall " " -rise "} $text]}
            }
            ovenwire::files::write [file join $build derate $corner.tcl] $text
        }
        lassign [stage sta --corner tt --corner ss --corner ff --build $build --sample $pair] status output
        lassign [stage check --part sta --corner tt --corner ss --corner ff --build $build --sample $pair] check_status check_output
        set lines [split $check_output \n]
        puts "$form: [join [lsearch -all -inline $lines {FAIL derate *}] \n]"
        lappend found $form $status $check_status [lmap corner $corners {lsearch -all -inline $lines "FAIL derate b $corner *"}]
    }
    set found
} -match glob -result {intact 0 * {{} {} {}} deleted 0 1 {{{FAIL derate b tt rise: *} {FAIL derate b tt fall: *}} {{FAIL derate b ss rise: *} {FAIL derate b ss fall: *}} {{FAIL derate b ff rise: *} {FAIL derate b ff fall: *}}} swapped 0 1 {{{FAIL derate b tt rise: *} {FAIL derate b tt fall: *}} {{FAIL derate b ss rise: *} {FAIL derate b ss fall: *}} {{FAIL derate b ff rise: *} {FAIL derate b ff fall: *}}}}

# The two-flop case at ff: ICGx4 drives each flop over 300 um of M4 at the same temperature,
# so both clock wires are one T_ref SPEF with one factor F for the rising edge, here from the
# model with the made-up driver fits
set two_flop_net [dict create name clock driver ICGx4_ASAP7_75t_R load DFFHQNx1_ASAP7_75t_R layer M4 length 300e-6 slew 120e-12 density 9.95e9]

# Derate text from a given copy of parasitics.tcl, loaded in its own interpreter
proc derate_text_from {source build derates} {
    set child [interp create]
    try {
        $child eval [list lappend auto_path [file join $::root lib]]
        $child eval {package require ovenwire}
        $child eval [list source $source]
        return [$child eval [list ovenwire::parasitics::derate_text ff $build $derates]]
    } finally {
        interp delete $child
    }
}

# Arrivals at the two flops' CLK pins and the capture wire's early delay, in ps, with derates from a parasitics.tcl
proc two_flops {name source} {
    set build [file join $::folder $name]
    set library [file join $::root models ff ovenwire_ff.lib]
    set stack [ovenwire::stack::load]
    set net [ovenwire::nets::loaded $::two_flop_net $library]
    set solution [ovenwire::nets::thermal $stack $net [ovenwire::nets::corner_temperature ff]]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty ff]]
    set fits [ovenwire::drivers::read_fits [file join $::cases parasitics_fits.csv]]
    set model [ovenwire::nets::model $stack $net $solution $header $fits]
    set derate [dict get $model edges rise derate]
    set layer [ovenwire::stack::net_layer $stack M4]
    foreach flop {launch capture} {
        set text [ovenwire::parasitics::spef_text ${flop}_clock ff $net $layer [dict get $solution net] reference $build]
        ovenwire::files::write [file join $build $flop.spef] [string map [list gate:GCLK ${flop}_gate:GCLK load:CLK $flop:CLK] $text]
    }

    set reference [ovenwire::parasitics::network clock $net $layer [dict get $solution net] reference]
    set elmore [dict create]
    foreach edge {rise fall} {
        dict set elmore $edge [ovenwire::parasitics::elmore $reference [expr {[dict get $net load_capacitance $edge] * 1e15}]]
    }
    set factors [dict create rise $derate fall [dict get $model edges fall derate] driver ICGx4_ASAP7_75t_R load DFFHQNx1_ASAP7_75t_R elmore $elmore]
    set derates [dict create launch_clock $factors capture_clock $factors]
    ovenwire::files::write [file join $build derate.tcl] [derate_text_from $source $build $derates]
    set script [ovenwire::files::write [file join $build two_flops.tcl] [join [list [list read_liberty $library] \
        [list read_verilog [file join $::cases sta_two_flops.v]] "link_design sta_two_flops" "set_cmd_units -time ps -capacitance fF" \
        "create_clock -name clk -period 2000 \[get_ports clk\]" "set_input_transition 120 \[get_ports clk\]" \
        "set_propagated_clock \[all_clocks\]" [list read_spef [file join $build launch.spef]] [list read_spef [file join $build capture.spef]] \
        [list source [file join $build derate.tcl]] "report_parasitic_annotation -report_unannotated" \
        "report_checks -unconstrained -through \[get_nets data\] -to \[get_pins capture/D\] -digits 4" \
        "puts \"launch late \[get_property \[get_pins launch/CLK\] arrival_max_rise\]\"" \
        "puts \"capture early \[get_property \[get_pins capture/CLK\] arrival_min_rise\]\"" \
        "puts \"wire early \[get_property \[get_timing_edges -from \[get_pins capture_gate/GCLK\] -to \[get_pins capture/CLK\]\] delay_min_rise\]\""] \n]\n]
    set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} log]
    if {$status || [regexp -line {^(Warning|Error)} $log]} {
        error "OpenSTA failed on $script: $log"
    }
    set found [dict create derate $derate late [regexp -inline -line {^launch late (\S+)$} $log] \
        early [regexp -inline -line {^capture early (\S+)$} $log] wire [regexp -inline -line {^wire early (\S+)$} $log] \
        data [expr {[string match "*Startpoint: launch (rising edge-triggered flip-flop clocked by clk)*" $log]
            && [string match "*Endpoint: capture/D (internal pin)*" $log]}] \
        unannotated [regexp -all -inline -line {^ (\S+)$} $log]]
    foreach key {late early wire} {
        dict set found $key [lindex [dict get $found $key] 1]
    }
    dict set found unannotated [lsort [lmap {whole pin} [dict get $found unannotated] {set pin}]]
    puts [format "%s: launch CLK late %.4f ps, capture CLK early %.4f ps, F %.6f, capture wire %.4f ps before the derate" $name \
        [dict get $found late] [dict get $found early] $derate [dict get $found wire]]
    return $found
}

# OpenSTA reduces the SPEF once for min and once for max, and with no derate at all the two
# arrivals at one CLK pin of this design differ by 2e-4 ps, so equal here means within 1e-3 ps.
test two-flops-1 {at ff with -late and -early lines the launch flop's late CLK arrival equals the capture flop's early one} -constraints sta -body {
    set found [two_flops two_flops [file join $root lib ovenwire parasitics.tcl]]
    list [dict get $found data] [dict get $found unannotated] [expr {abs([dict get $found late] - [dict get $found early]) <= 1e-3}]
} -result {1 {capture/QN clk launch/QN} 1}

test two-flops-2 {with the -early lines left out by tests/faults/early_derate_missing.patch the early arrival moves by (1 - F) of the wire} -constraints sta -body {
    set copy [file join $folder faulted]
    file mkdir [file join $copy lib ovenwire]
    file copy -force [file join $root lib ovenwire parasitics.tcl] [file join $copy lib ovenwire]
    exec patch -s -p1 -d $copy -i [file join $root tests faults early_derate_missing.patch]
    set found [two_flops two_flops_faulted [file join $copy lib ovenwire parasitics.tcl]]
    set skew [expr {[dict get $found early] - [dict get $found late]}]
    set expected [expr {[dict get $found wire] * (1.0 - [dict get $found derate])}]
    puts [format "two_flops_faulted: early less late %.4f ps, (1 - F) times the wire %.4f ps" $skew $expected]
    list [expr {abs($skew) > 1e-3}] [expr {abs($skew - $expected) <= 1e-3}]
} -result {1 1}

removeDirectory sta_out
cleanupTests
