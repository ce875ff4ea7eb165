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
    # simulator options and largest time step of the whole-circuit runs,
    # which the DCO code search shares
    variable whole_options "reltol=2e-3 bypass=1 klu"
    variable whole_tmax_ns 1
    # DCO benches that resolve a fine step (doc/ci-time.rst)
    variable dco_options "reltol=1e-4 method=gear trtol=1 bypass=1 klu"
    variable dco_tmax_ns 0.25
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
# driver rails carry the stimulus, so its on-resistance is included. The
# response goes to table, and before holds control lines for ahead of the
# .ac.
proc rcref::ac_null_deck {title {extra ""} {table ac.txt} {before ""}} {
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
    append deck ".control\n${before}ac dec 400 100k 30meg\n"
    append deck "let hd = (v(ap) - v(an)) / 2\n"
    append deck "let hre = real(hd)\nlet him = imag(hd)\n"
    append deck "set wr_singlescale\nset wr_vecnames=0\n"
    append deck "wrdata $table hre him\n.endc\n.end\n"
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
# mean of measured cycles. The codes alternate between two chained runs
# that go at once, under the whole-circuit runs' options and step cap. The
# step cap moves the ring's simulated frequency (by about +1% at 1 ns
# against 0.5 ns at tt), so the search must share it for a code to reach
# its target in the whole-circuit run that uses it
# (doc/failures/prodtest-low-code.rst).
proc rcref::dco_frequencies {dir name codes measured} {
    variable whole_options
    variable whole_tmax_ns
    return [lmap entry [dco_chain $dir $name $codes $measured $whole_options $whole_tmax_ns] {
        expr {1.0 / [lindex $entry 0]}
    }]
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
# buffer, each code pin through 1 kohm, a kit buffer and 20 fF on clk.
# control holds the .control lines. The code pins come from sources that
# rcref::dco_code sets, or from the code sequencer compiled as sequence.
proc rcref::dco_deck {title options control {sequence ""}} {
    set vdd [corner_value vdd]
    set vddd [corner_value vddd]
    set pins {c3 c2 c1 c0 f5 f4 f3 f2 f1 f0}
    set deck "* $title\n[spice_header]"
    if {$options ne ""} {
        append deck ".options $options\n"
    }
    append deck "\nvsupply vdda 0 $vdd\nvlogic vddd 0 $vddd\n\n"
    append deck "ven en_s 0 pwl(0 0 10n 0 10.2n $vddd)\n"
    append deck "ren en_s en_r 1k\nxben en_r 0 0 vddd vddd en sky130_fd_sc_hd__buf_2\n"
    foreach pin $pins {
        if {$sequence eq ""} {
            append deck "v$pin ${pin}_s 0 pwl(0 0 1 0)\n"
        }
        append deck "r$pin ${pin}_s $pin 1k\n"
    }
    if {$sequence ne ""} {
        set digital [lmap pin [concat done step $pins] {string cat $pin _d}]
        set driven [concat done step [lmap pin $pins {string cat $pin _s}]]
        append deck "aclk \[clk\] \[clk_d\] clock_adc\n"
        append deck ".model clock_adc adc_bridge(in_low=[expr {$vdd / 2}] in_high=[expr {$vdd / 2}] rise_delay=1p fall_delay=1p)\n"
        append deck "asequence \[clk_d\] \[$digital\] null sequence\n"
        append deck ".model sequence d_cosim(simulation=\"ivlng\" sim_args=\[\"$sequence\"\] delay=10p)\n"
        append deck "acode \[$digital\] \[$driven\] code_dac\n"
        append deck ".model code_dac dac_bridge(out_low=0 out_high=$vddd out_undef=0 input_load=1e-15 t_rise=100p t_fall=100p)\n"
    }
    append deck "\nxdut vdda 0 en $pins clk rcref_dco\n"
    append deck "xload clk 0 0 vddd vddd clk_l sky130_fd_sc_hd__buf_2\ncload clk 0 20f\n\n"
    append deck ".control\n$control.endc\n.end\n"
    return $deck
}

# Code sweep in one transient: benches/cosim/dco_sequence.sv holds the
# first code for a lead-in, then moves the code on at every cycles-th
# rising edge of clk, and the run stops once the last code has had its
# cycles. Each ngspice run gets its own table and image in dir, named after
# it. Returns the deck, which leaves name.txt {t clk n2 supply_current step
# done}.
proc rcref::dco_chain_deck {dir name codes cycles options tmax_ns} {
    variable root
    if {![regexp {^[a-z0-9_]+$} $name]} {
        error "run name $name: lower case only, because ngspice lowers the image path"
    }
    set words {}
    foreach code $codes {
        lassign $code coarse fine
        if {![string is integer -strict $coarse] || ![string is integer -strict $fine]
                || $coarse < 0 || $coarse > 15 || $fine < 0 || $fine > 63} {
            error "no code [join $code ,]"
        }
        lappend words [format %03x [expr {($coarse << 6) | $fine}]]
    }
    set words [linsert $words 0 [lindex $words 0]]
    set channel [open [file join $dir $name.hex] w]
    puts $channel [join $words \n]
    close $channel
    set here [pwd]
    cd $dir
    set failed [catch {exec iverilog -g2012 "-DCODE_TABLE=\"$name.hex\"" \
        -Pdco_sequence.CYCLES=$cycles -Pdco_sequence.LENGTH=[llength $words] \
        -o $name.vvp [file join $root benches cosim dco_sequence.sv]} message]
    cd $here
    if {$failed} {
        error "the code sequencer did not compile: $message"
    }

    # the run's longest length allows 7 MHz, below the slowest code at ss
    set half [expr {[corner_value vdd] / 2.0}]
    set tstop [expr {10e-9 + ([llength $words] * $cycles + 2) / 7e6}]
    set control "save v(clk) v(xdut.n2) v(step) v(done) i(vsupply)\n"
    append control "stop when v(done) > $half\n"
    append control "tran 0.1n $tstop 0 ${tmax_ns}n\n"
    append control "set wr_singlescale\nset wr_vecnames=0\n"
    append control "wrdata $name.txt v(clk) v(xdut.n2) i(vsupply) v(step) v(done)\n"
    return [dco_deck "dco code sweep $name" $options $control $name.vvp]
}

# Periods and supply currents from a chained run, one {period current} for
# each code. clk must follow n2 cycle for cycle.
proc rcref::dco_chain_read {dir name codes measured} {
    set half [expr {[corner_value vdd] / 2.0}]
    # Two time points can print alike in ngspice's ten digits around an
    # event; the later one stands.
    set rows {}
    foreach row [read_columns [file join $dir $name.txt] 6] {
        if {[llength $rows] > 0 && [lindex $row 0] == [lindex $rows end 0]} {
            lset rows end $row
        } else {
            lappend rows $row
        }
    }
    lassign [crossings [lmap row $rows {list [lindex $row 0] [lindex $row 1]}] $half] clock
    lassign [crossings [lmap row $rows {list [lindex $row 0] [lindex $row 2]}] $half] node
    lassign [crossings [lmap row $rows {list [lindex $row 0] [lindex $row 4]}] $half] step_up step_down
    lassign [crossings [lmap row $rows {list [lindex $row 0] [lindex $row 5]}] $half] done
    if {[llength $done] != 1} {
        error "$name: the code sweep did not finish"
    }
    set changes [lsort -real [concat $step_up $step_down]]
    if {[llength $changes] != [llength $codes]} {
        error "$name: [llength $changes] code changes for [llength $codes] codes"
    }
    lappend changes [lindex $done 0]
    set supply [lmap row $rows {list [lindex $row 0] [expr {-[lindex $row 3]}]}]
    set results {}
    foreach window [chain_windows $changes $node $measured] code $codes {
        lassign $window start end
        set inside 0
        foreach t $clock {
            if {$t > $start && $t <= $end} {
                incr inside
            }
        }
        if {$inside != $measured} {
            error "$name: clk does not follow the ring at code [join $code ,]"
        }
        lappend results [list [expr {($end - $start) / $measured}] [window_mean $supply $start $end]]
    }
    return $results
}

# Codes alternate between two chained runs that go at once, each code
# held for a settling cycle and measured cycles after the cycle of its
# change. Returns one {period current} for each code, in order.
proc rcref::dco_chain {dir label codes measured options tmax_ns} {
    set parts {{} {}}
    set index 0
    foreach code $codes {
        lset parts [expr {$index % 2}] end+1 $code
        incr index
    }
    file mkdir $dir
    set jobs {}
    set names {}
    foreach part {0 1} {
        if {[llength [lindex $parts $part]] > 0} {
            lappend jobs $label$part [dco_chain_deck $dir $label$part [lindex $parts $part] [expr {$measured + 2}] $options $tmax_ns]
            lappend names $label$part
        }
    }
    spice_runs $dir $jobs
    set read {}
    foreach name $names part {0 1} {
        lappend read [dco_chain_read $dir $name [lindex $parts $part] $measured]
    }
    set results {}
    for {set index 0} {$index < [llength $codes]} {incr index} {
        lappend results [lindex $read [expr {$index % 2}] [expr {$index / 2}]]
    }
    return $results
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

# Stimulus for the retiming flops from rcref_ctrl itself, in test mode with
# the references forced to alternate (benches/null_stimulus_tb.sv), so that
# the null bench drives the driver as the logic does. Returns a dict of
# drv, chin and chout (one level a DCO cycle, each the input that the
# cycle's rising edge retimes) over periods drive periods, and lag, the
# cycle of the period in which chop moves chin and chout.
proc rcref::logic_stimulus {dir periods} {
    variable root
    file mkdir $dir
    set image [file join $dir null_stimulus.vvp]
    set sources [lmap path {rtl/rcref_ctrl.sv benches/null_stimulus_tb.sv} {
        file join $root $path
    }]
    if {[catch {exec iverilog -g2012 -o $image -s null_stimulus_tb {*}$sources} message]} {
        error "the null stimulus did not compile: $message"
    }
    if {[catch {exec vvp -n $image +periods=[expr {$periods + 4}]} output]} {
        error "the null stimulus run failed: $output"
    }
    return [stimulus_align [split [string trim $output] \n] $periods]
}

# Lines "drv chin chout" of one cycle each, then "done" and whatever the
# simulator prints after it. The stimulus
# starts at a rising drive with chop moving within that period, so chop
# moves in the even periods, as the skew run expects, and at the same cycle
# of every one of them.
proc rcref::stimulus_align {lines periods} {
    set done [lsearch -exact $lines done]
    if {$done < 0} {
        error "the null stimulus has no done line"
    }
    set drv {}
    set chin {}
    set chout {}
    foreach line [lrange $lines 0 [expr {$done - 1}]] {
        if {![regexp {^([01]) ([01]) ([01])$} [string trim $line] -> d i o]} {
            error "garbled null stimulus line: $line"
        }
        lappend drv $d
        lappend chin $i
        lappend chout $o
    }
    set length [expr {32 * $periods}]
    set start ""
    for {set s 1} {$s + 32 < [llength $drv]} {incr s} {
        if {[lindex $drv [expr {$s - 1}]] == 0 && [lindex $drv $s] == 1} {
            for {set j 0} {$j < 32} {incr j} {
                set at [expr {$s + $j}]
                if {[lindex $chout $at] != [lindex $chout [expr {$at - 1}]]} {
                    set start $s
                    set lag $j
                    break
                }
            }
            if {$start ne ""} {
                break
            }
        }
    }
    if {$start eq "" || $start + $length > [llength $drv]} {
        error "the null stimulus holds no $periods periods from a chop edge"
    }
    set drv [lrange $drv $start [expr {$start + $length - 1}]]
    set chin [lrange $chin $start [expr {$start + $length - 1}]]
    set chout [lrange $chout [expr {$start - 1}] [expr {$start + $length - 1}]]

    # half a period high, and chop every second period at the same cycle
    for {set c 0} {$c < $length} {incr c} {
        set n [expr {$c % 32}]
        if {[lindex $drv $c] != ($n < 16)} {
            error "the null stimulus's drive is not high for n = 0 to 15 at cycle $c"
        }
        set moved [expr {[lindex $chout [expr {$c + 1}]] != [lindex $chout $c]}]
        if {$moved != ($n == $lag && ($c / 32) % 2 == 0)} {
            error "the null stimulus's chop does not move every second period at cycle $c"
        }
    }
    return [dict create drv $drv chin $chin chout [lrange $chout 1 end] lag $lag]
}

proc rcref::pwl_cycles {levels vdd} {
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

# Driver, bridge, integrator and latch as the null bench runs them. One
# netlist for every run of a seed, so a seed is one mismatch draw; only
# tcyc and the control block differ. Options (dict): counted_periods,
# reset_periods, chin (chin as the logic drives it, or chop for an input
# chopper that follows the output chopper), and input: bridge (driven
# bridge), tied (bridge inputs at vcm, the driver loaded by a second
# bridge) or source (ap and an driven from vcm by vin_p and vin_n, each
# the source value of the option source, the bridge left out).
proc rcref::null_deck {tcyc control {options {}}} {
    set periods [expr {[dict_or $options reset_periods 2] + [dict_or $options counted_periods 16] + 1}]
    set reset_periods [dict_or $options reset_periods 2]
    set chin [dict_or $options chin chin]
    set stimulus [logic_stimulus $::env(SIGNOFF_DIR) $periods]
    set input [dict_or $options input bridge]
    set vdd [corner_value vdd]
    set deck "* bridge null\n[spice_header]"
    append deck ".param tcyc=$tcyc\n"
    append deck "vsupply vdda 0 $vdd\n"
    append deck "* driver rails carry the .ac stimulus\n"
    append deck "vrail_p rail_p 0 dc $vdd ac 1\nvrail_n rail_n 0 dc 0 ac 1 180\n"
    append deck "vclk clk_s 0 pulse(0 $vdd {tcyc/2} 200p 200p {tcyc/2-200p} {tcyc})\n"
    append deck "rclk clk_s clk_r 1k\nxbuf_clk clk_r 0 0 vdda vdda clk sky130_fd_sc_hd__buf_2\n"
    set patterns [dict create drv drv chin chin chop chout chout chout]
    if {![dict exists $patterns $chin]} {
        error "no pattern $chin"
    }
    foreach which {drv chin chout} pattern [list drv [dict get $patterns $chin] chout] {
        append deck "v$which ${which}_s 0 [pwl_cycles [dict get $stimulus $pattern] $vdd]\n"
        append deck "r$which ${which}_s ${which}_r 1k\n"
        append deck "xbuf_$which ${which}_r 0 0 vdda vdda ${which}_d sky130_fd_sc_hd__buf_2\n"
    }
    set release [expr {$reset_periods * 32 - 8}]
    append deck "vrst rst_s 0 pwl(0 $vdd {$release*tcyc} $vdd {$release*tcyc+200p} 0)\n"
    append deck "rrst rst_s rst_r 1k\nxbuf_rst rst_r 0 0 vdda vdda rst sky130_fd_sc_hd__buf_2\n"
    append deck "ven en 0 $vdd\n"
    append deck "xbias vdda 0 en vcm vcmo ib_int rcref_bias\n"
    append deck "xdriver rail_p rail_n clk en drv_d chin_d chout_d dp dn chin_o chinb_o chout choutb rcref_driver\n"
    switch -- $input {
        bridge { append deck "xbridge dp dn vcm ap an 0 rcref_bridge\n" }
        tied {
            append deck "xbridge vcm vcm vcm ap an 0 rcref_bridge\n"
            append deck "xbridge_load dp dn vcm ap_load an_load 0 rcref_bridge\n"
        }
        source {
            set source [dict get $options source]
            append deck "vin_p ap vcm $source\nvin_n vcm an $source\n"
        }
        default { error "no input $input" }
    }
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

proc rcref::dict_or {options key default} {
    if {[dict exists $options $key]} {
        return [dict get $options $key]
    }
    return $default
}

# control lines of a transient that prints the change of vod from the
# start of period first to the start of period last
proc rcref::charge_control {tcyc first last} {
    set control ".control\nsave v(op) v(on)\n"
    append control "tran 0.2n [expr {($last + 0.25) * 32 * $tcyc}] 0 [expr {$tcyc / 4}]\n"
    append control "let vod = v(op) - v(on)\n"
    append control "meas tran vod_start find vod at=[expr {$first * 32 * $tcyc}]\n"
    append control "meas tran vod_end find vod at=[expr {$last * 32 * $tcyc}]\n"
    append control "let charge = vod_end - vod_start\nprint charge\n.endc"
    return $control
}

# Computed null from the null bench's .ac. The gates of the input chopper
# are parked at vcm through resistors rather than by offsetting the driven
# level, because the retiming flip-flops can settle in either state at the
# operating point, and at ss one did, closing every switch for the .ac.
# Returns a dict of computed, fundamental and fundamental_gain; the table
# is left in dir/ac.txt.
proc rcref::null_ac {dir} {
    set control ".control\nalter rdrive_p = 1t\nalter rdrive_n = 1t\nalter rpark_p = 1m\nalter rpark_n = 1m\n"
    append control "op\nlet park_mv = 1e3 * max(abs(v(chin) - v(vcm)), abs(v(chinb) - v(vcm)))\nprint park_mv\n"
    append control "ac dec 400 100k 30meg\n"
    append control "let hd = (v(ap) - v(an)) / 2\nlet hre = real(hd)\nlet him = imag(hd)\n"
    append control "set wr_singlescale\nset wr_vecnames=0\nwrdata ac.txt hre him\n.endc"
    set log [spice_run $dir null_ac [null_deck 60n $control]]
    if {[figure $log park_mv] > 1.0} {
        error "the input chopper's gates were not parked at vcm for the .ac"
    }
    set rows [read_columns [file join $dir ac.txt] 3]
    set f0 [expr {1.0 / (2 * acos(-1) * 32e3 * 10e-12)}]
    set computed [square_null $rows [expr {0.6 * $f0}] [expr {1.6 * $f0}]]

    # the bridge's own null, where the fundamental alone is in phase
    set fundamental [square_null $rows [expr {0.6 * $f0}] [expr {1.6 * $f0}] 1]
    lassign [response_at $rows $fundamental] re im
    return [dict create computed $computed fundamental $fundamental \
        fundamental_gain [expr {hypot($re, $im)}]]
}

# Transistor null: the integrator's net charge over 16 drive periods with
# the references forced to alternate, at 0.98 and 1.02 times the computed
# null, the two transients at once. Returns a dict of found (the zero of
# the line through the two charges) and charges.
proc rcref::transistor_null {dir computed} {
    set jobs {}
    foreach ratio {0.98 1.02} {
        set tcyc [expr {1.0 / (32 * $ratio * $computed)}]
        lappend jobs null_$ratio [null_deck $tcyc [charge_control $tcyc 2 18]]
    }
    set charges {}
    foreach log [spice_runs $dir $jobs] {
        lappend charges [figure $log charge]
    }
    set found [expr {$computed * [zero_crossing 0.98 [lindex $charges 0] 1.02 [lindex $charges 1]]}]
    return [dict create found $found charges $charges]
}

# Model parameters: scalars is a dict of name and value, bridge the .ac
# table {f re im}, dco the frequency of every code. header lines go first
# as comments.
proc rcref::write_model_params {path header scalars bridge dco} {
    if {[llength $dco] != 1024} {
        error "a DCO table has 1024 codes, not [llength $dco]"
    }
    set channel [open $path w]
    foreach line $header {
        puts $channel "# $line"
    }
    dict for {name value} $scalars {
        puts $channel [format "%s %.9e" $name $value]
    }
    foreach row $bridge {
        puts $channel [format "bridge_h %.9e %.9e %.9e" {*}$row]
    }
    set code 0
    foreach frequency $dco {
        puts $channel [format "dco_hz %d %.9e" $code $frequency]
        incr code
    }
    close $channel
}

# rcref_model with the real rcref_ctrl and benches/model_tb.sv, compiled
# into dir
proc rcref::model_compile {dir} {
    variable root
    file mkdir $dir
    set sources [lmap path {models/rcref_model.sv rtl/rcref_ctrl.sv benches/model_tb.sv} {
        file join $root $path
    }]
    if {[catch {exec iverilog -g2012 -o [file join $dir model.vvp] -s model_tb {*}$sources} message]} {
        error "the model did not compile: $message"
    }
    return [file join $dir model.vvp]
}

# One model run; returns its output. A $fatal or a missing $finish fails.
proc rcref::model_run {image params args} {
    if {[catch {exec vvp -n $image +model_params=$params {*}$args 2>@1} output]} {
        error "the model run failed: $output"
    }
    if {[regexp -line {^(FATAL|ERROR).*$} $output line]} {
        error "the model run failed: $line"
    }
    return $output
}

# Model lock run from code 512 at trim over run_ms milliseconds. Returns
# the lock figures of its last quarter (rcref::lock_figures) with the
# release time and the decisions after it as rows {t code}.
proc rcref::model_lock {image params dco trim run_ms} {
    set output [model_run $image $params +mode=lock +code=512 +trim=$trim +ms=$run_ms]
    if {![regexp -line {^release (\S+)$} $output -> release]} {
        error "the model's lock run printed no release time"
    }
    set rows {}
    foreach {-> t code} [regexp -all -line -inline {^strobe (\S+) (\S+)$} $output] {
        if {$t > $release} {
            lappend rows [list $t $code]
        }
    }
    set lock [lock_figures $rows $dco $release [expr {$release + 0.75e-3 * $run_ms}]]
    dict set lock release $release
    dict set lock rows $rows
    return $lock
}

# model null: net charge over 16 drive periods with forced alternation at
# 0.98 and 1.02 times computed, as for the transistors
proc rcref::model_null {image params computed} {
    set charges {}
    foreach ratio {0.98 1.02} {
        set output [model_run $image $params +mode=null +model_force_hz=[expr {32.0 * $ratio * $computed}]]
        if {![regexp -line {^charge (\S+)$} $output -> charge] || ![string is double -strict $charge]} {
            error "no charge from the model run at $ratio"
        }
        lappend charges $charge
    }
    return [dict create found [expr {$computed * [zero_crossing 0.98 [lindex $charges 0] 1.02 [lindex $charges 1]]}] \
        charges $charges]
}

# Bridge response (v(ap) - v(an)) / (v(dp) - v(dn)) from the open-chopper
# .ac, as rows {f re im}. The driver's retiming flip-flop can settle in
# either state at the operating point whatever its .nodeset, and at tt it
# settles low, which puts dp on the negative rail; the table then carries
# the opposite sign, so the sign of v(dp) - v(dn) at the operating point is
# applied. square_null does not see the sign, but the model does.
proc rcref::bridge_response {dir} {
    set before "op\nlet drive_v = v(dp) - v(dn)\nprint drive_v\n"
    set log [spice_run $dir model_ac [ac_null_deck "model bridge response" "" ac_model.txt $before]]
    set drive [figure $log drive_v]
    set level [expr {0.5 * [corner_value vdd]}]
    if {abs($drive) < $level} {
        error "the driver's outputs were not at the rails for the .ac: v(dp) - v(dn) = $drive"
    }
    set sign [expr {$drive > 0 ? 1.0 : -1.0}]
    return [lmap row [read_columns [file join $dir ac_model.txt] 3] {
        lassign $row f re im
        list $f [expr {$sign * $re}] [expr {$sign * $im}]
    }]
}
