package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root
configure -tmpdir [file join $root build tests]

set scratch [makeDirectory mos]
set cases [file join $root tests cases]
set spec [cabin::spec::read spec/bandgap.yaml]

proc failure {script} {
    try {
        uplevel 1 $script
    } on error {message options} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

proc pelgrom_file {name text} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set chan [open [file join $folder mos.json] w]
    puts $chan $text
    close $chan
    return $folder
}

# Small table: L 1 and 2 um, 27 and 125 C, VDS 0.3 and 0.6 V, VGS 0.3 to 0.7 V
set table [cabin::mos::load $cases small tt]

test mos-load {the table's grid} -body {
    dict get $table lengths
} -result {1 2}

test mos-grid {temperatures, VDS and VGS of the table} -body {
    list [dict get $table temps] [dict get $table vds] [dict get $table vgs]
} -result {{27 125} {0.3 0.6} {0.3 0.4 0.5 0.6 0.7}}

test mos-at-vgs-middle {halfway in VGS and VDS is the mean of the four corners} -body {
    rounded [dict values [cabin::mos::at_vgs $table 1 27 0.45 0.45]]
} -result {0.45 3.3e-09 20.25 0.075 1.15e-15}

test mos-at-vgs-node {a grid point returns the table's own row} -body {
    rounded [dict values [cabin::mos::at_vgs $table 2 125 0.6 0.5]]
} -result {0.5 4.8e-09 16 0.05 1.2e-15}

test mos-at-vgs-vds-low {VDS at the table's lowest is taken, just below it is refused} -body {
    list [rounded [dict get [cabin::mos::at_vgs $table 1 27 0.3 0.4] id_w]] \
        [failure {cabin::mos::at_vgs $table 1 27 0.2999 0.4}]
} -result [list 2e-09 [list {CABIN MOS} \
    "[file join $cases mos_small_tt.csv]: VDS 0.2999 V is outside the table's 0.3 V to 0.6 V"]]

test mos-at-vgs-vds-high {VDS at the table's highest is taken, just above it is refused} -body {
    list [rounded [dict get [cabin::mos::at_vgs $table 1 27 0.6 0.4] id_w]] \
        [lindex [failure {cabin::mos::at_vgs $table 1 27 0.6001 0.4}] 1]
} -result [list 2.4e-09 \
    "[file join $cases mos_small_tt.csv]: VDS 0.6001 V is outside the table's 0.3 V to 0.6 V"]

test mos-at-vgs-range {VGS just outside the sweep is refused at both ends} -body {
    list [lindex [failure {cabin::mos::at_vgs $table 1 27 0.3 0.2999}] 1] \
        [lindex [failure {cabin::mos::at_vgs $table 1 27 0.3 0.7001}] 1] \
        [rounded [dict get [cabin::mos::at_vgs $table 1 27 0.3 0.7] id_w]]
} -result [list \
    "[file join $cases mos_small_tt.csv]: VGS 0.2999 V is outside the table's 0.3 V to 0.7 V" \
    "[file join $cases mos_small_tt.csv]: VGS 0.7001 V is outside the table's 0.3 V to 0.7 V" \
    1.6e-08]

test mos-length {a length that is not in the table is refused} -body {
    failure {cabin::mos::at_vgs $table 4 27 0.3 0.5}
} -result [list {CABIN MOS} \
    "[file join $cases mos_small_tt.csv]: L 4 um is not in the table (1, 2 um)"]

test mos-temperature {a temperature that is not in the table is refused} -body {
    lindex [failure {cabin::mos::at_gm_id $table 1 85 0.3 10}] 1
} -result "[file join $cases mos_small_tt.csv]: temperature 85 C is not in the table (27, 125 C)"

test mos-at-gm-id {gm/ID is found above the peak, not on the rising side below it} -body {
    rounded [dict values [cabin::mos::at_gm_id $table 1 27 0.3 20]]
} -result {0.45 3e-09 20 0.1 1.15e-15}

test mos-at-gm-id-vds {between two VDS the blended curve is searched} -body {
    rounded [dict values [cabin::mos::at_gm_id $table 1 27 0.45 9]]
} -result {0.6 8.8e-09 9 0.075 1.3e-15}

test mos-at-gm-id-peak {gm/ID at the peak is found, just above it is refused} -body {
    list [rounded [dict get [cabin::mos::at_gm_id $table 1 27 0.3 25] vgs]] \
        [failure {cabin::mos::at_gm_id $table 1 27 0.3 25.001}]
} -result [list 0.4 [list {CABIN MOS} "[file join $cases mos_small_tt.csv]: L 1 um, 27 C, VDS 0.3 V:\
    gm/ID 25.001 /V is above the peak of 25 /V at VGS 0.4 V"]]

