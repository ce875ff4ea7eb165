package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::measure

set cases [file join [file dirname [info script]] cases]

# ideal Wien bridge, R series C into R parallel C, optional load on x
proc wien_table {r c load f_lo f_hi points} {
    set pi [expr {acos(-1)}]
    set table {}
    for {set i 0} {$i <= $points} {incr i} {
        set f [expr {$f_lo * pow($f_hi / $f_lo, double($i) / $points)}]
        set w [expr {2 * $pi * $f}]
        set ypr [expr {1.0 / $r + ($load > 0 ? 1.0 / $load : 0)}]
        set ypi [expr {$w * $c}]
        set d [expr {$ypr * $ypr + $ypi * $ypi}]
        set zpr [expr {$ypr / $d}]
        set zpi [expr {-$ypi / $d}]
        set tr [expr {$r + $zpr}]
        set ti [expr {-1.0 / ($w * $c) + $zpi}]
        set dd [expr {$tr * $tr + $ti * $ti}]
        lappend table [list $f [expr {($zpr * $tr + $zpi * $ti) / $dd}] \
            [expr {($zpi * $tr - $zpr * $ti) / $dd}]]
    }
    return $table
}

set f0 [expr {1.0 / (2 * acos(-1) * 32e3 * 10e-12)}]

test null-bare {ideal bridge null is 1.059 f0} -body {
    set table [wien_table 32e3 10e-12 0 [expr {0.3 * $f0}] [expr {30 * $f0}] 4000]
    set ratio [expr {[rcref::square_null $table [expr {0.8 * $f0}] [expr {1.5 * $f0}]] / $f0}]
    expr {abs($ratio / 1.059 - 1) < 0.001}
} -result 1

test null-loaded {1 Mohm attenuator load raises the null to 1.075 f0} -body {
    set table [wien_table 32e3 10e-12 1.024e6 [expr {0.3 * $f0}] [expr {30 * $f0}] 4000]
    set ratio [expr {[rcref::square_null $table [expr {0.8 * $f0}] [expr {1.5 * $f0}]] / $f0}]
    expr {abs($ratio / 1.0755 - 1) < 0.001}
} -result 1

test null-fundamental {the fundamental alone nulls at f0} -body {
    set table [wien_table 32e3 10e-12 0 [expr {0.3 * $f0}] [expr {3 * $f0}] 2000]
    set ratio [expr {[rcref::square_null $table [expr {0.8 * $f0}] [expr {1.5 * $f0}] 1] / $f0}]
    expr {abs($ratio - 1) < 0.001}
} -result 1

test null-sign {charge is negative below the null and positive above} -body {
    set table [wien_table 32e3 10e-12 0 [expr {0.3 * $f0}] [expr {30 * $f0}] 4000]
    list [expr {[rcref::harmonic_sum $table [expr {0.98 * 1.059 * $f0}]] < 0}] \
        [expr {[rcref::harmonic_sum $table [expr {1.02 * 1.059 * $f0}]] > 0}]
} -result {1 1}

test null-short-table {a table short of the 15th harmonic fails} -body {
    set table [wien_table 32e3 10e-12 0 [expr {0.3 * $f0}] [expr {5 * $f0}] 500]
    rcref::square_null $table [expr {0.8 * $f0}] [expr {1.5 * $f0}]
} -returnCodes error -match glob -result {*outside the table*}

test null-no-crossing {a range without a null fails} -body {
    set table [wien_table 32e3 10e-12 0 [expr {0.3 * $f0}] [expr {30 * $f0}] 4000]
    rcref::square_null $table [expr {1.2 * $f0}] [expr {1.5 * $f0}]
} -returnCodes error -match glob -result {no null*}

# With the fundamental alone, a single reference nulls where the bridge's
# phase is +pi/16 (PHI0) or -pi/16 (PHI1), so x - 1/x = -+3 tan(pi/16)
# for x = f/f0.
proc single_phase_ratio {sign} {
    set a [expr {$sign * 3 * tan(acos(-1) / 16)}]
    return [expr {($a + sqrt($a * $a + 4)) / 2}]
}

