package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root

# mismatch terms against hand values
set pmos {avt_mv_um 6.65 abeta_pct_um 0.852}

test amplifier-current-sigma {two mirror units at gm/ID 4, 10 x 10 um} -body {
    format %.6f [cabin::amplifier::current_sigma $pmos 4 10 10]
} -result 0.002793

test amplifier-voltage-sigma {two pair devices at gm/ID 20, 100 x 4 um} -body {
    format %.4e [cabin::amplifier::voltage_sigma $pmos 20 100 4]
} -result 3.3318e-04

test amplifier-loop-gain {the hand loop gain at one point} -body {
    format %.2f [cabin::amplifier::loop_gain {gm_id 4} \
        {first_gain 1000 second_gm_id 20 second_gds_id 0.02} {ir1 0.1}]
} -result 1990.05

# least phase margin over the corners

test amplifier-least-margin {the least margin is found in either order} -body {
    list [cabin::amplifier::least_margin {tt {margin_deg 50} fast_cold {margin_deg 31.7}}] \
        [cabin::amplifier::least_margin {fast_cold {margin_deg 31.7} tt {margin_deg 50}}]
} -result {{31.7 fast_cold} {31.7 fast_cold}}

# first stage headroom: V* plus 0.1 V across the pair

proc stage {tail_vgs} {
    set point {corner tt temp 27 va 0.6}
    set pair [dict create vgs $tail_vgs vstar 0.1 gm_id 20 gds_id 0.004]
    set load {vgs 0.7 vstar 0.25 gm_id 8 gds_id 0.006}
    set second {vgs 0.6 vstar 0.1 gm_id 20 gds_id 0.02}
    cabin::amplifier::stage_points [list $point] [list $pair] [list $load] [list $second]
}

test amplifier-pair-room-inside {0.201 V across the pair passes} -body {
    format %.3f [dict get [lindex [stage 0.301] 0] tail]
} -result 0.901

test amplifier-pair-room-outside {0.199 V across the pair fails} -body {
    list [catch {stage 0.299} message] $message
} -result {1 {pair VSD at tt, 27 C}}

test amplifier-fingers {a device wider than 20 um gets another finger} -body {
    list [cabin::amplifier::fingers 20] [cabin::amplifier::fingers 20.05] [cabin::amplifier::snap 0.1]
} -result {1 2 0.3}

test amplifier-missing-table {a process without a table is refused} -body {
    list [catch {cabin::amplifier::table {sg13_hv_pmos {tt x}} sg13_hv_pmos sf} message] $message
} -result {1 {no gm/ID table of sg13_hv_pmos at mos sf}}

cleanupTests
