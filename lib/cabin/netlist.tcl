package require json

namespace eval cabin::netlist {}

proc cabin::netlist::um {value} {
    return "[format %g $value]u"
}

proc cabin::netlist::mos {lines name count d g s b size} {
    upvar $lines out
    set device [dict get $size device]
    set w [um [dict get $size w_um]]
    set l [um [dict get $size l_um]]
    set fingers [expr {[dict exists $size fingers] ? [dict get $size fingers] : 1}]
    for {set i 0} {$i < $count} {incr i} {
        lappend out "X${name}_$i $d $g $s $b $device w=$w l=$l ng=$fingers"
    }
}

proc cabin::netlist::hbt {lines name count node} {
    upvar $lines out
    for {set i 0} {$i < $count} {incr i} {
        lappend out "X${name}_$i $node $node VSS VSS npn13G2 Nx=1"
    }
}

# A resistor is a chain of unit rppd bars; inner nets are NAME_1 .. NAME_(n-1), counted from
# FROM, except those that TAPS renames (a dict of unit boundary to net)
proc cabin::netlist::chain {lines name count from to size {taps {}}} {
    upvar $lines out
    set w [um [dict get $size w_um]]
    set l [um [dict get $size l_um]]
    set device [dict get $size device]
    set a $from
    for {set i 0} {$i < $count} {incr i} {
        set boundary [expr {$i + 1}]
        if {$i == $count - 1} {
            set b $to
        } elseif {[dict exists $taps $boundary]} {
            set b [dict get $taps $boundary]
        } else {
            set b ${name}_$boundary
        }
        lappend out "X${name}_$i $a $b VSS $device w=$w l=$l b=0"
        set a $b
    }
}

proc cabin::netlist::cap {lines name plus minus size} {
    upvar $lines out
    set w [um [dict get $size w_um]]
    set l [um [dict get $size l_um]]
    lappend out "X$name $plus $minus [dict get $size device] w=$w l=$l"
}

# A section that names one of MODELS and gives it a positive width and length
proc cabin::netlist::sized {design path models} {
    set where [join $path .]
    if {![dict exists $design {*}$path device]} {
        error "design: $where.device: missing" {} {CABIN DESIGN}
    }
    set device [dict get $design {*}$path device]
    if {$device ni $models} {
        error "design: $where.device: '$device' is not [join $models { or }]" {} {CABIN DESIGN}
    }
    foreach key {w_um l_um} {
        if {![dict exists $design {*}$path $key]} {
            error "design: $where.$key: missing" {} {CABIN DESIGN}
        }
        set value [cabin::number [dict get $design {*}$path $key]]
        if {$value eq "" || !($value > 0)} {
            error "design: $where.$key: must be a positive size, not '[dict get $design {*}$path $key]'" \
                {} {CABIN DESIGN}
        }
    }
}

