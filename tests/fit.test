package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
package require json
cd $root
configure -tmpdir [file join $root build tests]

set scratch [makeDirectory fit]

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

# Rows {temp_c vbe_v ic_a} that follow eq. (7) exactly
proc eq7_rows {vg vbe_ref eta ic_of_temp} {
    set rows {}
    for {set temp -40} {$temp <= 125} {incr temp} {
        set fit [dict create vg_v $vg vbe_ref_v $vbe_ref eta $eta]
        set ic [apply [list temp $ic_of_temp] $temp]
        set vbe [expr {[cabin::fit::eq7_vbe $fit $temp 27]
            + [cabin::fit::thermal_voltage $temp] * log($ic / 1e-7)}]
        lappend rows [list $temp $vbe $ic]
    }
    return $rows
}

proc fits {} {
    set chan [open build/char/fits.json]
    set data [json::json2dict [read $chan]]
    close $chan
    return $data
}

# Eq. (7)

test fit-eq7-recovers {a curve made by eq. (7) gives back its VG(Tr), eta and VBE(Tr)} -body {
    set fit [cabin::fit::eq7 [eq7_rows 1.12 0.65 3.5 {expr {1e-7}}] 27]
    list [near [dict get $fit vg_v] 1.12 1e-9] [near [dict get $fit vbe_ref_v] 0.65 1e-9] \
        [near [dict get $fit eta] 3.5 1e-7] [expr {[dict get $fit rms_v] < 1e-9}]
} -result {1 1 1 1}

test fit-eq7-collector-current {the ln(IC(T)/IC(Tr)) term is taken out before the fit} -body {
    set fit [cabin::fit::eq7 [eq7_rows 1.12 0.65 3.5 {expr {1e-7 * (1 + 0.002 * ($temp - 27))}}] 27]
    list [near [dict get $fit vg_v] 1.12 1e-9] [near [dict get $fit eta] 3.5 1e-7]
} -result {1 1}

# Hand calculation at 125 C, Tr = 300.15 K, T = 398.15 K, T/Tr = 1.326503:
# VG (1 - T/Tr) = 1.12 x -0.326503 = -0.365684
# VBE(Tr) T/Tr = 0.65 x 1.326503 = 0.862227
# eta kT/q ln(T/Tr) = 3.5 x 0.0343099 x 0.282540 = 0.033929
# VBE = -0.365684 + 0.862227 - 0.033929 = 0.462614 V
test fit-eq7-hand {one fitted point against the hand calculation} -body {
    set fit [cabin::fit::eq7 [eq7_rows 1.12 0.65 3.5 {expr {1e-7}}] 27]
    format %.6f [cabin::fit::eq7_vbe $fit 125 27]
} -result 0.462614

test fit-eq7-no-reference {a sweep without the reference temperature fails} -body {
    set rows [eq7_rows 1.12 0.65 3.5 {expr {1e-7}}]
    failure {cabin::fit::eq7 [lmap row $rows {if {[lindex $row 0] == 27} continue; set row}] 27}
} -result {{CABIN FIT} {eq. (7): no point at the reference temperature 27 C}}

test fit-eq7-negative-current {a collector current at or below zero fails} -body {
    set rows [eq7_rows 1.12 0.65 3.5 {expr {1e-7}}]
    lset rows 3 2 -1e-12
    failure {cabin::fit::eq7 $rows 27}
} -result {{CABIN FIT} {eq. (7): collector current -1e-12 at -37 C is not positive}}

test fit-least-squares-short {fewer points than unknowns plus one fails} -body {
    failure {cabin::fit::least_squares {{1 0} {0 1}} {1 2}}
} -result {{CABIN FIT} {least squares: 2 points for 2 unknowns}}

# Eq. (8): at 27 C, n kT/q ln 64 = 1.02 x 0.0258651 x 4.158883 = 0.109721 V
test fit-eq8-hand {eq. (8) gives back n, and one point matches the hand value} -body {
    set low {}
    set high {}
    foreach temp {-40 27 125} {
        set vt [cabin::fit::thermal_voltage $temp]
        lappend low [list $temp 0.5 5e-9]
        lappend high [list $temp [expr {0.5 + 1.02 * $vt * log(64)}] 320e-9]
    }
    set fit [cabin::fit::eq8 $low $high]
    list [format %.6f [dict get $fit n]] [format %.6f [expr {[lindex $high 1 1] - [lindex $low 1 1]}]]
} -result {1.020000 0.109721}

