package provide rcref::measure 1.0

namespace eval rcref {
    namespace export read_columns harmonic_sum square_null zero_crossing \
        bit_mean period_error_pct worst_abs figure test_offset_pct \
        bank_code wake_code_shift crossings shortest_cycle \
        mean_period recentre_jump_pct chain_windows window_mean supply_pct_per_v \
        phase_sum reference_sum reference_null lock_points range_margin_steps \
        node_extremes poly_resistance_ratio dco_spot_codes bank_sums dco_table \
        dco_table_error_pct lock_figures edge_skew integrator_gain
}

# numeric table from ngspice wrdata or a hand-written case
proc rcref::read_columns {path columns} {
    if {![file exists $path]} {
        error "no table $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    set lineno 0
    foreach line [split $text \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "$path:$lineno: expected $columns columns, found [llength $fields]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "$path:$lineno: not a number: $field"
            }
        }
        lappend rows $fields
    }
    if {[llength $rows] == 0} {
        error "$path: no rows"
    }
    return $rows
}

# linear interpolation of H in a table {f re im}, sorted by f
proc rcref::response_at {table f} {
    set first [lindex $table 0 0]
    set last [lindex $table end 0]
    if {$f < $first || $f > $last} {
        error "frequency $f outside the table ($first to $last)"
    }
    set lo 0
    set hi [expr {[llength $table] - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $table $mid 0] <= $f} {
            set lo $mid
        } else {
            set hi $mid
        }
    }
    lassign [lindex $table $lo] f1 re1 im1
    lassign [lindex $table $hi] f2 re2 im2
    if {$f2 == $f1} {
        return [list $re1 $im1]
    }
    set u [expr {($f - $f1) / ($f2 - $f1)}]
    return [list [expr {$re1 + $u * ($re2 - $re1)}] [expr {$im1 + $u * ($im2 - $im1)}]]
}

# Charge per drive period with PHI0 and PHI1 in alternation, up to a
# constant: sum over odd k of cos(k pi/16)/k^2 Re{H(k f) j^k}. The drive is
# high for the first half period and the references are centred a quarter
# period later, one DCO cycle (pi/16) either side.
proc rcref::harmonic_sum {table f {highest 15}} {
    set pi [expr {acos(-1)}]
    set sum 0.0
    for {set k 1} {$k <= $highest} {incr k 2} {
        lassign [response_at $table [expr {$k * $f}]] re im
        if {$k % 4 == 1} {
            set part [expr {-$im}]
        } else {
            set part $im
        }
        set sum [expr {$sum + cos($k * $pi / 16.0) / ($k * $k) * $part}]
    }
    return $sum
}

# Charge per drive period with one reference alone, up to the constant of
# harmonic_sum: sum over odd k of Re{H(k f) j^k exp(j k shift)}/k^2. shift
# is the reference's delay from the quarter-period centre in radians of the
# drive period, -pi/16 for PHI0 and +pi/16 for PHI1, and the mean of those
# two sums is harmonic_sum.
proc rcref::phase_sum {table f shift {highest 15}} {
    if {![string is double -strict $shift]} {
        error "not a phase: $shift"
    }
    set sum 0.0
    for {set k 1} {$k <= $highest} {incr k 2} {
        lassign [response_at $table [expr {$k * $f}]] re im
        if {$k % 4 == 1} {
            set part_re [expr {-$im}]
            set part_im $re
        } else {
            set part_re $im
            set part_im [expr {-$re}]
        }
        set sum [expr {$sum + ($part_re * cos($k * $shift) - $part_im * sin($k * $shift)) / ($k * $k)}]
    }
    return $sum
}

# charge with PHI0 or PHI1 alone, or with the two in alternation
proc rcref::reference_sum {table f reference {highest 15}} {
    set pi [expr {acos(-1)}]
    switch -- $reference {
        alternate {return [harmonic_sum $table $f $highest]}
        phi0 {return [phase_sum $table $f [expr {-$pi / 16.0}] $highest]}
        phi1 {return [phase_sum $table $f [expr {$pi / 16.0}] $highest]}
        default {error "reference must be phi0, phi1 or alternate: $reference"}
    }
}

