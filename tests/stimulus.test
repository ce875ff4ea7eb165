package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

# Lines as benches/null_stimulus_tb.sv prints them: lead cycles of a
# period already under way, then periods of drive high for n = 0 to 15,
# the references alternating, and chop moving at cycle lag of every second
# period.
proc stimulus_lines {lead periods lag} {
    set lines {}
    set chop 0
    for {set c [expr {-$lead}]} {$c < 32 * $periods} {incr c} {
        set n [expr {($c + 64) % 32}]
        set p [expr {($c + 64) / 32 - 2}]
        if {$n == $lag && $p % 2 == 0} {
            set chop [expr {!$chop}]
        }
        if {$p % 2 == 0} {
            set phi [expr {$n >= 9 && $n <= 24}]
        } else {
            set phi [expr {$n >= 7 && $n <= 22}]
        }
        lappend lines "[expr {$n < 16}] [expr {$phi ^ $chop}] $chop"
    }
    lappend lines done "null_stimulus_tb.sv:38: \$finish called"
    return $lines
}

test stimulus-lag-two {chop two cycles after the drive edge} -body {
    set s [rcref::stimulus_align [stimulus_lines 5 8 2] 4]
    list [dict get $s lag] [llength [dict get $s drv]] \
        [join [lrange [dict get $s drv] 0 32] ""] \
        [join [lrange [dict get $s chout] 0 3] ""] \
        [join [lrange [dict get $s chin] 0 9] ""]
} -result {2 128 111111111111111100000000000000001 0011 0011111110}

test stimulus-lag-zero {chop with the drive edge} -body {
    set s [rcref::stimulus_align [stimulus_lines 5 8 0] 4]
    list [dict get $s lag] [join [lrange [dict get $s chout] 62 66] ""]
} -result {0 11000}

test stimulus-odd-start {a drive edge whose period has no chop edge is passed} -body {
    set lines [lrange [stimulus_lines 5 8 0] 32 end]
    set s [rcref::stimulus_align $lines 4]
    list [dict get $s lag] [join [lrange [dict get $s chout] 0 1] ""]
} -result {0 00}

test stimulus-short {too few periods fail} -body {
    rcref::stimulus_align [stimulus_lines 5 3 2] 4
} -returnCodes error -result {the null stimulus holds no 4 periods from a chop edge}

test stimulus-no-done {a cut-off run fails} -body {
    rcref::stimulus_align [lrange [stimulus_lines 5 8 2] 0 end-2] 4
} -returnCodes error -result {the null stimulus has no done line}

test stimulus-garbled {an unknown level fails} -body {
    set lines [stimulus_lines 5 8 2]
    lset lines 40 "1 x 0"
    rcref::stimulus_align $lines 4
} -returnCodes error -result {garbled null stimulus line: 1 x 0}

test stimulus-drive {a drive that is not half a period high fails} -body {
    set lines [stimulus_lines 5 8 2]
    set index [expr {5 + 32 + 16}]
    lset lines $index "1 [lrange [lindex $lines $index] 1 2]"
    rcref::stimulus_align $lines 4
} -returnCodes error -result {the null stimulus's drive is not high for n = 0 to 15 at cycle 48}

test stimulus-chop {chop in an odd period fails} -body {
    set lines [stimulus_lines 5 8 2]
    for {set c [expr {5 + 32 + 2}]} {$c < 5 + 64 + 2} {incr c} {
        lassign [lindex $lines $c] d i o
        lset lines $c "$d [expr {!$i}] [expr {!$o}]"
    }
    rcref::stimulus_align $lines 4
} -returnCodes error -result {the null stimulus's chop does not move every second period at cycle 34}

cleanupTests
