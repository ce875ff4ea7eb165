package provide rcref::spice 1.0

namespace eval rcref {
    namespace export spice_run spice_runs spice_header
}

# the header and cells that signoff hands a command bench
proc rcref::spice_header {} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: run this bench through signoff"
        }
    }
    return ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
}

# One deck in batch mode in dir; returns its log.
proc rcref::spice_run {dir name deck} {
    return [lindex [spice_runs $dir [list $name $deck]] 0]
}

# Several decks at once, one ngspice process and one thread each; returns
# their logs in order. Any error line fails the run, because a failed
# measure would otherwise leave an old value.
proc rcref::spice_runs {dir jobs} {
    file mkdir $dir
    set init [open [file join $dir .spiceinit] w]
    puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\nset numdgt=10"
    close $init
    set script ""
    set names {}
    foreach {name deck} $jobs {
        set channel [open [file join $dir $name.sp] w]
        puts $channel $deck
        close $channel
        # user and system seconds of each process go to NAME.cpu
        append script "{ time ngspice -b $name.sp > $name.log 2>&1 ; } 2> $name.cpu & pids=\"\$pids \$!\"\n"
        lappend names $name
    }
    append script "status=0\nfor pid in \$pids; do wait \$pid || status=1; done\nexit \$status\n"
    set here [pwd]
    cd $dir
    set failed [catch {exec bash -c "TIMEFORMAT='%U %S'\npids=\n$script"} message]
    cd $here
    set logs {}
    foreach name $names {
        set path [file join $dir $name.log]
        if {![file exists $path]} {
            error "ngspice left no log for $name"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach line [split $text \n] {
            if {[regexp -nocase {^\s*error|simulation\(s\) aborted|singular matrix|timestep too small} $line]} {
                error "ngspice reported a failure in [file join $dir $name.sp]: [string trim $line]"
            }
        }
        lappend logs $text
    }
    if {$failed} {
        error "ngspice failed in $dir: $message"
    }
    return $logs
}
