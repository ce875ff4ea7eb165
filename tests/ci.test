package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set runs [file join $root tests cases ci_run]

# exit code and output of the CI's ratio script
proc ratio {args} {
    global root
    set code [catch {exec tclsh [file join $root .ci null_ratio.tcl] {*}$args} output]
    return [list $code $output]
}

# tt at 0.98 holds 150.25 + 1.75 = 152 s; its 1.02 run, a sample, ss and
# the folder of signoff sim hold 304, 76, 38 and 19 s
test ratio-known {152 CPU s against 15200 is 100 times} -body {
    ratio [file join $runs good] 15200
} -result [list 0 "CI CPU total against the null transient: 100.0 times its 152.0 CPU s ([file join $runs good rcref spec null tt null_0.98.cpu])"]

test ratio-scale {half the total is half the ratio} -body {
    lindex [ratio [file join $runs good] 7600] 1
} -match glob -result {*: 50.0 times its 152.0 CPU s*}

test ratio-arguments-swapped {a folder in place of the total fails} -body {
    ratio 15200 [file join $runs good]
} -match glob -result {1 {*not reported, the CPU total*}}

test ratio-missing {a run with only a sample and the 1.02 run fails} -body {
    ratio [file join $runs missing] 15200
} -match glob -result {1 {*not reported, *tt/null_0.98.cpu is missing*}}

test ratio-no-folder {a folder that does not exist fails} -body {
    ratio [file join $runs nowhere] 15200
} -match glob -result {1 {*is missing*}}

test ratio-garbled {a line that is not user and system seconds fails} -body {
    ratio [file join $runs garbled] 15200
} -match glob -result {1 {*not reported, *holds 'real', not a number*}}

test ratio-one-field {a lone number fails} -body {
    ratio [file join $runs one_field] 15200
} -match glob -result {1 {*1 fields*}}

test ratio-two-lines {two lines fail} -body {
    ratio [file join $runs two_lines] 15200
} -match glob -result {1 {*2 lines, not one*}}

test ratio-empty {an empty file fails} -body {
    ratio [file join $runs empty] 15200
} -match glob -result {1 {*0 lines, not one*}}

test ratio-zero {no CPU time fails} -body {
    ratio [file join $runs zero] 15200
} -match glob -result {1 {*gives no CPU time*}}

test ratio-total-garbled {a total in minutes and seconds fails} -body {
    ratio [file join $runs good] 4m12s
} -match glob -result {1 {*'4m12s' is not a positive number*}}

cleanupTests
