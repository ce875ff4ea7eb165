# CPU time of a short whole-circuit transient under several simulator
# settings, two runs at a time: usage tclsh benches/profile.tcl STOP_US
# [SETTING ...].
# The deck is the production test's high run cut short, and each setting
# prints its transient seconds, accepted and rejected time points, and the
# mean clock frequency over the last 40 cycles, or fewer in a short run.
# Run by make profile, outside CI.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set dir $env(SIGNOFF_DIR)
set stop_us [lindex $argv 0]
if {![string is double -strict $stop_us] || $stop_us < 2} {
    error "usage: profile.tcl STOP_US, at least 2"
}
set chosen [lrange $argv 1 end]
set level [expr {[rcref::corner_value vdd] / 2.0}]
set pins [dict create rst_n {0 0 0.1 1} test {0 0 0.1 1} en {0 0 0.15 1} \
    load {0 0 0.6 1 0.9 0} force_alt {0 0}]
proc control {name} {
    return ".control\nsave v(clk_a)\nrun\nrusage all\nset wr_singlescale\nset wr_vecnames=0\nwrdata clock_$name.txt v(clk_a)\n.endc\n"
}

# name, options, edits to the deck
set settings {
    before      {reltol=2e-3 bypass=1} {}
    klu         {reltol=2e-3 bypass=1 klu} {}
    loose       {reltol=5e-3 bypass=1 klu} {}
    loose_exact {reltol=5e-3 klu} {}
    reltol      {bypass=1} {}
    no_bypass   {reltol=2e-3} {}
    gear        {reltol=2e-3 bypass=1 method=gear} {}
    gear_exact  {method=gear} {}
    gear_klu    {method=gear klu} {}
    step_free   {reltol=2e-3 bypass=1} {" 0 10n\n" "\n"}
    step_5n     {reltol=2e-3 bypass=1} {" 0 10n\n" " 0 5n\n"}
    step_1n     {reltol=2e-3 bypass=1 klu} {" 0 10n\n" " 0 1n\n"}
    logic_idle  {reltol=2e-3 bypass=1} {"xbuf_clk clk_a 0 0" "xbuf_clk 0 0 0"}
    ring_off    {reltol=2e-3 bypass=1} {}
}

set decks {}
foreach {name options edits} $settings {
    if {[llength $chosen] > 0 && $name ni $chosen} {
        continue
    }
    set these $pins
    if {$name eq "ring_off"} {
        dict set these en {0 0}
    }
    # every setting starts from the 10 ns step cap that the runs first had
    set deck [rcref::whole_deck "profile, $name" $these 600 $stop_us 1 [control $name] $options 10]
    dict set decks profile_$name [string map $edits $deck]
}

foreach {first second} [dict keys $decks] {
    set pair [list $first [dict get $decks $first]]
    if {$second ne ""} {
        lappend pair $second [dict get $decks $second]
    }
    foreach name [dict keys $pair] log [rcref::spice_runs $dir $pair] {
        set label [string range $name 8 end]
        foreach {key pattern} {cpu_s {Transient analysis time} accepted {Accepted timepoints}
                rejected {Rejected timepoints}} {
            if {![regexp "$pattern\\s*=\\s*(\\S+)" $log -> value]} {
                error "no '$pattern' in the log of $name"
            }
            puts "${key}_$label = $value"
        }
        if {$label ne "ring_off"} {
            set rows [rcref::read_columns [file join $dir clock_$label.txt] 2]
            set edges [rcref::rising_edges $rows $level]
            set cycles [expr {min(40, [llength $edges] - 2)}]
            if {$cycles < 10} {
                error "only [llength $edges] clock edges in $name"
            }
            set span [expr {[lindex $edges end] - [lindex $edges end-$cycles]}]
            puts "clock_mhz_$label = [expr {$cycles / $span / 1e6}]"
        }
    }
}
