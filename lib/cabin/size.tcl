# Core and bypass branch sized from the specification and the characterisation

package require json
package require json::write

namespace eval cabin::size {
    # Matching: we design for 3.3 mV of VREF sigma against the 4 mV row, and give the
    # resistor ratio 0.5 mV of it
    variable sigma_design_mv 3.3
    variable resistor_share_mv 0.5

    # MOS term of the first whole block, 2.76 mV over 200 seeds on the gate area of its pair,
    # load and mirror (1712 um2). It weighs the area the amplifier and mirrors will need for
    # what the array leaves of the budget, by Pelgrom's 1/sqrt(area).
    variable mos_reference {sigma_mv 2.76 gate_um2 1712.0}

    # Leg currents at 27 C: the supply budget's 1 uA unit, 4 uA of amplifier tail, and 37 uA
    # for the whole block so that 60 uA holds at 125 C and bcs with 10 % to spare
    variable unit_current_a 1e-6
    variable tail_current_a 4e-6
    variable supply_nominal_a 37e-6

    # Collector-substrate leakage of Q2 at the hot end, as a share of leg B
    variable leakage_share 0.015

    # Array search; unit pitch and a full ring of dummies for the area
    variable ratios_n {2 3 4 5 6 8 10 12 16}
    variable ratios_k {1 2 3 4 5 6 8 10 12 16}
    variable instances_max 48
    variable pitch_um {6.6 7.0}

    # R2/R1 from unit counts within this share of the chosen G, with R1's count kept
    # within 20 % of the unit current's
    variable ratio_tolerance 0.001
    variable r1_window 0.3
    variable pairs_tried 5

    # Passes corrected by the schematic before the counts must have settled
    variable passes 4

    # Minimax: G and p on a 5 C grid, the chosen design again at 1 C
    variable search_step_c 5
    variable gain_range {3.7 4.5}
    variable gain_tolerance 2e-5
    variable taps {npn13G2 {0.30 0.70} sg13_hv_nmos {0.30 1.00}}

    # Room kept below the TC row for what the prediction cannot see. Corrected by the
    # schematic it still came 0.5 ppm/C under ngspice at the rising crossing, and the extracted
    # block rose by another 1.0 to 1.4 ppm/C there.
    variable guard_ppm 2.5

    # Keys of the design file whose values are text or arrays of numbers
    variable text_keys {about device overshoot_corner overshoot_band_corner loop_gain_least_at at diode_input body}
    variable array_keys {offset residual}

    # Start-up: leg C may overshoot while I x R2 stays below this (DR11)
    variable overshoot_vce_v 1.1
    variable overshoot_band_c {27 50}
}

proc cabin::size::fail {message} {
    throw {CABIN SIZE} $message
}

# Matching terms

proc cabin::size::hbt_sigma {s m1 m2 m3 gain} {
    return [expr {$s * sqrt(1.0 / $m3 + $gain ** 2 * (1.0 / $m1 + 1.0 / $m2))}]
}

# R1 sets the leg current, so its error reaches VREF through I x R2 and VBE3; R2's only
# through I x R2
proc cabin::size::resistor_sigma {unit_sigma r1_units r2_units vr2 nvt} {
    return [expr {$unit_sigma * sqrt(($vr2 + $nvt) ** 2 / $r1_units + $vr2 ** 2 / $r2_units)}]
}

proc cabin::size::rss {args} {
    set sum 0.0
    foreach term $args {
        set sum [expr {$sum + $term ** 2}]
    }
    return [expr {sqrt($sum)}]
}

# Gain from a Q1 or Q2 VBE error to VREF: R2/R1 and, through the leg current, n VT / dVBE
proc cabin::size::error_gain {gain nvt dvbe} {
    return [expr {$gain + $nvt / $dvbe}]
}

# Gate area the MOS devices need for SIGMA_MV, from the reference block
proc cabin::size::mos_area {sigma_mv} {
    variable mos_reference
    if {!($sigma_mv > 0)} {
        return Inf
    }
    return [expr {[dict get $mos_reference gate_um2] * ([dict get $mos_reference sigma_mv] / $sigma_mv) ** 2}]
}

proc cabin::size::array_area {instances} {
    variable pitch_um
    lassign $pitch_um x y
    set columns [expr {int(ceil(sqrt($instances)))}]
    set rows [expr {int(ceil(double($instances) / $columns))}]
    return [expr {($columns + 2) * ($rows + 2) * $x * $y}]
}

# Drawn area of one resistor unit, with the heads and the bank's spacing
proc cabin::size::unit_area {w_um l_um} {
    return [expr {($w_um + 0.3) * ($l_um + 2.0)}]
}

# Operating point of the core at 27 C for an array and a unit current, typical corner
proc cabin::size::core_point {char n k m1 m3 current} {
    set reference [dict get $char reference_c]
    set q1 [expr {$k * $current / $m1}]
    set q2 [expr {$current / ($n * $m1)}]
    set q3 [expr {$current / $m3}]
    set dvbe [expr {[cabin::predict::vbe $char typ $q1 $reference] - [cabin::predict::vbe $char typ $q2 $reference]}]
    set vbe3 [cabin::predict::vbe $char typ $q3 $reference]

    # n VT as the slope of VBE over ln(IC) at Q3's density
    set up [cabin::predict::vbe $char typ [expr {$q3 * 1.1}] $reference]
    set down [cabin::predict::vbe $char typ [expr {$q3 / 1.1}] $reference]
    set nvt [expr {($up - $down) / (2 * log(1.1))}]
    return [dict create dvbe $dvbe vbe3 $vbe3 nvt $nvt]
}

