# Start-up and wake of the whole circuit. The supplies rise on a zero
# state, the bias starts, a code near 32 times the computed null is loaded
# in test mode and the loop is released. en then falls, the circuit sleeps
# for 1 ms and wakes on the retained code.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set dir $env(SIGNOFF_DIR)
set vdd [rcref::corner_value vdd]
set level [expr {[rcref::corner_value vddd] / 2.0}]

set null [rcref::computed_null $dir]
set code [lindex [rcref::dco_search $dir [list [expr {32 * $null}]]] 0]
set period_us [expr {32e6 / (32 * $null)}]

# timeline in us
set t_enable 0.5
set t_bias [expr {$t_enable + 1.0}]
set t_release 2.5
set t_sleep 3.0
set t_wake [expr {$t_sleep + 1000.0}]
set t_stop [expr {$t_wake + 18 * $period_us + 1.0}]

set pins [dict create \
    rst_n {0 0 0.3 1} \
    en [list 0 0 $t_enable 1 $t_sleep 0 $t_wake 1] \
    test [list 0 0 0.3 1 $t_release 0] \
    load {0 0 0.9 1 1.2 0} \
    force_alt {0 0}]

# the supplies ramp from zero with every node at zero
set control ".control\nsave v(clk_a) v(bit_strobe_a) v(bit_out_a) v(xanalog.xbias.nsrc)\nrun\n"
append control "meas tran bias_early find v(xanalog.xbias.nsrc) at=${t_bias}u\n"
append control "meas tran bias_settled find v(xanalog.xbias.nsrc) at=[expr {$t_sleep - 0.2}]u\n"
append control "print bias_early bias_settled\n"
append control "set wr_singlescale\nset wr_vecnames=0\n"
append control "wrdata clock.txt v(clk_a)\n"
append control "wrdata bits.txt v(bit_strobe_a) v(bit_out_a)\n.endc\n"
set deck [rcref::whole_deck "wake, code $code" $pins $code $t_stop 1 $control]
set deck [string map [list \
    "vsupply_a supply_a 0 $vdd" "vsupply_a supply_a 0 pwl(0 0 50n $vdd)" \
    "vsupply_d supply_d 0 $vdd" "vsupply_d supply_d 0 pwl(0 0 50n $vdd)" \
    ".tran 1n ${t_stop}u 0 10n" ".tran 1n ${t_stop}u 0 10n uic"] $deck]
set log [rcref::spice_run $dir wake $deck]

# bias current from the voltage on the beta multiplier's resistor
set early [rcref::figure $log bias_early]
set settled [rcref::figure $log bias_settled]
puts "bias_error_pct = [expr {100.0 * abs($early / $settled - 1)}]"

# the ring must have stopped during the sleep
set edges [rcref::rising_edges [rcref::read_columns [file join $dir clock.txt] 2] $level]
set asleep 0
foreach t $edges {
    if {$t > ($t_sleep + 2 * $period_us + 0.5) * 1e-6 && $t < $t_wake * 1e-6} {
        incr asleep
    }
}
puts "edges_asleep = $asleep"
if {$asleep > 0} {
    error "the ring ran on during the sleep ($asleep edges)"
}

# period error from 1 us after wake, while the loop still holds the code
set held {}
foreach t $edges {
    if {$t > $t_wake * 1e-6 && $t < ($t_wake + 3.5 * $period_us) * 1e-6} {
        lappend held $t
    }
}
puts "period_error_pct = [rcref::period_error_pct $held [expr {($t_wake + 1.0) * 1e-6}] 20]"

# the first 16 decisions after wake
set after {}
foreach row [rcref::read_columns [file join $dir bits.txt] 3] {
    if {[lindex $row 0] > $t_wake * 1e-6} {
        lappend after $row
    }
}
set bits [lrange [rcref::strobed_bits $after $level] 0 15]
if {[llength $bits] < 16} {
    error "only [llength $bits] decisions after wake"
}
set ones [expr {[join $bits +]}]
puts "mod_ones = $ones"
puts "code = $code"

# A modulator stuck after wake can still give 1 to 15 ones, so the last
# eight decisions must hold both values.
set last [lrange $bits 8 15]
if {"0" ni $last || "1" ni $last} {
    error "the modulator did not restart: last eight decisions $last"
}
