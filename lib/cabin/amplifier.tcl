# Error amplifier, cascoded mirror and cascode bias, sized by gm/ID from our own tables

namespace eval cabin::amplifier {
    variable temps {-40 27 125}

    # Searched sizes. Mirror units run in strong inversion, where the VT term of their mismatch
    # is smallest for the area; the pair runs weak and its load strong for the same reason.
    variable mirror_lengths {8 16 32}
    variable mirror_gm_id {2.5 3 3.5 4 5 6}
    variable cascode_lengths {1 2 4}
    variable cascode_gm_id {8 12}
    variable pair_lengths {2 4 8 16}
    variable pair_gm_id {12 15 18 21}
    variable load_lengths {8 16 32}
    variable load_gm_id {4 6 8 10 12}
    variable second_lengths {2 4}
    variable second_gm_id {10 15 20}

    # The cascode bias takes one unit current from its own mirror leg P5 into the diode N5,
    # which NC repeats into the diode PB. Its size does not bear on matching.
    variable sink_length 8
    variable sink_gm_id 8

    # PD repeats a cascode unit with its body on VDD, so its VSG carries the cascodes' body
    # effect, which our tables (body on source) leave out. PC's room below PD keeps this much
    # for it; our schematic runs put it near 0.25 V.
    variable body_effect_v 0.3

    # P0 carries eight unit currents, so that the pole at PG stays above the loop's unity gain
    # despite the gate area of the mirror (35 against 19 degrees of margin with four, in our
    # runs of the schematic at tt)
    variable p0_units 8
    variable tail_units 1

    # MOS and resistor terms together (DR10), and the loop gain the hand calculation must give
    # at every corner and temperature. The project's row is 66 dB; the hand figure came within
    # 0.3 dB of the loop-gain bench at tt in our runs, and with the pair's area held for the
    # supply rejection no pair in the tables gives more than about 68 dB at the hot corners.
    variable mos_with_resistors_mv 1.75
    variable loop_gain_db 67

    # Headroom above V* = 2 / (gm/ID) for every device that must stay saturated
    variable margin_v 0.1

    # The pair's body is on VDD, so its gate-to-body capacitance couples the supply into node B,
    # the high-impedance input. In our runs a pair of 2760 um2 a device gave 34 dB of rejection at
    # 1 kHz and one of 320 um2 about 60 dB; with the body on TAIL instead, the operating point
    # failed to converge at several corners. The pair's gate area is held to this, which keeps
    # about 5 dB of the 60 dB above the 50 dB row.
    variable pair_area_um2 600

    # The mirror's gate area on PG sets the loop's second pole. By the hand estimate below, a
    # pole of 0.67 MHz left 41 to 51 degrees of phase margin in our runs of the schematic, and
    # larger mirrors lost it quickly, so the units are kept to a pole of at least this. It is
    # set a little lower than that, so that the mirror's matching does not fall with the unit
    # current.
    variable pg_pole_hz 5e5

    # Choices handed on in order of preference
    variable ranked_count 40

    # Start-up of the cascoded study design, picked by hand and tried on its schematic: S2 senses
    # VREF, S3 and S4 pull PG and PC down, S7 charges O1
    variable study_startup {
        pullup {device sg13_hv_pmos w_um 0.3 l_um 50}
        sense {device sg13_hv_nmos w_um 1 l_um 4}
        pulldown {device sg13_hv_nmos w_um 1 l_um 4}
        charge {device sg13_hv_nmos w_um 1 l_um 4}
    }

    # Widest finger drawn; wider devices get more fingers
    variable finger_um 20
    variable grid_um 0.05
}

proc cabin::amplifier::fail {message} {
    throw {CABIN SIZE} $message
}

proc cabin::amplifier::table {tables device process} {
    if {![dict exists $tables $device $process]} {
        fail "no gm/ID table of $device at mos $process"
    }
    return [dict get $tables $device $process]
}

proc cabin::amplifier::snap {w} {
    variable grid_um
    return [expr {double([format %.2f [expr {max(0.3, round($w / $grid_um) * $grid_um)}]])}]
}

proc cabin::amplifier::fingers {w} {
    variable finger_um
    return [expr {max(1, int(ceil($w / $finger_um - 1e-9)))}]
}

