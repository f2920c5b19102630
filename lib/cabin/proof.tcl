# The prediction against ngspice on the generated schematic, and self-heating

package require json::write

namespace eval cabin::proof {
    # Corners of the comparison: the typical one and the two locked crossings
    variable corners {tt slow_devices_fast_passives fast_devices_slow_passives}

    # Bounds of the proof at the typical corner
    variable vref_error_pct 1.0
    variable tc_ratio 1.5

    # SG13 CBEBC fit of "Thermal time constant and self-heating of IHP HBTs (rth and cth
    # extraction)": rth = 13750 NX^-1.1 EI^-0.8 K/W, EI in um
    variable rth_fit {13750 -1.1 -0.8}
}

proc cabin::proof::fail {message} {
    throw {CABIN PROOF} $message
}

proc cabin::proof::rth_estimate {nx ei_um} {
    variable rth_fit
    lassign $rth_fit scale nx_power ei_power
    if {!($nx > 0) || !($ei_um > 0)} {
        fail "rth: NX $nx and EI $ei_um um must be positive"
    }
    return [expr {$scale * $nx ** $nx_power * $ei_um ** $ei_power}]
}

# Emitter length of npn13G2 from the kit's model header, "Nx *(0.07 x 0.90)"
proc cabin::proof::emitter_length {} {
    lassign [cabin::fit::model_header] path text
    if {![regexp {Emitter size \(mask\):\s*Nx\s*\*\s*\(\s*([0-9.]+)\s*x\s*([0-9.]+)\s*\)} \
            $text -> width length]} {
        fail "$path: no emitter size in the model header"
    }
    return $length
}

# Relative error of a prediction in percent
proc cabin::proof::error_pct {predicted simulated} {
    if {!($simulated != 0)} {
        fail "simulated value is zero"
    }
    return [expr {abs($predicted - $simulated) / abs($simulated) * 100}]
}

# Larger of the two ratios, so that a miss in either sense counts the same
proc cabin::proof::ratio {predicted simulated} {
    if {!($predicted > 0) || !($simulated > 0)} {
        fail "ratio of $predicted and $simulated: both must be positive"
    }
    return [expr {max($predicted / $simulated, $simulated / $predicted)}]
}

# Whether a row meets the bounds: {VREF TC}, each 1 or 0
proc cabin::proof::meets {row} {
    variable vref_error_pct
    variable tc_ratio
    return [list [expr {[dict get $row vref_error_pct] <= $vref_error_pct}] \
        [expr {[dict get $row tc_ratio] <= $tc_ratio}]]
}

proc cabin::proof::bench_body {path} {
    if {![file isfile $path]} {
        fail "$path: no bench"
    }
    set lines [split [cabin::slurp $path] \n]
    return [join [lrange $lines 1 end] \n]
}

