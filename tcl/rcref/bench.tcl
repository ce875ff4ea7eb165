package provide rcref::bench 1.0
package require rcref::measure
package require rcref::spice

namespace eval rcref {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable logic_in {clk rst_n en test load force_alt
        code_in9 code_in8 code_in7 code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0 dec}
    variable logic_out {ana_en drv_d chin_d chout_d smp rst_int c3 c2 c1 c0
        f5 f4 f3 f2 f1 f0 bit_out bit_strobe
        code_out9 code_out8 code_out7 code_out6 code_out5 code_out4 code_out3 code_out2 code_out1 code_out0}
    # simulator options and largest time steps of the whole-circuit runs
    # and of the DCO code search
    variable whole_options "reltol=2e-3 bypass=1 klu"
    variable whole_tmax_ns 1
    variable search_tmax_ns 0.5
}

proc rcref::corner_value {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || ![string is double -strict $::env($key)]} {
        error "$key is not set: run this bench through signoff"
    }
    return $::env($key)
}

# PWL text from {time value ...} with 1 ns edges
proc rcref::pwl {points} {
    set text "pwl("
    set previous ""
    foreach {t v} $points {
        if {$previous ne ""} {
            append text " [expr {$t * 1e-6}] $previous"
            set t [expr {$t + 0.001}]
        }
        append text " [expr {$t * 1e-6}] $v"
        set previous $v
    }
    return "$text)"
}

# Whole circuit: rcref_analog on transistors and rcref_ctrl in d_cosim.
# Every logic output reaches the analog cells through a kit buffer, and
# every pin the bench drives comes through 1 kohm into a kit buffer.
# pins: dict of logic input -> list of {time_us level_0_or_1 ...}
proc rcref::whole_deck {title pins code_in tstop_us tstep_ns extra {options ""} {tmax_ns ""}} {
    variable root
    variable whole_options
    variable whole_tmax_ns
    if {$options eq ""} {
        set options $whole_options
    }
    if {$tmax_ns eq ""} {
        set tmax_ns $whole_tmax_ns
    }
    variable logic_in
    variable logic_out
    set vdd [corner_value vdd]
    set vddd [corner_value vddd]

    set deck "* $title\n[spice_header]"
    append deck ".include [file join $root circuits rcref_analog.spice]\n\n"

    append deck "* supplies through 0.5 ohm\n"
    append deck "vsupply_a supply_a 0 $vdd\nrsupply_a supply_a vdda 0.5\n"
    append deck "vsupply_d supply_d 0 $vddd\nrsupply_d supply_d vddd 0.5\n\n"

    append deck "* macro\n"
    append deck "xanalog vdda 0 ana_en_a drv_d_a chin_d_a chout_d_a smp_a rst_int_a"
    append deck " c3_a c2_a c1_a c0_a f5_a f4_a f3_a f2_a f1_a f0_a clk_a dec_a rcref_analog\n\n"

    append deck "* pins driven by the bench\n"
    foreach pin {rst_n en test load force_alt} {
        set points [dict get $pins $pin]
        set levels {}
        foreach {t level} $points {
            lappend levels $t [expr {$level ? $vddd : 0}]
        }
        append deck "v_$pin ${pin}_s 0 [pwl $levels]\nr_$pin ${pin}_s ${pin}_r 1k\n"
        append deck "xbuf_$pin ${pin}_r 0 0 vddd vddd ${pin}_a sky130_fd_sc_hd__buf_2\n"
    }
    # code_in is static during a run
    for {set bit 9} {$bit >= 0} {incr bit -1} {
        set level [expr {($code_in >> $bit) & 1 ? $vddd : 0}]
        append deck "v_code_in$bit code_in${bit}_a 0 $level\n"
    }
    append deck "xbuf_clk clk_a 0 0 vddd vddd clk_l sky130_fd_sc_hd__buf_2\n"
    append deck "xbuf_dec dec_a 0 0 vddd vddd dec_l sky130_fd_sc_hd__buf_2\n\n"

    append deck "* logic\n"
    set analog_in {}
    set digital_in {}
    foreach pin $logic_in {
        if {$pin in {clk dec}} {
            lappend analog_in ${pin}_l
        } else {
            lappend analog_in ${pin}_a
        }
        lappend digital_in ${pin}_d
    }
    # code_out stays digital, every other output is bridged
    set digital_out {}
    set bridged_from {}
    set bridged_out {}
    foreach pin $logic_out {
        lappend digital_out ${pin}_q
        if {![string match code_out* $pin]} {
            lappend bridged_from ${pin}_q
            lappend bridged_out ${pin}_u
        }
    }
    set half [expr {$vddd / 2.0}]
    append deck "aadc \[$analog_in\] \[$digital_in\] logic_adc\n"
    append deck ".model logic_adc adc_bridge(in_low=$half in_high=$half rise_delay=1p fall_delay=1p)\n"
    append deck "actrl \[$digital_in\] \[$digital_out\] null logic\n"
    # ngspice lowers the case of the path, so the logic is linked in the run folder
    set image [file join $root build rcref_ctrl.vvp]
    if {![file exists $image]} {
        error "no $image: run make first"
    }
    set link [file join $::env(SIGNOFF_DIR) rcref_ctrl.vvp]
    file delete $link
    file link -symbolic $link $image
    append deck ".model logic d_cosim(simulation=\"ivlng\" sim_args=\[\"rcref_ctrl.vvp\"\] delay=10p)\n"
    append deck "adac \[$bridged_from\] \[$bridged_out\] logic_dac\n"
    append deck ".model logic_dac dac_bridge(out_low=0 out_high=$vddd out_undef=0 input_load=1e-15 t_rise=100p t_fall=100p)\n"
    foreach pin $logic_out {
        if {![string match code_out* $pin]} {
            append deck "xbuf_$pin ${pin}_u 0 0 vddd vddd ${pin}_a sky130_fd_sc_hd__buf_2\n"
        }
    }
    # Device bypass and reltol = 2e-3 roughly halve the CPU time of these
    # long runs. The ring's edges are timed to the step, so the step is
    # capped at 1 ns: a 10 ns cap put the production-test codes 1.2 to 1.4%
    # off, at no saving (doc/failures/prodtest-code-search.rst).
    append deck "\n.option $options\n"
    append deck ".tran ${tstep_ns}n ${tstop_us}u 0 ${tmax_ns}n\n\n$extra\n.end\n"
    return $deck
}

