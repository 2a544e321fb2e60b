# Liberty reader tests
source [file join [file dirname [info script]] common.tcl]

# A made-up library in the layout that lib/ovenwire/liberty.tcl writes; the values are
# invented for these tests and unequal between cells and edges. @ stands for the line
# continuation, which a braced Tcl string would fold away.
set base {/* Made-up library for the reader tests */
library (made_up_tt) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  operating_conditions (PVT_0P7V_25C) {
    temperature : 25;
  }
  FIRST
  SECOND
}}
set cells [dict create dff {cell (DFFHQNx1_ASAP7_75t_R) {
    area : 0.2916;
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      clock : true;
      capacitance : 0.6128;
      rise_capacitance : 0.5874;
      fall_capacitance : 0.6128;
    }
    pin (D) {
      direction : input;
      capacitance : 0.55;
      rise_capacitance : 0.53;
      fall_capacitance : 0.55;
    }
    pin (QN) {
      direction : output;
      timing () {
        related_pin : "CLK";
        cell_rise (delay_made_up) {
          index_1 ("5, 10");
          index_2 ("1, 2");
          values ( @
            "10, 11", @
            "12, 13" @
          );
        }
      }
    }
  }} dll {cell (DLLx1_ASAP7_75t_R) {
    area : 0.2187;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.7311;
      rise_capacitance : 0.7311;
      fall_capacitance : 0.6902;
    }
    pin (D) {
      direction : input;
      capacitance : 0.48;
      rise_capacitance : 0.47;
      fall_capacitance : 0.48;
    }
  }}]

# Library text with two cells in the given order, after string maps on the DFF cell and the header
proc library {first second {dff_map {}} {head_map {}}} {
    set dff [string map $dff_map [dict get $::cells dff]]
    set texts [dict create dff $dff dll [dict get $::cells dll] none ""]
    set text [string map [list FIRST [dict get $texts $first] SECOND [dict get $texts $second]] [string map $head_map $::base]]
    return [string map [list @ \\] $text]
}

proc write_library {name text} {
    return [makeFile $text $name]
}

# Capacitances in fF, rounded to the digits the file gives
proc in_ff {found} {
    dict map {edge value} $found {format %.6g [expr {$value * 1e15}]}
}

test read-1 {the rise and fall capacitance of CLK, by hand in farads} {
    set found [ovenwire::liberty::pin_capacitance [write_library good.lib [library dff dll]] DFFHQNx1_ASAP7_75t_R CLK]
    list [dict keys $found] [expr {abs([dict get $found rise] - 0.5874e-15) <= 1e-12 * 0.5874e-15}] \
        [expr {abs([dict get $found fall] - 0.6128e-15) <= 1e-12 * 0.6128e-15}]
} {{rise fall} 1 1}

test read-2 {two cells with a CLK pin each give their own, in both orders of the cells} {
    set found {}
    foreach {first second} {dff dll dll dff} {
        set path [write_library order.lib [library $first $second]]
        lappend found [in_ff [ovenwire::liberty::pin_capacitance $path DFFHQNx1_ASAP7_75t_R CLK]] \
            [in_ff [ovenwire::liberty::pin_capacitance $path DLLx1_ASAP7_75t_R CLK]]
    }
    set found
} {{rise 0.5874 fall 0.6128} {rise 0.7311 fall 0.6902} {rise 0.5874 fall 0.6128} {rise 0.7311 fall 0.6902}}

test read-3 {a pin, a value and braces inside comments are not read} {
    set map {
        "    pin (CLK) \{" "    /* pin (CLK) \{ rise_capacitance : 9.1; fall_capacitance : 9.2; \} */\n    pin (CLK) \{"
        "      rise_capacitance : 0.5874;" "      /* rise_capacitance : 9.3; \}\n      \} */\n      rise_capacitance : 0.5874;"
    }
    in_ff [ovenwire::liberty::pin_capacitance [write_library comments.lib [library dll dff $map]] DFFHQNx1_ASAP7_75t_R CLK]
} {rise 0.5874 fall 0.6128}