# Width that carries CURRENT at gm/ID G in the typical table at 27 C
proc cabin::amplifier::width {table l vds g current} {
    set point [cabin::mos::at_gm_id $table $l 27 $vds $g]
    return [snap [expr {$current / [dict get $point id_w]}]]
}

# VGS, gm/ID, gds/ID and V* of a device of width W and length L carrying CURRENT
proc cabin::amplifier::bias {table l w temp vds current} {
    set vgs [cabin::mos::vgs_for $table $l $temp $vds [expr {$current / $w}]]
    set point [cabin::mos::at_vgs $table $l $temp $vds $vgs]
    dict set point vstar [expr {2.0 / [dict get $point gm_id]}]
    return $point
}

# Mismatch, as sigma of the difference of two devices: of the current at gm/ID G, and of the
# gate voltage at gm/ID G
proc cabin::amplifier::current_sigma {constants g w l} {
    set vt [expr {$g * [dict get $constants avt_mv_um] * 1e-3}]
    set beta [expr {[dict get $constants abeta_pct_um] * 1e-2}]
    return [expr {sqrt($vt ** 2 + $beta ** 2) / sqrt($w * $l)}]
}

proc cabin::amplifier::voltage_sigma {constants g w l} {
    set vt [expr {[dict get $constants avt_mv_um] * 1e-3}]
    set beta [expr {[dict get $constants abeta_pct_um] * 1e-2 / $g}]
    return [expr {sqrt($vt ** 2 + $beta ** 2) / sqrt($w * $l)}]
}

# Operating points of the core at every corner and temperature the checks use: unit current,
# V(A), VREF and I x R1
proc cabin::amplifier::points {char design corners} {
    variable temps
    set k [dict get $design hbt K]
    set m1 [dict get $design hbt M1]
    set gain [expr {double([dict get $design resistor r2_units]) / [dict get $design resistor r1_units]}]
    set points {}
    dict for {name corner} $corners {
        set core [cabin::size::core $char $design $corner $temps]
        foreach row [dict get $core rows] {
            lassign $row temp current r1 vbe3
            set q1 [cabin::predict::instance $char [dict get $corner hbt] [expr {$k * $current / $m1}] $temp]
            lappend points [dict create corner $name process [dict get $corner process] \
                vdd [dict get $corner vdd] temp $temp current $current va [dict get $q1 vbe] \
                vref [expr {$vbe3 + $gain * $current * $r1}] ir1 [expr {$current * $r1}]]
        }
    }
    return $points
}

# Mirror units with their cascode: every choice whose devices stay saturated at every point,
# with the unit's current mismatch and gate area. P0 is a plain diode and PB, a copy of a unit,
# holds the legs' VSD at the same VSG under their cascodes.
proc cabin::amplifier::mirrors {tables points current k} {
    variable pg_pole_hz
    variable mirror_lengths
    variable mirror_gm_id
    variable cascode_lengths
    variable cascode_gm_id
    variable margin_v
    variable sink_length
    variable sink_gm_id
    set pmos_tt [table $tables sg13_hv_pmos tt]
    set bias_current $current
    set ws [width [table $tables sg13_hv_nmos tt] $sink_length 1.2 $sink_gm_id $current]
    set found {}
    foreach l $mirror_lengths {
        foreach g $mirror_gm_id {
            if {[catch {width $pmos_tt $l 1.2 $g $current} w]} {
                continue
            }
            if {[pg_pole $pmos_tt $l $g $w $current $k] < $pg_pole_hz} {
                continue
            }
            foreach lc $cascode_lengths {
                foreach gc $cascode_gm_id {
                    if {[catch {width $pmos_tt $lc 0.6 $gc $current} wc]} {
                        continue
                    }
                    set candidate [dict create l $l g $g w $w lc $lc gc $gc wc $wc \
                        ls $sink_length ws $ws]
                    if {[catch {mirror_points $tables $points $candidate $current} checked]} {
                        continue
                    }
                    dict set candidate points $checked
                    lappend found $candidate
                }
            }
        }
    }
    return $found
}

# Pole at PG by hand, at tt and 27 C: P0's gm against the gates of every unit on PG
proc cabin::amplifier::pg_pole {table l g w current k} {
    variable p0_units
    variable tail_units
    set point [cabin::mos::at_gm_id $table $l 27 1.2 $g]
    set units [expr {$p0_units + $k + 3 + $tail_units}]
    set pi [expr {acos(-1)}]
    return [expr {$p0_units * $g * $current / (2 * $pi * $units * $w * [dict get $point cgg_w])}]
}

