# Output file and input value tests
source [file join [file dirname [info script]] common.tcl]

set folder [makeDirectory files_out]

test write-1 {a file is written whole under its own name and leaves no temporary file} {
    set path [ovenwire::files::write [file join $folder deep one.txt] "whole\n"]
    list [slurp $path] [glob -nocomplain -directory [file dirname $path] *.tmp]
} [list "whole\n" {}]

test write-2 {a write onto a folder fails by name and leaves no file in it} -body {
    set blocked [file join $folder blocked]
    file mkdir $blocked
    list [catch {ovenwire::files::write $blocked "later\n"} message] $message [glob -nocomplain -directory $blocked *]
} -match glob -result {1 {*blocked is a folder, not a file to write} {}}

test update-1 {an unchanged text leaves the file and its time alone, a changed one is written whole} -body {
    set path [ovenwire::files::write [file join $folder kept.sp] "same\n"]
    file mtime $path 1000000000
    set found [list [ovenwire::files::update $path "same\n"] [file mtime $path]]
    lappend found [file tail [ovenwire::files::update $path "other\n"]] [string trim [slurp $path]] [expr {[file mtime $path] > 1000000000}]
    lappend found [string trim [slurp [ovenwire::files::update [file join $folder new.sp] "first\n"]]] [glob -nocomplain -directory $folder *.tmp]
} -match glob -result {*kept.sp 1000000000 kept.sp other 1 first {}}

test update-2 {a folder in the way is refused as by a write} -body {
    file mkdir [file join $folder update_blocked]
    ovenwire::files::update [file join $folder update_blocked] "text\n"
} -returnCodes error -match glob -result {*update_blocked is a folder, not a file to write}

test update-3 {a folder that takes no new file is named, and no temporary file is} -body {
    # /proc takes no new file even for root, whom a read-only mode would not stop
    list [catch {ovenwire::files::update /proc/ovenwire_update.csv "text\n"} message] $message [string match *.tmp* $message]
} -result {1 {/proc/ovenwire_update.csv cannot be written, because folder /proc takes no new file (no such file or directory)} 0}

test fresh-1 {an output older than an input, made from one that is gone, or missing is refused} -body {
    set input [ovenwire::files::write [file join $folder input.csv] "x\n"]
    set output [ovenwire::files::write [file join $folder output.csv] "y\n"]
    file mtime $input [expr {[file mtime $output] - 1}]
    set found [list [ovenwire::files::fresh $output [list $input] fit]]
    file mtime $input [expr {[file mtime $output] + 1}]
    lappend found [catch {ovenwire::files::fresh $output [list $input] fit} message] $message
    lappend found [catch {ovenwire::files::fresh $output [list [file join $folder gone.csv]] fit} message] [string match "*which is gone*" $message]
    lappend found [catch {ovenwire::files::fresh [file join $folder none.csv] {} fit} message] [string match "*none.csv is missing; run the fit stage first" $message]
} -match glob -result {*output.csv 1 {*output.csv is older than *input.csv; run the fit stage again} 1 1 1 1}

test text-1 {a missing file is refused by what it is} -body {
    ovenwire::files::lines [file join $folder absent.txt] "OpenSTA log"
} -returnCodes error -match glob -result {OpenSTA log *absent.txt is missing}

test values-1 {nan, inf, garbage and a value past the double range fail, zero and below fail as not positive} {
    set found {}
    foreach value {nan Inf -inf 1e400 abc 0 -1e-300} {
        catch {ovenwire::values::positive $value x} message
        lappend found $message
    }
    lappend found [ovenwire::values::positive 1e-300 x] [ovenwire::values::finite -2.5 x]
} {{x is 'nan', not a finite number} {x is 'Inf', not a finite number} {x is '-inf', not a finite number} {x is '1e400', not a finite number} {x is 'abc', not a number} {x is '0', not positive} {x is '-1e-300', not positive} 1e-300 -2.5}

test allowance-1 {the allowance is 5 % of the reference or 2 ps, whichever is larger, and other bounds when given} {
    lmap arguments {100.0 -100.0 39.0 41.0 {100.0 0.01 0.5} {20.0 0.01 0.5}} {
        format %.6g [ovenwire::values::allowance {*}$arguments]
    }
} {5 5 2 2.05 1 0.5}

test record-1 {a sealed text reads back without its checksum line, in CSV and in SPEF comments} -body {
    set found {}
    foreach {name prefix text} [list sealed.csv # "# corner: tt\na,b\n1,2\n" sealed.spef // "*SPEF \"IEEE 1481-1998\"\n*END"] {
        set path [ovenwire::files::write [file join $folder $name] [ovenwire::record::seal $text $prefix]]
        lappend found [expr {[ovenwire::record::opened $path $prefix "write it again"] eq "[string trimright $text \n]\n"}]
    }
    set found
} -result {1 1}

