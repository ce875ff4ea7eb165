# fine_span_steps is the least, over coarse codes c = 0 to 14, of
# (f(c,63) - f(c,0)) / (f(c+1,0) - f(c,0)), the fine bank's span measured in
# that code's own coarse step. fine_step_pct is the largest relative step
# f(c,k+1)/f(c,k) - 1 over every fine code at the coarse code whose mean
# fine step is largest. recentre_jump_pct is the largest frequency jump of
# the loop's coarse re-centre with the shift of rcref_ctrl.

lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set dir $env(SIGNOFF_DIR)
set half [expr {[rcref::corner_value vdd] / 2.0}]

# re-centre of rcref_ctrl
set shift 36
set fine_high 56
set fine_low 7

# Period from rising edges of n2, smoother than clk for interpolation. The
# ends and re-centre codes take one cycle, the fine sweep two, because one
# cycle moved the largest fine step by 2.5% at tt and the other figures
# by under 0.2%.
set first_edge 2
set last_edge 4
set enable_ns 10
set options "reltol=1e-4 method=gear trtol=1"

# Transient lines for one code. The first run stops at tstop, each later
# one 0.4 periods after the last edge of n2 at the code before it, with 6%
# margin, so neighbouring codes go together; clk rises about a sixth of a
# period after n2.
proc code_run {coarse fine tstop last_edge extra} {
    global half first_edge enable_ns
    set cycles [expr {$last_edge - $first_edge}]
    set text [rcref::dco_code $coarse $fine]
    append text "tran 0.25n $tstop\n"
    append text "meas tran ta when v(xdut.n2)=$half rise=$first_edge\n"
    append text "meas tran tb when v(xdut.n2)=$half rise=$last_edge\n"
    append text "meas tran tc when v(clk)=$half rise=$first_edge\n"
    append text "meas tran td when v(clk)=$half rise=$last_edge\n"
    append text "meas tran iavg avg i(vsupply) from=ta to=tb\n"
    append text "let period = (tb - ta) / $cycles\n"
    append text "let current = -iavg\n"
    append text "let clock_period = (td - tc) / $cycles\n"
    append text "echo row $coarse $fine \$&period \$&current \$&clock_period\n"
    append text $extra
    append text "let tstop = [expr {$enable_ns * 1e-9}] + 1.06 * ($last_edge + 0.4) * period\n"
    return $text
}

# Codes {coarse fine ?extra?} alternate between two ngspice processes that
# run at once. Returns a dict "coarse,fine" -> {period current}, and the logs.
proc sweep {label codes tstop_us last_edge} {
    global dir options
    set parts {{} {}}
    set index 0
    foreach code $codes {
        lset parts [expr {$index % 2}] end+1 $code
        incr index
    }
    set jobs {}
    foreach part {0 1} {
        if {[llength [lindex $parts $part]] == 0} {
            continue
        }
        set control "save v(clk) v(xdut.n2) i(vsupply)\n"
        set stop ${tstop_us}e-6
        foreach code [lindex $parts $part] {
            lassign $code coarse fine extra
            append control [code_run $coarse $fine $stop $last_edge $extra]
            set stop {$&tstop}
        }
        lappend jobs $label$part [rcref::dco_deck "dco sweep $label $part" $options $control]
    }
    set logs [rcref::spice_runs $dir $jobs]

    set table {}
    foreach log $logs {
        foreach {- coarse fine period current clock_period} [regexp -all -inline -line {^row (\d+) (\d+) (\S+) (\S+) (\S+)$} $log] {
            if {![string is double -strict $period] || $period <= 0} {
                error "$label: no period at code $coarse,$fine"
            }
            if {abs($clock_period / $period - 1.0) > 0.01} {
                error "$label: clk does not follow the ring at code $coarse,$fine"
            }
            dict set table $coarse,$fine [list $period $current]
        }
    }
    set unique [lsort -unique [lmap code $codes {join [lrange $code 0 1] ,}]]
    if {[dict size $table] != [llength $unique]} {
        error "$label: [dict size $table] of [llength $unique] codes measured"
    }
    return [list $table $logs]
}

proc frequency {table coarse fine} {
    return [expr {1.0 / [lindex [dict get $table $coarse,$fine] 0]}]
}

# both ends of the fine bank and the re-centre codes at every coarse code
set codes {}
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

# mid code with the period 1 us after enable and the disabled current
set startup "meas tran tw1 when v(clk)=$half rise=1 td=[expr {1e-6 + $enable_ns * 1e-9}]\n"
append startup "meas tran tw2 when v(clk)=$half rise=2 td=[expr {1e-6 + $enable_ns * 1e-9}]\n"
append startup "meas tran tf1 when v(clk)=$half rise=1 td=1.4e-6\n"
append startup "meas tran tf2 when v(clk)=$half rise=2 td=1.4e-6\n"
append startup "let wake_error = 100 * abs((tw2 - tw1) / (tf2 - tf1) - 1)\n"
append startup "meas tran idle avg i(vsupply) from=1e-9 to=[expr {($enable_ns - 1) * 1e-9}]\n"
append startup "let disabled = -idle\n"
append startup "echo wake \$&wake_error \$&disabled\n"

lassign [sweep coarse $codes 0.75 [expr {$first_edge + 1}]] table
lassign [sweep mid [list [list 8 32 $startup]] 1.6 $last_edge] mid_table mid_logs
if {![regexp -line {^wake (\S+) (\S+)$} [join $mid_logs \n] - wake_error disabled]} {
    error "mid: no start-up figures"
}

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
set tstop_us [expr {1.2e6 * ($last_edge + 0.7) / [frequency $table $worst_coarse 0] + 0.01}]
lassign [sweep fine $codes $tstop_us $last_edge] fine_table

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
puts [format "f_mid_mhz = %.4f" [expr {1e-6 * [frequency $mid_table 8 32]}]]
puts [format "f_min_mhz = %.4f" [expr {1e-6 * $f_min}]]
puts [format "f_max_mhz = %.4f" [expr {1e-6 * $f_max}]]
puts [format "range_ratio = %.4f" [expr {$f_max / $f_min}]]
puts [format "current_ua = %.3f" [expr {1e6 * [lindex [dict get $mid_table 8,32] 1]}]]
puts [format "wake_error_pct = %.4f" $wake_error]
puts [format "disabled_na = %.3f" [expr {1e9 * $disabled}]]