test mos-at-gm-id-low {gm/ID at the table's lowest is found, just below it is refused} -body {
    list [rounded [dict get [cabin::mos::at_gm_id $table 1 27 0.6 5] vgs]] \
        [lindex [failure {cabin::mos::at_gm_id $table 1 27 0.6 4.999}] 1]
} -result [list 0.7 "[file join $cases mos_small_tt.csv]: L 1 um, 27 C, VDS 0.6 V:\
    gm/ID 4.999 /V is below the table's lowest above the peak, 5 /V"]

test mos-vgs-for {VGS for a current density, in VGS and across VDS} -body {
    list [rounded [cabin::mos::vgs_for $table 1 27 0.3 3e-9]] \
        [rounded [cabin::mos::vgs_for $table 1 27 0.45 3.3e-9]]
} -result {0.45 0.45}

test mos-vgs-for-range {a current density just outside the table is refused at both ends} -body {
    list [lindex [failure {cabin::mos::vgs_for $table 1 27 0.3 0.999e-9}] 1] \
        [lindex [failure {cabin::mos::vgs_for $table 1 27 0.3 16.01e-9}] 1] \
        [rounded [cabin::mos::vgs_for $table 1 27 0.3 16e-9]]
} -result [list \
    "[file join $cases mos_small_tt.csv]: L 1 um, 27 C, VDS 0.3 V: 9.99e-10 A/um is outside\
    the table's 1e-09 to 1.6e-08 A/um" \
    "[file join $cases mos_small_tt.csv]: L 1 um, 27 C, VDS 0.3 V: 1.601e-08 A/um is outside\
    the table's 1e-09 to 1.6e-08 A/um" 0.7]

test mos-missing {a table that is not there is refused} -body {
    failure {cabin::mos::load $cases none tt}
} -result [list {CABIN MOS} "[file join $cases mos_none_tt.csv]: missing; run bin/cabin characterise"]

test mos-garbled {a field that is not a number is refused} -body {
    lindex [failure {cabin::mos::load $cases garbled tt}] 1
} -result "[file join $cases mos_garbled_tt.csv]: line 8: 'abc' is not a finite number"

test mos-header {a table with other columns is refused} -body {
    set chan [open [file join $scratch mos_header_tt.csv] w]
    puts $chan "l_um,temp_c,vds_v,vgs_v,id_a\n1,27,0.3,0.3,1e-8"
    close $chan
    lindex [failure {cabin::mos::load $scratch header tt}] 1
} -result "[file join $scratch mos_header_tt.csv]: header is not\
    'l_um,temp_c,vds_v,vgs_v,id_a,gm_s,gds_s,cgg_f,gm_id,gds_id,id_w,cgg_w'"

test mos-gap {a table without one of its blocks is refused} -body {
    lindex [failure {cabin::mos::load $cases gap tt}] 1
} -result "[file join $cases mos_gap_tt.csv]: no rows for L 2 um, 125 C, VDS 0.6 V"

test mos-falling {a current that falls with VGS is refused} -body {
    lindex [failure {cabin::mos::load $cases falling tt}] 1
} -result "[file join $cases mos_falling_tt.csv]: line 4: ID does not rise with VGS"

test mos-pelgrom {the constants of a device come back from mos.json} -body {
    set folder [pelgrom_file good {{"sg13_hv_nmos": {"avt_mv_um": 5.5, "abeta_pct_um": 0.9,
        "seeds": 300, "sizes": [[2, 2], [4, 16]], "sigma_vt_mv": [2.7, 0.69],
        "sigma_beta_pct": [0.45, 0.11]}}}]
    set constants [cabin::mos::pelgrom $folder sg13_hv_nmos]
    list [dict get $constants avt_mv_um] [dict get $constants sizes] \
        [lindex [failure {cabin::mos::pelgrom $folder sg13_hv_pmos}] 1]
} -result [list 5.5 {{2 2} {4 16}} "[file join $scratch good mos.json]: no constants for sg13_hv_pmos"]

test mos-pelgrom-garbled {a mos.json that is not JSON or lacks a constant is refused} -body {
    set garbled [pelgrom_file garbled {{"sg13_hv_nmos": {"avt_mv_um": 5.5,}}}]
    set short [pelgrom_file short {{"sg13_hv_nmos": {"avt_mv_um": 5.5, "seeds": 300}}}]
    list [lindex [failure {cabin::mos::pelgrom $garbled sg13_hv_nmos}] 0] \
        [lindex [failure {cabin::mos::pelgrom $short sg13_hv_nmos}] 1] \
        [lindex [failure {cabin::mos::pelgrom [file join $scratch nowhere] sg13_hv_nmos}] 1]
} -result [list {CABIN MOS} "[file join $scratch short mos.json]: sg13_hv_nmos has no abeta_pct_um" \
    "[file join $scratch nowhere mos.json]: missing; run bin/cabin characterise"]