# zero of reference_sum between lo and hi
proc rcref::reference_null {table lo hi reference {highest 15}} {
    if {!($lo < $hi)} {
        error "empty search range $lo to $hi"
    }
    set slo [reference_sum $table $lo $reference $highest]
    set shi [reference_sum $table $hi $reference $highest]
    if {$slo * $shi > 0} {
        error "no null between $lo and $hi"
    }
    for {set step 0} {$step < 60} {incr step} {
        set mid [expr {0.5 * ($lo + $hi)}]
        set smid [reference_sum $table $mid $reference $highest]
        if {$smid * $slo > 0} {
            set lo $mid
            set slo $smid
        } else {
            set hi $mid
        }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# square-wave null: zero of harmonic_sum between lo and hi
proc rcref::square_null {table lo hi {highest 15}} {
    return [reference_null $table $lo $hi alternate $highest]
}

# zero of the line through two points
proc rcref::zero_crossing {x1 y1 x2 y2} {
    if {$y1 == $y2} {
        error "flat line: no zero crossing"
    }
    return [expr {$x1 - $y1 * ($x2 - $x1) / double($y2 - $y1)}]
}

proc rcref::bit_mean {bits} {
    if {[llength $bits] == 0} {
        error "no decisions"
    }
    set ones 0
    foreach bit $bits {
        if {$bit ne "0" && $bit ne "1"} {
            error "not a decision: $bit"
        }
        incr ones $bit
    }
    return [expr {double($ones) / [llength $bits]}]
}

# Largest period error after t_from against the mean period of the last
# settle_count periods, in percent. edges are rising-edge times. A period
# is the mean over window cycles.
proc rcref::period_error_pct {edges t_from {settle_count 20} {window 1}} {
    set count [llength $edges]
    if {$window < 1} {
        error "window of $window cycles"
    }
    if {$count < $settle_count + $window + 1} {
        error "too few edges ($count) for $settle_count settled periods"
    }
    set previous ""
    foreach t $edges {
        if {$previous ne "" && $t <= $previous} {
            error "edges out of order at $t"
        }
        set previous $t
    }
    set first [lindex $edges end-$settle_count]
    set settled [expr {([lindex $edges end] - $first) / double($settle_count)}]
    set worst 0.0
    set checked 0
    for {set i 0} {$i + $window < $count} {incr i} {
        set t0 [lindex $edges $i]
        if {$t0 < $t_from} {
            continue
        }
        set period [expr {([lindex $edges [expr {$i + $window}]] - $t0) / double($window)}]
        set error [expr {100.0 * abs($period - $settled) / $settled}]
        if {$error > $worst} {
            set worst $error
        }
        incr checked
    }
    if {$checked == 0} {
        error "no period starts after $t_from"
    }
    return $worst
}

# value of largest magnitude, sign kept
proc rcref::worst_abs {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# "name = value" from an ngspice log; the last one printed wins
proc rcref::figure {log name} {
    set value ""
    foreach line [split $log \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $line -> found]} {
            set value $found
        }
    }
    if {$value eq "" || ![string is double -strict $value]} {
        error "no figure $name in the log"
    }
    return $value
}

# Offset of a production-test code from 32 times the null, in percent. The
# high code must land +8 to +12% and the low code -12 to -8%, because a
# code search clamped at an end of the range still splits the means.
proc rcref::test_offset_pct {side frequency null} {
    foreach {name value} [list frequency $frequency null $null] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name is not a positive number: $value"
        }
    }
    switch -- $side {
        high {set low 8.0; set high 12.0}
        low {set low -12.0; set high -8.0}
        default {error "side must be high or low: $side"}
    }
    set offset [expr {100.0 * ($frequency / (32.0 * $null) - 1)}]
    if {$offset < $low || $offset > $high} {
        error "the $side code reached [format %.3f $offset]%, outside $low to $high%"
    }
    return $offset
}

