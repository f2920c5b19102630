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

# A design names the devices of every role. The legs, the amplifier's tail and both bias
# branches hang on PG, which the folded cascode drives directly.
proc cabin::netlist::check {design} {
    set counts {
        {hbt N} {hbt K} {hbt M1} {hbt M3} {resistor r1_units} {resistor r2_units}
        {mirror tail_units} {mirror bias_units} {pair units} {sink units}
    }
    if {[dict exists $design bypass]} {
        lappend counts {bypass tap_units} {bypass count}
    }
    foreach path $counts {
        if {![dict exists $design {*}$path]} {
            error "design: [join $path .]: missing" {} {CABIN DESIGN}
        }
        set value [dict get $design {*}$path]
        if {![string is integer -strict $value] || $value < 1} {
            error "design: [join $path .]: must be a whole count of at least 1, not '$value'" {} {CABIN DESIGN}
        }
    }
    foreach {path models} {
        mirror sg13_hv_pmos cascode sg13_hv_pmos pair sg13_hv_pmos load sg13_hv_pmos
        load_cascode sg13_hv_pmos sink sg13_hv_nmos fold sg13_hv_nmos
        {bias pc} sg13_hv_pmos {bias ncas} sg13_hv_nmos
        {startup pullup} sg13_hv_pmos {startup sense} sg13_hv_nmos {startup pulldown} sg13_hv_nmos
    } {
        sized $design $path $models
        if {[dict exists $design {*}$path fingers]} {
            set value [dict get $design {*}$path fingers]
            if {![string is integer -strict $value] || $value < 1} {
                error "design: [join $path .].fingers: must be a whole count of at least 1, not '$value'" \
                    {} {CABIN DESIGN}
            }
        }
    }
    set body [expr {[dict exists $design pair body] ? [dict get $design pair body] : ""}]
    if {$body ni {TAIL VDD}} {
        error "design: pair.body: '$body' is neither TAIL nor VDD" {} {CABIN DESIGN}
    }
    set input [expr {[dict exists $design pair diode_input] ? [dict get $design pair diode_input] : ""}]
    if {$input ni {A B}} {
        error "design: pair.diode_input: '$input' is neither A nor B" {} {CABIN DESIGN}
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

    # compensation
    if {![dict exists $design compensation] || [dict size [dict get $design compensation]] == 0} {
        error "design: compensation: needs the supply capacitor" {} {CABIN DESIGN}
    }
    foreach key [dict keys [dict get $design compensation]] {
        if {$key ne "supply"} {
            error "design: compensation.$key: unknown, only supply (VDD to PG) is built" {} {CABIN DESIGN}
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
    set cascode [dict get $design cascode]
    set resistor [dict get $design resistor]
    set startup [dict get $design startup]
    set tail [dict get $mirror tail_units]
    set bias [dict get $mirror bias_units]

    set out {}
    lappend out "* bandgap: generated by bin/cabin netlist from the design JSON, do not edit"
    lappend out ".subckt bandgap VDD VSS VREF"

    lappend out "* mirror legs and tail"
    foreach {name units head drain} [list P1 $k HA A P2 1 HB B P3 1 HC VREF P4 $tail HT TAIL] {
        mos out $name $units $head PG VDD VDD $mirror
        mos out ${name}C $units $drain PC $head VDD $cascode
    }

    # P5 feeds the sinks' diode N5 and P6 the folding cascodes' diode NK; NC, a copy of N5,
    # draws the leg cascodes' bias through the diode PD
    lappend out "* bias"
    mos out P5 $bias NS PG VDD VDD $mirror
    mos out N5 $bias NS NS VSS VSS [dict get $design sink]
    mos out P6 $bias NCAS PG VDD VDD $mirror
    mos out NK 1 NCAS NCAS VSS VSS [dict get $design bias ncas]
    mos out NC $bias PC NS VSS VSS [dict get $design sink]
    mos out PD 1 PC PC VDD VDD [dict get $design bias pc]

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

    # The input on the load's diode side (FA) is the one whose rise must lift PG, which the
    # sizing derives from the core (cabin::amplifier::sign)
    lappend out "* folded-cascode error amplifier"
    set pair [dict get $design pair]
    set body [dict get $pair body]
    set pairs [dict get $pair units]
    if {[dict get $pair diode_input] eq "B"} {
        mos out MB $pairs FA B TAIL $body $pair
        mos out MA $pairs FB A TAIL $body $pair
    } else {
        mos out MA $pairs FA A TAIL $body $pair
        mos out MB $pairs FB B TAIL $body $pair
    }
    set sinks [dict get $design sink units]
    mos out NFA $sinks FA NS VSS VSS [dict get $design sink]
    mos out NFB $sinks FB NS VSS VSS [dict get $design sink]
    mos out NCA 1 XA NCAS FA VSS [dict get $design fold]
    mos out NCB 1 PG NCAS FB VSS [dict get $design fold]
    mos out LA 1 LHA XA VDD VDD [dict get $design load]
    mos out LAC 1 XA PC LHA VDD [dict get $design load_cascode]
    mos out LB 1 LHB XA VDD VDD [dict get $design load]
    mos out LBC 1 PG PC LHB VDD [dict get $design load_cascode]

    # S2 holds X low once node A carries current; in the zero-current state S1 lifts X and
    # S3 and S4 pull PG and the cascode line down
    lappend out "* start-up"
    mos out S1 1 X VSS VDD VDD [dict get $startup pullup]
    mos out S2 1 X A VSS VSS [dict get $startup sense]
    mos out S3 1 PG X VSS VSS [dict get $startup pulldown]
    mos out S4 1 PC X VSS VSS [dict get $startup pulldown]

    lappend out "* compensation"
    cap out CS VDD PG [dict get $design compensation supply]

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
