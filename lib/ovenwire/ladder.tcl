# Transistor ladders of the sample nets

namespace eval ovenwire::ladder {
    variable segments 40
    variable settle_share 0.02
    variable retries 2
    variable columns net,wire,edge,near_delay_ps,far_delay_ps,near_slew_ps,far_slew_ps
    variable figures {near_delay far_delay near_slew far_slew}
}

# Pi sections of the wire at the layer RC's reference temperature, each at its own temperature
# The deck brings each resistance to 0 C by its own coefficient, so that none of the model's
# constants enters the reference.
proc ovenwire::ladder::wire_lines {net layer temperatures} {
    set count [llength $temperatures]
    set step [expr {[dict get $net length] / $count}]
    set r [dict get $layer r]
    set c [dict get $layer c]
    set lines {}
    set k 0
    foreach temperature $temperatures {
        incr k
        set from [expr {$k == 1 ? "near" : "w[expr {$k - 1}]"}]
        set to [expr {$k == $count ? "far" : "w$k"}]
        lappend lines [format "rw%d %s %s rwire r={%.9g/(1+tc*tref)} temp=%.6f" $k $from $to [expr {$r * $step}] $temperature]
        lappend lines [format "cw%da %s 0 %.9g" $k $from [expr {$c * $step / 2.0}]]
        lappend lines [format "cw%db %s 0 %.9g" $k $to [expr {$c * $step / 2.0}]]
    }
    return [join $lines \n]
}

# Section temperatures: the profile at each section's middle, or the reference everywhere
proc ovenwire::ladder::temperatures {net thermal wire count} {
    set step [expr {[dict get $net length] / $count}]
    set found {}
    for {set k 1} {$k <= $count} {incr k} {
        if {$wire eq "hot"} {
            lappend found [ovenwire::thermal::temperature $thermal [expr {($k - 0.5) * $step}]]
        } else {
            lappend found $ovenwire::stack::reference_temperature
        }
    }
    return $found
}

# Values of one net's ladder deck: driver netlist, the wire hot or at T_ref, load netlist
# Neutral values name each file by its record key in place of its path and its ports, so that the
# checksum of a deck filled with them is the same in a moved build and needs no netlist read.
proc ovenwire::ladder::deck_values {name net stack corner header build wire {count ""} {stretch 1} {neutral 0}} {
    variable segments
    if {$count eq ""} {
        set count $segments
    }
    if {$wire ni {hot reference}} {
        error "wire $wire is neither hot nor reference"
    }
    set layer [ovenwire::stack::net_layer $stack [dict get $net layer]]
    set condition [dict get $header operating_conditions]
    set thermal [dict get [ovenwire::nets::thermal $stack $net [dict get $condition temperature]] net]
    set driver [dict get $net driver]
    set load [dict get $net load]
    set netlists {}
    foreach cell [list $driver $load] {
        set netlist [file join $build netlist $cell.sp]
        if {!$neutral && ![file readable $netlist]} {
            error "net $name: $netlist is missing; run the netlist stage for $cell"
        }
        lappend netlists $netlist
    }

    # Connect the driver to the wire and hold every data pin of the load low
    if {$neutral} {
        set models models
        set netlists [list netlist/$driver.sp netlist/$load.sp]
        set driver_ports "ports of netlist/$driver.sp"
        set load_ports "ports of netlist/$load.sp"
    } else {
        set models [ovenwire::kit::model_card $corner]
        set netlists [lmap netlist $netlists {file normalize $netlist}]
        set ports [dict create VSS vss VDD vdd ENA ena SE se CLK clk GCLK near]
        set driver_ports [join [lmap port [ovenwire::netlist::ports [lindex $netlists 0] $driver] {dict get $ports $port}] " "]
        set load_ports [join [lmap port [ovenwire::netlist::ports [lindex $netlists 1] $load] {
            switch -- $port {
                VSS {string cat vss}
                VDD {string cat vdd}
                CLK {string cat far}
                D - SE - SI {string cat data}
                default {string cat load_[string tolower $port]}
            }
        }] " "]
    }

    # Time the window from the input ramp, the edge expected from the wire and a load, and
    # twice the wire's own RC, which sets how long the far end takes to settle on a long line.
    # The step is at most a twentieth of the input ramp, and never below 1 ps, since the
    # source's breakpoints hold the ramp and the driver's own edge is tens of ps.
    set ramp [ovenwire::characterise::ramp $header [dict get $net slew]]
    set wire_rc [expr {[dict get $layer r] * [dict get $layer c] * [dict get $net length] ** 2}]
    set window [expr {$stretch * (3.0 * $ramp + 60e-12 + 2.0 * $wire_rc \
        + 2.5 * [ovenwire::characterise::guess $driver $corner [expr {([dict get $layer c] * [dict get $net length] + 10e-15) * 1e15}]])}]
    set lead 20e-12
    set values [dict create net $name driver $driver load $load layer [dict get $layer name] corner $corner wire $wire \
        segments $count models $models driver_netlist [lindex $netlists 0] load_netlist [lindex $netlists 1] \
        temp [dict get $condition temperature] \
        reference $ovenwire::stack::reference_temperature vdd [dict get $condition voltage] \
        ramp [ovenwire::deck::seconds $ramp] ramp_fall [ovenwire::deck::seconds [ovenwire::characterise::ramp $header [dict get $net slew] fall]] \
        lead [ovenwire::deck::seconds $lead] first [ovenwire::deck::seconds [expr {$lead + 2.0 * $window}]] \
        second [ovenwire::deck::seconds [expr {$lead + 3.0 * $window}]] stop [ovenwire::deck::seconds [expr {$lead + 4.0 * $window}]] \
        settled [ovenwire::deck::seconds [expr {$lead + 3.99 * $window}]] \
        driver_ports $driver_ports load_ports $load_ports \
        wire_lines [wire_lines $net $layer [temperatures $net $thermal $wire $count]] \
        print_step [ovenwire::deck::seconds [expr {$window / 2000.0}]] max_step [ovenwire::deck::seconds [expr {max($ramp, 20e-12) / 20.0}]]]
    foreach edge {rise fall} {
        dict set values input_$edge [expr {[dict get $header input_threshold_pct_$edge] / 100.0}]
        dict set values output_$edge [expr {[dict get $header output_threshold_pct_$edge] / 100.0}]
        dict set values lower_$edge [expr {[dict get $header slew_lower_threshold_pct_$edge] / 100.0}]
        dict set values upper_$edge [expr {[dict get $header slew_upper_threshold_pct_$edge] / 100.0}]
    }
    return $values
}