# Per point: VSD of the main devices, the room left to leg C's cascode, PC and PG
proc cabin::amplifier::mirror_points {tables points candidate current} {
    variable margin_v
    variable body_effect_v
    set result {}
    foreach point $points {
        set pmos [table $tables sg13_hv_pmos [dict get $point process]]
        set nmos [table $tables sg13_hv_nmos [dict get $point process]]
        set temp [dict get $point temp]
        set i [expr {[dict get $point current]}]
        set ib $i
        set main [bias $pmos [dict get $candidate l] [dict get $candidate w] $temp 1.2 $i]
        set cascode [bias $pmos [dict get $candidate lc] [dict get $candidate wc] $temp 0.6 $i]
        set vsd [dict get $main vgs]
        set vdd [dict get $point vdd]
        set room [expr {$vdd - $vsd - [dict get $point vref]}]
        if {$vsd < [dict get $main vstar] + $margin_v} {
            fail "main VSD $vsd"
        }
        if {$room < [dict get $cascode vstar] + $margin_v} {
            fail "cascode room $room"
        }
        set sink [bias $nmos [dict get $candidate ls] [dict get $candidate ws] $temp 1.2 $ib]
        set pc [expr {$vdd - $vsd - [dict get $cascode vgs] - $body_effect_v}]
        if {$pc < [dict get $sink vstar] + $margin_v} {
            fail "bias sink VDS"
        }
        lappend result [dict create vsd $vsd room $room vstar [dict get $main vstar] \
            vstar_cascode [dict get $cascode vstar] vsg [dict get $main vgs] \
            vsg_cascode [dict get $cascode vgs] pc $pc \
            pg [expr {$vdd - [dict get $main vgs]}] gm_id [dict get $main gm_id]]
    }
    return $result
}

# Per point biases of every searched size of one device role: a list of {size points}
proc cabin::amplifier::role {tables points device lengths gms vds share} {
    set typical [table $tables $device tt]
    set nominal [dict get [lindex $points [nominal $points]] current]
    set found {}
    foreach l $lengths {
        foreach g $gms {
            if {[catch {width $typical $l $vds $g [expr {$share * $nominal}]} w]} {
                continue
            }
            set biases {}
            set ok 1
            foreach point $points {
                set table [table $tables $device [dict get $point process]]
                if {[catch {bias $table $l $w [dict get $point temp] $vds \
                        [expr {$share * [dict get $point current]}]} at]} {
                    set ok 0
                    break
                }
                lappend biases $at
            }
            if {$ok} {
                lappend found [list [dict create l $l g $g w $w] $biases]
            }
        }
    }
    return $found
}

# Index of the typical point at 27 C
proc cabin::amplifier::nominal {points} {
    set index 0
    foreach point $points {
        if {[dict get $point corner] eq "tt" && [dict get $point temp] == 27} {
            return $index
        }
        incr index
    }
    fail "no typical corner at 27 C among the corners"
}

# First and second stage at every point: both pair devices and the load saturated, and N2's
# gate (O1) inside the first stage's output range. Returns per point the first stage's gain,
# the node voltages and the second stage's gm/ID and gds/ID, or an error naming the failure.
proc cabin::amplifier::stage_points {points pair load second} {
    variable margin_v
    set result {}
    foreach point $points p $pair l $load s $second {
        set tail [expr {[dict get $point va] + [dict get $p vgs]}]
        set d1 [dict get $l vgs]
        set o1 [dict get $s vgs]
        if {$tail - max($d1, $o1) < [dict get $p vstar] + $margin_v} {
            fail "pair VSD at [dict get $point corner], [dict get $point temp] C"
        }
        if {$o1 < [dict get $l vstar] + $margin_v} {
            fail "load VDS at [dict get $point corner], [dict get $point temp] C"
        }
        set gds [expr {max(1e-4, [dict get $p gds_id] + [dict get $l gds_id])}]
        lappend result [dict create tail $tail d1 $d1 o1 $o1 \
            first_gain [expr {[dict get $p gm_id] / $gds}] load_vstar [dict get $l vstar] \
            second_gm_id [dict get $s gm_id] second_gds_id [dict get $s gds_id] \
            second_vstar [dict get $s vstar]]
    }
    return $result
}

