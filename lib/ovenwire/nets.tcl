# Net sample, thermal and delay stages

namespace eval ovenwire::nets {
    variable profile_points 201
}

# Read the sample into a dict keyed by net name, every field checked
proc ovenwire::nets::sample {path} {
    if {![file readable $path]} {
        error "net sample $path is missing"
    }
    if {[namespace exists ::ovenwire::sample]} {
        namespace delete ::ovenwire::sample
    }
    if {[catch {namespace eval :: [list source $path]} message]} {
        error "net sample $path does not read: $message"
    }
    if {![info exists ::ovenwire::sample::nets]} {
        error "$path defines no nets"
    }
    set nets [dict create]
    set fields $::ovenwire::sample::nets
    if {[llength $fields] % 7} {
        error "$path: the net list is not whole rows of seven fields"
    }
    foreach {name driver load layer length slew density} $fields {
        if {[dict exists $nets $name]} {
            error "$path: net $name is listed twice"
        }
        if {![dict exists $ovenwire::cells::table $driver] || [dict get $ovenwire::cells::table $driver role] ne "driver"} {
            error "$path: net $name names driver $driver, which is not a characterised driver"
        }
        if {![dict exists $ovenwire::cells::table $load] || [dict get $ovenwire::cells::table $load role] ne "load"} {
            error "$path: net $name names load $load, which is not one of the project's load cells"
        }
        foreach what {length slew density} {
            if {[catch {ovenwire::values::positive [set $what] $what} message]} {
                error "$path: net $name has $what '[set $what]', not a positive number"
            }
        }
        set axis [dict get $ovenwire::cells::table $driver slew]
        if {$slew < [lindex $axis 0] || $slew > [lindex $axis end]} {
            error "$path: net $name has slew $slew ps, off $driver's slew axis ([lindex $axis 0] to [lindex $axis end] ps)"
        }
        dict set nets $name [dict create name $name driver $driver load $load layer $layer \
            length [expr {$length * 1e-6}] slew [expr {$slew * 1e-12}] density [expr {double($density)}]]
    }
    return $nets
}

proc ovenwire::nets::pick {nets names} {
    if {![llength $names]} {
        return $nets
    }
    set picked [dict create]
    foreach name $names {
        if {![dict exists $nets $name]} {
            error "net $name is not in the sample"
        }
        dict set picked $name [dict get $nets $name]
    }
    return $picked
}

proc ovenwire::nets::corner_temperature {corner} {
    return [dict get [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]] operating_conditions temperature]
}

# Thermal solution of one net at one corner
proc ovenwire::nets::thermal {stack net temperature} {
    ovenwire::stack::net_layer $stack [dict get $net layer]
    return [ovenwire::thermal::solve $stack $temperature [dict get $net layer] [dict get $net length] [dict get $net density]]
}

# Evenly spaced points from 0 to the length
# The last point is the length itself, because length * k / (n - 1) can round one step past it.
proc ovenwire::nets::positions {length count} {
    set points {}
    for {set k 0} {$k < $count - 1} {incr k} {
        lappend points [expr {$length * $k / ($count - 1)}]
    }
    lappend points $length
    return $points
}

proc ovenwire::nets::write_profile {path name corner net_data solution} {
    variable profile_points
    set net [dict get $solution net]
    set lines [list "# $name at $corner, written by bin/ovenwire thermal" \
        [format "# layer %s, length %g um, current density %.4g A/m2, substrate %g C" [dict get $net_data layer] \
            [expr {[dict get $net_data length] * 1e6}] [dict get $net_data density] [dict get $solution corner]] \
        [format "# k_ins,eff %.5g W/(m K) (Andrews, base-10 logarithm), L_D %.5g um" [dict get $net k_eff] [expr {[dict get $net diffusion] * 1e6}]] \
        [format "# layer below at %.6f C, mean %.6f C, maximum %.6f C, self-heating share of the rise %.4f" \
            [dict get $net below] [dict get $net mean] [dict get $net maximum] [dict get $net self_share]] \
        [format "# Eq. 9 leaves out the factor (1 + beta T_below) = %.4f of the Joule heat" [dict get $net joule_factor]] \
        "# extrapolated above 125 C: [expr {[dict get $net extrapolated] ? "yes" : "no"}]" \
        "x_um,temperature_c"]
    foreach x [positions [dict get $net length] $profile_points] {
        lappend lines [format "%.6g,%.9g" [expr {$x * 1e6}] [ovenwire::thermal::temperature $net $x]]
    }
    ovenwire::files::write $path [join $lines \n]\n
    return $path
}

