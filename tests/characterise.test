package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root
configure -tmpdir [file join $root build tests]

set scratch [makeDirectory characterise]
set spec [cabin::spec::read spec/bandgap.yaml]

proc failure {script} {
    try {
        uplevel 1 $script
    } on error {message options} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

proc case {name} {
    file join $::root tests cases $name
}

test char-currents {instance currents run from 1.25 nA to 10.24 uA in steps of two} -body {
    set currents $cabin::characterise::currents
    list [llength $currents] [format %.4g [lindex $currents 0]] [format %.4g [lindex $currents end]] \
        [lsort -unique [lmap a [lrange $currents 0 end-1] b [lrange $currents 1 end] {
            format %.6f [expr {$b / $a}]}]]
} -result {14 1.25e-09 1.024e-05 2.000000}

test char-hbt-deck {one single-emitter instance for each current, swept over the spec's range} -body {
    set deck [cabin::characterise::hbt_deck $spec typ]
    list [llength [regexp -all -inline -line {^X\d+ c\d+ b\d+ e\d+ s\d+ npn13G2 Nx=1$} $deck]] \
        [regexp -inline -line {^dc temp .*$} $deck] [regexp -inline -line {^\.lib .*$} $deck]
} -result {14 {{dc temp -40 125 1}} {{.lib cornerHBT.lib hbt_typ}}}

test char-matching-deck {a mismatch sample has its own seed and the mismatch sections} -body {
    set deck [cabin::characterise::matching_deck $spec 17]
    list [regexp -all -inline -line {^\.(?:lib|option) .*$} $deck] \
        [llength [regexp -all -inline -line {^XR\d .* rppd .*$} $deck]]
} -result {{{.lib cornerHBT.lib hbt_typ_mismatch} {.lib cornerRES.lib res_typ_mismatch} {.option seed=17}} 2}

test char-steps {sweep steps as ngspice takes them} -body {
    cabin::characterise::steps 0.1 0.2 0.05
} -result {0.1 0.15000000000000002 0.2}

test char-wrdata-blocks {appended wrdata tables come back a block for each header} -body {
    cabin::characterise::read_wrdata [case wrdata_two_blocks.txt] {vbe ib}
} -result {{{-40.0 0.65 1e-9} {-39.0 0.64 1.1e-9}} {{-40.0 0.66 1.2e-9}}}

test char-wrdata-names {columns other than those asked for fail} -body {
    lindex [failure {cabin::characterise::read_wrdata [case wrdata_wrong_names.txt] {vbe ib}}] 1
} -match glob -result "*wrdata_wrong_names.txt: line 1: expected the columns 'vbe ib', found*"

test char-wrdata-nan {nan in a table fails} -body {
    lindex [failure {cabin::characterise::read_wrdata [case wrdata_nan.txt] {vbe ib}}] 1
} -match glob -result "*wrdata_nan.txt: line 2: 'nan' is not a finite number"

test char-wrdata-short {a short row fails} -body {
    lindex [failure {cabin::characterise::read_wrdata [case wrdata_short_row.txt] {vbe ib}}] 1
} -match glob -result "*wrdata_short_row.txt: line 2: 2 fields, expected 3"

test char-wrdata-no-names {data without column names fails} -body {
    lindex [failure {cabin::characterise::read_wrdata [case wrdata_no_names.txt] {vbe ib}}] 1
} -match glob -result "*wrdata_no_names.txt: line 1: data before the column names"

test char-wrdata-missing {a table that was not written fails} -body {
    failure {cabin::characterise::read_wrdata [case no_such.txt] {vbe ib}}
} -result [list {CABIN CHAR} "[case no_such.txt]: no table written"]

test char-plain {the tc bench's table reads, and a third column fails} -body {
    set rows [cabin::characterise::read_plain [case box_tc_rising.txt] 2]
    list [llength $rows] [lindex $rows 0] [lindex $rows end] \
        [lindex [failure {cabin::characterise::read_plain [case plain_extra_column.txt] 2}] 1]
} -result [list 166 {-40.0 0.9933} {125.0 1.0098} \
    "[case plain_extra_column.txt]: line 2: 3 fields, expected 2"]

test char-csv-roundtrip {a table written is read back, and a changed header fails} -body {
    set path [file join $scratch table.csv]
    cabin::characterise::write_csv $path {device w_um r_ohm} {{rppd 0.5 1000.5} {rhigh 1 2e4}}
    list [cabin::characterise::read_csv $path {device w_um r_ohm}] \
        [lindex [failure {cabin::characterise::read_csv $path {device l_um r_ohm}}] 1]
} -result [list {{rppd 0.5 1000.5} {rhigh 1 20000.0}} \
    "[file join $scratch table.csv]: header is not 'device,l_um,r_ohm'"]

test char-csv-garbled {a field that is not a number fails} -body {
    set path [file join $scratch garbled.csv]
    set chan [open $path w]
    puts $chan "seed,vbe_v\n1,0.70\n2,abc"
    close $chan
    lindex [failure {cabin::characterise::read_csv $path {seed vbe_v}}] 1
} -match glob -result "*garbled.csv: line 3: 'abc' is not a finite number"

test char-csv-missing {a table that is not there asks for characterise} -body {
    lindex [failure {cabin::characterise::read_csv [file join $scratch none.csv] {seed}}] 1
} -match glob -result "*none.csv: missing; run bin/cabin characterise"

test char-failed-run {a failed run stops the group and names its folder} -body {
    set deck [viewFile ngspice_error.sp [file join $root tests cases]]
    failure {cabin::characterise::group "test group" [list [list char_bad $deck]] $scratch}
} -match glob -result "{CABIN NGSPICE} {[file join $scratch build run char_bad]: Error: measure*}"

test char-gm-id-deck {one hv device for each length, VGS swept at each VDS} -body {
    set deck [cabin::characterise::gm_id_deck $spec nmos ss -40]
    list [regexp -all -inline -line {^X\d .*$} $deck] [regexp -all -inline -line {^\.(?:lib|temp) .*$} $deck] \
        [regexp -inline -line {^foreach .*$} $deck] [regexp -inline -line {^dc .*$} $deck] \
        [regexp -inline -line {^save i\(vm4\) .*$} $deck]
} -result {{{X0 m0 g 0 0 sg13_hv_nmos w=10u l=0.5u ng=1} {X1 m1 g 0 0 sg13_hv_nmos w=10u l=1u ng=1}\
{X2 m2 g 0 0 sg13_hv_nmos w=10u l=2u ng=1} {X3 m3 g 0 0 sg13_hv_nmos w=10u l=4u ng=1}\
{X4 m4 g 0 0 sg13_hv_nmos w=10u l=8u ng=1} {X5 m5 g 0 0 sg13_hv_nmos w=10u l=16u ng=1}\
{X6 m6 g 0 0 sg13_hv_nmos w=10u l=20u ng=1} {X7 m7 g 0 0 sg13_hv_nmos w=10u l=32u ng=1}} {{.lib cornerMOShv.lib mos_ss} {.temp -40}}\
{{foreach vds 0.3 0.6 1.2 2.0}} {{dc vg 0 3.3 0.01}}\
{{save i(vm4) @n.x4.nsg13_hv_nmos[gm] @n.x4.nsg13_hv_nmos[gds] @n.x4.nsg13_hv_nmos[cgg]}}}

test char-gm-id-deck-pmos {the pFET runs with its drain and gate below its source} -body {
    set deck [cabin::characterise::gm_id_deck $spec pmos tt 27]
    regexp -all -inline -line {^V[dgm][0-9]? .*$} $deck
} -result {{Vd 0 d 0.3} {Vg 0 g 0} {Vm0 m0 d 0} {Vm1 m1 d 0} {Vm2 m2 d 0} {Vm3 m3 d 0} {Vm4 m4 d 0}\
{Vm5 m5 d 0} {Vm6 m6 d 0} {Vm7 m7 d 0}}

test char-pair-deck {a mismatch sample holds every pair at its own seed} -body {
    set deck [cabin::characterise::pair_deck $spec 42 {{nmos 2 2 1e-6 1.5} {pmos 10 40 2e-7 1.6}}]
    list [regexp -all -inline -line {^\.(?:lib|option) .*$} $deck] [regexp -all -inline -line {^X.*$} $deck]
} -result {{{.lib cornerMOShv.lib mos_tt_mismatch} {.option seed=42}} {{X0a n0a n0a 0 0 sg13_hv_nmos w=2u l=2u ng=1}\
{X0b n0b n0b 0 0 sg13_hv_nmos w=2u l=2u ng=1} {X1a n1a n1a 0 0 sg13_hv_pmos w=10u l=40u ng=1}\
{X1b n1b n1b 0 0 sg13_hv_pmos w=10u l=40u ng=1}}}

# A gm/ID run of one length and two VDS, VGS 0 to 0.5 V, written as the deck would
proc gm_id_run {name blocks} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set chan [open [file join $folder mos_0.txt] w]
    foreach block $blocks {
        puts $chan " v-sweep id gm gds cgg"
        foreach row $block {
            puts $chan " [join $row { }]"
        }
    }
    close $chan
    return $folder
}

