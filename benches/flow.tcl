# Routed rcref_ctrl at the slow and fast corners, one loaded at a time, and
# its routing violations
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::flow

set dir $env(SIGNOFF_DIR)
set odb [rcref::built_file [file join $rcref::flow_results 6_final.odb]]
set drc [rcref::built_file [file join $rcref::flow_reports 5_route_drc.rpt]]

# nearest Liberty to ss at 1.62 V and -40 C, and to ff at 1.98 V and 85 C
# (the SDC sets the 5% derate)
set corners {slow ss_n40C_1v60 fast ff_100C_1v95}

set setup {}
set hold {}
set violations [rcref::route_violations [rcref::read_text $drc]]
foreach {corner library} $corners {
    set script [rcref::openroad_load [rcref::liberty $library] $odb flow/rcref_ctrl.sdc [file join $dir $corner.spef]]
    append script "\nputs {check_setup from here}\ncheck_setup -verbose\nputs {check_setup to here}\n"
    append script "report_worst_slack -max -digits 4\nreport_worst_slack -min -digits 4\n"
    append script "report_checks -path_delay max -digits 3\nreport_checks -path_delay min -digits 3\n"
    if {$corner eq "slow"} {
        append script "check_antennas\n"
    }
    set log [rcref::openroad_run $dir timing_$corner $script]
    # unclocked registers, unconstrained endpoints and loops
    if {![regexp {check_setup from here\n(.*)check_setup to here} $log -> setup_report]} {
        error "$corner: no check_setup report"
    }
    if {[string trim $setup_report] ne ""} {
        error "$corner: check_setup: [string trim $setup_report]"
    }
    lappend setup [rcref::worst_slack $log max]
    lappend hold [rcref::worst_slack $log min]
    if {$corner eq "slow"} {
        incr violations [rcref::antenna_violations $log]
    }
}

puts "setup_slack_ns = [rcref::least $setup]"
puts "hold_slack_ns = [rcref::least $hold]"
puts "violations = $violations"
