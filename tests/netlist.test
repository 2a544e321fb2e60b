# Netlist stage tests
source [file join [file dirname [info script]] common.tcl]

set library [ovenwire::netlist::subcircuits [ovenwire::netlist::cards [slurp [file join $cases kit_tiny.sp]]]]

test netlist-1 {a cell comes with the PM_ subcircuits it calls, callees first} {
    set text [ovenwire::netlist::extract $library TESTBUFx1_ASAP7_75t_R]
    regexp -all -inline -line {^\.subckt \S+} $text
} {{.subckt PM_TESTBUFx1_ASAP7_75t_R%Y} {.subckt PM_TESTBUFx1_ASAP7_75t_R%A} {.subckt TESTBUFx1_ASAP7_75t_R}}

test netlist-2 {devices are renamed to N and lose W, keeping L and nfin} {
    set text [ovenwire::netlist::extract $library TESTBUFx1_ASAP7_75t_R]
    regexp -all -inline -line {^N.*$} $text
} {{N0 N_M0_d N_M0_g VSS VSS nmos_rvt L=2e-08 nfin=3} {N1 N_M1_d N_M1_g VDD VDD pmos_rvt L=2e-08 nfin=3}}

test netlist-3 {continuation lines are joined and coordinates dropped} {
    set text [ovenwire::netlist::extract $library TESTBUFx1_ASAP7_75t_R]
    list [regexp {\$} $text] [regexp -line {^x_PM_TESTBUFx1_ASAP7_75t_R%A vss A N_M0_g N_M1_g PM_TESTBUFx1_ASAP7_75t_R%A$} $text]
} {0 1}

test netlist-4 {parasitic resistors and capacitors are kept} {
    set text [ovenwire::netlist::extract $library TESTBUFx1_ASAP7_75t_R]
    list [regexp -line {^r1 5 1 10.5$} $text] [regexp -line {^cc_1 N_M0_d N_M1_d 0.001f$} $text]
} {1 1}

test netlist-5 {a cell that the kit lacks is an error naming it} -body {
    ovenwire::netlist::extract $library NOCELLx1_ASAP7_75t_R
} -returnCodes error -result {cell NOCELLx1_ASAP7_75t_R is not in the kit netlist}

test netlist-6 {a called subcircuit that is missing is an error} -body {
    set broken [dict remove $library pm_testbufx1_asap7_75t_r%y]
    ovenwire::netlist::extract $broken TESTBUFx1_ASAP7_75t_R
} -returnCodes error -match glob -result {subcircuit pm_testbufx1_asap7_75t_r%y called from TESTBUFx1_ASAP7_75t_R*}

test netlist-7 {the kit's ICGx4 is found with its output pin} -body {
    set folder [makeDirectory netlist_out]
    set path [lindex [ovenwire::netlist::write_all ICGx4_ASAP7_75t_R $folder] 0]
    ovenwire::netlist::ports $path ICGx4_ASAP7_75t_R
} -cleanup {
    removeDirectory netlist_out
} -result {VSS VDD ENA SE CLK GCLK}

test netlist-8 {writing the same cells again leaves their files and times alone, so their readers stay fresh} -body {
    set folder [makeDirectory netlist_again]
    set path [lindex [ovenwire::netlist::write_all ICGx4_ASAP7_75t_R $folder] 0]
    set text [slurp $path]
    file mtime $path 1000000000
    ovenwire::netlist::write_all ICGx4_ASAP7_75t_R $folder
    set found [list [file mtime $path] [expr {[slurp $path] eq $text}]]

    # A changed file is written again
    ovenwire::files::write $path "* stale\n"
    ovenwire::netlist::write_all ICGx4_ASAP7_75t_R $folder
    lappend found [expr {[slurp $path] eq $text}] [expr {[file mtime $path] > 1000000000}]
} -cleanup {
    removeDirectory netlist_again
} -result {1000000000 1 1 1}

cleanupTests