proc small_sweep {script} {
    namespace eval cabin::characterise {
        set saved [list $gm_id_lengths $gm_id_vds $gm_id_vgs]
        set gm_id_lengths 8
        set gm_id_vds {0.3 0.6}
        set gm_id_vgs {0 0.5 0.1}
    }
    try {
        uplevel 1 $script
    } finally {
        namespace eval cabin::characterise {
            lassign $saved gm_id_lengths gm_id_vds gm_id_vgs
        }
    }
}

set sweep {{0 1e-14 -1e-15 1e-15 1e-13} {0.1 2e-14 1e-13 1e-15 1e-13} {0.2 1e-13 1e-12 1e-15 1e-13}
    {0.3 1e-12 2e-11 1e-14 1e-13} {0.4 1e-11 2e-10 1e-13 1e-13} {0.5 1e-10 2e-9 -1e-12 1e-13}}

test char-gm-id-rows {rows below the VGS floor are left out, gds keeps its sign} -body {
    set folder [gm_id_run rows [list $sweep $sweep]]
    lmap row [small_sweep {cabin::characterise::gm_id_rows 27 $folder}] {
        lmap value $row {format %.6g $value}
    }
} -result {{8 27 0.3 0.3 1e-12 2e-11 1e-14 1e-13 20 0.01 1e-13 1e-14}\
{8 27 0.3 0.4 1e-11 2e-10 1e-13 1e-13 20 0.01 1e-12 1e-14}\
{8 27 0.3 0.5 1e-10 2e-09 -1e-12 1e-13 20 -0.01 1e-11 1e-14}\
{8 27 0.6 0.3 1e-12 2e-11 1e-14 1e-13 20 0.01 1e-13 1e-14}\
{8 27 0.6 0.4 1e-11 2e-10 1e-13 1e-13 20 0.01 1e-12 1e-14}\
{8 27 0.6 0.5 1e-10 2e-09 -1e-12 1e-13 20 -0.01 1e-11 1e-14}}

