# Monte Carlo sigma of VREF split by device group, against the sizing's terms

package require json::write

namespace eval cabin::matching {
    # Kit sections of each group, as corner keys for cabin::corners::libraries. The
    # capacitors carry no current at the operating point, so cap_typ stays on throughout.
    variable groups {
        hbt      {process tt          res typ          cap typ hbt typ_mismatch}
        mos      {process tt_mismatch res typ          cap typ hbt typ}
        resistor {process tt          res typ_mismatch cap typ hbt typ}
        all      {process tt_mismatch res typ_mismatch cap typ hbt typ_mismatch}
        fast_hot {process ff_mismatch res bcs_mismatch cap bcs hbt bcs_mismatch temp 125 vdd 3.6}
    }
    variable labels {hbt HBT mos MOS resistor resistors all "all together" fast_hot "all, fast_hot"}

    # Sizing key of each group's term: the HBT and resistor terms and the amplifier sizing's
    # MOS terms by hand
    variable terms {hbt {hbt_sigma_mv} mos {amplifier terms_mv mos} resistor {resistor_sigma_mv}}

    variable temp_c 27
    variable vdd_v 3.3
    variable seeds 200
}

proc cabin::matching::fail {message} {
    throw {CABIN MATCHING} $message
}

# Sizing terms of the design in mV
proc cabin::matching::read_terms {path} {
    variable terms
    set design [cabin::netlist::read_design $path]
    set result {}
    dict for {group key} $terms {
        set name [join [concat sizing $key] .]
        if {![dict exists $design sizing {*}$key]} {
            fail "$path: no $name; cabin size writes it"
        }
        set value [cabin::number [dict get $design sizing {*}$key]]
        if {$value eq "" || $value < 0} {
            fail "$path: $name is not a sigma in mV ([dict get $design sizing {*}$key])"
        }
        if {!($value > 0)} {
            fail "$path: $name is zero"
        }
        dict set result $group $value
    }
    return $result
}

# Every .lib line must name a section its kit file has, before hundreds of runs fail on it
proc cabin::matching::check_sections {lines} {
    set texts {}
    foreach line $lines {
        if {![regexp {^\.lib\s+(\S+)\s+(\S+)$} $line -> path section]} {
            fail "cannot read the library line '$line'"
        }
        if {![dict exists $texts $path]} {
            if {![file isfile $path]} {
                fail "$path: no such kit file"
            }
            dict set texts $path [cabin::slurp $path]
        }
        if {![regexp -nocase -line "^\\.lib\\s+[string map {. \\.} $section]\\s*$" \
                [dict get $texts $path]]} {
            fail "$path: no section $section"
        }
    }
}

proc cabin::matching::deck {group seed netlist body} {
    variable groups
    variable temp_c
    variable vdd_v
    set corner [dict merge [dict create temp $temp_c vdd $vdd_v] [dict get $groups $group]]
    return [cabin::ngspice::deck $corner $netlist $body \
        "* mc bench on [file tail $netlist], $group mismatch, seed $seed" $seed]
}

proc cabin::matching::vref {result folder} {
    try {
        return [lindex [cabin::ngspice::figures $result vref_mv] 0]
    } trap {CABIN NGSPICE} {message} {
        fail "$folder: $message"
    }
}

# VREF in mV of each seed, a list for each group
proc cabin::matching::measure {names seeds netlist body root} {
    set jobs {}
    foreach group $names {
        foreach seed $seeds {
            lappend jobs [list matching_${group}_$seed [deck $group $seed $netlist $body]]
        }
    }
    set results [cabin::ngspice::run_many $jobs -root $root]

    set vrefs {}
    foreach group $names {
        foreach seed $seeds {
            set name matching_${group}_$seed
            dict lappend vrefs $group [vref [dict get $results $name] \
                [cabin::ngspice::folder $name $root]]
        }
    }
    return $vrefs
}

# Mean, range, sigma and standard error of a group's VREF samples
proc cabin::matching::statistics {group vrefs} {
    lassign [cabin::fit::sigma $vrefs] mean sigma error
    set lowest [tcl::mathfunc::min {*}$vrefs]
    set highest [tcl::mathfunc::max {*}$vrefs]

    # Equal samples mean that the group's mismatch section moved no device in this netlist
    if {$lowest == $highest} {
        fail "$group: VREF is $lowest mV for every seed, so the mismatch section changed nothing"
    }
    return [dict create seeds [llength $vrefs] mean_mv $mean lowest_mv $lowest \
        highest_mv $highest sigma_mv $sigma stderr_mv $error]
}

# Sum in quadrature of {sigma error} pairs, with its standard error to first order
proc cabin::matching::quadrature {pairs} {
    set squares 0.0
    set spread 0.0
    foreach pair $pairs {
        lassign $pair sigma error
        set squares [expr {$squares + $sigma ** 2}]
        set spread [expr {$spread + ($sigma * $error) ** 2}]
    }
    set sum [expr {sqrt($squares)}]
    if {!($sum > 0)} {
        fail "quadrature sum of zero sigmas"
    }
    return [list $sum [expr {sqrt($spread) / $sum}]]
}

