# Noise of the amplifier's and mirror's device groups at VREF, from 10 Hz to 100 kHz, beside
# their mismatch terms

namespace eval cabin::noise {
    # Band and stretch limit of the specification's noise row
    variable from_hz 10
    variable to_hz 100e3
    variable points_per_decade 50
    variable limit_uv 100

    # Noise sources whose spectrum is 1/f, as ngspice names them: the kit's PSP model
    # (psp103.va) declares two sources "flicker" (channel and edge), VBIC and the kit's
    # resistors "1overf..." and r3_cmc "body 1/f noise"
    variable flicker_patterns {flicker 1overf* {*1/f*}}

    # Terms in the order of the mismatch terms
    variable keys {mirror_c mirror_a pair sink load}

    # Instances of each group in the schematic that cabin::netlist writes, and the terms that
    # refer each group to VREF
    variable instances {mirror {P1 P2 P3} pair {MA MB} sink {NFA NFB} load {LA LB}}
    variable group_terms {mirror {mirror_c mirror_a} pair {pair} sink {sink} load {load}}

    # The drain current of a device run must come within this share of its target
    variable current_tolerance 0.01

    # The sources of a run must add up to its onoise_total within this share
    variable sum_tolerance 1e-3
}

proc cabin::noise::fail {message} {
    throw {CABIN NOISE} $message
}

# The device groups of DESIGN at the operating point BIAS (current_a, the unit current, and
# vds_v of each group at tt and 27 C): model, size, how many devices one side has in parallel,
# the current of each and its VDS. The mirror's unit is one leg's, the pair's one device, the
# sinks' the three units of one side, the load's one device.
proc cabin::noise::groups {design bias} {
    set i [dict get $bias current_a]
    set tail_units [dict get $design mirror tail_units]
    set sink_units [dict get $design sink units]
    set half [expr {$tail_units / 2.0 * $i}]
    set branch [expr {($sink_units - $tail_units / 2.0) * $i}]
    set result {}
    foreach {group count current} [list mirror 1 $i pair 1 $half \
            sink $sink_units [expr {($half + $branch) / $sink_units}] load 1 $branch] {
        set part [dict get $design $group]
        dict set result $group [dict create device [dict get $part device] w_um [dict get $part w_um] \
            l_um [dict get $part l_um] fingers [dict get $part fingers] count $count current_a $current \
            vds_v [dict get $bias vds_v $group]]
    }
    return $result
}

# A .noise deck of one group at CORNER: its devices in parallel as the schematic draws them,
# body on source, the drain held VDS from the source through the ammeter Vm. A DC sweep of the
# gate from the gm/ID tables' floor of 0.3 V finds the VGS of the group's current (a current it
# does not reach fails the run), and the noise output is the drain current through
# a 1 ohm transresistance, so that onoise is the drain current noise in A and the gate source's
# gain is gm. The pFET has its source at ground and its sources turned round, as in the gm/ID
# sweeps.
proc cabin::noise::device_deck {name group corner} {
    variable from_hz
    variable to_hz
    variable points_per_decade
    set device [dict get $group device]
    set count [dict get $group count]
    set target [expr {$count * [dict get $group current_a]}]
    set lines [cabin::ngspice::header $corner]
    if {$device eq "sg13_hv_nmos"} {
        lappend lines "Vd d 0 [dict get $group vds_v]" "Vg g 0 dc 0 ac 1" "Vm d m 0"
    } elseif {$device eq "sg13_hv_pmos"} {
        lappend lines "Vd 0 d [dict get $group vds_v]" "Vg 0 g dc 0 ac 1" "Vm m d 0"
    } else {
        fail "$name: '$device' is not a hv MOS device"
    }
    set gms {}
    for {set k 0} {$k < $count} {incr k} {
        lappend lines "X$k m g 0 0 $device w=[cabin::netlist::um [dict get $group w_um]]\
            l=[cabin::netlist::um [dict get $group l_um]] ng=[dict get $group fingers]"
        lappend gms "@n.x$k.n$device\[gm\]"
    }
    lappend lines "H1 out 0 Vm 1" .control "set num_threads=1" \
        "dc vg 0.3 3.3 0.001" "meas dc vgs_op when i(vm)=[format %.6e $target]" \
        "set vgs = \$&vgs_op" "alter vg dc = \$vgs" op "let id = i(vm)" "let gm = [join $gms { + }]" \
        {echo "vgs_v = $vgs"} {echo "id_a = $&id"} {echo "gm_s = $&gm"} \
        "noise v(out) vg dec $points_per_decade $from_hz $to_hz 1" "setplot noise2" \
        {echo "total_a = $&onoise_total"} "print all" .endc .end
    return "* $name: drain current noise of [dict get $group count] $device\
        W [dict get $group w_um] um L [dict get $group l_um] um at [format %.4g $target] A\n[join $lines \n]\n"
}