test char-gm-id-negative {a gm of zero at the floor fails with the run's file} -body {
    set bad [lreplace $sweep 3 3 {0.3 1e-12 0 1e-14 1e-13}]
    set folder [gm_id_run zero_gm [list $sweep $bad]]
    small_sweep {lindex [failure {cabin::characterise::gm_id_rows 27 $folder}] 1}
} -result "[file join $scratch zero_gm mos_0.txt]: gm is 0 at L 8 um, VDS 0.6 V, VGS 0.3 V"

test char-gm-id-block {a run with a VDS block missing fails} -body {
    set folder [gm_id_run one_block [list $sweep]]
    small_sweep {lindex [failure {cabin::characterise::gm_id_rows 27 $folder}] 1}
} -result "[file join $scratch one_block mos_0.txt]: 1 blocks, expected one for each VDS of 0.3 0.6 V"

test char-gm-id-missing {a length without its table fails} -body {
    set folder [file join $scratch empty_run]
    file mkdir $folder
    small_sweep {lindex [failure {cabin::characterise::gm_id_rows 27 $folder}] 1}
} -result "[file join $scratch empty_run mos_0.txt]: no table written"

test char-tables {characterise wrote every table and the fits} -body {
    lsort [lmap path [glob -directory build/char *] {file tail $path}]
} -result {bypass_nmos_ff.csv bypass_nmos_fs.csv bypass_nmos_sf.csv bypass_nmos_ss.csv\
bypass_nmos_tt.csv bypass_npn_bcs.csv bypass_npn_typ.csv bypass_npn_wcs.csv fits.json hbt_bcs.csv\
hbt_typ.csv hbt_wcs.csv matching.csv mos.json mos_matching.csv mos_sg13_hv_nmos_ff.csv\
mos_sg13_hv_nmos_ss.csv mos_sg13_hv_nmos_tt.csv mos_sg13_hv_pmos_ff.csv mos_sg13_hv_pmos_ss.csv\
mos_sg13_hv_pmos_tt.csv resistor_bcs.csv resistor_typ.csv resistor_wcs.csv}

cleanupTests
