# Output files and input values

namespace eval ovenwire::files {}

# Write whole or not at all: a temporary file beside the target, renamed when complete
proc ovenwire::files::write {path text} {
    # A rename onto a folder would move the file into it, so refuse one first
    if {[file isdirectory $path]} {
        error "$path is a folder, not a file to write"
    }
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    try {
        set channel [open $temporary w]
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