test phase-fundamental {single-phase nulls of the fundamental in closed form} -body {
    set table [wien_table 32e3 10e-12 0 [expr {0.3 * $f0}] [expr {3 * $f0}] 2000]
    set low [expr {[rcref::reference_null $table [expr {0.5 * $f0}] [expr {1.0 * $f0}] phi0 1] / $f0}]
    set high [expr {[rcref::reference_null $table [expr {1.0 * $f0}] [expr {2.0 * $f0}] phi1 1] / $f0}]
    list [format %.4f $low] [format %.4f $high] \
        [expr {abs($low / [single_phase_ratio -1] - 1) < 2e-4}] \
        [expr {abs($high / [single_phase_ratio 1] - 1) < 2e-4}]
} -result {0.7452 1.3419 1 1}

test phase-mean {the alternating sum is the mean of the two single-phase sums} -body {
    set table [wien_table 32e3 10e-12 1.024e6 [expr {0.3 * $f0}] [expr {30 * $f0}] 4000]
    lmap ratio {0.8 1.0 1.3} {
        set f [expr {$ratio * $f0}]
        set mean [expr {0.5 * ([rcref::reference_sum $table $f phi0] + [rcref::reference_sum $table $f phi1])}]
        expr {abs($mean - [rcref::harmonic_sum $table $f]) < 1e-12 * abs($mean)}
    }
} -result {1 1 1}

test phase-shift {no shift weighs every harmonic alike, a quarter period late sees -Re H} -body {
    set table {{1 0.0 -1.0} {2 0.0 -1.0} {3 0.0 2.0} {4 0.0 2.0}}
    list [format %.6f [rcref::phase_sum $table 1.0 0.0 3]] \
        [format %.6f [rcref::phase_sum {{1 1.0 0.0} {2 1.0 0.0}} 1.0 [expr {acos(-1) / 2}] 1]]
} -result {1.222222 -1.000000}

test phase-alternate-null {alternating null lies between the single-phase nulls} -body {
    set table [wien_table 32e3 10e-12 1.024e6 [expr {0.3 * $f0}] [expr {30 * $f0}] 4000]
    set null [rcref::square_null $table [expr {0.8 * $f0}] [expr {1.5 * $f0}]]
    set low [rcref::reference_null $table [expr {0.6 * $null}] [expr {1.6 * $null}] phi0]
    set high [rcref::reference_null $table [expr {0.6 * $null}] [expr {1.6 * $null}] phi1]
    list [expr {$low < $null && $null < $high}] [expr {$null == [rcref::reference_null $table [expr {0.8 * $f0}] [expr {1.5 * $f0}] alternate]}]
} -result {1 1}

test phase-garbled {an unknown reference or a garbled shift fails} -body {
    set table [wien_table 32e3 10e-12 0 [expr {0.3 * $f0}] [expr {30 * $f0}] 400]
    list [catch {rcref::reference_null $table [expr {0.5 * $f0}] [expr {2 * $f0}] phi2} message] $message \
        [catch {rcref::phase_sum $table $f0 x}] \
        [catch {rcref::reference_null $table [expr {2 * $f0}] [expr {0.5 * $f0}] phi0}] \
        [catch {rcref::reference_sum {{1e5 0 x} {1e8 0 1}} 1e6 phi0}]
} -result {1 {reference must be phi0, phi1 or alternate: phi2} 1 1 1}

test zero-line {zero of a line, points in both orders} -body {
    list [rcref::zero_crossing 0.98 -2.0 1.02 6.0] [rcref::zero_crossing 1.02 6.0 0.98 -2.0]
} -result {0.99 0.99}

test zero-sign {a swapped sign moves the zero} -body {
    rcref::zero_crossing 0.98 2.0 1.02 6.0
} -result 0.96

test zero-flat {equal charges have no zero} -body {
    rcref::zero_crossing 0.98 1.0 1.02 1.0
} -returnCodes error -match glob -result {flat line*}

