package ifneeded ovenwire 0.1 [list apply {{folder} {
    foreach file {kit header netlist deck pool characterise table liberty report} {
        source [file join $folder $file.tcl]
    }
    source [file join $folder .. .. tech asap7 cells.tcl]
    package provide ovenwire 0.1
}} $dir]
