# Loop gain of the core, broken at the mirror gates on PG

namespace eval cabin::loop {
    # Net that the mirror gates move to
    variable gate loop_gate

    # Top-level nets of the deck for the cell's ports
    variable ports_at {vdd vdd vss 0 vref vref}

    # AC sweep, and the frequency of the loop gain figure
    variable sweep "dec 20 0.1 100meg"
    variable gain_hz 1

    # How far the broken loop's operating point may move VREF. With reltol=1e-4 each run
    # settles VREF only to about 0.1 mV, and on the extracted block at fast_hot_low the broken
    # and the closed loop came 0.14 mV apart; a break that moves the point moves it by far more.
    variable vref_tolerance 5e-4
}

proc cabin::loop::fail {message} {
    throw {CABIN LOOP} $message
}

# Net NAME or one of its extracted pieces (NAME__...)
proc cabin::loop::on {net name} {
    set net [string tolower $net]
    return [expr {$net eq $name || [string match ${name}__* $net]}]
}

# Lines of a netlist with continuation lines joined
proc cabin::loop::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string trim $rest]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Nodes and model of an X or M instance line, or an empty list for any other line
proc cabin::loop::instance {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![regexp -nocase {^[xm]} [lindex $words 0]]} {
        return {}
    }
    set terms {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            break
        }
        lappend terms $word
    }
    return [list [lrange $terms 0 end-1] [lindex $terms end]]
}

# The cell with the gate of every MOS on PG moved to a new net. Returns a dict: text (the
# netlist), ports (of the rewritten cell, the driving PG net and the new gate net last), drive
# (that PG net) and units (the instances moved).
proc cabin::loop::break_loop {text cell} {
    variable gate
    set lines [logical_lines $text]

    # Cell and its nets
    set first -1
    set last -1
    set index 0
    foreach line $lines {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        if {$first < 0 && [lrange $words 0 1] eq [list .subckt [string tolower $cell]]} {
            set first $index
        } elseif {$first >= 0 && [lindex $words 0] eq ".ends"} {
            set last $index
            break
        }
        incr index
    }
    if {$first < 0 || $last < 0} {
        fail "no subcircuit $cell in the netlist"
    }
    set ports {}
    foreach word [lrange [regexp -all -inline {\S+} [lindex $lines $first]] 2 end] {
        if {[string first = $word] >= 0 || [string equal -nocase $word params:]} {
            break
        }
        lappend ports $word
    }
    if {[lsearch -exact [string tolower $ports] $gate] >= 0} {
        fail "the cell already has a net $gate"
    }

    # Mirror units on PG
    set units {}
    set drive ""
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set line [lindex $lines $index]
        set device [instance $line]
        if {$device eq ""} {
            continue
        }
        lassign $device nodes model
        if {[lsearch -exact [string tolower $nodes] $gate] >= 0} {
            fail "the cell already has a net $gate"
        }
        set pmos [string match -nocase *pmos* $model]
        if {!$pmos && ![string match -nocase *nmos* $model]} {
            continue
        }
        if {[llength $nodes] != 4} {
            fail "cannot read the MOS line '$line'"
        }
        lassign $nodes drain control source
        if {![on $control pg]} {
            continue
        }

        # Every device gated by PG must be a mirror unit, a PMOS from VDD. Anything else means a
        # circuit that this break was not written for, so it is refused rather than moved.
        # Extraction may swap drain and source.
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {!$pmos} {
            fail "NMOS $name has its gate on PG, so the break would leave a path around it"
        }
        if {![on $source vdd] && ![on $drain vdd]} {
            fail "PMOS $name has its gate on PG but its source on $source, not on VDD"
        }
        if {$drive eq ""} {
            set drive $control
        }
        lset lines $index [join [lreplace $words 2 2 $gate]]
        lappend units $name
    }
    if {[llength $units] == 0} {
        fail "no MOS of $cell has its gate on net PG"
    }

    # The driving piece of PG and the new net become ports, so that the deck can reach them
    set words [regexp -all -inline {\S+} [lindex $lines $first]]
    set after [expr {1 + [llength $ports]}]
    lset lines $first [join [linsert $words [expr {$after + 1}] $drive $gate]]
    lappend ports $drive $gate
    return [dict create text [join $lines \n] ports $ports drive $drive units $units]
}