# Loop gain by hand, per unit leg: PG moves the unit current by gm_P, so V(B) - V(A) by
# gm_P R1; the first stage gains A1 and N2 drives the diode P0 (p0 gm_P, with N2's gds beside
# it). p0 cancels: T = gm_P R1 A1 gm_N2 / (gm_P0 + gds_N2) = A1 (gm/ID)_N2 I R1 gm_P / (gm_P + gds_N2/p0 ...)
# written with every conductance per unit of current.
proc cabin::amplifier::loop_gain {mirror stage point} {
    set gm [dict get $mirror gm_id]
    return [expr {[dict get $stage first_gain] * [dict get $stage second_gm_id] * [dict get $point ir1] \
        * $gm / ($gm + [dict get $stage second_gds_id])}]
}

proc cabin::amplifier::db {ratio} {
    return [expr {20 * log10($ratio)}]
}

# The whole amplifier and mirror, ranked: the least gate area whose MOS terms meet the budget
# (or else the least MOS term), whose hand loop gain meets its target at every point, with the
# tail cascoded where it fits. GAINS holds error_gain (VREF per volt of dVBE error), vr2
# (I x R2) and nvt at tt and 27 C.
proc cabin::amplifier::size {char char_dir design corners resistor_mv gains} {
    variable pair_area_um2
    variable ranked_count
    variable mos_with_resistors_mv
    variable loop_gain_db
    variable margin_v
    variable p0_units
    variable tail_units
    variable pair_lengths
    variable pair_gm_id
    variable load_lengths
    variable load_gm_id
    variable second_lengths
    variable second_gm_id

    set tables [cabin::mos::tables $char_dir]
    set pmos [cabin::mos::pelgrom $char_dir sg13_hv_pmos]
    set nmos [cabin::mos::pelgrom $char_dir sg13_hv_nmos]
    set points [points $char $design $corners]
    set current [dict get [lindex $points [nominal $points]] current]
    set k [dict get $design hbt K]
    if {!($resistor_mv < $mos_with_resistors_mv)} {
        fail "the resistor term of $resistor_mv mV leaves nothing of $mos_with_resistors_mv mV to the MOS devices"
    }
    set budget [expr {sqrt($mos_with_resistors_mv ** 2 - $resistor_mv ** 2)}]
    set target [expr {10 ** ($loop_gain_db / 20.0)}]
    set error_gain [dict get $gains error_gain]
    set nvt [dict get $gains nvt]
    set vr2 [dict get $gains vr2]

    # mirror: terms and area of each choice
    set mirrors {}
    foreach mirror [mirrors $tables $points $current $k] {
        set delta [current_sigma $pmos [dict get $mirror g] [dict get $mirror w] [dict get $mirror l]]
        dict set mirror delta $delta
        dict set mirror leg_c_mv [expr {1e3 * $delta * ($vr2 + $nvt)}]
        dict set mirror leg_a_mv [expr {1e3 * $delta * sqrt((1 + 1.0 / $k) / 2) * $error_gain * $nvt}]
        set units [expr {$p0_units + $k + 2 + $tail_units}]
        dict set mirror area [expr {($units + 2) * [dict get $mirror w] * [dict get $mirror l] \
            + ($units + 1 - $p0_units) * [dict get $mirror wc] * [dict get $mirror lc] \
            + 2 * [dict get $mirror ws] * [dict get $mirror ls]}]
        lappend mirrors $mirror
    }
    if {[llength $mirrors] == 0} {
        fail "no mirror unit, cascode and bias diode in the tables stays saturated at every corner"
    }

    # amplifier stages: offset terms and area of each choice
    set pairs [role $tables $points sg13_hv_pmos $pair_lengths $pair_gm_id 0.6 [expr {$tail_units / 2.0}]]
    set loads [role $tables $points sg13_hv_nmos $load_lengths $load_gm_id 0.6 [expr {$tail_units / 2.0}]]
    set seconds [role $tables $points sg13_hv_nmos $second_lengths $second_gm_id 1.2 $p0_units]
    set stages {}
    set pairs [lmap pair $pairs {
        set size [lindex $pair 0]
        expr {[dict get $size w] * [dict get $size l] <= $pair_area_um2 ? $pair : [continue]}
    }]
    foreach pair $pairs {
        lassign $pair p pair_points
        set pair_sigma [voltage_sigma $pmos [dict get $p g] [dict get $p w] [dict get $p l]]
        foreach load $loads {
            lassign $load l load_points
            set load_sigma [expr {double([dict get $l g]) / [dict get $p g] \
                * [voltage_sigma $nmos [dict get $l g] [dict get $l w] [dict get $l l]]}]
            set vos [expr {sqrt($pair_sigma ** 2 + $load_sigma ** 2)}]
            foreach second $seconds {
                lassign $second s second_points
                if {[catch {stage_points $points $pair_points $load_points $second_points} checked]} {
                    continue
                }
                set area [expr {2 * [dict get $p w] * [dict get $p l] + 2 * [dict get $l w] * [dict get $l l] \
                    + [dict get $s w] * [dict get $s l]}]
                lappend stages [dict create pair $p load $l second $s pair_vos $pair_sigma \
                    load_vos $load_sigma amplifier_mv [expr {1e3 * $error_gain * $vos}] area $area \
                    points $checked]
            }
        }
    }
    if {[llength $stages] == 0} {
        fail "no input pair, load and second stage in the tables stay saturated at every corner"
    }
    set stages [lsort -real -index [expr {[lsearch [lindex $stages 0] area] + 1}] $stages]

    # ranked: the least total area within the budget, or else the least MOS term
    set within {}
    set beyond {}
    set m 0
    foreach mirror $mirrors {
        set n 0
        foreach stage $stages {
            set mos [cabin::size::rss [dict get $mirror leg_c_mv] [dict get $mirror leg_a_mv] \
                [dict get $stage amplifier_mv]]
            set area [expr {[dict get $mirror area] + [dict get $stage area]}]
            if {$mos > $budget} {
                lappend beyond [list $mos $area $m $n]
            } else {
                lappend within [list $area $mos $m $n]
            }
            incr n
        }
        incr m
    }
    if {[llength $within] > 0} {
        set order [lsort -real -index 0 $within]
        set key {area mos}
    } else {
        set order [lsort -real -index 0 $beyond]
        set key {mos area}
        puts [format "  no amplifier meets %.3f mV of MOS mismatch with the pair held to %g um2;\
            the least terms are taken" $budget $pair_area_um2]
    }
    set ranked {}
    foreach entry $order {
        lassign $entry first second m n
        lassign [list $first $second] [lindex $key 0] [lindex $key 1]
        set mirror [lindex $mirrors $m]
        set stage [lindex $stages $n]
        if {[catch {joint $points $mirror $stage $target} joined]} {
            continue
        }
        lappend ranked [parts [dict create area $area mirror $mirror stage $stage mos_mv $mos \
            joint $joined budget_mv $budget]]
        if {[llength $ranked] >= $ranked_count} {
            break
        }
    }
    if {[llength $ranked] == 0} {
        fail [format "no amplifier gives %.0f dB of loop gain at every corner with its devices\
            saturated" $loop_gain_db]
    }
    return $ranked
}

