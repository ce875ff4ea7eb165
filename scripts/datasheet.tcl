# Frequency against temperature before and after the one-point trim at
# 27 C, on the model with its parameters from block runs at each
# temperature: tclsh scripts/datasheet.tcl CONFIG OUT CORNERS TEMPERATURES
# Writes OUT/frequency.csv, OUT/trim.csv and OUT/code_CORNER.csv.
lappend auto_path [file join [file dirname [info script]] .. tcl]
package require rcref::bench

lassign $argv config out corners temperatures
if {[llength $argv] != 4 || [llength $corners] == 0 || 27 ni $temperatures} {
    error "usage: datasheet.tcl CONFIG OUT CORNERS TEMPERATURES (27 among them)"
}
set target 16e6
set run_ms 40.0
file mkdir $out
set out [file normalize $out]

# Settled frequency, last code and lock flag of a lock run at trim. A run
# that clamps at an end of the code range or has not settled still gives
# its mean frequency, which the trim search can compare, and the flag says
# so.
proc lock_at {image params trim} {
    global run_ms
    set lock [rcref::model_lock $image $params [rcref::params_dco_table $params] $trim $run_ms]
    return [list [dict get $lock frequency] [lindex [dict get $lock rows] end 1] [dict get $lock locked]]
}

# Block runs at every temperature, without the transistor null, each
# corner's runs at once. A corner whose parameter files are all in OUT
# already is not run again.
set env(MODEL_NO_NULL) 1
set at "temp=[join $temperatures ,]"
proc params_path {corner temp} {
    global out
    return [file join $out $corner spec model [format "%s_temp_%.1f" $corner $temp] model.params]
}
set script ""
foreach corner $corners {
    set missing 0
    foreach temp $temperatures {
        if {![file exists [params_path $corner $temp]]} {
            set missing 1
        }
    }
    if {$missing} {
        file delete -force [file join $out $corner]
        append script "signoff sim $config model -j 1 --corner $corner --at $at --out [file join $out $corner] > [file join $out $corner.log] 2>&1 &\n"
    }
}
append script "wait\n"
exec bash -c $script
foreach corner $corners {
    foreach temp $temperatures {
        if {![file exists [params_path $corner $temp]]} {
            error "no parameters for $corner at $temp C: see [file join $out $corner.log]"
        }
        set params($corner,$temp) [params_path $corner $temp]
    }
}

# One-point trim at 27 C: successive approximation on the trim word from
# its top bit, as a tester does with clk_out and code_out. A bit is kept
# when the lock lies at or under 16 MHz, or when the code sits at 0,
# because there the loop asks for less than the DCO's range gives. The
# nearer of that word and the next one up that lock is taken.
set image [rcref::model_compile [file join $out model]]
set trims [open [file join $out trim.csv] w]
puts $trims "corner,trim,frequency_hz,code,locked"
foreach corner $corners {
    set word 0
    for {set bit 7} {$bit >= 0} {incr bit -1} {
        set trial [expr {$word | (1 << $bit)}]
        lassign [lock_at $image $params($corner,27) [expr {$trial - 128}]] frequency code locked
        if {$frequency <= $target || ($code == 0 && !$locked)} {
            set word $trial
        }
    }
    set best [lock_at $image $params($corner,27) [expr {$word - 128}]]
    if {$word < 255} {
        set above [lock_at $image $params($corner,27) [expr {$word - 127}]]
        if {[lindex $above 2] && (![lindex $best 2]
                || abs([lindex $above 0] - $target) < abs([lindex $best 0] - $target))} {
            incr word
            set best $above
        }
    }
    set trim($corner) [expr {$word - 128}]
    puts $trims [format "%s,%d,%.1f,%d,%d" $corner $trim($corner) {*}$best]
    puts [format "%s: trim %d, %.4f MHz at 27 C, code %d, locked %d" $corner $trim($corner) [expr {1e-6 * [lindex $best 0]}] {*}[lrange $best 1 2]]
}
close $trims

# every temperature at trim 0 and at the corner's trim
set table [open [file join $out frequency.csv] w]
puts $table "corner,temp,untrimmed_hz,untrimmed_code,untrimmed_locked,trimmed_hz,trimmed_code,trimmed_locked"
foreach corner $corners {
    foreach temp $temperatures {
        lassign [lock_at $image $params($corner,$temp) 0] f0 c0 l0
        lassign [lock_at $image $params($corner,$temp) $trim($corner)] f1 c1 l1
        puts $table [format "%s,%s,%.1f,%d,%d,%.1f,%d,%d" $corner $temp $f0 $c0 $l0 $f1 $c1 $l1]
        puts [format "%s %5s C: %.4f MHz untrimmed (code %d, locked %d), %.4f MHz trimmed (code %d, locked %d)" \
            $corner $temp [expr {1e-6 * $f0}] $c0 $l0 [expr {1e-6 * $f1}] $c1 $l1]
    }
    set codes [open [file join $out code_$corner.csv] w]
    puts $codes "code,frequency_hz"
    set code 0
    foreach hz [rcref::params_dco_table $params($corner,27)] {
        puts $codes "$code,$hz"
        incr code
    }
    close $codes
}
close $table
