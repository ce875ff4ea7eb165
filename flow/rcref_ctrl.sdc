set period 25.0
create_clock -name clk -period $period [get_ports clk]

# every input driven like the DCO's clock buffer, every output into a
# flip-flop or bank switch across the macro
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and chopper outputs go into the retiming flip-flops of rcref_driver,
# which take them on the next edge of the same DCO clock net. smp clocks the
# latch straight and is held to the same window.
set retimed [get_ports {drv_d chin_d chout_d smp}]
set_output_delay -clock clk -max 2.0 $retimed ;# dfxtp_1 setup under 1.2 ns at ss, and the driver's clock up to 0.8 ns ahead of ours
set_output_delay -clock clk -min -0.5 $retimed ;# dfxtp_1 hold under 0.05 ns, and the driver's clock up to 0.45 ns behind ours

# dec changes only after smp rises and is taken three DCO cycles later; one
# cycle is checked here to avoid a multicycle exception
set_input_delay -clock clk -max 22.0 [get_ports dec] ;# latch resolution under 20 ns, and smp's tree and clock-to-output under 2 ns
set_input_delay -clock clk -min 0.0 [get_ports dec] ;# no credit for the latch or smp's own delay

# Asynchronous inputs pass two-stage synchronisers, or are held while load
# or trim is synchronised (code_in, trim). A quarter period bounds their
# wires, which leaves en a path through to ana_en, and they get no hold
# repair.
set asynchronous {}
foreach port [all_inputs] {
    if {[get_full_name $port] ni {clk dec}} {
        lappend asynchronous $port
    }
}
set_input_delay -clock clk -max [expr {0.25 * $period}] $asynchronous
set_false_path -hold -from $asynchronous

# analog controls and macro outputs, sampled at most once a drive period
set slow_outputs {}
foreach port [all_outputs] {
    if {[get_full_name $port] ni {drv_d chin_d chout_d smp}} {
        lappend slow_outputs $port
    }
}
set_output_delay -clock clk -max [expr {0.5 * $period}] $slow_outputs
set_output_delay -clock clk -min 0.0 $slow_outputs
