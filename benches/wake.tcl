# Wake from the disabled DC state: the operating point with en low, the
# logic in reset and so run low, every bias node parked and the ring
# stopped. Two runs start from it at once.
#   period: the DCO alone (rcref::dco_deck), en rising at 10 ns on
#           midscale, the code that rcref_ctrl holds after reset and keeps
#           while disabled (tests/ctrl_wake_tb.sv). Nothing else feeds the
#           ring but vdda and its code pins, so this run needs no more of
#           the circuit. It uses the dco bench's options, because
#           single-cycle periods scatter by a percent at the whole-circuit
#           runs' options.
#   decisions: the whole circuit; en rises, a code near 32 times the
#           computed null is loaded in test mode, the loop is released and
#           16 decisions are read. The bias current 1 us after enable comes
#           from this run too.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set dir $env(SIGNOFF_DIR)
set level [expr {[rcref::corner_value vddd] / 2.0}]

set null [rcref::computed_null $dir]
set code [lindex [rcref::dco_search $dir [list [expr {32 * $null}]]] 0]
set period_us [expr {32e6 / (32 * $null)}]

# timeline in us
set t_enable 0.3
set t_bias [expr {$t_enable + 1.0}]
set t_settle [expr {$t_enable + 4.5}]
# the 16th strobe comes about 0.25 us and 15 periods after enable
set t_decisions_stop [expr {$t_enable + 15.2 * $period_us + 0.7}]
# the DCO alone: enable at 10 ns, eight cycles from 1 us after it, and 24
# settled cycles ending 4 us after it
set t_dco_enable 0.01
set t_period_stop [expr {$t_dco_enable + 4.0}]

set control "save v(clk)\n[rcref::dco_code 8 0]"
append control "tran 0.1n ${t_period_stop}u 0 ${rcref::dco_tmax_ns}n\n"
append control "set wr_singlescale\nset wr_vecnames=0\nwrdata clock.txt v(clk)\n"
set period_deck [rcref::dco_deck "wake, DCO on the kept code" $rcref::dco_options $control]

set control ".control\nsave v(clk_a) v(bit_strobe_a) v(bit_out_a) v(xanalog.xbias.nsrc)\nrun\n"
append control "meas tran bias_early find v(xanalog.xbias.nsrc) at=${t_bias}u\n"
append control "meas tran bias_settled find v(xanalog.xbias.nsrc) at=${t_settle}u\n"
append control "print bias_early bias_settled\n"
append control "set wr_singlescale\nset wr_vecnames=0\n"
append control "wrdata early_clock.txt v(clk_a)\nwrdata bits.txt v(bit_strobe_a) v(bit_out_a)\n.endc\n"
set pins [dict create rst_n {0 0 0.1 1} en [list 0 0 $t_enable 1] \
    test {0 0 0.05 1 0.9 0} load {0 0 0.6 1 0.8 0} force_alt {0 0}]
set decision_deck [rcref::whole_deck "wake, code $code" $pins $code $t_decisions_stop 1 $control]

lassign [rcref::spice_runs $dir [list wake_decisions $decision_deck wake_period $period_deck]] log

# bias current from the voltage on the beta multiplier's resistor
set early [rcref::figure $log bias_early]
set settled [rcref::figure $log bias_settled]
puts "bias_error_pct = [expr {100.0 * abs($early / $settled - 1)}]"

# the ring must be stopped until en rises
set stray 0
foreach t [rcref::rising_edges [rcref::read_columns [file join $dir early_clock.txt] 2] $level] {
    if {$t < $t_enable * 1e-6} {
        incr stray
    }
}
puts "edges_disabled = $stray"
if {$stray > 0} {
    error "the ring ran before en rose ($stray edges)"
}

# Period as the mean of eight cycles, from 1 us after enable to the end of
# the run, against the mean of the last 24 cycles
set edges [rcref::rising_edges [rcref::read_columns [file join $dir clock.txt] 2] $level]
if {[llength $edges] < 40} {
    error "only [llength $edges] clock edges after wake"
}
puts "period_error_pct = [rcref::period_error_pct $edges [expr {($t_dco_enable + 1.0) * 1e-6}] 24 8]"
set settled_period [expr {([lindex $edges end] - [lindex $edges end-24]) / 24.0}]
puts "period_ns = [expr {$settled_period * 1e9}]"

# the first 16 decisions after enable
set bits [lrange [rcref::strobed_bits [rcref::read_columns [file join $dir bits.txt] 3] $level] 0 15]
if {[llength $bits] < 16} {
    error "only [llength $bits] decisions after enable"
}
puts "mod_ones = [expr {round(16 * [rcref::bit_mean $bits])}]"
puts "code = $code"

# A modulator stuck after wake can still give 1 to 15 ones, so the last
# eight decisions must hold both values.
set last [lrange $bits 8 15]
if {"0" ni $last || "1" ni $last} {
    error "the modulator did not restart: last eight decisions $last"
}
