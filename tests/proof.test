package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root
configure -tmpdir [file join $root build tests]

set scratch [makeDirectory proof]

proc failure {script} {
    try {
        uplevel 1 $script
    } on error {message options} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Bounds, with cases just past each one and misses in both senses
proc row {predicted_vref simulated_vref predicted_tc simulated_tc} {
    dict create vref_error_pct [cabin::proof::error_pct $predicted_vref $simulated_vref] \
        tc_ratio [cabin::proof::ratio $predicted_tc $simulated_tc]
}

test proof-bounds-vref {VREF 0.99 % off passes and 1.01 % off fails, high or low} -body {
    list [cabin::proof::meets [row 1.0099 1.0 10 10]] [cabin::proof::meets [row 1.0101 1.0 10 10]] \
        [cabin::proof::meets [row 0.9901 1.0 10 10]] [cabin::proof::meets [row 0.9899 1.0 10 10]]
} -result {{1 1} {0 1} {1 1} {0 1}}

test proof-bounds-tc {a box TC 1.49 times off passes and 1.51 times fails, in either sense} -body {
    list [cabin::proof::meets [row 1 1 14.9 10]] [cabin::proof::meets [row 1 1 15.1 10]] \
        [cabin::proof::meets [row 1 1 10 14.9]] [cabin::proof::meets [row 1 1 10 15.1]]
} -result {{1 1} {1 0} {1 1} {1 0}}

test proof-ratio-sign {a negative or zero box is not a ratio} -body {
    failure {cabin::proof::ratio -1 10}
} -result {{CABIN PROOF} {ratio of -1 and 10: both must be positive}}

# rth = 13750 x NX^-1.1 x EI^-0.8: NX 2, EI 1.04 um gives 13750 x 0.466516 x 0.969106 = 6216.5 K/W
test proof-rth-hand {the slides' rth fit at one (NX, EI) against the hand calculation} -body {
    list [format %.1f [cabin::proof::rth_estimate 2 1.04]] [format %.0f [cabin::proof::rth_estimate 1 0.9]]
} -result {6216.5 14959}

test proof-emitter {the emitter length is read from the kit's model header} -body {
    cabin::proof::emitter_length
} -result 0.90

test proof-stale-netlist {a schematic that is not the design's netlist is refused} -body {
    set other [makeFile "* other\n" other.spice $scratch]
    lindex [failure {cabin::proof::run -cells $other -root $scratch}] 0
} -result {CABIN PROOF}

# The proof on the sized design
set proof [cabin::proof::run -root $scratch]
puts [cabin::proof::text $proof]

proc corner_row {name} {
    foreach row [dict get $::proof rows] {
        if {[dict get $row corner] eq $name} {
            return $row
        }
    }
    error "no row for $name"
}

test proof-vref-tt {predicted VREF at 27 C within 1 % of ngspice at tt} -body {
    lindex [cabin::proof::meets [corner_row tt]] 0
} -result 1

test proof-tc-tt {predicted box TC within a factor of 1.5 of ngspice at tt} -body {
    lindex [cabin::proof::meets [corner_row tt]] 1
} -result 1

test proof-bench-figure {the box from the bench's table agrees with the bench's own tc_ppm} -body {
    lmap name {tt slow_devices_fast_passives fast_devices_slow_passives} {
        set row [corner_row $name]
        near [dict get $row simulated_tc_ppm] [dict get $row bench_tc_ppm] 0.02
    }
} -result {1 1 1}

test proof-crossings {both locked crossings have a predicted and a simulated box} -body {
    lmap name {slow_devices_fast_passives fast_devices_slow_passives} {
        set row [corner_row $name]
        expr {[dict get $row predicted_box_v] > 0 && [dict get $row simulated_box_v] > 0}
    }
} -result {1 1}

test proof-heating {a rise from the fit and one from the thermal node for Q1, Q2 and Q3} -body {
    lmap row [dict get $proof heating] {
        list [dict get $row device] [expr {[dict get $row estimated_rise_k] > 0}] \
            [expr {[dict get $row simulated_rise_k] > 0}]
    }
} -result {{Q1 1 1} {Q2 1 1} {Q3 1 1}}

cleanupTests