test read-4 {rise_capacitance_range and fall_capacitance_range on either side are not the value} {
    set map {
        "      rise_capacitance : 0.5874;"
        "      rise_capacitance_range (0.31, 0.32);\n      rise_capacitance : 0.5874;\n      fall_capacitance_range (0.33, 0.34);"
        "      fall_capacitance : 0.6128;"
        "      fall_capacitance : 0.6128;\n      rise_capacitance_range (0.35, 0.36);\n      fall_capacitance_range (0.37, 0.38);"
    }
    in_ff [ovenwire::liberty::pin_capacitance [write_library range.lib [library dff dll $map]] DFFHQNx1_ASAP7_75t_R CLK]
} {rise 0.5874 fall 0.6128}

test read-5 {a value just above zero is taken} {
    set map {"rise_capacitance : 0.5874;" "rise_capacitance : 1e-9;"}
    in_ff [ovenwire::liberty::pin_capacitance [write_library small.lib [library dff dll $map]] DFFHQNx1_ASAP7_75t_R CLK]
} {rise 1e-09 fall 0.6128}

test refuse-1 {a missing library fails, naming the file, cell and pin} -body {
    ovenwire::liberty::pin_capacitance [file join [temporaryDirectory] none.lib] DFFHQNx1_ASAP7_75t_R CLK
} -returnCodes error -match glob -result {Liberty *none.lib is missing, so pin CLK of cell DFFHQNx1_ASAP7_75t_R cannot be read}

test refuse-2 {a cell that the library lacks fails, naming the file, cell and pin} -body {
    ovenwire::liberty::pin_capacitance [write_library no_cell.lib [library dll none]] DFFHQNx1_ASAP7_75t_R CLK
} -returnCodes error -match glob -result {*no_cell.lib has no cell DFFHQNx1_ASAP7_75t_R, so its pin CLK cannot be read}

test refuse-3 {a cell without the pin fails, though another cell has one} -body {
    set map {"pin (CLK)" "pin (CLKX)"}
    ovenwire::liberty::pin_capacitance [write_library no_pin.lib [library dll dff $map]] DFFHQNx1_ASAP7_75t_R CLK
} -returnCodes error -match glob -result {*no_pin.lib: cell DFFHQNx1_ASAP7_75t_R has no pin CLK}

test refuse-4 {a pin without rise_capacitance or fall_capacitance fails, with its _range still there} {
    set found {}
    foreach edge {rise fall} value {0.5874 0.6128} {
        set map [list "      ${edge}_capacitance : $value;" "      ${edge}_capacitance_range ($value, $value);"]
        catch {ovenwire::liberty::pin_capacitance [write_library no_$edge.lib [library dff dll $map]] DFFHQNx1_ASAP7_75t_R CLK} message
        lappend found [string match "*no_$edge.lib: pin CLK of cell DFFHQNx1_ASAP7_75t_R has no ${edge}_capacitance" $message]
    }
    set found
} {1 1}

test refuse-5 {a rise_capacitance or fall_capacitance given twice fails, naming both lines} {
    set found {}
    foreach edge {rise fall} value {0.5874 0.6128} lines {{17, 18} {18, 19}} {
        set map [list "      ${edge}_capacitance : $value;" "      ${edge}_capacitance : $value;\n      ${edge}_capacitance : 0.9;"]
        catch {ovenwire::liberty::pin_capacitance [write_library twice_$edge.lib [library dff dll $map]] DFFHQNx1_ASAP7_75t_R CLK} message
        lappend found [string match "*twice_$edge.lib: pin CLK of cell DFFHQNx1_ASAP7_75t_R gives ${edge}_capacitance more than once (lines $lines)" $message]
    }
    set found
} {1 1}