# code on the DCO banks from ten voltages, most significant first
proc rcref::bank_code {levels threshold} {
    if {[llength $levels] != 10} {
        error "expected 10 bank lines, found [llength $levels]"
    }
    set code 0
    foreach v $levels {
        if {![string is double -strict $v]} {
            error "not a number: $v"
        }
        set code [expr {2 * $code + ($v >= $threshold ? 1 : 0)}]
    }
    return $code
}

# Largest code change after a wake, sign kept. rows are {t strobe c3..c0
# f5..f0}. The code before is the last one at or before t_sleep, and the
# code after is read at each of the first count strobes after t_wake.
proc rcref::wake_code_shift {rows threshold t_sleep t_wake count} {
    if {!($t_sleep < $t_wake)} {
        error "sleep at $t_sleep does not precede wake at $t_wake"
    }
    set before ""
    set shifts {}
    set previous_strobe ""
    foreach row $rows {
        if {[llength $row] != 12} {
            error "expected 12 columns, found [llength $row]"
        }
        set t [lindex $row 0]
        set strobe [lindex $row 1]
        set code [bank_code [lrange $row 2 end] $threshold]
        if {$t <= $t_sleep} {
            set before $code
        } elseif {$t > $t_wake && $previous_strobe ne "" && $previous_strobe < $threshold
                && $strobe >= $threshold && [llength $shifts] < $count} {
            lappend shifts [expr {$code - $before}]
        }
        set previous_strobe $strobe
    }
    if {$before eq ""} {
        error "no code before $t_sleep"
    }
    if {[llength $shifts] < $count} {
        error "only [llength $shifts] strobes after wake, $count needed"
    }
    return [worst_abs $shifts]
}

# a row {t v} of a table, later in time than the row before it
proc rcref::table_point {row previous} {
    if {[llength $row] != 2} {
        error "not a time and a value: $row"
    }
    if {$previous ne "" && [lindex $row 0] <= [lindex $previous 0]} {
        error "time out of order at [lindex $row 0]"
    }
}