# Whether an array keeps every instance inside the sweeps from -40 C to 125 C, with the leg
# current taken as PTAT about 27 C
proc cabin::size::inside_sweeps {char n k m1 m3 current} {
    set currents [lmap curve [dict get $char curves typ] {lindex $curve 0}]
    set low [expr {1.2 * [lindex $currents 0]}]
    set high [expr {0.9 * [lindex $currents end]}]
    set cold [expr {$current * 233.15 / 300.15}]
    set hot [expr {$current * 398.15 / 300.15}]
    foreach per [list [expr {$k / double($m1)}] [expr {1.0 / ($n * $m1)}] [expr {1.0 / $m3}]] {
        if {$per * $cold < $low || $per * $hot > $high} {
            return 0
        }
    }
    return 1
}

# Leakage of Q2 at the hot end as a share of leg B
proc cabin::size::leakage {char n m1 current} {
    set temps [dict get $char temps]
    set hot [lindex $temps end]
    set leg [expr {$current * ($hot + 273.15) / 300.15}]
    set m2 [expr {$n * $m1}]
    lassign [cabin::predict::parasitics $char typ [expr {$leg / $m2}] $hot] ib isub
    return [expr {$m2 * $isub / $leg}]
}

# Resistor units of the specification's device, each with its fit at typ and its sigma
proc cabin::size::resistor_units {char device} {
    set units {}
    foreach fit [dict get $char fits resistor typ] {
        if {[dict get $fit device] ne $device} {
            continue
        }
        foreach measured [dict get $char fits matching resistor] {
            if {[dict get $measured w_um] == [dict get $fit w_um] && [dict get $measured l_um] == [dict get $fit l_um]} {
                lappend units [dict create device $device w_um [dict get $fit w_um] \
                    l_um [dict get $fit l_um] r0_ohm [dict get $fit r0_ohm] \
                    sigma [expr {[dict get $measured sigma_pct] / 100.0}]]
            }
        }
    }
    if {[llength $units] == 0} {
        fail "no $device unit has both a fit and a matching run"
    }
    return $units
}

# N, K, M1, M3 and the resistor unit of the smallest area whose terms fit the budget, the
# MOS devices taking what is left
proc cabin::size::array {char spec} {
    variable sigma_design_mv
    variable resistor_share_mv
    variable ratios_n
    variable ratios_k
    variable instances_max
    variable unit_current_a
    variable tail_current_a
    variable supply_nominal_a
    variable leakage_share

    set s [expr {[dict get $char fits matching vbe_sigma_v] * 1e3}]
    set vref [dict get $spec output vref_v]
    set units [resistor_units $char [dict get $spec devices resistor]]
    set current $unit_current_a
    set best ""
    set counted 0
    foreach n $ratios_n {
        foreach k $ratios_k {
            if {($k + 2) * $current + $tail_current_a > $supply_nominal_a} {
                continue
            }
            for {set m1 2} {$m1 <= $instances_max} {incr m1} {
                if {[leakage $char $n $m1 $current] > $leakage_share} {
                    break
                }
                for {set m3 2} {$m3 <= $instances_max} {incr m3} {
                    if {![inside_sweeps $char $n $k $m1 $m3 $current]} {
                        continue
                    }
                    incr counted
                    set point [core_point $char $n $k $m1 $m3 $current]
                    set dvbe [dict get $point dvbe]
                    set vr2 [expr {$vref - [dict get $point vbe3]}]
                    set gain [expr {$vr2 / $dvbe}]
                    set hbt [hbt_sigma $s $m1 [expr {$n * $m1}] $m3 \
                        [error_gain $gain [dict get $point nvt] $dvbe]]
                    foreach unit $units {
                        set r1 [expr {$dvbe / ($current * [dict get $unit r0_ohm])}]
                        set resistor [expr {1e3 * [resistor_sigma [dict get $unit sigma] $r1 \
                            [expr {$gain * $r1}] $vr2 [dict get $point nvt]]}]
                        if {$resistor > $resistor_share_mv} {
                            continue
                        }
                        set rest [expr {$sigma_design_mv ** 2 - $hbt ** 2 - $resistor ** 2}]
                        if {$rest <= 0} {
                            continue
                        }
                        set mos [expr {sqrt($rest)}]
                        set instances [expr {$m1 * (1 + $n) + $m3}]
                        set area [expr {[array_area $instances] + [mos_area $mos]
                            + $r1 * (1 + $gain) * [unit_area [dict get $unit w_um] [dict get $unit l_um]]}]
                        if {$best eq "" || $area < [dict get $best area_um2]} {
                            set best [dict create N $n K $k M1 $m1 M3 $m3 unit $unit \
                                area_um2 $area hbt_mv $hbt resistor_mv $resistor mos_mv $mos \
                                gain $gain dvbe_v $dvbe nvt_v [dict get $point nvt] \
                                leakage [leakage $char $n $m1 $current]]
                        }
                    }
                }
            }
        }
    }
    if {$best eq ""} {
        fail "no array of up to $instances_max instances a device meets the matching budget\
            of $sigma_design_mv mV ($counted tried)"
    }
    dict set best tried $counted
    return $best
}

# Temperature coefficient

# Leg currents and Q3 of a design at one corner, the part of VREF that G and p leave alone.
# CORRECTION may hold the amplifier's offset and the residual of VREF against the schematic,
# each a list of temperature and volts.
proc cabin::size::core {char design corner temps {correction {}}} {
    set fit [cabin::predict::resistor_fit $char $design $corner]
    set reference [dict get $char reference_c]
    set r1_units [dict get $design resistor r1_units]
    set m3 [dict get $design hbt M3]
    set offsets [dict_or $correction offset {}]
    set rows {}
    foreach temp $temps {
        set unit [cabin::fit::resistance_at $fit $temp $reference]
        set current [cabin::predict::unit_current $char $design $corner $temp [expr {$r1_units * $unit}] \
            [cabin::predict::offset_at $offsets $temp]]
        set q3 [cabin::predict::instance $char [dict get $corner hbt] [expr {$current / $m3}] $temp]
        lappend rows [list $temp $current [expr {$r1_units * $unit}] [dict get $q3 vbe]]
    }
    return [dict create corner $corner rows $rows residual [dict_or $correction residual {}]]
}