test mos-pelgrom-fit {the fit returns a known constant, exact and by least squares} -body {
    set sizes {{2 2} {4 16} {10 40}}
    set exact [cabin::characterise::pelgrom_fit $sizes \
        [lmap size $sizes {expr {7.5 / sqrt([lindex $size 0] * [lindex $size 1])}}]]
    set scattered [cabin::characterise::pelgrom_fit $sizes {2.6 0.6 0.25}]
    list [format %.6f [dict get $exact constant]] [format %.6f [dict get $scattered constant]] \
        [rounded [dict get $scattered residuals]]
} -result {7.500000 5.174825 {0.0125874 -0.0468531 -0.00874126}}

test mos-pelgrom-fit-size {a size without area is refused} -body {
    failure {cabin::characterise::pelgrom_fit {{2 2} {0 16} {10 40}} {1 1 1}}
} -result {{CABIN CHAR} {pelgrom fit: size 0 x 16 um}}

test mos-nearest-length {a pair takes the table length closest by ratio, whole numbers too} -body {
    lmap l {40 3 2 0.3 1.4 1.5} {cabin::characterise::nearest_length {0.5 1 2 4 8 16 32} $l}
} -result {32 4 2 0.5 1 2}

test mos-pair-solve {dVT and dbeta come back from the two differences of a pair} -body {
    # dVGS = dVT - dbeta / 5 and dID/ID = dbeta - 2 dVT, for dVT 2 mV and dbeta 1 %
    rounded [cabin::characterise::pair_solve 0.0 5 0.006 2]
} -result {0.002 0.01}

test mos-pair-solve-order {the fixed VGS must have the lower gm/ID} -body {
    list [lindex [failure {cabin::characterise::pair_solve 0 5 0.006 5}] 0] \
        [rounded [cabin::characterise::pair_solve 0.001 5 0 4]]
} -result {{CABIN CHAR} {0.005 0.02}}

# gm/ID of the sweep at L 8 um, VDS 0.6 V, VGS 0.8 V, 27 C, tt, against (ID+ - ID-) / 2 mV / ID
# of two operating points 1 mV either side
proc finite_difference {kind vgs} {
    set device [dict get $::spec devices $kind]
    set sign [expr {$kind eq "nmos" ? "" : "-"}]
    set lines [list "* $device at mos tt and 27 C: ID 1 mV either side of VGS $vgs V"]
    lappend lines ".lib cornerMOShv.lib mos_tt" ".temp 27" "Vd d 0 ${sign}0.6" \
        "Vg g 0 $sign[expr {$vgs - 1e-3}]" "X0 d g 0 0 $device w=10u l=8u ng=1"
    lappend lines .control "set num_threads=1" op "let low = abs(i(vd))" {echo "low = $&low"} \
        "alter vg dc = $sign[expr {$vgs + 1e-3}]" op "let high = abs(i(vd))" \
        {echo "high = $&high"} .endc .end
    set result [cabin::ngspice::run fd_$kind [join $lines \n]\n -root $::scratch]
    lassign [cabin::ngspice::figures $result {low high}] low high
    return [expr {($high - $low) / 2e-3}]
}

test mos-gm-id-sweep {gm/ID of the sweep is within 2 % of a finite difference of ID} -body {
    set errors {}
    foreach kind {nmos pmos} {
        set device [dict get $spec devices $kind]
        cabin::ngspice::run sweep_$kind [cabin::characterise::gm_id_deck $spec $kind tt 27] \
            -root $scratch
        set rows [cabin::characterise::gm_id_rows 27 \
            [cabin::ngspice::folder sweep_$kind $scratch]]
        set row [lsearch -inline -exact -index 3 \
            [lsearch -all -inline -exact -index 2 [lsearch -all -inline -exact -index 0 $rows 8] 0.6] 0.8]
        set gm_id [lindex $row 8]
        set error [expr {[finite_difference $kind 0.8] / [lindex $row 4] / $gm_id - 1}]
        lappend errors [expr {abs($error) < 0.02 ? "within" : "$kind off by [format %.2f%% [expr {100 * $error}]]"}]
    }
    set errors
} -result {within within}

cleanupTests
