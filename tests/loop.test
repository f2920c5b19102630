package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root
configure -tmpdir [file join $root build tests]

proc case {name} {
    return [file join $::root tests cases $name]
}

# Error message of a script, or "no error"
proc failure {script} {
    try {
        uplevel 1 $script
    } on error {message} {
        return $message
    }
    return "no error"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A loop table as the bench's deck writes it, from rows of frequency, |T| in dB and phase in degrees
proc table {name rows} {
    set pi [expr {acos(-1)}]
    set lines [list " frequency           return_ratio        return_ratio"]
    foreach row $rows {
        lassign $row frequency db phase
        set magnitude [expr {10 ** ($db / 20.0)}]
        set angle [expr {$phase * $pi / 180}]
        lappend lines [format " %.12e %.12e %.12e" $frequency \
            [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]]
    }
    return [makeFile [join $lines \n] $name]
}

proc figures {name rows} {
    cabin::loop::figures [cabin::loop::read_table [table $name $rows]]
}

# Crossings rounded for comparison
proc crossings {result} {
    lmap crossing [dict get $result crossings] {
        lassign $crossing frequency margin
        list [format %.4g $frequency] [format %.3f $margin]
    }
}

# Break

test loop-break-schematic {every mirror unit on PG moves to the new net, nothing else does} -body {
    set original [split [cabin::slurp [case loop_schematic.spice]] \n]
    set broken [cabin::loop::break_loop [join $original \n] bandgap]
    set lines [split [dict get $broken text] \n]
    list [dict get $broken units] [dict get $broken drive] [dict get $broken ports] \
        [lsearch -all -inline $lines *loop_gate*] \
        [string equal [lsearch -all -inline -not $lines *loop_gate*] \
            [lsearch -all -inline -not -regexp $original {^(\.subckt|XP[1-6]_)}]]
} -result [list {XP1_0 XP1_1 XP3_0 XP4_0 XP5_0 XP6_0} PG {VDD VSS VREF PG loop_gate} \
    [list {.subckt bandgap VDD VSS VREF PG loop_gate} \
        {XP1_0 HA loop_gate VDD VDD sg13_hv_pmos w=8u l=20u ng=1} \
        {XP1_1 HA loop_gate VDD VDD sg13_hv_pmos w=8u l=20u ng=1} \
        {XP3_0 HC loop_gate VDD VDD sg13_hv_pmos w=8u l=20u ng=1} \
        {XP4_0 HT loop_gate VDD VDD sg13_hv_pmos w=8u l=20u ng=1} \
        {XP5_0 NS loop_gate VDD VDD sg13_hv_pmos w=8u l=20u ng=1} \
        {XP6_0 NCAS loop_gate VDD VDD sg13_hv_pmos w=8u l=20u ng=1}] 1]

test loop-break-schematic-drivers {NCB, LBC, S3 and CS stay on PG} -body {
    set broken [cabin::loop::break_loop [cabin::slurp [case loop_schematic.spice]] bandgap]
    lsearch -all -inline -regexp [split [dict get $broken text] \n] {^X(NCB|LBC|S3|CS)}
} -result {{XNCB_0 PG NCAS FB VSS sg13_hv_nmos w=4u l=4u ng=1} {XLBC_0 PG PC LHB VDD sg13_hv_pmos w=4u l=4u ng=1}\
    {XS3_0 PG X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1} {XCS VDD PG cap_cmim w=40u l=40u}}

test loop-break-extracted {units on two pieces of PG: an M line with drain and source swapped, a continued X line} -body {
    set broken [cabin::loop::break_loop [cabin::slurp [case loop_extracted.spice]] bandgap]
    set lines [split [dict get $broken text] \n]
    list [dict get $broken units] [dict get $broken drive] [lindex $lines 2] \
        [lsearch -all -inline -regexp $lines {^(X0|M1|X2) }] [lsearch -all -inline -regexp $lines {^(X3|M4|X5|X6) }]
} -result [list {X0 M1 X2} PG__3 {.subckt bandgap VDD VSS VREF PG__3 loop_gate} \
    [list {X0 HA__1 loop_gate VDD__2 VDD__1 sg13_hv_pmos ad=3.04p pd=16.76u as=3.04p ps=16.76u w=8u l=20u pre_layout=0} \
        {M1 VDD__4 loop_gate HT__1 VDD__1 sg13_hv_pmos ad=3.04p pd=16.76u as=3.04p ps=16.76u w=8u l=20u pre_layout=0} \
        {X2 NS__1 loop_gate VDD__3 VDD__1 sg13_hv_pmos ad=3.04p pd=16.76u as=3.04p ps=16.76u w=8u l=20u pre_layout=0}] \
    [list {X3 PG__1 NCAS__1 FB__1 VSS__1 sg13_hv_nmos ad=1.52p pd=8.76u as=1.52p ps=8.76u w=4u l=4u pre_layout=0} \
        {M4 PG__2 PC__1 LHB__1 VDD__5 sg13_hv_pmos ad=1.52p pd=8.76u as=1.52p ps=8.76u w=4u l=4u pre_layout=0} \
        {X5 PG__2 X__1 VSS__2 VSS__1 sg13_hv_nmos ad=0.114p pd=1.36u as=0.114p ps=1.36u w=0.3u l=10u pre_layout=0} \
        {X6 VDD__6 PG__1 cap_cmim l=40u w=40u}]]

test loop-break-extracted-order {the first unit's piece drives, whichever piece that is} -body {
    set text [cabin::slurp [case loop_extracted.spice]]
    set moved [string map {"X0 HA__1 PG__3" "X0 HA__1 PG__5"} $text]
    list [dict get [cabin::loop::break_loop $text bandgap] drive] \
        [dict get [cabin::loop::break_loop $moved bandgap] drive]
} -result {PG__3 PG__5}

test loop-break-extracted-pieces {the PG pieces keep their wiring and capacitance} -body {
    set broken [cabin::loop::break_loop [cabin::slurp [case loop_extracted.spice]] bandgap]
    lsearch -all -inline [split [dict get $broken text] \n] {[RC]w*}
} -result {{Rw1 PG__1 PG__2 12.4871} {Rw2 PG__2 PG__3 40.0913} {Rw3 PG__3 PG__5 33.0028} {Cw1 VSS PG__3 1.24286e-14} {Cw2 VSS PG__5 1.1e-14}}

test loop-break-block {every unit of P1 to P6 of the folded-cascode schematic moves, and only those} -body {
    set design [cabin::netlist::read_design [case bandgap.folded.json]]
    set broken [cabin::loop::break_loop [cabin::netlist::bandgap $design] bandgap]
    set units [dict get $broken units]
    list [llength $units] [lsort -unique [lmap unit $units {regsub {_\d+$} $unit {}}]] [dict get $broken drive]
} -result {24 {XP1 XP2 XP3 XP4 XP5 XP6} PG}

test loop-break-no-gate {a netlist without a MOS gate on PG fails} -body {
    failure {cabin::loop::break_loop [cabin::slurp [case loop_no_pg_gate.spice]] bandgap}
} -result {no MOS of bandgap has its gate on net PG}

test loop-break-nmos {an NMOS gated by PG fails} -body {
    failure {cabin::loop::break_loop [cabin::slurp [case loop_nmos_on_pg.spice]] bandgap}
} -result {NMOS XN9_0 has its gate on PG, so the break would leave a path around it}

test loop-break-off-vdd {a PMOS gated by PG with its source off VDD fails, though its body is on VDD} -body {
    failure {cabin::loop::break_loop [cabin::slurp [case loop_pmos_off_vdd.spice]] bandgap}
} -result {PMOS XP1C_0 has its gate on PG but its source on HA, not on VDD}

test loop-break-off-vdd-extracted {a unit on a piece of PG whose channel misses every VDD piece fails} -body {
    set text [string map {"X2 NS__1 PG__5 VDD__3" "X2 NS__1 PG__5 HB__3"} \
        [cabin::slurp [case loop_extracted.spice]]]
    failure {cabin::loop::break_loop $text bandgap}
} -result {PMOS X2 has its gate on PG but its source on HB__3, not on VDD}

test loop-break-no-cell {a cell that the netlist lacks fails} -body {
    failure {cabin::loop::break_loop [cabin::slurp [case loop_schematic.spice]] bandgap_trim}
} -result {no subcircuit bandgap_trim in the netlist}

test loop-break-taken-name {a cell that already has the new net fails} -body {
    set text [string map {XS3_0 "XS4_0 loop_gate X VSS VSS sg13_hv_nmos w=1u l=1u\nXS3_0"} \
        [cabin::slurp [case loop_schematic.spice]]]
    failure {cabin::loop::break_loop $text bandgap}
} -result {the cell already has a net loop_gate}

test loop-break-short-line {a MOS line with three nodes fails} -body {
    set text [string map {"XP4_0 HT PG VDD VDD" "XP4_0 HT PG VDD"} [cabin::slurp [case loop_schematic.spice]]]
    failure {cabin::loop::break_loop $text bandgap}
} -match glob -result {cannot read the MOS line 'XP4_0 HT PG VDD sg13_hv_pmos*}

test loop-same-point {VREF 0.49 mV from the closed loop's passes, either way} -body {
    list [cabin::loop::same_point 1.04049 1.04] [cabin::loop::same_point 1.04 1.04049]
} -result {{} {}}

foreach {name broken closed} {above 1.04051 1.04 below 1.04 1.04051} {
    test loop-moved-point-$name "VREF 0.51 mV from the closed loop's fails, broken $name closed" -body {
        failure {cabin::loop::same_point $broken $closed}
    } -match glob -result {VREF is * V with the loop broken and * V closed, so the break moved the operating point}
}

# Figures from loop tables

test loop-one-crossing {60 dB at 1 Hz, crossing halfway in log between +10 and -10 dB} -body {
    set result [figures one.txt {
        {0.1 60 0} {1 60 -1} {10 40 -90} {1e3 10 -120} {1e4 -10 -140} {1e8 -60 -170}
    }]
    list [format %.3f [dict get $result gain_db]] [format %.3f [dict get $result margin_deg]] \
        [crossings $result]
} -result {60.000 50.000 {{3162 50.000}}}

test loop-unwrapped {a crossing past -180 degrees is a negative margin} -body {
    set result [figures wrapped.txt {
        {0.1 60 -10} {1 60 -20} {1e3 20 -170} {1e4 10 -185} {1e5 -10 -195} {1e8 -60 -200}
    }]
    format %.3f [dict get $result margin_deg]
} -result -10.000

# Two crossings on a loop that rises through 1 and falls again, with the lesser margin first and last
test loop-two-crossings-least-first {the margin of the first crossing is the lesser} -body {
    set result [figures least_first.txt {
        {0.1 -10 0} {1 -10 -130} {10 10 -150} {1e3 10 -110} {1e4 -10 -130} {1e8 -60 -170}
    }]
    list [format %.3f [dict get $result margin_deg]] [crossings $result]
} -result {40.000 {{3.162 40.000} {3162 60.000}}}

test loop-two-crossings-least-last {the margin of the second crossing is the lesser} -body {
    set result [figures least_last.txt {
        {0.1 -10 0} {1 -10 -10} {10 10 -90} {1e3 10 -110} {1e4 -10 -170} {1e8 -60 -175}
    }]
    list [format %.3f [dict get $result margin_deg]] [crossings $result]
} -result {40.000 {{3.162 130.000} {3162 40.000}}}

test loop-never-below-one {|T| that never falls below 1 fails} -body {
    failure {figures never.txt {{0.1 60 0} {1 60 -1} {1e4 20 -90} {1e8 1 -100}}}
} -result {|T| never falls below 1 up to 1e+08 Hz (lowest 1.0 dB)}

test loop-above-one-at-top {|T| back above 1 at the top of the sweep fails} -body {
    failure {figures top.txt {{0.1 60 0} {1 60 -1} {1e4 -10 -90} {1e8 3 -100}}}
} -result {|T| is still 3.0 dB at 1e+08 Hz, the top of the sweep, so a unity crossing may lie beyond it}

test loop-below-one {|T| below 1 over the whole sweep fails} -body {
    failure {figures below.txt {{0.1 -1 0} {1 -1 -1} {1e8 -60 -100}}}
} -result {|T| stays below 1 over the whole sweep}

test loop-positive-feedback {T of 180 degrees at the bottom of the sweep fails} -body {
    failure {figures positive.txt {{0.1 60 180} {1 60 179} {1e4 -10 90} {1e8 -60 0}}}
} -result {T has a phase of 180.0 degrees at 0.1 Hz, so the loop is positive feedback at DC or its first pole lies below the sweep}

test loop-phase-past-quadrant {-91 degrees at the bottom of the sweep fails} -body {
    failure {figures past.txt {{0.1 60 -91} {1 40 -92} {1e4 -10 -120} {1e8 -60 -170}}}
} -result {T has a phase of -91.0 degrees at 0.1 Hz, so the loop is positive feedback at DC or its first pole lies below the sweep}

test loop-phase-within-quadrant {-89 degrees at the bottom of the sweep is still negative feedback} -body {
    set result [figures within.txt {{0.1 60 -89} {1 40 -90} {1e4 -10 -120} {1e8 -60 -170}}]
    format %.1f [dict get $result gain_db]
} -result 40.0

test loop-not-reaching-gain {a sweep starting above 1 Hz fails} -body {
    failure {figures late.txt {{2 60 0} {1e4 -10 -120} {1e8 -60 -170}}}
} -result {the sweep does not reach 1 Hz}

test loop-garbled-line {a garbled number in the table fails} -body {
    set path [table garbled.txt {{0.1 60 0} {1 60 -1} {1e4 -10 -120} {1e8 -60 -170}}]
    set text [string map {9.998476951564e+02 9.99847695q564e+02} [cabin::slurp $path]]
    failure {cabin::loop::read_table [makeFile $text garbled.txt]}
} -match glob -result {*garbled.txt: line 3: '9.99847695q564e+02' is not a finite number}

test loop-garbled-frequency {a garbled frequency reads as a stray header and fails} -body {
    set path [table garbled.txt {{0.1 60 0} {1 60 -1} {1e4 -10 -120} {1e8 -60 -170}}]
    set text [string map {" 1.000000000000e+00 " " 1.0000000q0000e+00 "} [cabin::slurp $path]]
    failure {cabin::loop::read_table [makeFile $text garbled.txt]}
} -match glob -result {*garbled.txt: line 3: expected the columns 'return_ratio return_ratio', found '1.0000000q0000e+00 *'}

test loop-short-line {a line without the imaginary part fails} -body {
    set path [table short.txt {{0.1 60 0} {1 60 -1} {1e4 -10 -120} {1e8 -60 -170}}]
    set lines [split [cabin::slurp $path] \n]
    lset lines 2 [lrange [lindex $lines 2] 0 1]
    failure {cabin::loop::read_table [makeFile [join $lines \n] short.txt]}
} -match glob -result {*short.txt: line 3: 2 fields, expected 3}

test loop-falling-frequency {frequencies out of order fail} -body {
    failure {cabin::loop::read_table [table falling.txt {{1 60 0} {0.1 60 0} {1e8 -60 -170}}]}
} -match glob -result {*falling.txt: frequencies do not rise from above zero at 0.1 Hz}

test loop-no-table {a missing table fails} -body {
    failure {cabin::loop::read_table [file join [temporaryDirectory] none.txt]}
} -match glob -result {*none.txt: no table written}

# The whole bench on the stand-in loop

# Magnitude and phase in degrees of T of tests/cases/loop_standin.spice: T0 = gm R 2 gm_unit R_leg
# over poles at R (C + 2 Cg) on PG and R_leg C_leg on A
proc standin_t {frequency} {
    set pi [expr {acos(-1)}]
    set w [expr {2 * $pi * $frequency}]
    set t0 [expr {100e-6 * 1e6 * 2 * 0.5e-3 * 20e3}]
    set first [expr {$w * 1e6 * (1e-9 + 2 * 0.25e-9)}]
    set second [expr {$w * 20e3 * 20e-12}]
    list [expr {$t0 / sqrt((1 + $first ** 2) * (1 + $second ** 2))}] \
        [expr {-(atan($first) + atan($second)) * 180 / $pi}]
}

# Gain at 1 Hz in dB, unity-gain frequency and phase margin of the stand-in, by bisection
proc hand_loop {} {
    set low 0.0
    set high 8.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex [standin_t [expr {10 ** $middle}]] 0] > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set unity [expr {10 ** $low}]
    list [expr {20 * log10([lindex [standin_t 1] 0])}] $unity [expr {180 + [lindex [standin_t $unity] 1]}]
}

proc run_bench {netlist folder} {
    set header [makeFile ".option reltol=1e-4\n.temp 27\n.param vdd=3.3" header.spice $folder]
    set status 0
    if {[catch {exec env SIGNOFF_NETLIST=$netlist SIGNOFF_HEADER=$header SIGNOFF_DIR=$folder \
            tclsh benches/loop.tcl bandgap 2>@1} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

test loop-standin {the bench reads T0 and the margin of the stand-in within 0.2 dB and 1 degree} -body {
    lassign [run_bench [case loop_standin.spice] [makeDirectory standin]] status output
    lassign [hand_loop] gain unity margin
    set figures [cabin::ngspice::parse $output]
    lassign [cabin::ngspice::figures $figures {loop_gain_db phase_margin_deg}] measured_gain measured_margin
    regexp {# unity gain at (\S+) Hz} $output -> measured_unity
    list $status [dict keys $figures] [near $measured_gain $gain 0.2] [near $measured_margin $margin 1] \
        [near $measured_unity $unity [expr {0.02 * $unity}]] [format "%.2f %.3g %.1f" $gain $unity $margin]
} -result {0 {loop_gain_db phase_margin_deg} 1 1 1 {66.02 1.91e+05 64.4}}

test loop-standin-no-gate {the bench exits non-zero without a gate on PG} -body {
    run_bench [case loop_no_pg_gate.spice] [makeDirectory no_gate]
} -result {1 {loop: no MOS of bandgap has its gate on net PG}}

test loop-standin-failed-run {the bench exits non-zero when ngspice fails} -body {
    set text [string map {"Rtop VDD" "Xbroken A VSS nokit_part\nRtop VDD"} [cabin::slurp [case loop_standin.spice]]]
    set folder [makeDirectory failed_run]
    lassign [run_bench [makeFile $text standin_broken.spice $folder] $folder] status output
    list $status [string match "loop: *build/run/loop: ngspice failed*" $output]
} -result {1 1}

cleanupTests