test fit-eq8-order {a pair given high first fails rather than fitting a negative n} -body {
    failure {cabin::fit::eq8 {{27 0.6 320e-9} {28 0.6 320e-9}} {{27 0.5 5e-9} {28 0.5 5e-9}}}
} -result {{CABIN FIT} {eq. (8): current ratio 0.015625 at 27 C is not above 1}}

# Resistor: 1000 x (1 + 150e-6 x 98 + 0.4e-6 x 98^2) = 1018.5416 ohm at 125 C
test fit-resistance-hand {R(T) comes back with its coefficients and the hand value at 125 C} -body {
    set rows {}
    for {set temp -40} {$temp <= 125} {incr temp 5} {
        set d [expr {$temp - 27}]
        lappend rows [list $temp [expr {1000 * (1 + 150e-6 * $d + 0.4e-6 * $d * $d)}]]
    }
    set fit [cabin::fit::resistance $rows 27]
    list [format %.4f [cabin::fit::resistance_at $fit 125 27]] [format %.2f [expr {[dict get $fit tc1] * 1e6}]]
} -result {1018.5416 150.00}

test fit-sigma {mean, sample sigma and its standard error} -body {
    lmap value [cabin::fit::sigma {1 2 3 4 5}] {format %.5f $value}
} -result {3.00000 1.58114 0.55902}

test fit-sigma-short {two samples are not a sigma} -body {
    failure {cabin::fit::sigma {1 2}}
} -result {{CABIN FIT} {sigma of 2 samples}}

test fit-window {the model window is read from the kit's model header} -body {
    lrange [cabin::fit::kit_window] 0 1
} -result {0.65 0.96}

test fit-rerun {fitting the tables again gives the same fits, and prints each residual} -body {
    set folder [file join $scratch char]
    file delete -force $folder
    file copy build/char $folder
    file delete [file join $folder fits.json]
    cabin::fit::write [cabin::spec::read spec/bandgap.yaml] $folder
    string equal [viewFile fits.json $folder] [viewFile fits.json build/char]
} -match glob -output {*eq. (7) at hbt wcs*residual*eq. (8) at hbt wcs*residual*R(T) at res wcs*residual*} -result 1

test fit-missing-table {a missing sweep table stops the fit with its name} -body {
    set folder [file join $scratch char_missing]
    file delete -force $folder
    file copy build/char $folder
    file delete [file join $folder resistor_bcs.csv]
    set result [failure {cabin::fit::write [cabin::spec::read spec/bandgap.yaml] $folder}]
    list [lindex $result 0] [file tail [lindex [split [lindex $result 1] :] 0]]
} -match glob -output * -result {{CABIN CHAR} resistor_bcs.csv}

# Figures of build/char against hand values and second simulations

# One instance's area factor has a sigma of 10 %, so VBE moves by NF kT/q x 0.1:
# 1.018 x 25.865 mV x 0.1 = 2.63 mV at 27 C
test fit-vbe-sigma-hand {per-instance VBE sigma against the kit's area sigma} -body {
    set matching [dict get [fits] matching]
    list [dict get $matching seeds] [near [expr {[dict get $matching vbe_sigma_v] * 1e3}] 2.63 0.26]
} -result {300 1}

# 260 ohm/sq x 15.5 um / 1.006 um (the kit adds 6 nm to the width) = 4006 ohm, ends not counted
test fit-rppd-hand {R(Tr) of the 1 um by 15.5 um rppd unit against sheet resistance} -body {
    foreach fit [dict get [fits] resistor typ] {
        if {[dict get $fit device] eq "rppd" && [dict get $fit l_um] == 15.5} {
            return [near [dict get $fit r0_ohm] 4006 80]
        }
    }
    return missing
} -result 1

