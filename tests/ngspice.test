package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root
configure -tmpdir [file join $root build tests]

set scratch [makeDirectory ngspice]

proc deck {name} {
    return [viewFile $name [file join $::root tests cases]]
}

# Error code and message of a script, or "no error"
proc failure {script} {
    try {
        uplevel 1 $script
    } on error {message options} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

test ngspice-1 {a divider deck runs and its figures are read} {
    set result [cabin::ngspice::run divider [deck ngspice_divider.sp] -root $scratch]
    cabin::ngspice::figures $result {vout i_supply}
} {1.65 0.00165}

test ngspice-2 {the run folder holds the deck, the kit setup and the log} {
    set folder [file join $scratch build run divider]
    set files [concat [glob -tails -directory $folder *] [glob -tails -directory $folder -types hidden .s*]]
    list [lsort $files] \
        [string equal [viewFile deck.sp $folder] [deck ngspice_divider.sp]]
} {{.spiceinit deck.sp run.out} 1}

test ngspice-3 {print lines with parentheses are not figures} {
    dict keys [cabin::ngspice::parse [viewFile run.out [file join $scratch build run divider]]]
} {vout i_supply}

test ngspice-4 {the run folder is emptied first} {
    set folder [file join $scratch build run divider]
    makeFile stale stale.txt $folder
    cabin::ngspice::run divider [deck ngspice_divider.sp] -root $scratch
    file exists [file join $folder stale.txt]
} 0

test ngspice-5 {kit models load, so PDK is ihp-sg13g2 in the run} {
    set result [cabin::ngspice::run hbt [deck ngspice_hbt.sp] -root $scratch]
    set ic [lindex [cabin::ngspice::figures $result ic] 0]
    expr {$ic > 1e-9 && $ic < 1e-2}
} 1

test ngspice-6 {a failed measurement raises and names the run folder} -body {
    failure {cabin::ngspice::run error [deck ngspice_error.sp] -root $scratch}
} -match glob -result [list {CABIN NGSPICE} "[file join $scratch build run error]: Error: measure*"]

test ngspice-fallback {an operating point from the transient fallback raises} -body {
    failure {cabin::ngspice::run fallback [deck ngspice_fallback.sp] -root $scratch}
} -match glob -result [list {CABIN NGSPICE} "[file join $scratch build run fallback]: Note: Transient op started"]

test ngspice-7 {a non-zero exit raises} -body {
    failure {cabin::ngspice::run exit [deck ngspice_exit.sp] -root $scratch}
} -match glob -result [list {CABIN NGSPICE} "[file join $scratch build run exit]: ngspice failed, exit status 3*"]

test ngspice-8 {nan is not a figure} -body {
    set result [cabin::ngspice::run garbled [deck ngspice_garbled_figure.sp] -root $scratch]
    failure {cabin::ngspice::figures $result {vout gain}}
} -result {{CABIN NGSPICE} {figure gain is not a finite number (nan)}}

test ngspice-9 {a word is not a figure} {
    failure {cabin::ngspice::figures $result phase}
} {{CABIN NGSPICE} {figure phase is not a finite number (abc)}}

test ngspice-10 {infinity is not a figure} {
    failure {cabin::ngspice::figures $result swing}
} {{CABIN NGSPICE} {figure swing is not a finite number (-inf)}}

test ngspice-11 {a missing figure raises} {
    failure {cabin::ngspice::figures $result {vout psrr_1k_db}}
} {{CABIN NGSPICE} {figure psrr_1k_db missing}}

test ngspice-12 {parallel runs each get their own folder and figures} {
    set jobs {}
    foreach index {1 2 3 4 5 6 7 8 9} {
        lappend jobs [list divider_$index [string map [list 3.3 $index] [deck ngspice_divider.sp]]]
    }
    set results [cabin::ngspice::run_many $jobs -root $scratch]
    lmap index {1 2 3 4 5 6 7 8 9} {
        cabin::ngspice::figures [dict get $results divider_$index] vout
    }
} {0.5 1 1.5 2 2.5 3 3.5 4 4.5}

test ngspice-13 {one failed run fails the set once every run has finished} -body {
    set jobs [list [list good_a [deck ngspice_divider.sp]] [list bad [deck ngspice_error.sp]] \
        [list good_b [deck ngspice_divider.sp]]]
    set outcome [failure {cabin::ngspice::run_many $jobs -root $scratch}]
    list $outcome [lmap name {good_a bad good_b} {
        file exists [file join $scratch build run $name run.out]
    }]
} -match glob -result [list [list {CABIN NGSPICE} "[file join $scratch build run bad]: Error: measure*"] {1 1 1}]

test ngspice-14 {runs go under build/run of the project by default} -body {
    cabin::ngspice::run cabin_test_default [deck ngspice_divider.sp]
    file exists [file join $root build run cabin_test_default run.out]
} -cleanup {
    file delete -force [file join $root build run cabin_test_default]
} -result 1

test ngspice-15 {a run name may not leave build/run} {
    failure {cabin::ngspice::run ../escape [deck ngspice_divider.sp] -root $scratch}
} {{CABIN NGSPICE} {bad run name '../escape'}}

test ngspice-16 {a missing ngspice raises} -setup {
    set path $env(PATH)
    set env(PATH) $scratch
    unset -nocomplain ::auto_execs(ngspice)
} -body {
    failure {cabin::ngspice::run divider [deck ngspice_divider.sp] -root $scratch}
} -cleanup {
    set env(PATH) $path
    unset -nocomplain ::auto_execs(ngspice)
} -result {{CABIN NGSPICE} {ngspice not found on PATH}}

test ngspice-options-signoff {our decks solve to the options of the sign-off's [spice] table} -body {
    set text [cabin::slurp signoff/bandgap.toml]
    regexp -line {^\[spice\]\s*\n\s*options\s*=\s*"([^"]*)"} $text -> options
    list $options [string match "*\n.option $options\n*" \
        [cabin::ngspice::deck {process tt res typ cap typ hbt typ temp 27 vdd 3.3} cells.spice "" title]]
} -result [list $cabin::ngspice::options 1]

cleanupTests
