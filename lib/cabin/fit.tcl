# Fits to the characterisation tables

package require math::linearalgebra
package require json
package require json::write

namespace eval cabin::fit {
    variable k_over_q 8.617333262e-5
    variable kelvin 273.15

    # Pairs of instance currents at this ratio give eq. (8); it is N K of the starting design
    variable ratio 64

    # Bypass comparison point: VBE near p I R2 at the hot end
    variable bypass_point {vce_v 0.6 vbe_v 0.35 temp_c 125}
    variable nmos_point {vds_v 0.6 vsb_v 0.4 vgs_v 0.3 temp_c 125}
}

proc cabin::fit::fail {message} {
    throw {CABIN FIT} $message
}

proc cabin::fit::thermal_voltage {temp_c} {
    variable k_over_q
    variable kelvin
    return [expr {$k_over_q * ($temp_c + $kelvin)}]
}

# Least squares of rows A against b; returns {coefficients rms max}
proc cabin::fit::least_squares {matrix values} {
    if {[llength $matrix] != [llength $values]} {
        fail "least squares: [llength $matrix] rows against [llength $values] values"
    }
    if {[llength $matrix] <= [llength [lindex $matrix 0]]} {
        fail "least squares: [llength $matrix] points for [llength [lindex $matrix 0]] unknowns"
    }
    if {[llength [lindex $matrix 0]] == 1} {
        # leastSquaresSVD fails on a single column, so solve the normal equation
        set transposed [math::linearalgebra::transpose $matrix]
        set solution [math::linearalgebra::solveGauss \
            [math::linearalgebra::matmul $transposed $matrix] \
            [math::linearalgebra::matmul $transposed $values]]
    } else {
        set solution [math::linearalgebra::leastSquaresSVD $matrix $values]
    }
    set sum 0.0
    set largest 0.0
    foreach row $matrix value $values {
        set residual [expr {$value - [math::linearalgebra::dotproduct $row $solution]}]
        set sum [expr {$sum + $residual * $residual}]
        set largest [expr {max($largest, abs($residual))}]
    }
    foreach coefficient $solution {
        if {!(abs($coefficient) < Inf)} {
            fail "least squares: no finite solution"
        }
    }
    return [list $solution [expr {sqrt($sum / [llength $values])}] $largest]
}

# Eq. (7) of "Silicon-Germanium Devices and Circuits for High Temperature Applications",
# section 4.2: VBE(T) = VG + T/Tr (VBE(Tr) - VG) - eta kT/q ln(T/Tr) + kT/q ln(IC(T)/IC(Tr)),
# with VG taken as constant, VG(Tr). ROWS are {temp_c vbe_v ic_a}.
proc cabin::fit::eq7 {rows reference_c} {
    variable kelvin
    set reference [expr {$reference_c + $kelvin}]
    set ic_ref ""
    foreach row $rows {
        if {[lindex $row 0] == $reference_c} {
            set ic_ref [lindex $row 2]
        }
    }
    if {$ic_ref eq ""} {
        fail "eq. (7): no point at the reference temperature $reference_c C"
    }
    set matrix {}
    set values {}
    foreach row $rows {
        lassign $row temp_c vbe ic
        if {!($ic > 0)} {
            fail "eq. (7): collector current $ic at $temp_c C is not positive"
        }
        set t [expr {$temp_c + $kelvin}]
        set vt [thermal_voltage $temp_c]
        lappend matrix [list [expr {1 - $t / $reference}] [expr {$t / $reference}] \
            [expr {-$vt * log($t / $reference)}]]
        lappend values [expr {$vbe - $vt * log($ic / $ic_ref)}]
    }
    lassign [least_squares $matrix $values] solution rms largest
    lassign $solution vg vbe_ref eta
    return [dict create ic_ref_a $ic_ref vg_v $vg vbe_ref_v $vbe_ref eta $eta \
        rms_v $rms max_v $largest]
}

# VBE of a fitted eq. (7) curve at its own reference current
proc cabin::fit::eq7_vbe {fit temp_c reference_c} {
    variable kelvin
    set t [expr {$temp_c + $kelvin}]
    set reference [expr {$reference_c + $kelvin}]
    return [expr {[dict get $fit vg_v] * (1 - $t / $reference)
        + [dict get $fit vbe_ref_v] * $t / $reference
        - [dict get $fit eta] * [thermal_voltage $temp_c] * log($t / $reference)}]
}

