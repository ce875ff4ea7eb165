package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set env(SIGNOFF_VDD) 1.8
set dir [makeDirectory chain_runs]

# Square waves sampled every 0.5 ns into a chained run's table {t clk n2
# supply step done}: n2 rises every 10 ns for the first code and every
# 12 ns for the second, clk 2 ns after n2, the code changes at 5 and 45 ns
# and the sweep ends at 100 ns. Sampling puts every crossing 0.25 ns
# early, which leaves the periods alone.
proc level {rises falls t} {
    set last -1
    set high 0
    foreach edge $rises {
        if {$edge <= $t && $edge > $last} {
            set last $edge
            set high 1
        }
    }
    foreach edge $falls {
        if {$edge <= $t && $edge > $last} {
            set last $edge
            set high 0
        }
    }
    return [expr {$high ? 1.8 : 0.0}]
}

proc chain_table {name {done_at 100} {repeat ""}} {
    global dir
    set n2 {2 12 22 32 42 54 66 78 90}
    set n2_falls [lmap t $n2 {expr {$t + 5}}]
    set clk [lmap t $n2 {expr {$t + 2}}]
    set clk_falls [lmap t $n2 {expr {$t + 7}}]
    set channel [open [file join $dir $name.txt] w]
    for {set step 0} {$step <= 210} {incr step} {
        set t [expr {$step * 0.5}]
        set row [list [expr {$t * 1e-9}] [level $clk $clk_falls $t] [level $n2 $n2_falls $t] \
            -1e-5 [level {5} {45} $t] [level [list $done_at] {} $t]]
        puts $channel $row
        if {$t == $repeat} {
            puts $channel $row
        }
    }
    close $channel
}

test chain-read-known {10 and 12 ns codes and their supply current} -body {
    chain_table known
    lmap entry [rcref::dco_chain_read $dir known {{7 63} {8 0}} 1] {
        lassign $entry period current
        format "%.3f %.1f" [expr {$period * 1e9}] [expr {$current * 1e6}]
    }
} -result {{10.000 10.0} {12.000 10.0}}

test chain-read-repeat {a time printed twice is read once} -body {
    chain_table repeated 100 30.0
    lmap entry [rcref::dco_chain_read $dir repeated {{7 63} {8 0}} 1] {
        format %.3f [expr {[lindex $entry 0] * 1e9}]
    }
} -result {10.000 12.000}

test chain-read-unfinished {a sweep that never raised done fails} -body {
    chain_table unfinished 1000
    rcref::dco_chain_read $dir unfinished {{7 63} {8 0}} 1
} -returnCodes error -match glob -result {*did not finish}

test chain-read-count {more codes than changes fail} -body {
    chain_table count
    rcref::dco_chain_read $dir count {{7 63} {8 0} {8 1}} 1
} -returnCodes error -match glob -result {*2 code changes for 3 codes}

test chain-read-garbled {a missing or short table fails} -body {
    set channel [open [file join $dir short.txt] w]
    puts $channel "0 0 0 0 0"
    close $channel
    list [catch {rcref::dco_chain_read $dir missing {{7 63}} 1}] \
        [catch {rcref::dco_chain_read $dir short {{7 63}} 1}]
} -result {1 1}

removeDirectory chain_runs
unset env(SIGNOFF_VDD)
cleanupTests
