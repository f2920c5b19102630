# Start-up: the loop-broken equilibrium study and the sizes of S1, S2 and S3

package require json::write

namespace eval cabin::startup {
    variable corners {tt slow_cold fast_cold}

    # Loop-broken netlist
    variable cell bandgap_open
    variable drive DRIVE
    variable sense LEG_SENSE
    variable sense_device XP3_0

    # Sweep of the driven gate line
    variable step_max 0.005
    variable parallel 3

    # A DC node of this circuit can leave the rails only by leakage, so a point further out than
    # this is a false solution
    variable rail_margin 0.1

    # ngspice's default abstol; the leg current may wander by this much without meaning anything
    variable leg_noise 1e-12
}

proc cabin::startup::fail {message} {
    throw {CABIN STARTUP} $message
}

# The bandgap cell with the gate of every PMOS on PG (the mirror units P1 to P6) moved to a port
# of its own, and a sense source in the source of one leg C unit. PG is then the amplifier's
# output alone. Without STARTUP, the start-up devices are left out.
proc cabin::startup::open_loop {text {startup 1}} {
    variable cell
    variable drive
    variable sense
    variable sense_device

    set lines [cabin::loop::logical_lines $text]
    set words [regexp -all -inline {\S+} [string toupper $text]]
    foreach net [list $drive $sense] {
        if {$net in $words} {
            fail "net $net is already used in the netlist"
        }
    }

    set out {}
    set inside 0
    set found 0
    set moved {}
    set removed {}
    set sensed 0
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [string equal -nocase [lindex $fields 1] bandgap]} {
            set inside 1
            incr found
            lappend out [join [list .subckt $cell {*}[lrange $fields 2 end] $drive]]
            continue
        }
        if {$inside && $first eq ".ends"} {
            lappend out "V$sense VDD $sense 0" ".ends $cell"
            set inside 0
            continue
        }
        if {!$inside || ![string match -nocase x* $first]} {
            lappend out $line
            continue
        }

        set name [string toupper [lindex $fields 0]]
        lassign [cabin::loop::instance $line] nodes model
        if {[regexp {^XS\d+_\d+$} $name] && !$startup} {
            lappend removed $name
            continue
        }
        if {[llength $nodes] == 4 && [cabin::loop::on [lindex $nodes 1] pg]} {
            if {[string match -nocase *nmos* $model]} {
                fail "NMOS $name has its gate on PG, so the loop would stay closed through it"
            }
            if {[string match -nocase *pmos* $model]} {
                lset fields 2 $drive
                lappend moved $name
            }
        }
        if {$name eq $sense_device} {
            if {[llength $nodes] != 4 || ![string equal -nocase [lindex $nodes 2] VDD]} {
                fail "$sense_device does not have its source on VDD"
            }
            lset fields 3 $sense
            set sensed 1
        }
        lappend out [join $fields]
    }

    # Checks
    if {$found != 1} {
        fail "the netlist holds $found bandgap cells, expected one"
    }
    if {$inside} {
        fail "the bandgap cell has no .ends"
    }
    if {[llength $moved] == 0} {
        fail "no PMOS has its gate on PG"
    }
    if {!$sensed} {
        fail "no $sense_device to sense the leg current in"
    }
    if {!$startup} {
        foreach device {S1 S2 S3 S4} {
            if {[lsearch -regexp $removed "^X${device}_\\d+\$"] < 0} {
                fail "no $device in the netlist to remove"
            }
        }
    }
    return [dict create netlist [join $out \n]\n moved $moved removed $removed]
}

# Driven voltages from VSS to VDD in equal steps of at most step_max
proc cabin::startup::points {vdd} {
    variable step_max
    set count [expr {int(ceil($vdd / $step_max - 1e-9))}]
    set values {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend values [expr {$vdd * $i / $count}]
    }
    return $values
}