# Checks that need both the mirror and the stages: N2 and the cascode bias sink saturated, the
# hand loop gain at every point, and whether the tail's cascode fits everywhere
proc cabin::amplifier::joint {points mirror stage target} {
    variable margin_v
    set tail_cascode 1
    set least Inf
    set where ""
    foreach point $points m [dict get $mirror points] s [dict get $stage points] {
        set at "[dict get $point corner], [dict get $point temp] C"
        if {[dict get $m pg] < [dict get $s second_vstar] + $margin_v} {
            fail "N2 VDS at $at"
        }
        set tail_room [expr {[dict get $point vdd] - [dict get $s tail]}]
        if {$tail_room - [dict get $m vsd] < [dict get $m vstar_cascode] + $margin_v} {
            set tail_cascode 0
        }
        if {$tail_room < [dict get $m vstar] + $margin_v} {
            fail "tail VSD at $at"
        }
        set gain [loop_gain $m $s $point]
        if {$gain < $target} {
            fail "loop gain at $at"
        }
        if {$gain < $least} {
            set least $gain
            set where $at
        }
        if {[dict get $point corner] eq "tt" && [dict get $point temp] == 27} {
            set typical $gain
        }
    }
    return [dict create tail_cascode $tail_cascode least_gain $least least_at $where typical_gain $typical]
}