test mean-bits {five ones in eight} -body {
    rcref::bit_mean {1 0 1 1 0 1 0 1}
} -result 0.625

test mean-garbled {a decision that is not 0 or 1 fails} -body {
    rcref::bit_mean {1 0 x 1}
} -returnCodes error -match glob -result {not a decision*}

test mean-empty {no decisions fails} -body {
    rcref::bit_mean {}
} -returnCodes error -result {no decisions}

proc edges {periods} {
    set t 0.0
    set list [list $t]
    foreach period $periods {
        set t [expr {$t + $period}]
        lappend list $t
    }
    return $list
}

test period-known {one period 1% long after the window opens} -body {
    set periods [lrepeat 30 60.0]
    lset periods 5 60.6
    format %.3f [rcref::period_error_pct [edges $periods] 200.0 20]
} -result 1.000

test period-before-window {an error before t_from is not counted} -body {
    set periods [lrepeat 30 60.0]
    lset periods 1 66.0
    format %.3f [rcref::period_error_pct [edges $periods] 200.0 20]
} -result 0.000

test period-worst-order {the worst of two errors, in both orders} -body {
    set a [lrepeat 30 60.0]
    lset a 5 60.3
    lset a 7 59.1
    set b [lrepeat 30 60.0]
    lset b 5 59.1
    lset b 7 60.3
    list [format %.2f [rcref::period_error_pct [edges $a] 200.0 20]] \
        [format %.2f [rcref::period_error_pct [edges $b] 200.0 20]]
} -result {1.50 1.50}

test period-window {a 1% long cycle is an eighth of that over eight} -body {
    set periods [lrepeat 40 60.0]
    lset periods 5 60.6
    format %.4f [rcref::period_error_pct [edges $periods] 200.0 20 8]
} -result 0.1250

test period-window-zero {a window of no cycles fails} -body {
    rcref::period_error_pct [edges [lrepeat 40 60.0]] 0 20 0
} -returnCodes error -match glob -result {window of 0*}

test period-unordered {edges out of order fail} -body {
    rcref::period_error_pct [lreplace [edges [lrepeat 30 60.0]] 4 4 10.0] 0 20
} -returnCodes error -match glob -result {edges out of order*}

test period-few {too few edges fail} -body {
    rcref::period_error_pct [edges [lrepeat 5 60.0]] 0 20
} -returnCodes error -match glob -result {too few edges*}

test worst-order {largest magnitude, in both orders} -body {
    list [rcref::worst_abs {0.2 -0.7 0.5}] [rcref::worst_abs {0.5 -0.7 0.2}] [rcref::worst_abs {-0.7 0.5 0.2}]
} -result {-0.7 -0.7 -0.7}

test table-missing {a missing table fails} -body {
    rcref::read_columns [file join $cases no_such_table.txt] 3
} -returnCodes error -match glob -result {no table*}

test table-garbled {a garbled table fails} -body {
    rcref::read_columns [file join $cases ac_garbled.txt] 3
} -returnCodes error -match glob -result {*not a number*}

test table-columns {a short row fails} -body {
    set path [makeFile "1 2 3\n4 5" short.txt]
    rcref::read_columns $path 3
} -cleanup {
    removeFile short.txt
} -returnCodes error -match glob -result {*expected 3 columns*}

test figure-log {a figure from a log} -body {
    set channel [open [file join $cases spice_log.txt]]
    set log [read $channel]
    close $channel
    list [rcref::figure $log mean_high] [rcref::figure $log t1]
} -result {6.250000e-01 5.125000e-09}

test figure-missing {a figure the log lacks fails} -body {
    rcref::figure "mean_low = \n" mean_low
} -returnCodes error -match glob -result {no figure*}

test offset-known {codes 10% either side of 32 times a 500 kHz null} -body {
    list [format %.3f [rcref::test_offset_pct high 17.6e6 500e3]] \
        [format %.3f [rcref::test_offset_pct low 14.4e6 500e3]]
} -result {10.000 -10.000}