# VREF(T) of a core at gain G with a bypass of DEVICE at tap fraction P ("none" for none)
proc cabin::size::curve {char core m3 gain device p} {
    set corner [dict get $core corner]
    set temps {}
    set vrefs {}
    set taken {}
    set currents {}
    if {$device ne "none"} {
        set table [cabin::predict::device_table $char $device $corner]
    }
    set residual [dict_or $core residual {}]
    foreach row [dict get $core rows] {
        lassign $row temp current r1 vbe3
        set r2 [expr {$gain * $r1}]
        if {$device eq "none"} {
            set vref [expr {$vbe3 + $current * $r2}]
            set bypass 0.0
        } else {
            set leg [cabin::predict::solve_leg $char $corner $table $device 1 $p $r2 $m3 $temp $current]
            set vref [dict get $leg vref]
            set bypass [dict get $leg bypass_a]
        }
        set vref [expr {$vref + [cabin::predict::offset_at $residual $temp]}]
        lappend temps $temp
        lappend vrefs $vref
        lappend taken $bypass
        lappend currents $current
    }
    return [list $temps $vrefs $taken $currents]
}

# Worst box TC over the cores, with the corner that sets it
proc cabin::size::worst {char cores m3 gain device p} {
    set reference [dict get $char reference_c]
    set worst ""
    dict for {name core} $cores {
        lassign [curve $char $core $m3 $gain $device $p] temps vrefs
        lassign [cabin::predict::box $temps $vrefs $reference] at width tc
        if {$worst eq "" || $tc > [lindex $worst 0]} {
            set worst [list $tc $name]
        }
    }
    return $worst
}

# Golden-section search of G for the least worst box, which is convex in G without a bypass
# and close to it with one
proc cabin::size::best_gain {char cores m3 device p} {
    variable gain_range
    variable gain_tolerance
    set ratio [expr {(sqrt(5) - 1) / 2}]
    lassign $gain_range a b
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [lindex [worst $char $cores $m3 $c $device $p] 0]
    set fd [lindex [worst $char $cores $m3 $d $device $p] 0]
    while {$b - $a > $gain_tolerance} {
        if {$fc < $fd} {
            set b $d
            set d $c
            set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [lindex [worst $char $cores $m3 $c $device $p] 0]
        } else {
            set a $c
            set c $d
            set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [lindex [worst $char $cores $m3 $d $device $p] 0]
        }
    }
    set gain [expr {($a + $b) / 2}]
    return [list $gain {*}[worst $char $cores $m3 $gain $device $p]]
}

# Counts and taps

# R1 and R2 as unit counts whose ratio lies within the tolerance of the G that the minimax
# wants at that R1, which is A + B ln(R1), with R1 within the window about NOMINAL. The
# pairs come nearest first, and the count nearest NOMINAL first among equals.
proc cabin::size::counts {line nominal} {
    variable ratio_tolerance
    variable r1_window
    lassign $line a b
    set low [expr {max(1, int(ceil($nominal * (1 - $r1_window))))}]
    set high [expr {int(floor($nominal * (1 + $r1_window)))}]
    set pairs {}
    for {set r1 $low} {$r1 <= $high} {incr r1} {
        set gain [expr {$a + $b * log($r1)}]
        set r2 [expr {int(round($gain * $r1))}]
        set error [expr {abs(double($r2) / $r1 / $gain - 1)}]
        if {$error <= $ratio_tolerance} {
            lappend pairs [list $r1 $r2 $error [expr {abs($r1 - $nominal)}]]
        }
    }
    if {[llength $pairs] == 0} {
        fail [format "no R2/R1 within %g %% of G with R1 from %d to %d units" \
            [expr {$ratio_tolerance * 100}] $low $high]
    }
    set pairs [lsort -real -index 3 $pairs]
    return [lmap pair [lsort -real -index 2 $pairs] {lrange $pair 0 2}]
}

proc cabin::size::tap {p r2} {
    set tap [expr {int(round($p * $r2))}]
    if {$tap < 1 || $tap >= $r2} {
        fail "tap at $p of $r2 units lies outside R2"
    }
    return $tap
}

# Search temperatures: a grid over the specification's range with the reference added
proc cabin::size::temperatures {spec reference step} {
    set low [dict get $spec temperature min_c]
    set high [dict get $spec temperature max_c]
    set temps {}
    for {set temp $low} {$temp <= $high} {incr temp $step} {
        lappend temps $temp
    }
    if {[lindex $temps end] != $high} {
        lappend temps $high
    }
    if {$reference ni $temps} {
        lappend temps $reference
    }
    return [lsort -real $temps]
}

# Bypass search

# Cores of every corner, one for each distinct set of the corner keys that DEVICE sees
proc cabin::size::cores {char design corners temps offsets device} {
    # with an offset every corner differs
    set keys [expr {$device eq "sg13_hv_nmos" ? {process hbt res} : {hbt res}}]
    set cores {}
    set seen {}
    dict for {name corner} $corners {
        set key [lmap k $keys {dict get $corner $k}]
        if {[dict exists $offsets $name]} {
            set key $name
        }
        if {$key in $seen} {
            continue
        }
        lappend seen $key
        dict set cores $name [core $char $design $corner $temps [dict_or $offsets $name {}]]
    }
    return $cores
}

