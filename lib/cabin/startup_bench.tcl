# Start-up bench: the ramp from all nodes at zero, and the DC path of VDD from 0 V judged point by point

namespace eval cabin::startup_bench {
    # A point of the DC path is unphysical when VREF lies above VDD by more than the first
    # figure, or a probed node lies outside the rails by more than a diode drop
    variable above_supply 1e-3
    variable diode 0.7

    # Columns of the path table: VDD, then the probed nodes
    variable columns {vdd vref a qb c}
}

proc cabin::startup_bench::fail {message} {
    throw {CABIN STARTUP_BENCH} $message
}

# A deck file's lines after its title, run on CELL between VDD, ground and VREF
proc cabin::startup_bench::deck {path header cells cell} {
    if {![file isfile $path]} {
        fail "$path: no such deck"
    }
    set lines [split [cabin::slurp $path] \n]
    return [join [list [lindex $lines 0] ".include $header" ".include $cells" \
        "Xdut vdd 0 vref $cell" {*}[lrange $lines 1 end]] \n]
}

# Rows of the path table, each a dict of the columns, in sweep order
proc cabin::startup_bench::read_path {path} {
    variable columns
    set rows {}
    foreach row [cabin::characterise::read_plain $path [llength $columns]] {
        set entry {}
        foreach name $columns value $row {
            dict set entry $name $value
        }
        lappend rows $entry
    }
    set last -Inf
    foreach row $rows {
        if {!([dict get $row vdd] > $last)} {
            fail "$path: VDD does not rise at [dict get $row vdd] V"
        }
        set last [dict get $row vdd]
    }
    if {[dict get [lindex $rows 0] vdd] != 0} {
        fail "$path: the path starts at VDD [dict get [lindex $rows 0] vdd] V, not at 0 V"
    }
    return $rows
}

# The first unphysical point of the path, as text, or an empty string
proc cabin::startup_bench::unphysical {rows} {
    variable above_supply
    variable diode
    foreach row $rows {
        set vdd [dict get $row vdd]
        if {[dict get $row vref] > $vdd + $above_supply} {
            return [format "VREF %.4f V above VDD %.4f V" [dict get $row vref] $vdd]
        }
        dict for {name value} $row {
            if {$name eq "vdd"} {
                continue
            }
            if {$value > $vdd + $diode || $value < -$diode} {
                return [format "node %s at %.4f V, outside the rails at VDD %.4f V by more than %g V" \
                    $name $value $vdd $diode]
            }
        }
    }
    return ""
}

# Error of the path's last VREF against the operating point's, in percent, and the path's
# largest VCE (the HBT collectors on A, QB and C, and the bypass from VREF to C)
proc cabin::startup_bench::path_figures {rows vref_op vdd_op} {
    set last [lindex $rows end]
    if {abs([dict get $last vdd] - $vdd_op) > 1e-6} {
        fail [format "the path ends at VDD %.4f V, short of the operating point's %.4f V" \
            [dict get $last vdd] $vdd_op]
    }
    if {!($vref_op > 0)} {
        fail "the operating point's VREF is $vref_op V"
    }
    set vce -Inf
    foreach row $rows {
        set vce [expr {max($vce, [dict get $row a], [dict get $row qb], [dict get $row c], \
            [dict get $row vref] - [dict get $row c])}]
    }
    return [dict create zero_state_error_pct [expr {abs([dict get $last vref] - $vref_op) / $vref_op * 100}] \
        vce_path_v $vce]
}

# Both runs on the cell, and the lines that signoff reads
proc cabin::startup_bench::measure {header cells cell folder} {
    set benches [file join $::cabin::root benches]
    set ramp [cabin::ngspice::run startup_ramp \
        [deck [file join $benches startup.sp] $header $cells $cell] -root $folder]
    lassign [cabin::ngspice::figures $ramp {vref_op_v t_settle_us vce_ramp_v leg_c_overshoot}] \
        vref_op settle vce_ramp overshoot
    set lines [list [format "t_settle_us = %.4f" $settle] [format "vce_max_v = %.4f" $vce_ramp] \
        [format "leg_c_overshoot = %.4f" $overshoot] [format "vref_op_v = %.6f" $vref_op]]

    # The DC path sets its figures only where every point converged and is physical
    set path_deck [deck [file join $benches startup_dc.sp] $header $cells $cell]
    set reason ""
    if {[catch {cabin::ngspice::run startup_path $path_deck -root $folder} path]} {
        set reason "the DC path of VDD from 0 V failed: [lindex [split $path \n] 0][stopped $folder]"
    } else {
        lassign [cabin::ngspice::figures $path {vref_op_v vdd_op_v}] path_op vdd_op
        set rows [read_path [file join [cabin::ngspice::folder startup_path $folder] path.txt]]
        set found [unphysical $rows]
        if {$found ne ""} {
            set reason "the DC path of VDD from 0 V has an unphysical point: $found"
        } elseif {abs($path_op - $vref_op) > 1e-6} {
            set reason [format "the two operating points differ: %.6f V and %.6f V" $vref_op $path_op]
        } else {
            set figures [path_figures $rows $vref_op $vdd_op]
            lappend lines [format "zero_state_error_pct = %.6g" [dict get $figures zero_state_error_pct]] \
                [format "vce_path_v = %.4f" [dict get $figures vce_path_v]]
        }
    }
    if {$reason ne ""} {
        lappend lines "# $reason, so zero_state_error_pct is not given"
    }
    return $lines
}

# What ngspice said when the DC path stopped, from the run's log
proc cabin::startup_bench::stopped {folder} {
    set log [file join [cabin::ngspice::folder startup_path $folder] run.out]
    if {![file isfile $log]} {
        return ""
    }
    set found [lsearch -inline -regexp [split [cabin::slurp $log] \n] {doAnalyses:|Timestep too small}]
    if {$found eq ""} {
        return ""
    }
    return " ([string trim $found])"
}

proc cabin::startup_bench::main {argv} {
    if {[llength $argv] != 1} {
        fail "usage: startup.tcl CELL"
    }
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set; signoff runs this bench"
        }
    }
    set lines [measure [file normalize $::env(SIGNOFF_HEADER)] [file normalize $::env(SIGNOFF_NETLIST)] \
        [lindex $argv 0] [file normalize $::env(SIGNOFF_DIR)]]
    puts [join $lines \n]
    return 0
}
