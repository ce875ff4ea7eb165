# The logic bench around the real-number model at the typical corner's
# parameters and on two dies whose lock lies beyond the DCO's range, and
# the reset test of rcref_ctrl alone. Any compile error, $fatal, crash or
# missing count fails the bench.

lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::logic

if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
    error "SIGNOFF_DIR is not set: run this bench through signoff"
}
set dir $env(SIGNOFF_DIR)
set root [pwd]

set bench [rcref::icarus $dir logic_tb logic_tb \
    [list $root/rtl/rcref_ctrl.sv $root/models/rcref_model.sv $root/benches/logic_tb.sv]]
set reset [rcref::icarus $dir logic_reset_tb logic_reset_tb \
    [list $root/rtl/rcref_ctrl.sv $root/benches/logic_reset_tb.sv]]

# two runs at a time
set runs [list \
    main [list $bench +case=main +model_params=$root/tests/cases/model_tt.params] \
    reset [list $reset] \
    clamp_top [list $bench +case=clamp_top +model_params=$root/tests/cases/model_dco_slow.params] \
    clamp_bottom [list $bench +case=clamp_bottom +model_params=$root/tests/cases/model_dco_fast.params]]

set logs [dict create]
foreach {name_a args_a name_b args_b} $runs {
    set channel_a [rcref::vvp_start [lindex $args_a 0] [lrange $args_a 1 end]]
    set channel_b [rcref::vvp_start [lindex $args_b 0] [lrange $args_b 1 end]]
    dict set logs $name_a [rcref::vvp_finish $channel_a $dir $name_a]
    dict set logs $name_b [rcref::vvp_finish $channel_b $dir $name_b]
}

# the testbenches' own lines, without their counts
dict for {name log} $logs {
    foreach line [split $log \n] {
        if {$line ne "" && ![regexp {=} $line] && ![regexp {\$finish called} $line]} {
            puts "$name: $line"
        }
    }
}

set failures 0
foreach name {main clamp_top clamp_bottom} {
    set count [rcref::testbench_failures [dict get $logs $name]]
    puts "$name: $count failures of [rcref::count [dict get $logs $name] checks] checks"
    incr failures $count
}
set unknown [rcref::count [dict get $logs reset] unknown_outputs]
puts "reset: [rcref::count [dict get $logs reset] resets] resets"

puts "failures = $failures"
puts "unknown_outputs = $unknown"
