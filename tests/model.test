package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set cases [file join [file dirname [info script]] cases]

# periods of a ring whose bank bits shorten it by 1 ns (coarse) and
# 0.05 ns (fine) units, with products of those changes in the form that
# rcref::dco_table takes
proc ring_period {coarse fine} {
    set coarse_weights {-1e-9 -2e-9 -4e-9 -8e-9}
    set fine_weights {-0.05e-9 -0.1e-9 -0.2e-9 -0.4e-9 -0.8e-9 -1.6e-9}
    lassign [rcref::bank_sums $coarse_weights $coarse] coarse_sum coarse_pairs
    lassign [rcref::bank_sums $fine_weights $fine] fine_sum fine_pairs
    expr {60e-9 + $coarse_sum + $fine_sum + 2e6 * $coarse_pairs + 5e6 * $fine_pairs
        + 1e6 * $coarse_sum * $fine_sum}
}
proc ring_periods {codes} {
    set periods {}
    foreach code $codes {
        dict set periods [join $code ,] [ring_period {*}$code]
    }
    return $periods
}

test bank-sums {weights and pair products of the set bits} -body {
    rcref::bank_sums {1.0 2.0 4.0} 7
} -result {7.0 14.0}

test dco-table-known {bank weights and their products give every code} -body {
    set table [rcref::dco_table [ring_periods [rcref::dco_spot_codes]]]
    set worst 0.0
    foreach {coarse fine} {0 0 8 32 7 63 15 63 3 17 12 5 5 42} {
        set error [expr {abs([lindex $table [expr {64 * $coarse + $fine}]] * [ring_period $coarse $fine] - 1)}]
        set worst [expr {max($worst, $error)}]
    }
    list [llength $table] [expr {$worst < 1e-12}]
} -result {1024 1}

test dco-table-order {code 544 is coarse 8, fine 32} -body {
    set table [rcref::dco_table [ring_periods [rcref::dco_spot_codes]]]
    expr {abs([lindex $table 544] * (60e-9 - 8e-9 - 1.6e-9 + 1e6 * 8e-9 * 1.6e-9) - 1) < 1e-12}
} -result 1

test dco-table-missing {a missing spot code fails} -body {
    rcref::dco_table [dict remove [ring_periods [rcref::dco_spot_codes]] 0,16]
} -returnCodes error -result {no period at code 0,16}

test dco-table-garbled {a period that is not a positive number fails} -body {
    set periods [ring_periods [rcref::dco_spot_codes]]
    dict set periods 4,0 4.1e-9x
    rcref::dco_table $periods
} -returnCodes error -match glob -result {period at code 4,0 is not a positive number*}

test dco-error-worst {the larger error wins in either order, sign kept} -body {
    set table [rcref::dco_table [ring_periods [rcref::dco_spot_codes]]]
    set periods [dict create 8,32 [expr {[ring_period 8 32] * 1.002}] 7,63 [expr {[ring_period 7 63] * 0.997}]]
    set reversed [dict create 7,63 [dict get $periods 7,63] 8,32 [dict get $periods 8,32]]
    set high [dict create 8,32 [expr {[ring_period 8 32] * 1.004}] 7,63 [expr {[ring_period 7 63] * 0.997}]]
    list [format %.3f [rcref::dco_table_error_pct $table $periods]] \
        [format %.3f [rcref::dco_table_error_pct $table $reversed]] \
        [format %.3f [rcref::dco_table_error_pct $table $high]]
} -result {-0.300 -0.300 0.400}

test dco-error-code {a code outside the range fails} -body {
    set table [rcref::dco_table [ring_periods [rcref::dco_spot_codes]]]
    rcref::dco_table_error_pct $table [dict create 16,0 50e-9]
} -returnCodes error -result {no code 16,0}

# frequency 16 MHz plus 10 kHz a code
proc linear_table {} {
    set table {}
    for {set code 0} {$code < 1024} {incr code} {
        lappend table [expr {16e6 + 1e4 * ($code - 512)}]
    }
    return $table
}

