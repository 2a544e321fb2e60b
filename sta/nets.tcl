# OpenSTA views of the sample nets at @CORNER@, written by bin/ovenwire sta from sta/nets.tcl

read_liberty @LIBRARY@
set_cmd_units -time ps -capacitance fF

# Time one net with its hot SPEF alone, then with its T_ref SPEF and the corner's derate file
# report_dcalc passes over wire arcs, so the wire's delay and load-pin slew come from the path
# reports. Linking the next net drops this net's clock and derates.
proc time_net {name slew} {
    read_verilog [file join @NETLISTS@ $name.v]
    link_design $name
    create_clock -name clk -period @PERIOD@ [get_ports clk]
    set_input_transition $slew [get_ports clk]

    foreach {view spef derate} [list hot [file join @SPEF@ $name.spef] {} derated [file join @SPEF@ $name.tref.spef] @DERATE@] {
        puts "ovenwire view $name $view"
        read_spef $spef
        if {$derate ne ""} {
            source $derate
        }
        report_parasitic_annotation -report_unannotated
        report_dcalc -from [get_pins gate/CLK] -to [get_pins gate/GCLK] -digits 4
        foreach edge {rise fall} {
            report_checks -unconstrained -path_delay max -${edge}_to [get_pins load/CLK] -fields slew -digits 4
        }
        puts "ovenwire end $name $view"
    }
}

# Time each net with its input slew in ps
@NETS@