# Design entries of the chosen amplifier
proc cabin::amplifier::parts {best} {
    variable p0_units
    variable tail_units
    set mirror [dict get $best mirror]
    set stage [dict get $best stage]
    set joint [dict get $best joint]
    set pair [dict get $stage pair]
    set load [dict get $stage load]
    set second [dict get $stage second]
    set parts {}
    dict set parts mirror [dict create device sg13_hv_pmos w_um [dict get $mirror w] \
        l_um [dict get $mirror l] fingers [fingers [dict get $mirror w]] \
        p0_units $p0_units tail_units $tail_units]
    dict set parts cascode [dict create device sg13_hv_pmos w_um [dict get $mirror wc] \
        l_um [dict get $mirror lc] fingers [fingers [dict get $mirror wc]] \
        tail_units [expr {[dict get $joint tail_cascode] ? $tail_units : 0}]]
    dict set parts bias [dict create \
        sink [dict create device sg13_hv_nmos w_um [dict get $mirror ws] l_um [dict get $mirror ls] \
            fingers [fingers [dict get $mirror ws]]]]
    dict set parts pair [dict merge [device sg13_hv_pmos $pair] {units 1}]
    dict set parts load [dict merge [device sg13_hv_nmos $load] {units 1}]
    dict set parts second [dict merge [device sg13_hv_nmos $second] {units 1}]
    dict set parts report [dict create budget_mv [dict get $best budget_mv] \
        mos_mv [dict get $best mos_mv] leg_c_mv [dict get $mirror leg_c_mv] \
        leg_a_mv [dict get $mirror leg_a_mv] amplifier_mv [dict get $stage amplifier_mv] \
        pair_vos_uv [expr {1e6 * [dict get $stage pair_vos]}] \
        load_vos_uv [expr {1e6 * [dict get $stage load_vos]}] \
        mirror_gm_id [dict get $mirror g] cascode_gm_id [dict get $mirror gc] \
        pair_gm_id [dict get $pair g] load_gm_id [dict get $load g] second_gm_id [dict get $second g] \
        loop_gain_least_db [db [dict get $joint least_gain]] loop_gain_least_at [dict get $joint least_at] \
        loop_gain_tt_db [db [dict get $joint typical_gain]] \
        gate_area_um2 [dict get $best area]]
    return $parts
}

proc cabin::amplifier::device {model size} {
    return [dict create device $model w_um [dict get $size w] l_um [dict get $size l] \
        fingers [fingers [dict get $size w]]]
}

proc cabin::amplifier::print {parts} {
    set report [dict get $parts report]
    foreach key {mirror cascode pair load second} {
        set part [dict get $parts $key]
        puts [format "  %-8s %s W %.2f um, L %g um, %d finger(s)" $key [dict get $part device] \
            [dict get $part w_um] [dict get $part l_um] [dict get $part fingers]]
    }
    set part [dict get $parts bias sink]
    puts [format "  bias sink %s W %.2f um, L %g um" [dict get $part device] \
        [dict get $part w_um] [dict get $part l_um]]
    puts [format "  gm/ID: mirror %g, cascode %g, pair %g, load %g, second stage %g /V" \
        [dict get $report mirror_gm_id] [dict get $report cascode_gm_id] [dict get $report pair_gm_id] \
        [dict get $report load_gm_id] [dict get $report second_gm_id]]
    puts [format "  MOS terms of VREF sigma: P3 against P2 %.3f mV, P1 against P2 %.3f mV, amplifier %.3f mV\
        (pair %.0f uV, load %.0f uV at the input); %.3f mV together against %.3f mV" \
        [dict get $report leg_c_mv] [dict get $report leg_a_mv] [dict get $report amplifier_mv] \
        [dict get $report pair_vos_uv] [dict get $report load_vos_uv] [dict get $report mos_mv] \
        [dict get $report budget_mv]]
    puts [format "  loop gain by hand: %.1f dB at tt, 27 C; least %.1f dB at %s" \
        [dict get $report loop_gain_tt_db] [dict get $report loop_gain_least_db] \
        [dict get $report loop_gain_least_at]]
    puts [format "  tail %s; gate area %.0f um2" \
        [expr {[dict get $parts cascode tail_units] > 0 ? "cascoded" : "not cascoded, for want of headroom"}] \
        [dict get $report gate_area_um2]]
}