# rising crossings of level in a two-column table {t v}
proc rcref::rising_edges {rows level} {
    set edges {}
    set previous ""
    foreach row $rows {
        lassign $row t v
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {$v0 < $level && $v >= $level} {
                lappend edges [expr {$t0 + ($level - $v0) * ($t - $t0) / ($v - $v0)}]
            }
        }
        set previous $row
    }
    return $edges
}

# decisions: bit_out a little after each rising strobe
proc rcref::strobed_bits {rows level} {
    set bits {}
    set armed 0
    set previous_strobe 0
    foreach row $rows {
        lassign $row t strobe bit
        if {$previous_strobe < $level && $strobe >= $level} {
            set armed 1
        } elseif {$armed && $strobe < $level} {
            lappend bits [expr {$bit >= $level ? 1 : 0}]
            set armed 0
        }
        set previous_strobe $strobe
    }
    return $bits
}

# Computed square-wave null from the .ac of driver, bridge and the input
# side of the chopper. The input chopper's gates sit at vcm, so every
# switch is open and only the network ahead of the switches is seen. The
# driver rails carry the stimulus, so its on-resistance is included.
proc rcref::ac_null_deck {title {extra ""}} {
    variable root
    set vdd [corner_value vdd]
    set deck "* $title\n[spice_header]"
    append deck "vsupply vdda 0 $vdd\n"
    append deck "vrail_p rail_p 0 dc $vdd ac 1\n"
    append deck "vrail_n rail_n 0 dc 0 ac 1 180\n"
    append deck "ven en 0 $vdd\n"
    append deck "vdrv drv_d 0 $vdd\n"
    append deck "vclk clk 0 0\n"
    append deck "xbias vdda 0 en vcm vcmo ib_int rcref_bias\n"
    append deck "xdriver rail_p rail_n clk en drv_d 0 0 dp dn chin_x chinb_x chout choutb rcref_driver\n"
    append deck "xbridge dp dn vcm ap an 0 rcref_bridge\n"
    append deck "xintegrator vdda 0 en ib_int vcmo ap an vcm vcm chout choutb 0 op on rcref_integrator\n"
    append deck "cwire_ap ap 0 5f\ncwire_an an 0 5f\n"
    append deck ".nodeset v(xdriver.qdrv)=$vdd v(xdriver.qchin)=0 v(xdriver.qchout)=0\n"
    append deck $extra
    append deck ".control\nac dec 400 100k 30meg\n"
    append deck "let hd = (v(ap) - v(an)) / 2\n"
    append deck "let hre = real(hd)\nlet him = imag(hd)\n"
    append deck "set wr_singlescale\nset wr_vecnames=0\n"
    append deck "wrdata ac.txt hre him\n.endc\n.end\n"
    return $deck
}

