package provide rcref::flow 1.0

namespace eval rcref {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable flow_results [file join build flow results sky130hd rcref_ctrl base]
    variable flow_reports [file join build flow reports sky130hd rcref_ctrl base]
    variable liberty_dir [file join sky130A libs.ref sky130_fd_sc_hd lib]
}

# A file that make built, by its path under the project's root. The router
# leaves its report empty after a clean route, so only a report may be empty.
proc rcref::built_file {path} {
    variable root
    set full [file join $root $path]
    if {![file isfile $full]} {
        error "no $path: run make first"
    }
    if {[file size $full] == 0 && [file extension $full] ne ".rpt"} {
        error "$path is empty"
    }
    return $full
}

proc rcref::liberty {name} {
    variable liberty_dir
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $liberty_dir sky130_fd_sc_hd__$name.lib]
    if {![file isfile $path]} {
        error "no Liberty $path"
    }
    return $path
}

# a finite decimal number; OpenSTA prints INF where nothing is constrained
proc rcref::is_number {text} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]
}

proc rcref::read_text {path} {
    if {![file isfile $path]} {
        error "no $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# One OpenROAD session on one thread in dir; returns its log. The script's
# last line marks the end, so a session that stops early fails.
proc rcref::openroad_run {dir name script} {
    file mkdir $dir
    set path [file join $dir $name.tcl]
    set channel [open $path w]
    puts $channel $script
    puts $channel "puts \"rcref: end of session\""
    close $channel
    set log [file join $dir $name.log]
    if {[catch {exec openroad -no_init -no_splash -exit -threads 1 $path > $log 2>@1} message]} {
        error "OpenROAD failed in $path: $message"
    }
    set text [read_text $log]
    if {[string first "rcref: end of session" $text] < 0} {
        error "OpenROAD stopped early in $path"
    }
    foreach line [split $text \n] {
        if {[regexp {^(Error|\[ERROR)} $line]} {
            error "OpenROAD reported an error in $path: $line"
        }
    }
    return $text
}

# routed database with its parasitics from OpenRCX, one corner loaded
proc rcref::openroad_load {liberty odb sdc spef} {
    variable root
    set rules [file join $::env(FLOW_HOME) platforms sky130hd rcx_patterns.rules]
    if {![file isfile $rules]} {
        error "no extraction rules $rules"
    }
    return [join [list \
        "read_liberty $liberty" \
        "read_db $odb" \
        "read_sdc [file join $root $sdc]" \
        "set_propagated_clock \[all_clocks\]" \
        "define_process_corner -ext_model_index 0 X" \
        "extract_parasitics -ext_model_file $rules" \
        "write_spef $spef" \
        "read_spef $spef"] \n]
}

# "worst slack max|min X" from report_worst_slack, exactly once
proc rcref::worst_slack {text kind} {
    if {$kind ni {max min}} {
        error "slack kind $kind"
    }
    set found {}
    foreach line [split $text \n] {
        if {[regexp "^worst slack $kind (\\S+)\\s*$" $line -> value]} {
            if {![is_number $value]} {
                error "unparsed slack line: $line"
            }
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] lines of worst $kind slack, not one"
    }
    return [lindex $found 0]
}

proc rcref::least {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    foreach value $values {
        if {![is_number $value]} {
            error "not a number: $value"
        }
    }
    return [tcl::mathfunc::min {*}$values]
}

# Violations in a detailed router report, one entry of three lines each.
# An empty report is a clean route.
proc rcref::route_violations {text} {
    set count 0
    set expect type
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        switch -regexp -- $line {
            {^violation type: \S} {
                if {$expect ne "type"} {
                    error "unparsed route report line: $line"
                }
                incr count
                set expect srcs
            }
            {^\s+srcs:} {
                if {$expect ne "srcs"} {
                    error "unparsed route report line: $line"
                }
                set expect bbox
            }
            {^\s+bbox = \([-0-9.]+, [-0-9.]+\) - \([-0-9.]+, [-0-9.]+\) on Layer \S+$} {
                if {$expect ne "bbox"} {
                    error "unparsed route report line: $line"
                }
                set expect type
            }
            default {
                error "unparsed route report line: $line"
            }
        }
    }
    if {$expect ne "type"} {
        error "route report ends inside an entry"
    }
    return $count
}

# net violations from check_antennas, exactly once
proc rcref::antenna_violations {text} {
    set found [regexp -all -inline -line {ANT-0002\] Found (\d+) net violations} $text]
    if {[llength $found] != 2} {
        error "[expr {[llength $found] / 2}] antenna summaries, not one"
    }
    return [lindex $found 1]
}

# A column (internal, switching, leakage, total) of the Total row of
# report_power, in watts
proc rcref::power_column {text column} {
    set columns {internal switching leakage total}
    set index [lsearch -exact $columns $column]
    if {$index < 0} {
        error "power column $column"
    }
    if {![regexp -line {^Group\s+Internal\s+Switching\s+Leakage\s+Total\s*$} $text]} {
        error "no power table header"
    }
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^Total\s} $line]} {
            set fields [lrange $line 1 end]
            if {[llength $fields] != 5 || ![string match *% [lindex $fields 4]]} {
                error "unparsed power line: $line"
            }
            foreach value [lrange $fields 0 3] {
                if {![is_number $value] || $value < 0} {
                    error "unparsed power line: $line"
                }
            }
            lappend found [lindex $fields $index]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] power totals, not one"
    }
    return [lindex $found 0]
}

# supply current in uA from power in W at the library's supply
proc rcref::current_ua {power volts} {
    if {![is_number $volts] || $volts <= 0} {
        error "supply of $volts V"
    }
    return [expr {$power / $volts * 1e6}]
}
