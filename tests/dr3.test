package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::measure

set cases [file join [file dirname [info script]] cases]

# 1 MHz plus 1 kHz a code
proc ramp_table {} {
    set table {}
    for {set code 0} {$code < 1024} {incr code} {
        lappend table [expr {1e6 + 1e3 * $code}]
    }
    return $table
}

proc write_params {name lines} {
    return [makeFile [join $lines \n] $name]
}

test params-table {the DCO table of a parameter file in code order} -body {
    set lines {"# a table" "gain 1e6"}
    for {set code 1023} {$code >= 0} {incr code -1} {
        lappend lines "dco_hz $code [expr {2e6 + $code}]"
    }
    set table [rcref::params_dco_table [write_params full.params $lines]]
    list [llength $table] [lindex $table 0] [lindex $table 1023]
} -result {1024 2000000.0 2001023.0}

test params-missing {a missing file fails} -body {
    rcref::params_dco_table [file join [temporaryDirectory] none.params]
} -returnCodes error -match glob -result {no parameter file *}

test params-short {a table without every code fails} -body {
    rcref::params_dco_table [write_params short.params {"dco_hz 0 1e6" "dco_hz 1 1.1e6"}]
} -returnCodes error -match glob -result {*not complete}

test params-garbled {a garbled frequency fails} -body {
    rcref::params_dco_table [write_params garbled.params {"dco_hz 0 fast"}]
} -returnCodes error -match glob -result {*garbled line*}

test deviation-known {from first lock on, the worst is +0.198%} -body {
    # code 0 lies -0.99% from a 1.01 MHz lock and comes first, then codes
    # 5, 10, 12 and 9 lie at -0.495%, 0, +0.198% and -0.099%
    set rows {{1 0} {2 5} {3 10} {4 12} {5 9} {6 10}}
    format %.5f [rcref::after_lock_deviation $rows [ramp_table] 1.01e6]
} -result 0.00198

test deviation-sign {from above, a worst below the lock keeps its sign, in either order} -body {
    set a [rcref::after_lock_deviation {{1 20} {2 10} {3 8} {4 11}} [ramp_table] 1.01e6]
    set b [rcref::after_lock_deviation {{1 20} {2 11} {3 8} {4 10}} [ramp_table] 1.01e6]
    list [format %.5f $a] [format %.5f $b]
} -result {-0.00198 -0.00198}

test deviation-never {decisions that never reach the lock fail} -body {
    rcref::after_lock_deviation {{1 0} {2 5}} [ramp_table] 1.01e6
} -returnCodes error -match glob -result {the decisions never reached*}

test wraps-none {steps of two fine codes and a re-centre are no wraps} -body {
    # 8,50 -> 8,52 -> 9,16 -> 9,14 -> 8,50
    rcref::code_wraps [list [expr {8*64+50}] [expr {8*64+52}] [expr {9*64+16}] [expr {9*64+14}] [expr {8*64+50}]] 36 2
} -result 0

test wraps-found {fine 63 to the next coarse code's 0, and a jump of 3} -body {
    rcref::code_wraps [list [expr {8*64+63}] [expr {9*64+0}] [expr {9*64+3}]] 36 2
} -result 2

test wraps-garbled {a word in the codes fails} -body {
    rcref::code_wraps {512 five} 36 2
} -returnCodes error -result {not a code: five}

cleanupTests