# Eq. (8) of the same section with an emission coefficient: dVBE = n kT/q ln(J1/J2). LOW and
# HIGH are rows {temp_c vbe_v ic_a} of two sweeps at the same temperatures.
proc cabin::fit::eq8 {low high} {
    set matrix {}
    set values {}
    foreach a $low b $high {
        if {[lindex $a 0] != [lindex $b 0]} {
            fail "eq. (8): temperatures [lindex $a 0] and [lindex $b 0] do not pair"
        }
        set ratio [expr {[lindex $b 2] / [lindex $a 2]}]
        if {!($ratio > 1)} {
            fail "eq. (8): current ratio $ratio at [lindex $a 0] C is not above 1"
        }
        lappend matrix [list [expr {[thermal_voltage [lindex $a 0]] * log($ratio)}]]
        lappend values [expr {[lindex $b 1] - [lindex $a 1]}]
    }
    lassign [least_squares $matrix $values] solution rms largest
    return [dict create n [lindex $solution 0] rms_v $rms max_v $largest]
}

# R(T) = R0 (1 + tc1 dT + tc2 dT^2) about the reference temperature
proc cabin::fit::resistance {rows reference_c} {
    set matrix {}
    set values {}
    foreach row $rows {
        lassign $row temp_c r
        set d [expr {$temp_c - $reference_c}]
        lappend matrix [list 1.0 $d [expr {$d * $d}]]
        lappend values $r
    }
    lassign [least_squares $matrix $values] solution rms largest
    lassign $solution r0 slope curve
    return [dict create r0_ohm $r0 tc1 [expr {$slope / $r0}] tc2 [expr {$curve / $r0}] \
        rms_rel [expr {$rms / $r0}] max_rel [expr {$largest / $r0}]]
}

proc cabin::fit::resistance_at {fit temp_c reference_c} {
    set d [expr {$temp_c - $reference_c}]
    return [expr {[dict get $fit r0_ohm] * (1 + [dict get $fit tc1] * $d + [dict get $fit tc2] * $d * $d)}]
}

# Sample standard deviation and its standard error
proc cabin::fit::sigma {values} {
    set count [llength $values]
    if {$count < 3} {
        fail "sigma of $count samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [list $mean $sigma [expr {$sigma / sqrt(2.0 * ($count - 1))}]]
}

# Path and text of the kit's npn13G2 model file, whose header gives the window and emitter
proc cabin::fit::model_header {} {
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_hbt_mod.lib]
    if {![file isfile $path]} {
        fail "$path: missing"
    }
    return [list $path [cabin::slurp $path]]
}

# Kit model window of the HBT, from the header of the kit's model file
proc cabin::fit::kit_window {} {
    lassign [model_header] path text
    if {![regexp {vbe\s*:\s*\(\s*([0-9.]+)\s*-\s*([0-9.]+)\s*\)\s*V} $text -> low high]} {
        fail "$path: no VBE range in the model header"
    }
    return [list $low $high $path]
}

# Rows of one column group of a table, as {temp_c vbe_v ic_a} for each current
proc cabin::fit::hbt_by_current {rows} {
    set groups {}
    foreach row $rows {
        lassign $row current temp vbe ic
        dict lappend groups $current [list $temp $vbe $ic]
    }
    return $groups
}

proc cabin::fit::format_current {amps} {
    foreach {scale unit} {1e-6 uA 1e-9 nA 1e-12 pA} {
        if {abs($amps) >= $scale} {
            return "[format %.4g [expr {$amps / $scale}]] $unit"
        }
    }
    return "[format %.3g [expr {$amps / 1e-12}]] pA"
}

proc cabin::fit::json_value {value} {
    if {[string is double -strict $value]} {
        return $value
    }
    return [json::write string $value]
}

proc cabin::fit::json_object {dictionary} {
    set members {}
    dict for {key value} $dictionary {
        lappend members $key [json_value $value]
    }
    return [json::write object {*}$members]
}

