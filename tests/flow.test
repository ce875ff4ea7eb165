package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::flow

set cases [file join [file dirname [info script]] cases]
proc case {name} {
    return [rcref::read_text [file join $::cases $name]]
}

# slack

test slack-known {slacks of a real session at the slow corner} -body {
    set log [case timing_slow.log]
    list [rcref::worst_slack $log max] [rcref::worst_slack $log min]
} -result {1.1131 0.2472}

test slack-negative {a violated slack keeps its sign} -body {
    rcref::worst_slack "worst slack max -0.5132\nworst slack min 0.0100\n" max
} -result -0.5132

test slack-missing {a log without the slack line fails} -body {
    rcref::worst_slack "worst slack max 1.2\n" min
} -returnCodes error -match glob -result {0 lines of worst min slack*}

test slack-garbled {an unparsed slack fails} -body {
    rcref::worst_slack "worst slack max INF\n" max
} -returnCodes error -match glob -result {unparsed slack line*}

test slack-twice {two slack lines of one kind fail} -body {
    rcref::worst_slack "worst slack max 1.0\nworst slack max 2.0\n" max
} -returnCodes error -match glob -result {2 lines*}

test least-orders {the worse slack wins in either order} -body {
    list [rcref::least {1.25 -0.5}] [rcref::least {-0.5 1.25}] [rcref::least {0.3 0.1}] [rcref::least {0.1 0.3}]
} -result {-0.5 -0.5 0.1 0.1}

test least-empty {no slacks fail} -body {
    rcref::least {}
} -returnCodes error -result {no values}

test least-garbled {a word among slacks fails} -body {
    rcref::least {0.2 INF}
} -returnCodes error -match glob -result {not a number*}

# routing violations

test route-known {a router report after its first pass holds 43 violations} -body {
    rcref::route_violations [case route_drc_43.rpt]
} -result 43

test route-clean {an empty report is a clean route} -body {
    rcref::route_violations ""
} -result 0

test route-garbled {a line out of the entry form fails} -body {
    set text [case route_drc_43.rpt]
    rcref::route_violations [string map {"violation type: Short" "violations: 3"} $text]
} -returnCodes error -match glob -result {unparsed route report line*}

test route-cut {a report cut inside an entry fails} -body {
    set lines [split [string trim [case route_drc_43.rpt]] \n]
    rcref::route_violations [join [lrange $lines 0 end-1] \n]
} -returnCodes error -result {route report ends inside an entry}

test route-missing {a missing report fails} -body {
    rcref::read_text [file join $cases no_such_route.rpt]
} -returnCodes error -match glob -result {no *no_such_route.rpt}

test antenna-twice {two summaries fail} -body {
    rcref::antenna_violations "[case timing_slow.log]\n\[INFO ANT-0002\] Found 3 net violations.\n"
} -returnCodes error -match glob -result {2 antenna summaries*}

test antenna-count {the net count is taken} -body {
    list [rcref::antenna_violations [case timing_slow.log]] \
        [rcref::antenna_violations "\[INFO ANT-0002\] Found 12 net violations.\n"]
} -result {0 12}

test antenna-missing {a session without the summary fails} -body {
    rcref::antenna_violations "worst slack max 1.0\n"
} -returnCodes error -match glob -result {0 antenna summaries*}

# power

test power-known {total and leakage of a real report} -body {
    set text [case power_tt.rpt]
    list [rcref::power_column $text total] [rcref::power_column $text leakage]
} -result {3.539277e-04 1.507014e-09}

test power-current {353.9 uW at 1.8 V is 196.6 uA} -body {
    set ua [rcref::current_ua [rcref::power_column [case power_tt.rpt] total] 1.8]
    expr {abs($ua - 196.63) < 0.01}
} -result 1

test power-garbled {a total row with a word fails} -body {
    rcref::power_column [string map {2.082572e-04 n/a} [case power_tt.rpt]] total
} -returnCodes error -match glob -result {unparsed power line*}

test power-headless {a report without its header fails} -body {
    set lines [split [case power_tt.rpt] \n]
    rcref::power_column [join [lrange $lines 1 end] \n] total
} -returnCodes error -result {no power table header}

test power-empty {an empty report fails} -body {
    rcref::power_column "" total
} -returnCodes error -result {no power table header}

test power-supply {a zero supply fails} -body {
    rcref::current_ua 1e-4 0
} -returnCodes error -match glob -result {supply of 0*}

cleanupTests
