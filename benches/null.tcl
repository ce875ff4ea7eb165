# Bridge null from the integrator's net charge over 16 drive periods with
# the references forced to alternate, at 0.98 and 1.02 times the computed
# null, against the computed null from the .ac of the same netlist.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set dir $env(SIGNOFF_DIR)
set vdd [rcref::corner_value vdd]
set cycles_per_period 32
set reset_periods 2
set counted_periods 16

# Stimulus for the retiming flops, a DCO cycle ahead of the drive. Inputs
# change between clock edges. Period p uses PHI0 (n = 7 to 22) when even
# and PHI1 (n = 9 to 24) when odd, and chop toggles every two periods.
proc pattern {which periods} {
    set levels {}
    for {set p 0} {$p < $periods} {incr p} {
        set chop [expr {($p / 2) % 2}]
        for {set n 0} {$n < 32} {incr n} {
            if {$p % 2 == 0} {
                set phi [expr {$n >= 7 && $n <= 22}]
            } else {
                set phi [expr {$n >= 9 && $n <= 24}]
            }
            switch $which {
                drv { lappend levels [expr {$n <= 15}] }
                chin { lappend levels [expr {$phi ^ $chop}] }
                chout { lappend levels $chop }
            }
        }
    }
    return $levels
}

proc pwl_cycles {levels vdd} {
    set text "pwl(0 [expr {[lindex $levels 0] * $vdd}]"
    set previous [lindex $levels 0]
    set cycle 0
    foreach level $levels {
        if {$level != $previous} {
            append text " {$cycle*tcyc} [expr {$previous * $vdd}] {$cycle*tcyc+200p} [expr {$level * $vdd}]"
            set previous $level
        }
        incr cycle
    }
    return "$text)"
}

# One netlist for every run, so a seed is one mismatch draw. Only tcyc and
# the control block differ.
set periods [expr {$reset_periods + $counted_periods + 1}]
proc null_deck {tcyc control} {
    global vdd periods reset_periods
    set deck "* bridge null\n[rcref::spice_header]"
    append deck ".param tcyc=$tcyc\n"
    append deck "vsupply vdda 0 $vdd\n"
    append deck "* driver rails carry the .ac stimulus\n"
    append deck "vrail_p rail_p 0 dc $vdd ac 1\nvrail_n rail_n 0 dc 0 ac 1 180\n"
    append deck "vclk clk_s 0 pulse(0 $vdd {tcyc/2} 200p 200p {tcyc/2-200p} {tcyc})\n"
    append deck "rclk clk_s clk_r 1k\nxbuf_clk clk_r 0 0 vdda vdda clk sky130_fd_sc_hd__buf_2\n"
    foreach which {drv chin chout} {
        append deck "v$which ${which}_s 0 [pwl_cycles [pattern $which $periods] $vdd]\n"
        append deck "r$which ${which}_s ${which}_r 1k\n"
        append deck "xbuf_$which ${which}_r 0 0 vdda vdda ${which}_d sky130_fd_sc_hd__buf_2\n"
    }
    set release [expr {$reset_periods * 32 - 8}]
    append deck "vrst rst_s 0 pwl(0 $vdd {$release*tcyc} $vdd {$release*tcyc+200p} 0)\n"
    append deck "rrst rst_s rst_r 1k\nxbuf_rst rst_r 0 0 vdda vdda rst sky130_fd_sc_hd__buf_2\n"
    append deck "ven en 0 $vdd\n"
    append deck "xbias vdda 0 en vcm vcmo ib_int rcref_bias\n"
    append deck "xdriver rail_p rail_n clk en drv_d chin_d chout_d dp dn chin_o chinb_o chout choutb rcref_driver\n"
    append deck "xbridge dp dn vcm ap an 0 rcref_bridge\n"
    append deck "* chopper gates: driven in the transients, parked at vcm for the .ac\n"
    append deck "rdrive_p chin_o chin 1m\nrdrive_n chinb_o chinb 1m\n"
    append deck "rpark_p chin vcm 1t\nrpark_n chinb vcm 1t\n"
    append deck "xintegrator vdda 0 en ib_int vcmo ap an chin chinb chout choutb rst op on rcref_integrator\n"
    append deck "xlatch vdda 0 0 op on dec rcref_latch\n"
    append deck "cwire_ap ap 0 5f\ncwire_an an 0 5f\ncwire_op op 0 5f\ncwire_on on 0 5f\n"
    append deck ".nodeset v(xdriver.qdrv)=$vdd v(xdriver.qchin)=0 v(xdriver.qchout)=0\n"
    # KLU gave the same charge to ten digits at tt and took 18% less CPU
    append deck ".options klu\n$control\n.end\n"
    return $deck
}

