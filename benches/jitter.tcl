# Period jitter of the DCO at code 8,32, an estimate from .noise. Each
# ring node's noise comes from a .noise of the ring parked (en low, every
# node held at vdda through its resistor), and each edge moves by that
# noise over the node's slope where the next sense stage switches, taken
# from a transient of the running ring. The kit's poly resistor is a
# behavioural element that ngspice leaves silent in .noise, so the noise
# decks put a plain resistor of the segment's measured value in its place.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench
package require rcref::noise

set dir $env(SIGNOFF_DIR)
set vdd [rcref::corner_value vdd]
set half [expr {$vdd / 2.0}]
set segment "sky130_fd_pr__res_high_po_0p35 l=11.9"

# one resistor segment at 0.1 V
set deck "* poly segment\n[rcref::spice_header]vtest a 0 0.1\nxr a 0 0 $segment\n"
append deck ".control\nop\nlet segment_ohm = -0.1 / i(vtest)\nprint segment_ohm\n.endc\n.end\n"
set segment_ohm [rcref::figure [rcref::spice_run $dir segment $deck] segment_ohm]

# running ring: sense thresholds and node slopes over its last cycle
set senses {n1 s2 n2 s3 n3 s1}
set control "save v(clk) v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.s1) v(xdut.s2) v(xdut.s3)\n[rcref::dco_code 8 32]"
append control "tran 0.02n 1.5u 0 ${rcref::dco_tmax_ns}n\n"
append control "meas tran period trig v(clk) val=$half rise=10 targ v(clk) val=$half rise=20\n"
foreach {node sense} $senses {
    append control "meas tran vt_${node}_up find v(xdut.$node) when v(xdut.$sense)=$half fall=last\n"
    append control "meas tran vt_${node}_down find v(xdut.$node) when v(xdut.$sense)=$half rise=last\n"
}
append control "let period_ns = period / 10 * 1e9\nprint period_ns\n"
foreach {node sense} $senses {
    append control "print vt_${node}_up vt_${node}_down\n"
}
append control "set wr_singlescale\nset wr_vecnames=0\n"
append control "wrdata ring.txt v(xdut.n1) v(xdut.n2) v(xdut.n3)\n"
set jobs [list ring [rcref::dco_deck "dco at 8,32, edges" $rcref::dco_options $control]]

# parked ring, the poly segments as plain resistors
set channel [open $env(SIGNOFF_NETLIST) r]
set netlist [read $channel]
close $channel
set count 0
set plain {}
foreach line [split $netlist \n] {
    if {[regexp "^x(\\S+) (\\S+) (\\S+) \\S+ $segment\\s*(\\$.*)?$" $line -> name a b]} {
        set line "rplain_$name $a $b $segment_ohm"
        incr count
    }
    lappend plain $line
}
if {$count == 0} {
    error "no poly segment found in the netlist"
}
set channel [open [file join $dir plain.spice] w]
puts $channel [join $plain \n]
close $channel
set vddd [rcref::corner_value vddd]
foreach node {n1 n2 n3} {
    set deck "* parked ring, noise at $node\n.include $env(SIGNOFF_HEADER)\n.include plain.spice\n"
    append deck "vsupply vdda 0 dc $vdd ac 1\nvlogic vddd 0 $vddd\nven en 0 0\n"
    foreach pin {c3 c2 c1 c0 f5 f4 f3 f2 f1 f0} {
        append deck "v$pin $pin 0 0\n"
    }
    append deck "xdut vdda 0 en c3 c2 c1 c0 f5 f4 f3 f2 f1 f0 clk rcref_dco\n"
    append deck "xload clk 0 0 vddd vddd clk_l sky130_fd_sc_hd__buf_2\n"
    # KLU breaks .noise, so the default solver stays
    append deck ".control\nop\nprint v(xdut.$node)\nnoise v(xdut.$node) vsupply dec 20 1k 10g\nsetplot noise2\n"
    append deck "let noise_v = onoise_total\nprint noise_v\n.endc\n.end\n"
    lappend jobs noise_$node $deck
}
set logs [rcref::spice_runs $dir $jobs]

# last rising and falling edge of each node at its sense threshold
set ring [lindex $logs 0]
set rows [rcref::read_columns [file join $dir ring.txt] 4]
set edges {}
set column 1
foreach {node sense} $senses log [lrange $logs 1 end] {
    set noise [rcref::figure $log noise_v]
    puts [format "noise_%s_uv = %.2f" $node [expr {1e6 * $noise}]]
    set trace [lmap row $rows {list [lindex $row 0] [lindex $row $column]}]
    foreach edge {up down} {
        set slopes [rcref::crossing_slopes $trace [rcref::figure $ring vt_${node}_$edge]]
        set slope ""
        foreach crossing $slopes {
            if {($edge eq "up") == ([lindex $crossing 1] > 0)} {
                set slope [lindex $crossing 1]
            }
        }
        if {$slope eq ""} {
            error "no $edge edge of $node at its threshold"
        }
        puts [format "slope_%s_%s_v_per_ns = %.4f" $node $edge [expr {1e-9 * $slope}]]
        lappend edges [list $noise $slope]
    }
    incr column
}
set period_ns [rcref::figure $ring period_ns]
set jitter [rcref::timing_jitter $edges]
puts "poly_segments_replaced = $count"
puts [format "segment_kohm = %.3f" [expr {$segment_ohm / 1e3}]]
puts [format "period_ns = %.4f" $period_ns]
puts [format "period_rms_ps = %.3f" [expr {1e12 * $jitter}]]
puts [format "period_rms_ppm = %.2f" [expr {1e6 * $jitter / ($period_ns * 1e-9)}]]
