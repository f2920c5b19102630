package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root
configure -tmpdir [file join $root build tests]

set scratch [makeDirectory predict]
set char [cabin::predict::load build/char]
set start [cabin::netlist::read_design tests/cases/bandgap.start.json]
set typical {process tt res typ cap typ hbt typ vdd 3.3 temp 27}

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

# Box: 2 mV over 1.001 V and 165 K is 0.002 / (1.001 x 165) = 12.109 ppm/C, in either order
test predict-box-rising {box of a rising curve} -body {
    lmap value [cabin::predict::box {-40 27 125} {1.000 1.001 1.002} 27] {format %.6g $value}
} -result {1.001 0.002 12.1091}

test predict-box-falling {box of a falling curve is the same positive figure} -body {
    lmap value [cabin::predict::box {-40 27 125} {1.002 1.001 1.000} 27] {format %.6g $value}
} -result {1.001 0.002 12.1091}

test predict-box-inner {the largest and smallest values may lie inside the range} -body {
    lmap value [cabin::predict::box {-40 0 27 80 125} {1.0005 1.002 1.001 1.000 1.0012} 27] {format %.6g $value}
} -result {1.001 0.002 12.1091}

test predict-box-no-reference {a curve without the reference temperature fails} -body {
    failure {cabin::predict::box {-40 26 125} {1.000 1.001 1.002} 27}
} -result {{CABIN PREDICT} {box: no value at 27 C}}

test predict-box-lengths {unequal lists fail} -body {
    failure {cabin::predict::box {-40 27 125} {1.000 1.001} 27}
} -result {{CABIN PREDICT} {box: 3 temperatures against 2 values}}

# Window flags: a value just outside each edge is flagged, one on the edge is not
test predict-flags-edges {points just past 0.65 V and 0.96 V are flagged, points on them are not} -body {
    set flags [cabin::predict::flags [dict create Q1 {0.65 0.6499 0.70} Q2 {0.96 0.70 0.9601} Q3 {0.65 0.8 0.96}] \
        {-40 27 125} 0.65 0.96]
    lmap flag $flags {list [dict get $flag device] [dict get $flag outside] [dict get $flag from_c] \
        [dict get $flag vbe_min_v] [dict get $flag vbe_max_v]}
} -result {{Q1 1 27 0.6499 0.70} {Q2 1 125 0.70 0.9601}}

test predict-flags-order {the VBE range is the same in either order} -body {
    set up [cabin::predict::flags {Q2 {0.40 0.50 0.60}} {-40 27 125} 0.65 0.96]
    set down [cabin::predict::flags {Q2 {0.60 0.50 0.40}} {-40 27 125} 0.65 0.96]
    list [dict get [lindex $up 0] vbe_min_v] [dict get [lindex $up 0] vbe_max_v] \
        [dict get [lindex $down 0] vbe_min_v] [dict get [lindex $down 0] vbe_max_v]
} -result {0.40 0.60 0.40 0.60}

# Threshold at 1 % of leg C: 1.01 % is over it, 0.99 % is not
test predict-threshold {the bypass threshold is where the bypass first holds 1 % of leg C} -body {
    list [cabin::predict::threshold {25 85 125} {0.0099 0.0101 0.05} {1 1 1}] \
        [cabin::predict::threshold {25 85 125} {0.0099 0.0099 0.0101} {1 1 1}] \
        [cabin::predict::threshold {25 85 125} {0.001 0.002 0.0099} {1 1 1}] \
        [cabin::predict::threshold {25 85 125} {0.02 0.002 0.05} {1 1 1}]
} -result {85 125 {} 125}

# Q2's array sets the low end and Q1's the high end in the first case, the reverse in the second:
# 1.2 x 168 x 1 nA = 201.6 nA, 0.9 x 21 / 8 x 10 uA = 23.625 uA;
# 1.2 x 168 / 0.125 x 1 nA = 1.6128 uA, 0.9 x 21 x 10 uA = 189 uA
test predict-current-range {the unit current range is the narrower of the two arrays, either way} -body {
    lmap range [list [cabin::predict::current_range {1e-9 1e-5} 8 21 168] \
        [cabin::predict::current_range {1e-9 1e-5} 0.125 168 21]] {
        lmap value $range {format %.5g $value}
    }
} -result {{2.016e-07 2.3625e-05} {1.6128e-06 0.000189}}

test predict-current-range-empty {arrays that leave no common current fail} -body {
    failure {cabin::predict::current_range {1e-9 1e-8} 1 1 1000}
} -result {{CABIN PREDICT} {no unit current keeps Q1 and Q2 inside the sweeps}}