# Every "onoise_total_NAME = VALUE" line that print all writes in the noise2 plot, as a list of
# {name value}. ngspice names a device's total NAME and each of its sources NAME_SOURCE, and a
# model may give two sources one name, so the lines stay a list.
proc cabin::noise::lines {text} {
    set rows {}
    foreach line [split $text \n] {
        if {![regexp {^onoise_total_(\S.*?)\s*=\s*(\S+)\s*$} $line -> name field]} {
            continue
        }
        set value [cabin::number $field]
        if {$value eq "" || $value < 0} {
            fail "onoise_total_$name is not a noise ($field)"
        }
        lappend rows [list $name $value]
    }
    return $rows
}

# Sources of the lines as {device source value}, without the devices' own totals, which for the
# kit's PSP devices were far from their sources in quadrature in our runs (ngspice 45). A name is
# a device's total when another name starts with it and an underscore; each source belongs to the
# longest such name it starts with.
proc cabin::noise::sources {rows} {
    set names [lsort -unique [lmap row $rows {lindex $row 0}]]
    set devices {}
    foreach name $names {
        foreach other $names {
            if {[string first ${name}_ $other] == 0} {
                lappend devices $name
                break
            }
        }
    }
    set result {}
    foreach row $rows {
        lassign $row name value
        if {$name in $devices} {
            continue
        }
        set owner ""
        foreach device $devices {
            if {[string first ${device}_ $name] == 0 && [string length $device] > [string length $owner]} {
                set owner $device
            }
        }
        if {$owner eq ""} {
            fail "noise source $name belongs to no device"
        }
        lappend result [list $owner [string range $name [string length $owner]+1 end] $value]
    }
    if {[llength $result] == 0} {
        fail "no noise sources"
    }
    return $result
}

proc cabin::noise::flicker {source} {
    variable flicker_patterns
    foreach pattern $flicker_patterns {
        if {[string match $pattern $source]} {
            return 1
        }
    }
    return 0
}

# Flicker and whole noise of the sources in quadrature, checked against the run's total
proc cabin::noise::totals {sources total} {
    variable sum_tolerance
    set flicker 0.0
    set whole 0.0
    foreach source $sources {
        lassign $source device name value
        set whole [expr {$whole + $value ** 2}]
        if {[flicker $name]} {
            set flicker [expr {$flicker + $value ** 2}]
        }
    }
    set whole [expr {sqrt($whole)}]
    if {!($total > 0) || abs($whole / $total - 1) > $sum_tolerance} {
        fail [format "the sources add up to %.6g, the run's onoise_total is %.6g" $whole $total]
    }
    return [list [expr {sqrt($flicker)}] $whole]
}

# Figures of one device run from its log: VGS, drain current, gm, and the drain current noise,
# flicker and whole, in A
proc cabin::noise::device_result {text group} {
    variable current_tolerance
    set result [cabin::ngspice::parse $text]
    lassign [cabin::ngspice::figures $result {vgs_v id_a gm_s total_a}] vgs id gm total
    set target [expr {[dict get $group count] * [dict get $group current_a]}]
    if {abs($id / $target - 1) > $current_tolerance} {
        fail [format "drain current %.6g A, %.6g A asked" $id $target]
    }
    if {!($gm > 0)} {
        fail "gm is $gm S"
    }
    lassign [totals [sources [lines $text]] $total] flicker whole
    if {!($flicker > 0)} {
        fail "no flicker noise among the sources"
    }
    return [dict create vgs_v $vgs id_a $id gm_s $gm flicker_a $flicker noise_a $whole]
}

# Each group's unit noise from 10 Hz to 100 kHz, flicker and whole device: the mirror's as its
# current noise over its current, the others' as gate-referred voltage (drain current noise over
# gm), each of one side
proc cabin::noise::measure {groups corner root} {
    set jobs {}
    dict for {name group} $groups {
        lappend jobs [list noise_$name [device_deck noise_$name $group $corner]]
    }
    cabin::ngspice::run_many $jobs -root $root
    set units {}
    dict for {name group} $groups {
        set folder [cabin::ngspice::folder noise_$name $root]
        try {
            set run [device_result [cabin::slurp [file join $folder run.out]] $group]
        } trap {CABIN NGSPICE} {message} {
            fail "$folder: $message"
        } trap {CABIN NOISE} {message} {
            fail "$folder: $message"
        }
        set scale [expr {$name eq "mirror" ? [dict get $run id_a] : [dict get $run gm_s]}]
        dict set units $name [dict create flicker [expr {[dict get $run flicker_a] / $scale}] \
            noise [expr {[dict get $run noise_a] / $scale}] vgs_v [dict get $run vgs_v] \
            id_a [dict get $run id_a] gm_s [dict get $run gm_s]]
    }
    return $units
}

