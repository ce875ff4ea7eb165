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

cleanupTests
