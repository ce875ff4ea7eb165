# Analog supply current of the whole circuit, running or disabled, from a
# transient: usage tclsh benches/current.tcl enabled|disabled
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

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
set control ".control\nsave i(vsupply_a) v(ana_en_a)\nrun\n"
append control "meas tran supply avg i(vsupply_a) $window\n"
append control "meas tran enable max v(ana_en_a) $window\n"
append control "let current_ua = -supply * 1e6\nprint current_ua enable\n.endc\n"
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
    puts "analog_ua = $current"
} else {
    puts "analog_ua = $current"
}