proc cabin::size::dict_or {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# Rise of VREF at the hot end of a corner that the collector-substrate leakage causes
proc cabin::size::leakage_rise {char design corner temp gain offsets} {
    set m3 [dict get $design hbt M3]
    set with [core $char $design $corner [list $temp] $offsets]
    set cabin::predict::leakage 0.0
    try {
        set without [core $char $design $corner [list $temp] $offsets]
    } finally {
        set cabin::predict::leakage 1.0
    }
    lassign [curve $char $with $m3 $gain none 0] temps high
    lassign [curve $char $without $m3 $gain none 0] temps low
    return [expr {[lindex $high 0] - [lindex $low 0]}]
}

# What a bypass at P takes off VREF at the hot end of a core
proc cabin::size::take {char core m3 gain device p} {
    set rows [dict get $core rows]
    set hot [dict create corner [dict get $core corner] rows [list [lindex $rows end]]]
    lassign [curve $char $hot $m3 $gain none 0] temps plain
    lassign [curve $char $hot $m3 $gain $device $p] temps bypassed
    return [expr {[lindex $plain 0] - [lindex $bypassed 0]}]
}

# Least tap fraction whose bypass takes RISE off the hot end, by bisection over the range
proc cabin::size::least_tap {char core m3 gain device rise range} {
    lassign $range low high
    if {[take $char $core $m3 $gain $device $high] < $rise} {
        return ""
    }
    for {set i 0} {$i < 24} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[take $char $core $m3 $gain $device $middle] < $rise} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $high
}

# The bypass is there to take out the rise that the array's leakage puts on VREF at the hot
# end of the typical corner. Its current follows the IS factor of each corner, so it also
# tilts the crossings apart (DR8), and the minimax alone would always choose none. Each
# device therefore takes out as much of the rise as keeps the worst box GUARD below the
# limit, with none kept beside them as the reference.
proc cabin::size::bypass_candidates {char design corners temps offsets typical limit} {
    variable taps
    variable guard_ppm
    set m3 [dict get $design hbt M3]
    set plain [cores $char $design $corners $temps $offsets none]
    lassign [best_gain $char $plain $m3 none 0] gain tc name
    set candidates [list [dict create device none p 0 gain $gain tc_ppm $tc corner $name threshold_c "" \
        take_v 0.0]]
    set target [expr {$limit - $guard_ppm}]
    set typical_offsets [dict_or $offsets $typical {}]
    set hot [lindex $temps end]
    set reference [core $char $design [dict get $corners $typical] $temps $typical_offsets]
    set rise [leakage_rise $char $design [dict get $corners $typical] $hot $gain $typical_offsets]
    foreach {device range} $taps {
        set cores [cores $char $design $corners $temps $offsets $device]
        set full [least_tap $char $reference $m3 $gain $device $rise [lrange $range 0 1]]
        if {$full eq ""} {
            puts "  $device: no tap within [lrange $range 0 1] takes out the leakage rise"
            continue
        }
        set result [best_gain $char $cores $m3 $device $full]
        set p $full
        if {[lindex $result 1] > $target} {
            # bisect between the weakest tap of the range and the full one
            set low [lindex $range 0]
            set high $full
            set result [best_gain $char $cores $m3 $device $low]
            set p $low
            for {set i 0} {$i < 8 && [lindex $result 1] <= $target} {incr i} {
                set middle [expr {($low + $high) / 2}]
                set trial [best_gain $char $cores $m3 $device $middle]
                if {[lindex $trial 1] <= $target} {
                    set low $middle
                    set p $middle
                    set result $trial
                } else {
                    set high $middle
                }
            }
        }
        lassign $result best tc name
        lassign [curve $char $reference $m3 $best $device $p] temps_c vrefs taken currents
        lappend candidates [dict create device $device p $p gain $best tc_ppm $tc corner $name \
            threshold_c [cabin::predict::threshold $temps_c $taken $currents] \
            take_v [take $char $reference $m3 $best $device $p] rise_v $rise]
    }
    return $candidates
}

# The bypass that takes out most of the leakage rise, and the smaller worst box between two
# that take out the same
proc cabin::size::choose {candidates} {
    set best ""
    foreach candidate $candidates {
        if {[dict get $candidate device] eq "none"} {
            continue
        }
        set take [expr {round([dict get $candidate take_v] * 1e6)}]
        if {$best eq "" || $take > [lindex $best 0]
                || ($take == [lindex $best 0] && [dict get $candidate tc_ppm] < [dict get [lindex $best 1] tc_ppm])} {
            set best [list $take $candidate]
        }
    }
    if {$best eq ""} {
        fail "no bypass device has a tap that takes out the leakage rise"
    }
    return [lindex $best 1]
}

# Schematic

# V(A) - V(B) and VREF over temperature from the design's schematic at each corner, with the
# amplifier and mirrors as drawn. The prediction's ideal amplifier leaves the offset out, and
# it tilts VREF by G times its change over the range.
proc cabin::size::schematic {design corners temps root} {
    set folder [file join $root build size]
    file mkdir $folder
    set cells [cabin::replace [file join $folder bandgap.spice] [cabin::netlist::bandgap $design]]
    set body [join {
        "Xdut vdd 0 vref bandgap"
        "Vdd vdd 0 {vdd}"
        "Cload vref 0 2p"
        ".control"
        "set num_threads=1"
        "set wr_singlescale"
    } \n]
    set low [lindex $temps 0]
    set high [lindex $temps end]
    append body "\ndc temp $low $high 1\nlet offset = v(xdut.a) - v(xdut.b)\nwrdata schematic.txt offset v(vref)\n.endc\n.end\n"
    set jobs {}
    dict for {name corner} $corners {
        lappend jobs [list size_schematic_$name [cabin::ngspice::deck $corner $cells $body \
            "* amplifier offset and VREF over temperature at $name"]]
    }
    cabin::ngspice::run_many $jobs -root $root
    set result {}
    dict for {name corner} $corners {
        set path [file join [cabin::ngspice::folder size_schematic_$name $root] schematic.txt]
        set rows [cabin::characterise::read_plain $path 3]
        if {[llength $rows] != $high - $low + 1} {
            fail "$path: [llength $rows] rows, expected [expr {$high - $low + 1}]"
        }
        set offset {}
        set vref {}
        foreach row $rows {
            lassign $row temp a b
            lappend offset $temp $a
            lappend vref $temp $b
        }
        dict set result $name [dict create offset $offset vref $vref]
    }
    return $result
}

