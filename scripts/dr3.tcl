# DR-3: the model with its DCO table scaled so that the lock falls at fine
# 62 of coarse 8, where the plain 10-bit code would dither across a coarse
# boundary: tclsh scripts/dr3.tcl PARAMS OUT
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench
package require rcref::logic

lassign $argv params out
if {[llength $argv] != 2} {
    error "usage: dr3.tcl PARAMS OUT"
}
file mkdir $out
set run_ms 40.0
set target [expr {8 * 64 + 62}]

set image [rcref::model_compile $out]
set dco [rcref::params_dco_table $params]
set plain [rcref::model_lock $image $params $dco 0 $run_ms]
set scale [expr {[dict get $plain frequency] / [lindex $dco $target]}]

set scaled [rcref::scaled_params $params [file join $out dr3.params] $scale]
set table [rcref::params_dco_table $scaled]
set lock [rcref::model_lock $image $scaled $table 0 $run_ms]
set rows [dict get $lock rows]
set codes [lmap row $rows {lindex $row 1}]
set deviation [rcref::after_lock_deviation $rows $table [dict get $lock frequency]]
puts [format "scale = %.5f" $scale]
puts "locked = [dict get $lock locked]"
puts [format "freq_mhz = %.5f" [expr {1e-6 * [dict get $lock frequency]}]]
puts "settled_codes = [lsort -integer -unique [lrange $codes [expr {3 * [llength $codes] / 4}] end]]"
puts [format "after_lock_deviation_pct = %.4f" [expr {100 * $deviation}]]
puts "code_wraps = [rcref::code_wraps $codes 36 2]"
