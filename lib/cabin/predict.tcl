# VREF(T) of a design at a corner, from the characterisation fits and tables

package require json
package require json::write

namespace eval cabin::predict {
    # Bypass currents below this are taken as zero when interpolated in ln(I)
    variable floor_a 1e-18

    # Share of the swept collector-substrate leakage that an instance carries; the sizing sets
    # it to 0 for a moment to find the rise that the leakage puts on VREF
    variable leakage 1.0
}

proc cabin::predict::fail {message} {
    throw {CABIN PREDICT} $message
}

proc cabin::predict::read_json {path} {
    if {![file isfile $path]} {
        fail "$path: missing; run bin/cabin characterise"
    }
    if {[catch {json::json2dict [cabin::slurp $path]} data]} {
        fail "$path: not JSON ($data)"
    }
    return $data
}

# Fits and tables of build/char, as one dict
proc cabin::predict::load {folder} {
    set fits [read_json [file join $folder fits.json]]
    set char [dict create folder $folder fits $fits reference_c [dict get $fits reference_c]]
    foreach corner [dict keys [dict get $fits hbt]] {
        set rows [cabin::characterise::read_csv [file join $folder hbt_$corner.csv] \
            [cabin::characterise::header hbt]]
        set sweeps {}
        set temps {}
        foreach row $rows {
            lassign $row current temp vbe ic ib isub
            dict lappend sweeps $current [list $ic $ib $isub]
            if {$current == [lindex $rows 0 0]} {
                lappend temps $temp
            }
        }
        dict set char temps $temps
        dict set char sweeps $corner [dict values $sweeps]
        set curves [lsort -real -index 0 [lmap fit [dict get $fits hbt $corner eq7] {
            list [dict get $fit ic_ref_a] $fit
        }]]
        dict set char curves $corner $curves
    }
    return $char
}

proc cabin::predict::temperature_index {char temp_c} {
    set temps [dict get $char temps]
    set index [expr {int(round($temp_c - [lindex $temps 0]))}]
    if {$index < 0 || $index >= [llength $temps] || [lindex $temps $index] != $temp_c} {
        fail "no characterisation at $temp_c C"
    }
    return $index
}

# Fraction of X between A and B, and the lower index, for a sorted list
proc cabin::predict::bracket {values x what} {
    set last [expr {[llength $values] - 1}]

    # rounding of a value computed to lie on an edge
    set slack [expr {1e-9 * max(1.0, abs([lindex $values 0]), abs([lindex $values end]))}]
    if {$x < [lindex $values 0] && $x >= [lindex $values 0] - $slack} {
        set x [lindex $values 0]
    } elseif {$x > [lindex $values end] && $x <= [lindex $values end] + $slack} {
        set x [lindex $values end]
    }
    if {$x < [lindex $values 0] || $x > [lindex $values end]} {
        fail "$what [format %.4g $x] outside the characterised [format %.4g [lindex $values 0]]\
            to [format %.4g [lindex $values end]]"
    }
    for {set i 0} {$i < $last - 1 && $x > [lindex $values $i+1]} {incr i} {}
    set a [lindex $values $i]
    set b [lindex $values $i+1]
    return [list $i [expr {($x - $a) / ($b - $a)}]]
}

# VBE at collector current IC from the eq. (7) curves, linear in ln(IC) between two curves,
# which is eq. (8) with the local emission coefficient of the two sweeps
proc cabin::predict::vbe {char corner ic temp_c} {
    set curves [dict get $char curves $corner]
    if {!($ic > 0)} {
        fail "collector current $ic is not positive"
    }
    set logs [lmap curve $curves {expr {log([lindex $curve 0])}}]
    lassign [bracket $logs [expr {log($ic)}] "collector current at $temp_c C (ln A)"] i fraction
    set reference [dict get $char reference_c]
    set a [cabin::fit::eq7_vbe [lindex $curves $i 1] $temp_c $reference]
    set b [cabin::fit::eq7_vbe [lindex $curves $i+1 1] $temp_c $reference]
    return [expr {$a + $fraction * ($b - $a)}]
}

