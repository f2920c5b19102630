# Guards of the DC-swept benches against a false solution path

namespace eval cabin::guard {
    # Per bench: the swept table, the range where the slope bound holds, the steepest slope of
    # a true curve there (V per K or V per V), the fresh operating point that the sweep must
    # pass through, and the tables of a second path over the same points that must retrace it,
    # where the bench has one. doc/dc_paths.md derives the bounds.
    variable benches {
        tc {
            table vref_t.txt low -40 high 125 slope 2.5e-3 unit mV/K figure slope_max_mv_per_k
            points {vref_op_27c 27}
            retrace {}
        }
        line {
            table vref_vdd.txt low 2.7 high 3.6 slope 3.0 unit mV/V figure slope_max_mv_per_v
            points {vref_op_3v3 3.3}
            retrace {}
        }
        tc_wide {
            table vref_t_wide.txt low -40 high 125 slope 2.5e-3 unit mV/K figure slope_max_mv_per_k
            points {vref_op_27c 27}
            retrace {vref_t_wide_cold.txt vref_t_wide_hot.txt}
        }
    }

    # How far the fresh operating point may lie from the swept point (V)
    variable agreement 0.1e-3

    # How far the second path may lie from the sweep (V). With ff devices and bcs passives one
    # sweep direction or the other came out rough by up to 0.24 mV from point to point in some
    # extractions, whatever the tolerances (reltol down to 1e-6, vntol down to 1e-12), while the
    # recorded false path lies 1.3 mV off.
    variable second_path 0.5e-3

    # What ngspice prints when gmin and source stepping failed and it took the operating point
    # from a transient instead. Such a point is trusted only where a second path agrees.
    variable fallback {Transient op started}

    # Where the sweep's variable lands on a point given in the deck
    variable snap 1e-6

    # Benches of one operating point a run, which is refused when it came from the fallback.
    # On the extracted block of 975923d one Monte Carlo sample (MOS mismatch, seed 6073) failed
    # gmin stepping, and the fallback ended at 1.0867 V with A and B 12 mV apart, while a
    # transient from zero settles at 1.0429 V.
    variable operating {mc}
}

proc cabin::guard::fail {message} {
    throw {CABIN GUARD} $message
}

proc cabin::guard::bench {name} {
    variable benches
    variable operating
    if {![dict exists $benches $name]} {
        fail "no guard for bench '$name', expected one of [join [concat [dict keys $benches] $operating] {, }]"
    }
    return [dict get $benches $name]
}

# A two-column table of sweep variable and VREF, as wrdata writes it
proc cabin::guard::table {path} {
    if {![file isfile $path]} {
        fail "$path: no table written"
    }
    try {
        set rows [cabin::characterise::read_plain $path 2]
    } trap {CABIN CHAR} {message} {
        fail $message
    }
    if {[llength $rows] < 2} {
        fail "$path: [llength $rows] point, a sweep needs at least two"
    }
    set direction [expr {[lindex $rows 1 0] > [lindex $rows 0 0] ? 1 : -1}]
    set previous ""
    foreach row $rows {
        set x [lindex $row 0]
        if {$previous ne "" && ($x - $previous) * $direction <= 0} {
            fail "$path: the sweep variable does not run one way at $x"
        }
        set previous $x
    }
    return $rows
}

