# Output files and input values

namespace eval ovenwire::files {}

# Write whole or not at all: a temporary file beside the target, renamed when complete
proc ovenwire::files::write {path text} {
    # A rename onto a folder would move the file into it, so refuse one first
    if {[file isdirectory $path]} {
        error "$path is a folder, not a file to write"
    }
    set folder [file dirname $path]
    file mkdir $folder

    # Name the folder, not the temporary file, when it takes no new file
    set temporary $path.[pid].tmp
    if {[catch {open $temporary w} channel]} {
        error "$path cannot be written, because folder $folder takes no new file ([string trim [lindex [split $channel :] end]])"
    }
    try {
        try {
            puts -nonewline $channel $text
        } finally {
            close $channel
        }
        file rename -force $temporary $path
    } on error {message options} {
        file delete -force $temporary
        return -options $options $message
    }
    return $path
}

# Write only where the text differs from the file's, so that a stage run again on unchanged
# inputs leaves its outputs' times alone and the readers that compare times do not go stale
proc ovenwire::files::update {path text} {
    if {[file isfile $path] && [file readable $path]} {
        set channel [open $path]
        try {
            set old [read $channel]
        } finally {
            close $channel
        }
        if {$old eq $text} {
            return $path
        }
    }
    return [write $path $text]
}

# Remove a stage's old outputs before it starts
proc ovenwire::files::remove {args} {
    foreach path $args {
        file delete -force $path
    }
}

# Refuse an output that is older than any file it was made from
proc ovenwire::files::fresh {output inputs stage} {
    if {![file exists $output]} {
        error "$output is missing; run the $stage stage first"
    }
    foreach input $inputs {
        if {![file exists $input]} {
            error "$output was made from $input, which is gone; run the $stage stage again"
        }
        if {[file mtime $input] > [file mtime $output]} {
            error "$output is older than $input; run the $stage stage again"
        }
    }
    return $output
}

