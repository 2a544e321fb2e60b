# Table lookup tests
source [file join [file dirname [info script]] common.tcl]

# z = 1 + 2 s + 3 l + 0.5 s l on uneven axes: bilinear is exact on it, and no two corners are equal
set slews {5 10 40}
set loads {1 3 4}
proc plane {s l} {expr {1 + 2.0 * $s + 3.0 * $l + 0.5 * $s * $l}}
set values [lmap s $slews {lmap l $loads {plane $s $l}}]

test bilinear-1 {on a grid point the entry comes back} {
    ovenwire::table::bilinear $slews $loads $values 10 3
} [plane 10 3]

test bilinear-2 {off the grid in both axes} {
    format %.9g [ovenwire::table::bilinear $slews $loads $values 7 1.5]
} [format %.9g [plane 7 1.5]]

test bilinear-3 {in the last interval of both axes} {
    format %.9g [ovenwire::table::bilinear $slews $loads $values 33 3.75]
} [format %.9g [plane 33 3.75]]

test bilinear-4 {off the grid in slew alone, on a load point} {
    format %.9g [ovenwire::table::bilinear $slews $loads $values 25 4]
} [format %.9g [plane 25 4]]

test bilinear-5 {a hand calculation in the last interval, where exchanged axes would differ} {
    set table {{10 20 30} {40 50 70} {100 130 190}}
    # slew 25 is halfway from 10 to 40, load 3.5 halfway from 3 to 4: mean of 50, 70, 130, 190
    ovenwire::table::bilinear $slews $loads $table 25 3.5
} 110.0

test bilinear-6 {a slew just past the axis is refused} -body {
    ovenwire::table::bilinear $slews $loads $values 40.001 2
} -returnCodes error -result {slew 40.001 is off the axis (5 to 40)}

test bilinear-7 {a load just short of the axis is refused} -body {
    ovenwire::table::bilinear $slews $loads $values 10 0.999
} -returnCodes error -result {load 0.999 is off the axis (1 to 4)}

test bilinear-8 {a ragged table is refused} -body {
    ovenwire::table::bilinear $slews $loads {{1 2 3} {4 5} {7 8 9}} 10 2
} -returnCodes error -result {table row has 2 entries for 3 loads}

test bilinear-9 {a table with a row missing is refused} -body {
    ovenwire::table::bilinear $slews $loads {{1 2 3} {4 5 6}} 10 2
} -returnCodes error -result {table has 2 rows for 3 slews}

cleanupTests