# Each point is an operating point of its own rather than a step of a DC sweep, which in the
# loop-broken core walked false paths past the operating point (V(A) 0.4 V below VSS with 37 nA
# into it). ngspice's last fallback, a 10 us transient whose end it takes as the operating
# point, returned false points too (1.6 nA in a leg whose VSG was 0 V), so it is switched off
# and a point without an operating point fails the run.
#
# Where the legs carry less than ngspice's abstol of 1 pA, every current of the core is within
# tolerance, and without that fallback some points had no operating point at all (2.325 V at
# slow_cold, with 100 or 10000 iterations and a voltage tolerance of 1 uV, 0.1 mV or 1 mV). A
# shunt of 1e12 ohm from every node to VSS, the size of the gmin that ngspice already puts
# across every junction, let every point converge. On the two-stage block it moved V(PG) in that
# region (from 1.04 V to 2.15 V at 2.2 V, slow_cold without start-up), because the region is
# decided by currents of this size, so a crossing found there says as much about the shunt as
# about the core. The sensed leg current carries the shunt of its own node, VDD / 1e12 (3 pA).
# On the folded-cascode schematic the slope of V(PG) at every crossing was either beyond 90 or
# within 0.01 of zero (tt, slow_cold and fast_cold), so the voltage tolerance of 1 mV moves a
# crossing by 1 mV at most.
proc cabin::startup::body {vdd} {
    variable cell
    variable sense
    set lines [list \
        "Xdut vdd 0 vref drive $cell" \
        "Vdd vdd 0 {vdd}" \
        "Vdrive drive 0 0" \
        "Cload vref 0 2p" \
        ".option vntol=1e-3 rshunt=1e12" \
        .control \
        "set num_threads=1" \
        "optran 1 1 1 0 10u 0" \
        "set wr_singlescale" \
        "set appendwrite"]
    # wrdata puts the op plot's scale first, whatever vector that is, so it is read and dropped
    foreach value [points $vdd] {
        lappend lines "alter vdrive dc = [format %.9g $value]" op \
            "wrdata sweep.txt v(drive) v(xdut.pg) v(xdut.a) i(v.xdut.v[string tolower $sense])" \
            "destroy all"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Rows {drive pg a leg} of a sweep table, which must run from 0 to VDD in rising steps of at
# most step_max, keep every node within the rails, and have a leg current that never rises as
# the driven gate rises
proc cabin::startup::read_sweep {path vdd} {
    variable step_max
    variable rail_margin
    variable leg_noise
    try {
        set table [cabin::characterise::read_plain $path 5]
    } trap {CABIN CHAR} {message} {
        fail $message
    }
    set rows [lmap row $table {lrange $row 1 end}]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {abs($first) > 1e-9} {
        fail "$path: the sweep starts at $first V, not at 0 V"
    }
    if {abs($last - $vdd) > 1e-6} {
        fail "$path: the sweep ends at $last V, not at VDD $vdd V"
    }
    set previous ""
    foreach row $rows {
        lassign $row drive pg a leg
        if {$previous ne ""} {
            set step [expr {$drive - $previous}]
            if {!($step > 0) || $step > $step_max + 1e-9} {
                fail [format "%s: step of %.4g V to %g V, expected a rise of at most %g V" \
                    $path $step $drive $step_max]
            }
            if {$leg > $last_leg + $leg_noise} {
                fail [format "%s: the leg current rises from %.4g A to %.4g A at %g V" \
                    $path $last_leg $leg $drive]
            }
        }
        if {$leg < -$leg_noise} {
            fail [format "%s: the leg current is %.4g A at %g V" $path $leg $drive]
        }
        set last_leg $leg
        foreach {node value} [list PG $pg A $a] {
            if {$value < -$rail_margin || $value > $vdd + $rail_margin} {
                fail [format "%s: V(%s) %.4g V at %g V lies outside the rails" $path $node $value $drive]
            }
        }
        set previous $drive
    }
    return $rows
}

# Equilibria as the sign changes of V(PG) - V(driven), where the amplifier's output meets the
# gate line it would drive, each interpolated between the two points around it. A point where
# the difference is exactly zero is skipped, so a touch that does not cross counts nothing.
proc cabin::startup::crossings {rows} {
    set found {}
    set before ""
    set sign 0
    foreach row $rows {
        lassign $row drive pg a leg
        set difference [expr {$pg - $drive}]
        set now [expr {$difference > 0 ? 1 : ($difference < 0 ? -1 : 0)}]
        if {$now == 0} {
            continue
        }
        if {$sign != 0 && $now != $sign} {
            lassign $before drive0 pg0 a0 leg0
            set difference0 [expr {$pg0 - $drive0}]
            set share [expr {$difference0 / ($difference0 - $difference)}]
            set slope [expr {($pg - $pg0) / ($drive - $drive0)}]
            lappend found [dict create \
                drive_v [expr {$drive0 + $share * ($drive - $drive0)}] \
                a_v [expr {$a0 + $share * ($a - $a0)}] \
                leg_a [expr {$leg0 + $share * ($leg - $leg0)}] \
                slope $slope stable [expr {$slope < 1}]]
        }
        set sign $now
        set before $row
    }
    return $found
}

# The unstable equilibrium between the operating point and the zero-current state, or an empty
# string when there is none
proc cabin::startup::separatrix {crossings} {
    foreach crossing $crossings {
        if {![dict get $crossing stable]} {
            return $crossing
        }
    }
    return ""
}

proc cabin::startup::study {args} {
    variable corners
    variable parallel
    set options [cabin::options equilibria $args [dict create \
        -design [file join $::cabin::root build design bandgap.json] \
        -netlist "" \
        -config signoff/bandgap.toml \
        -corners $corners \
        -out [file join $::cabin::root build equilibria] \
        -name equilibria \
        -root $::cabin::root]]
    set prefix [dict get $options -name]

    # Netlists
    if {[dict get $options -netlist] ne ""} {
        set source [dict get $options -netlist]
        if {![file isfile $source]} {
            fail "$source: no netlist"
        }
        set text [cabin::slurp $source]
    } else {
        set source [dict get $options -design]
        set text [cabin::netlist::bandgap [cabin::netlist::read_design $source]]
    }
    set out [dict get $options -out]
    file mkdir $out
    set variants {}
    foreach {variant startup} {with 1 without 0} {
        set open [open_loop $text $startup]
        set path [cabin::replace [file join $out bandgap_open_$variant.spice] [dict get $open netlist]]
        dict set variants $variant [dict merge $open [dict create path $path]]
    }

    # Runs, a few at a time
    set all [cabin::corners::read [dict get $options -config]]
    set jobs {}
    foreach name [dict get $options -corners] {
        if {![dict exists $all $name]} {
            fail "no corner $name in [dict get $options -config]"
        }
        set corner [dict get $all $name]
        foreach variant {with without} {
            lappend jobs [list ${prefix}_${name}_$variant [cabin::ngspice::deck $corner \
                [dict get $variants $variant path] [body [dict get $corner vdd]] \
                "* loop-broken equilibria of bandgap at $name, $variant start-up"]]
        }
    }
    for {set first 0} {$first < [llength $jobs]} {incr first $parallel} {
        cabin::ngspice::run_many [lrange $jobs $first [expr {$first + $parallel - 1}]] \
            -root [dict get $options -root]
    }

    # Equilibria
    set rows {}
    foreach name [dict get $options -corners] {
        set corner [dict get $all $name]
        foreach variant {with without} {
            set folder [cabin::ngspice::folder ${prefix}_${name}_$variant [dict get $options -root]]
            set sweep [read_sweep [file join $folder sweep.txt] [dict get $corner vdd]]
            set found [crossings $sweep]
            lappend rows [dict create corner $name startup $variant vdd_v [dict get $corner vdd] \
                count [llength $found] crossings $found]
        }
    }
    return [dict create source $source moved [dict get $variants with moved] \
        removed [dict get $variants without removed] rows $rows]
}

proc cabin::startup::study_text {study} {
    set lines {}
    lappend lines "loop-broken equilibria of [dict get $study source]"
    lappend lines "  driven: [join [dict get $study moved]]"
    lappend lines "  left out without start-up: [join [dict get $study removed]]"
    lappend lines [format "  %-10s %-8s %5s  %s" corner start-up count \
        "driven V, V(A), leg C unit, slope"]
    foreach row [dict get $study rows] {
        set points {}
        foreach crossing [dict get $row crossings] {
            lappend points [format "%.4f V (A %.3f V, %s, %s %.3g)" [dict get $crossing drive_v] \
                [dict get $crossing a_v] [cabin::fit::format_current [dict get $crossing leg_a]] \
                [expr {[dict get $crossing stable] ? "stable" : "unstable"}] \
                [dict get $crossing slope]]
        }
        lappend lines [format "  %-10s %-8s %5d  %s" [dict get $row corner] [dict get $row startup] \
            [dict get $row count] [join $points {; }]]
    }
    return [join $lines \n]
}

proc cabin::startup::study_json {study} {
    set rows {}
    foreach row [dict get $study rows] {
        set crossings [lmap crossing [dict get $row crossings] {
            json::write object drive_v [dict get $crossing drive_v] a_v [dict get $crossing a_v] \
                leg_a [dict get $crossing leg_a] slope [dict get $crossing slope] \
                stable [expr {[dict get $crossing stable] ? "true" : "false"}]
        }]
        lappend rows [json::write object corner [json::write string [dict get $row corner]] \
            startup [json::write string [dict get $row startup]] vdd_v [dict get $row vdd_v] \
            count [dict get $row count] crossings [json::write array {*}$crossings]]
    }
    return [json::write object source [json::write string [dict get $study source]] \
        moved [json::write array {*}[lmap name [dict get $study moved] {json::write string $name}]] \
        rows [json::write array {*}$rows]]
}

proc cabin::startup::main {argv} {
    variable corners
    set options [cabin::options equilibria $argv [dict create \
        -design [file join $::cabin::root build design bandgap.json] -netlist "" \
        -config signoff/bandgap.toml -corners $corners \
        -out [file join $::cabin::root build equilibria] -name equilibria]]
    set study [study {*}$options]
    puts [study_text $study]
    puts [cabin::replace [file join [dict get $options -out] equilibria.json] [study_json $study]\n]
}

# Start-up sizes from the gm/ID tables

namespace eval cabin::startup {
    variable processes {tt ss ff}

    # Supply range and the kit's narrowest hv device
    variable supply_high 3.6
    variable supply_low 2.7
    variable width_min 0.3
    variable width_max 20.0
    variable width_step 0.05

    # Limits of the rules
    variable pullup_share 0.03
    variable hold_ratio 10.0

    # PG is the amplifier's high-impedance output, so S3's leakage into it shifts the loop like
    # an offset. Each nA is that current over the pair's gm, times the offset gain of about 4.4,
    # so about 0.14 mV of VREF.
    variable leakage_max 0.3e-9
    variable vref_per_amp 1.4e5

    # S3's VDS while it starts the core at 2.7 V: PG has to come down to VDD - VSG of a mirror
    # unit, about 1.6 V at slow_cold, and the table's next VDS below that is taken
    variable start_vds 1.2

    # In the zero-current state S1 must hold X within this of VDD against S2 with its gate at
    # the table's lowest VGS, which bounds S2's current with A near VSS
    variable pullup_drop 0.3

    # How far above the table's highest VGS the square-law extension may reach
    variable vgs_reach 0.5
}


# Drain current of a device W um wide. Above the table's highest VGS, sqrt(ID) is carried on in
# a straight line from its last two points, and above its highest VDS, ID grows with the
# table's own gds/ID there. Both overestimate a long device (mobility falls, and a device in
# triode flattens), so they serve only the rules that bound a current from above. Between two
# table temperatures the current is interpolated in a straight line.
proc cabin::startup::current {table l temp vds vgs w} {
    variable vgs_reach
    set temps [dict get $table temps]
    if {[lsearch -real $temps $temp] < 0} {
        set index [lsearch -sorted -real -bisect $temps $temp]
        if {$index < 0 || $index >= [llength $temps] - 1} {
            fail "[dict get $table path]: $temp C is outside the table's [lindex $temps 0] C to\
                [lindex $temps end] C"
        }
        set low [lindex $temps $index]
        set high [lindex $temps $index+1]
        set a [current $table $l $low $vds $vgs $w]
        set b [current $table $l $high $vds $vgs $w]
        return [expr {$a + ($b - $a) * ($temp - $low) / double($high - $low)}]
    }

    set top_vds [lindex [dict get $table vds] end]
    set at [expr {min($vds, $top_vds)}]
    set vgss [dict get $table vgs]
    set top [lindex $vgss end]
    try {
        if {$vgs > $top} {
            if {$vgs > $top + $vgs_reach} {
                fail "[dict get $table path]: VGS $vgs V is more than $vgs_reach V above the\
                    table's $top V"
            }
            set below [lindex $vgss end-1]
            set last [cabin::mos::at_vgs $table $l $temp $at $top]
            set before [cabin::mos::at_vgs $table $l $temp $at $below]
            set root [expr {sqrt([dict get $last id_w]) + ($vgs - $top) \
                * (sqrt([dict get $last id_w]) - sqrt([dict get $before id_w])) / ($top - $below)}]
            set id_w [expr {$root ** 2}]
            set gds_id [dict get $last gds_id]
        } else {
            set point [cabin::mos::at_vgs $table $l $temp $at $vgs]
            set id_w [dict get $point id_w]
            set gds_id [dict get $point gds_id]
        }
    } trap {CABIN MOS} {message} {
        fail $message
    }
    if {$vds > $top_vds} {
        set id_w [expr {$id_w * (1 + $gds_id * ($vds - $top_vds))}]
    }
    return [expr {$id_w * $w}]
}

# Current of a sized device, a dict {device w_um l_um}, at a MOS corner
proc cabin::startup::device_current {tables size process temp vds vgs} {
    if {![dict exists $tables [dict get $size device] $process]} {
        fail "no table of [dict get $size device] at $process"
    }
    current [dict get $tables [dict get $size device] $process] [dict get $size l_um] $temp $vds \
        $vgs [dict get $size w_um]
}

# Current of a device W um wide with its gate below the table's lowest VGS, carried down from
# there at the table's gm/ID, which is weak inversion. Against ngspice the extension came out
# about twice as high for a 0.3 um nFET (ff, 125 C, VGS 3.6 mV), so it serves as a bound.
proc cabin::startup::off_current {table l temp vds vgs w} {
    set low [lindex [dict get $table vgs] 0]
    if {$vgs > $low} {
        fail "[dict get $table path]: VGS $vgs V is above the table's lowest, $low V"
    }
    set at [expr {min($vds, [lindex [dict get $table vds] end])}]
    try {
        set gm_id [dict get [cabin::mos::at_vgs $table $l $temp $at $low] gm_id]
    } trap {CABIN MOS} {message} {
        fail $message
    }
    return [expr {[current $table $l $temp $vds $low $w] * exp(-$gm_id * ($low - $vgs))}]
}

# VGS at which SIZE, an nFET at mos ff and -40 C, sinks CURRENT, or empty below the table
proc cabin::startup::trip_point {tables size vds current} {
    set table [dict get $tables [dict get $size device] ff]
    set id_w [expr {$current / [dict get $size w_um]}]
    set floor [current $table [dict get $size l_um] -40 $vds [lindex [dict get $table vgs] 0] 1.0]
    if {$id_w < $floor} {
        return ""
    }
    try {
        return [cabin::mos::vgs_for $table [dict get $size l_um] -40 $vds $id_w]
    } trap {CABIN MOS} {message} {
        fail $message
    }
}

# Leg unit current at a MOS corner and temperature
proc cabin::startup::unit {units process temp} {
    if {![dict exists $units $process $temp]} {
        fail "no leg unit current at $process, $temp C"
    }
    set value [dict get $units $process $temp]
    if {[cabin::number $value] eq "" || !($value > 0)} {
        fail "leg unit current at $process, $temp C is '$value', not a positive number"
    }
    return $value
}

# The operating point with the lowest V(A), checked
proc cabin::startup::check_lowest {lowest} {
    foreach key {v process temp} {
        if {![dict exists $lowest $key]} {
            fail "lowest V(A): no $key"
        }
    }
    if {[cabin::number [dict get $lowest v]] eq ""} {
        fail "lowest V(A): '[dict get $lowest v]' is not a number"
    }
}

proc cabin::startup::rule {name pass text} {
    return [dict create name $name pass $pass text "$name: $text"]
}

# S1's largest current over every MOS corner and table temperature, X at VSS and VDD at 3.6 V,
# as {current where}
proc cabin::startup::pullup_strongest {tables pullup} {
    variable processes
    variable supply_high
    set strongest ""
    foreach process $processes {
        foreach temp [dict get $tables sg13_hv_pmos $process temps] {
            set value [device_current $tables $pullup $process $temp $supply_high $supply_high]
            if {$strongest eq "" || $value > [lindex $strongest 0]} {
                set strongest [list $value "$process, $temp C"]
            }
        }
    }
    return $strongest
}

# The rules on given sizes SIZES {pullup sense pulldown}, as a list of {name pass text}
proc cabin::startup::check {tables units lowest separatrix sizes} {
    variable supply_high
    variable supply_low
    variable pullup_share
    variable hold_ratio
    variable start_vds
    variable pullup_drop
    variable leakage_max
    variable vref_per_amp
    check_lowest $lowest
    dict with sizes {}
    set rules {}
    set format_current cabin::fit::format_current

    # S1 is supply current
    set hot_unit [unit $units ff 125]
    set value [device_current $tables $pullup ff 125 $supply_high $supply_high]
    lappend rules [rule pullup_current [expr {$value <= $pullup_share * $hot_unit}] [format \
        "S1 %g/%g um at ff, 125 C, %g V: %s, %.2f %% of the unit current %s (at most %g %%)" \
        [dict get $pullup w_um] [dict get $pullup l_um] $supply_high [$format_current $value] \
        [expr {100 * $value / $hot_unit}] [$format_current $hot_unit] [expr {100 * $pullup_share}]]]

    # S2 holds X low in operation
    lassign [pullup_strongest $tables $pullup] strongest where
    set held [device_current $tables $sense [dict get $lowest process] [dict get $lowest temp] 0.3 \
        [dict get $lowest v]]
    set ratio [expr {$held / $strongest}]
    set kelvin [expr {[dict get $lowest temp] + 273.15}]
    set x_text [expr {$ratio > 1 ? [format "X about %.1f mV above VSS in weak inversion" \
        [expr {-1e3 * 8.617333e-5 * $kelvin * log(1 - 1 / $ratio)}]] : "X not held"}]
    lappend rules [rule sense_hold [expr {$ratio >= $hold_ratio}] [format "S2 %g/%g um with its gate\
        at %g V (%s, %s C): %s, %.2f times S1's largest current %s (%s), at least %g times; %s" \
        [dict get $sense w_um] [dict get $sense l_um] [dict get $lowest v] \
        [dict get $lowest process] [dict get $lowest temp] [$format_current $held] $ratio \
        [$format_current $strongest] $where $hold_ratio $x_text]]

    # S2 releases only above the separatrix
    set trip_vds [expr {$supply_low / 2}]
    set trip_current [device_current $tables $pullup ff -40 $trip_vds $supply_low]
    set trip [trip_point $tables $sense $trip_vds $trip_current]
    set trip_text [expr {$trip eq "" ? "below the table's lowest VGS" : [format "%.4f V" $trip]}]
    set separatrix_text [expr {$separatrix eq "" ? "none" : [format "V(A) %.4f V" $separatrix]}]
    set pass [expr {$separatrix eq "" || ($trip ne "" && $trip > $separatrix)}]
    lappend rules [rule sense_trip $pass [format "S2 lets X rise at fast_cold (ff, -40 C, %g V) below\
        V(A) %s, where it sinks S1's %s; unstable equilibrium without start-up: %s" $supply_low \
        $trip_text [$format_current $trip_current] $separatrix_text]]

    # S1 lifts X at slow_cold, so S3 pulls PG down
    set table_low [lindex [dict get $tables sg13_hv_nmos ss vgs] 0]
    set leak [device_current $tables $sense ss -40 [expr {$supply_low - $pullup_drop}] $table_low]
    set pull [device_current $tables $pullup ss -40 $pullup_drop $supply_low]
    set gate [expr {$supply_low - $pullup_drop}]
    set value [device_current $tables $pulldown ss -40 $start_vds $gate]
    lappend rules [rule pulldown_start [expr {$pull > $leak}] [format "S1 at %g V from VDD at\
        slow_cold (ss, -40 C, %g V): %s against S2's %s with its gate at %g V; S3 then sinks %s\
        from PG at %g V" $pullup_drop $supply_low [$format_current $pull] [$format_current $leak] \
        $table_low [$format_current $value] $start_vds]]

    lassign [leakage $tables $pulldown] value x
    lappend rules [rule pulldown_leakage [expr {$value < $leakage_max}] [format "S3 %g/%g um into\
        PG in operation at ff, 125 C, X at %.1f mV and PG at %g V: %s, to stay below %s, about\
        %.3g mV of VREF" [dict get $pulldown w_um] [dict get $pulldown l_um] [expr {1e3 * $x}] \
        $supply_high [$format_current $value] [$format_current $leakage_max] \
        [expr {1e3 * $vref_per_amp * $value}]]]
    return $rules
}

# S3's current into PG in operation at ff and 125 C, with X no higher than S2 leaves it at the
# least hold ratio, as {current x}. A length between the table's is taken at the next shorter
# one, which leaks more, so the figure is a bound from above.
proc cabin::startup::leakage {tables pulldown} {
    variable hold_ratio
    variable supply_high
    set kelvin [expr {125 + 273.15}]
    set x [expr {-8.617333e-5 * $kelvin * log(1 - 1 / $hold_ratio)}]
    if {![dict exists $tables [dict get $pulldown device] ff]} {
        fail "no table of [dict get $pulldown device] at ff"
    }
    set table [dict get $tables [dict get $pulldown device] ff]
    set l ""
    foreach length [dict get $table lengths] {
        if {$length <= [dict get $pulldown l_um] + 1e-9} {
            set l $length
        }
    }
    if {$l eq ""} {
        fail "[dict get $table path]: no length at or below [dict get $pulldown l_um] um"
    }
    set value [off_current $table $l 125 $supply_high $x [dict get $pulldown w_um]]
    return [list $value $x]
}

# Narrowest width on the grid that carries at least NEED, from the current of a 1 um device
proc cabin::startup::width_for {need per_um} {
    variable width_min
    variable width_step
    set width [expr {$width_step * ceil($need / $per_um / $width_step - 1e-9)}]
    return [format %g [expr {max($width_min, $width)}]]
}

proc cabin::startup::refuse {rules reason} {
    fail [join [list {*}[lmap entry $rules {dict get $entry text}] "start-up refused: $reason"] \n]
}

# Sizes of S1 (pullup), S2 (sense) and S3 (pulldown). TABLES come from tables, UNITS holds the
# leg unit current in A by MOS corner and temperature, LOWEST is the operating point with the
# lowest V(A) as a dict {v process temp}, and SEPARATRIX is V(A) at the unstable equilibrium
# that the study finds without the start-up at fast_cold, or empty when there is none.
# Returns {pullup sense pulldown rules lines}; a rule that no size meets is refused by name.
proc cabin::startup::size {tables units lowest {separatrix ""}} {
    variable supply_low
    variable width_min
    variable width_max
    variable hold_ratio
    check_lowest $lowest
    set lengths [lsort -real -decreasing [dict get $tables sg13_hv_nmos ff lengths]]
    set nfet [dict create device sg13_hv_nmos w_um 1.0]

    # S1: the weakest device of the tables, since it only holds X up against S2's leakage
    set longest [tcl::mathfunc::max {*}[dict get $tables sg13_hv_pmos ff lengths]]
    set pullup [dict create device sg13_hv_pmos w_um $width_min l_um $longest]
    lassign [pullup_strongest $tables $pullup] strongest

    # S2: narrowest that holds X, kept weak enough to trip above the separatrix
    set trip_vds [expr {$supply_low / 2}]
    set trip_current [device_current $tables $pullup ff -40 $trip_vds $supply_low]
    set sense ""
    set failed_sense {}
    foreach l $lengths {
        set per_um [device_current $tables [dict merge $nfet [dict create l_um $l]] \
            [dict get $lowest process] [dict get $lowest temp] 0.3 [dict get $lowest v]]
        set width [width_for [expr {$hold_ratio * $strongest}] $per_um]
        if {$width > $width_max} {
            lappend failed_sense sense_hold
            continue
        }
        set trial [dict create device sg13_hv_nmos w_um $width l_um $l]
        if {$separatrix ne ""} {
            set trip [trip_point $tables $trial $trip_vds $trip_current]
            if {$trip eq "" || !($trip > $separatrix)} {
                lappend failed_sense sense_trip
                continue
            }
        }
        set sense $trial
        break
    }

    # S3: the weakest nFET of the tables. In the zero-current state nothing holds PG against it,
    # and in operation its leakage offsets the loop.
    set weakest [dict create device sg13_hv_nmos w_um $width_min l_um [lindex $lengths 0]]

    # The rules on the chosen sizes, with the weakest nFET for an S2 that was not found
    set sizes [dict create pullup $pullup sense [expr {$sense eq "" ? $weakest : $sense}] \
        pulldown $weakest]
    set rules [check $tables $units $lowest $separatrix $sizes]

    # Reasons, where an S2 that was not found answers by its search alone
    set failed {}
    if {$sense eq ""} {
        lappend failed {*}$failed_sense
    }
    foreach entry $rules {
        set name [dict get $entry name]
        if {![dict get $entry pass] && !($sense eq "" && [string match sense_* $name])} {
            lappend failed $name
        }
    }
    set broken [lsort -unique $failed]
    if {$sense eq "" || [llength $broken] > 0} {
        refuse $rules "no size of the tables up to $width_max um wide meets [join $broken {, }]"
    }
    return [dict merge $sizes [dict create rules $rules \
        lines [lmap entry $rules {dict get $entry text}]]]
}
