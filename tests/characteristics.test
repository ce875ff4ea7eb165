package require tcltest
namespace import ::tcltest::*

set script [file join [file dirname [file normalize [info script]]] .. scripts characteristics.tcl]

set limits [makeFile {
[[spec]]
name = "null_error_mismatch"
figure = "null.error_pct"
min = -1.0
max = 1.0
unit = "%"
about = "Null error, mismatch"
samples = 2

[[bench]]
name = "null"
} limits.toml]

# the result's cells for the row, tt, ss and ff
proc cells {values} {
    global script limits
    set path [makeFile $values values.csv]
    set out [makeFile {} out.inc]
    exec tclsh $script $path $limits "a test run" $out
    set channel [open $out r]
    set text [read $channel]
    close $channel
    set found [regexp -all -inline -line {^     - (.*)$} $text]
    return [lrange [lmap {whole cell} $found {set cell}] 7 9]
}

test farthest-first {the sample farthest from zero, given first} -body {
    cells "row,where,value,unit,netlist\nnull_error_mismatch,tt sample 1,-0.4,%,schematic\nnull_error_mismatch,tt sample 2,0.1,%,schematic"
} -result {-0.4 {} {}}

test farthest-last {the sample farthest from zero, given last} -body {
    cells "row,where,value,unit,netlist\nnull_error_mismatch,tt sample 1,0.1,%,schematic\nnull_error_mismatch,tt sample 2,-0.4,%,schematic"
} -result {-0.4 {} {}}

test corners {each corner in its own cell} -body {
    cells "row,where,value,unit,netlist\nnull_error_mismatch,ff,0.3,%,schematic\nnull_error_mismatch,tt,0.2,%,schematic"
} -result {0.2 {} 0.3}

test garbled {a value that is no number fails} -body {
    cells "row,where,value,unit,netlist\nnull_error_mismatch,tt,high,%,schematic"
} -returnCodes error -match glob -result {*not a number*}

test missing {a missing table fails} -body {
    exec tclsh $script [file join [temporaryDirectory] none.csv] $limits run [makeFile {} out.inc]
} -returnCodes error -match glob -result {*no such file*}

cleanupTests