# Base current and substrate leakage of an instance at IC, from the sweeps
proc cabin::predict::parasitics {char corner ic temp_c} {
    set t [temperature_index $char $temp_c]
    set points [lmap sweep [dict get $char sweeps $corner] {lindex $sweep $t}]
    set logs [lmap point $points {expr {log([lindex $point 0])}}]
    lassign [bracket $logs [expr {log($ic)}] "collector current at $temp_c C (ln A)"] i fraction
    lassign [lindex $points $i] ic_a ib_a isub_a
    lassign [lindex $points $i+1] ic_b ib_b isub_b
    set beta [expr {exp(log($ic_a / $ib_a) + $fraction * (log($ic_b / $ib_b) - log($ic_a / $ib_a)))}]
    set isub [expr {$isub_a + $fraction * ($isub_b - $isub_a)}]
    return [list [expr {$ic / $beta}] $isub]
}

# An instance that takes CURRENT into collector and base: IC + IB + leakage = CURRENT
proc cabin::predict::instance {char corner current temp_c} {
    variable leakage
    set ic $current
    set isub 0.0
    for {set i 0} {$i < 8} {incr i} {
        lassign [parasitics $char $corner $ic $temp_c] ib isub
        set isub [expr {$isub * $leakage}]
        set ic [expr {$current - $ib - $isub}]
        if {!($ic > 0)} {
            fail "instance current [cabin::fit::format_current $current] at $temp_c C is all leakage"
        }
    }
    return [dict create vbe [vbe $char $corner $ic $temp_c] ic $ic ib $ib isub $isub]
}

proc cabin::predict::resistor_fit {char design corner} {
    set unit [dict get $design resistor]
    set res [dict get $corner res]
    if {![dict exists $char fits resistor $res]} {
        fail "no resistor fits at res $res"
    }
    foreach fit [dict get $char fits resistor $res] {
        if {[dict get $fit device] eq [dict get $unit device]
            && [dict get $fit w_um] == [dict get $unit w_um]
            && [dict get $fit l_um] == [dict get $unit l_um]} {
            return $fit
        }
    }
    fail "[dict get $unit device] unit [dict get $unit w_um] x [dict get $unit l_um] um\
        is not characterised"
}

# Unit current I of legs B and C where V(A) - V(B) is the amplifier's OFFSET, with an ideal
# mirror
proc cabin::predict::unit_current {char design corner temp_c r1 {offset 0.0}} {
    set hbt [dict get $design hbt]
    set k [dict get $hbt K]
    set m1 [dict get $hbt M1]
    set m2 [expr {[dict get $hbt N] * $m1}]
    set corner_hbt [dict get $corner hbt]
    set currents [lmap curve [dict get $char curves $corner_hbt] {lindex $curve 0}]

    lassign [current_range $currents $k $m1 $m2] low high
    set f_low [mismatch_of_nodes $char $corner_hbt $k $m1 $m2 $low $temp_c $r1 $offset]
    set f_high [mismatch_of_nodes $char $corner_hbt $k $m1 $m2 $high $temp_c $r1 $offset]
    if {$f_low * $f_high > 0} {
        fail "no leg current between [cabin::fit::format_current $low] and\
            [cabin::fit::format_current $high] balances nodes A and B at $temp_c C"
    }
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        set f [mismatch_of_nodes $char $corner_hbt $k $m1 $m2 $middle $temp_c $r1 $offset]
        if {($f > 0) == ($f_low > 0)} {
            set low $middle
            set f_low $f
        } else {
            set high $middle
        }
    }
    return [expr {sqrt($low * $high)}]
}