proc cabin::matching::run {args} {
    variable groups
    variable seeds
    variable temp_c
    variable vdd_v
    set options [cabin::options matching $args [dict create \
        -netlist [file join $::cabin::root build signoff bandgap netlists bandgap.spice] \
        -design [file join $::cabin::root build design bandgap.json] \
        -seeds $seeds \
        -root $::cabin::root]]
    set netlist [dict get $options -netlist]
    set count [dict get $options -seeds]

    # Inputs before any run
    if {![regexp {^[0-9]+$} $count] || [scan $count %d] < 3} {
        fail "-seeds $count: give a whole number of at least 3"
    }
    set count [scan $count %d]
    if {![file isfile $netlist]} {
        fail "$netlist: no netlist; signoff run signoff/bandgap.toml --only drc,lvs,pex extracts it"
    }
    set predicted [read_terms [dict get $options -design]]
    dict for {group corner} $groups {
        check_sections [cabin::corners::libraries $corner]
    }
    set body [cabin::proof::bench_body [file join $::cabin::root benches mc.sp]]

    # Runs
    set numbers {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend numbers $seed
    }
    set vrefs [measure [dict keys $groups] $numbers $netlist $body [dict get $options -root]]

    # Groups against their terms
    set rows {}
    set pairs {}
    foreach group [dict keys $groups] {
        set sections [lmap line [cabin::corners::libraries [dict get $groups $group]] {
            lindex $line end
        }]
        set row [dict merge [dict create group $group sections $sections] \
            [statistics $group [dict get $vrefs $group]]]
        if {$group eq "all"} {
            lassign [quadrature [lmap term [dict values $predicted] {list $term 0}]] budget
            dict set row term_mv $budget
            dict set row term predicted
            set together [dict get $row sigma_mv]
        } elseif {$group eq "fast_hot"} {
            dict set row term_mv 0
            dict set row term "none"
        } else {
            dict set row term_mv [dict get $predicted $group]
            dict set row term predicted
            lappend pairs [list [dict get $row sigma_mv] [dict get $row stderr_mv]]
        }
        if {[dict get $row term_mv] > 0} {
            dict set row ratio [expr {[dict get $row sigma_mv] / [dict get $row term_mv]}]
        } else {
            dict set row ratio ""
        }
        dict set row vref_mv [dict get $vrefs $group]
        lappend rows $row
    }
    lassign [quadrature $pairs] sum sum_error
    return [dict create netlist $netlist design [dict get $options -design] temp_c $temp_c \
        vdd_v $vdd_v first_seed 1 seeds $count rows $rows \
        quadrature_mv $sum quadrature_stderr_mv $sum_error \
        all_to_quadrature [expr {$together / $sum}]]
}

proc cabin::matching::text {result} {
    variable labels
    set lines {}
    lappend lines [format "VREF sigma by device group, mc bench at %s C and %s V, seeds 1 to %d" \
        [dict get $result temp_c] [dict get $result vdd_v] [dict get $result seeds]]
    lappend lines "  netlist [dict get $result netlist]" "  design  [dict get $result design]"
    lappend lines [format "  %-12s %5s %11s %23s %20s %-19s %5s" group seeds "mean VREF" \
        "lowest to highest" "sigma (std error)" "  term" ratio]
    foreach row [dict get $result rows] {
        set ratio -
        if {[dict get $row ratio] ne ""} {
            set ratio [format %.2f [dict get $row ratio]]
        }
        lappend lines [format "  %-12s %5d %8.2f mV %8.2f to %8.2f mV %6.3f mV (%5.3f mV) %6.3f mV %-9s %5s" \
            [dict get $labels [dict get $row group]] [dict get $row seeds] [dict get $row mean_mv] \
            [dict get $row lowest_mv] [dict get $row highest_mv] [dict get $row sigma_mv] \
            [dict get $row stderr_mv] [dict get $row term_mv] [dict get $row term] \
            $ratio]
        if {[dict get $row group] eq "all"} {
            set all $row
        }
    }
    lappend lines [format "  HBT, MOS and resistors in quadrature %.3f mV (%.3f mV) against %.3f mV (%.3f mV)\
        all together, ratio %.2f" [dict get $result quadrature_mv] [dict get $result quadrature_stderr_mv] \
        [dict get $all sigma_mv] [dict get $all stderr_mv] [dict get $result all_to_quadrature]]
    lappend lines "  The MOS term is the amplifier sizing's, by hand from our Pelgrom constants. The fast_hot row"
    lappend lines "  runs every group's mismatch at ff, bcs, 125 C and 3.6 V, and has no term of its own."
    return [join $lines \n]
}

proc cabin::matching::json {result} {
    set rows {}
    foreach row [dict get $result rows] {
        set members {}
        dict for {key value} $row {
            switch -- $key {
                sections {
                    set value [json::write array {*}[lmap section $value {json::write string $section}]]
                }
                vref_mv {
                    set value [json::write array {*}$value]
                }
                ratio {
                    set value [expr {$value eq "" ? "null" : $value}]
                }
                default {
                    set value [cabin::fit::json_value $value]
                }
            }
            lappend members $key $value
        }
        lappend rows [json::write object {*}$members]
    }
    set members {}
    dict for {key value} $result {
        if {$key eq "rows"} {
            lappend members groups [json::write array {*}$rows]
        } else {
            lappend members $key [cabin::fit::json_value $value]
        }
    }
    return [json::write object {*}$members]
}

proc cabin::matching::main {argv} {
    set out [file join $::cabin::root build matching]
    set start [clock milliseconds]
    set result [run {*}$argv]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts [text $result]
    set runs [expr {[llength [dict get $result rows]] * [dict get $result seeds]}]
    puts [format "  %d runs in %.0f s" $runs $seconds]
    file mkdir $out
    puts [cabin::replace [file join $out split.json] [json $result]\n]
}
