# Folded-cascode error amplifier, cascoded mirror and their bias, sized by gm/ID from our own tables

namespace eval cabin::amplifier {
    variable temps {-40 27 125}

    # Searched sizes. The mirror, the folding sinks and the PMOS load run in strong inversion,
    # where the VT term of their mismatch is smallest for the area; the pair runs weak.
    variable mirror_lengths {16 20 32}
    variable mirror_gm_id {2 3 4 5 6}
    variable pair_lengths {8 16}
    variable pair_gm_id {12 15 18}
    variable pair_areas_um2 {320 640 1280}
    variable sink_lengths {20 32}
    variable sink_gm_id {3 4 5}
    variable load_lengths {16 20 32}
    variable load_gm_id {3 4 5 6 8 10}

    # The load's cascodes share PC with the legs', and their VSG decides how the room between
    # VDD and PG splits between the load and its cascode, so their gm/ID is searched too
    variable load_cascode_gm_id {2 3 4 6 8}

    # Cascodes only need to stay saturated. The bias diodes PD and NK keep sizes tried on the
    # schematic of the sized block at every corner. Diodes sized to a voltage at tt from the
    # tables (as short as the kit's least width allows) lost the legs' and the pair's room at
    # 125 C, where their VGS rises steeply. With NK at 1 um the sinks sat 0.43 V from VSS at tt,
    # at the edge of saturation, and the loop gain was 12 dB below the hand figure; at 0.8 um
    # they sit at 0.50 V and the pair keeps 0.38 V at fast_hot_low.
    variable cascode_length 4
    variable cascode_gm_id 8
    variable bias_diodes {pd {l 20 w 1} nk {l 20 w 0.8}}

    # Unit currents: the tail carries four, each folding sink three (the pair's half current and
    # one unit for its output branch), and each bias branch one
    variable tail_units 4
    variable sink_units 3
    variable bias_units 1

    # Room asked above the saturation voltage of every device that must stay saturated, taken
    # from V* = 2 / (gm/ID) as V*/n + 2 kT/q with n = 1.3, which holds from weak to strong
    # inversion (EKV)
    variable margin_v 0.05
    variable slope_n 1.3

    # The cascodes' bodies sit on the rails, and the tables (body on source) leave that out. In
    # our schematic runs of the study block the PMOS cascodes' VSG rose by 0.30 V at 0.71 V and by
    # 0.44 V at 0.99 V of source above body, and the folding cascodes' VGS by 0.13 V at 0.46 V,
    # so the rise is taken as these fractions of that voltage.
    variable pmos_body 0.43
    variable nmos_body 0.28

    # Loop gain the hand calculation must give at every point; the project's own row is 66 dB
    variable loop_gain_db 68

    # PG carries the dominant pole, and node B (R1 against the pair's gates, near 1 MHz) the
    # next one. The supply capacitor is the smallest square cmim of these sides that leaves this
    # phase margin by hand at every point.
    variable margin_deg 60
    variable supply_sides {20 30 40 50 60 70 80}
    variable cmim_f_um2 1.5e-15