# Unit currents that keep both Q1 and Q2 inside the sweeps, with room for the leakage that
# the sweeps' collector currents lose at the hot end
proc cabin::predict::current_range {currents k m1 m2} {
    set low [expr {1.2 * max([lindex $currents 0] * $m2, [lindex $currents 0] * $m1 / $k)}]
    set high [expr {0.9 * min([lindex $currents end] * $m2, [lindex $currents end] * $m1 / $k)}]
    if {!($low < $high)} {
        fail "no unit current keeps Q1 and Q2 inside the sweeps"
    }
    return [list $low $high]
}

proc cabin::predict::mismatch_of_nodes {char corner k m1 m2 current temp_c r1 {offset 0.0}} {
    set q1 [instance $char $corner [expr {$k * $current / $m1}] $temp_c]
    set q2 [instance $char $corner [expr {$current / $m2}] $temp_c]
    return [expr {[dict get $q1 vbe] - [dict get $q2 vbe] - $current * $r1 - $offset}]
}

# Bypass tables

proc cabin::predict::bypass_table {char kind corner} {
    variable tables
    set key [list [dict get $char folder] $kind $corner]
    if {[info exists tables($key)]} {
        return $tables($key)
    }
    set path [file join [dict get $char folder] bypass_${kind}_$corner.csv]
    set rows [cabin::characterise::read_csv $path [cabin::characterise::header bypass_$kind]]

    # Axes in the order of the columns, the last one fastest
    set width [expr {$kind eq "npn" ? 3 : 4}]
    set axes {}
    for {set column 0} {$column < $width} {incr column} {
        lappend axes [lsort -real -unique [lmap row $rows {lindex $row $column}]]
    }
    set size 1
    foreach axis $axes {
        set size [expr {$size * [llength $axis]}]
    }
    if {$size != [llength $rows]} {
        fail "$path: [llength $rows] rows do not fill a grid of $size"
    }
    set values [lmap row $rows {lrange $row $width end}]
    set tables($key) [list $axes $values]
    return $tables($key)
}

# Multilinear interpolation of ln(I) over the grid, for each current column
proc cabin::predict::interpolate {table point what} {
    variable floor_a
    lassign $table axes values
    set corners {{}}
    set weights {1.0}
    set stride [llength $values]
    set offsets {0}
    foreach axis $axes x $point name $what {
        set stride [expr {$stride / [llength $axis]}]
        if {$name eq "vbe_v" || $name eq "vgs_v"} {
            # below the swept control voltage the device is off
            set x [expr {max($x, [lindex $axis 0])}]
        }
        lassign [bracket $axis $x $name] i fraction
        set next_offsets {}
        set next_weights {}
        foreach offset $offsets weight $weights {
            lappend next_offsets [expr {$offset + $i * $stride}] [expr {$offset + ($i + 1) * $stride}]
            lappend next_weights [expr {$weight * (1 - $fraction)}] [expr {$weight * $fraction}]
        }
        set offsets $next_offsets
        set weights $next_weights
    }
    set columns [llength [lindex $values 0]]
    set result {}
    for {set c 0} {$c < $columns} {incr c} {
        set sum 0.0
        foreach offset $offsets weight $weights {
            set sum [expr {$sum + $weight * log(max([lindex $values $offset $c], $floor_a))}]
        }
        lappend result [expr {exp($sum)}]
    }
    return $result
}

# Swept I-V of a bypass device at a corner: the npn13G2 at its hbt section, the nFET at its MOS one
proc cabin::predict::device_table {char device corner} {
    if {$device eq "npn13G2"} {
        return [bypass_table $char npn [dict get $corner hbt]]
    }
    return [bypass_table $char nmos [dict get $corner process]]
}

# Leg C: VREF, bypass currents and VCE of the bypass HBT for leg current I
proc cabin::predict::leg_c {char design corner temp_c current r2} {
    set m3 [dict get $design hbt M3]
    if {![dict exists $design bypass]} {
        set q3 [instance $char [dict get $corner hbt] [expr {$current / $m3}] $temp_c]
        return [dict create vref [expr {$current * $r2 + [dict get $q3 vbe]}] q3 $q3 \
            bypass_a 0.0]
    }
    set bypass [dict get $design bypass]
    set device [dict get $bypass device]
    set p [expr {double([dict get $bypass tap_units]) / [dict get $design resistor r2_units]}]
    return [solve_leg $char $corner [device_table $char $device $corner] $device \
        [dict get $bypass count] $p $r2 $m3 $temp_c $current]
}

