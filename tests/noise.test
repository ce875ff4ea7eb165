package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::noise

# 1 V peak sine at 1 MHz: slope 2 pi 1e6 V/s at each zero crossing,
# rising then falling
proc sine_rows {} {
    set rows {}
    for {set i 0} {$i <= 2000} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend rows [list $t [expr {sin(2 * acos(-1) * 1e6 * $t + 0.3)}]]
    }
    return $rows
}

test slopes-sine {zero crossings of a sine, their times and signed slopes} -body {
    set found [rcref::crossing_slopes [sine_rows] 0.0]
    set w [expr {2 * acos(-1) * 1e6}]
    set out {}
    foreach crossing $found {
        lassign $crossing t slope
        lappend out [format %.4f [expr {$t * 1e6}]] [format %.4f [expr {$slope / $w}]]
    }
    set out
} -result {0.4523 -1.0000 0.9523 1.0000 1.4523 -1.0000 1.9523 1.0000}

test slopes-level {a ramp crosses a raised level once} -body {
    lassign [lindex [rcref::crossing_slopes {{0 0} {1e-9 0.5} {2e-9 1.0}} 0.75] 0] t slope
    list [format %.3g $t] [format %.3g $slope]
} -result {1.5e-09 5e+08}

test jitter-known {two edges: 1 mV at 1 V/ns and 2 mV at 0.5 V/ns give sqrt(17) ps} -body {
    format %.4f [expr {1e12 * [rcref::timing_jitter {{1e-3 1e9} {2e-3 -0.5e9}}]}]
} -result 4.1231

test jitter-order {the sum does not depend on the order of the edges} -body {
    expr {[rcref::timing_jitter {{1e-3 1e9} {2e-3 5e8}}] == [rcref::timing_jitter {{2e-3 5e8} {1e-3 1e9}}]}
} -result 1

test jitter-empty {no edges fail} -body {
    rcref::timing_jitter {}
} -returnCodes error -result {no edges}

test jitter-garbled {a flat edge or a word fails} -body {
    list [catch {rcref::timing_jitter {{1e-3 0}}}] [catch {rcref::timing_jitter {{noise 1e9}}}] [catch {rcref::timing_jitter {{1e-3}}}]
} -result {1 1 1}

cleanupTests