test offset-edges {8 and 12% pass, just outside fails} -body {
    list [format %.1f [rcref::test_offset_pct high 17.28e6 500e3]] \
        [format %.1f [rcref::test_offset_pct low 14.08e6 500e3]] \
        [catch {rcref::test_offset_pct high 17.95e6 500e3}] \
        [catch {rcref::test_offset_pct low 14.75e6 500e3}]
} -result {8.0 -12.0 1 1}

test offset-sign {a code on the wrong side fails, both ways} -body {
    list [catch {rcref::test_offset_pct high 14.4e6 500e3}] \
        [catch {rcref::test_offset_pct low 17.6e6 500e3}]
} -result {1 1}

test offset-clamped {a search clamped at 3% fails} -body {
    rcref::test_offset_pct high 16.48e6 500e3
} -returnCodes error -match glob -result {the high code reached 3.000%*}

test offset-garbled {garbled or missing input fails} -body {
    list [catch {rcref::test_offset_pct high abc 500e3}] \
        [catch {rcref::test_offset_pct high 17.6e6 {}}] \
        [catch {rcref::test_offset_pct high 17.6e6 0}] \
        [catch {rcref::test_offset_pct middle 17.6e6 500e3}]
} -result {1 1 1 1}

# rows {t strobe c3..c0 f5..f0} at 1.8 V, one strobe pulse per code
proc bank_rows {codes} {
    set rows {}
    set t 0.0
    foreach code $codes {
        set lines {}
        for {set bit 9} {$bit >= 0} {incr bit -1} {
            lappend lines [expr {($code >> $bit) & 1 ? 1.8 : 0.0}]
        }
        lappend rows [concat $t 0.0 $lines]
        lappend rows [concat [expr {$t + 1.0}] 1.8 $lines]
        set t [expr {$t + 2.0}]
    }
    return $rows
}

test bank-known {bank lines to a code, most significant first} -body {
    list [rcref::bank_code {1.8 0 0 0 0 0 0 0 0 1.7} 0.9] [rcref::bank_code {0 0 0 0 0 0 0 0 1.8 0} 0.9]
} -result {513 2}

test bank-garbled {a short or garbled bank fails} -body {
    list [catch {rcref::bank_code {1.8 0 0} 0.9}] [catch {rcref::bank_code {1.8 0 0 0 0 0 0 0 x 0} 0.9}]
} -result {1 1}

test wake-shift-known {code 600 before sleep, 603 at the third strobe after wake} -body {
    rcref::wake_code_shift [bank_rows {600 600 0 600 601 603 600 600 600 600 600 600}] 0.9 3.0 5.5 8
} -result 3

test wake-shift-order {the worst of +2 and -3, in both orders} -body {
    list [rcref::wake_code_shift [bank_rows {600 600 0 602 597 600 600 600 600 600 600 600}] 0.9 3.0 5.5 8] \
        [rcref::wake_code_shift [bank_rows {600 600 0 597 602 600 600 600 600 600 600 600}] 0.9 3.0 5.5 8]
} -result {-3 -3}

test wake-shift-window {a change after the eighth strobe is not counted} -body {
    rcref::wake_code_shift [bank_rows {600 600 0 600 600 600 600 600 600 600 600 590}] 0.9 3.0 5.5 8
} -result 0

test wake-shift-few {too few strobes after wake fail} -body {
    rcref::wake_code_shift [bank_rows {600 600 0 600 600}] 0.9 3.0 5.5 8
} -returnCodes error -match glob -result {only 2 strobes*}

test wake-shift-order-times {a wake before the sleep fails} -body {
    rcref::wake_code_shift [bank_rows {600 600}] 0.9 3.0 2.0 1
} -returnCodes error -match glob -result {sleep at*}

test crossings-known {both edges of a triangle, interpolated} -body {
    set rows {{0 0} {10 1} {20 0} {30 1} {40 0}}
    lassign [rcref::crossings $rows 0.25] rising falling
    list $rising $falling
} -result {{2.5 22.5} {17.5 37.5}}

