# The logic bench around the real-number model, at the typical corner's
# parameters and on two dies whose lock lies beyond the DCO's range, and
# the reset test of rcref_ctrl alone. A compile error, $fatal, crash or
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

# Dies whose DCO runs 0.8 and 1.25 times as fast as the typical one put
# the lock above the top and below the bottom of the range.
set typical $root/tests/cases/model_tt.params
set slow [rcref::scaled_params $typical [file join $dir model_dco_slow.params] 0.8]
set fast [rcref::scaled_params $typical [file join $dir model_dco_fast.params] 1.25]

# two runs at a time
set runs [list \
    main [list $bench +case=main +model_params=$typical] \
    reset [list $reset] \
    clamp_top [list $bench +case=clamp_top +model_params=$slow] \
    clamp_bottom [list $bench +case=clamp_bottom +model_params=$fast]]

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
