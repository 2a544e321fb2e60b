# Kit and corner tests
source [file join [file dirname [info script]] common.tcl]

test kit-1 {the installed kit is accepted and its files are found and readable} {
    ovenwire::kit::require asap7
    set paths [list [ovenwire::kit::spice_netlist] [ovenwire::kit::osdi]]
    foreach corner {tt ss ff} {
        lappend paths [ovenwire::kit::model_card $corner] [ovenwire::kit::seq_liberty $corner]
    }
    lmap path $paths {
        if {[file isfile $path] && [file readable $path]} {
            file tail $path
        } else {
            set path "$path is not a readable file"
        }
    }
} {asap7sc7p5t_28_R.sp bsimcmg.osdi 7nm_TT.pm asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib 7nm_SS.pm asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib 7nm_FF.pm asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib}

test kit-2 {a kit that is not installed is refused by name} -body {
    ovenwire::kit::require nokit
} -returnCodes error -result {kit nokit is not installed here; Ovenwire serves asap7}

test kit-3 {an unknown corner is refused} -body {
    ovenwire::kit::process sf
} -returnCodes error -match glob -result {corner sf is not one of tt, ss, ff}

test kit-4 {a missing kit root fails} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
    ovenwire::kit::spice_netlist
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test kit-5 {cell area comes from the LEF size} {
    format %.5f [ovenwire::kit::cell_area ICGx1_ASAP7_75t_R]
} 0.26244

test kit-6 {a cell missing from the LEF fails} -body {
    ovenwire::kit::cell_area NOCELLx1_ASAP7_75t_R
} -returnCodes error -match glob -result {cell NOCELLx1_ASAP7_75t_R has no SIZE*}

cleanupTests