test crossings-garbled {a row without two fields fails} -body {
    rcref::crossings {{0 0} {10} {20 0}} 0.5
} -returnCodes error -match glob -result {not a time and a value*}

test crossings-order {time running back fails} -body {
    rcref::crossings {{0 0} {10 1} {5 0}} 0.5
} -returnCodes error -match glob -result {time out of order*}

test shortest-known {a runt cycle after t_from} -body {
    rcref::shortest_cycle {0 60 120 127 180 240} 50
} -result 7

test shortest-from {a short cycle ending before t_from is left out} -body {
    rcref::shortest_cycle {0 5 65 125 185 240} 50
} -result 55

test shortest-order {the shortest of two, in both orders} -body {
    list [rcref::shortest_cycle {0 60 110 170 200 260} 0] [rcref::shortest_cycle {0 30 90 140 200 260} 0]
} -result {30 30}

test shortest-unordered {edges out of order fail} -body {
    rcref::shortest_cycle {0 60 50 120} 0
} -returnCodes error -match glob -result {edges out of order*}

test shortest-none {no cycle after t_from fails} -body {
    rcref::shortest_cycle {0 60 120} 200
} -returnCodes error -match glob -result {no cycle ends*}

test mean-period-known {three cycles inside the window} -body {
    rcref::mean_period {0 50 110 170 230 290} 100 240
} -result 60.0

test mean-period-few {a window with one edge fails} -body {
    rcref::mean_period {0 60 120} 50 100
} -returnCodes error -match glob -result {fewer than two edges*}

# frequencies exp(c * coarse + k * fine) over 16 coarse and 64 fine codes
proc code_table {coarse fine {bent_code ""} {bent 0.0}} {
    set table {}
    for {set c 0} {$c < 16} {incr c} {
        for {set k 0} {$k < 64} {incr k} {
            set f [expr {16e6 * exp($c * $coarse + $k * $fine)}]
            if {"$c,$k" eq $bent_code} {
                set f [expr {$f * (1 + $bent)}]
            }
            dict set table $c,$k $f
        }
    }
    return $table
}

test recentre-matched {a shift equal to the ratio jumps nothing} -body {
    format %.6f [rcref::recentre_jump_pct [code_table 0.036 0.001] 36 56 7]
} -result 0.000000

test recentre-known {two fine codes of mismatch} -body {
    format %.4f [rcref::recentre_jump_pct [code_table 0.036 0.001] 38 56 7]
} -result 0.2002

test recentre-worst {the worst jump, up or down, in both orders} -body {
    list [format %.3f [rcref::recentre_jump_pct [code_table 0.036 0.001 4,20 0.003] 36 56 7]] \
        [format %.3f [rcref::recentre_jump_pct [code_table 0.036 0.001 9,43 0.003] 36 56 7]] \
        [format %.3f [rcref::recentre_jump_pct [code_table 0.036 0.001 9,43 -0.001] 36 56 7]]
} -result {0.300 0.300 0.100}

test recentre-missing {a code the table lacks fails} -body {
    rcref::recentre_jump_pct [dict remove [code_table 0.036 0.001] 15,18] 38 56 7
} -returnCodes error -match glob -result {no frequency at code 15,18}

test recentre-garbled {a frequency that is not a number fails} -body {
    list [catch {rcref::recentre_jump_pct [dict replace [code_table 0.036 0.001] 3,56 nan] 38 56 7} message] \
        [string match {not a frequency*} $message] \
        [catch {rcref::recentre_jump_pct [dict replace [code_table 0.036 0.001] 3,56 x] 38 56 7}]
} -result {1 1 1}

test lock-known {production-test points and the trim target carried from 27 C} -body {
    set points [rcref::lock_points 520e3 500e3 400e3 650e3]
    list [lmap point [dict get $points points] {format %.3f [expr {$point / 1e6}]}] \
        [dict get $points trimmable] [format %.2f [expr {[dict get $points reached] / 1e6}]]
} -result {{14.976 18.304 16.640} 1 16.00}