# decisions every 2 us from 1 us after release: codes climb one a decision
# from start to settle, then alternate between settle and settle + 1
proc climb {start settle count} {
    set rows {}
    set code $start
    for {set i 0} {$i < $count} {incr i} {
        if {$code < $settle} {
            incr code
        } else {
            set code [expr {$i % 2 ? $settle : $settle + 1}]
        }
        lappend rows [list [expr {1e-6 + 2e-6 * $i}] $code]
    }
    return $rows
}

test lock-known {lock time, settled frequency and margin of a climb} -body {
    set lock [rcref::lock_figures [climb 512 600 400] [linear_table] 0.0 500e-6]
    list [dict get $lock locked] [dict get $lock code_margin] \
        [format %.1f [expr {1e6 * [dict get $lock lock_s]}]] \
        [format %.1f [expr {1e-3 * [dict get $lock frequency]}]]
} -result {1 422 171.0 16885.0}

test lock-margin-low {the low end sets the margin} -body {
    dict get [rcref::lock_figures [climb 12 80 400] [linear_table] 0.0 500e-6] code_margin
} -result 80

test lock-margin-high {the high end sets the margin} -body {
    dict get [rcref::lock_figures [climb 900 980 400] [linear_table] 0.0 500e-6] code_margin
} -result 42

test lock-clamped {a code at the end of the range is not locked} -body {
    set rows [lmap row [climb 512 600 400] {list [lindex $row 0] 1023}]
    set lock [rcref::lock_figures $rows [linear_table] 0.0 500e-6]
    list [dict get $lock locked] [dict get $lock code_margin]
} -result {0 0}

test lock-wander {a settled run that leaves the band is not locked} -body {
    set rows [climb 512 600 400]
    lset rows 350 1 640
    dict get [rcref::lock_figures $rows [linear_table] 0.0 500e-6] locked
} -result 0

test lock-garbled {a row without a code fails} -body {
    set rows [climb 512 600 400]
    lset rows 10 {2.1e-5 60x}
    rcref::lock_figures $rows [linear_table] 0.0 500e-6
} -returnCodes error -match glob -result {not a time and a code*}

test lock-order {decisions out of order fail} -body {
    set rows [climb 512 600 400]
    lset rows 10 0 1e-6
    rcref::lock_figures $rows [linear_table] 0.0 500e-6
} -returnCodes error -match glob -result {decisions out of order*}

test lock-short {too few settled decisions fail} -body {
    rcref::lock_figures [climb 512 600 40] [linear_table] 0.0 500e-6
} -returnCodes error -match glob -result {0 decisions after*}

test skew-known {reference after drive is positive} -body {
    format %.3e [rcref::edge_skew {{1.0e-9 1.2e-9} {2.0e-9 2.1e-9} {3.0e-9 2.9e-9}}]
} -result 6.667e-11

test skew-sign {reference ahead of drive is negative} -body {
    format %.3e [rcref::edge_skew {{1.2e-9 1.0e-9}}]
} -result -2.000e-10

test skew-empty {no edges fail} -body {
    rcref::edge_skew {}
} -returnCodes error -result {no edges}

test skew-garbled {an edge that is not a time fails} -body {
    rcref::edge_skew {{1e-9 abc}}
} -returnCodes error -result {not a time: abc}

test gain-known {0.1 V each way over 10 us with 5 mV gives 2 per us} -body {
    format %.4e [rcref::integrator_gain 0.1 -0.1 5e-3 10e-6]
} -result 2.0000e+06

test gain-sign {vod falling under a positive input gives a negative gain} -body {
    format %.4e [rcref::integrator_gain -0.1 0.1 5e-3 10e-6]
} -result -2.0000e+06

test gain-flat {equal changes fail} -body {
    rcref::integrator_gain 0.01 0.01 5e-3 10e-6
} -returnCodes error -result {vod moved alike for both signs of the input}

test gain-garbled {a missing charge fails} -body {
    rcref::integrator_gain "" 0.1 5e-3 10e-6
} -returnCodes error -result {charge_positive is not a number: }

# ideal Wien bridge with the attenuator's 1 Mohm load, as in measure.test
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

