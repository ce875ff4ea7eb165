package provide rcref::logic 1.0

namespace eval rcref {
    namespace export icarus vvp_start vvp_finish count testbench_failures scaled_params
}

# Compiles sources (relative to the project's root) with Icarus into
# dir/name.vvp and returns that path.
proc rcref::icarus {dir name top sources} {
    file mkdir $dir
    set image [file join $dir $name.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image -s $top {*}$sources 2>@1} message]} {
        error "iverilog failed for $name: $message"
    }
    return $image
}

# Starts vvp on an image in the background; vvp_finish waits for it, keeps
# its output in dir/name.log and returns that output. A non-zero exit, as
# from $fatal or a crash, is an error.
proc rcref::vvp_start {image arguments} {
    return [open [list | vvp -n $image {*}$arguments 2>@1] r]
}

proc rcref::vvp_finish {channel dir name} {
    set output [read $channel]
    set channel_log [open [file join $dir $name.log] w]
    puts -nonewline $channel_log $output
    close $channel_log
    if {[catch {close $channel} message]} {
        error "vvp failed for $name: [string range $message end-2000 end]"
    }
    return $output
}

# A count that a testbench prints exactly once as "name = N"
proc rcref::count {log name} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp "^\\s*[string map {. \\.} $name]\\s*=\\s*(.*\\S)\\s*\$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "$name printed [llength $found] times in the log"
    }
    set value [lindex $found 0]
    if {![string is integer -strict $value] || $value < 0} {
        error "garbled $name: $value"
    }
    return $value
}

# Failures of a self-checking testbench, which must also report that it
# checked something
proc rcref::testbench_failures {log} {
    if {[rcref::count $log checks] == 0} {
        error "the testbench made no checks"
    }
    return [rcref::count $log failures]
}

# A copy of a model parameter file with every DCO frequency times factor,
# for a die whose lock lies beyond an end of the DCO's range. The source
# must hold one dco_hz line for each of the 1024 codes.
proc rcref::scaled_params {source target factor} {
    if {![string is double -strict $factor] || $factor <= 0} {
        error "factor must be a positive number: $factor"
    }
    set channel [open $source r]
    set lines [split [read $channel] \n]
    close $channel
    set codes [dict create]
    set out [list "# $source with every dco_hz times $factor"]
    foreach line $lines {
        if {[regexp {^\s*dco_hz\M} $line]} {
            if {[llength $line] != 3 || ![string is integer -strict [lindex $line 1]]
                    || ![string is double -strict [lindex $line 2]]} {
                error "garbled dco_hz line in $source: $line"
            }
            lassign $line -> code hz
            if {$code < 0 || $code > 1023 || [dict exists $codes $code]} {
                error "dco_hz code $code out of range or repeated in $source"
            }
            dict set codes $code 1
            set line [format "dco_hz %d %.9e" $code [expr {$hz * $factor}]]
        }
        lappend out $line
    }
    if {[dict size $codes] != 1024} {
        error "$source holds [dict size $codes] dco_hz codes, not 1024"
    }
    set channel [open $target w]
    puts -nonewline $channel [join $out \n]
    close $channel
    return $target
}
