# SPEF, derate and netlist files for OpenSTA

namespace eval ovenwire::parasitics {
    variable supplies {VDD VSS}
    # OpenSTA holds each resistance and capacitance in single precision and sums the Elmore delay
    # in it, which came within 1.1e-7 of this kit's sum on every sample net and corner. The hot
    # SPEF of every sample net lies 2.2e-4 or more from its T_ref one, at tt, where the heating is least.
    variable elmore_share 1e-5
}

# Refuse a net name that SPEF, Verilog and OpenSTA's Tcl would not all read unescaped
proc ovenwire::parasitics::plain_name {name} {
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        error "net '$name': the name is not a plain identifier, which SPEF, Verilog and OpenSTA's Tcl all read unescaped"
    }
}

# Temperature of each section, hot from the profile or at T_ref, every one a finite number
proc ovenwire::parasitics::temperatures {name net thermal wire} {
    foreach {key check} {below finite amplitude finite diffusion positive length positive mean finite maximum finite} {
        if {![dict exists $thermal $key]} {
            error "net $name: the profile has no $key"
        }
        ovenwire::values::$check [dict get $thermal $key] "net $name: profile $key"
    }
    if {[dict get $thermal length] != [dict get $net length]} {
        error "net $name: the profile is [dict get $thermal length] m long, the net [dict get $net length] m"
    }
    set found {}
    set k 0
    foreach temperature [ovenwire::ladder::temperatures $net $thermal $wire $ovenwire::ladder::segments] {
        incr k
        lappend found [ovenwire::values::finite $temperature "net $name: temperature of section $k"]
    }
    return $found
}

# SPEF name of node k: the driver pin at the near end, the load pin at the far end
proc ovenwire::parasitics::node {name k} {
    if {$k == 0} {
        return gate:GCLK
    }
    if {$k == $ovenwire::ladder::segments} {
        return load:CLK
    }
    return $name:$k
}

# Section resistances in kohm and node capacitances in fF of one net, hot or at T_ref, each as
# the SPEF prints it. The sections are the ladder deck's own, so that a SPEF and its ladder hold
# the same wire.
proc ovenwire::parasitics::network {name net layer thermal wire} {
    set sections $ovenwire::ladder::segments
    plain_name $name
    if {$wire ni {hot reference}} {
        error "wire $wire is neither hot nor reference"
    }
    set temperatures [temperatures $name $net $thermal $wire]
    set reference $ovenwire::stack::reference_temperature
    set beta $ovenwire::constants::beta
    set step [expr {[dict get $net length] / $sections}]
    set resistances [lmap temperature $temperatures {
        format %.9g [expr {[dict get $layer r] * $step * (1.0 + $beta * $temperature) / (1.0 + $beta * $reference) * 1e-3}]
    }]

    # Put half of each section's capacitance on either end node
    set half [expr {[dict get $layer c] * $step / 2.0 * 1e15}]
    set capacitances {}
    for {set k 0} {$k <= $sections} {incr k} {
        lappend capacitances [format %.9g [expr {$k == 0 || $k == $sections ? $half : 2.0 * $half}]]
    }
    return [dict create resistances $resistances capacitances $capacitances]
}

# Elmore delay in ps from the driver pin to the load pin of a network, with the load pin's capacitance in fF
proc ovenwire::parasitics::elmore {network pin} {
    set resistances [dict get $network resistances]
    set capacitances [dict get $network capacitances]
    set downstream $pin
    set delay 0.0
    for {set k [llength $resistances]} {$k > 0} {incr k -1} {
        set downstream [expr {$downstream + [lindex $capacitances $k]}]
        set delay [expr {$delay + [lindex $resistances $k-1] * $downstream}]
    }
    return $delay
}