# Offset and residual of each corner: the prediction with the offset, for the design that was
# simulated, against the schematic's VREF. The residual holds what the prediction leaves out
# besides the offset, such as the mirror's output conductance, and is carried to the next pass.
proc cabin::size::corrections {char design corners simulated} {
    set m3 [dict get $design hbt M3]
    set gain [expr {double([dict get $design resistor r2_units]) / [dict get $design resistor r1_units]}]
    lassign [bypass_of $design] device p
    set result {}
    dict for {name corner} $corners {
        set offset [dict get $simulated $name offset]
        set temps [dict keys [dict get $simulated $name vref]]
        set core [core $char $design $corner $temps [dict create offset $offset]]
        lassign [curve $char $core $m3 $gain $device $p] temps_c vrefs
        set residual {}
        foreach temp $temps_c vref $vrefs {
            lappend residual $temp [expr {[dict get $simulated $name vref $temp] - $vref}]
        }
        dict set result $name [dict create offset $offset residual $residual]
    }
    return $result
}

proc cabin::size::bypass_of {design} {
    if {![dict exists $design bypass]} {
        return {none 0}
    }
    return [list [dict get $design bypass device] \
        [expr {double([dict get $design bypass tap_units]) / [dict get $design resistor r2_units]}]]
}

# Start-up overshoot

# Leg C current, as a multiple of the operating one, at which the voltage across R2 reaches
# LIMIT, and whether the table's edge made it a lower bound
proc cabin::size::overshoot_at {char corner design temp current r2 vbe3 limit} {
    if {![dict exists $design bypass]} {
        return [list [expr {$limit / ($current * $r2)}] 0]
    }
    set bypass [dict get $design bypass]
    set device [dict get $bypass device]
    set p [expr {double([dict get $bypass tap_units]) / [dict get $design resistor r2_units]}]
    set table [cabin::predict::device_table $char $device $corner]
    set edge [lindex $table 0 end end]
    set bound 0
    set x [expr {$limit / $r2}]
    for {set i 0} {$i < 6} {incr i} {
        set control [expr {$x * $p * $r2}]
        if {$control > $edge} {
            set control $edge
            set bound 1
        }
        if {$device eq "npn13G2"} {
            lassign [cabin::predict::interpolate $table [list $limit $temp $control] {vce_v temp_c vbe_v}] \
                ic ib isub
        } else {
            lassign [cabin::predict::interpolate $table [list $limit $vbe3 $temp $control] \
                {vds_v vsb_v temp_c vgs_v}] ic
            set ib 0.0
            set isub 0.0
        }
        set x [expr {($limit - $ib * (1 - $p) * $r2) / $r2}]
    }
    set count [dict get $bypass count]
    set total [expr {$x + $count * ($ib + $ic + $isub)}]
    return [list [expr {$total / $current}] $bound]
}

# Least overshoot factor over every corner and temperature, and the least in the band
proc cabin::size::overshoot {char design cores limit band} {
    lassign $band from to
    set least ""
    set banded ""
    dict for {name core} $cores {
        set corner [dict get $core corner]
        foreach row [dict get $core rows] {
            lassign $row temp current r1 vbe3
            set r2 [expr {$r1 * [dict get $design resistor r2_units] / double([dict get $design resistor r1_units])}]
            lassign [overshoot_at $char $corner $design $temp $current $r2 $vbe3 $limit] factor bound
            set entry [list $factor $name $temp $bound]
            if {$least eq "" || $factor < [lindex $least 0]} {
                set least $entry
            }
            if {$temp >= $from && $temp <= $to && ($banded eq "" || $factor < [lindex $banded 0])} {
                set banded $entry
            }
        }
    }
    return [list $least $banded]
}

# Design

proc cabin::size::typical {corners} {
    dict for {name corner} $corners {
        if {[dict get $corner process] eq "tt" && [dict get $corner hbt] eq "typ"
                && [dict get $corner res] eq "typ"} {
            return $name
        }
    }
    fail "no typical corner among [dict keys $corners]"
}

proc cabin::size::with_bypass {design device tap} {
    set design [dict remove $design bypass]
    if {$device eq "none"} {
        return $design
    }
    set bypass [dict create device $device tap_units $tap count 1]
    if {$device eq "sg13_hv_nmos"} {
        dict set bypass w_um [dict get $cabin::characterise::bypass_nmos w_um]
        dict set bypass l_um [dict get $cabin::characterise::bypass_nmos l_um]
    }
    dict set design bypass $bypass
    return $design
}

# Whole tap of R2 at or below P, so the bypass is never stronger than the one searched
proc cabin::size::whole_tap {p r2} {
    return [tap [expr {floor($p * $r2) / $r2}] $r2]
}