# Terms in uV at VREF of each group's unit noise WHAT (flicker or noise), through the gains of the
# mismatch terms (REFERRAL, from cabin::amplifier::referral). A mismatch term is the error of
# two devices or sides, so each unit's noise is taken twice in quadrature.
proc cabin::noise::terms {units referral what} {
    variable keys
    set result {}
    foreach key $keys {
        set group [expr {[string match mirror_* $key] ? "mirror" : $key}]
        if {![dict exists $units $group $what]} {
            fail "no $what of the $group"
        }
        set unit [dict get $units $group $what]
        if {!($unit > 0)} {
            fail "$what of the $group is $unit"
        }
        dict set result $key [expr {1e6 * sqrt(2) * $unit * [dict get $referral $key]}]
    }
    dict set result rss [cabin::size::rss {*}[lmap key $keys {dict get $result $key}]]
    return $result
}

# The largest of the terms, the first in the terms' order among equals, whatever the order of TERMS
proc cabin::noise::largest {terms} {
    variable keys
    set best ""
    foreach key $keys {
        if {![dict exists $terms $key]} {
            fail "no $key term"
        }
        if {$best eq "" || [dict get $terms $key] > [dict get $terms $best]} {
            set best $key
        }
    }
    return $best
}

# The report entries of the noise: the terms of flicker and of the whole device noise, the unit
# noise of each group and the limit
proc cabin::noise::amplifier {design bias referral corner root} {
    variable limit_uv
    variable from_hz
    variable to_hz
    set units [measure [groups $design $bias] $corner $root]
    set flicker [terms $units $referral flicker]
    return [dict create flicker_uv $flicker device_noise_uv [terms $units $referral noise] \
        noise_largest [largest $flicker] noise_limit_uv $limit_uv noise_from_hz $from_hz \
        noise_to_hz $to_hz noise_units $units]
}

# Whole schematic

# Output noise at VREF of the schematic of DESIGN at CORNER, 2 pF load, as the sign-off's noise
# bench drives it: the run's total, flicker and whole, and each group's devices in quadrature,
# with every other device as "rest"; in V
proc cabin::noise::schematic {design corner root {name noise_schematic}} {
    variable instances
    variable from_hz
    variable to_hz
    variable points_per_decade
    set folder [file join $root build noise]
    file mkdir $folder
    set cells [cabin::replace [file join $folder bandgap.spice] [cabin::netlist::bandgap $design]]
    set body [join [list "Xdut vdd 0 vref bandgap" "Vdd vdd 0 dc {vdd} ac 1" "Cload vref 0 2p" \
        .control "set num_threads=1" op "noise v(vref) vdd dec $points_per_decade $from_hz $to_hz 1" \
        "setplot noise2" {echo "total_v = $&onoise_total"} "print all" .endc .end] \n]
    cabin::ngspice::run $name [cabin::ngspice::deck $corner $cells $body \
        "* output noise of the schematic at VREF"] -root $root
    set out [file join [cabin::ngspice::folder $name $root] run.out]
    try {
        set text [cabin::slurp $out]
        lassign [cabin::ngspice::figures [cabin::ngspice::parse $text] total_v] total
        set sources [sources [lines $text]]
        lassign [totals $sources $total] flicker whole
    } trap {CABIN NGSPICE} {message} {
        fail "$out: $message"
    } trap {CABIN NOISE} {message} {
        fail "$out: $message"
    }
    set squares {}
    foreach entry $sources {
        lassign $entry device source value
        set group rest
        if {[regexp {^n\.xdut\.x([a-z0-9]+)_[0-9]+\.nsg13_hv_[np]mos$} $device -> instance]} {
            dict for {key names} $instances {
                if {[string toupper $instance] in $names} {
                    set group $key
                }
            }
        }
        set kind [expr {[flicker $source] ? "flicker" : "white"}]
        dict set squares $group $kind [expr {([dict exists $squares $group $kind] ? \
            [dict get $squares $group $kind] : 0.0) + $value ** 2}]
    }
    set groups {}
    foreach group [concat [dict keys $instances] rest] {
        if {![dict exists $squares $group flicker]} {
            fail "$out: no flicker source of the $group"
        }
        set f [dict get $squares $group flicker]
        set w [expr {[dict exists $squares $group white] ? [dict get $squares $group white] : 0.0}]
        dict set groups $group [dict create flicker [expr {sqrt($f)}] noise [expr {sqrt($f + $w)}]]
    }
    return [dict create total_v $whole flicker_v $flicker groups $groups]
}

# The hand terms of each schematic group in quadrature, in uV
proc cabin::noise::by_group {terms} {
    variable group_terms
    set result {}
    dict for {group keys} $group_terms {
        dict set result $group [cabin::size::rss {*}[lmap key $keys {dict get $terms $key}]]
    }
    return $result
}