proc cabin::fit::write {spec out} {
    variable ratio
    set reference [dict get $spec temperature nominal_c]
    set hot [dict get $spec temperature max_c]
    set cold [dict get $spec temperature min_c]
    set step [expr {int(round(log($ratio) / log(2)))}]
    if {2 ** $step != $ratio} {
        fail "eq. (8) ratio $ratio is not a power of two"
    }
    json::write indented 1

    # Eq. (7), eq. (8), leakage and beta
    set hbt_members {}
    foreach corner $cabin::characterise::hbt_corners {
        set rows [cabin::characterise::read_csv [file join $out hbt_$corner.csv] \
            [cabin::characterise::header hbt]]
        set groups [hbt_by_current $rows]
        set currents [dict keys $groups]
        puts "eq. (7) at hbt $corner, Tr = $reference C:"
        set eq7 {}
        foreach current $currents {
            set fit [eq7 [dict get $groups $current] $reference]
            dict set fit current_a $current
            lappend eq7 [json_object $fit]
            puts [format "  %-9s VG(Tr) %.4f V  eta %.3f  VBE(Tr) %.4f V  residual %.1f uV rms, %.1f uV max" \
                [format_current $current] [dict get $fit vg_v] [dict get $fit eta] \
                [dict get $fit vbe_ref_v] [expr {[dict get $fit rms_v] * 1e6}] \
                [expr {[dict get $fit max_v] * 1e6}]]
        }
        puts "eq. (8) at hbt $corner, ratio $ratio:"
        set eq8 {}
        for {set i 0} {$i + $step < [llength $currents]} {incr i} {
            set low [lindex $currents $i]
            set high [lindex $currents [expr {$i + $step}]]
            set fit [eq8 [dict get $groups $low] [dict get $groups $high]]
            dict set fit low_a $low
            dict set fit high_a $high
            lappend eq8 [json_object $fit]
            puts [format "  %-9s to %-9s n %.4f  residual %.1f uV rms, %.1f uV max" \
                [format_current $low] [format_current $high] [dict get $fit n] \
                [expr {[dict get $fit rms_v] * 1e6}] [expr {[dict get $fit max_v] * 1e6}]]
        }

        set leakage {}
        set beta {}
        foreach row $rows {
            lassign $row current temp vbe ic ib isub
            if {$current == [lindex $currents end-4]} {
                dict set beta $temp [expr {$ic / $ib}]
            }
            if {$current == [lindex $currents 0]} {
                dict set leakage $temp $isub
            }
        }
        puts [format "  leakage to substrate %s at %s C, %s at %s C;\
            beta at %s %.0f, %.0f and %.0f at %s, %s and %s C" \
            [format_current [dict get $leakage $reference]] $reference \
            [format_current [dict get $leakage $hot]] $hot \
            [format_current [lindex $currents end-4]] [dict get $beta $cold] \
            [dict get $beta $reference] [dict get $beta $hot] $cold $reference $hot]

        lappend hbt_members $corner [json::write object \
            eq7 [json::write array {*}$eq7] \
            eq8 [json::write object ratio $ratio pairs [json::write array {*}$eq8]] \
            leakage_a [json_object [dict create $reference [dict get $leakage $reference] \
                $hot [dict get $leakage $hot]]]]
    }

    # Resistor units
    set resistor_members {}
    foreach corner $cabin::characterise::res_corners {
        set rows [cabin::characterise::read_csv [file join $out resistor_$corner.csv] \
            [cabin::characterise::header resistor]]
        set units {}
        foreach row $rows {
            lassign $row device w l temp r
            dict lappend units [list $device $w $l] [list $temp $r]
        }
        puts "R(T) at res $corner:"
        set fits {}
        dict for {unit points} $units {
            lassign $unit device w l
            set fit [resistance $points $reference]
            dict set fit device $device
            dict set fit w_um $w
            dict set fit l_um $l
            lappend fits [json_object $fit]
            puts [format "  %-5s %4s x %-4s um  R(Tr) %.1f ohm  tc1 %.1f ppm/K  tc2 %.3f ppm/K2\
                residual %.2g rms" $device $w $l [dict get $fit r0_ohm] \
                [expr {[dict get $fit tc1] * 1e6}] [expr {[dict get $fit tc2] * 1e6}] \
                [dict get $fit rms_rel]]
        }
        lappend resistor_members $corner [json::write array {*}$fits]
    }

    # Mismatch
    set header [cabin::characterise::header matching]
    set rows [cabin::characterise::read_csv [file join $out matching.csv] $header]
    lassign [sigma [lmap row $rows {lindex $row 1}]] mean spread error
    puts [format "mismatch over %d seeds: VBE of one instance %.3f mV sigma (standard error %.3f mV)\
        at %s" [llength $rows] [expr {$spread * 1e3}] [expr {$error * 1e3}] \
        [format_current $cabin::characterise::matching_current]]
    set units {}
    set column 2
    foreach unit $cabin::characterise::matching_units {
        lassign [sigma [lmap row $rows {lindex $row $column}]] r_mean r_spread r_error
        puts [format "  %s unit %s x %s um: %.3f %% sigma (standard error %.3f %%) of %.1f ohm" \
            [dict get $spec devices resistor] {*}$unit [expr {100 * $r_spread / $r_mean}] \
            [expr {100 * $r_error / $r_mean}] $r_mean]
        lappend units [json_object [dict create w_um [lindex $unit 0] l_um [lindex $unit 1] \
            mean_ohm $r_mean sigma_pct [expr {100 * $r_spread / $r_mean}] \
            stderr_pct [expr {100 * $r_error / $r_mean}]]]
        incr column
    }
    set matching [json::write object seeds [llength $rows] \
        first_seed [lindex $rows 0 0] current_a $cabin::characterise::matching_current \
        vbe_sigma_v $spread vbe_stderr_v $error resistor [json::write array {*}$units]]

    # Bypass candidates at their corners, against the typical one
    set bypass [bypass_spread $out]

    lassign [kit_window] low high path
    set text [json::write object \
        reference_c $reference \
        window [json::write object vbe_min_v $low vbe_max_v $high] \
        hbt [json::write object {*}$hbt_members] \
        resistor [json::write object {*}$resistor_members] \
        matching $matching \
        bypass $bypass]
    return [cabin::replace [file join $out fits.json] $text\n]
}