# Ladder deck of one net, written
proc ovenwire::ladder::deck {path name net stack corner header build wire {count ""} {stretch 1}} {
    set values [deck_values $name $net $stack $corner $header $build $wire $count $stretch]
    ovenwire::files::write $path [ovenwire::deck::fill [ovenwire::deck::template ladder] $values]
    return $path
}

# Checksum of one net's deck as the ladder stage first runs it, with its files named by key
proc ovenwire::ladder::deck_checksum {name net stack corner header build wire} {
    set values [deck_values $name $net $stack $corner $header $build $wire "" 1 1]
    return [ovenwire::record::text_checksum [ovenwire::deck::fill [ovenwire::deck::template ladder] $values]]
}

# Figures of one ladder run in s, with the far end low before the rise and settled after each edge
proc ovenwire::ladder::read_run {log vdd} {
    variable settle_share
    variable figures
    set names {ready settled_rise settled_fall}
    foreach edge {rise fall} {
        foreach figure $figures {
            lappend names ${figure}_$edge
        }
    }
    set found [ovenwire::deck::measures $log $names]
    foreach {key target} [list ready 0.0 settled_rise $vdd settled_fall 0.0] {
        if {abs([dict get $found $key] - $target) > $settle_share * $vdd} {
            error "far end not at its rail ($key [dict get $found $key] V)"
        }
    }
    foreach name [lrange $names 3 end] {
        if {[dict get $found $name] <= 0} {
            error "$name is [dict get $found $name] s, not positive"
        }
    }
    return [dict remove $found ready settled_rise settled_fall]
}