# Best G of the chosen bypass at R1 counts about the nominal, as a line in ln(R1). The leg
# current moves with R1, and with it the slope of VBE3, so G cannot be kept while R1 changes.
proc cabin::size::gain_line {char design corners temps offsets choice nominal} {
    variable r1_window
    set device [dict get $choice device]
    set m3 [dict get $design hbt M3]
    set points {}
    foreach scale [list [expr {1 - $r1_window}] 1.0 [expr {1 + $r1_window}]] {
        set r1 [expr {$nominal * $scale}]
        dict set design resistor r1_units $r1
        set cores [cores $char $design $corners $temps $offsets $device]
        lappend points [list [expr {log($r1)}] [lindex [best_gain $char $cores $m3 $device [dict get $choice p]] 0]]
    }
    lassign [lindex [cabin::fit::least_squares [lmap point $points {list 1.0 [lindex $point 0]}] \
        [lmap point $points {lindex $point 1}]] 0] a b
    return [list $a $b]
}

# One pass of the minimax: the candidates, the chosen bypass, and the counts and tap of the
# least worst box among the nearest pairs, each with the least tap that does the bypass's work
proc cabin::size::pass {char design corners temps offsets typical r1_nominal limit} {
    variable pairs_tried
    dict set design resistor r1_units [expr {int(round($r1_nominal))}]
    set candidates [bypass_candidates $char $design $corners $temps $offsets $typical $limit]
    set choice [choose $candidates]
    set line [gain_line $char $design $corners $temps $offsets $choice $r1_nominal]
    set device [dict get $choice device]
    set m3 [dict get $design hbt M3]
    set best ""
    foreach pair [lrange [counts $line $r1_nominal] 0 [expr {$pairs_tried - 1}]] {
        lassign $pair r1 r2 error
        dict set design resistor r1_units $r1
        dict set design resistor r2_units $r2
        set tap [expr {$device eq "none" ? 0 : [whole_tap [dict get $choice p] $r2]}]
        set cores [cores $char $design $corners $temps $offsets $device]
        set gain [expr {double($r2) / $r1}]
        lassign [worst $char $cores $m3 $gain $device [expr {double($tap) / $r2}]] tc name
        puts [format "  R2/R1 %d/%d (%.3f %% from the line), tap %d: worst %.2f ppm/C at %s" $r2 $r1 \
            [expr {$error * 100}] $tap $tc $name]
        if {$best eq "" || $tc < [lindex $best 0]} {
            set best [list $tc $r1 $r2 $tap $error]
        }
    }
    lassign $best tc r1 r2 tap error
    dict set design resistor r1_units $r1
    dict set design resistor r2_units $r2
    dict set choice gain [expr {[lindex $line 0] + [lindex $line 1] * log($r1)}]
    return [list $candidates $choice [with_bypass $design $device $tap]]
}

# Every corner's VREF(T) of the final design at 1 C
proc cabin::size::evaluate {char design corners temps offsets} {
    set m3 [dict get $design hbt M3]
    set gain [expr {double([dict get $design resistor r2_units]) / [dict get $design resistor r1_units]}]
    lassign [bypass_of $design] device p
    set rows {}
    set cores {}
    foreach name [dict keys $corners] {
        set core [core $char $design [dict get $corners $name] $temps [dict_or $offsets $name {}]]
        dict set cores $name $core
        lassign [curve $char $core $m3 $gain $device $p] temps_c vrefs taken currents
        lassign [cabin::predict::box $temps_c $vrefs 27] at width tc
        dict set rows $name [dict create vref_ref_v $at box_v $width tc_ppm $tc \
            threshold_c [cabin::predict::threshold $temps_c $taken $currents] \
            bypass_125_a [lindex $taken end] current_125_a [lindex $currents end]]
    }
    return [list $rows $cores]
}

