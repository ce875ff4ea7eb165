# production test on the whole circuit: test mode, a code about 10% either
# side of 32 times the computed null, eight drive periods of bit_out
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set dir $env(SIGNOFF_DIR)

# reference and codes
set null [rcref::computed_null $dir]
set targets [list [expr {1.1 * 32 * $null}] [expr {0.9 * 32 * $null}]]
set codes [rcref::dco_search $dir $targets]
set reached {}
puts "null_khz = [expr {$null / 1e3}]"

# Timeline in us: reset, test and enable, a load at 0.6 us, then the
# integrator reset period, one decision that still holds the reset, one
# decision fixed by the reset, and the eight counted decisions. The first
# period after the reset integrates one reference's charge from zero, the
# reference that the decision on the reset integrator chose. Inside the
# density window (0.785 to 1.288 times the null) PHI0's charge is negative
# and PHI1's positive at every frequency, so that decision is set by the
# reference and tells nothing of the frequency
# (failures/prodtest-low-code.rst). The first strobe comes near 0.55 us
# and the last one needed eleven periods later, so the run ends 0.45 us
# and a fifth of a period after it.
# both runs at once
set jobs {}
foreach label {high low} code $codes target $targets {
    set period_us [expr {32e6 / $target}]
    set stop [expr {1.0 + 11.2 * $period_us}]
    set pins [dict create \
        rst_n {0 0 0.1 1} \
        test {0 0 0.1 1} \
        en {0 0 0.15 1} \
        load {0 0 0.6 1 0.9 0} \
        force_alt {0 0}]
    set control ".control\nsave v(bit_strobe_a) v(bit_out_a) v(rst_int_a)\nrun\n"
    append control "set wr_singlescale\nset wr_vecnames=0\n"
    append control "wrdata bits_$label.txt v(bit_strobe_a) v(bit_out_a) v(rst_int_a)\n.endc\n"
    lappend jobs prodtest_$label \
        [rcref::whole_deck "production test, code $code" $pins $code $stop 1 $control]
}
rcref::spice_runs $dir $jobs

foreach label {high low} code $codes {
    set rows [rcref::read_columns [file join $dir bits_$label.txt] 4]
    set level [expr {[rcref::corner_value vddd] / 2.0}]

    # decisions after the integrator reset has ended
    set reset_end ""
    set previous 0
    foreach row $rows {
        lassign $row t strobe bit reset
        if {$previous >= $level && $reset < $level} {
            set reset_end $t
        }
        set previous $reset
    }
    if {$reset_end eq ""} {
        error "no integrator reset seen in the $label run"
    }
    set after {}
    foreach row $rows {
        if {[lindex $row 0] > $reset_end} {
            lappend after [lrange $row 0 2]
        }
    }
    set strobe_rows {}
    foreach row $after {
        lappend strobe_rows [list [lindex $row 0] [lindex $row 1]]
    }
    set strobes [rcref::rising_edges $strobe_rows $level]
    set bits [rcref::strobed_bits $after $level]
    if {[llength $bits] < 10} {
        error "only [llength $bits] decisions after the reset in the $label run"
    }
    set counted [lrange $bits 2 9]

    # DCO frequency from the strobe spacing, 32 cycles apart
    set span [expr {[lindex $strobes 9] - [lindex $strobes 1]}]
    set frequency [expr {32 * 8 / $span}]
    puts "mean_$label = [rcref::bit_mean $counted]"
    puts "offset_${label}_pct = [expr {100.0 * ($frequency / (32 * $null) - 1)}]"
    puts "code_$label = $code"
    dict set reached $label $frequency
}

# each code must have reached 8 to 12% from 32 times the null
foreach label {high low} {
    rcref::test_offset_pct $label [dict get $reached $label] $null
}