# Wire resistance per metre at 0 C from the layer RC at its reference temperature
proc ovenwire::nets::r_zero {layer} {
    return [expr {[dict get $layer r] / (1.0 + $ovenwire::constants::beta * $ovenwire::stack::reference_temperature)}]
}

# Fitted drivers of a corner, refused when the file is another corner's, or a characterisation
# it came from has changed or is gone
proc ovenwire::nets::fits {corner build} {
    set path [file join $build fit $corner drivers.csv]
    return [ovenwire::drivers::fresh $path $corner $build ovenwire::drivers::read_fits]
}

# Written library of a corner, which gives the clock pin of each load cell
proc ovenwire::nets::library {corner build} {
    set path [file join $build lib $corner ovenwire_$corner.lib]
    if {![file readable $path]} {
        error "$path is missing; run the liberty stage first (make lib)"
    }
    return $path
}

# Net with the CLK pin capacitance of its load cell for each edge, read from the library
proc ovenwire::nets::loaded {net library} {
    if {[catch {ovenwire::liberty::pin_capacitance $library [dict get $net load] CLK} found]} {
        error "net [dict get $net name]: $found"
    }
    return [dict replace $net load_capacitance $found library $library]
}

# Wire integrals of one net: eta and lambda both ways, and the ratio of the Elmore terms hot and at T_ref
proc ovenwire::nets::integrals {stack net solution} {
    set layer [ovenwire::stack::net_layer $stack [dict get $net layer]]
    set thermal [dict get $solution net]
    set r0 [r_zero $layer]
    set c [dict get $layer c]
    set length [dict get $net length]
    # Take the rise edge's load, since the sample's flip-flops (DFFHQNx1, SDFHx1) are clocked on the rising edge
    set load [dict get $net load_capacitance rise]
    set r_reference [expr {$r0 * (1.0 + $ovenwire::constants::beta * $ovenwire::stack::reference_temperature)}]

    set profile [ovenwire::thermal::profile $thermal]
    set three [ovenwire::quadrature::eta_lambda $profile $length [dict get $thermal diffusion] $r0 $c $load]
    set dense [ovenwire::quadrature::eta_lambda_dense $profile $length $r0 $c $load]
    set elmore_hot [expr {[dict get $three eta] + [dict get $three lambda]}]
    set elmore_reference [expr {$r_reference * $c * $length ** 2 / 2.0 + $r_reference * $length * $load}]
    set elmore_dense [expr {[dict get $dense eta] + [dict get $dense lambda]}]
    return [dict create three $three dense $dense check [ovenwire::quadrature::check $three $dense] \
        elmore_ratio [expr {$elmore_hot / $elmore_reference}] elmore_ratio_dense [expr {$elmore_dense / $elmore_reference}] \
        r_reference $r_reference c $c]
}

# Refuse an effective capacitance that the driver's fit never saw
proc ovenwire::nets::on_load_axis {net edge ceff} {
    set driver [dict get $net driver]
    set axis [dict get [ovenwire::characterise::cell $driver] load]
    set value [expr {$ceff * 1e15}]
    if {$value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error [format "net %s: effective capacitance of the %s edge is %.4g fF, off %s's load axis (%g to %g fF)" \
            [dict get $net name] $edge $value $driver [lindex $axis 0] [lindex $axis end]]
    }
}