# Top-level nodes of the deck for the cell's ports, by name
proc cabin::loop::nodes {ports} {
    variable ports_at
    set nodes {}
    foreach port $ports {
        set name [string tolower $port]
        if {![dict exists $ports_at $name]} {
            fail "the cell has a port $port besides VDD, VSS and VREF"
        }
        lappend nodes [dict get $ports_at $name]
    }
    return $nodes
}

proc cabin::loop::bench {header cells cell nodes title} {
    return [join [list $title ".include $header" ".include $cells" "Xdut $nodes $cell" \
        "Vdd vdd 0 dc {vdd}" "Cload vref 0 2p"] \n]\n
}

# The broken loop: an AC run with the series voltage source at 1 V, then one with the shunt
# current source at 1 A into PG, at the same point. PORTS end with the PG net and the gate net.
proc cabin::loop::loop_deck {header cells cell ports} {
    variable gate
    variable sweep
    set nodes [concat [nodes [lrange $ports 0 end-2]] pg $gate]
    set deck [bench $header $cells $cell $nodes \
        "* bandgap loop gain: broken at the mirror gates on PG, series and shunt injection, 2 pF load"]

    # Tian et al., "Striving for small-signal stability": Tv = -v(pg)/v(gate) of the series run and
    # Ti = -(1 + i)/i of the shunt run (i = i(vseries)) give T = (Tv Ti - 1)/(Tv + Ti + 2), which with
    # v(gate) - v(pg) = 1 is (v(pg) - i)/(i - v(gate)), so the tiny gate current is never a divisor.
    append deck [join [list \
        "Vseries $gate pg dc 0 ac 1" \
        "Ishunt 0 pg dc 0 ac 0" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "set numdgt=12" \
        "op" \
        "let vref_op = v(vref)" \
        "print vref_op" \
        "ac $sweep" \
        "alter @vseries\[acmag\]=0" \
        "alter @ishunt\[acmag\]=1" \
        "ac $sweep" \
        "let return_ratio = (ac1.v(pg) - ac2.i(vseries)) / (ac2.i(vseries) - ac1.v($gate))" \
        "wrdata loop_t.txt return_ratio" \
        ".endc" \
        ".end"] \n]\n
    return $deck
}

# The same cell with its loop closed, for its operating point
proc cabin::loop::closed_deck {header cells cell ports} {
    set deck [bench $header $cells $cell [nodes $ports] \
        "* bandgap closed-loop operating point, against that of the broken loop"]
    append deck [join {
        .control
        "set num_threads=1"
        "set numdgt=12"
        op
        "let vref_op = v(vref)"
        "print vref_op"
        .endc
        .end
    } \n]\n
    return $deck
}

# Rows of frequency, real and imaginary part of T, as the loop deck writes them
proc cabin::loop::read_table {path} {
    set blocks [cabin::characterise::read_wrdata $path {return_ratio return_ratio}]
    if {[llength $blocks] != 1} {
        fail "$path: [llength $blocks] tables, expected one"
    }
    set rows [lindex $blocks 0]
    if {[llength $rows] < 2} {
        fail "$path: fewer than two frequencies"
    }
    set previous 0
    foreach row $rows {
        set frequency [lindex $row 0]
        if {!($frequency > $previous)} {
            fail "$path: frequencies do not rise from above zero at $frequency Hz"
        }
        set previous $frequency
    }
    return $rows
}

