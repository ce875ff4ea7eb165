# Bridge null from the integrator's net charge over 16 drive periods with
# the references forced to alternate, at 0.98 and 1.02 times the computed
# null, against the computed null from the .ac of the same netlist
# (rcref::null_ac, rcref::transistor_null).
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set dir $env(SIGNOFF_DIR)

set ac [rcref::null_ac $dir]
set computed [dict get $ac computed]
set null [rcref::transistor_null $dir $computed]
set found [dict get $null found]
lassign [dict get $null charges] charge_low charge_high

puts "fundamental_khz = [expr {[dict get $ac fundamental] / 1e3}]"
puts "fundamental_gain = [dict get $ac fundamental_gain]"
puts "computed_khz = [expr {$computed / 1e3}]"
puts "found_khz = [expr {$found / 1e3}]"
puts "vod_low_mv = [expr {1e3 * $charge_low}]"
puts "vod_high_mv = [expr {1e3 * $charge_high}]"
puts "error_pct = [expr {100.0 * ($found / $computed - 1)}]"
