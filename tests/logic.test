package require tcltest
namespace import ::tcltest::*
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::logic

set dir [makeDirectory logic_runs]

test count-known {a count from a testbench log} -body {
    rcref::count "lock: code 611\nchecks = 153\nfailures = 7\n" failures
} -result 7

test count-name {a count is read by its whole name} -body {
    rcref::count "unknown_samples = 12\nunknown_outputs = 3\n" unknown_outputs
} -result 3

test count-missing {a missing count fails} -body {
    rcref::count "checks = 153\n" failures
} -returnCodes error -match glob -result {failures printed 0 times*}

test count-twice {a count printed twice fails} -body {
    rcref::count "failures = 0\nfailures = 2\n" failures
} -returnCodes error -match glob -result {failures printed 2 times*}

test count-garbled {a count that is no whole number fails} -body {
    rcref::count "failures = x\n" failures
} -returnCodes error -match glob -result {garbled failures*}

test count-negative {a negative count fails} -body {
    rcref::count "failures = -1\n" failures
} -returnCodes error -match glob -result {garbled failures*}

test testbench-failures {failures of a testbench that checked} -body {
    rcref::testbench_failures "checks = 40\nfailures = 2\n"
} -result 2

test testbench-no-checks {a testbench that checked nothing fails} -body {
    rcref::testbench_failures "checks = 0\nfailures = 0\n"
} -returnCodes error -match glob -result {*no checks*}

test icarus-error {a compile error fails} -body {
    set source [makeFile "module broken; initial begin x = ; end endmodule" broken.sv $dir]
    rcref::icarus $dir broken broken [list $source]
} -returnCodes error -match glob -result {iverilog failed for broken*}

test vvp-fatal {a \$fatal fails the run} -body {
    set source [makeFile "module fatal; initial begin \$display(\"failures = 0\"); \$fatal(1, \"stop\"); end endmodule" fatal.sv $dir]
    set image [rcref::icarus $dir fatal fatal [list $source]]
    rcref::vvp_finish [rcref::vvp_start $image {}] $dir fatal
} -returnCodes error -match glob -result {vvp failed for fatal*}

test vvp-log {a run's output is returned and kept} -body {
    set source [makeFile "module plain; initial begin \$display(\"failures = 3\"); \$finish; end endmodule" plain.sv $dir]
    set image [rcref::icarus $dir plain plain [list $source]]
    set log [rcref::vvp_finish [rcref::vvp_start $image {}] $dir plain]
    list [rcref::count $log failures] [file exists [file join $dir plain.log]]
} -result {3 1}

# a parameter file with two scalars and a DCO table of 1024 codes at 1 to
# 1024 MHz
proc dco_file {name {codes 1024} {extra ""}} {
    set lines [list "# typical" "gain 3.0e6" "bridge_h 1.0e5 -5.7e-03 -9.1e-03"]
    for {set code 0} {$code < $codes} {incr code} {
        lappend lines "dco_hz $code [expr {($code + 1) * 1e6}]"
    }
    lappend lines {*}$extra
    return [makeFile [join $lines \n] $name $::dir]
}

test scaled-known {every DCO frequency scaled, other lines kept} -body {
    set target [rcref::scaled_params [dco_file plain.params] [file join $dir slow.params] 0.8]
    set channel [open $target r]
    set lines [split [read $channel] \n]
    close $channel
    list [lindex $lines 2] [lindex $lines 3] [lindex $lines 4] [lindex $lines 1027] [llength $lines]
} -result {{gain 3.0e6} {bridge_h 1.0e5 -5.7e-03 -9.1e-03} {dco_hz 0 8.000000000e+05} {dco_hz 1023 8.192000000e+08} 1029}

test scaled-short {a DCO table without every code fails} -body {
    rcref::scaled_params [dco_file short.params 1000] [file join $dir out.params] 0.8
} -returnCodes error -match glob -result {*1000 dco_hz codes*}

test scaled-garbled {a garbled DCO line fails} -body {
    rcref::scaled_params [dco_file garbled.params 1024 {"dco_hz 5 fast"}] [file join $dir out.params] 0.8
} -returnCodes error -match glob -result {garbled dco_hz line*}

test scaled-repeated {a repeated code fails} -body {
    rcref::scaled_params [dco_file repeated.params 1024 {"dco_hz 5 1e6"}] [file join $dir out.params] 0.8
} -returnCodes error -match glob -result {*out of range or repeated*}

test scaled-factor {a factor that is not positive fails} -body {
    rcref::scaled_params [dco_file factor.params] [file join $dir out.params] -1
} -returnCodes error -match glob -result {factor must be*}

test scaled-missing {a missing source fails} -body {
    rcref::scaled_params [file join $dir none.params] [file join $dir out.params] 0.8
} -returnCodes error -match glob -result {couldn't open*}

cleanupTests
