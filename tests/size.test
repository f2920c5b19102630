package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root
configure -tmpdir [file join $root build tests]

set char [cabin::predict::load build/char]

proc failure {script} {
    try {
        uplevel 1 $script
    } trap {CABIN SIZE} {message} {
        return $message
    } trap {CABIN PREDICT} {message} {
        return $message
    }
    return passed
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# A core of straight lines: VREF = VBE3 + G I R1, with I R1 = 0.1 V + 0.5 mV/K and VBE3
# falling by SLOPE from 0.6 V at 27 C
proc line_core {slope} {
    set rows {}
    foreach temp {-40 0 27 60 125} {
        lappend rows [list $temp 1e-6 [expr {(0.1 + 0.0005 * ($temp - 27)) / 1e-6}] \
            [expr {0.6 - $slope * ($temp - 27)}]]
    }
    return [dict create corner {process tt res typ cap typ hbt typ} rows $rows]
}

# Matching terms against the first whole block's split over 200 seeds a group (DR10)

test size-hbt-term {the HBT term of the starting array against the 2.81 mV measured} -body {
    set point [cabin::size::core_point $char 8 8 21 16 1.06e-6]
    set gain [cabin::size::error_gain 4.1 [dict get $point nvt] [dict get $point dvbe]]
    set term [cabin::size::hbt_sigma [expr {[dict get $char fits matching vbe_sigma_v] * 1e3}] 21 168 16 $gain]
    near $term 2.81 0.08
} -result 1

test size-resistor-term {the resistor term of 10 and 41 units of 0.5 x 20 um against the 1.18 mV measured} -body {
    set term [expr {1e3 * [cabin::size::resistor_sigma 0.0064 10 41 0.451 0.0265]}]
    near $term 1.18 0.15
} -result 1

test size-hbt-term-hand {the HBT formula at one point by hand: 2.6 mV, M 16, 21, 168, gain 4} -body {
    format %.4f [cabin::size::hbt_sigma 2.6 21 168 16 4.0]
} -result [format %.4f [expr {2.6 * sqrt(1.0 / 16 + 16.0 * (1.0 / 21 + 1.0 / 168))}]]

# Counts

test size-counts-inside {a ratio 0.099 % from G is taken} -body {
    lassign [lindex [cabin::size::counts [list [expr {4.0 * 1.00099}] 0] 10] 0] r1 r2 error
    list $r1 $r2 [format %.5f [expr {$error * 100}]]
} -result {10 40 0.09890}

test size-counts-outside {a ratio 0.101 % from G is refused} -body {
    failure {cabin::size::counts [list [expr {4.0 * 1.00101}] 0] 10}
} -result {no R2/R1 within 0.1 % of G with R1 from 7 to 13 units}

test size-counts-line {the G that the pairs meet follows the line in ln(R1)} -body {
    set pair [lindex [cabin::size::counts [list [expr {4.0 - 0.1 * log(10)}] 0.1] 10] 0]
    lassign $pair r1 r2
    expr {abs(double($r2) / $r1 / (4.0 - 0.1 * log(10) + 0.1 * log($r1)) - 1) <= 0.001}
} -result 1

test size-counts-tie {among equal ratios the count nearest the nominal comes first} -body {
    lrange [lindex [cabin::size::counts {4.0 0} 10] 0] 0 1
} -result {10 40}

test size-tap-outside {a tap at or beyond R2 is refused} -body {
    list [failure {cabin::size::tap 1.0 20}] [failure {cabin::size::tap 0.01 20}] [cabin::size::tap 0.52 20]
} -result {{tap at 1.0 of 20 units lies outside R2} {tap at 0.01 of 20 units lies outside R2} 10}

test size-whole-tap {the whole tap is never above the searched fraction} -body {
    list [cabin::size::whole_tap 0.4457 92] [cabin::size::whole_tap 0.4999 10]
} -result {41 4}

# Worst corner and the minimax on straight lines

test size-worst-order {the worst box is found in either order of the corners} -body {
    set steep [line_core 0.0025]
    set flat [line_core 0.0020]
    set one [cabin::size::worst $char [dict create steep $steep flat $flat] 8 4.0 none 0]
    set two [cabin::size::worst $char [dict create flat $flat steep $steep] 8 4.0 none 0]
    list [lindex $one 1] [lindex $two 1] [expr {[lindex $one 0] == [lindex $two 0]}]
} -result {steep steep 1}

test size-best-gain {two opposite tilts balance at the G where their slopes are equal and opposite} -body {
    # slopes -2.1 mV/K + 0.5 G mV/K and -1.9 mV/K + 0.5 G mV/K cross zero about G = 4
    set cores [dict create a [line_core 0.0021] b [line_core 0.0019]]
    lassign [cabin::size::best_gain $char $cores 8 none 0] gain
    format %.3f $gain
} -result 4.000

test size-temperatures {the search grid holds both ends and the reference} -body {
    set spec [cabin::spec::read spec/bandgap.yaml]
    set temps [cabin::size::temperatures $spec 27 5]
    list [lindex $temps 0] [lindex $temps end] [expr {27 in $temps}] [llength $temps]
} -result {-40 125 1 35}

test size-typical-missing {a corner list without a typical corner fails} -body {
    failure {cabin::size::typical {slow {process ss res wcs cap wcs hbt wcs vdd 2.7 temp -40}}}
} -result {no typical corner among slow}

# Choice of the bypass

test size-choose-order {the bypass that takes out more is chosen in either order, none never} -body {
    set none {device none p 0 tc_ppm 30 take_v 0}
    set small {device npn13G2 p 0.44 tc_ppm 32 take_v 0.0004}
    set large {device sg13_hv_nmos p 0.6 tc_ppm 33 take_v 0.0005}
    list [dict get [cabin::size::choose [list $none $small $large]] device] \
        [dict get [cabin::size::choose [list $large $small $none]] device]
} -result {sg13_hv_nmos sg13_hv_nmos}

test size-choose-equal-take {between equal takes the smaller worst box wins, either way} -body {
    set a {device npn13G2 p 0.44 tc_ppm 33 take_v 0.0004}
    set b {device sg13_hv_nmos p 0.6 tc_ppm 32 take_v 0.0004}
    list [dict get [cabin::size::choose [list $a $b]] device] [dict get [cabin::size::choose [list $b $a]] device]
} -result {sg13_hv_nmos sg13_hv_nmos}

test size-choose-none {only the reference without a bypass fails} -body {
    failure {cabin::size::choose {{device none p 0 tc_ppm 30 take_v 0}}}
} -result {no bypass device has a tap that takes out the leakage rise}

# Start-up overshoot

test size-overshoot-plain {without a bypass the overshoot is the limit over I R2} -body {
    lassign [cabin::size::overshoot_at $char {} {resistor {r1_units 20 r2_units 80}} 27 1e-6 4.5e5 0.6 1.1] factor bound
    list [format %.4f $factor] $bound
} -result {2.4444 0}

test size-overshoot-bypass {at the overshoot current the prediction's leg C puts the limit across R2} -body {
    set design {hbt {device npn13G2 M3 8} resistor {r1_units 22 r2_units 92}
        bypass {device npn13G2 tap_units 41 count 1}}
    set corner {process tt res typ cap typ hbt typ vdd 3.3 temp 27}
    set current 1.3e-6
    set r2 [expr {92 * 4052.0 * 1.3}]
    set q3 [cabin::predict::instance $char typ [expr {$current / 8}] 100]
    lassign [cabin::size::overshoot_at $char $corner $design 100 $current $r2 [dict get $q3 vbe] 1.1] factor bound
    set leg [cabin::predict::leg_c $char $design $corner 100 [expr {$factor * $current}] $r2]
    list [format %.3f [dict get $leg bypass_vce]] $bound
} -result {1.100 0}

test size-overshoot-order {the least overshoot is found in either order of the corners} -body {
    set design {resistor {r1_units 10 r2_units 40}}
    set low [dict create corner {} rows {{27 1e-6 100000.0 0.6} {50 1.1e-6 100000.0 0.58}}]
    set high [dict create corner {} rows {{27 1e-6 80000.0 0.6} {50 1.1e-6 80000.0 0.58}}]
    set one [cabin::size::overshoot $char $design [dict create low $low high $high] 1.1 {27 50}]
    set two [cabin::size::overshoot $char $design [dict create high $high low $low] 1.1 {27 50}]
    list [lrange [lindex $one 0] 1 2] [lrange [lindex $two 0] 1 2]
} -result {{low 50} {low 50}}

# Design file

test size-json {objects, arrays of numbers, text of several words and empty values} -body {
    cabin::size::json {hbt {N 3 K 16} corrections {tt {offset {-40 1e-5 27 2e-5}}} threshold_c {}
        about {Sized by the tool} device npn13G2}
} -match regexp -result {^\{\s*"hbt"\s*:\s*\{\s*"N"\s*:\s*3,\s*"K"\s*:\s*16\s*\},\s*"corrections"\s*:\s*\{\s*"tt"\s*:\s*\{\s*"offset"\s*:\s*\[-40,1e-5,27,2e-5\]\s*\}\s*\},\s*"threshold_c"\s*:\s*null,\s*"about"\s*:\s*"Sized by the tool",\s*"device"\s*:\s*"npn13G2"\s*\}$}

test size-json-about {the design's about line stays one string however many words it has} -body {
    regexp {"about"\s*:\s*"Sized by bin/cabin size[^"]*"} [cabin::slurp build/design/bandgap.json]
} -result 1

test size-missing-char {a missing characterisation fails before anything is sized} -body {
    set options [dict create -spec spec/bandgap.yaml -char [file join [temporaryDirectory] nowhere] \
        -config signoff/bandgap.toml -crossings spec/crossings.toml -amplifier spec/amplifier.json \
        -out [file join [temporaryDirectory] design.json] -root [temporaryDirectory]]
    string match "*fits.json: missing*" [failure {cabin::size::run $options}]
} -result 1

test size-garbled-startup {a garbled start-up file fails} -body {
    set options [dict create -spec spec/bandgap.yaml -char build/char \
        -config signoff/bandgap.toml -crossings spec/crossings.toml -startup tests/cases/design_garbled.json \
        -out [file join [temporaryDirectory] design.json] -root [temporaryDirectory]]
    try {cabin::size::run $options} trap {CABIN DESIGN} {message} {string match "*not JSON*" $message}
} -result 1

test size-sized-design {the sized design meets the matching budget and keeps R2/R1 within 0.1 %} -body {
    set design [cabin::netlist::read_design build/design/bandgap.json]
    set sizing [dict get $design sizing]
    set total [cabin::size::rss [dict get $sizing hbt_sigma_mv] [dict get $sizing resistor_sigma_mv] \
        [dict get $sizing mos_sigma_allowed_mv]]
    list [expr {abs($total - 3.3) < 1e-6}] [expr {abs([dict get $sizing ratio_error]) <= 0.001}] \
        [expr {[dict get $sizing resistor_sigma_mv] <= 0.5}]
} -result {1 1 1}

cleanupTests