# Delay figures of one net's edges for one wire temperature profile, driven by the fitted source of its driver
proc ovenwire::nets::edges {stack net solution header fits} {
    set layer [ovenwire::stack::net_layer $stack [dict get $net layer]]
    set thermal [dict get $solution net]
    set integrals [integrals $stack $net $solution]
    set c [dict get $layer c]
    set length [dict get $net length]
    set driver [dict get $net driver]
    if {![dict exists $fits $driver]} {
        error "net [dict get $net name]: driver $driver has no fit"
    }

    set edges [dict create]
    foreach edge {rise fall} {
        set load [dict get $net load_capacitance $edge]
        # Scale lambda, which is C_L times the integral of r(x), from the rise edge's load to this edge's
        set lambda [expr {[dict get $integrals three lambda] * $load / [dict get $net load_capacitance rise]}]
        set segments [ovenwire::ceff::line_segments $net $layer $thermal $load]
        set pi [ovenwire::ceff::pi_model {*}[ovenwire::ceff::moments $segments]]
        set params [ovenwire::fit::at_slew [dict get $fits $driver $edge] [expr {[dict get $net slew] * 1e12}]]
        set rs [dict get $params rs]
        set cp [dict get $params cp]
        # Mirror a falling threshold onto the rising response that the iteration times
        set threshold [expr {[dict get $header output_threshold_pct_$edge] / 100.0}]
        if {$edge eq "fall"} {
            set threshold [expr {1.0 - $threshold}]
        }
        set effective [ovenwire::ceff::effective $rs $cp $pi \
            [list ovenwire::ceff::linear_ramp [dict get $params delta0] [dict get $params k]] $threshold]
        on_load_axis $net $edge [dict get $effective ceff]
        set ramp [expr {[dict get $params delta0] + [dict get $params k] * [dict get $effective ceff]}]

        # Time the driver pin as the fitted source into the effective capacitance
        set pin [ovenwire::fit::model $params [dict get $effective ceff] [ovenwire::drivers::thresholds $header $edge]]

        set cold [ovenwire::moments::uniform $rs $cp $load [dict get $integrals r_reference] $c 0.0 $length]
        set hot [ovenwire::moments::aware $rs $cp $load $c 0.0 $length [dict get $integrals three eta] $lambda]
        set b1_prime [ovenwire::moments::one_pole [dict get $hot b1] [dict get $hot b2]]
        # Start the ramp from its first rail, 0 % on a rise and 100 % on a fall
        set thresholds [list [expr {$edge eq "rise" ? 0 : 100}] [dict get $header output_threshold_pct_$edge] \
            [dict get $header slew_lower_threshold_pct_$edge] [dict get $header slew_upper_threshold_pct_$edge] -$edge]
        set second [ovenwire::response::edge [dict get $hot b1] [dict get $hot b2] $ramp {*}$thresholds]
        set one [ovenwire::response::edge_one_pole $b1_prime $ramp {*}$thresholds]

        # Walk the same 200 sections to s^3 for the third-order form, which fails an unstable net
        set line [ovenwire::ceff::transfer $segments $rs $cp]
        if {[catch {ovenwire::response::edge_third_order [dict get $line b1] [dict get $line b2] [dict get $line b3] $ramp {*}$thresholds} third]} {
            error "net [dict get $net name] $edge: $third"
        }

        # Count the delay from the driver's input, where t0 starts
        foreach form {second one third} {
            dict set $form delay [expr {[dict get $params t0] + [dict get [set $form] delay]}]
        }
        dict set edges $edge [dict create load $load lambda $lambda pi $pi params $params effective $effective ramp $ramp pin $pin \
            cold $cold hot $hot b1_prime $b1_prime t90 [ovenwire::moments::t90 $b1_prime] second $second one $one line $line third $third]
    }
    return [dict merge $integrals [dict create edges $edges]]
}

# Net derate of one edge: the change of the load-pin arrival from T_ref to hot, carried on the
# T_ref wire delay. OpenSTA derates the wire delay alone, while the hotter wire also shields its
# driver and speeds it up, so the factor holds the driver's change as well.
proc ovenwire::nets::wire_derate {hot_delay reference_delay reference_pin where} {
    foreach value [list $hot_delay $reference_delay $reference_pin] what {"hot delay" "T_ref delay" "T_ref pin delay"} {
        ovenwire::values::finite $value "$where: $what"
    }
    set wire [expr {$reference_delay - $reference_pin}]
    if {$wire <= 0.0} {
        error [format "%s: the T_ref wire delay is %.4g ps, not positive, so no net derate can carry the change" $where [expr {$wire * 1e12}]]
    }
    set derate [expr {1.0 + ($hot_delay - $reference_delay) / $wire}]
    return [ovenwire::values::positive $derate "$where: net derate"]
}

# Current sources of a corner's drivers, each its data and fitted pin capacitances, refused when
# the file is another corner's, or what it was made from has changed or is gone
proc ovenwire::nets::sources {corner build drivers} {
    set path [file join $build fit $corner source.csv]
    set fits [ovenwire::drivers::fresh $path $corner $build ovenwire::drive::read_fits 1]
    set found [dict create]
    foreach driver [lsort -unique $drivers] {
        if {![dict exists $fits $driver]} {
            error "$path holds no source of $driver"
        }
        dict set found $driver [dict create data [ovenwire::csm::table $driver $corner $build] fits [dict get $fits $driver]]
    }
    return $found
}