# Loop gain in dB at GAIN_HZ, least phase margin in degrees and the unity crossings as
# {frequency margin} pairs, from rows of frequency, re T and im T
proc cabin::loop::figures {rows} {
    variable gain_hz
    set pi [expr {acos(-1)}]

    # Magnitude and unwrapped phase
    set points {}
    set phase ""
    foreach row $rows {
        lassign $row frequency real imaginary
        set magnitude [expr {hypot($real, $imaginary)}]
        if {!($magnitude > 0)} {
            fail "T is zero at $frequency Hz"
        }
        set raw [expr {atan2($imaginary, $real) * 180 / $pi}]
        if {$phase eq ""} {
            if {!($real > 0)} {
                fail [format "T has a phase of %.1f degrees at %g Hz, so the loop is positive feedback at DC\
                    or its first pole lies below the sweep" $raw $frequency]
            }
            set phase $raw
        } else {
            set phase [expr {$raw + 360 * round(($phase - $raw) / 360.0)}]
        }
        lappend points [list [expr {log10($frequency)}] [expr {20 * log10($magnitude)}] $phase]
    }

    # Gain at GAIN_HZ, in dB linear in log frequency
    set at [expr {log10($gain_hz)}]
    set gain ""
    foreach this [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $this x0 db0
        lassign $next x1 db1
        if {$x0 <= $at && $at <= $x1} {
            set gain [expr {$db0 + ($db1 - $db0) * ($at - $x0) / ($x1 - $x0)}]
            break
        }
    }
    if {$gain eq ""} {
        fail "the sweep does not reach $gain_hz Hz"
    }

    # Unity crossings
    set lowest [lindex [lsort -real -index 1 $points] 0 1]
    if {$lowest >= 0} {
        fail [format "|T| never falls below 1 up to %g Hz (lowest %.1f dB)" [lindex $rows end 0] $lowest]
    }
    if {[lindex $points end 1] >= 0} {
        fail [format "|T| is still %.1f dB at %g Hz, the top of the sweep, so a unity crossing\
            may lie beyond it" [lindex $points end 1] [lindex $rows end 0]]
    }
    set crossings {}
    foreach this [lrange $points 0 end-1] next [lrange $points 1 end] {
        lassign $this x0 db0 phase0
        lassign $next x1 db1 phase1
        if {($db0 >= 0) == ($db1 >= 0)} {
            continue
        }
        set share [expr {$db0 / ($db0 - $db1)}]
        set frequency [expr {10 ** ($x0 + $share * ($x1 - $x0))}]
        set margin [expr {180 + $phase0 + $share * ($phase1 - $phase0)}]
        lappend crossings [list $frequency $margin]
    }
    if {[llength $crossings] == 0} {
        fail "|T| stays below 1 over the whole sweep"
    }
    set least [lindex [lsort -real -index 1 $crossings] 0 1]
    return [dict create gain_db $gain margin_deg $least crossings $crossings]
}

# The gates draw no DC current, so the break must leave VREF where the closed loop has it
proc cabin::loop::same_point {broken closed} {
    variable vref_tolerance
    if {abs($broken - $closed) > $vref_tolerance} {
        fail [format "VREF is %.7f V with the loop broken and %.7f V closed, so the break moved\
            the operating point" $broken $closed]
    }
}

# Run as a command bench of signoff: reads the netlist and header it gives, runs in its folder
proc cabin::loop::main {argv} {
    if {[llength $argv] != 1} {
        fail "usage: loop.tcl CELL"
    }
    set cell [lindex $argv 0]
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "$name is not set; signoff runs this bench"
        }
    }
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set folder [file normalize $::env(SIGNOFF_DIR)]

    # Broken netlist
    set broken [break_loop [cabin::slurp $netlist] $cell]
    set cells [cabin::replace [file join $folder loop_cells.spice] [dict get $broken text]\n]
    set ports [dict get $broken ports]

    # Both runs
    set jobs [list [list loop [loop_deck $header $cells $cell $ports]] \
        [list loop_closed [closed_deck $header $netlist $cell [lrange $ports 0 end-2]]]]
    set results [cabin::ngspice::run_many $jobs -root $folder]
    lassign [cabin::ngspice::figures [dict get $results loop] vref_op] vref_broken
    lassign [cabin::ngspice::figures [dict get $results loop_closed] vref_op] vref_closed
    same_point $vref_broken $vref_closed
    set table [file join [cabin::ngspice::folder loop $folder] loop_t.txt]
    set result [figures [read_table $table]]

    # Figures, then the crossings as comments, which signoff does not judge
    puts [format "loop_gain_db = %.2f" [dict get $result gain_db]]
    puts [format "phase_margin_deg = %.2f" [dict get $result margin_deg]]
    foreach crossing [dict get $result crossings] {
        puts [format "# unity gain at %.4g Hz, phase margin %.2f degrees" {*}$crossing]
    }
    set units [dict get $broken units]
    puts [format "# broken at PG, driven from %s, with the gates of %d units moved: %s" \
        [dict get $broken drive] [llength $units] [join $units ", "]]
    puts [format "# VREF %.6f V with the loop broken, %.2g V from the closed loop's" $vref_broken \
        [expr {$vref_broken - $vref_closed}]]
    return 0
}