test predict-garbled-char {a fits file that is not JSON fails} -body {
    set folder [file join $scratch garbled]
    file mkdir $folder
    file copy -force tests/cases/fits_garbled.json [file join $folder fits.json]
    lindex [failure {cabin::predict::load $folder}] 0
} -result {CABIN PREDICT}

test predict-outside-table {a current outside the sweeps fails rather than extrapolating} -body {
    lindex [failure {cabin::predict::vbe $char typ 20e-6 27}] 0
} -result {CABIN PREDICT}

test predict-missing-char {a missing characterisation names the file} -body {
    failure {cabin::predict::load [file join $scratch none]}
} -result [list {CABIN PREDICT} "[file join $scratch none fits.json]: missing; run bin/cabin characterise"]

test predict-unit-not-characterised {a resistor unit that was not swept fails} -body {
    set design $start
    dict set design resistor l_um 17
    failure {cabin::predict::vref $char $design $typical}
} -result {{CABIN PREDICT} {rppd unit 0.5 x 17 um is not characterised}}

test predict-start {the starting design at tt: VREF near 1.04 V and Q2 flagged at every point} -body {
    set result [cabin::predict::vref $char $start $typical]
    set q2 [lsearch -inline -index 1 [dict get $result flags] Q2]
    list [near [dict get $result vref_ref] 1.045 0.01] [dict get $q2 outside] [dict get $q2 points]
} -result {1 166 166}

test predict-leakage {the leakage raises the hot end: without it VREF at 125 C is lower} -body {
    set with [cabin::predict::vref $char $start $typical]
    set saved [dict get $char sweeps typ]
    dict set char sweeps typ [lmap sweep $saved {lmap point $sweep {lreplace $point 2 2 0.0}}]
    set without [cabin::predict::vref $char $start $typical]
    dict set char sweeps typ $saved
    set rise [expr {([lindex [dict get $with vref] end] - [lindex [dict get $without vref] end]) * 1e3}]
    expr {$rise > 0.3 && $rise < 3}
} -result 1

# Leg C with a bypass, fed by an ideal current, in ngspice against the prediction
proc leg_c_deck {design corner current device count} {
    set units [dict get $design resistor r2_units]
    set tap [dict get $design bypass tap_units]
    set lines [list "* leg C with a $device bypass at tap $tap of $units" \
        {*}[cabin::corners::libraries $corner] "Ileg 0 VREF dc $current" "Vbc VREF CB 0"]
    cabin::netlist::chain lines R2 $units VREF C [dict get $design resistor]
    cabin::netlist::hbt lines Q3 [dict get $design hbt M3] C
    for {set i 0} {$i < $count} {incr i} {
        if {$device eq "npn13G2"} {
            lappend lines "XB$i CB R2_[expr {$units - $tap}] C VSS npn13G2 Nx=1"
        } else {
            lappend lines "XB$i CB R2_[expr {$units - $tap}] C VSS sg13_hv_nmos w=10u l=1u ng=1"
        }
    }
    set lines [lmap line $lines {regsub -all {\mVSS\M} $line 0}]
    lappend lines .control "set num_threads=1" "dc temp 85 125 40"
    foreach index {0 1} {
        lappend lines "let v = v(vref)\[$index\]" "echo \"vref_$index = \$&v\"" \
            "let i = i(vbc)\[$index\]" "echo \"bypass_$index = \$&i\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

foreach {device count} {npn13G2 1 sg13_hv_nmos 3} {
    test predict-leg-c-$device "leg C with a $device bypass against ngspice at 85 C and 125 C" -body {
        set design $start
        dict set design bypass [dict create device $device tap_units 25 count $count]
        set current 1.3e-6
        set result [cabin::ngspice::run predict_leg_c [leg_c_deck $design $typical $current $device $count] \
            -root $scratch]
        set fit [cabin::predict::resistor_fit $char $design $typical]
        set checks {}
        foreach index {0 1} temp {85 125} {
            set r2 [expr {41 * [cabin::fit::resistance_at $fit $temp 27]}]
            set leg [cabin::predict::leg_c $char $design $typical $temp $current $r2]
            lassign [cabin::ngspice::figures $result [list vref_$index bypass_$index]] vref bypass
            puts "  $device at $temp C: VREF [format %.5f [dict get $leg vref]] V predicted,\
                [format %.5f $vref] V simulated; bypass [cabin::fit::format_current [dict get $leg bypass_a]]\
                predicted, [cabin::fit::format_current $bypass] simulated"
            lappend checks [near [dict get $leg vref] $vref 0.3e-3] \
                [near [expr {[dict get $leg bypass_a] / $bypass}] 1 0.1]
        }
        set checks
    } -result {1 1 1 1}
}

cleanupTests