# Computed null: gates of the input chopper at vcm open every switch. The
# gates are parked through resistors rather than by offsetting the driven
# level, because the retiming flip-flops can settle in either state at the
# operating point, and at ss one did, closing every switch for the .ac.
set control ".control\nalter rdrive_p = 1t\nalter rdrive_n = 1t\nalter rpark_p = 1m\nalter rpark_n = 1m\n"
append control "op\nlet park_mv = 1e3 * max(abs(v(chin) - v(vcm)), abs(v(chinb) - v(vcm)))\nprint park_mv\n"
append control "ac dec 400 100k 30meg\n"
append control "let hd = (v(ap) - v(an)) / 2\nlet hre = real(hd)\nlet him = imag(hd)\n"
append control "set wr_singlescale\nset wr_vecnames=0\nwrdata ac.txt hre him\n.endc"
set log [rcref::spice_run $dir null_ac [null_deck 60n $control]]
if {[rcref::figure $log park_mv] > 1.0} {
    error "the input chopper's gates were not parked at vcm for the .ac"
}
set rows [rcref::read_columns [file join $dir ac.txt] 3]
set f0 [expr {1.0 / (2 * acos(-1) * 32e3 * 10e-12)}]
set computed [rcref::square_null $rows [expr {0.6 * $f0}] [expr {1.6 * $f0}]]

# the bridge's own null, where the fundamental alone is in phase
set fundamental [rcref::square_null $rows [expr {0.6 * $f0}] [expr {1.6 * $f0}] 1]
lassign [rcref::response_at $rows $fundamental] re im
set fundamental_gain [expr {hypot($re, $im)}]

# net charge over the counted periods, as the change of vod
set t_start [expr {$reset_periods * 32}]
set t_end [expr {($reset_periods + $counted_periods) * 32}]
set jobs {}
foreach ratio {0.98 1.02} {
    set tcyc [expr {1.0 / (32 * $ratio * $computed)}]
    set control ".control\nsave v(op) v(on)\n"
    append control "tran 0.2n [expr {($t_end + 8) * $tcyc}] 0 [expr {$tcyc / 4}]\n"
    append control "let vod = v(op) - v(on)\n"
    append control "meas tran vod_start find vod at=[expr {$t_start * $tcyc}]\n"
    append control "meas tran vod_end find vod at=[expr {$t_end * $tcyc}]\n"
    append control "let charge = vod_end - vod_start\nprint charge\n.endc"
    lappend jobs null_$ratio [null_deck $tcyc $control]
}
set charges {}
foreach log [rcref::spice_runs $dir $jobs] {
    lappend charges [rcref::figure $log charge]
}

set found [expr {$computed * [rcref::zero_crossing 0.98 [lindex $charges 0] 1.02 [lindex $charges 1]]}]
puts "fundamental_khz = [expr {$fundamental / 1e3}]"
puts "fundamental_gain = $fundamental_gain"
puts "computed_khz = [expr {$computed / 1e3}]"
puts "found_khz = [expr {$found / 1e3}]"
puts "vod_low_mv = [expr {1e3 * [lindex $charges 0]}]"
puts "vod_high_mv = [expr {1e3 * [lindex $charges 1]}]"
puts "error_pct = [expr {100.0 * ($found / $computed - 1)}]"