proc cabin::proof::heating_body {} {
    set lines {
        "Xdut vdd 0 vref bandgap"
        "Vdd vdd 0 {vdd}"
        "Cload vref 0 2p"
        ".control"
        "set num_threads=1"
        "op"
    }
    foreach {device node} {q1 a q2 qb q3 c} {
        lappend lines "let rise = v(xdut.x${device}_0.t)" "echo \"rise_${device}_k = \$&rise\""
        lappend lines "let vbe = v(xdut.$node)" "echo \"vbe_${device}_v = \$&vbe\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc cabin::proof::run {args} {
    variable corners
    set options [cabin::options proof $args [dict create \
        -design [file join $::cabin::root build design bandgap.json] \
        -cells [file join $::cabin::root cells bandgap.spice] \
        -config signoff/bandgap.toml \
        -char [file join $::cabin::root build char] \
        -root $::cabin::root]]
    set design [cabin::netlist::read_design [dict get $options -design]]
    set cells [dict get $options -cells]

    # The schematic must be the design's own netlist
    if {![file isfile $cells]} {
        fail "$cells: no schematic"
    }
    if {[cabin::slurp $cells] ne [cabin::netlist::bandgap $design]} {
        fail "$cells is not the netlist of [dict get $options -design]; run make netlist"
    }

    set all [cabin::corners::read [dict get $options -config]]
    set char [cabin::predict::load [dict get $options -char]]
    set reference [dict get $char reference_c]
    set body [bench_body [file join $::cabin::root benches tc.sp]]
    set jobs {}
    foreach name $corners {
        if {![dict exists $all $name]} {
            fail "no corner $name in [dict get $options -config]"
        }
        lappend jobs [list proof_tc_$name [cabin::ngspice::deck [dict get $all $name] $cells $body \
            "* tc bench on the schematic at $name"]]
    }
    lappend jobs [list proof_heating [cabin::ngspice::deck [dict get $all tt] $cells [heating_body] \
        "* self-heating at the operating point, tt"]]
    set results [cabin::ngspice::run_many $jobs -root [dict get $options -root]]

    # Prediction beside simulation
    set rows {}
    foreach name $corners {
        set folder [cabin::ngspice::folder proof_tc_$name [dict get $options -root]]
        cabin::guard::run tc $folder run.out
        set table [cabin::characterise::read_plain [file join $folder vref_t.txt] 2]
        set temps [lmap row $table {lindex $row 0}]
        set vrefs [lmap row $table {lindex $row 1}]
        lassign [cabin::predict::box $temps $vrefs $reference] sim_ref sim_box sim_tc
        lassign [cabin::ngspice::figures [dict get $results proof_tc_$name] tc_ppm] bench_tc
        set predicted [cabin::predict::vref $char $design [dict get $all $name]]
        lappend rows [dict create corner $name \
            predicted_vref_v [dict get $predicted vref_ref] simulated_vref_v $sim_ref \
            vref_error_pct [error_pct [dict get $predicted vref_ref] $sim_ref] \
            predicted_box_v [dict get $predicted box_v] simulated_box_v $sim_box \
            predicted_tc_ppm [dict get $predicted tc_ppm] simulated_tc_ppm $sim_tc \
            bench_tc_ppm $bench_tc \
            tc_ratio [ratio [dict get $predicted tc_ppm] $sim_tc]]
        if {$name eq "tt"} {
            set typical $predicted
        }
    }

    # Self-heating: the slides' rth(NX, EI) with the predicted power, beside the thermal node
    set length [emitter_length]
    set rth [rth_estimate 1 $length]
    set figures [dict get $results proof_heating]
    set heating {}
    foreach device {Q1 Q2 Q3} {
        set key [string tolower $device]
        lassign [cabin::ngspice::figures $figures [list rise_${key}_k vbe_${key}_v]] rise vbe
        set point [dict get $typical operating $device]
        set power [expr {[dict get $point current] * [dict get $point vbe]}]
        lappend heating [dict create device $device current_a [dict get $point current] \
            vbe_v [dict get $point vbe] simulated_vbe_v $vbe power_w $power \
            rth_fit_k_per_w $rth estimated_rise_k [expr {$rth * $power}] simulated_rise_k $rise]
    }
    return [dict create rows $rows heating $heating emitter_length_um $length]
}

proc cabin::proof::text {proof} {
    variable vref_error_pct
    variable tc_ratio
    set lines {}
    lappend lines "prediction against ngspice, tc bench on the generated schematic:"
    lappend lines [format "  %-28s %9s %9s %7s %9s %9s %9s %9s %6s" corner "VREF pred" "VREF sim" \
        "error" "box pred" "box sim" "TC pred" "TC sim" ratio]
    foreach row [dict get $proof rows] {
        lappend lines [format "  %-28s %9.5f %9.5f %6.3f%% %6.3f mV %6.3f mV %5.2f ppm %5.2f ppm %6.3f" \
            [dict get $row corner] [dict get $row predicted_vref_v] [dict get $row simulated_vref_v] \
            [dict get $row vref_error_pct] [expr {[dict get $row predicted_box_v] * 1e3}] \
            [expr {[dict get $row simulated_box_v] * 1e3}] [dict get $row predicted_tc_ppm] \
            [dict get $row simulated_tc_ppm] [dict get $row tc_ratio]]
    }
    lappend lines "  bounds at tt: VREF within $vref_error_pct %, box TC within a factor of $tc_ratio"
    lappend lines [format "self-heating at tt, 27 C, one instance (rth fit at NX 1, EI %s um: %.0f K/W):" \
        [dict get $proof emitter_length_um] [dict get [lindex [dict get $proof heating] 0] rth_fit_k_per_w]]
    foreach row [dict get $proof heating] {
        lappend lines [format "  %s  %s at %.3f V: %.3f uW, rise %.2f mK from the fit, %.2f mK at the\
            VBIC thermal node" [dict get $row device] \
            [cabin::fit::format_current [dict get $row current_a]] [dict get $row vbe_v] \
            [expr {[dict get $row power_w] * 1e6}] [expr {[dict get $row estimated_rise_k] * 1e3}] \
            [expr {[dict get $row simulated_rise_k] * 1e3}]]
    }
    return [join $lines \n]
}

proc cabin::proof::json {proof} {
    set rows [lmap row [dict get $proof rows] {cabin::fit::json_object $row}]
    set heating [lmap row [dict get $proof heating] {cabin::fit::json_object $row}]
    return [json::write object rows [json::write array {*}$rows] \
        heating [json::write array {*}$heating] \
        emitter_length_um [dict get $proof emitter_length_um]]
}

proc cabin::proof::main {argv} {
    set out [file join $::cabin::root build proof]
    set proof [run {*}$argv]
    puts [text $proof]
    file mkdir $out
    puts [cabin::replace [file join $out proof.json] [json $proof]\n]
}