# The current source of the net's driver into the hot line: the pi model at the pin, and the far
# end as the pin through the line's own cubic, in one solve; figures in s
proc ovenwire::nets::source_figures {net edges sources header} {
    set driver [dict get $net driver]
    if {![dict exists $sources $driver]} {
        error "net [dict get $net name]: driver $driver has no current source"
    }
    set source [dict get $sources $driver]
    set found [dict create]
    foreach edge {rise fall} {
        set pi [dict get $edges $edge pi]
        set line [dict get $edges $edge line]
        set load [list line [dict get $pi c1] [dict get $pi r] [dict get $pi c2] [dict get $line a1] [dict get $line a2] [dict get $line a3]]
        if {[catch {ovenwire::drive::at_slew [dict get $source data] [dict get $source fits] $driver $edge \
                [expr {[dict get $net slew] * 1e12}] $load $header} figures]} {
            error "net [dict get $net name] $edge: the current source gives no figures ($figures)"
        }
        dict set found $edge $figures
    }
    return $found
}

# Delay model of one net at one corner, hot and with every section at T_ref, and the net derate of
# each edge; with the drivers' current sources, also the net's figures from its source
proc ovenwire::nets::model {stack net solution header fits {sources {}}} {
    set model [edges $stack $net $solution $header $fits]
    set reference [edges $stack $net [ovenwire::thermal::uniform $solution $ovenwire::stack::reference_temperature] $header $fits]
    foreach edge {rise fall} {
        set hot_delay [dict get $model edges $edge third delay]
        set reference_delay [dict get $reference edges $edge third delay]
        set reference_pin [dict get $reference edges $edge pin delay]
        dict set model edges $edge reference [dict create delay $reference_delay pin $reference_pin \
            slew [dict get $reference edges $edge third slew] ceff [dict get $reference edges $edge effective ceff]]
        dict set model edges $edge derate [wire_derate $hot_delay $reference_delay $reference_pin "net [dict get $net name] $edge"]
    }
    if {[dict size $sources]} {
        dict for {edge figures} [source_figures $net [dict get $model edges] $sources $header] {
            dict set model edges $edge source $figures
        }
    }
    return $model
}

# Files that a net's model is made from, by key: the corner's header, and the fits, current table
# and library under the build
proc ovenwire::nets::model_inputs {net corner build} {
    set driver [dict get $net driver]
    return [dict create header [ovenwire::kit::seq_liberty $corner] \
        fit/$corner/drivers.csv [file join $build fit $corner drivers.csv] fit/$corner/source.csv [file join $build fit $corner source.csv] \
        csm/$corner/$driver.csv [file join $build csm $corner $driver.csv] \
        lib/$corner/ovenwire_$corner.lib [file join $build lib $corner ovenwire_$corner.lib]]
}

# Path of a net's model file, refused when it is another corner's, was changed after it was
# written, holds another net than the sample's, or was made from files that changed since
proc ovenwire::nets::model_file {name net corner build} {
    set path [file join $build nets $corner $name.model.csv]
    set again "run the delay stage again"
    if {![file readable $path]} {
        error "net $name: $path is missing; run the delay stage"
    }
    set record [ovenwire::record::verify $path # $corner [model_inputs $net $corner $build] model $again labels net kit header \
        inspect {apply {{path record} {ovenwire::ladder::net_lines $path [dict get $record values]}}}]
    set lines [ovenwire::ladder::net_lines $path [dict get $record values]]
    if {![dict size $lines]} {
        error "$path records no net; $again"
    }
    lassign [lindex [dict values $lines] 0] number value
    set now [ovenwire::ladder::net_fields $name $net]
    if {![ovenwire::ladder::same_fields $value $now]} {
        error "$path line $number: the model is of net '$value', but the sample's net is '$now'; $again"
    }
    return $path
}

