package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root
configure -tmpdir [file join $root build tests]

# Runs a bench deck on a stand-in cell, as signoff would with its own cells
proc bench {name standin args} {
    set fd [open benches/$name.sp]
    set lines [split [read $fd] \n]
    close $fd
    set deck [lindex $lines 0]\n
    append deck ".include [file normalize $standin]\n"
    append deck ".param vdd=3.3\n"
    foreach {param value} $args {
        append deck ".param $param=$value\n"
    }
    append deck [join [lrange $lines 1 end] \n]
    cabin::ngspice::run bench_$name $deck
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test bench-tc {box TC of a straight 100 uV/K line on 1 V is 100 ppm/C} -body {
    set figures [bench tc tests/cases/standin_bandgap.spice]
    lassign [cabin::ngspice::figures $figures {tc_ppm idd_max_ua vce_max_v}] tc idd vce
    list [near $tc 100 0.1] [near $idd 20 0.01] $vce
} -result {1 1 0.7}

test bench-tc-wide {wide sweep divides by 230 K} -body {
    set figures [bench tc_wide tests/cases/standin_bandgap.spice]
    near [lindex [cabin::ngspice::figures $figures tc_ppm] 0] 100 0.1
} -result 1

test bench-line {10 mV/V of supply gain reads as 10 mV/V} -body {
    set figures [bench line tests/cases/standin_bandgap.spice]
    lassign [cabin::ngspice::figures $figures {line_mv_per_v idd_max_ua}] line idd
    list [near $line 10 0.01] [near $idd 20 0.01]
} -result {1 1}

# The guards that signoff runs after the tc, tc_wide and line benches pass on the stand-in, whose
# curves are straight lines and whose operating points lie on them
foreach {name slope} {tc 0.1 tc_wide 0.1 line 10} {
    test bench-guard-$name "the guard of $name passes on the stand-in at 2.7 V" -body {
        bench $name tests/cases/standin_bandgap.spice vdd 2.7
        set folder [cabin::ngspice::folder bench_$name]
        set figures [cabin::guard::run $name $folder run.out]
        list [format %.4f [lindex [dict values $figures] 0]] [format %.6f [dict get $figures ${name}_op_error_mv]]
    } -result [list [format %.4f $slope] 0.000000]
}

test bench-line-op {the line bench's operating point is taken at 3.3 V whatever the corner's supply} -body {
    bench line tests/cases/standin_bandgap.spice vdd 2.7
    string trim [cabin::slurp [file join [cabin::ngspice::folder bench_line] vref_op.txt]]
} -result {vref_op_3v3 = 1.0000000000e+00}

test bench-tc-op {the tc bench's operating point is taken at 27 C whatever the corner's temperature} -body {
    set fd [open benches/tc.sp]
    set lines [split [read $fd] \n]
    close $fd
    set deck "[lindex $lines 0]\n.include [file normalize tests/cases/standin_bandgap.spice]\n"
    append deck ".param vdd=3.3\n.temp -40\n[join [lrange $lines 1 end] \n]"
    cabin::ngspice::run bench_tc_hot $deck
    string trim [cabin::slurp [file join [cabin::ngspice::folder bench_tc_hot] vref_op.txt]]
} -result {vref_op_27c = 1.0000000000e+00}

test bench-tc-newton {the tc bench gives Newton 500 iterations at each point of its sweep} -body {
    regexp -all -inline -line {^\.option .*$} [cabin::slurp benches/tc.sp]
} -result {{.option itl2=500}}

foreach {name up down result} {
    tc_wide vref_t_wide.txt vref_t_wide_cold.txt {231 175.0 -55.0 27.0 -55.0}
    tc_wide vref_t_wide.txt vref_t_wide_hot.txt {231 175.0 -55.0 27.0 175.0}
} {
    test bench-$name-[file rootname $down] "the $name bench's second path $down" -body {
        bench $name tests/cases/standin_bandgap.spice
        set folder [cabin::ngspice::folder bench_$name]
        set rows [cabin::guard::table [file join $folder $up]]
        set back [cabin::guard::table [file join $folder $down]]
        list [llength $rows] [format %.1f [lindex $rows 0 0]] [format %.1f [lindex $rows end 0]] \
            [format %.1f [lindex $back 0 0]] [format %.1f [lindex $back end 0]]
    } -result $result
}

test bench-psrr {a supply gain of 0.01 is 40 dB of rejection} -body {
    set figures [bench psrr tests/cases/standin_bandgap.spice]
    near [lindex [cabin::ngspice::figures $figures psrr_1k_db] 0] 40 0.01
} -result 1

test bench-mc {VREF in mV at 27 C} -body {
    set figures [bench mc tests/cases/standin_bandgap.spice]
    near [lindex [cabin::ngspice::figures $figures vref_mv] 0] 1000 0.01
} -result 1

test bench-mc-guard {the mc bench's guard passes a sample that converged and refuses one from the fallback} -body {
    bench mc tests/cases/standin_bandgap.spice
    set passed [cabin::guard::run mc [cabin::ngspice::folder bench_mc] run.out]

    # The tool's own runner refuses the fallback as well, so the run's log is read after it
    set fell [catch {bench mc tests/cases/standin_fallback.spice}]
    list $passed $fell [catch {cabin::guard::run mc [cabin::ngspice::folder bench_mc] run.out} message] \
        [string match "*transient fallback (1 times)*" $message]
} -result {{mc_fallbacks 0} 1 1 1}

# VCE maximum picks the largest collector node in every order
foreach {order va vqb vc} {
    a-largest 0.9 0.5 0.6
    qb-largest 0.5 0.9 0.6
    c-largest 0.6 0.5 0.9
    c-smallest 0.9 0.6 0.5
} {
    test bench-vce-$order "vce_max_v with $order" -body {
        set figures [bench psrr tests/cases/standin_bandgap.spice va $va vqb $vqb vc $vc]
        lindex [cabin::ngspice::figures $figures vce_max_v] 0
    } -result 0.9
}

test bench-missing-node {a stand-in without the probed nodes fails} -body {
    set bare [makeFile ".subckt bandgap VDD VSS VREF\nR1 VREF VSS 1k\nR2 VDD VREF 2k\n.ends bandgap" standin_bare.spice]
    try {
        bench mc $bare
    } trap {CABIN NGSPICE} {} {
        return failed
    }
    return passed
} -result failed

cleanupTests