# Compensation, chosen on our own loop-gain runs of the schematic at every corner: the smallest
# capacitor from O1 to VSS that leaves the least phase margin at or above its target, or else
# the one with the largest margin, beside a fixed capacitor from VDD to PG. The sides stop at
# 120 um: the start-up charges this capacitor, and with 130 um it took 56 us at slow_cold in our
# runs, against the 50 us of the startup_time row. A Miller capacitor from O1 to PG would feed the supply into O1
# through PG, which follows VDD (it cost about 30 dB of rejection at 1 kHz in our runs), so the
# dominant pole is set at O1 to ground instead.
namespace eval cabin::amplifier {
    variable output_sides {100 110 120}

    variable supply_side 10
    variable phase_margin_deg 45
}

proc cabin::amplifier::header {corner path} {
    return [cabin::replace $path [join [cabin::ngspice::header $corner] \n]\n]
}

# Loop gain and least phase margin of DESIGN at every corner, from the schematic
proc cabin::amplifier::loop_runs {design corners root label} {
    set folder [file join $root build size loop_$label]
    file mkdir $folder
    set broken [cabin::loop::break_loop [cabin::netlist::bandgap $design] bandgap]
    set cells [cabin::replace [file join $folder cells.spice] [dict get $broken text]\n]
    set jobs {}
    dict for {name corner} $corners {
        set header [header $corner [file join $folder header_$name.spice]]
        lappend jobs [list size_loop_${label}_$name [cabin::loop::loop_deck $header $cells bandgap \
            [dict get $broken ports]]]
    }
    cabin::ngspice::run_many $jobs -root $root
    set result {}
    dict for {name corner} $corners {
        set path [file join [cabin::ngspice::folder size_loop_${label}_$name $root] loop_t.txt]
        dict set result $name [cabin::loop::figures [cabin::loop::read_table $path]]
    }
    return $result
}

proc cabin::amplifier::least_margin {runs} {
    set least Inf
    set where ""
    dict for {name run} $runs {
        if {[dict get $run margin_deg] < $least} {
            set least [dict get $run margin_deg]
            set where $name
        }
    }
    return [list $least $where]
}

proc cabin::amplifier::compensate {design corners root} {
    variable output_sides
    variable supply_side
    variable phase_margin_deg
    set best {}
    foreach side $output_sides {
        dict set design compensation [dict create \
            output [dict create device cap_cmim w_um $side l_um $side] \
            supply [dict create device cap_cmim w_um $supply_side l_um $supply_side]]
        set runs [loop_runs $design $corners $root $side]
        lassign [least_margin $runs] margin where
        puts [format "  output capacitor %g x %g um: least phase margin %.1f degrees at %s" \
            $side $side $margin $where]
        if {$best eq "" || $margin > [lindex $best 2]} {
            set best [list [dict get $design compensation] $runs $margin $where]
        }
        if {$margin >= $phase_margin_deg} {
            return [lrange $best 0 1]
        }
    }
    puts [format "  no output capacitor up to %g um square gives %g degrees at every corner; the\
        largest margin, %.1f degrees at %s, is kept" [lindex $output_sides end] $phase_margin_deg \
        [lindex $best 2] [lindex $best 3]]
    return [lrange $best 0 1]
}