# Run every net hot and at T_ref at each corner, and write build/ladder/CORNER/ladder.csv
proc ovenwire::ladder::run {stack nets corners build} {
    variable columns
    variable figures
    variable segments
    variable retries

    # Remove every corner's old ladders first, so that a failed corner leaves none of them
    foreach corner $corners {
        ovenwire::files::remove [file join $build ladder $corner ladder.csv]
    }

    set written {}
    foreach corner $corners {
        set path [file join $build ladder $corner ladder.csv]
        set record [record $stack $nets $corner $build]
        set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
        set vdd [dict get $header operating_conditions voltage]
        set folder [file join $build ladder $corner]
        set pending {}
        dict for {name net} $nets {
            foreach wire {hot reference} {
                lappend pending [list $name $wire]
            }
        }

        # Run every net, again with twice the window where the far end had not settled
        set make [list apply {{nets stack corner header build folder segments job stretch} {
            lassign $job name wire
            ovenwire::ladder::deck [file join $folder decks $name.$wire.sp] $name [dict get $nets $name] $stack $corner $header $build \
                $wire $segments $stretch
        }} $nets $stack $corner $header $build $folder $segments]
        set read [list apply {{vdd job log} {ovenwire::ladder::read_run $log $vdd}} $vdd]
        lassign [ovenwire::pool::run_jobs $pending $make $read "far end not at its rail*" $retries $folder "$corner ladders"] results failures

        # Fail naming each run that gave no figures
        if {[dict size $failures]} {
            set lines {}
            dict for {job reason} $failures {
                lassign $job name wire
                lappend lines "net $name at $corner, wire $wire: $reason"
            }
            error "[dict size $failures] ladder runs gave no figures:\n[join $lines \n]"
        }
        set rows {}
        dict for {name net} $nets {
            foreach wire {hot reference} {
                set found [dict get $results [list $name $wire]]
                foreach edge {rise fall} {
                    set row [list $name $wire $edge]
                    foreach figure $figures {
                        lappend row [format %.6g [expr {[dict get $found ${figure}_$edge] * 1e12}]]
                    }
                    lappend rows [join $row ,]
                }
            }
        }
        lappend written [ovenwire::files::write $path [file_text $corner $record $rows]]
    }
    return $written
}

# Ladder figures of a corner by net, wire and edge, in ps, each net whole
proc ovenwire::ladder::results {path} {
    variable columns
    variable figures
    set found [ovenwire::files::net_edges $path $columns wire {hot reference} $figures]
    dict for {name wires} $found {
        foreach wire {hot reference} {
            foreach edge {rise fall} {
                if {![dict exists $wires $wire $edge]} {
                    error "$path holds no $wire $edge row for $name"
                }
            }
        }
    }

    # Refuse a far end that arrives no later than the driver pin
    foreach row [ovenwire::files::rows $path $columns] {
        lassign $row number fields
        lassign $fields name wire edge near far
        if {$far <= $near} {
            error "$path line $number: net $name, $wire $edge: the far-end delay of $far ps is not after the near-end delay of $near ps"
        }
    }
    return $found
}

# Files that every hot profile is made from, by key: the stack's technology LEF, layer RC and
# declared sizes, the model's constants and the profile code
# The stack is taken as every stage loads it, from the kit's own files and the declared sizes.
proc ovenwire::ladder::profile_inputs {} {
    set root [file dirname $ovenwire::deck::root]
    return [dict create lef [ovenwire::stack::tech_lef] setrc [ovenwire::stack::setrc] stack [file join $root tech asap7 stack.tcl] \
        constants [file join $root lib ovenwire constants.tcl] profile [file join $root lib ovenwire thermal.tcl]]
}

# Files that a corner's ladders are made from, by key: the deck template, the corner's models,
# the BSIM-CMG library, the corner's header, the files of the hot profile, and each net's driver
# and load netlists by their path under the build
proc ovenwire::ladder::inputs {nets corner build} {
    set inputs [dict merge [dict create deck [file join $ovenwire::deck::root ladder.sp] models [ovenwire::kit::model_card $corner] \
        osdi [ovenwire::kit::osdi] header [ovenwire::kit::seq_liberty $corner]] [profile_inputs]]
    dict for {name net} $nets {
        foreach cell [list [dict get $net driver] [dict get $net load]] {
            set netlist [file join $build netlist $cell.sp]
            if {![file readable $netlist]} {
                error "net $name: $netlist is missing; run the netlist stage for $cell"
            }
            dict set inputs netlist/$cell.sp $netlist
        }
    }
    return $inputs
}

# Fields of one net as its ladders are run, each number in Tcl's own shortest form, which reads
# back to the same double
proc ovenwire::ladder::net_fields {name net} {
    set fields [list $name [dict get $net driver] [dict get $net load] [dict get $net layer]]
    foreach key {length slew density} {
        lappend fields [expr {double([dict get $net $key])}]
    }
    return $fields
}

# Checksum of every deck of the nets, by net and wire
proc ovenwire::ladder::deck_sums {stack nets corner build} {
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
    set sums [dict create]
    dict for {name net} $nets {
        foreach wire {hot reference} {
            dict set sums $name $wire [deck_checksum $name $net $stack $corner $header $build $wire]
        }
    }
    return $sums
}