# A design with a cascode section has the cascoded mirror, its bias branch and the start-up that
# senses VREF. Without one it is the first block's netlist: a simple mirror and a start-up that
# senses node A.
proc cabin::netlist::check {design} {
    set required {
        {hbt N} {hbt K} {hbt M1} {hbt M3} {resistor r1_units} {resistor r2_units}
        {mirror p0_units} {mirror tail_units} {pair units} {load units} {second units}
        {mirror fingers} {pair fingers} {load fingers} {second fingers}
    }
    set optional {{startup pullup fingers} {startup sense fingers} {startup pulldown fingers} {startup charge fingers}}
    if {[dict exists $design bypass]} {
        lappend required {bypass tap_units} {bypass count}
    }
    set cascoded [dict exists $design cascode]
    if {$cascoded} {
        lappend required {cascode fingers}
        lappend optional {bias sink fingers}
    }
    foreach path [concat $required $optional] {
        if {![dict exists $design {*}$path]} {
            if {$path in $optional} {
                continue
            }
            error "design: [join $path .]: missing" {} {CABIN DESIGN}
        }
        set value [dict get $design {*}$path]
        if {![string is integer -strict $value] || $value < 1} {
            error "design: [join $path .]: must be a whole count of at least 1, not '$value'" {} {CABIN DESIGN}
        }
    }
    if {[dict exists $design bypass]} {
        set tap [dict get $design bypass tap_units]
        set units [dict get $design resistor r2_units]
        if {$tap >= $units} {
            error "design: bypass.tap_units: $tap must lie inside R2's $units units" {} {CABIN DESIGN}
        }
        set device [expr {[dict exists $design bypass device] ? [dict get $design bypass device] : ""}]
        if {$device ni {npn13G2 sg13_hv_nmos}} {
            error "design: bypass.device: '$device' is neither npn13G2 nor sg13_hv_nmos" {} {CABIN DESIGN}
        }
        if {$device eq "sg13_hv_nmos"} {
            foreach key {w_um l_um} {
                if {![dict exists $design bypass $key]
                        || ![string is double -strict [dict get $design bypass $key]]
                        || !([dict get $design bypass $key] > 0)} {
                    error "design: bypass.$key: a positive size is needed for the nFET" {} {CABIN DESIGN}
                }
            }
        }
    }

    # cascodes and their bias
    if {$cascoded} {
        sized $design cascode sg13_hv_pmos
        sized $design {bias sink} sg13_hv_nmos
        sized $design {startup charge} sg13_hv_nmos
        if {![dict exists $design cascode tail_units]} {
            error "design: cascode.tail_units: missing" {} {CABIN DESIGN}
        }
        set tail [dict get $design cascode tail_units]
        set units [dict get $design mirror tail_units]
        if {![string is integer -strict $tail] || ($tail != 0 && $tail != $units)} {
            error "design: cascode.tail_units: must be 0 or the tail's $units units, not '$tail'" {} {CABIN DESIGN}
        }
    } elseif {[dict exists $design bias]} {
        error "design: bias: there is no cascode section for it to bias" {} {CABIN DESIGN}
    }

    # compensation
    if {![dict exists $design compensation] || [dict size [dict get $design compensation]] == 0} {
        error "design: compensation: needs at least one of output, supply and miller" {} {CABIN DESIGN}
    }
    foreach key [dict keys [dict get $design compensation]] {
        if {$key ni {output supply miller}} {
            error "design: compensation.$key: unknown, only output, supply and miller are built" {} {CABIN DESIGN}
        }
        sized $design [list compensation $key] cap_cmim
    }
}

