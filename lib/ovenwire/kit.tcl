# Kit paths and corners

namespace eval ovenwire::kit {
    variable name asap7
    variable corners {tt TT ss SS ff FF}
}

proc ovenwire::kit::require {kit} {
    variable name
    if {$kit ne $name} {
        error "kit $kit is not installed here; Ovenwire serves $name"
    }
}

proc ovenwire::kit::root {variable} {
    if {![info exists ::env($variable)] || $::env($variable) eq ""} {
        error "$variable is not set; it must point at the installed kit"
    }
    return $::env($variable)
}

proc ovenwire::kit::existing {path what} {
    if {![file readable $path]} {
        error "$what not found at $path"
    }
    return $path
}

proc ovenwire::kit::corner_names {} {
    variable corners
    return [dict keys $corners]
}

proc ovenwire::kit::process {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "corner $corner is not one of [join [dict keys $corners] {, }]"
    }
    return [dict get $corners $corner]
}

proc ovenwire::kit::spice_netlist {} {
    set path [file join [root PDK_ROOT] asap7 netlist asap7sc7p5t_28_R.sp]
    return [existing $path "the kit's extracted cell netlist"]
}

proc ovenwire::kit::model_card {corner} {
    set path [file join [root PDK_ROOT] asap7 models ngspice 7nm_[process $corner].pm]
    return [existing $path "the $corner model card"]
}

proc ovenwire::kit::osdi {} {
    set path [file join [root PDK_ROOT] asap7 models osdi bsimcmg.osdi]
    return [existing $path "the BSIM-CMG model library"]
}

proc ovenwire::kit::seq_liberty {corner} {
    set folder [file join [root FLOW_HOME] platforms asap7 lib NLDM]
    set found [lsort [glob -nocomplain -directory $folder asap7sc7p5t_SEQ_RVT_[process $corner]_nldm_*.lib]]
    if {[llength $found] != 1} {
        error "expected one SEQ RVT Liberty for corner $corner in $folder, found [llength $found]"
    }
    return [lindex $found 0]
}

proc ovenwire::kit::cell_lef {} {
    set path [file join [root FLOW_HOME] platforms asap7 lef asap7sc7p5t_28_R_1x_220121a.lef]
    return [existing $path "the platform's cell LEF"]
}

# Cell area in um2 from the LEF's SIZE
proc ovenwire::kit::cell_area {cell} {
    set channel [open [cell_lef]]
    set text [read $channel]
    close $channel
    if {![regexp "MACRO $cell\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $text - width height]} {
        error "cell $cell has no SIZE in [file tail [cell_lef]]"
    }
    foreach value [list $width $height] {
        if {[catch {ovenwire::values::positive $value SIZE}]} {
            error "cell $cell has a garbled SIZE in [file tail [cell_lef]]"
        }
    }
    return [expr {$width * $height}]
}