test record-2 {an edited row, a cut end, a garbled checksum and a text with none are refused by file} -body {
    set text [ovenwire::record::seal "# corner: tt\na,b\n1,2\n" #]
    set path [file join $folder edited.csv]
    set found {}
    foreach changed [list [string map {1,2 1,3} $text] [string range $text 0 end-12] [regsub {[0-9a-f]{8}\n$} $text "12345678x\n"] "a,b\n1,2\n"] {
        ovenwire::files::write $path $changed
        catch {ovenwire::record::opened $path # "write it again"} message
        lappend found [string map [list $path FILE] $message]
    }
    set found
} -result {{FILE was changed after it was written: its text no longer gives its checksum d366ede0; write it again} {FILE has no checksum line at its end, so it was cut short or edited; write it again} {FILE: '12345678x' is not a checksum; write it again} {FILE has no checksum line at its end, so it was cut short or edited; write it again}}

test record-3 {a record gives its corner, its inputs and its own labels, and a garbled or repeated line fails by line} -body {
    set lines [ovenwire::record::lines # ss {deck 0123abcd char/ss/ICGx1_ASAP7_75t_R.csv 89abcdef} {supply {0.63 V}}]
    set record [ovenwire::record::parse FILE [join $lines \n] # supply]
    set found [list $lines [dict get $record corner] [dict get $record sums] [dict get $record values]]
    foreach {pattern replacement} {
        {(# made from: deck )[0-9a-f]{8}} {\11x2}
        {(# corner: )ss} {\1s s}
        {(# made from: deck [^\n]*\n)} {\1\1}
        {(# corner: ss\n)} {\1\1}
        {(# supply: [^\n]*\n)} {\1\1}
    } {
        catch {ovenwire::record::parse FILE [regsub $pattern [join $lines \n]\n $replacement] # supply} message
        lappend found $message
    }
    set found
} -result {{{# corner: ss} {# supply: 0.63 V} {# made from: deck 0123abcd} {# made from: char/ss/ICGx1_ASAP7_75t_R.csv 89abcdef}} ss {deck 0123abcd char/ss/ICGx1_ASAP7_75t_R.csv 89abcdef} {supply {{2 {0.63 V}}}} {FILE line 3: 'deck 1x2' is not an input and its checksum} {FILE line 1: 's s' is not a corner} {FILE line 4: deck is recorded twice} {FILE line 2: a second corner, ss} {FILE line 3: a second supply line}}

test record-4 {another corner, none, a missing key and a changed input are refused, the input named by its path} -body {
    set record [ovenwire::record::parse FILE [join [ovenwire::record::lines # ss {deck 0123abcd table 89abcdef}] \n] #]
    set found {}
    foreach {corner sums} {tt {deck 0123abcd} ss {deck 0123abcd osdi 00000000} ss {deck 0123abcd table 89abcdee}} {
        catch {ovenwire::record::check FILE $record $corner $sums {table build/csm/ss/T.csv} fits "run the fit stage again"} message
        lappend found $message
    }
    lappend found [ovenwire::record::check FILE $record ss {table 89abcdef} {} fits again]
    dict set record corner ""
    catch {ovenwire::record::check FILE $record ss {} {} fits again} message
    lappend found $message
} -result {{FILE holds the fits of corner ss, not tt; run the fit stage again} {FILE records no checksum of its osdi; run the fit stage again} {FILE is stale: its table (build/csm/ss/T.csv) has changed since it was written; run the fit stage again} FILE {FILE records no corner; again}}

test record-5 {the kit files of a corner are known by key, an unknown key fails, and the keys of build files are their paths under the build} -body {
    set record [ovenwire::record::parse FILE [join [ovenwire::record::lines # ss {header 0123abcd char/ss/A.csv 89abcdef netlist/A.sp 01234567}] \n] #]
    list [expr {[ovenwire::record::corner_inputs ss {header models}] eq [dict create header [ovenwire::kit::seq_liberty ss] models [ovenwire::kit::model_card ss]]}] \
        [catch {ovenwire::record::corner_inputs ss {osdi}} message] $message [ovenwire::record::build_keys $record]
} -result {1 1 {no kit file of a corner is known by the key osdi} {char/ss/A.csv netlist/A.sp}}

test record-6 {a file is read through its record: the garbled line is named before the checksum, another corner's file relabelled is told by its header, and a gone input by its key} -body {
    set input [ovenwire::files::write [file join $folder input.txt] "input\n"]
    set header [ovenwire::kit::seq_liberty ss]
    set text [join [concat [list "# a file"] [ovenwire::record::lines # ss [ovenwire::record::sums [dict create header $header input.txt $input]]] [list "# size: 3"]] \n]
    set path [ovenwire::files::write [file join $folder recorded.txt] [ovenwire::record::seal $text\n #]]
    set inspect {apply {{path record} {if {![string is digit [lindex [dict get $record values size] 0 1]]} {error "$path: size is not a number"}}}}
    set found [dict get [ovenwire::record::verify $path # ss [dict create input.txt $input] file again labels size inspect $inspect] values]
    ovenwire::files::write $path [string map {"size: 3" "size: x"} [slurp $path]]
    lappend found [catch {ovenwire::record::verify $path # ss {} file again labels size inspect $inspect} message] [string map [list $folder DIR] $message]
    ovenwire::files::write $path [string map {"size: x" "size: 3" "corner: ss" "corner: tt"} [slurp $path]]
    lappend found [catch {ovenwire::record::verify $path # tt {} file again kit header} message] [string map [list $folder DIR] $message]
    ovenwire::files::write $path [ovenwire::record::seal $text\n #]
    file delete $input
    lappend found [catch {ovenwire::record::verify $path # ss [dict create input.txt $input] file again} message] [string map [list $folder DIR] $message]
} -result {size {{5 3}} 1 {DIR/recorded.txt: size is not a number} 1 {DIR/recorded.txt says corner tt but holds the file of corner ss, whose header it was made from; again} 1 {DIR/recorded.txt was made from its input.txt (DIR/input.txt), which is gone; again}}

removeDirectory files_out
cleanupTests