proc cabin::netlist::bandgap {design} {
    check $design
    set hbt [dict get $design hbt]
    set m1 [dict get $hbt M1]
    set m2 [expr {[dict get $hbt N] * $m1}]
    set m3 [dict get $hbt M3]
    set k [dict get $hbt K]
    set mirror [dict get $design mirror]
    set resistor [dict get $design resistor]
    set startup [dict get $design startup]

    set out {}
    lappend out "* bandgap: generated by bin/cabin netlist from the design JSON, do not edit"
    lappend out ".subckt bandgap VDD VSS VREF"

    lappend out "* mirror legs"
    set p0 [dict get $mirror p0_units]
    set tail [dict get $mirror tail_units]
    if {[dict exists $design cascode]} {
        set cascode [dict get $design cascode]
        # P0 stays a plain diode, so its VSD is VSG; PB, a copy of a mirror unit, sets the legs' VSD
        # to the same VSG under their cascodes
        mos out P0 $p0 PG PG VDD VDD $mirror
        mos out P1 $k HA PG VDD VDD $mirror
        mos out P1C $k A PC HA VDD $cascode
        mos out P2 1 HB PG VDD VDD $mirror
        mos out P2C 1 B PC HB VDD $cascode
        mos out P3 1 HC PG VDD VDD $mirror
        mos out P3C 1 VREF PC HC VDD $cascode
        if {[dict get $cascode tail_units] > 0} {
            mos out P4 $tail HT PG VDD VDD $mirror
            mos out P4C $tail TAIL PC HT VDD $cascode
        } else {
            mos out P4 $tail TAIL PG VDD VDD $mirror
        }

        # one unit current of its own leg, so the bias stays off the amplifier's nodes
        lappend out "* cascode bias"
        mos out P5 1 NS PG VDD VDD $mirror
        mos out N5 1 NS NS VSS VSS [dict get $design bias sink]
        mos out NC 1 PC NS VSS VSS [dict get $design bias sink]
        # PD repeats a cascode unit with its body on VDD, so the cascodes' body effect drops out
        mos out PB 1 PM PM VDD VDD $mirror
        mos out PD 1 PC PC PM VDD $cascode
    } else {
        mos out P0 $p0 PG PG VDD VDD $mirror
        mos out P1 $k A PG VDD VDD $mirror
        mos out P2 1 B PG VDD VDD $mirror
        mos out P3 1 VREF PG VDD VDD $mirror
        mos out P4 $tail TAIL PG VDD VDD $mirror
    }

    lappend out "* core"
    hbt out Q1 $m1 A
    chain out R1 [dict get $resistor r1_units] B QB $resistor
    hbt out Q2 $m2 QB
    set units [dict get $resistor r2_units]
    if {[dict exists $design bypass]} {
        # the tap sits tap_units above node C, on a unit boundary
        set bypass [dict get $design bypass]
        set taps [dict create [expr {$units - [dict get $bypass tap_units]}] TAP]
    } else {
        set taps {}
    }
    chain out R2 $units VREF C $resistor $taps
    hbt out Q3 $m3 C
    if {[dict exists $design bypass]} {
        lappend out "* bypass"
        if {[dict get $bypass device] eq "npn13G2"} {
            for {set i 0} {$i < [dict get $bypass count]} {incr i} {
                lappend out "XQ4_$i VREF TAP C VSS npn13G2 Nx=1"
            }
        } else {
            mos out M4 [dict get $bypass count] VREF TAP C VSS [dict merge $bypass {fingers 1}]
        }
    }

    lappend out "* error amplifier"
    set pairs [dict get $design pair units]
    mos out MA $pairs D1 A TAIL VDD [dict get $design pair]
    mos out MB $pairs O1 B TAIL VDD [dict get $design pair]
    set loads [dict get $design load units]
    mos out NA $loads D1 D1 VSS VSS [dict get $design load]
    mos out NB $loads O1 D1 VSS VSS [dict get $design load]
    mos out N2 [dict get $design second units] PG O1 VSS VSS [dict get $design second]

    # With the cascoded mirror the start-up senses VREF, which stays near 0.1 V in the
    # zero-current state, rather than node A, whose VBE is high at a few percent of the leg
    # current in the cold. It pulls PG and PC down and charges O1, so the large capacitor there
    # does not hold N2 off.
    lappend out "* start-up"
    mos out S1 1 X VSS VDD VDD [dict get $startup pullup]
    if {[dict exists $design cascode]} {
        mos out S2 1 X VREF VSS VSS [dict get $startup sense]
        mos out S3 1 PG X VSS VSS [dict get $startup pulldown]
        mos out S4 1 PC X VSS VSS [dict get $startup pulldown]
        mos out S7 1 VDD X O1 VSS [dict get $startup charge]
    } else {
        mos out S2 1 X A VSS VSS [dict get $startup sense]
        mos out S3 1 PG X VSS VSS [dict get $startup pulldown]
    }

    lappend out "* compensation"
    foreach {key name plus minus} {miller CM O1 PG supply CS VDD PG output CO O1 VSS} {
        if {[dict exists $design compensation $key]} {
            cap out $name $plus $minus [dict get $design compensation $key]
        }
    }

    lappend out ".ends bandgap"
    return [join $out \n]\n
}

proc cabin::netlist::read_design {path} {
    if {![file readable $path]} {
        error "$path: cannot read the design" {} {CABIN DESIGN}
    }
    if {[catch {json::json2dict [cabin::slurp $path]} design]} {
        error "$path: not JSON: $design" {} {CABIN DESIGN}
    }
    return $design
}

proc cabin::netlist::write {design_path out_dir} {
    set text [bandgap [read_design $design_path]]
    file mkdir $out_dir
    set target [file join $out_dir bandgap.spice]
    return [cabin::replace $target $text]
}

proc cabin::netlist::main {argv} {
    set options [cabin::options netlist $argv [dict create \
        -design [file join $::cabin::root build design bandgap.json] \
        -out [file join $::cabin::root cells]]]
    puts [write [dict get $options -design] [dict get $options -out]]
}
