# CPU time of a 2 us whole-circuit transient under several simulator
# settings, two runs at a time. The deck is the production test's high
# run cut short, and each setting prints its transient seconds, accepted
# and rejected time points, and the time of the 20th clock edge. Run by
# make profile, outside CI.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

set dir $env(SIGNOFF_DIR)
set level [expr {[rcref::corner_value vdd] / 2.0}]
set pins [dict create rst_n {0 0 0.1 1} test {0 0 0.1 1} en {0 0 0.15 1} \
    load {0 0 0.6 1 0.9 0} force_alt {0 0}]
set control ".control\nsave v(clk_a)\nrun\nrusage all\n"
append control "meas tran clock_edge when v(clk_a)=$level rise=20\nprint clock_edge\n.endc\n"

# name, options, edits to the deck
set settings {
    before      {reltol=2e-3 bypass=1} {}
    klu         {reltol=2e-3 bypass=1 klu} {}
    loose       {reltol=5e-3 bypass=1 klu} {}
    reltol      {bypass=1} {}
    no_bypass   {reltol=2e-3} {}
    gear        {reltol=2e-3 bypass=1 method=gear} {}
    gear_exact  {method=gear} {}
    gear_klu    {method=gear klu} {}
    step_free   {reltol=2e-3 bypass=1} {".tran 1n 2u 0 10n" ".tran 1n 2u"}
    step_5n     {reltol=2e-3 bypass=1} {".tran 1n 2u 0 10n" ".tran 1n 2u 0 5n"}
    logic_idle  {reltol=2e-3 bypass=1} {"xbuf_clk clk_a 0 0" "xbuf_clk 0 0 0"}
    ring_off    {reltol=2e-3 bypass=1} {}
}

set decks {}
foreach {name options edits} $settings {
    set these $pins
    set this_control $control
    if {$name eq "ring_off"} {
        dict set these en {0 0}
        set this_control ".control\nrun\nrusage all\n.endc\n"
    }
    set deck [rcref::whole_deck "profile, $name" $these 600 2 1 $this_control $options]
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
            puts "edge_ns_$label = [expr {[rcref::figure $log clock_edge] * 1e9}]"
        }
    }
}
