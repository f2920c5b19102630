package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root
configure -tmpdir [file join $root build tests]

proc case {name} {
    file join $::root tests cases $name
}

proc fixture {name} {
    file join $::root tests fixtures $name
}

# The same table with its rows in the other order, as the sweep back would give it
proc reversed {path} {
    if {![file isfile $path]} {
        return [file join $::root tests cases guard_none.txt]
    }
    set lines [lsearch -all -inline -not [split [cabin::slurp $path] \n] {}]
    makeFile [join [lreverse $lines] \n] [file tail $path].down
}

# The guard's verdict on a run of BENCH, as "passed" with its figures or the refusal. Where
# tc_wide is given no second path, the table itself, retraced exactly, stands in for it.
proc verdict {bench table op {log guard_log_gmin.txt} {again ""}} {
    if {$again ne ""} {
        set again [lmap name $again {case $name}]
    } elseif {$bench eq "tc_wide"} {
        set again [list [reversed $table]]
    }
    try {
        set figures [cabin::guard::check $bench $table [case $op] [case $log] $again]
    } trap {CABIN GUARD} {message} {
        return [list refused $message]
    }
    return [list passed [dict map {name value} $figures {format %.4f $value}]]
}

# Recorded runs of the sign-off's tc bench at fast_cold

test guard-false-path {the recorded false path is refused at its first step} -body {
    verdict tc [fixture tc-fast-cold-false-path.txt] guard_op_fast_cold.txt
} -match glob -result {refused {*VREF steps by 39.8619 mV from -40.0 to -39.0*false DC path)}}

test guard-false-path-op {the false path also misses the fresh operating point at 27 C by 1.3 mV} -body {
    set rows [cabin::guard::table [fixture tc-fast-cold-false-path.txt]]
    format %.3f [expr {(1.03847802 - [cabin::guard::at $rows 27 false]) * 1e3}]
} -result 1.317

test guard-false-path-retrace {the true path, taken as the sweep back, lies 39.9 mV off the false one at -39 C} -body {
    set false [cabin::guard::table [fixture tc-fast-cold-false-path.txt]]
    set true [lreverse [cabin::guard::table [fixture tc-fast-cold-true-path.txt]]]
    lassign [cabin::guard::retrace $false $true false true] difference x
    list [format %.1f [expr {$difference * 1e3}]] $x
} -result {39.9 -39.0}

test guard-true-path {the same sweep on the true curve passes, steepest slope 0.042 mV/K} -body {
    verdict tc [fixture tc-fast-cold-true-path.txt] guard_op_fast_cold.txt
} -result {passed {tc_slope_max_mv_per_k 0.0419 tc_op_error_mv 0.0000}}

# Steps inside the range

test guard-smooth {a smooth bow passes} -body {
    verdict tc [case guard_smooth.txt] guard_op_27c.txt
} -result {passed {tc_slope_max_mv_per_k 0.0450 tc_op_error_mv 0.0000}}

test guard-step-up-past {a rise of 2.51 mV in 1 K is refused} -body {
    verdict tc [case guard_step_up_past.txt] guard_op_27c.txt
} -match glob -result {refused {*VREF steps by 2.5100 mV from 28 to 29*within 2.5 mV/K*}}

test guard-step-up-under {a rise of 2.49 mV in 1 K passes} -body {
    verdict tc [case guard_step_up_under.txt] guard_op_27c.txt
} -result {passed {tc_slope_max_mv_per_k 2.4900 tc_op_error_mv 0.0000}}

test guard-step-down-past {a fall of 2.51 mV in 1 K is refused} -body {
    verdict tc [case guard_step_down_past.txt] guard_op_27c.txt
} -match glob -result {refused {*VREF steps by 2.5100 mV from 28 to 29*within 2.5 mV/K*}}

test guard-step-down-under {a fall of 2.49 mV in 1 K passes} -body {
    lindex [verdict tc [case guard_step_down_under.txt] guard_op_27c.txt] 0
} -result passed

test guard-line-past {a step of 30.1 mV in 10 mV of supply is refused} -body {
    verdict line [case guard_line_step_past.txt] guard_op_3v3_stepped.txt
} -match glob -result {refused {*steps by 30.1000 mV from 2.7 to 2.71*within 3000 mV/V*}}

test guard-line-under {a step of 29.9 mV in 10 mV of supply passes} -body {
    lindex [verdict line [case guard_line_step_under.txt] guard_op_3v3_stepped_under.txt] 0
} -result passed

test guard-line-smooth {a smooth line sweep passes} -body {
    verdict line [case guard_line_smooth.txt] guard_op_3v3.txt
} -result {passed {line_slope_max_mv_per_v 0.1000 line_op_error_mv 0.0000}}

# Outside the range the slope is free, and the second sweep holds the curve instead

test guard-steep-outside {a true rise of 5 mV/K above 125 C passes where both sweeps agree} -body {
    verdict tc_wide [case guard_wide_up.txt] guard_op_27c.txt guard_log_gmin.txt guard_wide_down.txt
} -result {passed {tc_wide_slope_max_mv_per_k 0.1000 tc_wide_op_error_mv 0.0000 tc_wide_retrace_mv 0.0000 tc_wide_fallbacks 0.0000}}