# Many instances in one run against one instance over many seeds
test fit-matching-second {sigmas from 200 instances of one run agree with the seed sweep} -body {
    set lines [list "* 200 npn13G2 and 200 rppd units, one seed" \
        ".lib cornerHBT.lib hbt_typ_mismatch" ".lib cornerRES.lib res_typ_mismatch" \
        ".option seed=1001" ".temp 27"]
    set names {}
    for {set i 0} {$i < 200} {incr i} {
        lappend lines "I$i 0 c$i dc 100n" "XQ$i c$i c$i 0 0 npn13G2 Nx=1"
        lappend lines "V$i r$i 0 0.1" "XR$i r$i 0 0 rppd w=0.5u l=20u b=0"
    }
    lappend lines .control "set num_threads=1" op
    for {set i 0} {$i < 200} {incr i} {
        lappend lines "let v = v(c$i)" "echo \"vbe_$i = \$&v\"" \
            "let r = -0.1 / i(v$i)" "echo \"r_$i = \$&r\""
    }
    lappend lines .endc .end
    set result [cabin::ngspice::run fit_matching [join $lines \n]\n -root $scratch]
    set vbes {}
    set units {}
    for {set i 0} {$i < 200} {incr i} {
        lappend vbes [lindex [cabin::ngspice::figures $result vbe_$i] 0]
        lappend units [lindex [cabin::ngspice::figures $result r_$i] 0]
    }
    lassign [cabin::fit::sigma $vbes] - vbe_sigma
    lassign [cabin::fit::sigma $units] r_mean r_sigma
    set matching [dict get [fits] matching]
    set unit [lindex [dict get $matching resistor] 0]
    puts [format "  200 instances at seed 1001: VBE %.3f mV, rppd 0.5 x 20 um %.3f %%;\
        300 seeds: %.3f mV, %.3f %%" [expr {$vbe_sigma * 1e3}] [expr {100 * $r_sigma / $r_mean}] \
        [expr {[dict get $matching vbe_sigma_v] * 1e3}] [dict get $unit sigma_pct]]
    list [dict get $unit l_um] \
        [near [expr {$vbe_sigma / [dict get $matching vbe_sigma_v]}] 1 0.2] \
        [near [expr {100 * $r_sigma / $r_mean / [dict get $unit sigma_pct]}] 1 0.2]
} -result {20 1 1}

test fit-leakage-second {substrate leakage at 125 C from the diode sweep and the bypass sweep} -body {
    set char [cabin::predict::load build/char]
    set bypass [cabin::predict::bypass_table $char npn typ]
    lassign [cabin::predict::interpolate $bypass {0.4 125 0.35} {vce_v temp_c vbe_v}] - - isub
    lassign [cabin::predict::parasitics $char typ 5e-9 125] - diode
    list [near [expr {$isub / $diode}] 1 0.1] [expr {$diode > 50e-12 && $diode < 150e-12}]
} -result {1 1}

test fit-beta-second {beta at 27 C from the diode sweep and the bypass sweep} -body {
    set char [cabin::predict::load build/char]
    set bypass [cabin::predict::bypass_table $char npn typ]
    lassign [cabin::predict::interpolate $bypass {0.6 27 0.6} {vce_v temp_c vbe_v}] ic ib
    lassign [cabin::predict::parasitics $char typ $ic 27] diode_ib
    near [expr {$ib / $diode_ib}] 1 0.05
} -result 1

# The kit scales IS by vbic_is in each hbt section of cornerHBT.lib
test fit-bypass-is-factor {bypass current at bcs and wcs against typ follows the kit's IS factor} -body {
    set chan [open [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerHBT.lib]]
    set text [read $chan]
    close $chan
    foreach corner {bcs wcs} {
        set start [string first ".LIB hbt_$corner\n" $text]
        regexp -start $start {vbic_is = ([0-9.]+)} $text -> factor($corner)
    }
    set bypass [dict get [fits] bypass npn_ic_a]
    list $factor(bcs) $factor(wcs) \
        [near [expr {[dict get $bypass bcs] / [dict get $bypass typ]}] $factor(bcs) 0.03] \
        [near [expr {[dict get $bypass wcs] / [dict get $bypass typ]}] $factor(wcs) 0.03]
} -result {1.26 0.74 1 1}

cleanupTests