proc ovenwire::nets::write_model {path name corner net solution model build} {
    set thermal [dict get $solution net]
    set rise [dict get $model edges rise]
    set rows [list "# $name at $corner, written by bin/ovenwire delay" \
        {*}[ovenwire::record::lines # $corner [ovenwire::record::sums [model_inputs $net $corner $build]] \
            [list net [ovenwire::ladder::net_fields $name $net]]] \
        "# driver: the fitted source of [dict get $net driver] at the net's input slew of [format %g [expr {[dict get $net slew] * 1e12}]] ps" \
        "# load: the CLK pin of [dict get $net load], each edge's own capacitance, read from [dict get $net library]" \
        "# eta, lambda and the Elmore ratio at the rise edge's load; the fall edge's moments and pi model at its own" \
        "# third order: b1 to b3 of the 200-section heated line behind Rs and Cp, and its response; reference figures with every section at T_ref, third order" \
        "# derate: the net derate of the edge, the change of the third-order load-pin arrival from T_ref to hot over the T_ref wire delay" \
        "# source: the driver's current source into the hot line's pi, the far end through the line's cubic; the model's published figures" \
        "# eta and lambda in [dict get $model three sections] sections" \
        "# delay and slew at the thresholds from the [string map {_ -} [dict get $rise second model]] response[expr {[dict get $rise second note] eq "" ? "" : ", since [dict get $rise second note]"}]"]
    foreach edge {rise fall} {
        if {![dict get $model edges $edge effective converged]} {
            lappend rows "# the ramp's effective capacitance of the $edge edge did not settle in [dict get $model edges $edge effective iterations] iterations"
        }
    }
    lappend rows "quantity,value,unit"
    foreach {key value unit} [list \
        eta [dict get $model three eta] s lambda [dict get $model three lambda] s \
        eta_dense [dict get $model dense eta] s lambda_dense [dict get $model dense lambda] s \
        quadrature_worst [dict get $model check worst] ratio \
        elmore_ratio [dict get $model elmore_ratio] ratio \
        mean_temperature [dict get $thermal mean] C maximum_temperature [dict get $thermal maximum] C \
        self_heating_share [dict get $thermal self_share] ratio extrapolated [dict get $thermal extrapolated] flag] {
        lappend rows [format "%s,%.9g,%s" $key $value $unit]
    }
    foreach edge {rise fall} {
        set found [dict get $model edges $edge]
        foreach {key value unit} [list \
            load_capacitance [dict get $found load] F \
            pi_c1 [dict get $found pi c1] F pi_r [dict get $found pi r] ohm pi_c2 [dict get $found pi c2] F \
            rs [dict get $found params rs] ohm cp [dict get $found params cp] F t0 [dict get $found params t0] s \
            ceff [dict get $found effective ceff] F ceff_converged [dict get $found effective converged] flag ramp [dict get $found ramp] s \
            b1 [dict get $found cold b1] s b2 [dict get $found cold b2] s2 \
            b1_aware [dict get $found hot b1] s b2_aware [dict get $found hot b2] s2 \
            b1_prime [dict get $found b1_prime] s t90 [dict get $found t90] s \
            delay_second_order [dict get $found second delay] s slew_second_order [dict get $found second slew] s \
            delay_one_pole [dict get $found one delay] s slew_one_pole [dict get $found one slew] s \
            b1_third [dict get $found line b1] s b2_third [dict get $found line b2] s2 b3_third [dict get $found line b3] s3 \
            delay_third_order [dict get $found third delay] s slew_third_order [dict get $found third slew] s \
            delay_pin [dict get $found pin delay] s slew_pin [dict get $found pin slew] s \
            delay_reference [dict get $found reference delay] s delay_pin_reference [dict get $found reference pin] s \
            slew_reference [dict get $found reference slew] s ceff_reference [dict get $found reference ceff] F \
            derate [dict get $found derate] ratio] {
            lappend rows [format "%s_%s,%.9g,%s" $key $edge $value $unit]
        }
        if {[dict exists $found source]} {
            foreach {key value} [list delay_source [dict get $found source far delay] slew_source [dict get $found source far slew] \
                    delay_pin_source [dict get $found source pin delay] slew_pin_source [dict get $found source pin slew]] {
                lappend rows [format "%s_%s,%.9g,s" $key $edge $value]
            }
        }
    }
    ovenwire::files::write $path [ovenwire::record::seal [join $rows \n]\n #]
    return $path
}

# eta and lambda of each net against the dense rule; returns the count that failed
proc ovenwire::nets::check_quadrature {stack nets corners build} {
    set failed 0
    foreach corner $corners {
        set temperature [corner_temperature $corner]
        set library [library $corner $build]
        dict for {name net} $nets {
            if {[catch {integrals $stack [loaded $net $library] [thermal $stack $net $temperature]} integrals]} {
                incr failed
                puts "FAIL quadrature $name $corner: the check could not run ($integrals)"
                continue
            }
            if {![dict get $integrals check pass]} {
                incr failed
            }
            puts [quadrature_line $name $corner $integrals]
        }
    }
    return $failed
}

# Line of the quadrature check of one net, with how far the plateau of the middle section moves
# the Elmore ratio
proc ovenwire::nets::quadrature_line {name corner integrals} {
    set check [dict get $integrals check]
    set verdict [expr {[dict get $check pass] ? "PASS" : "FAIL"}]
    set excess [expr {[dict get $integrals elmore_ratio] - [dict get $integrals elmore_ratio_dense]}]
    set share [expr {[dict get $integrals elmore_ratio_dense] != 1.0 ? 100.0 * $excess / ([dict get $integrals elmore_ratio_dense] - 1.0) : 0.0}]
    return [format "%s quadrature %s %s: eta %.4f %%, lambda %.4f %% from the dense rule (limit 0.1 %%); Elmore ratio %.3g above the dense rule's, %.3f %% of its excess over 1" \
        $verdict $name $corner [expr {100 * [dict get $check eta_error]}] [expr {100 * [dict get $check lambda_error]}] $excess $share]
}

# Thermal decks of each net against Eqs. 10 and 11; returns the count that failed
proc ovenwire::nets::check_thermal {stack nets corners build} {
    set decks [dict create]
    foreach corner $corners {
        set temperature [corner_temperature $corner]
        dict for {name net} $nets {
            set solution [thermal $stack $net $temperature]
            set thermal [dict get $solution net]
            set layer [ovenwire::stack::net_layer $stack [dict get $net layer]]
            set positions [ovenwire::thermaldeck::positions [dict get $thermal length] [dict get $thermal diffusion]]
            set path [file join $build nets $corner thermal $name.sp]
            ovenwire::thermaldeck::write $path $name $corner $thermal $layer $positions
            dict set decks $path [list $name $corner $thermal $positions]
        }
    }
    set statuses [ovenwire::pool::run [dict keys $decks] [file join $build nets pool] "thermal decks"]
    set failed 0
    dict for {path entry} $decks {
        lassign $entry name corner thermal positions
        if {[catch {
            set rises [ovenwire::thermaldeck::rises [ovenwire::pool::log $path [dict get $statuses $path]] [llength $positions]]
            ovenwire::thermaldeck::compare $thermal $positions $rises
        } result]} {
            incr failed
            puts "FAIL thermal $name $corner: the check could not run ($result)"
            continue
        }
        if {![dict get $result pass]} {
            incr failed
        }
        puts [thermal_line $name $corner $result]
    }
    return $failed
}

# Line of the thermal check of one net
proc ovenwire::nets::thermal_line {name corner result} {
    set verdict [expr {[dict get $result pass] ? "PASS" : "FAIL"}]
    return [format "%s thermal %s %s: nodes %.3f %% of the peak rise %.4g K, mean %.3f %% of the mean rise %.4g K (limits 1 %%)" \
        $verdict $name $corner [expr {100 * [dict get $result node_share]}] [dict get $result peak] \
        [expr {100 * [dict get $result mean_share]}] [dict get $result model_mean]]
}

# Time of the model as its published figures use it, against one ladder run of the same net
proc ovenwire::nets::timing {stack net name corner build} {
    set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
    set temperature [dict get $header operating_conditions temperature]
    set fits [fits $corner $build]
    set sources [sources $corner $build [list [dict get $net driver]]]
    set net [loaded $net [library $corner $build]]
    set repeats 20

    # Time the profile and both ramp forms, hot and at T_ref
    set start [clock microseconds]
    for {set k 0} {$k < $repeats} {incr k} {
        set model [model $stack $net [thermal $stack $net $temperature] $header $fits]
    }
    set forms_time [expr {[clock microseconds] - $start}]

    # Time the current-source solve of both edges
    set start [clock microseconds]
    for {set k 0} {$k < $repeats} {incr k} {
        source_figures $net [dict get $model edges] $sources $header
    }
    set source_time [expr {[clock microseconds] - $start}]

    # Time one ladder run
    set path [ovenwire::ladder::deck [file join $build nets $corner ladder $name.sp] $name $net $stack $corner $header $build hot]
    set start [clock microseconds]
    set statuses [ovenwire::pool::run [list $path] [file join $build nets $corner ladder pool] "ladder"]
    set ladder_time [expr {[clock microseconds] - $start}]
    set found [ovenwire::ladder::read_run [ovenwire::pool::log $path [dict get $statuses $path]] [dict get $header operating_conditions voltage]]
    return [dict replace [timing_figures $forms_time $source_time $repeats $ladder_time] measures $found]
}

# Seconds of one model run in its two parts and in all, the source solve's share of it, the
# ladder run's seconds and the ladder's time over the model's, from the microseconds of the
# repeats of each part and of the ladder run
proc ovenwire::nets::timing_figures {forms_time source_time repeats ladder_time} {
    foreach value [list $forms_time $source_time $repeats $ladder_time] \
            what {"profile and ramp forms time" "source solve time" "count of model runs" "ladder time"} {
        ovenwire::values::positive $value $what
    }
    if {![string is entier -strict $repeats]} {
        error "count of model runs is '$repeats', not a whole number"
    }
    set forms [expr {$forms_time * 1e-6 / $repeats}]
    set source [expr {$source_time * 1e-6 / $repeats}]
    set model [expr {$forms + $source}]
    set ladder [expr {$ladder_time * 1e-6}]
    return [dict create forms $forms source $source model $model share [expr {$source / $model}] \
        ladder $ladder ratio [expr {$ladder / $model}]]
}

# One figure of the gate: the model within 5 % or 2 ps of the ladder
proc ovenwire::nets::gate_figure {model ladder} {
    set error [expr {$model - $ladder}]
    set allowed [ovenwire::values::allowance $ladder]
    return [dict create model $model ladder $ladder error $error allowed $allowed pass [expr {abs($error) <= $allowed}]]
}

# The model's delay, load-pin slew and pin-to-pin wire delay from its current source against the hot
# ladder on every net, corner and edge; returns the count that failed. A net whose source gives no
# figures is a failed point.
proc ovenwire::nets::gate {stack nets corners build} {
    set failed 0
    foreach corner $corners {
        set path [file join $build ladder $corner ladder.csv]
        if {[catch {
            set temperature [corner_temperature $corner]
            set header [ovenwire::header::read [ovenwire::kit::seq_liberty $corner]]
            set library [library $corner $build]
            set fits [fits $corner $build]
            set sources [sources $corner $build [lmap {name net} $nets {dict get $net driver}]]
            set results [ovenwire::ladder::current $path $nets $corner $build $stack]
        } message]} {
            puts "FAIL gate $corner: the check could not run ($message)"
            incr failed
            continue
        }
        dict for {name net} $nets {
            if {[catch {
                if {![dict exists $results $name]} {
                    error "$path holds no ladder of this net"
                }
                set model [model $stack [loaded $net $library] [thermal $stack $net $temperature] $header $fits $sources]
            } message]} {
                puts "FAIL gate $name $corner: the check could not run ($message)"
                incr failed 2
                continue
            }
            foreach edge {rise fall} {
                set hot [dict get $results $name hot $edge]
                set source [dict get $model edges $edge source]
                set figures [dict create \
                    delay [gate_figure [expr {[dict get $source far delay] * 1e12}] [dict get $hot far_delay]] \
                    slew [gate_figure [expr {[dict get $source far slew] * 1e12}] [dict get $hot far_slew]] \
                    wire [gate_figure [expr {([dict get $source far delay] - [dict get $source pin delay]) * 1e12}] [ovenwire::ladder::wire_delay $hot]]]
                set verdict PASS
                set parts {}
                foreach {key label} {delay delay slew {load slew} wire {wire delay}} {
                    set figure [dict get $figures $key]
                    if {![dict get $figure pass]} {
                        set verdict FAIL
                    }
                    lappend parts [format "%s %.3f ps against %.3f ps, off by %+.3f ps (limit %.3f ps)" $label \
                        [dict get $figure model] [dict get $figure ladder] [dict get $figure error] [dict get $figure allowed]]
                }
                if {$verdict eq "FAIL"} {
                    incr failed
                }
                puts "$verdict gate $name $corner $edge: [join $parts {; }]"
            }
        }
    }
    return $failed
}
