# fine_span_steps is the least, over coarse codes c = 0 to 14, of
# (f(c,63) - f(c,0)) / (f(c+1,0) - f(c,0)), the fine bank's span measured in
# that code's own coarse step. fine_step_pct is the largest relative step
# f(c,k+1)/f(c,k) - 1 over every fine code at the coarse code whose mean
# fine step is largest. recentre_jump_pct is the largest frequency jump of
# the loop's coarse re-centre with the shift of rcref_ctrl.
# range_margin_steps is the least distance of the lock points from the ends
# of the range (rcref::lock_points, rcref::range_margin_steps).

lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set dir $env(SIGNOFF_DIR)

# re-centre of rcref_ctrl
set shift 36
set fine_high 52
set fine_low 11

# One cycle of n2 a code, after a settling cycle, with the codes of each
# sweep chained in two runs (doc/dco-bench.rst).
set measured 1

# codes {coarse fine} -> dict "coarse,fine" -> {period current}
proc sweep {label codes} {
    global dir measured
    set table {}
    foreach code $codes entry [rcref::dco_chain $dir $label $codes $measured \
            $rcref::dco_options $rcref::dco_tmax_ns] {
        dict set table [join $code ,] $entry
    }
    return $table
}

proc frequency {table coarse fine} {
    return [expr {1.0 / [lindex [dict get $table $coarse,$fine] 0]}]
}

# Computed nulls at the corner and at 27 C, where the trim is set, from the
# null bench's .ac. A .temp after the header's own overrides it, while
# .options temp does not. A res_high_po probe in each deck shows that the
# second run is at 27 C.
set corner_temp [rcref::corner_value temp]
set probe "vprobe probe 0 1\nxprobe probe 0 0 sky130_fd_pr__res_high_po w=1.41 l=137.5\n"
set probe_control "op\nlet probe_ohm = -1 / i(vprobe)\nprint probe_ohm\n"
set jobs {}
foreach label {corner trim} temperature [list "" ".temp 27\n"] {
    lappend jobs null_$label [rcref::ac_null_deck "computed null, $label" \
        "$probe$temperature" ac_$label.txt $probe_control]
}
set logs [rcref::spice_runs $dir $jobs]

set probe_ratio [expr {[rcref::figure [lindex $logs 0] probe_ohm] / [rcref::figure [lindex $logs 1] probe_ohm]}]
set expected [rcref::poly_resistance_ratio $corner_temp]
# the probe's head, under 1% of it, has no temperature coefficient
if {abs($probe_ratio - $expected) > 0.02 * abs($expected - 1) + 1e-5} {
    error "the .ac at 27 C did not run at 27 C: res_high_po moved by [format %.5f $probe_ratio] against [format %.5f $expected]"
}

set f0 [expr {1.0 / (2 * acos(-1) * 32e3 * 10e-12)}]
foreach label {corner trim} {
    set rows [rcref::read_columns [file join $dir ac_$label.txt] 3]
    set null($label) [rcref::square_null $rows [expr {0.6 * $f0}] [expr {1.6 * $f0}]]
    foreach reference {phi0 phi1} {
        set null($label,$reference) [rcref::reference_null $rows \
            [expr {0.6 * $null($label)}] [expr {1.6 * $null($label)}] $reference]
    }
}

# both ends of the fine bank and the re-centre codes at every coarse code,
# and midscale
set codes {{8 32}}
for {set coarse 0} {$coarse < 16} {incr coarse} {
    lappend codes [list $coarse 0] [list $coarse 63]
    if {$coarse < 15} {
        lappend codes [list $coarse $fine_high] [list [expr {$coarse + 1}] [expr {$fine_high - $shift}]]
    }
    if {$coarse > 0} {
        lappend codes [list $coarse $fine_low] [list [expr {$coarse - 1}] [expr {$fine_low + $shift}]]
    }
}
set words [lsort -integer -unique [lmap code $codes {expr {[lindex $code 0] * 64 + [lindex $code 1]}}]]
set codes [lmap word $words {list [expr {$word / 64}] [expr {$word % 64}]}]
set table [sweep coarse $codes]

# where the mean fine step is largest
set worst_coarse 0
set worst_mean 0.0
for {set coarse 0} {$coarse < 16} {incr coarse} {
    set mean [expr {[frequency $table $coarse 63] / [frequency $table $coarse 0] - 1.0}]
    if {$mean > $worst_mean} {
        set worst_mean $mean
        set worst_coarse $coarse
    }
}

