# fine_span_steps is the least, over coarse codes c = 0 to 14, of
# (f(c,63) - f(c,0)) / (f(c+1,0) - f(c,0)), the fine bank's span measured in
# that code's own coarse step. fine_step_pct is the largest relative step
# f(c,k+1)/f(c,k) - 1 over every fine code at the coarse code whose mean
# fine step is largest.

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_VDDD} {
    if {![info exists env($name)]} {
        puts stderr "$name is not set: run this bench through signoff"
        exit 2
    }
}
set vdd $env(SIGNOFF_VDD)
set vddd $env(SIGNOFF_VDDD)
cd $env(SIGNOFF_DIR)

set init [open .spiceinit w]
puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
close $init

# period is averaged over rising edges of n2, smoother than clk for interpolation
set first_edge 2
set last_edge 4
set enable_ns 10

proc bits {value width} {
    set levels {}
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        lappend levels [expr {($value >> $bit) & 1}]
    }
    return $levels
}

# one deck, one ngspice process, a transient for each code
proc sweep {label codes tstop_us extra} {
    global vdd vddd first_edge last_edge enable_ns env
    set half [expr {$vdd / 2.0}]
    set enable_s [expr {$enable_ns * 1e-9}]

    set deck "dco sweep $label\n"
    append deck ".include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n"
    append deck ".options reltol=1e-4 method=gear trtol=1\n\n"

    append deck "vsupply vdda 0 $vdd\nvlogic vddd 0 $vddd\n\n"

    append deck "* enable through a kit buffer, code through 1 kohm\n"
    append deck "ven en_s 0 pwl(0 0 $enable_s 0 [expr {$enable_s + 0.2e-9}] $vddd)\n"
    append deck "ren en_s en_r 1k\nxben en_r 0 0 vddd vddd en sky130_fd_sc_hd__buf_2\n"
    foreach pin {c3 c2 c1 c0 f5 f4 f3 f2 f1 f0} {
        append deck "v$pin ${pin}_s 0 dc 0\nr$pin ${pin}_s $pin 1k\n"
    }
    append deck "\nxdut vdda 0 en c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 clk rcref_dco\n\n"

    append deck "* clock tree load\n"
    append deck "xload clk 0 0 vddd vddd clk_l sky130_fd_sc_hd__buf_2\ncload clk 0 20f\n\n"

    append deck ".control\nsave v(clk) v(xdut.n2) i(vsupply)\nlet tstop = ${tstop_us}e-6\n"
    foreach code $codes {
        lassign $code coarse fine
        foreach pin {c3 c2 c1 c0} level [bits $coarse 4] {
            append deck "alter v$pin dc = [expr {$level ? $vddd : 0}]\n"
        }
        foreach pin {f5 f4 f3 f2 f1 f0} level [bits $fine 6] {
            append deck "alter v$pin dc = [expr {$level ? $vddd : 0}]\n"
        }
        append deck "tran 0.25n \$&tstop\n"
        append deck "meas tran ta when v(xdut.n2)=$half rise=$first_edge\n"
        append deck "meas tran tb when v(xdut.n2)=$half rise=$last_edge\n"
        append deck "meas tran tc when v(clk)=$half rise=$first_edge\n"
        append deck "meas tran td when v(clk)=$half rise=$last_edge\n"
        append deck "meas tran iavg avg i(vsupply) from=ta to=tb\n"
        append deck "let period = (tb - ta) / [expr {$last_edge - $first_edge}]\n"
        append deck "let current = -iavg\n"
        append deck "let clock_period = (td - tc) / [expr {$last_edge - $first_edge}]\n"
        append deck "echo row $coarse $fine \$&period \$&current \$&clock_period\n"
        append deck "let tstop = $enable_s + 1.2 * ($last_edge + 1.5) * period\n"
        append deck [string map [list @half $half] $extra]
    }
    append deck ".endc\n.end\n"

    set file [open $label.sp w]
    puts $file $deck
    close $file

    if {[catch {exec ngspice -b $label.sp 2>@1} log]} {
        puts stderr $log
        error "ngspice failed on $label.sp"
    }
    set out [open $label.log w]
    puts $out $log
    close $out
    if {[regexp -line {^.*(Error|error:|failed).*$} $log line]} {
        error "$label: $line"
    }

    set table {}
    foreach {- coarse fine period current clock_period} [regexp -all -inline -line {^row (\d+) (\d+) (\S+) (\S+) (\S+)$} $log] {
        if {abs($clock_period / $period - 1.0) > 0.01} {
            error "$label: clk does not follow the ring at code $coarse,$fine"
        }
        dict set table $coarse,$fine [list $period $current]
    }
    if {[dict size $table] != [llength [lsort -unique $codes]]} {
        error "$label: [dict size $table] of [llength $codes] codes measured"
    }
    return [list $table $log]
}

proc frequency {table coarse fine} {
    return [expr {1.0 / [lindex [dict get $table $coarse,$fine] 0]}]
}

# coarse codes at both ends of the fine bank, and mid code with the period 1 us after enable
set codes {}
for {set coarse 0} {$coarse < 16} {incr coarse} {
    lappend codes [list $coarse 0] [list $coarse 63]
}
set startup "meas tran tw1 when v(clk)=@half rise=1 td=[expr {1e-6 + $enable_ns * 1e-9}]\n"
append startup "meas tran tw2 when v(clk)=@half rise=2 td=[expr {1e-6 + $enable_ns * 1e-9}]\n"
append startup "meas tran tf1 when v(clk)=@half rise=1 td=1.4e-6\n"
append startup "meas tran tf2 when v(clk)=@half rise=2 td=1.4e-6\n"
append startup "let wake_error = 100 * abs((tw2 - tw1) / (tf2 - tf1) - 1)\n"
append startup "meas tran idle avg i(vsupply) from=1e-9 to=[expr {($enable_ns - 1) * 1e-9}]\n"
append startup "let disabled = -idle\n"
append startup "echo wake \$&wake_error \$&disabled\n"
lassign [sweep coarse $codes 0.75 ""] table
lassign [sweep mid {{8 32}} 1.6 $startup] mid_table mid_log
if {![regexp -line {^wake (\S+) (\S+)$} $mid_log - wake_error disabled]} {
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
set tstop_us [expr {1.3e6 * ($last_edge + 1.5) / [frequency $table $worst_coarse 0] + 0.01}]
lassign [sweep fine $codes $tstop_us ""] fine_table

# figures
set fine_step 0.0
for {set fine 0} {$fine < 63} {incr fine} {
    set step [expr {100.0 * ([frequency $fine_table $worst_coarse [expr {$fine + 1}]] / [frequency $fine_table $worst_coarse $fine] - 1.0)}]
    if {$step > $fine_step} {
        set fine_step $step
    }
}

set span_least 1e9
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
    lappend boundary $coarse [expr {$f63 / $next}]
    lappend coarse_steps [expr {100.0 * ($next / $f0 - 1.0)}]
}

set f_min 1e12
set f_max 0.0
dict for {code entry} $table {
    set f [expr {1.0 / [lindex $entry 0]}]
    set f_min [expr {min($f_min, $f)}]
    set f_max [expr {max($f_max, $f)}]
}

puts [format "fine_span_steps = %.4f" $span_least]
puts [format "fine_step_pct = %.4f" $fine_step]
puts "fine_sweep_coarse = $worst_coarse"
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
