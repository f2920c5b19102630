package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root
configure -tmpdir [file join $root build tests]

proc failure {script} {
    try {
        uplevel 1 $script
    } on error {message options} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

proc case {name} {
    file join tests cases $name
}

proc draws {args} {
    set result {}
    set index 0
    foreach values $args {
        incr index
        lappend result [list "extraction $index" $values]
    }
    return $result
}

proc problems {args} {
    dict get [cabin::naming::compare [draws {*}$args]] problems
}

# Configuration

test naming-config {benches, guarded benches, rows, faults and corners of a configuration} -body {
    set setup [cabin::naming::configuration [case naming_config.toml] $root]
    set fault [lindex [dict get $setup faults] 0]
    list [dict get $setup benches] [dict get $setup guarded] [dict keys [dict get $setup rows]] \
        [dict get $setup rows line_regulation corners] [dict get $setup rows mc_sigma samples] \
        [dict get $fault name] [dict get $fault row] [dict get $fault bench] [dict get $setup corners]
} -result {{tc line mc} {tc mc} {tc_box line_regulation mc_sigma} tt 1 short tc_box tc {tt cold}}

test naming-config-signoff {the sign-off configuration's faults are each caught by a row of a bench} -body {
    set setup [cabin::naming::configuration signoff/bandgap.toml $root]
    lmap fault [dict get $setup faults] {list [dict get $fault name] [dict get $fault bench]}
} -result {{emitter_ratio_one tc} {ptat_resistor_short tc} {startup_removed startup}}

test naming-config-fault-no-row {a fault that no row catches fails} -body {
    failure {cabin::naming::configuration [case naming_fault_no_row.toml] $root}
} -result [list {CABIN NAMING} "[case naming_fault_no_row.toml]: fault short is caught by 'lvs', not by a row"]

test naming-config-fault-no-build {a fault without its build fails} -body {
    failure {cabin::naming::configuration [case naming_fault_no_build.toml] $root}
} -result [list {CABIN NAMING} "[case naming_fault_no_build.toml]: a fault has no build"]

test naming-config-missing {a missing configuration fails} -body {
    failure {cabin::naming::configuration [case no_such.toml] $root}
} -result [list {CABIN CORNERS} "[case no_such.toml]: no such configuration"]

test naming-open-rows {only the specification rows of the pending list are open} -body {
    cabin::naming::open_rows [case naming_pending.txt]
} -result line_regulation

test naming-open-rows-missing {a missing pending list fails} -body {
    failure {cabin::naming::open_rows [case no_such.txt]}
} -result [list {CABIN NAMING} "[case no_such.txt]: no pending list"]

# Tables of values

test naming-values {signoff's table of values, a quoted place among them} -body {
    set values [cabin::naming::values [case naming_values.csv]]
    list [dict size $values] [dict get $values {mc_sigma {tt, sigma of 40 samples}}] \
        [dict get $values {line_regulation tt}]
} -result {4 3.5191381520669953 0.000291251}

test naming-values-missing {a missing table fails} -body {
    failure {cabin::naming::values [case naming_values_none.csv]}
} -result [list {CABIN REPORT} "[case naming_values_none.csv]: missing; run the sign-off first"]

# Comparison at four digits: a spread of 1e-4 of the largest value

test naming-compare-equal {equal values pass with no spread} -body {
    set result [cabin::naming::compare [draws {{tc_box tt} 8.12316} {{tc_box tt} 8.12316}]]
    list [dict get $result compared] [dict get $result widest ratio] [dict get $result problems]
} -result {1 0.0 {}}

foreach {name low high expected} {
    under 1.0 1.000099 0
    past 1.0 1.000101 1
} {
    test naming-compare-relative-$name "a spread just $name four digits, either draw higher" -body {
        list [llength [problems [list {vce_tc tt} $low] [list {vce_tc tt} $high]]] \
            [llength [problems [list {vce_tc tt} $high] [list {vce_tc tt} $low]]]
    } -result [list $expected $expected]
}

foreach {name low high expected} {
    under 0.0003 0.000399 0
    past 0.0003 0.000401 1
} {
    test naming-compare-line-$name "line regulation is held to 1e-4 mV/V absolute, just $name" -body {
        list [llength [problems [list {line_regulation tt} $low] [list {line_regulation tt} $high]]] \
            [llength [problems [list {line_regulation tt} $high] [list {line_regulation tt} $low]]]
    } -result [list $expected $expected]
}

test naming-compare-message {a spread beyond four digits names the row, the place and the values} -body {
    problems {{tc_box fast_cold} 18.7} {{tc_box fast_cold} 232.9} {{tc_box fast_cold} 18.7}
} -result {{tc_box at fast_cold: 18.7 to 232.9 over 3 draws, a spread of 214 beyond 0.0233}}

test naming-compare-missing {a figure that one draw lacks fails} -body {
    problems {{line_regulation slow_hot_low} 0.003} {} {{line_regulation slow_hot_low} 0.003}
} -result {{line_regulation at slow_hot_low: no value in extraction 2}}

test naming-compare-one-draw {a single draw cannot be compared} -body {
    failure {cabin::naming::compare [draws {{tc_box tt} 8.1}]}
} -result {{CABIN NAMING} {1 draw, a comparison needs at least two}}

foreach {name first second widest} {
    first {1.0 1.00008} {1.0 1.00005} vce_a
    last {1.0 1.00005} {1.0 1.00008} vce_b
} {
    test naming-compare-widest-$name "the widest spread comes $name" -body {
        set one [dict create [list vce_a tt] [lindex $first 0] [list vce_b tt] [lindex $second 0]]
        set two [dict create [list vce_a tt] [lindex $first 1] [list vce_b tt] [lindex $second 1]]
        set widest [dict get [cabin::naming::compare [draws $one $two]] widest]
        list [lindex [dict get $widest key] 0] [format %.2f [dict get $widest ratio]]
    } -result [list $widest 0.80]
}

test naming-compare-figures {each figure is reported with its lowest and highest value, either draw higher} -body {
    list [dict get [cabin::naming::compare [draws {{tc_box tt} 8.2} {{tc_box tt} 8.1}]] figures] \
        [dict get [cabin::naming::compare [draws {{tc_box tt} 8.1} {{tc_box tt} 8.2}]] figures]
} -result {{{tc_box tt 8.1 8.2 2}} {{tc_box tt 8.1 8.2 2}}}

# Report

test naming-text-pass {a passing case prints its guard runs and every figure} -body {
    set result [cabin::naming::compare [draws {{tc_box tt} 8.12316} {{tc_box tt} 8.12316}]]
    set case [dict merge $result [dict create case block benches {tc line} draws 2 guarded 16 \
        refusals 0 fallbacks 0 problems {}]]
    cabin::naming::text [list $case]
} -result {pass block: tc, line on 2 extractions, 1 figures, widest spread 0 of its tolerance (tc_box at tt), guard passed on 16 runs, 0 fallbacks
         tc_box at tt: 8.12316 (2 draws)}

test naming-text-refused {a refusal fails the case and is counted against the guarded runs} -body {
    set result [cabin::naming::compare [draws {{tc_box tt} 8.1} {{tc_box tt} 8.2}]]
    set case [dict merge $result [dict create case block benches tc draws 2 guarded 16 \
        refusals 1 fallbacks 0 problems {{extraction 2: tc at tt: a false DC path}}]]
    split [cabin::naming::text [list $case]] \n
} -result {{FAIL block: tc on 2 extractions, 1 figures, widest spread 122 of its tolerance (tc_box at tt), guard refused 1 of 16 runs, 0 fallbacks} {       extraction 2: tc at tt: a false DC path} {         tc_box at tt: 8.1 to 8.2 (2 draws)}}

# Rows without any value

test naming-absent {a row without a value at a corner in every draw fails unless it is open} -body {
    set setup [cabin::naming::configuration [case naming_config.toml] $root]
    set values [dict create {tc_box tt} 8.1]
    cabin::naming::absent [draws $values $values] [dict get $setup rows] {tc line mc} \
        [dict get $setup corners] line_regulation
} -result {{tc_box at cold: no value in any draw}}

test naming-absent-open-not {the same row fails at its own corner when it is not open} -body {
    set setup [cabin::naming::configuration [case naming_config.toml] $root]
    set values [dict create {tc_box tt} 8.1 {tc_box cold} 16.9]
    cabin::naming::absent [draws $values $values] [dict get $setup rows] {tc line} \
        [dict get $setup corners] {}
} -result {{line_regulation at tt: no value in any draw}}

# Logs and guards of the runs

test naming-fallbacks {logs that show the transient fallback are found in every folder below} -body {
    set spec [makeDirectory naming_spec]
    file mkdir [file join $spec tc tt] [file join $spec startup tt build run startup_ramp]
    file copy -force [case guard_log_fallback.txt] [file join $spec startup tt build run startup_ramp run.out]
    file copy -force [case guard_log_gmin.txt] [file join $spec tc tt run.log]
    lmap pair [cabin::naming::fallbacks $spec] {list [file tail [lindex $pair 0]] [lindex $pair 1]}
} -result {{run.out 1}}

test naming-refusals {a false path and a sample from the fallback are refused, a true path is not} -body {
    set spec [makeDirectory naming_guard]
    foreach {corner table} {fast_cold tc-fast-cold-false-path.txt tt tc-fast-cold-true-path.txt} {
        set folder [file join $spec tc $corner]
        file mkdir $folder
        file copy -force [file join tests fixtures $table] [file join $folder vref_t.txt]
        file copy -force [case guard_op_fast_cold.txt] [file join $folder vref_op.txt]
        file copy -force [case guard_log_gmin.txt] [file join $folder run.log]
    }
    file mkdir [file join $spec mc tt_sample_1]
    file copy -force [case guard_log_fallback.txt] [file join $spec mc tt_sample_1 run.log]
    set found [cabin::naming::refusals $spec {tc line mc}]
    list [cabin::naming::guarded_runs $spec {tc line mc}] [llength $found] [string match "tc at fast_cold: *false DC path*" [lindex $found 0]] \
        [string match "mc at tt_sample_1: *transient fallback*" [lindex $found 1]]
} -result {3 2 1 1}

# Extracted netlists

test naming-netlists-missing {a draw without an extracted netlist fails} -body {
    set out [makeDirectory naming_draw_none]
    failure {cabin::naming::netlists $out}
} -result [list {CABIN NAMING} "[file join [tcltest::temporaryDirectory] naming_draw_none]: no extracted netlist"]

test naming-netlists-garbled {a netlist without a subcircuit fails} -body {
    set out [makeDirectory naming_draw_garbled]
    file mkdir [file join $out netlists]
    set path [file join $out netlists bandgap.spice]
    cabin::replace $path "* bandgap, extracted by Magic\nX0 a b c d sg13_hv_nmos w=1u l=1u\n"
    failure {cabin::naming::netlists $out}
} -result [list {CABIN NAMING} "[file join [tcltest::temporaryDirectory] naming_draw_garbled netlists bandgap.spice]: not a netlist with a subcircuit"]

test naming-netlists-digest {equal netlists give equal digests, renamed pieces another} -body {
    set digests {}
    foreach {name piece} {one a__label5xt33 two a__label5xt33 three a__label5xt46} {
        set out [makeDirectory naming_draw_$name]
        file mkdir [file join $out netlists]
        cabin::replace [file join $out netlists bandgap.spice] \
            ".subckt bandgap VDD VSS VREF\nRw0 A $piece 1.5\n.ends bandgap\n"
        lappend digests [cabin::naming::netlists $out]
    }
    list [expr {[lindex $digests 0] eq [lindex $digests 1]}] [expr {[lindex $digests 0] eq [lindex $digests 2]}]
} -result {1 0}

test naming-draw-relative-out {a relative output folder lies where the run was started, not in the copy} -body {
    set copy [makeDirectory naming_copy_root]
    set out [file join build tests naming_relative_out]
    set message [lindex [failure {cabin::naming::draw $copy nokit.toml tc $out {}}] 1]
    list [string equal $message "[file normalize $out]: signoff wrote no table of values (see [file normalize $out].log)"] \
        [file isfile [file normalize $out].log] [file exists [file join $copy $out.log]]
} -cleanup {
    file delete -force [file normalize build/tests/naming_relative_out.log]
} -result {1 1 0}

# Options, refused before any run

foreach {name option reason} {
    one {-extractions 1} {-extractions 1: give a whole number of at least 2}
    word {-seeds many} {-seeds many: give a whole number}
    bench {-benches tc,nosuch} {-benches: signoff/bandgap.toml has no bench nosuch}
    fault {-faults nosuch} {-faults: signoff/bandgap.toml has not every fault of nosuch}
} {
    test naming-options-$name "option $option fails before any run" -body {
        failure {cabin::naming::run {*}$option -out [file join [tcltest::temporaryDirectory] naming_out]}
    } -result [list {CABIN NAMING} $reason]
}

cleanupTests
