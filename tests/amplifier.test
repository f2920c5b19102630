package require tcltest
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root

# mismatch terms against hand values
set pmos {avt_mv_um 6.65 abeta_pct_um 0.852}
set nmos {avt_mv_um 9.97 abeta_pct_um 0.98}

test amplifier-current-sigma {two mirror units at gm/ID 4, 10 x 10 um} -body {
    format %.6f [cabin::amplifier::current_sigma $pmos 4 10 10]
} -result 0.002793

test amplifier-voltage-sigma {two pair devices at gm/ID 20, 100 x 4 um} -body {
    format %.4e [cabin::amplifier::voltage_sigma $pmos 20 100 4]
} -result 3.3318e-04

# By hand: the pair's 0.333 mV (gm/ID 20, 100 x 4 um) times 4.4 is 1.466 mV. A sink at gm/ID 5
# carrying three units against a pair device's two at gm/ID 20 has a gm ratio of 15/40 = 0.375;
# three 4 x 32 um units: sqrt(9.97^2 + (9.8 / 5)^2) / sqrt(384) = 10.16 / 19.60 = 0.5186 mV,
# so 4.4 x 0.375 x 0.5186 = 0.856 mV.
test amplifier-terms-hand {pair and sink terms against a hand calculation} -body {
    set parts {mirror {g 4 w 10 l 10} pair {g 20 w 100 l 4} sink {g 5 w 4 l 32} load {g 4 w 4 l 20}}
    set terms [cabin::amplifier::terms $parts {error_gain 4.4 nvt 0.0268 vr2 0.45} $pmos $nmos 16]
    list [format %.3f [dict get $terms pair]] [format %.3f [dict get $terms sink]] \
        [format %.3f [dict get $terms sink_ratio]] [format %.3f [dict get $terms load_ratio]]
} -result {1.466 0.856 0.375 0.100}

test amplifier-supply-hand {legs, tail, bias and output branches at 1 uA} -body {
    format %.1f [expr {1e6 * [cabin::amplifier::supply 16 1e-6]}]
} -result 27.0

test amplifier-saturation {the saturation voltage is V* / 1.3 + 2 kT/q, at 27 C} -body {
    set point [cabin::amplifier::bias [dict get [cabin::mos::tables build/char] sg13_hv_pmos tt] \
        20 8 27 0.6 1.2e-6]
    expr {abs([dict get $point vstar] - (2.0 / [dict get $point gm_id] / 1.3 + 2 * 0.025865)) < 1e-5}
} -result 1

# loop sign: the input whose node falls more as PG rises goes to the diode side
test amplifier-sign-b {R1 above node B: B} -body {
    cabin::amplifier::sign {ir1 0.1 current 1e-6}
} -result B

test amplifier-sign-a {a negative drop across R1 turns it round} -body {
    cabin::amplifier::sign {ir1 -0.1 current 1e-6}
} -result A

test amplifier-sign-none {no drop across R1 gives no sign} -body {
    list [catch {cabin::amplifier::sign {ir1 0 current 1e-6}} message] $message
} -result {1 {V(A) and V(B) move alike with the leg current, so the loop has no sign}}

# least gain and margins over points, in both orders
set hot {at {tt, 125 C} gain 1e4 margins {pair 0.2 load 0.3}}
set cold {at {tt, -40 C} gain 2e4 margins {pair 0.4 load 0.1}}

test amplifier-least-order {the least gain and each device's least room, either order} -body {
    set a [cabin::amplifier::least [list $hot $cold]]
    set b [cabin::amplifier::least [list $cold $hot]]
    list [dict get $a least_gain] [dict get $a least_at] [dict get $a margins] \
        [string equal [dict get $a margins] [dict get $b margins]] [dict get $b least_at]
} -result {1e4 {tt, 125 C} {pair {0.2 {tt, 125 C}} load {0.1 {tt, -40 C}}} 1 {tt, 125 C}}

test amplifier-least-empty {no points fail} -body {
    list [catch {cabin::amplifier::least {}} message] $message
} -result {1 {no operating points}}

test amplifier-short-edges {0.049 V of room is short, 0.051 V is not} -body {
    cabin::amplifier::short {pair {0.049 x} sink {0.051 y} load {-0.2 z}}
} -result {pair load}

test amplifier-fingers {a device wider than 20 um gets another finger} -body {
    list [cabin::amplifier::fingers 20] [cabin::amplifier::fingers 20.05] [cabin::amplifier::snap 0.1]
} -result {1 2 0.3}

test amplifier-missing-table {a process without a table is refused} -body {
    list [catch {cabin::amplifier::table {sg13_hv_pmos {tt x}} sg13_hv_pmos sf} message] $message
} -result {1 {no gm/ID table of sg13_hv_pmos at mos sf}}

test amplifier-design-missing {a design without a load is refused} -body {
    set tables [cabin::mos::tables build/char]
    set design [cabin::netlist::read_design tests/cases/bandgap.folded.json]
    dict unset design load
    list [catch {cabin::amplifier::parts_of $tables $design 1.2e-6} message] $message
} -result {1 {design: load: missing}}

cleanupTests