# Leg C with COUNT bypass devices at tap fraction P. The current X in R2's lower part, between
# the tap and node C, comes from the fixed point X = I - (base + collector + substrate), which
# contracts while the bypass is a small part of the leg, and else from a bisection between
# the lowest swept VCE or VDS and the whole leg.
proc cabin::predict::solve_leg {char corner table device count p r2 m3 temp_c current} {
    set corner_hbt [dict get $corner hbt]
    set vc [dict get [instance $char $corner_hbt [expr {$current / $m3}] $temp_c] vbe]

    set x $current
    set settled 0
    for {set i 0} {$i < 40} {incr i} {
        set branch [bypass_branch $table $device $x $p $r2 $count $temp_c $vc]
        set next [expr {$current - [dict get $branch total] + $x}]
        if {!($next > 0)} {
            break
        }
        if {abs($next - $x) < 1e-9 * $current} {
            set x $next
            set settled 1
            break
        }
        set x $next
    }

    if {!$settled} {
        set low [expr {[lindex $table 0 0 0] / $r2}]
        set high $current
        set branch [bypass_branch $table $device $low $p $r2 $count $temp_c $vc]
        if {[dict get $branch total] > $current} {
            fail "the bypass takes the leg below the characterised VCE or VDS of\
                [lindex $table 0 0 0] V at $temp_c C"
        }
        for {set i 0} {$i < 60} {incr i} {
            set x [expr {($low + $high) / 2}]
            set branch [bypass_branch $table $device $x $p $r2 $count $temp_c $vc]
            if {[dict get $branch total] > $current} {
                set high $x
            } else {
                set low $x
            }
        }
        set x [expr {($low + $high) / 2}]
    }

    set branch [bypass_branch $table $device $x $p $r2 $count $temp_c $vc]
    set q3 [instance $char $corner_hbt \
        [expr {($current - [dict get $branch substrate]) / $m3}] $temp_c]
    set vce [expr {$x * $r2 + [dict get $branch base] * (1 - $p) * $r2}]
    return [dict create vref [expr {[dict get $q3 vbe] + $vce}] q3 $q3 \
        bypass_a [dict get $branch collector] bypass_vbe [expr {$x * $p * $r2}] bypass_vce $vce]
}

proc cabin::predict::bypass_branch {table device x p r2 count temp_c vc} {
    set control [expr {$x * $p * $r2}]
    if {$device eq "npn13G2"} {
        set base 0.0
        for {set i 0} {$i < 4} {incr i} {
            set vce [expr {$x * $r2 + $base * (1 - $p) * $r2}]
            lassign [interpolate $table [list $vce $temp_c $control] {vce_v temp_c vbe_v}] \
                ic ib isub
            set base [expr {$count * $ib}]
        }
        set collector [expr {$count * $ic}]
        set substrate [expr {$count * $isub}]
    } else {
        set vds [expr {$x * $r2}]
        lassign [interpolate $table [list $vds $vc $temp_c $control] {vds_v vsb_v temp_c vgs_v}] id
        set base 0.0
        set collector [expr {$count * $id}]
        set substrate 0.0
    }
    return [dict create base $base collector $collector substrate $substrate \
        total [expr {$x + $base + $collector + $substrate}]]
}