set codes {}
for {set fine 0} {$fine < 64} {incr fine} {
    lappend codes [list $worst_coarse $fine]
}
set fine_table [sweep fine $codes]

# figures
set fine_step 0.0
for {set fine 0} {$fine < 63} {incr fine} {
    set step [expr {100.0 * ([frequency $fine_table $worst_coarse [expr {$fine + 1}]] / [frequency $fine_table $worst_coarse $fine] - 1.0)}]
    if {$step > $fine_step} {
        set fine_step $step
    }
}

set span_least 1e9
set spans {}
set boundary {}
set coarse_steps {}
for {set coarse 0} {$coarse < 15} {incr coarse} {
    set f0 [frequency $table $coarse 0]
    set f63 [frequency $table $coarse 63]
    set next [frequency $table [expr {$coarse + 1}] 0]
    set span [expr {($f63 - $f0) / ($next - $f0)}]
    if {$span < $span_least} {
        set span_least $span
    }
    lappend spans $coarse $span
    lappend boundary $coarse [expr {$f63 / $next}]
    lappend coarse_steps [expr {100.0 * ($next / $f0 - 1.0)}]
}

set frequencies {}
dict for {code entry} $table {
    dict set frequencies $code [expr {1.0 / [lindex $entry 0]}]
}
set recentre_jump [rcref::recentre_jump_pct $frequencies $shift $fine_high $fine_low]

set f_min [tcl::mathfunc::min {*}[dict values $frequencies]]
set f_max [tcl::mathfunc::max {*}[dict values $frequencies]]

set lock [rcref::lock_points $null(corner) $null(trim) $null(trim,phi0) $null(trim,phi1)]
set range_margin [rcref::range_margin_steps $frequencies [dict get $lock points]]

puts [format "fine_span_steps = %.4f" $span_least]
puts [format "fine_step_pct = %.4f" $fine_step]
puts [format "recentre_jump_pct = %.4f" $recentre_jump]
puts "fine_sweep_coarse = $worst_coarse"
foreach {coarse span} $spans {
    puts [format "coarse_to_fine_c%d = %.2f" $coarse [expr {63.0 / $span}]]
}
foreach {coarse ratio} $boundary {
    puts [format "boundary_ratio_c%d = %.5f" $coarse $ratio]
}
puts [format "coarse_step_min_pct = %.3f" [tcl::mathfunc::min {*}$coarse_steps]]
puts [format "coarse_step_max_pct = %.3f" [tcl::mathfunc::max {*}$coarse_steps]]
puts [format "f_mid_mhz = %.4f" [expr {1e-6 * [frequency $table 8 32]}]]
puts [format "f_min_mhz = %.4f" [expr {1e-6 * $f_min}]]
puts [format "f_max_mhz = %.4f" [expr {1e-6 * $f_max}]]
puts [format "range_ratio = %.4f" [expr {$f_max / $f_min}]]
puts [format "current_ua = %.3f" [expr {1e6 * [lindex [dict get $table 8,32] 1]}]]
puts [format "tracking_pct = %.3f" [expr {100.0 * ([frequency $table 8 32] / (32.0 * $null(corner)) - 1.0)}]]
puts [format "range_margin_steps = %.3f" $range_margin]
lassign [dict get $lock points] lock_low lock_high lock_trim
puts [format "lock_low_mhz = %.4f" [expr {1e-6 * $lock_low}]]
puts [format "lock_high_mhz = %.4f" [expr {1e-6 * $lock_high}]]
if {[dict get $lock trimmable]} {
    puts [format "lock_trim_mhz = %.4f" [expr {1e-6 * $lock_trim}]]
}
puts "trimmable = [dict get $lock trimmable]"
puts [format "trim_nearest_mhz = %.4f" [expr {1e-6 * [dict get $lock reached]}]]
foreach label {corner trim} suffix {"" _27c} {
    puts [format "null%s_khz = %.3f" $suffix [expr {1e-3 * $null($label)}]]
    foreach reference {phi0 phi1} {
        puts [format "null_%s%s_khz = %.3f" $reference $suffix [expr {1e-3 * $null($label,$reference)}]]
        puts [format "window_%s_ratio%s = %.4f" $reference $suffix [expr {$null($label,$reference) / $null($label)}]]
    }
}
puts [format "probe_ratio_27c = %.5f" $probe_ratio]