proc cabin::size::run {options} {
    variable passes
    variable unit_current_a
    variable search_step_c
    variable overshoot_vce_v
    variable overshoot_band_c
    variable sigma_design_mv

    set spec [cabin::spec::read [dict get $options -spec]]
    set char [cabin::predict::load [dict get $options -char]]
    set reference [dict get $char reference_c]
    set corners [cabin::corners::read [dict get $options -config]]
    dict for {name corner} [cabin::corners::read [dict get $options -crossings]] {
        if {[dict exists $corners $name]} {
            fail "corner $name is both a sign-off corner and a crossing"
        }
        dict set corners $name $corner
    }
    set typical [typical $corners]
    set base [dict filter [cabin::netlist::read_design [dict get $options -startup]] key startup]

    # array and resistor unit
    set array [array $char $spec]
    set unit [dict get $array unit]
    set design $base
    dict set design hbt [dict create device [dict get $spec devices hbt] N [dict get $array N] \
        K [dict get $array K] M1 [dict get $array M1] M3 [dict get $array M3]]
    dict set design resistor [dict create device [dict get $unit device] w_um [dict get $unit w_um] \
        l_um [dict get $unit l_um] r1_units 1 r2_units 1]
    set r1_nominal [expr {[dict get $array dvbe_v] / ($unit_current_a * [dict get $unit r0_ohm])}]
    puts [format "array: N %d, K %d, M1 %d, M2 %d, M3 %d (%d arrays tried); %s unit %g x %g um" \
        [dict get $array N] [dict get $array K] [dict get $array M1] \
        [expr {[dict get $array N] * [dict get $array M1]}] [dict get $array M3] \
        [dict get $array tried] [dict get $unit device] \
        [dict get $unit w_um] [dict get $unit l_um]]

    # minimax on the ideal amplifier, then again, corrected by the schematic of the last
    # design, until the counts and the tap stay as they are
    set temps [temperatures $spec $reference $search_step_c]
    set limit [dict get $spec limits tc_ppm]
    lassign [pass $char $design $corners $temps {} $typical $r1_nominal $limit] candidates choice trial
    report_candidates "ideal amplifier" $candidates

    # amplifier, mirror and bias by gm/ID on that core, with the MOS share of the matching budget
    lassign [matching $char $array $unit $trial] gain hbt resistor mos point
    set gains [dict create nvt [dict get $point nvt] vr2 [expr {$gain * [dict get $point dvbe]}] \
        error_gain [error_gain $gain [dict get $point nvt] [dict get $point dvbe]]]
    set amplifier [cabin::amplifier::size $char [dict get $options -char] $trial $corners $mos $gains]
    set amplifier_report [dict get $amplifier report]

    # noise of the same device groups at tt and 27 C, through the gains of their mismatch terms
    set terms [dict get $amplifier_report terms_mv]
    set referral [cabin::amplifier::referral $gains [dict get $trial hbt K] [dict get $terms sink_ratio] \
        [dict get $terms load_ratio]]
    set amplifier_report [dict merge $amplifier_report [cabin::noise::amplifier [dict get $amplifier design] \
        [dict get $amplifier_report bias_tt] $referral [dict merge [dict get $corners $typical] {temp 27}] \
        [dict get $options -root]]]
    puts "amplifier sized by gm/ID on R2/R1 [counts_text $trial]:"
    cabin::amplifier::print $amplifier_report [dict get $amplifier design]
    dict for {key value} [dict get $amplifier design] {
        dict set design $key $value
        dict set trial $key $value
    }
    set settled 0
    for {set round 1} {$round <= $passes} {incr round} {
        set simulated [schematic $trial $corners [temperatures $spec $reference 1] [dict get $options -root]]
        set offsets [corrections $char $trial $corners $simulated]
        lassign [pass $char $design $corners $temps $offsets $typical $r1_nominal $limit] candidates choice next
        report_candidates "corrected by the schematic of [counts_text $trial]" $candidates
        if {[counts_text $next] eq [counts_text $trial]} {
            set settled 1
            break
        }
        set trial $next
    }
    if {!$settled} {
        fail "the counts still changed after $passes passes corrected by the schematic"
    }
    set design $next

    # the chosen design at 1 C
    lassign [evaluate $char $design $corners [temps_fine $spec] $offsets] rows cores
    lassign [overshoot $char $design $cores $overshoot_vce_v $overshoot_band_c] least banded

    # matching at the chosen G
    lassign [matching $char $array $unit $design] gain hbt resistor mos point
    dict set design sizing [dict create \
        gain $gain ratio_error [expr {$gain / [dict get $choice gain] - 1}] \
        searched_gain [dict get $choice gain] searched_p [dict get $choice p] \
        hbt_sigma_mv $hbt resistor_sigma_mv $resistor mos_sigma_allowed_mv $mos \
        sigma_design_mv $sigma_design_mv leakage_share [dict get $array leakage] \
        area_estimate_um2 [dict get $array area_um2] \
        overshoot_factor [lindex $least 0] overshoot_corner [lindex $least 1] \
        overshoot_temp_c [lindex $least 2] overshoot_band_factor [lindex $banded 0] \
        overshoot_band_corner [lindex $banded 1] overshoot_band_temp_c [lindex $banded 2] \
        overshoot_vce_v $overshoot_vce_v]
    set hand [cabin::amplifier::hand $char [dict get $options -char] $design $corners]
    puts [format "loop gain by hand on the final core: %.1f dB at tt, 27 C; least %.1f dB at %s" \
        [dict get $hand loop_gain_tt_db] [dict get $hand loop_gain_least_db] [dict get $hand loop_gain_least_at]]
    dict set design sizing amplifier [dict merge $amplifier_report $hand]

    # S3 leaks into PG, the amplifier's output, in operation
    lassign [cabin::startup::leakage [cabin::mos::tables [dict get $options -char]] \
        [dict get $design startup pulldown]] leak
    puts [format "start-up: S3 draws %s from PG at ff, 125 C, about %.2f uV of VREF (below %s asked)" \
        [cabin::fit::format_current $leak] [expr {1e6 * $cabin::startup::vref_per_amp * $leak}] \
        [cabin::fit::format_current $cabin::startup::leakage_max]]
    dict set design sizing startup_leak_a $leak
    dict set design prediction $rows
    dict set design corrections $offsets
    return $design
}

# Matching terms at the design's counts: G, the HBT and resistor terms in mV, what the design
# target leaves to the MOS devices, and the core point at tt and 27 C
proc cabin::size::matching {char array unit design} {
    variable sigma_design_mv
    set point [core_point $char [dict get $array N] [dict get $array K] [dict get $array M1] \
        [dict get $array M3] [expr {[dict get $array dvbe_v] / ([dict get $design resistor r1_units] * [dict get $unit r0_ohm])}]]
    set gain [expr {double([dict get $design resistor r2_units]) / [dict get $design resistor r1_units]}]
    set s [expr {[dict get $char fits matching vbe_sigma_v] * 1e3}]
    set m1 [dict get $array M1]
    set hbt [hbt_sigma $s $m1 [expr {[dict get $array N] * $m1}] [dict get $array M3] \
        [error_gain $gain [dict get $point nvt] [dict get $point dvbe]]]
    set vr2 [expr {$gain * [dict get $point dvbe]}]
    set resistor [expr {1e3 * [resistor_sigma [dict get $unit sigma] [dict get $design resistor r1_units] \
        [dict get $design resistor r2_units] $vr2 [dict get $point nvt]]}]
    set mos [expr {sqrt(max(0.0, $sigma_design_mv ** 2 - $hbt ** 2 - $resistor ** 2))}]
    return [list $gain $hbt $resistor $mos $point]
}

proc cabin::size::counts_text {design} {
    set text "R2/R1 [dict get $design resistor r2_units]/[dict get $design resistor r1_units]"
    if {[dict exists $design bypass]} {
        append text ", tap [dict get $design bypass tap_units]"
    }
    return $text
}

proc cabin::size::temps_fine {spec} {
    return [temperatures $spec 27 1]
}

proc cabin::size::threshold_text {threshold} {
    return [expr {$threshold eq "" ? "above the range" : "at $threshold C"}]
}

