# Supply current of the whole circuit, running or disabled: the analog
# blocks from a transient, the routed logic from OpenROAD. usage tclsh
# benches/current.tcl enabled|disabled
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench
package require rcref::flow

set mode [lindex $argv 0]
if {$mode ni {enabled disabled}} {
    error "usage: current.tcl enabled|disabled"
}
set dir $env(SIGNOFF_DIR)
set vdd [rcref::corner_value vdd]

# Enabled: the loop runs from midscale and the current is averaged over
# four drive periods. Disabled: the circuit runs, en falls, and the current
# is averaged over the last 20 us of a 60 us sleep.
if {$mode eq "enabled"} {
    set t_stop 14.0
    set window "from=6u to=13.5u"
    set en {0 0 0.3 1}
} else {
    set t_stop 70.0
    set window "from=50u to=70u"
    set en {0 0 0.3 1 4.0 0}
}
set pins [dict create rst_n {0 0 0.2 1} en $en test {0 0} load {0 0} force_alt {0 0}]
set control ".control\nsave i(vsupply_a) v(ana_en_a) v(clk_a)\nrun\n"
append control "meas tran supply avg i(vsupply_a) $window\n"
append control "meas tran enable max v(ana_en_a) $window\n"
append control "let current_ua = -supply * 1e6\nprint current_ua enable\n"
# DCO period over 100 cycles from 6 us, for the logic's power
if {$mode eq "enabled"} {
    set half [expr {[rcref::corner_value vddd] / 2.0}]
    append control "meas tran clk_span trig v(clk_a) val=$half td=6u rise=1 targ v(clk_a) val=$half td=6u rise=101\n"
    append control "let period_ns = clk_span / 100 * 1e9\nprint period_ns\n"
}
append control ".endc\n"
# The disabled window holds no clock edge, so reltol = 5e-3 leaves its
# average alone. The enabled average moved by 0.8% under 5e-3 and by
# 2.8% under KLU at tt, so that run keeps the older options.
# Both keep a 200 ns step cap, since an average needs no edge timing.
if {$mode eq "enabled"} {
    set deck [rcref::whole_deck "$mode current" $pins 512 $t_stop 1 $control "reltol=2e-3 bypass=1" 200]
} else {
    set deck [rcref::whole_deck "$mode current" $pins 512 $t_stop 1 $control "reltol=5e-3 bypass=1 klu" 200]
}
set log [rcref::spice_run $dir current_$mode $deck]

set current [rcref::figure $log current_ua]
set enable [rcref::figure $log enable]
if {$mode eq "disabled"} {
    if {$enable > 0.1 * $vdd} {
        error "the analog blocks were still enabled in the window"
    }
}

# routed logic
set odb [rcref::built_file [file join $rcref::flow_results 6_final.odb]]
if {$mode eq "enabled"} {
    # Switching activity comes from a gate-level run of the routed netlist
    # at this run's DCO period, so OpenSTA's default activity at the flow's
    # 25 ns clock never enters the figure.
    set period [rcref::figure $log period_ns]
    set workload [rcref::built_file build/ctrl_power.vvp]
    set vcd [file join $dir ctrl_power.vcd]
    if {[catch {exec vvp -n $workload +period_ns=$period +vcd=$vcd > [file join $dir ctrl_power.log] 2>@1} message]} {
        error "the gate-level workload failed: $message"
    }
    if {![regexp -line {^workload done$} [rcref::read_text [file join $dir ctrl_power.log]]]} {
        error "the gate-level workload stopped early"
    }

    set script [rcref::openroad_load [rcref::liberty tt_025C_1v80] $odb flow/rcref_ctrl.sdc [file join $dir tt.spef]]
    append script "\ncreate_clock -name clk -period $period \[get_ports clk\]\n"
    append script "set_propagated_clock \[all_clocks\]\n"
    append script "read_vcd -scope ctrl_power_tb/dut $vcd\nreport_power -digits 6\n"
    set power_log [rcref::openroad_run $dir power_tt $script]
    if {![regexp -line {^Annotated (\d+) pin activities} $power_log -> annotated] || $annotated == 0} {
        error "no pin activity was read from $vcd"
    }
    if {[regexp -line {^.*vcd period .* differs.*$} $power_log line]} {
        error $line
    }
    set logic [rcref::current_ua [rcref::power_column $power_log total] 1.8]

    puts "# activity: gate-level Icarus run of the routed netlist, loop locked, 64 drive periods, $annotated pins"
    puts "period_ns = $period"
    puts "analog_ua = $current"
    puts "logic_ua = $logic"
    puts "total_ua = [expr {$current + $logic}]"
} else {
    # The kit's nearest Liberty to 1.98 V and 85 C is ff at 1.95 V and 100 C.
    set script "read_liberty [rcref::liberty ff_100C_1v95]\nread_db $odb\nreport_power -digits 6\n"
    set power_log [rcref::openroad_run $dir leakage_ff $script]
    puts "analog_ua = $current"
    puts "logic_leakage_ua = [rcref::current_ua [rcref::power_column $power_log leakage] 1.95]"
}