# VREF(T) of DESIGN at CORNER over the characterised temperatures, with the amplifier's
# offset V(A) - V(B) where OFFSETS gives it (a list of temperature and volts, rising)
proc cabin::predict::vref {char design corner {offsets {}}} {
    set fit [resistor_fit $char $design $corner]
    set reference [dict get $char reference_c]
    set window [dict get $char fits window]
    set units [dict get $design resistor]

    set result [dict create temps {} vref {} current {} bypass_a {}]
    set vbes [dict create Q1 {} Q2 {} Q3 {} bypass {}]
    set hbt [dict get $design hbt]
    foreach temp_c [dict get $char temps] {
        set unit [cabin::fit::resistance_at $fit $temp_c $reference]
        set r1 [expr {[dict get $units r1_units] * $unit}]
        set r2 [expr {[dict get $units r2_units] * $unit}]
        set current [unit_current $char $design $corner $temp_c $r1 [offset_at $offsets $temp_c]]
        set q1 [instance $char [dict get $corner hbt] \
            [expr {[dict get $hbt K] * $current / [dict get $hbt M1]}] $temp_c]
        set q2 [instance $char [dict get $corner hbt] \
            [expr {$current / ([dict get $hbt N] * [dict get $hbt M1])}] $temp_c]
        set leg [leg_c $char $design $corner $temp_c $current $r2]

        dict lappend result temps $temp_c
        dict lappend result vref [dict get $leg vref]
        dict lappend result current $current
        dict lappend result bypass_a [dict get $leg bypass_a]
        if {$temp_c == $reference} {
            dict set result operating Q1 [dict merge $q1 [dict create current \
                [expr {[dict get $hbt K] * $current / [dict get $hbt M1]}]]]
            dict set result operating Q2 [dict merge $q2 [dict create current \
                [expr {$current / ([dict get $hbt N] * [dict get $hbt M1])}]]]
            dict set result operating Q3 [dict merge [dict get $leg q3] [dict create current \
                [expr {$current / [dict get $design hbt M3]}]]]
        }
        dict lappend vbes Q1 [dict get $q1 vbe]
        dict lappend vbes Q2 [dict get $q2 vbe]
        dict lappend vbes Q3 [dict get $leg q3 vbe]
        if {[dict exists $leg bypass_vbe]} {
            dict lappend vbes bypass [dict get $leg bypass_vbe]
        }
    }
    dict set result vbe $vbes

    set temps [dict get $result temps]
    lassign [box $temps [dict get $result vref] $reference] at_reference width tc
    dict set result vref_ref $at_reference
    dict set result box_v $width
    dict set result tc_ppm $tc
    dict set result threshold_c [threshold $temps [dict get $result bypass_a] [dict get $result current]]
    dict set result window [list [dict get $window vbe_min_v] [dict get $window vbe_max_v]]
    dict set result flags [flags [dict get $result vbe] $temps \
        [dict get $window vbe_min_v] [dict get $window vbe_max_v]]
    return $result
}

# Offset at TEMP_C, linear between the points of a list of temperature and volts
proc cabin::predict::offset_at {offsets temp_c} {
    if {[llength $offsets] == 0} {
        return 0.0
    }
    set temps {}
    set values {}
    foreach {temp value} $offsets {
        lappend temps $temp
        lappend values $value
    }
    lassign [bracket $temps $temp_c "offset temperature"] i fraction
    return [expr {[lindex $values $i] + $fraction * ([lindex $values $i+1] - [lindex $values $i])}]
}

# Box TC over the range, about VREF at the reference temperature: {VREF(Tr) box ppm/C}
proc cabin::predict::box {temps vrefs reference} {
    if {[llength $temps] != [llength $vrefs] || [llength $temps] < 2} {
        fail "box: [llength $temps] temperatures against [llength $vrefs] values"
    }
    set index [lsearch -exact -real $temps $reference]
    if {$index < 0} {
        fail "box: no value at $reference C"
    }
    set at_reference [lindex $vrefs $index]
    if {!($at_reference > 0)} {
        fail "box: VREF $at_reference at $reference C is not positive"
    }
    set width [expr {[tcl::mathfunc::max {*}$vrefs] - [tcl::mathfunc::min {*}$vrefs]}]
    set span [expr {[lindex $temps end] - [lindex $temps 0]}]
    if {!($span > 0)} {
        fail "box: temperatures do not rise"
    }
    return [list $at_reference $width [expr {$width / ($at_reference * $span) * 1e6}]]
}