# rising and falling crossings of level in a table {t v}
proc rcref::crossings {rows level} {
    set rising {}
    set falling {}
    set previous ""
    foreach row $rows {
        table_point $row $previous
        lassign $row t v
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {$v0 < $level && $v >= $level} {
                lappend rising [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
            } elseif {$v0 >= $level && $v < $level} {
                lappend falling [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
            }
        }
        set previous $row
    }
    return [list $rising $falling]
}

# shortest interval between neighbouring edges that ends after t_from
proc rcref::shortest_cycle {edges t_from} {
    set shortest ""
    set previous ""
    foreach t $edges {
        if {$previous ne ""} {
            if {$t <= $previous} {
                error "edges out of order at $t"
            }
            if {$t > $t_from && ($shortest eq "" || $t - $previous < $shortest)} {
                set shortest [expr {$t - $previous}]
            }
        }
        set previous $t
    }
    if {$shortest eq ""} {
        error "no cycle ends after $t_from"
    }
    return $shortest
}

# mean period over the edges that lie from t_start to t_end
proc rcref::mean_period {edges t_start t_end} {
    set inside {}
    foreach t $edges {
        if {$t >= $t_start && $t <= $t_end} {
            lappend inside $t
        }
    }
    if {[llength $inside] < 2} {
        error "fewer than two edges from $t_start to $t_end"
    }
    set first [lindex $inside 0]
    set last [lindex $inside end]
    if {$last <= $first} {
        error "edges out of order from $t_start to $t_end"
    }
    return [expr {($last - $first) / ([llength $inside] - 1.0)}]
}

# Largest frequency jump of a coarse re-centre, in percent. frequency is a
# dict keyed "coarse,fine". Going up, the loop wants (c, high) and gets
# (c + 1, high - shift); going down it wants (c, low) and gets
# (c - 1, low + shift).
proc rcref::recentre_jump_pct {frequency shift high low {top 15}} {
    set worst ""
    for {set coarse 0} {$coarse <= $top} {incr coarse} {
        set pairs {}
        if {$coarse < $top} {
            lappend pairs [list $coarse $high [expr {$coarse + 1}] [expr {$high - $shift}]]
        }
        if {$coarse > 0} {
            lappend pairs [list $coarse $low [expr {$coarse - 1}] [expr {$low + $shift}]]
        }
        foreach pair $pairs {
            lassign $pair c_want f_want c_got f_got
            foreach key [list $c_want,$f_want $c_got,$f_got] {
                if {![dict exists $frequency $key]} {
                    error "no frequency at code $key"
                }
                set value [dict get $frequency $key]
                if {![string is double -strict $value] || [catch {expr {$value > 0}} positive] || !$positive} {
                    error "not a frequency at code $key: $value"
                }
            }
            set jump [expr {100.0 * abs([dict get $frequency $c_got,$f_got] / [dict get $frequency $c_want,$f_want] - 1.0)}]
            if {$worst eq "" || $jump > $worst} {
                set worst $jump
            }
        }
    }
    return $worst
}

# Measuring windows of a code sweep run in one transient. changes holds the
# time at which each code was applied and, last, the time the sweep ended;
# edges are the ring node's rising edges. The first cycle after a change
# blends two codes, so each window starts at the second edge after its
# change and spans measured cycles, which must end before the next change.
proc rcref::chain_windows {changes edges measured} {
    if {![string is integer -strict $measured] || $measured < 1} {
        error "not a cycle count: $measured"
    }
    if {[llength $changes] < 2} {
        error "fewer than two change times"
    }
    foreach list [list $changes $edges] {
        set previous ""
        foreach t $list {
            if {![string is double -strict $t]} {
                error "not a time: $t"
            }
            if {$previous ne "" && $t <= $previous} {
                error "times out of order at $t"
            }
            set previous $t
        }
    }
    set windows {}
    set index 0
    set count [llength $edges]
    for {set code 0} {$code < [llength $changes] - 1} {incr code} {
        set change [lindex $changes $code]
        set next [lindex $changes $code+1]
        while {$index < $count && [lindex $edges $index] <= $change} {
            incr index
        }
        set first [expr {$index + 1}]
        set last [expr {$first + $measured}]
        if {$last >= $count || [lindex $edges $last] >= $next} {
            error "code [expr {$code + 1}]: $measured cycles after the settling cycle do not end before the next change"
        }
        lappend windows [list [lindex $edges $first] [lindex $edges $last]]
    }
    return $windows
}

# mean of a table {t v} from t_start to t_end, trapezoidal, with the ends
# interpolated
proc rcref::window_mean {rows t_start t_end} {
    if {!($t_end > $t_start)} {
        error "empty window $t_start to $t_end"
    }
    if {[llength $rows] < 2 || [lindex $rows 0 0] > $t_start || [lindex $rows end 0] < $t_end} {
        error "the table does not span $t_start to $t_end"
    }
    set area 0.0
    set previous ""
    foreach row $rows {
        table_point $row $previous
        lassign $row t v
        if {$previous ne ""} {
            lassign $previous t0 v0
            set a [expr {max($t0, $t_start)}]
            set b [expr {min($t, $t_end)}]
            if {$b > $a} {
                set slope [expr {($v - $v0) / ($t - $t0)}]
                set va [expr {$v0 + $slope * ($a - $t0)}]
                set vb [expr {$v0 + $slope * ($b - $t0)}]
                set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
            }
            if {$t >= $t_end} {
                break
            }
        }
        set previous $row
    }
    return [expr {$area / ($t_end - $t_start)}]
}

proc rcref::require_positive {name value} {
    if {![string is double -strict $value] || [catch {expr {$value > 0}} positive] || !$positive} {
        error "$name is not a positive number: $value"
    }
}

# Frequencies that the DCO must reach at a corner: 0.9 and 1.1 times 32
# times the computed null for the production test, and the trim target
# carried from 27 C by the ratio of the computed nulls, but only if the
# trim reaches it at 27 C, where it spans 32 times the PHI0 null to 32
# times the PHI1 null. Returns a dict of points, trimmable (1 or 0) and
# reached, the frequency nearest the target that the trim gives at 27 C.
proc rcref::lock_points {null trim_null trim_phi0 trim_phi1 {target 16e6}} {
    foreach name {null trim_null trim_phi0 trim_phi1 target} {
        require_positive $name [set $name]
    }
    set low [expr {32.0 * min($trim_phi0, $trim_phi1)}]
    set high [expr {32.0 * max($trim_phi0, $trim_phi1)}]
    set points [list [expr {0.9 * 32.0 * $null}] [expr {1.1 * 32.0 * $null}]]
    set trimmable [expr {$target >= $low && $target <= $high}]
    if {$trimmable} {
        lappend points [expr {$target * $null / $trim_null}]
    }
    set reached [expr {min(max($target, $low), $high)}]
    return [dict create points $points trimmable $trimmable reached $reached]
}

# Least distance of the points from the ends of the DCO range, each counted
# in the coarse step at its own end: f(1,0) - f(0,0) at the bottom and
# f(15,63) - f(14,63) at the top. A point outside the range gives a
# negative distance. frequency is a dict keyed "coarse,fine", and none of
# its codes may lie outside f(0,0) to f(15,63).
proc rcref::range_margin_steps {frequency points} {
    if {[llength $points] == 0} {
        error "no lock points"
    }
    dict for {code value} $frequency {
        require_positive "frequency at code $code" $value
    }
    foreach code {0,0 1,0 14,63 15,63} {
        if {![dict exists $frequency $code]} {
            error "no frequency at code $code"
        }
    }
    set bottom [dict get $frequency 0,0]
    set top [dict get $frequency 15,63]
    set bottom_step [expr {[dict get $frequency 1,0] - $bottom}]
    set top_step [expr {$top - [dict get $frequency 14,63]}]
    if {$bottom_step <= 0 || $top_step <= 0} {
        error "the coarse steps at the ends of the range are not positive"
    }
    dict for {code value} $frequency {
        if {$value < $bottom || $value > $top} {
            error "code $code lies outside the range from code 0,0 to code 15,63"
        }
    }
    set least ""
    foreach point $points {
        require_positive "lock point" $point
        set margin [expr {min(($point - $bottom) / $bottom_step, ($top - $point) / $top_step)}]
        if {$least eq "" || $margin < $least} {
            set least $margin
        }
    }
    return $least
}

# lowest and highest value in a table {t v ...}, every column after time
proc rcref::node_extremes {rows} {
    if {[llength $rows] == 0} {
        error "no rows"
    }
    set low ""
    set high ""
    foreach row $rows {
        if {[llength $row] < 2} {
            error "not a time and a value: $row"
        }
        foreach value [lrange $row 1 end] {
            if {![string is double -strict $value]} {
                error "not a number: $value"
            }
            if {$low eq "" || $value < $low} {
                set low $value
            }
            if {$high eq "" || $value > $high} {
                set high $value
            }
        }
    }
    return [list $low $high]
}

# A res_high_po body at temp against 27 C, from the kit's tc1 and tc2
# about its tnom of 30 C. The head resistance has no temperature
# coefficient and is left out.
proc rcref::poly_resistance_ratio {temp {reference 27}} {
    foreach value [list $temp $reference] {
        if {![string is double -strict $value]} {
            error "not a temperature: $value"
        }
    }
    set tc1 0.514e-3
    set tc2 1.22e-6
    set hot [expr {$temp - 30.0}]
    set cold [expr {$reference - 30.0}]
    return [expr {(1 + $tc1 * $hot + $tc2 * $hot * $hot) / (1 + $tc1 * $cold + $tc2 * $cold * $cold)}]
}

# Change of a frequency from supply v_low to v_high, in percent of the
# frequency at v_low, per volt
proc rcref::supply_pct_per_v {v_low f_low v_high f_high} {
    foreach value [list $v_low $f_low $v_high $f_high] {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
    }
    if {!($v_high > $v_low)} {
        error "supplies out of order: $v_low and $v_high"
    }
    if {!($f_low > 0) || !($f_high > 0)} {
        error "not a frequency: $f_low or $f_high"
    }
    return [expr {100.0 * ($f_high / $f_low - 1.0) / ($v_high - $v_low)}]
}

# Codes that the DCO table is built from: zero, each bank bit alone, each
# bank full, and every bit set
proc rcref::dco_spot_codes {} {
    set codes {{0 0}}
    foreach bit {1 2 4 8} {
        lappend codes [list $bit 0]
    }
    foreach bit {1 2 4 8 16 32} {
        lappend codes [list 0 $bit]
    }
    lappend codes {15 0} {0 63} {15 63}
    return $codes
}

# sum of the weights of the set bits, and of their products in pairs
proc rcref::bank_sums {weights value} {
    set linear 0.0
    set pairs 0.0
    set bit 0
    foreach weight $weights {
        if {$value & (1 << $bit)} {
            set pairs [expr {$pairs + $linear * $weight}]
            set linear [expr {$linear + $weight}]
        }
        incr bit
    }
    return [list $linear $pairs]
}

# Frequency at every 10-bit code from periods (a dict keyed "coarse,fine")
# at the spot codes. The period is that of code 0,0 plus the change of
# every bank bit that is set, each measured alone, plus terms in the
# products of those changes: between bits of the coarse bank, between bits
# of the fine bank, and between the two banks' totals. Their factors put
# codes 15,0, 0,63 and 15,63 on their measured periods, because the
# changes do not add exactly. Returns 1024 frequencies in code order.
proc rcref::dco_table {periods} {
    foreach code [dco_spot_codes] {
        set key [join $code ,]
        if {![dict exists $periods $key]} {
            error "no period at code $key"
        }
        require_positive "period at code $key" [dict get $periods $key]
    }
    set base [dict get $periods 0,0]
    set coarse_weights [lmap bit {1 2 4 8} {expr {[dict get $periods $bit,0] - $base}}]
    set fine_weights [lmap bit {1 2 4 8 16 32} {expr {[dict get $periods 0,$bit] - $base}}]
    lassign [bank_sums $coarse_weights 15] coarse_full coarse_pairs
    lassign [bank_sums $fine_weights 63] fine_full fine_pairs
    if {$coarse_pairs == 0 || $fine_pairs == 0 || $coarse_full == 0 || $fine_full == 0} {
        error "a bank's bits do not move the period"
    }
    set coarse_factor [expr {([dict get $periods 15,0] - $base - $coarse_full) / $coarse_pairs}]
    set fine_factor [expr {([dict get $periods 0,63] - $base - $fine_full) / $fine_pairs}]
    set cross [expr {([dict get $periods 15,63] - [dict get $periods 15,0] - [dict get $periods 0,63] + $base)
        / ($coarse_full * $fine_full)}]
    set table {}
    for {set code 0} {$code < 1024} {incr code} {
        lassign [bank_sums $coarse_weights [expr {$code >> 6}]] coarse_sum coarse_pair
        lassign [bank_sums $fine_weights [expr {$code & 63}]] fine_sum fine_pair
        set period [expr {$base + $coarse_sum + $fine_sum + $coarse_factor * $coarse_pair
            + $fine_factor * $fine_pair + $cross * $coarse_sum * $fine_sum}]
        if {!($period > 0)} {
            error "the bank weights give no positive period at code [expr {$code >> 6}],[expr {$code & 63}]"
        }
        lappend table [expr {1.0 / $period}]
    }
    return $table
}

# Error of the table against measured periods (dict keyed "coarse,fine"),
# in percent of frequency; the largest in magnitude, sign kept
proc rcref::dco_table_error_pct {table periods} {
    if {[llength $table] != 1024} {
        error "a DCO table has 1024 codes, not [llength $table]"
    }
    if {[dict size $periods] == 0} {
        error "no measured codes"
    }
    set errors {}
    dict for {key period} $periods {
        if {![regexp {^(\d+),(\d+)$} $key -> coarse fine] || $coarse > 15 || $fine > 63} {
            error "no code $key"
        }
        require_positive "period at code $key" $period
        set code [expr {64 * $coarse + $fine}]
        lappend errors [expr {100.0 * ([lindex $table $code] * $period - 1.0)}]
    }
    return [worst_abs $errors]
}

# Lock figures from the decisions of a model run. rows are {t code} at
# every decision after release, in time order; table holds the frequency
# of every code. The settled frequency is the mean over the decisions
# from settle_from on, and the run is locked when every settled decision
# lies within tolerance (a fraction) of it and away from both ends of the
# code range. Lock time is from release to the first decision after which
# every decision stays within tolerance. code_margin is the settled codes'
# least distance from code 0 and code 1023.
proc rcref::lock_figures {rows table release settle_from {tolerance 0.002}} {
    if {[llength $table] != 1024} {
        error "a DCO table has 1024 codes, not [llength $table]"
    }
    foreach name {release settle_from tolerance} {
        if {![string is double -strict [set $name]]} {
            error "$name is not a number: [set $name]"
        }
    }
    set previous ""
    set settled {}
    foreach row $rows {
        if {[llength $row] != 2 || ![string is double -strict [lindex $row 0]]
                || ![string is integer -strict [lindex $row 1]]
                || [lindex $row 1] < 0 || [lindex $row 1] > 1023} {
            error "not a time and a code: $row"
        }
        if {$previous ne "" && [lindex $row 0] <= $previous} {
            error "decisions out of order at [lindex $row 0]"
        }
        set previous [lindex $row 0]
        if {[lindex $row 0] >= $settle_from} {
            lappend settled [lindex $row 1]
        }
    }
    if {[llength $settled] < 16} {
        error "[llength $settled] decisions after $settle_from, 16 needed"
    }
    set sum 0.0
    foreach code $settled {
        set sum [expr {$sum + [lindex $table $code]}]
    }
    set frequency [expr {$sum / [llength $settled]}]
    set low [tcl::mathfunc::min {*}$settled]
    set high [tcl::mathfunc::max {*}$settled]
    set margin [expr {min($low, 1023 - $high)}]

    set lock ""
    set locked 1
    foreach row $rows {
        lassign $row t code
        set outside [expr {abs([lindex $table $code] / $frequency - 1.0) > $tolerance}]
        if {$outside} {
            set lock ""
            if {$t >= $settle_from} {
                set locked 0
            }
        } elseif {$lock eq ""} {
            set lock [expr {$t - $release}]
        }
    }
    if {$margin <= 0} {
        set locked 0
    }
    if {$lock eq ""} {
        set lock [expr {[lindex $rows end 0] - $release}]
    }
    return [dict create frequency $frequency code_margin $margin lock_s $lock locked $locked]
}

# Signed delay of the reference edges after the drive edges, the mean over
# pairs {t_drive t_reference}
proc rcref::edge_skew {pairs} {
    if {[llength $pairs] == 0} {
        error "no edges"
    }
    set sum 0.0
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "not a drive and a reference edge: $pair"
        }
        foreach t $pair {
            if {![string is double -strict $t]} {
                error "not a time: $t"
            }
        }
        set sum [expr {$sum + [lindex $pair 1] - [lindex $pair 0]}]
    }
    return [expr {$sum / [llength $pairs]}]
}

# Integrator gain, d(vod)/dt per volt of input, from the changes of vod
# over seconds with +input and -input applied
proc rcref::integrator_gain {charge_positive charge_negative input seconds} {
    foreach name {charge_positive charge_negative input seconds} {
        if {![string is double -strict [set $name]]} {
            error "$name is not a number: [set $name]"
        }
    }
    require_positive input $input
    require_positive seconds $seconds
    if {$charge_positive == $charge_negative} {
        error "vod moved alike for both signs of the input"
    }
    return [expr {($charge_positive - $charge_negative) / (2.0 * $input * $seconds)}]
}