test guard-retrace-past {a second path 0.51 mV off at 126 C is refused} -body {
    verdict tc_wide [case guard_wide_up.txt] guard_op_27c.txt guard_log_gmin.txt guard_wide_down_past.txt
} -match glob -result {refused {*second path lies 0.5100 mV off the sweep at 126*at most 0.5000 mV*}}

test guard-retrace-under {a second path 0.49 mV off at 126 C passes} -body {
    verdict tc_wide [case guard_wide_up.txt] guard_op_27c.txt guard_log_gmin.txt guard_wide_down_under.txt
} -result {passed {tc_wide_slope_max_mv_per_k 0.1000 tc_wide_op_error_mv 0.0000 tc_wide_retrace_mv 0.4900 tc_wide_fallbacks 0.0000}}

test guard-retrace-short {a second sweep with a point missing fails} -body {
    verdict tc_wide [case guard_wide_up.txt] guard_op_27c.txt guard_log_gmin.txt guard_wide_down_short.txt
} -match glob -result {refused {*guard_wide_down_short.txt: no point at 123*}}

test guard-retrace-absent {a tc_wide run without its second path fails} -body {
    verdict tc_wide [case guard_wide_up.txt] guard_op_27c.txt guard_log_gmin.txt guard_none.txt
} -match glob -result {refused {*guard_none.txt: no table written}}

# The fresh operating point

test guard-op-past {an operating point 0.11 mV above the sweep is refused} -body {
    verdict tc [case guard_smooth.txt] guard_op_27c_past.txt
} -match glob -result {refused {*at 27 is 1.038000 V in the sweep and 1.038110 V*0.1100 mV apart*}}

test guard-op-below-past {an operating point 0.11 mV below the sweep is refused} -body {
    verdict tc [case guard_smooth.txt] guard_op_27c_below_past.txt
} -match glob -result {refused {*at 27 is 1.038000 V in the sweep and 1.037890 V*0.1100 mV apart*}}

test guard-op-under {an operating point 0.09 mV away passes} -body {
    verdict tc [case guard_smooth.txt] guard_op_27c_under.txt
} -result {passed {tc_slope_max_mv_per_k 0.0450 tc_op_error_mv 0.0900}}

test guard-op-garbled {an operating point that is no number fails} -body {
    verdict tc [case guard_smooth.txt] guard_op_garbled.txt
} -match glob -result {refused {*line 1: 'abc' is not a finite number}}

test guard-op-no-equals {an operating point line without its equals sign fails} -body {
    verdict tc [case guard_smooth.txt] guard_op_no_equals.txt
} -match glob -result {refused {*line 1: not 'name = value': vref_op_27c 1.0380000000e+00}}

test guard-op-other {an operating point under another name fails} -body {
    verdict tc [case guard_smooth.txt] guard_op_other_name.txt
} -match glob -result {refused {*no vref_op_27c}}

test guard-op-missing {a run that wrote no operating point fails} -body {
    verdict tc [case guard_smooth.txt] guard_op_none.txt
} -match glob -result {refused {*no operating points written}}

test guard-op-off-grid {a sweep without a point at 27 C fails} -body {
    verdict tc [case guard_step_up_under.txt] guard_op_27c.txt
    verdict tc [case guard_line_smooth.txt] guard_op_27c.txt
} -match glob -result {refused {*no point at 27}}

# The run's log

test guard-fallback {a tc run whose operating point needed the transient fallback fails} -body {
    verdict tc [fixture tc-fast-cold-true-path.txt] guard_op_fast_cold.txt guard_log_fallback.txt
} -match glob -result {refused {*transient fallback (1 times) and no second path checks it}}

test guard-fallback-agrees {in tc_wide a point from the fallback stands where the second path agrees} -body {
    verdict tc_wide [case guard_wide_falling.txt] guard_op_27c.txt guard_log_fallback.txt \
        {guard_wide_cold.txt guard_wide_hot.txt}
} -result {passed {tc_wide_slope_max_mv_per_k 0.0224 tc_wide_op_error_mv 0.0000 tc_wide_retrace_mv 0.0000 tc_wide_fallbacks 1.0000}}

test guard-fallback-disagrees {a run with a fallback whose second path disagrees is refused} -body {
    verdict tc_wide [case guard_wide_falling.txt] guard_op_27c.txt guard_log_fallback.txt \
        {guard_wide_cold.txt guard_wide_hot_past.txt}
} -match glob -result {refused {*second path lies 0.5100 mV off the sweep at 175*after 1 transient fallbacks in*}}

test guard-second-path-split {a falling sweep against a second path of two sweeps from 27 C} -body {
    verdict tc_wide [case guard_wide_falling.txt] guard_op_27c.txt guard_log_gmin.txt \
        {guard_wide_cold.txt guard_wide_hot.txt}
} -result {passed {tc_wide_slope_max_mv_per_k 0.0224 tc_wide_op_error_mv 0.0000 tc_wide_retrace_mv 0.0000 tc_wide_fallbacks 0.0000}}

