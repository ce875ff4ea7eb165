# Ring frequency at code 8,32 with vdda and vddd at 1.62, 1.8 and 1.98 V,
# at the corner's process and temperature. supply_pct_per_v is the change
# from 1.62 to 1.98 V against the frequency at 1.62 V, per volt.

lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set dir $env(SIGNOFF_DIR)
set supplies {1.62 1.8 1.98}
set tstop_us 2.5

set jobs {}
foreach supply $supplies {
    set env(SIGNOFF_VDD) $supply
    set env(SIGNOFF_VDDD) $supply
    set name supply_[string map {. p} $supply]
    set control "save v(clk)\n[rcref::dco_code 8 32]"
    append control "tran 0.1n ${tstop_us}u 0 ${rcref::dco_tmax_ns}n\n"
    append control "set wr_singlescale\nset wr_vecnames=0\nwrdata $name.txt v(clk)\n"
    lappend jobs $name [rcref::dco_deck "dco at 8,32, $supply V" $rcref::dco_options $control]
}
rcref::spice_runs $dir $jobs

# mean period over the last 1.5 us of each run
set frequencies {}
foreach supply $supplies {
    set name supply_[string map {. p} $supply]
    set edges [rcref::rising_edges [rcref::read_columns [file join $dir $name.txt] 2] [expr {$supply / 2.0}]]
    set period [rcref::mean_period $edges [expr {($tstop_us - 1.5) * 1e-6}] [expr {$tstop_us * 1e-6}]]
    lappend frequencies [expr {1.0 / $period}]
    puts [format "f_%s_mhz = %.4f" [string map {. ""} $supply] [expr {1e-6 / $period}]]
}
puts [format "supply_pct_per_v = %.3f" [rcref::supply_pct_per_v \
    [lindex $supplies 0] [lindex $frequencies 0] [lindex $supplies end] [lindex $frequencies end]]]