test lock-untrimmable {a target outside the window is left out, and the nearest end reached} -body {
    set above [rcref::lock_points 520e3 520e3 520e3 700e3]
    set below [rcref::lock_points 400e3 400e3 300e3 480e3]
    list [llength [dict get $above points]] [dict get $above trimmable] \
        [format %.2f [expr {[dict get $above reached] / 1e6}]] \
        [dict get $below trimmable] [format %.2f [expr {[dict get $below reached] / 1e6}]]
} -result {2 0 16.64 0 15.36}

test lock-order {the window's ends in either order} -body {
    list [rcref::lock_points 520e3 500e3 400e3 650e3] [rcref::lock_points 520e3 500e3 650e3 400e3]
} -match glob -result {{points {*} trimmable 1 reached 16000000.0} {points {*} trimmable 1 reached 16000000.0}}

test lock-garbled {a missing, garbled or non-positive null fails} -body {
    list [catch {rcref::lock_points {} 500e3 400e3 650e3}] \
        [catch {rcref::lock_points 520e3 x 400e3 650e3}] \
        [catch {rcref::lock_points 520e3 500e3 0 650e3}] \
        [catch {rcref::lock_points 520e3 500e3 400e3 nan}]
} -result {1 1 1 1}

# range 10 to 20 MHz, a 0.5 MHz coarse step at the bottom and 1 MHz at the top
proc range_table {} {
    return {0,0 10e6 1,0 10.5e6 8,32 15e6 14,63 19e6 15,63 20e6}
}

test margin-bottom {the bottom end's own step, points in both orders} -body {
    list [format %.3f [rcref::range_margin_steps [range_table] {10.25e6 17.5e6}]] \
        [format %.3f [rcref::range_margin_steps [range_table] {17.5e6 10.25e6}]]
} -result {0.500 0.500}

test margin-top {the top end's own step, points in both orders} -body {
    list [format %.3f [rcref::range_margin_steps [range_table] {12e6 19.7e6}]] \
        [format %.3f [rcref::range_margin_steps [range_table] {19.7e6 12e6}]]
} -result {0.300 0.300}

test margin-outside {a point outside the range is negative at either end} -body {
    list [format %.3f [rcref::range_margin_steps [range_table] {9.5e6 15e6}]] \
        [format %.3f [rcref::range_margin_steps [range_table] {15e6 21e6}]]
} -result {-1.000 -1.000}

test margin-ends {a code beyond the ends or a falling step fails} -body {
    list [catch {rcref::range_margin_steps [dict replace [range_table] 8,32 21e6] {15e6}} message] $message \
        [catch {rcref::range_margin_steps [dict replace [range_table] 1,0 9.9e6] {15e6}}] \
        [catch {rcref::range_margin_steps [dict replace [range_table] 14,63 20.5e6] {15e6}}]
} -result {1 {code 8,32 lies outside the range from code 0,0 to code 15,63} 1 1}

test margin-garbled {missing or garbled input fails} -body {
    list [catch {rcref::range_margin_steps [dict remove [range_table] 14,63] {15e6}} message] $message \
        [catch {rcref::range_margin_steps [dict replace [range_table] 1,0 x] {15e6}}] \
        [catch {rcref::range_margin_steps [range_table] {}}] \
        [catch {rcref::range_margin_steps [range_table] {15e6 abc}}]
} -result {1 {no frequency at code 14,63} 1 1 1}

test extremes-known {lowest and highest over every node, in either column order} -body {
    list [rcref::node_extremes {{0 0.1 1.8 0.9} {1 -0.61 1.2 1.9} {2 0.5 2.05 0.0}}] \
        [rcref::node_extremes {{0 0.9 1.8 0.1} {1 1.9 1.2 -0.61} {2 0.0 2.05 0.5}}]
} -result {{-0.61 2.05} {-0.61 2.05}}

test extremes-garbled {an empty table, a row without a value or a garbled value fails} -body {
    list [catch {rcref::node_extremes {}}] [catch {rcref::node_extremes {{0 1} {1}}}] \
        [catch {rcref::node_extremes {{0 1 x}}}]
} -result {1 1 1}

