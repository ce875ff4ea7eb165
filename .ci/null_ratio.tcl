proc fail {message} {
    puts "CI CPU total against the null transient: not reported, $message"
    exit 1
}

if {[llength $argv] != 2} {
    fail "usage: tclsh .ci/null_ratio.tcl SIGNOFF_FOLDER CPU_SECONDS"
}
lassign $argv folder total
if {![string is double -strict $total] || $total <= 0} {
    fail "the CPU total '$total' is not a positive number of seconds"
}

# the nominal tt run of the null bench, not a mismatch sample
set path [file join $folder rcref spec null tt null_0.98.cpu]
if {![file isfile $path]} {
    fail "$path is missing"
}
if {[catch {
    set channel [open $path r]
    set text [read $channel]
    close $channel
} message]} {
    fail "$path is unreadable: $message"
}

# one line of user and system seconds, as bash's time writes it
set lines {}
foreach line [split $text \n] {
    if {[string trim $line] ne ""} {
        lappend lines $line
    }
}
if {[llength $lines] != 1} {
    fail "$path holds [llength $lines] lines, not one"
}
set fields [regexp -all -inline {\S+} [lindex $lines 0]]
if {[llength $fields] != 2} {
    fail "$path holds [llength $fields] fields, not user and system seconds"
}
foreach field $fields {
    if {![string is double -strict $field] || $field < 0} {
        fail "$path holds '$field', not a number of seconds"
    }
}
lassign $fields user system
set null_seconds [expr {$user + $system}]
if {$null_seconds <= 0} {
    fail "$path gives no CPU time"
}

puts [format "CI CPU total against the null transient: %.1f times its %.1f CPU s (%s)" \
    [expr {$total / $null_seconds}] $null_seconds $path]
