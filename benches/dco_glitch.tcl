# cycle_ratio is the shortest clock cycle, rising to rising or falling to
# falling, that ends after a code change, over the settled period of the
# faster of 7,63 and 8,0. The change from 7,63 to 8,0 and back moves every
# bank bit, and the change from 7,63 to 7,0 switches in every fine unit at
# once as the first change after enable. Each lands at
# twelve phases of one ring period. node_min_v and node_max_over_v are the
# lowest voltage and the highest less vdda on n1, n2 and n3 over every run,
# and plate_min_v the lowest on any bank capacitor's switched plate.

lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set dir $env(SIGNOFF_DIR)
set vdda [rcref::corner_value vdd]
set half [expr {[rcref::corner_value vddd] / 2.0}]
set codes {{7 63} {8 0}}
# settled code by index, and the code it changes to
set changes {{0 {8 0}} {1 {7 63}} {0 {7 0}}}
set phases 12
# The change comes at the fourth rising edge after enable and each run
# goes on 6.5 cycles past it, against the eighth edge and 9.5 cycles in the
# first version of this bench; doc/ci-time.rst compares the two.
set change_cycle 4
set after_cycles 5
set options "method=gear bypass=1 klu"

set nodes "v(xdut.n1) v(xdut.n2) v(xdut.n3)"
set plates {}
foreach plate {bc10 bc11 bc12 bc13 bc20 bc21 bc22 bc23 bc30 bc31 bc32 bc33 bf0 bf1 bf2 bf3 bf4 bf5} {
    lappend plates "v(xdut.$plate)"
}
append nodes " [join $plates]"

# clk's rising and falling edges, the lowest and highest ring node, and the
# lowest bank plate, of a run's table {t clk n1 n2 n3 plates...}
proc read_run {dir file} {
    global half plates
    set rows [rcref::read_columns [file join $dir $file] [expr {5 + [llength $plates]}]]
    set edges [rcref::crossings [lmap row $rows {lrange $row 0 1}] $half]
    set ring [rcref::node_extremes [lmap row $rows {concat [lindex $row 0] [lrange $row 2 4]}]]
    set plate_low [lindex [rcref::node_extremes [lmap row $rows {concat [lindex $row 0] [lrange $row 5 end]}]] 0]
    return [concat $edges $ring [list $plate_low]]
}

# settled period of each code
set jobs {}
set index 0
foreach code $codes {
    set control "save v(clk) $nodes\n[rcref::dco_code {*}$code]"
    append control "tran 0.1n [expr {($change_cycle + $after_cycles + 3) * 80e-9}] 0 0.25n\n"
    append control "set wr_singlescale\nwrdata settled$index.txt v(clk) $nodes\n"
    lappend jobs settled$index [rcref::dco_deck "dco at [join $code ,]" $options $control]
    incr index
}
rcref::spice_runs $dir $jobs

set settled {}
set references {}
set lows {}
set plate_lows {}
set highs {}
foreach index {0 1} {
    lassign [read_run $dir settled$index.txt] rising falling low high plate_low
    if {[llength $rising] < $change_cycle + 4} {
        error "settled run $index: [llength $rising] rising edges"
    }
    lappend settled [rcref::mean_period $rising [lindex $rising 3] [lindex $rising end]]
    lappend references [lindex $rising $change_cycle]
    lappend lows $low
    lappend plate_lows $plate_low
    lappend highs $high
}
set shorter [tcl::mathfunc::min {*}$settled]
set tstop_after [expr {(1.5 + $after_cycles) * [tcl::mathfunc::max {*}$settled]}]

# Code changes at each phase, dealt alternately to two processes. A run's
# change time follows from the settled run of its first code.
proc change_time {from phase} {
    global references settled phases
    return [expr {[lindex $references $from] + $phase * [lindex $settled $from] / $phases}]
}

set part_control(0) "save v(clk) $nodes\nset wr_singlescale\n"
set part_control(1) $part_control(0)
set count 0
set case 0
foreach change $changes {
    lassign $change from to
    set tstop [expr {[lindex $references $from] + $tstop_after}]
    for {set phase 0} {$phase < $phases} {incr phase} {
        set part [expr {$count % 2}]
        append part_control($part) [rcref::dco_code {*}[lindex $codes $from] {*}$to [change_time $from $phase]]
        append part_control($part) "tran 0.1n $tstop 0 0.25n\nwrdata change${case}_$phase.txt v(clk) $nodes\ndestroy all\n"
        incr count
    }
    incr case
}
set jobs {}
foreach part {0 1} {
    lappend jobs change$part [rcref::dco_deck "dco code changes, part $part" $options $part_control($part)]
}
rcref::spice_runs $dir $jobs

set worst ""
set case_lows {}
set case 0
foreach change $changes {
    lassign $change from to
    set case_low ""
    for {set phase 0} {$phase < $phases} {incr phase} {
        set t_change [change_time $from $phase]
        lassign [read_run $dir change${case}_$phase.txt] rising falling low high plate_low
        set cycle [expr {min([rcref::shortest_cycle $rising $t_change],
                             [rcref::shortest_cycle $falling $t_change])}]
        if {$worst eq "" || $cycle < $worst} {
            set worst $cycle
            set worst_from [lindex $codes $from 0]
            set worst_to [lindex $to 0]
            set worst_phase $phase
        }
        lappend lows $low
        lappend plate_lows $plate_low
        lappend highs $high
        if {$case_low eq "" || $low < $case_low} {
            set case_low $low
        }
    }
    lappend case_lows $case_low
    incr case
}

puts "worst_from_coarse = $worst_from"
puts "worst_to_coarse = $worst_to"
puts "worst_phase_twelfths = $worst_phase"
puts [format "settled_a_ns = %.3f" [expr {1e9 * [lindex $settled 0]}]]
puts [format "settled_b_ns = %.3f" [expr {1e9 * [lindex $settled 1]}]]
puts [format "shortest_cycle_ns = %.3f" [expr {1e9 * $worst}]]
puts [format "cycle_ratio = %.4f" [expr {$worst / $shorter}]]
puts [format "node_min_v = %.4f" [tcl::mathfunc::min {*}$lows]]
puts [format "node_max_over_v = %.4f" [expr {[tcl::mathfunc::max {*}$highs] - $vdda}]]
puts [format "plate_min_v = %.4f" [tcl::mathfunc::min {*}$plate_lows]]
puts [format "fine_in_node_min_v = %.4f" [lindex $case_lows 2]]
