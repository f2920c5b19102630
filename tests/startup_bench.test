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
        return [list [lindex [dict get $options -errorcode] 0] $message]
    }
    return "no error"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# The bench on a stand-in cell, with a header of our options and the supply only
proc bench {name standin {vdd 3.3}} {
    set header [makeFile "* stand-in header\n.option $cabin::ngspice::options\n.param vdd=$vdd" \
        startup_header_$name.spice]
    set folder [makeDirectory startup_bench_$name]
    cabin::startup_bench::measure $header [file normalize $standin] bandgap $folder
}

proc figure {lines name} {
    foreach line $lines {
        if {[regexp "^$name = (\\S+)$" $line -> value]} {
            return $value
        }
    }
    return missing
}

# One row of the path table, with the probed nodes given
proc row {vdd vref {a 0.6} {qb 0.5} {c 0.6}} {
    dict create vdd $vdd vref $vref a $a qb $qb c $c
}

test startup-bench-ramp {on VREF = 0.3 VDD the ramp settles at 9.9 us and the DC path ends on the operating point} -body {
    set lines [bench ramp tests/cases/standin_ramp.spice]
    list [near [figure $lines t_settle_us] 9.9 0.05] [near [figure $lines zero_state_error_pct] 0 1e-6] \
        [figure $lines vce_max_v] [figure $lines vce_path_v]
} -result {1 1 0.7000 0.7000}

test startup-bench-above-supply {a DC path with VREF above VDD at low supply sets no zero-state figure} -body {
    set lines [bench above tests/cases/standin_above_supply.spice]
    list [figure $lines zero_state_error_pct] [string match "*unphysical point: VREF 0.5000 V above VDD 0.0000 V*" \
        [lindex $lines end]] [near [figure $lines t_settle_us] 0 200]
} -result {missing 1 1}

test startup-bench-no-value {the ramp deck on a cell without the probed nodes fails the bench} -body {
    set bare [makeFile ".subckt bandgap VDD VSS VREF\nR1 VREF VSS 1k\nR2 VDD VREF 2k\n.ends bandgap" \
        startup_bare.spice]
    lindex [failure {bench bare $bare}] 0
} -result CABIN

test startup-bench-off {a path that ends 5 % below the operating point reports 5 %} -body {
    set figures [cabin::startup_bench::path_figures [cabin::startup_bench::read_path \
        tests/cases/startup_path_off.txt] 1.0 3.3]
    format %.4f [dict get $figures zero_state_error_pct]
} -result 5.0000

test startup-bench-above-op {a path that ends 5 % above the operating point reports 5 % too} -body {
    set rows [list [row 0 0] [row 3.3 1.05]]
    format %.4f [dict get [cabin::startup_bench::path_figures $rows 1.0 3.3] zero_state_error_pct]
} -result 5.0000

test startup-bench-short {a path that stops short of the operating point's supply fails} -body {
    failure {cabin::startup_bench::path_figures [list [row 0 0] [row 3.2 1.0]] 1.0 3.3}
} -result {CABIN {the path ends at VDD 3.2000 V, short of the operating point's 3.3000 V}}

# Just either side of each bound of a physical point
foreach {name row expected} {
    vref-under    {3.3 3.3009}            ""
    vref-past     {3.3 3.3011}            "VREF 3.3011 V above VDD 3.3000 V"
    high-under    {1.0 0.5 1.69}          ""
    high-past     {1.0 0.5 1.71}          "node a at 1.7100 V, outside the rails at VDD 1.0000 V by more than 0.7 V"
    low-under     {1.0 0.5 0.6 -0.69}     ""
    low-past      {1.0 0.5 0.6 -0.71}     "node qb at -0.7100 V, outside the rails at VDD 1.0000 V by more than 0.7 V"
} {
    test startup-bench-physical-$name "unphysical point, $name" -body {
        cabin::startup_bench::unphysical [list [row 0 0] [row {*}$row]]
    } -result $expected
}

# The path's largest VCE, whichever node carries it
foreach {order a qb c vref} {
    a-largest   0.9 0.5 0.6 1.0
    qb-largest  0.5 0.9 0.6 1.0
    c-largest   0.6 0.5 0.9 1.0
    bypass      0.6 0.5 0.2 1.1
} {
    test startup-bench-vce-$order "vce_path_v with $order" -body {
        set rows [list [row 0 0 0 0 0] [row 3.3 $vref $a $qb $c]]
        format %.4f [dict get [cabin::startup_bench::path_figures $rows $vref 3.3] vce_path_v]
    } -result 0.9000
}

test startup-bench-garbled {a garbled path table fails} -body {
    lindex [failure {cabin::startup_bench::read_path tests/cases/startup_path_garbled.txt}] 0
} -result CABIN

test startup-bench-missing {a missing path table fails} -body {
    lindex [failure {cabin::startup_bench::read_path tests/cases/no_such_path.txt}] 0
} -result CABIN

test startup-bench-late {a path that starts above 0 V fails} -body {
    failure {cabin::startup_bench::read_path tests/cases/startup_path_late.txt}
} -result {CABIN {tests/cases/startup_path_late.txt: the path starts at VDD 0.01 V, not at 0 V}}

test startup-bench-backwards {a path whose VDD falls fails} -body {
    failure {cabin::startup_bench::read_path tests/cases/startup_path_backwards.txt}
} -result {CABIN {tests/cases/startup_path_backwards.txt: VDD does not rise at 1.0 V}}

test startup-bench-stopped {the reason a failed DC path gives is ngspice's own line} -body {
    set folder [makeDirectory startup_bench_stopped]
    set run [cabin::ngspice::folder startup_path $folder]
    file mkdir $run
    cabin::replace [file join $run run.out] "Note: Starting source stepping\nWarning: source stepping failed\ndoAnalyses: Too many iterations without convergence\ndc simulation(s) aborted\n"
    list [cabin::startup_bench::stopped $folder] [cabin::startup_bench::stopped [makeDirectory startup_bench_empty]]
} -result {{ (doAnalyses: Too many iterations without convergence)} {}}

test startup-bench-no-env {run outside signoff, the bench says what is missing} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set result [failure {cabin::startup_bench::main bandgap}]
    array set ::env $saved
    set result
} -result {CABIN {SIGNOFF_NETLIST is not set; signoff runs this bench}}

cleanupTests
