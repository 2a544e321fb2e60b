package ifneeded ovenwire 0.1 [list apply {{folder} {
    foreach file {files kit header netlist deck pool characterise table liberty libread report constants stack thermal thermaldeck
                  quadrature moments response nets paper fit ceff drivers ladder parasitics sta netsreport mapping piload drive csm} {
        source [file join $folder $file.tcl]
    }
    source [file join $folder .. .. tech asap7 cells.tcl]
    source [file join $folder .. .. tech asap7 stack.tcl]
    package provide ovenwire 0.1
}} $dir]
