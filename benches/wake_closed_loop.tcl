# Closed-loop wake of the whole circuit. A code near 32 times the computed
# null is loaded in test mode, the loop runs, en falls at one of two
# counter phases, Cint is pulled to the rails while the macro sleeps, and
# the code must hold within 2 codes over the first 8 drive periods after
# wake. Run by make wake-closed-loop, outside CI.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set dir $env(SIGNOFF_DIR)
set vdd [rcref::corner_value vdd]
set vddd [rcref::corner_value vddd]
set level [expr {$vddd / 2.0}]

set null [rcref::computed_null $dir]
set code [lindex [rcref::dco_search $dir [list [expr {32 * $null}]]] 0]
set period_us [expr {32e6 / (32 * $null)}]

# Timeline in us. The wake hold after the first enable ends near 4 drive
# periods, so en falls in the sixth period, once with the counter near
# n = 10 and once near n = 26. The precharge ends before the wake.
set t_enable 0.3
set falls [list [expr {$t_enable + 5.3 * $period_us}] [expr {$t_enable + 5.8 * $period_us}]]
set t_precharge [expr {$t_enable + 6.8 * $period_us}]
set t_release [expr {$t_enable + 7.3 * $period_us}]
set t_wake [expr {$t_enable + 7.6 * $period_us}]
set t_stop [expr {$t_wake + 8.0 * $period_us + 0.3}]

set banks {c3_a c2_a c1_a c0_a f5_a f4_a f3_a f2_a f1_a f0_a}
set vectors "v(bit_strobe_a)"
foreach bank $banks {
    append vectors " v($bank)"
}

set jobs {}
foreach phase {a b} t_fall $falls {
    set pins [dict create rst_n {0 0 0.1 1} \
        en [list 0 0 $t_enable 1 $t_fall 0 $t_wake 1] \
        test {0 0 0.05 1 0.9 0} load {0 0 0.6 1 0.8 0} force_alt {0 0}]

    # Cint to the rails through kit switches, op high and on low, while asleep
    set on_level [rcref::pwl [list 0 0 $t_precharge $vddd $t_release 0]]
    set off_level [rcref::pwl [list 0 $vddd $t_precharge 0 $t_release $vddd]]
    set precharge "vpre_n pre_n 0 $on_level\nvpre_p pre_p 0 $off_level\n"
    append precharge "xpre_p xanalog.op pre_p vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    append precharge "xpre_n xanalog.on pre_n 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"

    set control ".control\nsave $vectors v(xanalog.op) v(xanalog.on)\nrun\n"
    append control "meas tran op_v find v(xanalog.op) at=${t_release}u\n"
    append control "meas tran on_v find v(xanalog.on) at=${t_release}u\n"
    append control "let cint_v = op_v - on_v\nprint cint_v\n"
    append control "set wr_singlescale\nset wr_vecnames=0\nwrdata code_$phase.txt $vectors\n.endc\n"
    set deck [rcref::whole_deck "closed-loop wake, phase $phase, code $code" $pins $code $t_stop 1 "$precharge$control"]
    lappend jobs wake_closed_loop_$phase $deck
}
set logs [rcref::spice_runs $dir $jobs]

set worst {}
foreach phase {a b} t_fall $falls log $logs {
    set cint [rcref::figure $log cint_v]
    if {$cint < 0.5 * $vdd} {
        error "Cint was not precharged in phase $phase ($cint V)"
    }
    set rows [rcref::read_columns [file join $dir code_$phase.txt] 12]
    set shift [rcref::wake_code_shift $rows $level [expr {$t_fall * 1e-6}] [expr {$t_wake * 1e-6}] 8]
    puts "cint_${phase}_v = $cint"
    puts "shift_$phase = $shift"
    lappend worst $shift
}
set shift [rcref::worst_abs $worst]
puts "code = $code"
puts "code_shift = $shift"
if {abs($shift) > 2} {
    error "the code moved by $shift after wake"
}