# Lines "name = value" of the operating points that the deck printed
proc cabin::guard::points {path names} {
    if {![file isfile $path]} {
        fail "$path: no operating points written"
    }
    set found {}
    foreach line [cabin::characterise::table_lines $path] {
        lassign $line number fields
        lassign $fields name equals text
        if {[llength $fields] != 3 || $equals ne "=" || ![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
            fail "$path: line $number: not 'name = value': [join $fields]"
        }
        set value [cabin::number $text]
        if {$value eq ""} {
            fail "$path: line $number: '$text' is not a finite number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            fail "$path: no $name"
        }
    }
    return $found
}

# Steepest step between neighbours with both inside LOW to HIGH, as {slope step x-before x-after}
proc cabin::guard::steepest {rows low high} {
    variable snap
    set worst {0.0 0.0 {} {}}
    foreach before [lrange $rows 0 end-1] after [lrange $rows 1 end] {
        lassign $before x0 y0
        lassign $after x1 y1
        if {min($x0, $x1) < $low - $snap || max($x0, $x1) > $high + $snap} {
            continue
        }
        set step [expr {abs($y1 - $y0)}]
        set slope [expr {$step / abs($x1 - $x0)}]
        if {$slope > [lindex $worst 0]} {
            set worst [list $slope $step $x0 $x1]
        }
    }
    return $worst
}

# VREF of the table at X, which must be one of its points
proc cabin::guard::at {rows x path} {
    variable snap
    foreach row $rows {
        if {abs([lindex $row 0] - $x) <= $snap} {
            return [lindex $row 1]
        }
    }
    fail "$path: no point at $x"
}

# Largest difference between a sweep and a second path over the same points (the rows of one
# or more sweeps, where a point may come twice), as {difference x}
proc cabin::guard::retrace {rows again path again_path} {
    foreach row $again {
        at $rows [lindex $row 0] $path
    }
    set worst {0.0 {}}
    foreach row $rows {
        lassign $row x y
        set difference [expr {abs([at $again $x $again_path] - $y)}]
        if {$difference > [lindex $worst 0]} {
            set worst [list $difference $x]
        }
    }
    return $worst
}

# Lines of the run's log that show the transient fallback
proc cabin::guard::fallbacks {log} {
    variable fallback
    if {![file isfile $log]} {
        fail "$log: no log of the run"
    }
    return [llength [lsearch -all [split [cabin::slurp $log] \n] *$fallback*]]
}

# Checks a run of BENCH from its swept table, its operating point, its log and the tables of
# its second path, if it has one. Returns the guard's figures as a dict, or fails with the reason.
proc cabin::guard::check {bench path op_path log again_paths} {
    variable agreement
    variable second_path
    set guard [cabin::guard::bench $bench]
    set rows [table $path]
    set count [fallbacks $log]

    lassign [steepest $rows [dict get $guard low] [dict get $guard high]] slope step x0 x1
    set bound [dict get $guard slope]
    if {$slope > $bound} {
        set unit [dict get $guard unit]
        fail [format "%s: VREF steps by %.4f mV from %s to %s, a slope of %.4g %s where a true\
            curve stays within %.4g %s (false DC path)" $path [expr {$step * 1e3}] $x0 $x1 \
            [expr {$slope * 1e3}] $unit [expr {$bound * 1e3}] $unit]
    }
    set figures [dict create ${bench}_[dict get $guard figure] [expr {$slope * 1e3}]]

    set operating [points $op_path [dict keys [dict get $guard points]]]
    set op_error 0.0
    dict for {name x} [dict get $guard points] {
        set swept [at $rows $x $path]
        set error [expr {abs($swept - [dict get $operating $name])}]
        if {$error > $agreement} {
            fail [format "%s: VREF at %s is %.6f V in the sweep and %.6f V at a fresh operating\
                point, %.4f mV apart (at most %.4f mV)" $path $x $swept [dict get $operating $name] \
                [expr {$error * 1e3}] [expr {$agreement * 1e3}]]
        }
        set op_error [expr {max($op_error, $error)}]
    }
    dict set figures ${bench}_op_error_mv [expr {$op_error * 1e3}]

    if {[llength [dict get $guard retrace]] == 0} {
        if {$count > 0} {
            fail "$log: an operating point came from ngspice's transient fallback ($count times)\
                and no second path checks it"
        }
        return $figures
    }
    if {[llength $again_paths] == 0} {
        fail "$path: no second path given"
    }
    set again {}
    foreach again_path $again_paths {
        lappend again {*}[table $again_path]
    }
    lassign [retrace $rows $again $path [join $again_paths " and "]] difference x
    if {$difference > $second_path} {
        set fell [expr {$count > 0 ? ", after $count transient fallbacks in $log" : ""}]
        fail [format "%s: the second path lies %.4f mV off the sweep at %s (at most %.4f mV)%s" \
            $path [expr {$difference * 1e3}] $x [expr {$second_path * 1e3}] $fell]
    }
    dict set figures ${bench}_retrace_mv [expr {$difference * 1e3}]
    dict set figures ${bench}_fallbacks $count
    return $figures
}

# A run of one operating point, from its log
proc cabin::guard::operating {bench log} {
    set count [fallbacks $log]
    if {$count > 0} {
        fail "$log: the operating point came from ngspice's transient fallback ($count times), so it\
            need not be a DC solution"
    }
    return [dict create ${bench}_fallbacks 0]
}

# The run of BENCH in FOLDER, with the file names of its deck
proc cabin::guard::run {bench folder log} {
    variable operating
    if {$bench in $operating} {
        return [operating $bench [file join $folder $log]]
    }
    set guard [cabin::guard::bench $bench]
    return [check $bench [file join $folder [dict get $guard table]] \
        [file join $folder vref_op.txt] [file join $folder $log] \
        [lmap name [dict get $guard retrace] {file join $folder $name}]]
}

proc cabin::guard::main {argv} {
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    set options [cabin::options guard $argv [dict create -bench "" -dir $folder -log run.log]]
    set figures [run [dict get $options -bench] [dict get $options -dir] [dict get $options -log]]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}