# Comment lines that give the corner, each input's key with its checksum, each net's fields and
# the checksum of each deck, which holds what the code made of them
# The keys name no absolute path, so that a copy or a move of the tree still reads its ladders.
proc ovenwire::ladder::record {stack nets corner build} {
    set lines [ovenwire::record::lines # $corner [ovenwire::record::sums [inputs $nets $corner $build]]]
    dict for {name net} $nets {
        lappend lines "# net: [net_fields $name $net]"
    }
    dict for {name wires} [deck_sums $stack $nets $corner $build] {
        dict for {wire sum} $wires {
            lappend lines "# deck of net: $name $wire $sum"
        }
    }
    return $lines
}

# Whole text of a corner's ladder file, closed by the checksum of all of it
proc ovenwire::ladder::file_text {corner record rows} {
    variable columns
    set lines [list "# Ladders at $corner, written by bin/ovenwire ladder" {*}$record $columns {*}$rows]
    return [ovenwire::record::seal [join $lines \n]\n #]
}

# Net lines of a record by net name, each as its line number and fields, every line a net's name,
# driver, load, layer and three finite numbers, and no net given twice
proc ovenwire::ladder::net_lines {path values} {
    set defined [dict create]
    foreach entry [expr {[dict exists $values net] ? [dict get $values net] : {}}] {
        lassign $entry number value
        if {![string is list $value] || [llength $value] != 7} {
            error "$path line $number: '$value' is not a net's name, driver, load, layer, length, slew and density"
        }
        set name [lindex $value 0]
        foreach field [lrange $value 4 end] {
            if {[catch {ovenwire::values::finite $field "a field"}]} {
                error "$path line $number: net $name has '$field', not a finite number"
            }
        }
        if {[dict exists $defined $name]} {
            error "$path line $number: net $name is recorded twice"
        }
        dict set defined $name [list $number $value]
    }
    return $defined
}

# Whether recorded net fields are those of the net as it is now, the numbers compared as numbers
proc ovenwire::ladder::same_fields {was now} {
    if {[llength $was] != [llength $now] || [lrange $was 0 3] ne [lrange $now 0 3]} {
        return 0
    }
    foreach old [lrange $was 4 end] new [lrange $now 4 end] {
        if {$old != $new} {
            return 0
        }
    }
    return 1
}

# Net fields and deck checksums by name that a ladder file records, each line checked
proc ovenwire::ladder::recorded {path values} {
    set defined [dict map {name entry} [net_lines $path $values] {lindex $entry 1}]
    set decks [dict create]
    foreach entry [expr {[dict exists $values "deck of net"] ? [dict get $values "deck of net"] : {}}] {
        lassign $entry number value
        if {![regexp {^(\S+) (hot|reference) ([0-9a-f]{8})$} $value - name wire sum]} {
            error "$path line $number: '$value' is not a net, a wire and the checksum of its deck"
        }
        if {[dict exists $decks $name $wire]} {
            error "$path line $number: the $wire deck of net $name is recorded twice"
        }
        dict set decks $name $wire $sum
    }
    return [dict create nets $defined decks $decks]
}

# Refuse a ladder file of another corner, one changed since it was written, or one whose record
# lacks or differs from an input of the nets under the build and kit read now, a net's own
# fields or the deck that the code makes of them now
proc ovenwire::ladder::fresh {path nets corner build {stack ""}} {
    set again "run the ladder stage again"
    set inputs [inputs $nets $corner $build]
    set netlists [dict filter $inputs key netlist/*]
    set record [ovenwire::record::verify $path # $corner [dict remove $inputs {*}[dict keys $netlists]] ladders $again \
        repeated {net {deck of net}} inspect {apply {{path record} {ovenwire::ladder::recorded $path [dict get $record values]}}}]
    set found [recorded $path [dict get $record values]]

    # Compare each net asked for, the numbers as numbers
    set defined [dict get $found nets]
    dict for {name net} $nets {
        if {![dict exists $defined $name]} {
            error "$path records no net $name; $again"
        }
        set was [dict get $defined $name]
        set now [net_fields $name $net]
        if {![same_fields $was $now]} {
            error "$path is stale: net $name was run as '[lrange $was 1 end]', but is now '[lrange $now 1 end]'; $again"
        }
    }

    ovenwire::record::inputs $path $record $corner $netlists ladders $again

    # Make each deck again, which holds every change of the code that writes it
    if {$stack eq ""} {
        set stack [ovenwire::stack::load]
    }
    set decks [dict get $found decks]
    dict for {name wires} [deck_sums $stack $nets $corner $build] {
        dict for {wire sum} $wires {
            if {![dict exists $decks $name $wire]} {
                error "$path records no $wire deck of net $name; $again"
            }
            if {[dict get $decks $name $wire] ne $sum} {
                error "$path is stale: the $wire deck of net $name is not the one that was run, so the code or an input that writes it has changed; $again"
            }
        }
    }
    return $path
}

# Ladder figures of a corner, refused when not made from the nets, corner and build given
proc ovenwire::ladder::current {path nets corner build {stack ""}} {
    fresh $path $nets $corner $build $stack
    return [results $path]
}

# Pin-to-pin wire delay of one wire and edge, in ps
proc ovenwire::ladder::wire_delay {figures} {
    return [expr {[dict get $figures far_delay] - [dict get $figures near_delay]}]
}

# The T_ref wire delay times the edge's derate against the hot far-end arrival less the T_ref pin
# arrival, the wire delay that OpenSTA must give after the T_ref driver for the hot arrival; within
# 5 % or 2 ps of it
proc ovenwire::ladder::derate_check {hot reference derate} {
    set target [expr {[dict get $hot far_delay] - [dict get $reference near_delay]}]
    set scaled [expr {[wire_delay $reference] * $derate}]
    set allowed [ovenwire::values::allowance $target]
    set error [expr {$scaled - $target}]
    return [dict create target $target scaled $scaled error $error allowed $allowed pass [expr {abs($error) <= $allowed}]]
}

# Each edge's derate of each net against its ladders at each corner; returns the count that failed
proc ovenwire::ladder::check {stack nets corners build} {
    set failed 0
    foreach corner $corners {
        set temperature [ovenwire::nets::corner_temperature $corner]
        set path [file join $build ladder $corner ladder.csv]
        if {[catch {
            set library [ovenwire::nets::library $corner $build]
            set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
            set fits [ovenwire::nets::fits $corner $build]
            set results [current $path $nets $corner $build $stack]
        } message]} {
            puts "FAIL ladder $corner: the check could not run ($message)"
            incr failed
            continue
        }
        dict for {name net} $nets {
            if {[catch {
                if {![dict exists $results $name]} {
                    error "$path holds no ladder of this net"
                }
                set model [ovenwire::nets::model $stack [ovenwire::nets::loaded $net $library] \
                    [ovenwire::nets::thermal $stack $net $temperature] $header $fits]
            } message]} {
                puts "FAIL ladder $name $corner: the check could not run ($message)"
                incr failed
                continue
            }
            foreach edge {rise fall} {
                set derate [dict get $model edges $edge derate]
                set result [derate_check [dict get $results $name hot $edge] [dict get $results $name reference $edge] $derate]
                set verdict [expr {[dict get $result pass] ? "PASS" : "FAIL"}]
                if {$verdict eq "FAIL"} {
                    incr failed
                }
                puts [format "%s ladder %s %s %s: T_ref wire delay times the derate %.6f is %.3f ps, the hot far-end arrival less the T_ref pin arrival %.3f ps, off by %+.3f ps (limit %.3f ps)" \
                    $verdict $name $corner $edge $derate [dict get $result scaled] [dict get $result target] [dict get $result error] [dict get $result allowed]]
            }
        }
    }
    return $failed
}

# One net hot with 40 sections at the decks' abstol, against 100 sections and against ngspice's
# default abstol, with the largest change of any figure and the time of each run
proc ovenwire::ladder::study {stack nets corner build} {
    variable segments
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
    set vdd [dict get $header operating_conditions voltage]
    set folder [file join $build ladder study $corner]
    file delete -force $folder
    set rows {}
    dict for {name net} $nets {
        set base [deck [file join $folder $name.40.sp] $name $net $stack $corner $header $build hot]
        set fine [deck [file join $folder $name.100.sp] $name $net $stack $corner $header $build hot 100]
        set default [file join $folder $name.default.sp]
        ovenwire::files::write $default [string map {abstol=1e-10 abstol=1e-12} [ovenwire::files::text $base]]

        # Run each deck alone, so that its time is its own
        set found [dict create]
        set seconds [dict create]
        foreach {kind path} [list base $base fine $fine default $default] {
            set start [clock milliseconds]
            set statuses [ovenwire::pool::run [list $path] [file join $folder pool] "$name $kind"]
            dict set seconds $kind [expr {([clock milliseconds] - $start) / 1000.0}]
            dict set found $kind [read_run [ovenwire::pool::log $path [dict get $statuses $path]] $vdd]
        }
        lappend rows [list $name [dict get $net load] \
            [ovenwire::report::largest_change [dict get $found fine] [dict get $found base]] \
            [ovenwire::report::largest_change [dict get $found default] [dict get $found base]] \
            [dict get $seconds base] [dict get $seconds fine] [dict get $seconds default]]
    }
    return $rows
}