# Files that a corner's SPEF is made from, by key: the corner's header, the stack's technology LEF,
# layer RC and declared sizes, the model's constants and the profile code; the derate file is
# made from these, the written library and the drivers' fits as well
proc ovenwire::parasitics::inputs {corner build {derate 0}} {
    set inputs [dict merge [dict create header [ovenwire::kit::seq_liberty $corner]] [ovenwire::ladder::profile_inputs]]
    if {$derate} {
        dict set inputs lib/$corner/ovenwire_$corner.lib [file join $build lib $corner ovenwire_$corner.lib]
        dict set inputs fit/$corner/drivers.csv [file join $build fit $corner drivers.csv]
    }
    return $inputs
}

# SPEF of one net in the ladder's pi sections, hot or at T_ref, in kohm and fF
proc ovenwire::parasitics::spef_text {name corner net layer thermal wire build} {
    set sections $ovenwire::ladder::segments
    set network [network $name $net $layer $thermal $wire]
    set reference $ovenwire::stack::reference_temperature
    set beta $ovenwire::constants::beta
    set resistances [dict get $network resistances]
    set capacitances [dict get $network capacitances]

    # Name the partner file, and warn off the other
    set mean [dict get $thermal mean]
    set derate [file join $build derate $corner.tcl]
    if {$wire eq "hot"} {
        set lines [list "// $name at $corner, written by bin/ovenwire parasitics" \
            "// Hot wire: each of the $sections pi sections has its resistance at the profile temperature of its middle." \
            "// Never derate this file: $derate pairs with $name.tref.spef only, and here it would count the heating twice."]
    } else {
        set lines [list "// $name at $corner, written by bin/ovenwire parasitics" \
            "// T_ref wire: every one of the $sections pi sections has its resistance at T_ref = [format %g $reference] C." \
            "// Pairs with $derate only, which scales this net's delay by its derate factor of each edge."]
    }

    # Record the corner, the net and the wire, which the sta stage holds to the sample
    lappend lines {*}[ovenwire::record::lines // $corner [ovenwire::record::sums [inputs $corner $build]] \
        [list net [ovenwire::ladder::net_fields $name $net] wire $wire]]
    lappend lines [format "// Profile mean %.6f C, maximum %.6f C; mean above %g C (extrapolated): %s" $mean [dict get $thermal maximum] \
            $ovenwire::thermal::extrapolation_limit [expr {$mean > $ovenwire::thermal::extrapolation_limit ? "yes" : "no"}]] \
        [format "// Layer %s, %g um, %.9g ohm/um and %.9g fF/um at %g C, beta %g per C; pin capacitances are left to the Liberty" \
            [dict get $net layer] [expr {[dict get $net length] * 1e6}] [expr {[dict get $layer r] * 1e-6}] \
            [expr {[dict get $layer c] * 1e9}] $reference $beta]

    # Header as IEEE 1481 orders it
    lappend lines {*SPEF "IEEE 1481-1998"} "*DESIGN \"$name\"" "*DATE \"[clock format [clock seconds] -format {%a %b %d %H:%M:%S %Y}]\"" \
        {*VENDOR "Ovenwire"} {*PROGRAM "Ovenwire"} "*VERSION \"[package present ovenwire]\"" {*DESIGN_FLOW "PIN_CAP NONE"} \
        {*DIVIDER /} {*DELIMITER :} {*BUS_DELIMITER [ ]} {*T_UNIT 1 PS} {*C_UNIT 1 FF} {*R_UNIT 1 KOHM} {*L_UNIT 1 HENRY} ""

    # One net: its pins, the node capacitances and the section resistors
    lappend lines [format "*D_NET %s %.9g" $name [tcl::mathop::+ {*}$capacitances]] "" "*CONN" "*I gate:GCLK O" "*I load:CLK I" "" "*CAP"
    set k 0
    foreach capacitance $capacitances {
        lappend lines [format "%d %s %.9g" [expr {$k + 1}] [node $name $k] $capacitance]
        incr k
    }
    lappend lines "" "*RES"
    set k 0
    foreach resistance $resistances {
        incr k
        lappend lines [format "%d %s %s %.9g" $k [node $name [expr {$k - 1}]] [node $name $k] $resistance]
    }
    lappend lines "*END"
    return [ovenwire::record::seal [join $lines \n] //]
}

# Signal ports of a cell in its netlist's order, each an input or output of the cells table
proc ovenwire::parasitics::cell_ports {name cell build} {
    variable supplies
    set path [file join $build netlist $cell.sp]
    if {![file readable $path]} {
        error "net $name: $path is missing; run the netlist stage for $cell"
    }
    set entry [dict get $ovenwire::cells::table $cell]
    set inputs [dict keys [dict get $entry inputs]]
    set outputs [dict keys [dict get $entry outputs]]
    if {[catch {ovenwire::netlist::ports $path $cell} found]} {
        error "net $name: $found"
    }
    set ports {}
    foreach port $found {
        if {$port in $supplies} {
            continue
        }
        if {$port ni $inputs && $port ni $outputs} {
            error "net $name: $path gives $cell the port $port, which the cells table lists as neither input nor output"
        }
        lappend ports $port
    }
    foreach pin [concat $inputs $outputs] {
        if {$pin ni $ports} {
            error "net $name: $path gives $cell no port $pin"
        }
    }
    return [dict create ports $ports inputs $inputs outputs $outputs]
}

# Connections of one instance, a blank value leaving an output open
proc ovenwire::parasitics::connections {cell found wanted} {
    set connections {}
    foreach port [dict get $found ports] {
        if {[dict exists $wanted $port]} {
            set value [dict get $wanted $port]
        } elseif {$port in [dict get $found inputs]} {
            set value 1'b0
        } else {
            set value ""
        }
        lappend connections ".$port\($value\)"
    }
    return [join $connections ", "]
}

# Netlist of one net: the driver from the input port clk onto the net, and the load on it
proc ovenwire::parasitics::verilog_text {name corner net build} {
    plain_name $name
    set driver [dict get $net driver]
    set load [dict get $net load]
    set driver_ports [cell_ports $name $driver $build]
    set load_ports [cell_ports $name $load $build]
    foreach {cell found pins} [list $driver $driver_ports {CLK ENA GCLK} $load $load_ports CLK] {
        foreach pin $pins {
            if {$pin ni [dict get $found ports]} {
                error "net $name: $cell has no pin $pin"
            }
        }
    }
    set lines [list "// $name at $corner, written by bin/ovenwire parasitics" \
        "// $driver drives the net $name from GCLK and $load takes it on CLK; every other input is tied, ENA high and the rest low" \
        "module $name (clk);" "  input clk;" "  wire $name;" "" \
        "  $driver gate ([connections $driver $driver_ports [dict create CLK clk ENA 1'b1 GCLK $name]]);" \
        "  $load load ([connections $load $load_ports [dict create CLK $name]]);" \
        "endmodule"]
    return [join $lines \n]\n
}

# Cells whose output nets the derate file must list
proc ovenwire::parasitics::driver_cells {} {
    set found {}
    dict for {name cell} $ovenwire::cells::table {
        if {[dict get $cell role] eq "driver"} {
            lappend found $name
        }
    }
    return $found
}

# Name of the check that a corner's derate file defines
proc ovenwire::parasitics::check_name {corner} {
    if {![regexp {^[a-z]+$} $corner]} {
        error "'$corner' is not a corner name"
    }
    return check_wire_derate_$corner
}

# Derate file of a corner: its record, a check of the session, the design and its parasitics that
# the file defines and runs once, then a -late and an -early line for each edge of a net, so that a
# refused file sets no derate. A script that reads a SPEF after sourcing the file calls the check
# again. get_nets -quiet passes over a net that the loaded design lacks, because each design in
# build/sta holds one net of the sample. Each net's entry holds its fields, its factor of each
# edge, its driver and load cells and, for each edge, the Elmore delays in ps of its T_ref and hot
# SPEFs to the load pin. The condition holds the corner's voltage and temperature.
proc ovenwire::parasitics::derate_text {corner build derates condition} {
    variable elmore_share
    set spef [file join $build spef $corner]
    set check [check_name $corner]
    set voltage [ovenwire::values::positive [dict get $condition voltage] "$corner voltage"]
    set temperature [ovenwire::values::finite [dict get $condition temperature] "$corner temperature"]
    set lines [list "# Wire derates at $corner, written by bin/ovenwire parasitics" \
        "# Load this file only with the nets' NET.tref.spef files in $spef, whose sections are all at T_ref." \
        "# Never load it with NET.spef, whose sections are already hot, because that counts the heating twice." \
        "# Read each SPEF before you source this file, and call $check after the last read_spef of the session," \
        "# since the file checks only the parasitics that OpenSTA holds when it is sourced or the check is called." \
        "# Each edge's factor moves the T_ref wire delay by the model's change of the load-pin arrival from T_ref to hot," \
        "# which holds the driver's speed-up into the more resistive wire as well as the wire's own slow-down." \
        "# The same factors serve -late and -early, since both see the one hot wire of the corner." \
        "# A line here replaces any design-wide -net_delay derate on its net, so fold a flow margin into these factors."]

    set listed [dict create]
    set fields [list voltage [format %g $voltage] temperature [format %g $temperature]]
    set factors {}
    dict for {name derate} $derates {
        plain_name $name
        if {![dict exists $derate fields] || ![string is list [dict get $derate fields]] || [llength [dict get $derate fields]] != 7
                || [lindex [dict get $derate fields] 0] ne $name} {
            error "net $name: no fields of the sample net"
        }
        lappend fields net [dict get $derate fields]
        if {![dict exists $derate driver]} {
            error "net $name: no driver cell"
        }
        if {[dict get $derate driver] ni [driver_cells]} {
            error "net $name: driver [dict get $derate driver] is not a gating driver"
        }
        dict set listed $name driver [dict get $derate driver]
        if {![dict exists $derate load]} {
            error "net $name: no load cell"
        }
        if {![dict exists $ovenwire::cells::table [dict get $derate load]] || [dict get $ovenwire::cells::table [dict get $derate load] role] ne "load"} {
            error "net $name: load [dict get $derate load] is not a load cell"
        }
        dict set listed $name load [dict get $derate load]
        foreach edge {rise fall} {
            foreach {key label} {elmore "Elmore delay" hot_elmore "hot Elmore delay"} {
                if {![dict exists $derate $key $edge]} {
                    error "net $name: no $edge $label"
                }
                dict set listed $name ${key}_$edge [format %.9g [ovenwire::values::positive [dict get $derate $key $edge] "net $name: $edge $label"]]
            }
            if {![dict exists $derate $edge]} {
                error "net $name: no $edge derate"
            }
            set factor [ovenwire::values::positive [dict get $derate $edge] "net $name: $edge derate"]
            foreach analysis {late early} {
                lappend factors [format "set_timing_derate -net_delay -%s -%s %.9g \[get_nets -quiet %s\]" $analysis $edge $factor $name]
            }
        }
    }
    lappend lines {*}[ovenwire::record::lines # $corner [ovenwire::record::sums [inputs $corner $build 1]] $fields] ""

    # Refuse a session whose mode serves another corner too, since a derate belongs to the mode,
    # a net that a gating driver drives and no line names, so that none is timed at 1.0, a listed
    # net with more than one load, whose loads would each want their own factor, a listed net
    # driven or loaded by other cells than the ones its factors are for, a library of another
    # corner, and a listed net whose parasitics are not its T_ref SPEF's. OpenSTA reads no SPEF
    # header back, so the Elmore delay of its reduced net tells the T_ref SPEF from the hot one.
    # The hot one is named only when it matches, because below T_ref (ff) the hot wire is the
    # faster one. OpenSTA gives an Elmore delay of 0 where a net has no parasitics or its delay
    # calculator keeps no Elmore model.
    set body {
apply {{script corner listed drivers share voltage temperature} {
    set scenes [get_scenes -modes [sta::cmd_mode]]
    if {[llength $scenes] > 1} {
        error "$script holds one corner's derates, but mode [sta::cmd_mode] serves the scenes [join $scenes {, }]; give each corner its own mode before sourcing its derate file"
    }

    # Sort the design's nets
    set missing {}
    set branched {}
    set foreign {}
    set timed {}
    foreach net [get_nets -hierarchical *] {
        set name [get_full_name $net]
        set outputs [get_pins -quiet -of_objects $net -filter "direction == output"]
        set cells [lmap pin $outputs {get_property [get_cells -of_objects $pin] ref_name}]
        set inputs [get_pins -quiet -of_objects $net -filter "direction == input"]
        if {![dict exists $listed $name]} {
            foreach cell $cells {
                if {$cell in $drivers} {
                    lappend missing $name
                    break
                }
            }
        } elseif {[llength $inputs] > 1} {
            lappend branched $name
        } elseif {$cells ne [list [dict get $listed $name driver]]} {
            lappend foreign "$name is driven by [expr {[llength $cells] ? [join $cells { and }] : {no cell}}], not [dict get $listed $name driver]"
        } elseif {[llength $inputs] == 1 && [set load [get_property [get_cells -of_objects $inputs] ref_name]] ne [dict get $listed $name load]} {
            lappend foreign "$name is loaded by $load, not [dict get $listed $name load]"
        } elseif {[llength $inputs] == 1} {
            lappend timed $name $outputs $inputs
        }
    }
    if {[llength $missing]} {
        error "$script has no derate line for [join [lsort $missing] {, }], which OpenSTA would time at 1.0"
    }
    if {[llength $branched]} {
        error "$script holds one factor for [join [lsort $branched] {, }], which drives more than one load"
    }
    if {[llength $foreign]} {
        error "$script holds the factors of other driver or load cells: [join [lsort $foreign] {; }]"
    }

    # Hold each timed cell's library to the corner's operating condition
    set libraries {}
    foreach {name driver load} $timed {
        foreach pin [concat $driver $load] {
            set library [[[lindex [get_cells -of_objects $pin] 0] liberty_cell] liberty_library]
            set condition [$library default_operating_conditions]
            if {$condition eq "NULL"} {
                lappend libraries "[$library name], which names no default operating conditions"
            } elseif {abs([$condition voltage] - $voltage) > 1e-6 * $voltage || abs([$condition temperature] - $temperature) > 1e-3} {
                lappend libraries [format "%s at %g V and %g C" [$library name] [$condition voltage] [$condition temperature]]
            }
        }
    }
    if {[llength $libraries]} {
        error "$script holds the derates of corner $corner at $voltage V and $temperature C, but the design is timed with [join [lsort -unique $libraries] {, }]; source the derate file of the library's corner"
    }

    # Hold each net's Elmore delay in OpenSTA to its T_ref SPEF's
    if {[llength $timed]} {
        sta::find_delays
    }
    set unreduced {}
    set heated {}
    set other {}
    foreach {name driver load} $timed {
        foreach edge {rise fall} {
            set reference [dict get $listed $name elmore_$edge]
            set hot [dict get $listed $name hot_elmore_$edge]
            set found [sta::find_elmore $driver $load $edge max]
            if {$found eq "" || $found == 0.0} {
                lappend unreduced "$name $edge"
                continue
            }
            set found [expr {$found * 1e12}]
            if {abs($found - $reference) <= $share * $reference} {
                continue
            }
            set figures [format "%s %s: an Elmore delay of %.6f ps in OpenSTA, against %s ps from the T_ref SPEF and %s ps from the hot SPEF" $name $edge $found $reference $hot]
            if {abs($found - $hot) <= $share * $hot} {
                lappend heated $figures
            } else {
                lappend other $figures
            }
        }
    }
    if {[llength $unreduced]} {
        error "$script finds no Elmore delay in OpenSTA for [join $unreduced {, }]; read each net's T_ref SPEF before this file, and time with a delay calculator that keeps the Elmore model of each net, such as the default dmp_ceff_elmore"
    }
    if {[llength $heated]} {
        error "$script pairs with each net's T_ref SPEF only, and on its hot SPEF counts the heating twice: [join $heated {; }]"
    }
    if {[llength $other]} {
        error "$script was written for the T_ref SPEFs of corner $corner, and OpenSTA holds parasitics that are neither those nor the hot ones, so the SPEF or the corner is not the one the file was written for: [join $other {; }]"
    }
}}}
    lappend lines "proc $check {} \[list [string trim $body] \[info script\] $corner [list $listed] [list [driver_cells]] $elmore_share [format %g $voltage] [format %g $temperature]\]" \
        $check "" {*}$factors
    return [ovenwire::record::seal [join $lines \n] #]
}

# Every net's SPEF at both temperatures, its netlist, and the corner's derate file, or none of them
proc ovenwire::parasitics::write_corner {stack nets corner build} {
    set spef [file join $build spef $corner]
    set netlists [file join $build sta $corner]
    set derate_path [file join $build derate $corner.tcl]
    set sdf [file join $build sdf $corner]
    ovenwire::files::remove $spef $netlists $derate_path $sdf

    set library [ovenwire::nets::library $corner $build]
    set temperature [ovenwire::nets::corner_temperature $corner]
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
    set fits [ovenwire::nets::fits $corner $build]

    # Make every text before any is written
    set texts [dict create]
    set derates [dict create]
    set failures {}
    dict for {name net} $nets {
        if {[catch {
            plain_name $name
            set solution [ovenwire::nets::thermal $stack $net $temperature]
            set layer [ovenwire::stack::net_layer $stack [dict get $net layer]]
            set loaded [ovenwire::nets::loaded $net $library]
            set model [ovenwire::nets::model $stack $loaded $solution $header $fits]
            foreach {file wire} {spef hot tref.spef reference} {
                dict set texts [file join $spef $name.$file] [spef_text $name $corner $net $layer [dict get $solution net] $wire $build]
            }

            # Elmore delays of both SPEFs with each edge's load pin capacitance, as OpenSTA reduces them
            set derate [dict create rise [dict get $model edges rise derate] fall [dict get $model edges fall derate] \
                fields [ovenwire::ladder::net_fields $name $net] driver [dict get $net driver] load [dict get $net load]]
            foreach {key wire} {elmore reference hot_elmore hot} {
                set network [network $name $net $layer [dict get $solution net] $wire]
                foreach edge {rise fall} {
                    dict set derate $key $edge [elmore $network [expr {[dict get $loaded load_capacitance $edge] * 1e15}]]
                }
            }
            dict set derates $name $derate
            dict set texts [file join $netlists $name.v] [verilog_text $name $corner $net $build]
        } message]} {
            set prefix "net $name: "
            if {[string first $prefix $message] == 0} {
                set message [string range $message [string length $prefix] end]
            }
            lappend failures "net $name at $corner: $message"
        }
    }
    if {[llength $failures]} {
        error "[llength $failures] of [dict size $nets] nets at $corner have no parasitics, so no file of $corner is written:\n[join $failures \n]"
    }

    # Write the derate file after every SPEF that it pairs with
    dict set texts $derate_path [derate_text $corner $build $derates [dict get $header operating_conditions]]
    try {
        dict for {path text} $texts {
            ovenwire::files::write $path $text
        }
    } on error {message options} {
        ovenwire::files::remove $spef $netlists $derate_path $sdf
        return -options $options $message
    }
    return [dict keys $texts]
}
