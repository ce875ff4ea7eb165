# cycle_ratio is the shortest clock cycle, rising to rising or falling to
# falling, that ends after a code change, over the settled period of the
# faster of the two codes. The change from 7,63 to 8,0 and back moves every
# bank bit, and it lands at twelve phases of one ring period.

lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set dir $env(SIGNOFF_DIR)
set half [expr {[rcref::corner_value vddd] / 2.0}]
set codes {{7 63} {8 0}}
set phases 12
# The change comes at the fourth rising edge after enable and each run
# goes on 6.5 cycles past it, against the eighth edge and 9.5 cycles in the
# first version of this bench; doc/ci-time.rst compares the two.
set change_cycle 4
set after_cycles 5
set options "method=gear bypass=1 klu"

proc clock_edges {dir file} {
    global half
    return [rcref::crossings [rcref::read_columns [file join $dir $file] 2] $half]
}

# settled period of each code
set jobs {}
set index 0
foreach code $codes {
    set control "save v(clk)\n[rcref::dco_code {*}$code]"
    append control "tran 0.1n [expr {($change_cycle + $after_cycles + 3) * 80e-9}] 0 0.25n\n"
    append control "set wr_singlescale\nwrdata settled$index.txt v(clk)\n"
    lappend jobs settled$index [rcref::dco_deck "dco at [join $code ,]" $options $control]
    incr index
}
rcref::spice_runs $dir $jobs

set settled {}
set references {}
foreach index {0 1} {
    lassign [clock_edges $dir settled$index.txt] rising
    if {[llength $rising] < $change_cycle + 4} {
        error "settled run $index: [llength $rising] rising edges"
    }
    lappend settled [rcref::mean_period $rising [lindex $rising 3] [lindex $rising end]]
    lappend references [lindex $rising $change_cycle]
}
set shorter [tcl::mathfunc::min {*}$settled]

# code changes at each phase, one direction a process
set jobs {}
foreach index {0 1} {
    lassign [lindex $codes $index] coarse fine
    lassign [lindex $codes [expr {1 - $index}]] to_coarse to_fine
    set period [lindex $settled $index]
    set tstop [expr {[lindex $references $index] + (1.5 + $after_cycles) * [tcl::mathfunc::max {*}$settled]}]
    set control "save v(clk)\nset wr_singlescale\n"
    for {set phase 0} {$phase < $phases} {incr phase} {
        set t_change [expr {[lindex $references $index] + $phase * $period / $phases}]
        append control [rcref::dco_code $coarse $fine $to_coarse $to_fine $t_change]
        append control "tran 0.1n $tstop 0 0.25n\nwrdata change${index}_$phase.txt v(clk)\ndestroy all\n"
    }
    lappend jobs change$index [rcref::dco_deck "dco code change [join [lindex $codes $index] ,]" $options $control]
}
rcref::spice_runs $dir $jobs

set worst ""
foreach index {0 1} {
    for {set phase 0} {$phase < $phases} {incr phase} {
        set t_change [expr {[lindex $references $index] + $phase * [lindex $settled $index] / $phases}]
        lassign [clock_edges $dir change${index}_$phase.txt] rising falling
        set cycle [expr {min([rcref::shortest_cycle $rising $t_change],
                             [rcref::shortest_cycle $falling $t_change])}]
        if {$worst eq "" || $cycle < $worst} {
            set worst $cycle
            set worst_from [lindex $codes $index 0]
            set worst_phase $phase
        }
    }
}

puts "worst_from_coarse = $worst_from"
puts "worst_phase_twelfths = $worst_phase"
puts [format "settled_a_ns = %.3f" [expr {1e9 * [lindex $settled 0]}]]
puts [format "settled_b_ns = %.3f" [expr {1e9 * [lindex $settled 1]}]]
puts [format "shortest_cycle_ns = %.3f" [expr {1e9 * $worst}]]
puts [format "cycle_ratio = %.4f" [expr {$worst / $shorter}]]