# null from the .ac table; the search spans every corner of R and C
proc rcref::computed_null {dir} {
    spice_run $dir ac_null [ac_null_deck "computed null"]
    set rows [read_columns [file join $dir ac.txt] 3]
    set f0 [expr {1.0 / (2 * acos(-1) * 32e3 * 10e-12)}]
    return [square_null $rows [expr {0.6 * $f0}] [expr {1.6 * $f0}]]
}

# DCO alone at a list of codes {coarse fine}; frequencies in Hz, each the
# mean of cycles clock cycles from the third rising edge. The codes are
# split over two runs that go at once.
proc rcref::dco_frequencies {dir name codes cycles} {
    set half [expr {([llength $codes] + 1) / 2}]
    set parts [list [lrange $codes 0 $half-1] [lrange $codes $half end]]
    set jobs {}
    set part_names {}
    foreach part $parts suffix {a b} {
        if {[llength $part] > 0} {
            lappend jobs ${name}_$suffix [dco_search_deck $part $cycles]
            lappend part_names $part
        }
    }
    set frequencies {}
    foreach log [spice_runs $dir $jobs] part $part_names {
        for {set i 0} {$i < [llength $part]} {incr i} {
            lappend frequencies [figure $log frequency$i]
        }
    }
    return $frequencies
}

# The search reads the DCO under the whole-circuit runs' options, with the
# step capped at 0.5 ns. A longer step moves the ring's frequency by one to
# several percent and scatters it from cycle to cycle.
proc rcref::dco_search_deck {codes cycles} {
    variable whole_options
    variable search_tmax_ns
    set vdd [corner_value vdd]
    set deck "* dco at [llength $codes] codes\n[spice_header]"
    append deck ".options $whole_options\n"
    append deck "vsupply vdda 0 $vdd\n"
    append deck "ven en_s 0 pwl(0 0 20n 0 21n $vdd)\nren en_s en 1k\n"
    set pins {c3 c2 c1 c0 f5 f4 f3 f2 f1 f0}
    foreach pin $pins {
        append deck "v$pin ${pin}_s 0 0\nr$pin ${pin}_s $pin 1k\n"
    }
    append deck "xdco vdda 0 en $pins clk rcref_dco\n"
    append deck "xload clk 0 0 vdda vdda clk_l sky130_fd_sc_hd__buf_2\n"
    append deck "cload clk 0 20f\n"
    append deck ".control\nsave v(clk)\n"
    set index 0
    foreach code $codes {
        lassign $code coarse fine
        set word [expr {($coarse << 6) | $fine}]
        set bit 9
        foreach pin $pins {
            append deck "alter v$pin dc = [expr {($word >> $bit) & 1 ? $vdd : 0}]\n"
            incr bit -1
        }
        # the last edge comes in time down to 7 MHz, below the slowest code at ss
        set last [expr {3 + $cycles}]
        set stop [expr {0.03 + $last / 7.0}]
        append deck "tran 1n ${stop}u 0 ${search_tmax_ns}n\n"
        append deck "meas tran t_first when v(clk)=[expr {$vdd / 2}] rise=3\n"
        append deck "meas tran t_last when v(clk)=[expr {$vdd / 2}] rise=$last\n"
        append deck "let frequency$index = $cycles / (t_last - t_first)\n"
        append deck "print frequency$index\ndestroy all\n"
        incr index
    }
    append deck ".endc\n.end\n"
    return $deck
}