# Loop gain by hand of the amplifier that DESIGN holds, at every corner and temperature of the
# checks: the same expression as the search's, with each device's own width and current
proc cabin::amplifier::hand {char char_dir design corners} {
    set tables [cabin::mos::tables $char_dir]
    set points [points $char $design $corners]
    set p0 [dict get $design mirror p0_units]
    set share [expr {[dict get $design mirror tail_units] / 2.0}]
    set least Inf
    set where ""
    set typical ""
    foreach point $points {
        set pmos [table $tables sg13_hv_pmos [dict get $point process]]
        set nmos [table $tables sg13_hv_nmos [dict get $point process]]
        set temp [dict get $point temp]
        set i [dict get $point current]
        set main [bias $pmos [dict get $design mirror l_um] [dict get $design mirror w_um] $temp 1.2 $i]
        set second [bias $nmos [dict get $design second l_um] \
            [expr {[dict get $design second w_um] * [dict get $design second units]}] $temp 1.2 [expr {$p0 * $i}]]

        # NB at its own VDS, O1, which N2's VGS sets. The pair's body is on VDD, and its body
        # effect, which the tables (body on source) leave out, lifts TAIL: at tt the schematic
        # puts 0.9 V across MB. The pair is taken at the tables' 1.2 V, the nearest above it.
        set o1 [dict get $second vgs]
        set wp [expr {[dict get $design pair w_um] * [dict get $design pair units]}]
        set pair [bias $pmos [dict get $design pair l_um] $wp $temp 1.2 [expr {$share * $i}]]
        set load [bias $nmos [dict get $design load l_um] \
            [expr {[dict get $design load w_um] * [dict get $design load units]}] $temp [vds $o1] \
            [expr {$share * $i}]]
        set gds [expr {max(1e-4, [dict get $pair gds_id] + [dict get $load gds_id])}]
        set stage [dict create first_gain [expr {[dict get $pair gm_id] / $gds}] \
            second_gm_id [dict get $second gm_id] second_gds_id [dict get $second gds_id]]
        set gain [loop_gain $main $stage $point]
        if {$gain < $least} {
            set least $gain
            set where "[dict get $point corner], [dict get $point temp] C"
        }
        if {[dict get $point corner] eq "tt" && [dict get $point temp] == 27} {
            set typical $gain
        }
    }
    if {$typical eq ""} {
        fail "no typical corner at 27 C among the corners"
    }
    return [dict create loop_gain_tt_db [db $typical] loop_gain_least_db [db $least] loop_gain_least_at $where]
}

# A VDS inside the tables' range
proc cabin::amplifier::vds {value} {
    return [expr {min(2.0, max(0.3, $value))}]
}

# The cascoded amplifier that the search finds for a sized design, with its compensation on our
# own loop-gain runs of the schematic. A study outside the flow: bin/cabin size does not adopt it
# (see doc/design_review.rst, DR3), and it writes the design it found to -out.
proc cabin::amplifier::main {argv} {
    variable study_startup
    set options [cabin::options amplifier $argv [dict create \
        -design [file join $::cabin::root build design bandgap.json] \
        -char [file join $::cabin::root build char] \
        -config [file join $::cabin::root signoff bandgap.toml] \
        -crossings [file join $::cabin::root spec crossings.toml] \
        -out [file join $::cabin::root build amplifier bandgap.json] \
        -root $::cabin::root]]
    set design [cabin::netlist::read_design [dict get $options -design]]
    set char [cabin::predict::load [dict get $options -char]]
    set corners [cabin::corners::read [dict get $options -config]]
    dict for {name corner} [cabin::corners::read [dict get $options -crossings]] {
        dict set corners $name $corner
    }
    foreach key {resistor_sigma_mv} {
        if {![dict exists $design sizing $key]} {
            fail "[dict get $options -design]: no sizing.$key; run bin/cabin size"
        }
    }
    # gains at tt and 27 C, as the sizing takes them
    set points [points $char $design $corners]
    set current [dict get [lindex $points [nominal $points]] current]
    set hbt [dict get $design hbt]
    set core [cabin::size::core_point $char [dict get $hbt N] [dict get $hbt K] [dict get $hbt M1] \
        [dict get $hbt M3] $current]
    set gain [expr {double([dict get $design resistor r2_units]) / [dict get $design resistor r1_units]}]
    set nvt [dict get $core nvt]
    set terms [dict create nvt $nvt vr2 [expr {$gain * [dict get $core dvbe]}] \
        error_gain [cabin::size::error_gain $gain $nvt [dict get $core dvbe]]]
    set ranked [size $char [dict get $options -char] $design $corners \
        [dict get $design sizing resistor_sigma_mv] $terms]
    set amplifier [lindex $ranked 0]
    foreach key {mirror cascode bias pair load second} {
        dict set design $key [dict get $amplifier $key]
    }
    dict set design startup $study_startup
    print $amplifier
    lassign [compensate $design $corners [dict get $options -root]] compensation
    dict set design compensation $compensation
    file mkdir [file dirname [dict get $options -out]]
    puts [cabin::replace [dict get $options -out] [cabin::size::json $design]\n]
}