test refuse-6 {a value that is not a finite positive number fails, naming the file, line, cell and pin} {
    set found {}
    foreach value {NaN Inf -0.5 0 0.5f} reason {{not a finite number} {not a finite number} {not positive} {not positive} {not a number}} {
        set map [list "rise_capacitance : 0.5874;" "rise_capacitance : $value;"]
        catch {ovenwire::liberty::pin_capacitance [write_library value.lib [library dff dll $map]] DFFHQNx1_ASAP7_75t_R CLK} message
        lappend found [string match "*value.lib line 17: rise_capacitance of pin CLK of cell DFFHQNx1_ASAP7_75t_R is '$value', $reason" $message]
    }
    set found
} {1 1 1 1 1}

test refuse-7 {a capacitive_load_unit other than (1,ff), none or two fail} {
    set found {}
    foreach unit {1,pf 10,ff} {
        catch {ovenwire::liberty::pin_capacitance [write_library unit.lib [library dff dll {} [list 1,ff $unit]]] DFFHQNx1_ASAP7_75t_R CLK} message
        lappend found [string match "*unit.lib line 5: capacitive_load_unit is ($unit), not (1,ff), so pin CLK of cell DFFHQNx1_ASAP7_75t_R cannot be read" $message]
    }
    catch {ovenwire::liberty::pin_capacitance [write_library unit.lib [library dff dll {} {"capacitive_load_unit (1,ff);" ""}]] DFFHQNx1_ASAP7_75t_R CLK} message
    lappend found [string match "*unit.lib gives no capacitive_load_unit, so pin CLK of cell DFFHQNx1_ASAP7_75t_R cannot be read" $message]
    set twice {"capacitive_load_unit (1,ff);" "capacitive_load_unit (1,ff);\n  capacitive_load_unit (1,pf);"}
    catch {ovenwire::liberty::pin_capacitance [write_library unit.lib [library dff dll {} $twice]] DFFHQNx1_ASAP7_75t_R CLK} message
    lappend found [string match "*unit.lib gives capacitive_load_unit more than once (lines 5, 6), so pin CLK of cell DFFHQNx1_ASAP7_75t_R cannot be read" $message]
} {1 1 1 1}

test refuse-8 {a cell or a pin given twice fails} {
    catch {ovenwire::liberty::pin_capacitance [write_library two_cells.lib [library dff dff]] DFFHQNx1_ASAP7_75t_R CLK} cell_message
    set map {"    pin (D) \{" "    pin (CLK) \{\n      rise_capacitance : 0.9;\n      fall_capacitance : 0.9;\n    \}\n    pin (D) \{"}
    catch {ovenwire::liberty::pin_capacitance [write_library two_pins.lib [library dff dll $map]] DFFHQNx1_ASAP7_75t_R CLK} pin_message
    list [string match "*two_cells.lib gives cell DFFHQNx1_ASAP7_75t_R more than once (lines 9, 41), so its pin CLK cannot be read" $cell_message] \
        [string match "*two_pins.lib: cell DFFHQNx1_ASAP7_75t_R gives pin CLK more than once (lines 11, 20)" $pin_message]
} {1 1}

test refuse-9 {a garbled library fails, naming the file and line} {
    set found {}
    foreach {name map expected} {
        comment {"area : 0.2916;" "area : 0.2916; /* open"} {line 10: a comment is not closed}
        semicolon {"fall_capacitance : 0.6128;" "fall_capacitance : 0.6128"} {line 18: fall_capacitance is not one value ended by ';'}
        brace {} {line 2: the group opened here is not closed}
        quote {"related_pin : \"CLK\";" "related_pin : \"CLK;"} {line 29: unexpected '"'}
    } {
        if {$name eq "brace"} {
            set text [string range [library dff dll] 0 end-1]
        } else {
            set text [library dff dll $map]
        }
        catch {ovenwire::liberty::pin_capacitance [write_library $name.lib $text] DFFHQNx1_ASAP7_75t_R CLK} message
        lappend found [string match "*$name.lib $expected*, so pin CLK of cell DFFHQNx1_ASAP7_75t_R cannot be read" $message]
    }
    set found
} {1 1 1 1}

cleanupTests