# COLUMN at one grid point of a bypass table, or a failure
proc cabin::fit::table_point {path header point column} {
    set rows [cabin::characterise::read_csv $path $header]
    set indices [lmap key [dict keys $point] {lsearch -exact $header $key}]
    foreach row $rows {
        set match 1
        foreach index $indices value [dict values $point] {
            if {abs([lindex $row $index] - $value) > 1e-9} {
                set match 0
                break
            }
        }
        if {$match} {
            return [lindex $row [lsearch -exact $header $column]]
        }
    }
    fail "[file tail $path]: no point at $point"
}

proc cabin::fit::bypass_spread {out} {
    variable bypass_point
    variable nmos_point
    set npn {}
    set header [cabin::characterise::header bypass_npn]
    foreach corner $cabin::characterise::hbt_corners {
        dict set npn $corner [table_point [file join $out bypass_npn_$corner.csv] $header \
            $bypass_point ic_a]
    }
    set nmos {}
    set header [cabin::characterise::header bypass_nmos]
    foreach corner $cabin::characterise::mos_corners {
        dict set nmos $corner [table_point [file join $out bypass_nmos_$corner.csv] $header \
            $nmos_point id_a]
    }
    dict with bypass_point {
        puts "bypass npn13G2 at VBE $vbe_v V, VCE $vce_v V, $temp_c C:\
            [join [lmap {corner ic} $npn {string cat "$corner " [format_current $ic]}] {, }]"
    }
    dict with nmos_point {
        puts "bypass hv nFET at VGS $vgs_v V, VDS $vds_v V, VSB $vsb_v V, $temp_c C:\
            [join [lmap {corner id} $nmos {string cat "$corner " [format_current $id]}] {, }]"
    }
    return [json::write object npn_point [json_object $bypass_point] npn_ic_a [json_object $npn] \
        nmos_point [json_object $nmos_point] nmos_id_a [json_object $nmos]]
}

proc cabin::fit::main {argv} {
    set options [cabin::options fit $argv [dict create \
        -spec [file join $::cabin::root spec bandgap.yaml] \
        -out [file join $::cabin::root build char]]]
    puts [write [cabin::spec::read [dict get $options -spec]] [dict get $options -out]]
}