test guard-second-path-partial {a second path that leaves out part of the range fails} -body {
    verdict tc_wide [case guard_wide_falling.txt] guard_op_27c.txt guard_log_gmin.txt guard_wide_hot.txt
} -match glob -result {refused {*guard_wide_hot.txt: no point at -40*}}

test guard-log-missing {a run without a log fails} -body {
    verdict tc [case guard_smooth.txt] guard_op_27c.txt guard_log_none.txt
} -match glob -result {refused {*guard_log_none.txt: no log of the run}}

# Garbled and missing tables

foreach {name file reason} {
    missing guard_none.txt {no table written}
    empty guard_empty.txt {empty table}
    text guard_garbled_text.txt {line 1: 3 fields, expected 2}
    columns guard_garbled_columns.txt {line 2: 3 fields, expected 2}
    nan guard_garbled_nan.txt {line 2: 'nan' is not a finite number}
    one guard_one_point.txt {1 point, a sweep needs at least two}
    backwards guard_backwards.txt {the sweep variable does not run one way at 26}
} {
    test guard-table-$name "a table that is $name fails" -body {
        verdict tc [case $file] guard_op_27c.txt
    } -match glob -result [list refused "*$file: $reason"]
}

test guard-bench-unknown {a bench without a guard fails} -body {
    verdict psrr [case guard_smooth.txt] guard_op_27c.txt
} -match glob -result {refused {no guard for bench 'psrr'*}}

# Monte Carlo samples, one operating point a run

test guard-mc-fallback {a sample whose operating point came from the transient fallback is refused} -body {
    set folder [makeDirectory guard_mc_fallback]
    file copy -force [case guard_log_fallback.txt] [file join $folder run.log]
    list [catch {cabin::guard::run mc $folder run.log} message] [string match "*transient fallback (1 times)*" $message]
} -result {1 1}

test guard-mc-gmin {a sample that gmin stepping solved passes} -body {
    set folder [makeDirectory guard_mc_gmin]
    file copy -force [case guard_log_gmin.txt] [file join $folder run.log]
    cabin::guard::run mc $folder run.log
} -result {mc_fallbacks 0}

test guard-mc-no-log {a sample without a log fails} -body {
    set folder [makeDirectory guard_mc_none]
    list [catch {cabin::guard::run mc $folder run.log} message] [string match "*no log of the run" $message]
} -result {1 1}

# The steepest step and the largest disagreement, whichever comes first

test guard-steepest-first {the steeper step first} -body {
    cabin::guard::steepest {{0 1.0} {1 1.0003} {2 1.0004} {3 1.0005}} -40 125
} -result {0.00029999999999996696 0.00029999999999996696 0 1}

test guard-steepest-last {the steeper step last} -body {
    cabin::guard::steepest {{0 1.0} {1 1.0001} {2 1.0002} {3 1.0005}} -40 125
} -result {0.00029999999999996696 0.00029999999999996696 2 3}

test guard-steepest-spacing {a step over 2 K counts as half its slope} -body {
    lrange [cabin::guard::steepest {{0 1.0} {2 1.0006} {3 1.0010}} -40 125] 2 3
} -result {2 3}

test guard-retrace-first {the larger disagreement first} -body {
    lassign [cabin::guard::retrace {{0 1.0} {1 1.0}} {{1 1.00002} {0 1.00005}} up down] difference x
    list [format %.3g $difference] $x
} -result {5e-05 0}

test guard-retrace-last {the larger disagreement last} -body {
    lassign [cabin::guard::retrace {{0 1.0} {1 1.0}} {{1 1.00005} {0 1.00002}} up down] difference x
    list [format %.3g $difference] $x
} -result {5e-05 1}

# The command that signoff runs after each tc run

test guard-command {the command prints the figures of a run folder and exits 0} -body {
    set folder [makeDirectory guard_run]
    file copy -force [fixture tc-fast-cold-true-path.txt] [file join $folder vref_t.txt]
    file copy -force [case guard_op_fast_cold.txt] [file join $folder vref_op.txt]
    file copy -force [case guard_log_gmin.txt] [file join $folder run.log]
    exec tclsh bin/cabin guard -bench tc -dir $folder
} -result "tc_slope_max_mv_per_k = 0.041906\ntc_op_error_mv = 0"

test guard-command-refuses {the command exits 1 on a false path} -body {
    set folder [makeDirectory guard_run_false]
    file copy -force [fixture tc-fast-cold-false-path.txt] [file join $folder vref_t.txt]
    file copy -force [case guard_op_fast_cold.txt] [file join $folder vref_op.txt]
    file copy -force [case guard_log_gmin.txt] [file join $folder run.log]
    list [catch {exec tclsh bin/cabin guard -bench tc -dir $folder} message] \
        [string match "*false DC path*" $message]
} -result {1 1}

cleanupTests