# Text of a file, refusing a missing one by what it is
proc ovenwire::files::text {path {what file}} {
    if {![file readable $path]} {
        error "$what $path is missing"
    }
    set channel [open $path]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ovenwire::files::lines {path {what file}} {
    return [split [text $path $what] \n]
}

# Rows of a CSV file after its header, each as its line number and fields
proc ovenwire::files::rows {path columns} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel

    # Skip comments, check the header, then every row's width
    set width [llength [split $columns ,]]
    set header ""
    set rows {}
    set number 0
    foreach line $lines {
        incr number
        if {$line eq "" || [string match {#*} $line]} {
            continue
        }
        if {$header eq ""} {
            set header $line
            if {$header ne $columns} {
                error "$path line $number: expected header '$columns', found '$header'"
            }
            continue
        }
        set fields [split $line ,]
        if {[llength $fields] != $width} {
            error "$path line $number: expected $width fields, found [llength $fields]"
        }
        lappend rows [list $number $fields]
    }
    if {$header eq ""} {
        error "$path holds no header"
    }
    return $rows
}

# Rows of a CSV whose first fields are a net, a variant and an edge, by those three,
# each figure after them a positive number and each key given once
proc ovenwire::files::net_edges {path columns what variants figures} {
    set found [dict create]
    foreach row [rows $path $columns] {
        lassign $row number fields
        set where "$path line $number"
        lassign $fields name variant edge
        if {$variant ni $variants} {
            error "$where: $what '$variant' is neither [join $variants { nor }]"
        }
        if {$edge ni {rise fall}} {
            error "$where: edge '$edge' is neither rise nor fall"
        }
        if {[dict exists $found $name $variant $edge]} {
            error "$where: a second row for $name $variant $edge"
        }
        set values [dict create]
        foreach figure $figures value [lrange $fields 3 end] {
            dict set values $figure [ovenwire::values::positive $value "$where: $figure"]
        }
        dict set found $name $variant $edge $values
    }
    return $found
}

namespace eval ovenwire::values {}

# A finite number, or an error that says what it is
proc ovenwire::values::finite {value what} {
    if {![string is double -strict $value]} {
        error "$what is '$value', not a number"
    }
    if {[catch {expr {double($value)}} number] || abs($number) > 1.7976931348623157e308} {
        error "$what is '$value', not a finite number"
    }
    return $number
}

# Allowance around a reference figure: a share of it or a floor, whichever is larger; by default
# the specification's 5 % or 2 ps
proc ovenwire::values::allowance {reference {share 0.05} {floor 2.0}} {
    return [expr {max($share * abs($reference), $floor)}]
}

proc ovenwire::values::positive {value what} {
    set number [finite $value $what]
    if {$number <= 0.0} {
        error "$what is '$value', not positive"
    }
    return $number
}

namespace eval ovenwire::record {}

# Content checksum of a text or a file, so that a file written again unchanged still matches
# (record::parse is not named read, which would hide the channel command in this namespace)
proc ovenwire::record::text_checksum {text} {
    return [format %08x [zlib crc32 [encoding convertto utf-8 $text]]]
}

proc ovenwire::record::checksum {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path rb]
    try {
        return [format %08x [zlib crc32 [read $channel]]]
    } finally {
        close $channel
    }
}

# Checksums of files by key
proc ovenwire::record::sums {inputs} {
    set found [dict create]
    dict for {key path} $inputs {
        dict set found $key [checksum $path]
    }
    return $found
}

# Record lines of a build file: its corner, its own fields in the order given, and each input by
# key with its checksum. A key names no absolute path, so that a moved build still reads.
proc ovenwire::record::lines {prefix corner sums {fields {}}} {
    set lines [list "$prefix corner: $corner"]
    foreach {label value} $fields {
        lappend lines "$prefix $label: $value"
    }
    dict for {key sum} $sums {
        lappend lines "$prefix made from: $key $sum"
    }
    return $lines
}

# Text closed by a line that holds the checksum of everything above it
proc ovenwire::record::seal {text prefix} {
    if {$text ne "" && [string index $text end] ne "\n"} {
        append text \n
    }
    return "$text$prefix checksum: [text_checksum $text]\n"
}

# Text of a sealed file without its checksum line, refused when the line is missing or when the
# text above it has changed since it was written
proc ovenwire::record::opened {path prefix again {what file}} {
    set text [ovenwire::files::text $path $what]
    set pattern "(?n)^[regsub -all {[][\\/*+?.(){}|^$]} $prefix {\\&}] checksum: (\[^\\n\]*)\\n?\\Z"
    if {![regexp -indices $pattern $text line sum]} {
        error "$path has no checksum line at its end, so it was cut short or edited; $again"
    }
    set body [string range $text 0 [lindex $line 0]-1]
    set written [string range $text {*}$sum]
    if {![regexp {^[0-9a-f]{8}$} $written]} {
        error "$path: '$written' is not a checksum; $again"
    }
    if {[text_checksum $body] ne $written} {
        error "$path was changed after it was written: its text no longer gives its checksum $written; $again"
    }
    return $body
}

# Corner, input checksums by key, and the values of the labels given by line, of a file's record.
# A label's value may repeat only where the label is listed as repeated.
proc ovenwire::record::parse {path text prefix {labels {}} {repeated {}}} {
    set corner ""
    set sums [dict create]
    set values [dict create]
    set number 0
    set quoted [regsub -all {[][\\/*+?.(){}|^$]} $prefix {\\&}]
    foreach line [split $text \n] {
        incr number
        if {![regexp "^$quoted (\[a-z\]\[a-z \]*\[a-z\]): (.*)\$" $line - label value]} {
            continue
        }
        if {$label eq "corner"} {
            if {![regexp {^[a-z]+$} $value]} {
                error "$path line $number: '$value' is not a corner"
            }
            if {$corner ne ""} {
                error "$path line $number: a second corner, $value"
            }
            set corner $value
        } elseif {$label eq "made from"} {
            if {![regexp {^(\S(?:.*\S)?) ([0-9a-f]{8})$} $value - key sum]} {
                error "$path line $number: '$value' is not an input and its checksum"
            }
            if {[dict exists $sums $key]} {
                error "$path line $number: $key is recorded twice"
            }
            dict set sums $key $sum
        } elseif {$label in $labels || $label in $repeated} {
            if {$label in $labels && [dict exists $values $label]} {
                error "$path line $number: a second $label line"
            }
            dict lappend values $label [list $number $value]
        }
    }
    return [dict create corner $corner sums $sums values $values]
}

# Refuse a record of another corner or of none
proc ovenwire::record::corner {path record corner what again} {
    set found [dict get $record corner]
    if {$found eq ""} {
        error "$path records no corner; $again"
    }
    if {$found ne $corner} {
        error "$path holds the $what of corner $found, not $corner; $again"
    }
}

# Refuse a record of another corner or none, or one that lacks or differs from a checksum given
# by key; the paths by key name the inputs in the message
proc ovenwire::record::check {path record corner sums paths what again} {
    corner $path $record $corner $what $again
    set recorded [dict get $record sums]
    dict for {key sum} $sums {
        if {![dict exists $recorded $key]} {
            error "$path records no checksum of its $key; $again"
        }
        if {[dict get $recorded $key] ne $sum} {
            set where [expr {[dict exists $paths $key] ? " ([dict get $paths $key])" : ""}]
            error "$path is stale: its $key$where has changed since it was written; $again"
        }
    }
    return $path
}

# Kit files of a corner by key, which tell one corner's build file from another's
proc ovenwire::record::corner_inputs {corner keys} {
    set found [dict create]
    foreach key $keys {
        switch -- $key {
            header {dict set found header [ovenwire::kit::seq_liberty $corner]}
            models {dict set found models [ovenwire::kit::model_card $corner]}
            default {error "no kit file of a corner is known by the key $key"}
        }
    }
    return $found
}

# Keys of a record that are files under the build, by their path relative to it
proc ovenwire::record::build_keys {record} {
    return [lsearch -all -inline -glob [dict keys [dict get $record sums]] */*]
}

# Record and text of a build file, refused unless it holds the corner asked for, is whole as
# written, and was made from the inputs given by key as they are now. A file whose corner line was
# changed is told by its kit files, which match another corner's. Options: labels and repeated
# (the file's own record lines, as parse takes them), kit (the keys that differ by corner) and
# inspect (a command given the path and the record, run before the checksum is read so that a
# garbled line is named by its number).
proc ovenwire::record::verify {path prefix corner inputs what again args} {
    set options [dict merge {labels {} repeated {} kit {header models} inspect {}} $args]
    set text [ovenwire::files::text $path $what]
    set record [parse $path $text $prefix [dict get $options labels] [dict get $options repeated]]
    corner $path $record $corner $what $again

    # Tell another corner's file by its kit files
    set recorded [dict get $record sums]
    set keys [lmap key [dict get $options kit] {expr {[dict exists $recorded $key] ? $key : [continue]}}]
    if {[llength $keys]} {
        foreach other [ovenwire::kit::corner_names] {
            if {$other eq $corner} {
                continue
            }
            set same 1
            dict for {key input} [corner_inputs $other $keys] {
                if {[checksum $input] ne [dict get $recorded $key]} {
                    set same 0
                }
            }
            if {$same} {
                error "$path says corner $corner but holds the $what of corner $other, whose [join $keys { and }] it was made from; $again"
            }
        }
    }

    if {[dict get $options inspect] ne ""} {
        {*}[dict get $options inspect] $path $record
    }
    set body [opened $path $prefix $again $what]
    inputs $path $record $corner $inputs $what $again
    return [dict replace $record body $body]
}

# Refuse a record that lacks or differs from an input given by key as it is now, or one gone
proc ovenwire::record::inputs {path record corner inputs what again} {
    set sums [dict create]
    dict for {key input} $inputs {
        if {![file readable $input]} {
            error "$path was made from its $key ($input), which is gone; $again"
        }
        dict set sums $key [checksum $input]
    }
    return [check $path $record $corner $sums $inputs $what $again]
}