    # Supply current budget at 27 C (a tenth below the row, scaled from 125 C)
    variable supply_ua 37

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

# VGS, gm/ID, gds/ID, cgg/W and saturation voltage (as vstar) of a device of width W and
# length L carrying CURRENT
proc cabin::amplifier::bias {table l w temp vds current} {
    variable slope_n
    set vgs [cabin::mos::vgs_for $table $l $temp $vds [expr {$current / $w}]]
    set point [cabin::mos::at_vgs $table $l $temp $vds $vgs]
    set thermal [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    dict set point vstar [expr {2.0 / [dict get $point gm_id] / $slope_n + 2 * $thermal}]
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

proc cabin::amplifier::db {ratio} {
    return [expr {20 * log10($ratio)}]
}

# The pair input that goes to the diode side of the load. PG rising cuts every leg current by
# gm_P per unit leg, which moves V(A) by nVT/I and V(B) by R1 + nVT/I per ampere of unit current,
# so V(B) - V(A) falls by gm_P R1. The input whose node falls more goes to the diode side, where
# a fall pulls PG back down.
proc cabin::amplifier::sign {point} {
    set r1 [expr {[dict get $point ir1] / [dict get $point current]}]
    set slope_b [expr {$r1 + 1.0 / [dict get $point current]}]
    set slope_a [expr {1.0 / [dict get $point current]}]
    if {$slope_b > $slope_a} {
        return B
    }
    if {$slope_a > $slope_b} {
        return A
    }
    fail "V(A) and V(B) move alike with the leg current, so the loop has no sign"
}

# Every size of a role: width at gm/ID G and length L for CURRENT at tt and 27 C
proc cabin::amplifier::choices {table lengths gms vds current} {
    set found {}
    foreach l $lengths {
        foreach g $gms {
            if {[catch {width $table $l $vds $g $current} w]} {
                continue
            }
            lappend found [dict create l $l g $g w $w]
        }
    }
    return $found
}

# A diode's bias, with its VDS equal to its VGS
proc cabin::amplifier::diode_bias {table l w temp current} {
    set vds 1.2
    for {set round 0} {$round < 4} {incr round} {
        set point [bias $table $l $w $temp [vds $vds] $current]
        set vds [dict get $point vgs]
    }
    return $point
}

# A VDS inside the tables' range
proc cabin::amplifier::vds {value} {
    return [expr {min(2.0, max(0.3, $value))}]
}

# The cascodes and bias diodes that go with a load cascode gm/ID, set at tt and 27 C
proc cabin::amplifier::biasing {tables point load_gm_id} {
    variable cascode_length
    variable cascode_gm_id
    variable bias_diodes
    variable sink_units
    variable tail_units
    set pmos [table $tables sg13_hv_pmos tt]
    set nmos [table $tables sg13_hv_nmos tt]
    set i [dict get $point current]
    set branch [expr {($sink_units - $tail_units / 2.0) * $i}]
    set cascode [dict create l $cascode_length g $cascode_gm_id \
        w [width $pmos $cascode_length 0.6 $cascode_gm_id $i]]
    set fold [dict create l $cascode_length g $cascode_gm_id \
        w [width $nmos $cascode_length 0.6 $cascode_gm_id $branch]]
    set load_cascode [dict create l $cascode_length g $load_gm_id \
        w [width $pmos $cascode_length 0.6 $load_gm_id $branch]]
    return [dict create cascode $cascode fold $fold load_cascode $load_cascode \
        pd [dict get $bias_diodes pd] nk [dict get $bias_diodes nk]]
}

# Node voltages and the room above its saturation voltage of every device at one point, and the
# loop gain by hand there
proc cabin::amplifier::operate {tables point parts} {
    variable pmos_body
    variable nmos_body
    variable tail_units
    variable sink_units
    variable bias_units
    set pmos [table $tables sg13_hv_pmos [dict get $point process]]
    set nmos [table $tables sg13_hv_nmos [dict get $point process]]
    set temp [dict get $point temp]
    set vdd [dict get $point vdd]
    set i [dict get $point current]
    set half [expr {$tail_units / 2.0 * $i}]
    set branch [expr {($sink_units - $tail_units / 2.0) * $i}]
    set at "[dict get $point corner], [dict get $point temp] C"
    set get {{part} {upvar parts parts; list [dict get $parts $part l] [dict get $parts $part w]}}

    # mirror and its cascodes
    set mirror [bias $pmos {*}[apply $get mirror] $temp 1.2 $i]
    set cascode [bias $pmos {*}[apply $get cascode] $temp 0.6 $i]
    set pd [diode_bias $pmos {*}[apply $get pd] $temp [expr {$bias_units * $i}]]
    set pg [expr {$vdd - [dict get $mirror vgs]}]
    set pc [expr {$vdd - [dict get $pd vgs]}]
    set vsd [expr {([dict get $pd vgs] - [dict get $cascode vgs]) / (1 + $pmos_body)}]

    # pair, sinks and folding cascodes
    set pair [bias $pmos {*}[apply $get pair] $temp 0.6 $half]
    set sink [bias $nmos [dict get $parts sink l] [expr {$sink_units * [dict get $parts sink w]}] \
        $temp 0.6 [expr {$half + $branch}]]
    set fold [bias $nmos {*}[apply $get fold] $temp 0.6 $branch]
    set nk [diode_bias $nmos {*}[apply $get nk] $temp [expr {$bias_units * $i}]]
    set tail [expr {[dict get $point va] + [dict get $pair vgs]}]
    set fa [expr {([dict get $nk vgs] - [dict get $fold vgs]) / (1 + $nmos_body)}]

    # load and its cascodes
    set load [bias $pmos {*}[apply $get load] $temp 0.6 $branch]
    set load_cascode [bias $pmos {*}[apply $get load_cascode] $temp 0.6 $branch]
    set xa [expr {$vdd - [dict get $load vgs]}]
    set lha [expr {($pc + [dict get $load_cascode vgs] + $pmos_body * $vdd) / (1 + $pmos_body)}]

    set margins [dict create \
        mirror [expr {$vsd - [dict get $mirror vstar]}] \
        leg_cascode [expr {$vdd - $vsd - [dict get $point vref] - [dict get $cascode vstar]}] \
        tail_cascode [expr {$vdd - $vsd - $tail - [dict get $cascode vstar]}] \
        pair [expr {$tail - $fa - [dict get $pair vstar]}] \
        sink [expr {$fa - [dict get $sink vstar]}] \
        fold_cascode [expr {$pg - $fa - [dict get $fold vstar]}] \
        load [expr {$vdd - $lha - [dict get $load vstar]}] \
        load_cascode [expr {$lha - max($xa, $pg) - [dict get $load_cascode vstar]}]]

    # loop gain: gm_P R1 of the core, the pair's gm and the output resistance at PG
    set gm_p [expr {[dict get $mirror gm_id] * $i}]
    set r1 [expr {[dict get $point ir1] / $i}]
    set gm_pair [expr {[dict get $pair gm_id] * $half}]
    set down [expr {[dict get $fold gm_id] / [dict get $fold gds_id] \
        / ([dict get $sink gds_id] * ($half + $branch) + [dict get $pair gds_id] * $half)}]
    set up [expr {[dict get $load_cascode gm_id] / [dict get $load_cascode gds_id] \
        / ([dict get $load gds_id] * $branch)}]
    set rout [expr {$down * $up / ($down + $up)}]
    set gain [expr {$gm_p * $r1 * $gm_pair * $rout}]

    return [dict create at $at current $i pg $pg pc $pc tail $tail fa $fa xa $xa vsd $vsd \
        vds [dict create mirror $vsd pair [expr {$tail - $fa}] sink $fa load [expr {$vdd - $lha}]] \
        margins $margins gain $gain gm_p $gm_p r1 $r1 gm_pair $gm_pair \
        cgg_mirror [dict get $mirror cgg_w] cgg_pair [dict get $pair cgg_w]]
}

# Every point of a choice, with the least margin of each device and the least loop gain
proc cabin::amplifier::evaluate {tables points parts} {
    return [least [lmap point $points {operate $tables $point $parts}]]
}

# The least loop gain and the least margin of each device over operating points
proc cabin::amplifier::least {operatings} {
    if {[llength $operatings] == 0} {
        fail "no operating points"
    }
    set least_gain Inf
    set where ""
    set margins {}
    foreach operating $operatings {
        if {[dict get $operating gain] < $least_gain} {
            set least_gain [dict get $operating gain]
            set where [dict get $operating at]
        }
        dict for {device margin} [dict get $operating margins] {
            if {![dict exists $margins $device] || $margin < [lindex [dict get $margins $device] 0]} {
                dict set margins $device [list $margin [dict get $operating at]]
            }
        }
    }
    return [dict create points $operatings least_gain $least_gain least_at $where margins $margins]
}

# Devices whose least room is below the margin
proc cabin::amplifier::short {margins} {
    variable margin_v
    set result {}
    dict for {device entry} $margins {
        if {[lindex $entry 0] < $margin_v} {
            lappend result $device
        }
    }
    return $result
}

# Gains from each group's error to VREF: the mirror's current error (leg C into I x R2 + nVT,
# leg A against leg B into dVBE and on through the offset gain); the amplifier's input offset
# times the offset gain, with the sinks and the load referred by their gm over the pair's
proc cabin::amplifier::referral {gains k sink_ratio load_ratio} {
    set error_gain [dict get $gains error_gain]
    set nvt [dict get $gains nvt]
    return [dict create mirror_c [expr {[dict get $gains vr2] + $nvt}] \
        mirror_a [expr {sqrt((1 + 1.0 / $k) / 2) * $error_gain * $nvt}] \
        pair $error_gain sink [expr {$error_gain * $sink_ratio}] load [expr {$error_gain * $load_ratio}]]
}

# MOS terms of the VREF sigma in mV: the mismatch of two mirror units in current, and of two
# pair devices, sinks or loads in gate voltage, each through its gain of cabin::amplifier::referral
proc cabin::amplifier::terms {parts gains pmos nmos k} {
    variable tail_units
    variable sink_units
    set mirror [dict get $parts mirror]
    set delta [current_sigma $pmos [dict get $mirror g] [dict get $mirror w] [dict get $mirror l]]
    set pair [dict get $parts pair]
    set sink [dict get $parts sink]
    set load [dict get $parts load]
    set half [expr {$tail_units / 2.0}]
    set pair_gm [expr {[dict get $pair g] * $half}]
    set sink_ratio [expr {[dict get $sink g] * $sink_units / $pair_gm}]
    set load_ratio [expr {[dict get $load g] * ($sink_units - $half) / $pair_gm}]
    set gain [referral $gains $k $sink_ratio $load_ratio]
    set result [dict create \
        mirror_c [expr {1e3 * $delta * [dict get $gain mirror_c]}] \
        mirror_a [expr {1e3 * $delta * [dict get $gain mirror_a]}] \
        pair [expr {1e3 * [dict get $gain pair] * [voltage_sigma $pmos [dict get $pair g] \
            [dict get $pair w] [dict get $pair l]]}] \
        sink [expr {1e3 * [dict get $gain sink] * [voltage_sigma $nmos [dict get $sink g] \
            [expr {$sink_units * [dict get $sink w]}] [dict get $sink l]]}] \
        load [expr {1e3 * [dict get $gain load] * [voltage_sigma $pmos [dict get $load g] \
            [dict get $load w] [dict get $load l]]}] \
        sink_ratio $sink_ratio load_ratio $load_ratio]
    dict set result mos [cabin::size::rss {*}[lmap key {mirror_c mirror_a pair sink load} {
        dict get $result $key
    }]]
    return $result
}

# Gate area of the amplifier, the mirror and their bias, in um2
proc cabin::amplifier::area {parts k} {
    variable tail_units
    variable sink_units
    variable bias_units
    set units [expr {$k + 2 + $tail_units + 2 * $bias_units}]
    set sum 0.0
    foreach {part count} [list mirror $units cascode [expr {$k + 2 + $tail_units}] pair 2 \
            sink [expr {2 * $sink_units + 2 * $bias_units}] fold 2 load 2 load_cascode 2 pd 1 nk 1] {
        set sum [expr {$sum + $count * [dict get $parts $part w] * [dict get $parts $part l]}]
    }
    return $sum
}

# Hand unity crossing at a point with the supply capacitor of SIDE um: gm_P R1 gm_pair over the
# capacitance at PG, the mirror gates and the capacitor
proc cabin::amplifier::unity {operating parts k side} {
    variable tail_units
    variable bias_units
    variable cmim_f_um2
    set units [expr {$k + 2 + $tail_units + 2 * $bias_units}]
    set gates [expr {$units * [dict get $parts mirror w] * [dict get $operating cgg_mirror]}]
    set c [expr {$gates + $side * $side * $cmim_f_um2}]
    return [expr {[dict get $operating gm_p] * [dict get $operating r1] * [dict get $operating gm_pair] \
        / (2 * acos(-1) * $c)}]
}

# Hand phase margin: the dominant pole at PG and node B's pole, R1 against the pair's gates
proc cabin::amplifier::margin {operating parts unity} {
    set c [expr {[dict get $parts pair w] * [dict get $operating cgg_pair]}]
    set pole [expr {1.0 / (2 * acos(-1) * [dict get $operating r1] * $c)}]
    return [expr {90 - atan($unity / $pole) * 180 / acos(-1)}]
}

# The least gate area whose MOS terms meet BUDGET (mV), whose devices stay saturated at every
# point and whose hand loop gain meets its target everywhere. GAINS holds error_gain (VREF per
# volt of input offset), vr2 (I x R2) and nvt at tt and 27 C.
proc cabin::amplifier::size {char char_dir design corners budget gains} {
    variable loop_gain_db
    variable margin_v
    variable tail_units
    variable sink_units
    variable mirror_lengths
    variable mirror_gm_id
    variable pair_lengths
    variable pair_gm_id
    variable pair_areas_um2
    variable sink_lengths
    variable sink_gm_id
    variable load_lengths
    variable load_gm_id
    variable load_cascode_gm_id

    set tables [cabin::mos::tables $char_dir]
    set pmos [cabin::mos::pelgrom $char_dir sg13_hv_pmos]
    set nmos [cabin::mos::pelgrom $char_dir sg13_hv_nmos]
    set points [points $char $design $corners]
    set typical [lindex $points [nominal $points]]
    set current [dict get $typical current]
    set k [dict get $design hbt K]
    if {!($budget > 0)} {
        fail "the HBT and resistor terms leave nothing of the design target to the MOS devices"
    }
    set target [expr {10 ** ($loop_gain_db / 20.0)}]
    set half [expr {$tail_units / 2.0 * $current}]
    set branch [expr {($sink_units - $tail_units / 2.0) * $current}]
    set ptt [table $tables sg13_hv_pmos tt]
    set ntt [table $tables sg13_hv_nmos tt]

    # pairs at each gate area, as parallel sizes of one length
    set pairs {}
    foreach l $pair_lengths {
        foreach g $pair_gm_id {
            if {[catch {cabin::mos::at_gm_id $ptt $l 27 0.6 $g} at]} {
                continue
            }
            set w [snap [expr {$half / [dict get $at id_w]}]]
            foreach area $pair_areas_um2 {
                if {abs($w * $l - $area) <= 0.25 * $area} {
                    lappend pairs [dict create l $l g $g w $w]
                }
            }
        }
    }

    # every combination, cheapest first
    set combinations {}
    foreach mirror [choices $ptt $mirror_lengths $mirror_gm_id 1.2 $current] {
        foreach sink [choices $ntt $sink_lengths $sink_gm_id 0.6 [expr {($half + $branch) / $sink_units}]] {
            foreach load [choices $ptt $load_lengths $load_gm_id 0.6 $branch] {
                foreach pair $pairs {
                    set parts [dict create mirror $mirror sink $sink load $load pair $pair]
                    set mos [dict get [terms $parts $gains $pmos $nmos $k] mos]
                    if {$mos > $budget} {
                        continue
                    }
                    foreach g $load_cascode_gm_id {
                        if {[catch {biasing $tables $typical $g} biased]} {
                            continue
                        }
                        set parts [dict merge $parts $biased]
                        lappend combinations [list [area $parts $k] $parts]
                    }
                }
            }
        }
    }
    if {[llength $combinations] == 0} {
        fail [format "no mirror, pair, sinks and load in the tables meet %.3f mV of MOS mismatch" $budget]
    }
    # the cheapest that meets every bound; else, of those with the loop gain, the one whose
    # tightest device has the most room, with its shortfall reported
    set tried 0
    set best ""
    foreach entry [lsort -real -index 0 $combinations] {
        lassign $entry gate_area parts
        incr tried
        if {[catch {evaluate $tables $points $parts} evaluated]} {
            continue
        }
        if {[dict get $evaluated least_gain] < $target} {
            continue
        }
        set least [tcl::mathfunc::min {*}[lmap {device entry} [dict get $evaluated margins] {lindex $entry 0}]]
        if {[llength [short [dict get $evaluated margins]]] == 0} {
            set best [list $least $parts $evaluated $gate_area]
            break
        }
        if {$best eq "" || $least > [lindex $best 0]} {
            set best [list $least $parts $evaluated $gate_area]
        }
    }
    if {$best eq ""} {
        fail [format "none of %d amplifiers within %.3f mV gives %.0f dB of loop gain at every point" \
            $tried $budget $loop_gain_db]
    }
    lassign $best least parts evaluated gate_area
    return [finish $parts $evaluated $gains $pmos $nmos $k $budget $gate_area $tried \
        [sign $typical] [nominal $points]]
}

# Supply capacitor, the design entries and the report of the chosen amplifier
proc cabin::amplifier::finish {parts evaluated gains pmos nmos k budget gate_area tried input nominal} {
    variable margin_deg
    variable supply_sides
    variable tail_units
    variable sink_units
    variable bias_units
    variable supply_ua
    variable margin_v
    set typical [lindex [dict get $evaluated points] $nominal]
    set side ""
    foreach candidate $supply_sides {
        set least Inf
        foreach operating [dict get $evaluated points] {
            set least [expr {min($least, [margin $operating $parts [unity $operating $parts $k $candidate]])}]
        }
        if {$least >= $margin_deg} {
            set side $candidate
            break
        }
    }
    if {$side eq ""} {
        fail [format "no supply capacitor up to %g um square leaves %g degrees of phase margin by hand" \
            [lindex $supply_sides end] $margin_deg]
    }
    set crossing [unity $typical $parts $k $side]

    set design [dict create \
        mirror [dict merge [device sg13_hv_pmos [dict get $parts mirror]] \
            [dict create tail_units $tail_units bias_units $bias_units]] \
        cascode [device sg13_hv_pmos [dict get $parts cascode]] \
        pair [dict merge [device sg13_hv_pmos [dict get $parts pair]] \
            [dict create units 1 body TAIL diode_input $input]] \
        sink [dict merge [device sg13_hv_nmos [dict get $parts sink]] [dict create units $sink_units]] \
        fold [device sg13_hv_nmos [dict get $parts fold]] \
        load [device sg13_hv_pmos [dict get $parts load]] \
        load_cascode [device sg13_hv_pmos [dict get $parts load_cascode]] \
        bias [dict create pc [device sg13_hv_pmos [dict get $parts pd]] \
            ncas [device sg13_hv_nmos [dict get $parts nk]]] \
        compensation [dict create supply [dict create device cap_cmim w_um $side l_um $side]]]
    set terms [terms $parts $gains $pmos $nmos $k]
    set margins {}
    dict for {device entry} [dict get $evaluated margins] {
        lappend margins $device [dict create margin_v [lindex $entry 0] at [lindex $entry 1]]
    }
    set report [dict create budget_mv $budget terms_mv $terms tried $tried gate_area_um2 $gate_area \
        gm_id [dict map {part size} [dict filter $parts key mirror pair sink load cascode fold load_cascode] {
            dict get $size g
        }] \
        loop_gain_tt_db [db [dict get $typical gain]] \
        loop_gain_least_db [db [dict get $evaluated least_gain]] \
        loop_gain_least_at [dict get $evaluated least_at] \
        unity_tt_hz $crossing phase_margin_tt_deg [margin $typical $parts $crossing] \
        headroom $margins short [short [dict get $evaluated margins]] margin_v $margin_v \
        diode_input $input bias_tt [dict create current_a [dict get $typical current] \
            vds_v [dict get $typical vds]] \
        supply_tt_ua [expr {1e6 * [supply $k [dict get $typical current]]}] supply_budget_ua $supply_ua]
    if {[dict get $report supply_tt_ua] > $supply_ua} {
        fail [format "the block draws %.1f uA at tt, 27 C, beyond the %g uA of the budget" \
            [dict get $report supply_tt_ua] $supply_ua]
    }
    return [dict create design $design report $report]
}

# Supply current by hand at unit current I: the legs, the tail, the three bias branches (P5, P6
# and PD) and the two output branches of the load
proc cabin::amplifier::supply {k i} {
    variable tail_units
    variable sink_units
    variable bias_units
    return [expr {($k + 2 + $tail_units + 3 * $bias_units + 2 * ($sink_units - $tail_units / 2.0)) * $i}]
}

proc cabin::amplifier::device {model size} {
    set result [dict create device $model w_um [dict get $size w] l_um [dict get $size l]]
    dict set result fingers [fingers [dict get $size w]]
    return $result
}

# Sizes of a design back in the search's terms: width, length and gm/ID at tt and 27 C
proc cabin::amplifier::parts_of {tables design current} {
    variable tail_units
    variable sink_units
    variable bias_units
    set half [expr {$tail_units / 2.0 * $current}]
    set branch [expr {($sink_units - $tail_units / 2.0) * $current}]
    set parts {}
    foreach {part path model share} [list \
            mirror mirror sg13_hv_pmos $current cascode cascode sg13_hv_pmos $current \
            pair pair sg13_hv_pmos $half sink sink sg13_hv_nmos [expr {($half + $branch) / $sink_units}] \
            fold fold sg13_hv_nmos $branch load load sg13_hv_pmos $branch \
            load_cascode load_cascode sg13_hv_pmos $branch pd {bias pc} sg13_hv_pmos $current \
            nk {bias ncas} sg13_hv_nmos $current] {
        if {![dict exists $design {*}$path w_um]} {
            fail "design: [join $path .]: missing"
        }
        set w [dict get $design {*}$path w_um]
        set l [dict get $design {*}$path l_um]
        set at [bias [table $tables $model tt] $l $w 27 0.6 $share]
        dict set parts $part [dict create w $w l $l g [dict get $at gm_id]]
    }
    return $parts
}

# Loop gain, headroom and hand crossing of the amplifier that DESIGN holds, at every corner and
# temperature of the checks: the same expressions as the search's, with the design's own sizes
proc cabin::amplifier::hand {char char_dir design corners} {
    set tables [cabin::mos::tables $char_dir]
    set points [points $char $design $corners]
    set index [nominal $points]
    set parts [parts_of $tables $design [dict get [lindex $points $index] current]]
    set evaluated [evaluate $tables $points $parts]
    set typical [lindex [dict get $evaluated points] $index]
    set side [dict get $design compensation supply w_um]
    set k [dict get $design hbt K]
    set unity [unity $typical $parts $k $side]
    return [dict create loop_gain_tt_db [db [dict get $typical gain]] \
        loop_gain_least_db [db [dict get $evaluated least_gain]] \
        loop_gain_least_at [dict get $evaluated least_at] \
        unity_tt_hz $unity phase_margin_tt_deg [margin $typical $parts $unity]]
}

proc cabin::amplifier::print {report design} {
    foreach key {mirror cascode pair sink fold load load_cascode} {
        set part [dict get $design $key]
        puts [format "  %-13s %s W %.2f um, L %g um, %d finger(s), gm/ID %.1f /V" $key [dict get $part device] \
            [dict get $part w_um] [dict get $part l_um] [dict get $part fingers] \
            [expr {[dict exists $report gm_id $key] ? [dict get $report gm_id $key] : 0}]]
    }
    foreach key {pc ncas} {
        set part [dict get $design bias $key]
        puts [format "  bias %-8s %s W %.2f um, L %g um" $key [dict get $part device] \
            [dict get $part w_um] [dict get $part l_um]]
    }
    set terms [dict get $report terms_mv]
    set flicker [dict get $report flicker_uv]
    set whole [dict get $report device_noise_uv]
    puts [format "  MOS terms of VREF: mismatch sigma, and noise from %g Hz to %g kHz at tt, 27 C (flicker;\
        whole device)" [dict get $report noise_from_hz] [expr {[dict get $report noise_to_hz] / 1e3}]]
    foreach key {mirror_c mirror_a pair sink load} label [list "leg C mirror" "leg A against B" pair \
            [format "sinks (gm ratio %.2f)" [dict get $terms sink_ratio]] \
            [format "load (gm ratio %.2f)" [dict get $terms load_ratio]]] {
        puts [format "    %-22s %6.3f mV %7.2f uVrms (%7.2f uVrms)" $label [dict get $terms $key] \
            [dict get $flicker $key] [dict get $whole $key]]
    }
    puts [format "    %-22s %6.3f mV %7.2f uVrms (%7.2f uVrms)" together [dict get $terms mos] \
        [dict get $flicker rss] [dict get $whole rss]]
    puts [format "    against %.3f mV of mismatch and %g uVrms of noise; largest noise term: %s" \
        [dict get $report budget_mv] [dict get $report noise_limit_uv] [dict get $report noise_largest]]
    puts [format "  loop gain by hand: %.1f dB at tt, 27 C; least %.1f dB at %s; unity crossing %.0f kHz\
        and phase margin %.1f degrees at tt with a %g um supply capacitor" \
        [dict get $report loop_gain_tt_db] [dict get $report loop_gain_least_db] \
        [dict get $report loop_gain_least_at] [expr {[dict get $report unity_tt_hz] / 1e3}] \
        [dict get $report phase_margin_tt_deg] [dict get $design compensation supply w_um]]
    puts [format "  room above the saturation voltage, least over every point (%g V asked):" \
        [dict get $report margin_v]]
    dict for {device entry} [dict get $report headroom] {
        puts [format "    %-13s %6.3f V at %s%s" $device [dict get $entry margin_v] [dict get $entry at] \
            [expr {[dict get $entry margin_v] < [dict get $report margin_v] ? ", short" : ""}]]
    }
    puts [format "  pair input on the load's diode side: %s; supply current by hand at tt, 27 C: %.1f uA\
        against %g uA; %d choices tried, gate area %.0f um2" [dict get $report diode_input] \
        [dict get $report supply_tt_ua] [dict get $report supply_budget_ua] [dict get $report tried] \
        [dict get $report gate_area_um2]]
}