test poly-ratio {res_high_po body at 85 and -40 C against 27 C} -body {
    list [format %.5f [rcref::poly_resistance_ratio 85]] [format %.5f [rcref::poly_resistance_ratio -40]] \
        [format %.5f [rcref::poly_resistance_ratio 27]] [catch {rcref::poly_resistance_ratio hot}]
} -result {1.03354 0.97149 1.00000 1}

# ring edges every 10 ns, then every 12 ns from 100 ns
proc chain_edges {} {
    set edges {}
    for {set t 5.0} {$t < 100} {set t [expr {$t + 10}]} {
        lappend edges $t
    }
    for {set t 101.0} {$t < 200} {set t [expr {$t + 12}]} {
        lappend edges $t
    }
    return $edges
}

test chain-known {two codes, 10 and 12 ns, from the second edge after each change} -body {
    lmap window [rcref::chain_windows {32 98 200} [chain_edges] 2] {
        lassign $window start end
        format "%.0f %.0f %.1f" $start $end [expr {($end - $start) / 2}]
    }
} -result {{45 65 10.0} {113 137 12.0}}

test chain-order {the codes' periods come back in the order of their changes} -body {
    set edges {}
    foreach t [chain_edges] {
        lappend edges [expr {200 - $t}]
    }
    set edges [lsort -real $edges]
    lmap window [rcref::chain_windows {0 100 200} $edges 1] {
        lassign $window start end
        format %.0f [expr {$end - $start}]
    }
} -result {12 10}

test chain-overrun {measured cycles running past the next change fail} -body {
    rcref::chain_windows {32 60 200} [chain_edges] 2
} -returnCodes error -match glob -result {code 1: 2 cycles*}

test chain-garbled {missing, garbled or unordered input fails} -body {
    list [catch {rcref::chain_windows {32} [chain_edges] 1}] \
        [catch {rcref::chain_windows {32 98 200} {} 1}] \
        [catch {rcref::chain_windows {32 x 200} [chain_edges] 1}] \
        [catch {rcref::chain_windows {98 32 200} [chain_edges] 1}] \
        [catch {rcref::chain_windows {32 98 200} {5 15 10 25} 1}] \
        [catch {rcref::chain_windows {32 98 200} [chain_edges] 0}]
} -result {1 1 1 1 1 1}

test window-mean-known {a ramp from 0 to 10 over 10 s, and a step} -body {
    list [format %.4f [rcref::window_mean {{0 0} {10 10}} 2 6]] \
        [format %.4f [rcref::window_mean {{0 1} {4 1} {4.001 3} {8 3}} 2 8]]
} -result {4.0000 2.3332}

test window-mean-span {a window outside the table fails} -body {
    list [catch {rcref::window_mean {{0 0} {10 10}} 5 11}] \
        [catch {rcref::window_mean {{0 0} {10 10}} 6 6}]
} -result {1 1}

test window-mean-garbled {a row without two fields or time running back fails} -body {
    list [catch {rcref::window_mean {{0 0} {5} {10 10}} 1 9}] \
        [catch {rcref::window_mean {{0 0} {5 5} {4 4} {10 10}} 1 9}]
} -result {1 1}

test supply-known {5% over 0.36 V is 13.9% a volt, and a fall is negative} -body {
    list [format %.3f [rcref::supply_pct_per_v 1.62 10e6 1.98 10.5e6]] \
        [format %.3f [rcref::supply_pct_per_v 1.62 10.5e6 1.98 10e6]]
} -result {13.889 -13.228}

test supply-bad {swapped supplies, a zero frequency or a word fail} -body {
    list [catch {rcref::supply_pct_per_v 1.98 10e6 1.62 10.5e6}] \
        [catch {rcref::supply_pct_per_v 1.62 0 1.98 10e6}] \
        [catch {rcref::supply_pct_per_v 1.62 x 1.98 10e6}]
} -result {1 1 1}

cleanupTests
