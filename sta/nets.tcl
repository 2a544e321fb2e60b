# OpenSTA views of the sample nets at @CORNER@, written by bin/ovenwire sta from sta/nets.tcl

read_liberty @LIBRARY@
set_cmd_units -time ps -capacitance fF

# Time one net four ways, each on a fresh link: its hot SPEF alone, its T_ref SPEF with the
# corner's derate file, the SDF that the hot view wrote, alone, and its T_ref SPEF alone.
# report_dcalc passes over wire arcs, so the wire's delay and load-pin slew come from the path
# reports. OpenSTA keeps arrivals in single precision, so the fall edge takes a source latency
# of minus half the period and reaches the port at 0 ps, as the rise edge does: a wire delay
# read as the difference of two arrivals near 3 ns would be off by up to 2.4e-4 ps.
proc time_net {name slew} {
    foreach view {hot derated sdf tref} {
        read_verilog [file join @NETLISTS@ $name.v]
        link_design $name
        create_clock -name clk -period @PERIOD@ [get_ports clk]
        set_clock_latency -source -fall -@HALF@ [get_clocks clk]
        set_input_transition $slew [get_ports clk]

        puts "ovenwire view $name $view"
        switch $view {
            hot {
                read_spef [file join @SPEF@ $name.spef]
            }
            derated {
                read_spef [file join @SPEF@ $name.tref.spef]
                source @DERATE@

                # Check the derate again after the last read_spef, before any report
                @CHECK@
            }
            sdf {
                read_sdf [file join @SDF@ $name.sdf]
            }
            tref {
                read_spef [file join @SPEF@ $name.tref.spef]
            }
        }
        if {$view eq "sdf"} {
            report_annotated_delay
        } else {
            report_parasitic_annotation -report_unannotated
            report_dcalc -from [get_pins gate/CLK] -to [get_pins gate/GCLK] -digits 4
        }
        foreach edge {rise fall} {
            report_checks -unconstrained -path_delay max -${edge}_to [get_pins load/CLK] -fields slew -digits 6
        }
        if {$view eq "hot"} {
            write_sdf -digits 6 [file join @SDF@ $name.sdf]
        }
        puts "ovenwire end $name $view"
    }
}

# Time each net with its input slew in ps
@NETS@