proc cabin::size::report_candidates {label candidates} {
    puts "bypass candidates, $label:"
    foreach candidate $candidates {
        set line [format "  %-13s p %.4f  G %.5f  worst %.2f ppm/C at %s" \
            [dict get $candidate device] [dict get $candidate p] [dict get $candidate gain] \
            [dict get $candidate tc_ppm] [dict get $candidate corner]]
        if {[dict get $candidate device] ne "none"} {
            append line [format ", takes %.3f mV off the hot end at tt against a leakage rise of %.3f mV,\
                threshold %s" [expr {[dict get $candidate take_v] * 1e3}] \
                [expr {[dict get $candidate rise_v] * 1e3}] [threshold_text [dict get $candidate threshold_c]]]
        }
        puts $line
    }
}

# Design JSON. Tcl values carry no type, so the keys whose values are text or arrays are
# named; any other dict with word keys is an object, and the rest are numbers, text or null.
proc cabin::size::json {value {key ""}} {
    variable text_keys
    variable array_keys
    if {$key in $array_keys} {
        return [json::write array {*}[lmap item $value {json $item}]]
    }
    if {$key ni $text_keys && [llength $value] > 1 && [llength $value] % 2 == 0} {
        set words 1
        foreach {name item} $value {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
                set words 0
                break
            }
        }
        if {$words} {
            set members {}
            foreach {name item} $value {
                lappend members $name [json $item $name]
            }
            return [json::write object {*}$members]
        }
    }
    if {$value eq ""} {
        return null
    }
    if {[string is double -strict $value]} {
        return $value
    }
    return [json::write string $value]
}

proc cabin::size::summary {design} {
    set sizing [dict get $design sizing]
    set hbt [dict get $design hbt]
    set resistor [dict get $design resistor]
    set lines {}
    lappend lines [format "core: N %d, K %d, M1 %d, M2 %d, M3 %d; R1 %d and R2 %d units of %s %g x %g um,\
        G %.5f (%.3f %% from the best G at that R1, %.5f)" [dict get $hbt N] [dict get $hbt K] [dict get $hbt M1] \
        [expr {[dict get $hbt N] * [dict get $hbt M1]}] [dict get $hbt M3] [dict get $resistor r1_units] \
        [dict get $resistor r2_units] [dict get $resistor device] [dict get $resistor w_um] \
        [dict get $resistor l_um] [dict get $sizing gain] [expr {[dict get $sizing ratio_error] * 100}] \
        [dict get $sizing searched_gain]]
    if {[dict exists $design bypass]} {
        set bypass [dict get $design bypass]
        lappend lines [format "bypass: %s, tap %d of %d units above node C (p %.4f)" [dict get $bypass device] \
            [dict get $bypass tap_units] [dict get $resistor r2_units] \
            [expr {double([dict get $bypass tap_units]) / [dict get $resistor r2_units]}]]
    } else {
        lappend lines "bypass: none"
    }
    lappend lines [format "matching: HBT %.2f mV, resistors %.2f mV, %.2f mV left for the MOS devices of %.1f mV" \
        [dict get $sizing hbt_sigma_mv] [dict get $sizing resistor_sigma_mv] \
        [dict get $sizing mos_sigma_allowed_mv] [dict get $sizing sigma_design_mv]]
    lappend lines "predicted at 1 C steps, corrected by the schematic of the chosen design:"
    set worst ""
    dict for {name row} [dict get $design prediction] {
        lappend lines [format "  %-28s VREF %.5f V  box %.3f mV  %6.2f ppm/C  bypass %.2f nA at 125 C,\
            threshold %s" $name [dict get $row vref_ref_v] [expr {[dict get $row box_v] * 1e3}] \
            [dict get $row tc_ppm] [expr {[dict get $row bypass_125_a] * 1e9}] \
            [threshold_text [dict get $row threshold_c]]]
        if {$worst eq "" || [dict get $row tc_ppm] > [lindex $worst 1]} {
            set worst [list $name [dict get $row tc_ppm]]
        }
    }
    lappend lines [format "worst corner %s at %.2f ppm/C" {*}$worst]
    lappend lines [format "leg C overshoot to %.1f V across R2: %.2f times at %s, %s C; %.2f times from 27 C to 50 C\
        (%s, %s C)" [dict get $sizing overshoot_vce_v] [dict get $sizing overshoot_factor] \
        [dict get $sizing overshoot_corner] [dict get $sizing overshoot_temp_c] \
        [dict get $sizing overshoot_band_factor] [dict get $sizing overshoot_band_corner] \
        [dict get $sizing overshoot_band_temp_c]]
    return [join $lines \n]
}

proc cabin::size::main {argv} {
    set options [cabin::options size $argv [dict create \
        -spec [file join $::cabin::root spec bandgap.yaml] \
        -char [file join $::cabin::root build char] \
        -config signoff/bandgap.toml \
        -crossings spec/crossings.toml \
        -startup [file join $::cabin::root spec startup.json] \
        -out [file join $::cabin::root build design bandgap.json] \
        -root $::cabin::root]]
    set design [run $options]
    set spec [cabin::spec::read [dict get $options -spec]]
    set limit [dict get $spec limits tc_ppm]
    dict set design about "Sized by bin/cabin size from the specification and build/char; generated, do not edit"
    puts [summary $design]
    set worst 0
    dict for {name row} [dict get $design prediction] {
        set worst [expr {max($worst, [dict get $row tc_ppm])}]
    }
    puts [format "margin to the %s ppm/C row: %.2f ppm/C" $limit [expr {$limit - $worst}]]
    file mkdir [file dirname [dict get $options -out]]
    puts [cabin::replace [dict get $options -out] [json $design]\n]
}