# Bypass threshold: the lowest temperature from which the bypass carries 1 % of leg C or more,
# or an empty string where it never does
proc cabin::predict::threshold {temps bypass currents} {
    set found ""
    foreach temp [lreverse $temps] taken [lreverse $bypass] current [lreverse $currents] {
        if {$taken < 0.01 * $current} {
            break
        }
        set found $temp
    }
    return $found
}

# Operating points outside the kit model's VBE window, a row for each device
proc cabin::predict::flags {vbes temps low high} {
    set rows {}
    dict for {device values} $vbes {
        if {[llength $values] == 0} {
            continue
        }
        set outside {}
        foreach value $values temp $temps {
            if {$value < $low || $value > $high} {
                lappend outside $temp
            }
        }
        if {[llength $outside] > 0} {
            lappend rows [dict create device $device \
                vbe_min_v [tcl::mathfunc::min {*}$values] vbe_max_v [tcl::mathfunc::max {*}$values] \
                outside [llength $outside] points [llength $values] \
                from_c [lindex $outside 0] to_c [lindex $outside end]]
        }
    }
    return $rows
}

proc cabin::predict::summary {result corner_name reference} {
    set lines {}
    lappend lines [format "predicted at %s: VREF %.4f V at %s C, box %.3f mV, %.2f ppm/C" \
        $corner_name [dict get $result vref_ref] $reference \
        [expr {[dict get $result box_v] * 1e3}] [dict get $result tc_ppm]]
    if {[dict get $result threshold_c] ne ""} {
        lappend lines "  bypass threshold (1 % of leg C) at [dict get $result threshold_c] C"
    }
    lassign [dict get $result window] low high
    foreach flag [dict get $result flags] {
        lappend lines [format "  outside the model window (VBE %s to %s V): %s at %d of %d points\
            (%s to %s C), VBE %.3f to %.3f V" $low $high [dict get $flag device] \
            [dict get $flag outside] [dict get $flag points] [dict get $flag from_c] \
            [dict get $flag to_c] [dict get $flag vbe_min_v] [dict get $flag vbe_max_v]]
    }
    return [join $lines \n]
}

proc cabin::predict::json {result} {
    set flags [lmap flag [dict get $result flags] {cabin::fit::json_object $flag}]
    return [json::write object \
        temps_c [json::write array {*}[dict get $result temps]] \
        vref_v [json::write array {*}[dict get $result vref]] \
        unit_current_a [json::write array {*}[dict get $result current]] \
        bypass_a [json::write array {*}[dict get $result bypass_a]] \
        vref_ref_v [dict get $result vref_ref] \
        box_v [dict get $result box_v] \
        tc_ppm [dict get $result tc_ppm] \
        bypass_threshold_c [expr {[dict get $result threshold_c] eq "" ? "null"
            : [dict get $result threshold_c]}] \
        window_v [json::write array {*}[dict get $result window]] \
        outside_window [json::write array {*}$flags]]
}

proc cabin::predict::main {argv} {
    set options [cabin::options predict $argv [dict create \
        -design [file join $::cabin::root build design bandgap.json] \
        -corner tt \
        -config signoff/bandgap.toml \
        -char [file join $::cabin::root build char] \
        -out [file join $::cabin::root build predict]]]
    set corners [cabin::corners::read [dict get $options -config]]
    set name [dict get $options -corner]
    if {![dict exists $corners $name]} {
        fail "no corner $name in [dict get $options -config]; there are [dict keys $corners]"
    }
    set char [load [dict get $options -char]]
    set design [cabin::netlist::read_design [dict get $options -design]]
    set result [vref $char $design [dict get $corners $name]]
    puts [summary $result $name [dict get $char reference_c]]
    file mkdir [dict get $options -out]
    puts [cabin::replace [file join [dict get $options -out] $name.json] [json $result]\n]
}
