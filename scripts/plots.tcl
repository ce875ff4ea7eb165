# The datasheet's plots from what scripts/datasheet.tcl wrote:
# tclsh scripts/plots.tcl OUT DOC. gnuplot draws them.
lassign $argv out doc
if {[llength $argv] != 2} {
    error "usage: plots.tcl OUT DOC"
}
foreach name {frequency.csv trim.csv} {
    if {![file exists [file join $out $name]]} {
        error "no [file join $out $name]: run make datasheet"
    }
}

proc csv_rows {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    return [lmap line [lrange $lines 1 end] {split $line ,}]
}

set corners {}
foreach row [csv_rows [file join $out trim.csv]] {
    lappend corners [lindex $row 0]
}
set colours {tt "#1f4e9a" ss "#b03a2e" ff "#2e7d32"}

# gnuplot reads inline data after each plot command, in the order of the
# curves, each ended by a line holding e
set plot "set terminal pngcairo size 720,440 font 'sans,10'\nset grid\nset key outside right\n"

append plot "set output '[file join $doc datasheet_code.png]'\n"
append plot "set xlabel 'code (64 coarse + fine)'\nset ylabel 'DCO frequency at 27 C (MHz)'\nset xrange \[0:1023\]\n"
set curves {}
set data ""
foreach corner $corners {
    lappend curves "'-' using 1:2 with lines lw 1.5 lc rgb '[dict get $colours $corner]' title '$corner'"
    foreach row [csv_rows [file join $out code_$corner.csv]] {
        lassign $row code hz
        append data "$code [expr {$hz * 1e-6}]\n"
    }
    append data "e\n"
}
append plot "plot [join $curves {, }]\n$data"

append plot "set output '[file join $doc datasheet_temperature.png]'\n"
append plot "set xlabel 'temperature (C)'\nset ylabel 'locked frequency (MHz)'\nset xrange \[-40:85\]\nset autoscale y\n"
set curves {}
set data ""
set rows [csv_rows [file join $out frequency.csv]]
foreach corner $corners {
    foreach {column style label} {2 "dt 2" untrimmed 5 "dt 1" trimmed} {
        lappend curves "'-' using 1:2 with linespoints $style pt 7 ps 0.6 lw 1.5 lc rgb '[dict get $colours $corner]' title '$corner $label'"
        foreach row $rows {
            if {[lindex $row 0] eq $corner} {
                append data "[lindex $row 1] [expr {[lindex $row $column] * 1e-6}]\n"
            }
        }
        append data "e\n"
    }
}
append plot "plot [join $curves {, }]\n"
append plot $data

set channel [open [file join $out plots.gp] w]
puts $channel $plot
close $channel
exec gnuplot [file join $out plots.gp]
puts "wrote [file join $doc datasheet_code.png] and [file join $doc datasheet_temperature.png]"
