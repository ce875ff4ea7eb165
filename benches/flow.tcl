# Routed rcref_ctrl at the slow and fast corners, one loaded at a time, and
# its routing violations
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::flow

set dir $env(SIGNOFF_DIR)
set odb [rcref::built_file [file join $rcref::flow_results 6_final.odb]]
set drc [rcref::built_file [file join $rcref::flow_reports 5_route_drc.rpt]]

# ss at 1.62 V and -40 C, ff at 1.98 V and 85 C, nearest served
set corners {slow ss_n40C_1v60 fast ff_100C_1v95}

set setup {}
set hold {}
foreach {corner library} $corners {
    set script [rcref::openroad_load [rcref::liberty $library] $odb flow/rcref_ctrl.sdc [file join $dir $corner.spef]]
    append script "\ncheck_setup -verbose\n"
    append script "report_worst_slack -max -digits 4\nreport_worst_slack -min -digits 4\n"
    append script "report_checks -path_delay max -digits 3\nreport_checks -path_delay min -digits 3\n"
    append script "check_antennas\n"
    set log [rcref::openroad_run $dir timing_$corner $script]
    if {[regexp -line {^Warning: There (is|are) \d+ (unconstrained|unclocked).*$} $log line]} {
        error "$corner: $line"
    }
    lappend setup [rcref::worst_slack $log max]
    lappend hold [rcref::worst_slack $log min]
    lappend antennas [rcref::antenna_violations $log]
}

puts "setup_slack_ns = [rcref::least $setup]"
puts "hold_slack_ns = [rcref::least $hold]"
puts "violations = [expr {[rcref::route_violations [rcref::read_text $drc]] + [lindex $antennas 0]}]"