set model_dir [makeDirectory model_runs]
set image [rcref::model_compile $model_dir]
set bridge [wien_table 32e3 10e-12 1.024e6 100e3 30e6 1200]
set dco {}
for {set code 0} {$code < 1024} {incr code} {
    lappend dco [expr {13e6 + 8e3 * $code}]
}
set f0 [expr {1.0 / (2 * acos(-1) * 32e3 * 10e-12)}]
set computed [rcref::square_null $bridge [expr {0.6 * $f0}] [expr {1.6 * $f0}]]

proc params {name scalars} {
    global model_dir bridge dco
    set path [file join $model_dir $name.params]
    rcref::write_model_params $path {test} $scalars $bridge $dco
    return $path
}

proc model_charge {params frequency} {
    global image
    set output [rcref::model_run $image $params +mode=null +model_force_hz=[expr {32.0 * $frequency}]]
    regexp -line {^charge (\S+)$} $output -> charge
    return $charge
}

# null of the alternating references, each delayed by skew
proc skewed_null {table skew lo hi} {
    set pi [expr {acos(-1)}]
    for {set step 0} {$step < 50} {incr step} {
        set mid [expr {0.5 * ($lo + $hi)}]
        set shift [expr {2 * $pi * $mid * $skew}]
        set sum [expr {[rcref::phase_sum $table $mid [expr {$shift - $pi / 16}]]
            + [rcref::phase_sum $table $mid [expr {$shift + $pi / 16}]]}]
        if {$sum < 0} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

test model-harmonic-null {the model's charge vanishes at the computed null} -body {
    set path [params plain [dict create gain 3e6 offset 0 skew 0 drive 1.8]]
    set low [model_charge $path [expr {0.98 * $computed}]]
    set at [model_charge $path $computed]
    set high [model_charge $path [expr {1.02 * $computed}]]
    list [expr {$low > 0}] [expr {$high < 0}] [expr {abs($at) < 1e-5 * abs($low)}] \
        [expr {abs($low / $high * 0.98 / 1.02 / ([rcref::harmonic_sum $bridge [expr {0.98 * $computed}]]
            / [rcref::harmonic_sum $bridge [expr {1.02 * $computed}]]) - 1) < 1e-3}]
} -result {1 1 1 1}

test model-skew-null {a late reference moves the null as the harmonic sum does} -body {
    set expected [skewed_null $bridge 5e-9 [expr {0.9 * $computed}] [expr {1.1 * $computed}]]
    set path [params skewed [dict create gain 3e6 offset 0 skew 5e-9 drive 1.8]]
    list [expr {$expected > 1.02 * $computed}] \
        [expr {[model_charge $path [expr {0.9995 * $expected}]] > 0}] \
        [expr {[model_charge $path [expr {1.0005 * $expected}]] < 0}]
} -result {1 1 1}

test model-null-procedure {model_null interpolates the charges at 0.98 and 1.02} -body {
    set path [params plain [dict create gain 3e6 offset 0 skew 0 drive 1.8]]
    set null [rcref::model_null $image $path $computed]
    lassign [dict get $null charges] low high
    expr {abs([dict get $null found] / ($computed * (0.98 + 0.04 * $low / ($low - $high))) - 1) < 1e-12}
} -result 1

test model-no-file {a missing parameter file fails} -body {
    rcref::model_run $image [file join $model_dir none.params] +mode=null +model_force_hz=16e6
} -returnCodes error -match glob -result {*cannot open*}

test model-no-gain {a missing parameter fails} -body {
    rcref::model_run $image [params nogain [dict create offset 0 skew 0 drive 1.8]] +mode=null +model_force_hz=16e6
} -returnCodes error -match glob -result {*no gain*}

test model-garbled {a garbled DCO line fails} -body {
    set path [params garbled [dict create gain 3e6 offset 0 skew 0 drive 1.8]]
    set channel [open $path a]
    puts $channel "dco_hz 12 1.6e7x"
    close $channel
    rcref::model_run $image $path +mode=null +model_force_hz=16e6
} -returnCodes error -match glob -result {*garbled dco_hz line*}

test model-short-dco {a DCO table short of a code fails} -body {
    set path [params short [dict create gain 3e6 offset 0 skew 0 drive 1.8]]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^dco_hz 700 .*\n} $text ""]
    close $channel
    rcref::model_run $image $path +mode=null +model_force_hz=16e6
} -returnCodes error -match glob -result {*no dco_hz for code 700*}

cleanupTests
