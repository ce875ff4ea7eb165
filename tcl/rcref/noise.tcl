package provide rcref::noise 1.0
package require rcref::measure

namespace eval rcref {
    namespace export crossing_slopes timing_jitter
}

# Each crossing of level in a table {t v} as {t slope}, the slope in V/s
# taken across the two points that bracket it.
proc rcref::crossing_slopes {rows level} {
    set crossings {}
    set previous ""
    foreach row $rows {
        lassign $row t v
        if {$previous ne ""} {
            lassign $previous t0 v0
            if {($v0 - $level) * ($v - $level) < 0 && $t > $t0} {
                set slope [expr {($v - $v0) / ($t - $t0)}]
                set at [expr {$t0 + ($level - $v0) / $slope}]
                lappend crossings [list $at $slope]
            }
        }
        set previous $row
    }
    return $crossings
}

# Timing noise of a sum of uncorrelated edges, each {noise_v slope}:
# every edge moves by its voltage noise over its slope.
proc rcref::timing_jitter {edges} {
    if {[llength $edges] == 0} {
        error "no edges"
    }
    set sum 0.0
    foreach edge $edges {
        if {[llength $edge] != 2} {
            error "an edge needs a noise and a slope: $edge"
        }
        lassign $edge noise slope
        if {![string is double -strict $noise] || ![string is double -strict $slope] || $slope == 0 || $noise < 0} {
            error "bad edge: $edge"
        }
        set sum [expr {$sum + pow($noise / $slope, 2)}]
    }
    return [expr {sqrt($sum)}]
}