# Code nearest a target frequency: coarse from a sweep at fine 32 over four
# cycles, then fine from the line through fine 0 and 63 at that coarse
# code, over eight cycles.
proc rcref::dco_search {dir targets} {
    set sweep {}
    for {set coarse 0} {$coarse < 16} {incr coarse} {
        lappend sweep [list $coarse 32]
    }
    set coarse_f [dco_frequencies $dir dco_sweep $sweep 4]
    set ends {}
    set picks {}
    foreach target $targets {
        set best 0
        for {set coarse 0} {$coarse < 16} {incr coarse} {
            if {abs([lindex $coarse_f $coarse] - $target) < abs([lindex $coarse_f $best] - $target)} {
                set best $coarse
            }
        }
        lappend picks $best
        lappend ends [list $best 0] [list $best 63]
    }
    set end_f [dco_frequencies $dir dco_fine $ends 8]
    set codes {}
    foreach target $targets coarse $picks {f_low f_high} $end_f {
        set fine [expr {round(63.0 * ($target - $f_low) / ($f_high - $f_low))}]
        set fine [expr {max(0, min(63, $fine))}]
        lappend codes [expr {($coarse << 6) | $fine}]
    }
    return $codes
}

# DCO alone as the dco benches drive it: enable at 10 ns through a kit
# buffer, each code pin from a source through 1 kohm, a kit buffer and
# 20 fF on clk. control holds the .control lines.
proc rcref::dco_deck {title options control} {
    set vdd [corner_value vdd]
    set vddd [corner_value vddd]
    set deck "* $title\n[spice_header]"
    if {$options ne ""} {
        append deck ".options $options\n"
    }
    append deck "\nvsupply vdda 0 $vdd\nvlogic vddd 0 $vddd\n\n"
    append deck "ven en_s 0 pwl(0 0 10n 0 10.2n $vddd)\n"
    append deck "ren en_s en_r 1k\nxben en_r 0 0 vddd vddd en sky130_fd_sc_hd__buf_2\n"
    foreach pin {c3 c2 c1 c0 f5 f4 f3 f2 f1 f0} {
        append deck "v$pin ${pin}_s 0 pwl(0 0 1 0)\nr$pin ${pin}_s $pin 1k\n"
    }
    append deck "\nxdut vdda 0 en c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 clk rcref_dco\n"
    append deck "xload clk 0 0 vddd vddd clk_l sky130_fd_sc_hd__buf_2\ncload clk 0 20f\n\n"
    append deck ".control\n$control.endc\n.end\n"
    return $deck
}

# alter lines that set the code pins to {coarse fine}, or move them from
# that code to {to_coarse to_fine} over 0.2 ns at t_change
proc rcref::dco_code {coarse fine {to_coarse ""} {to_fine ""} {t_change 0}} {
    set vddd [corner_value vddd]
    if {$to_coarse eq ""} {
        set to_coarse $coarse
        set to_fine $fine
    }
    foreach {c f} [list $coarse $fine $to_coarse $to_fine] {
        if {![string is integer -strict $c] || ![string is integer -strict $f]
                || $c < 0 || $c > 15 || $f < 0 || $f > 63} {
            error "no code $c,$f"
        }
    }
    set word [expr {($coarse << 6) | $fine}]
    set to_word [expr {($to_coarse << 6) | $to_fine}]
    set lines ""
    set bit 9
    foreach pin {c3 c2 c1 c0 f5 f4 f3 f2 f1 f0} {
        set v0 [expr {($word >> $bit) & 1 ? $vddd : 0}]
        set v1 [expr {($to_word >> $bit) & 1 ? $vddd : 0}]
        if {$v0 == $v1} {
            append lines "alter @v$pin\[pwl\] = \[ 0 $v0 1 $v0 \]\n"
        } else {
            append lines "alter @v$pin\[pwl\] = \[ 0 $v0 $t_change $v0 [expr {$t_change + 0.2e-9}] $v1 \]\n"
        }
        incr bit -1
    }
    return $lines
}
