package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
package require json
cd $root
configure -tmpdir [file join $root build tests]

set scratch [makeDirectory startup]

proc failure {script} {
    try {
        uplevel 1 $script
    } on error {message options} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Loop-broken rewrite

proc rewrite {path {startup 1}} {
    cabin::startup::open_loop [cabin::slurp [file join tests cases $path]] $startup
}

proc line_of {netlist name} {
    lsearch -inline -regexp [split $netlist \n] "^$name "
}

test startup-rewrite-folded {every unit on PG moves to DRIVE, leg C's first unit is sensed, the rest stays} -body {
    set open [rewrite startup_folded.spice]
    set netlist [dict get $open netlist]
    list [dict get $open moved] [line_of $netlist XP3_0] [line_of $netlist XP4_0] \
        [line_of $netlist XP3C_0] [line_of $netlist XNCB_0] [line_of $netlist XLBC_0] \
        [line_of $netlist XS3_0] [line_of $netlist XCS] [lsearch -inline [split $netlist \n] .subckt*] \
        [lsearch -inline [split $netlist \n] VLEG_SENSE*]
} -result {{XP1_0 XP1_1 XP2_0 XP3_0 XP4_0 XP5_0 XP6_0}\
    {XP3_0 HC DRIVE LEG_SENSE VDD sg13_hv_pmos w=8u l=20u ng=1}\
    {XP4_0 HT DRIVE VDD VDD sg13_hv_pmos w=8u l=20u ng=1}\
    {XP3C_0 VREF PC HC VDD sg13_hv_pmos w=4u l=4u ng=1}\
    {XNCB_0 PG NCAS FB VSS sg13_hv_nmos w=4u l=4u ng=1}\
    {XLBC_0 PG PC LHB VDD sg13_hv_pmos w=4u l=4u ng=1}\
    {XS3_0 PG X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1} {XCS VDD PG cap_cmim w=40u l=40u}\
    {.subckt bandgap_open VDD VSS VREF DRIVE} {VLEG_SENSE VDD LEG_SENSE 0}}

test startup-rewrite-without {without the start-up S1 to S4 are left out and nothing else} -body {
    set with [split [dict get [rewrite startup_folded.spice 1] netlist] \n]
    set without [split [dict get [rewrite startup_folded.spice 0] netlist] \n]
    list [dict get [rewrite startup_folded.spice 0] removed] \
        [expr {[llength $with] - [llength $without]}] \
        [lsearch -all -inline -regexp $with {^XS[1-4]_}]
} -result {{XS1_0 XS2_0 XS3_0 XS4_0} 4 {{XS1_0 X VSS VDD VDD sg13_hv_pmos w=0.3u l=50u ng=1}\
    {XS2_0 X A VSS VSS sg13_hv_nmos w=10u l=1u ng=1} {XS3_0 PG X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1}\
    {XS4_0 PC X VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1}}}

test startup-rewrite-no-leg {a netlist with no PMOS on PG is refused} -body {
    failure {rewrite startup_no_leg.spice}
} -result {{CABIN STARTUP} {no PMOS has its gate on PG}}

test startup-rewrite-nmos {an NMOS gated by PG is refused, since the loop would stay closed} -body {
    set text [string map {{XNK_0 NCAS NCAS} {XNK_0 NCAS PG}} [cabin::slurp tests/cases/startup_folded.spice]]
    failure {cabin::startup::open_loop $text}
} -result {{CABIN STARTUP} {NMOS XNK_0 has its gate on PG, so the loop would stay closed through it}}

test startup-rewrite-no-s4 {removing a start-up device that is not there is refused} -body {
    set text [string map {XS4_0 XN4_0} [cabin::slurp tests/cases/startup_folded.spice]]
    list [llength [dict get [cabin::startup::open_loop $text 1] moved]] \
        [failure {cabin::startup::open_loop $text 0}]
} -result {7 {{CABIN STARTUP} {no S4 in the netlist to remove}}}

test startup-rewrite-no-sense {a netlist without leg C's first unit is refused} -body {
    set text [string map {XP3_0 XP7_0} [cabin::slurp tests/cases/startup_folded.spice]]
    failure {cabin::startup::open_loop $text}
} -result {{CABIN STARTUP} {no XP3_0 to sense the leg current in}}

test startup-rewrite-net-taken {a netlist that already has a net DRIVE is refused} -body {
    set text [string map {{XS1_0 X } {XS1_0 DRIVE }} [cabin::slurp tests/cases/startup_folded.spice]]
    failure {cabin::startup::open_loop $text}
} -result {{CABIN STARTUP} {net DRIVE is already used in the netlist}}

test startup-rewrite-no-cell {text without the bandgap cell is refused} -body {
    failure {cabin::startup::open_loop "* nothing\n.end\n"}
} -result {{CABIN STARTUP} {the netlist holds 0 bandgap cells, expected one}}

test startup-points {the driven source runs from 0 V to VDD in steps of at most 5 mV} -body {
    set values [cabin::startup::points 3.3]
    set steps [lmap a [lrange $values 0 end-1] b [lrange $values 1 end] {expr {$b - $a}}]
    list [llength $values] [lindex $values 0] [lindex $values end] \
        [expr {[tcl::mathfunc::max {*}$steps] <= 0.005 + 1e-12}] [llength [cabin::startup::points 2.7]]
} -result {661 0.0 3.3 1 541}

# Crossings on tables written here, in the layout of the bench: scale, drive, PG, A, leg

proc sweep {name drives differences {leg_of {}}} {
    set lines {}
    set index 0
    foreach drive $drives difference $differences {
        set pg [expr {$drive + $difference}]
        set leg [expr {$leg_of eq "" ? 1e-6 * (1 - $drive) : [lindex $leg_of $index]}]
        lappend lines [format "%.9e %.9e %.9e %.9e %.9e" $pg $drive $pg [expr {2 * $drive}] $leg]
        incr index
    }
    makeFile [join $lines \n] $name $::scratch
}

proc grid {count} {
    set drives {}
    for {set i 0} {$i < $count} {incr i} {
        lappend drives [expr {0.005 * $i}]
    }
    return $drives
}

proc equilibria {path vdd} {
    lmap crossing [cabin::startup::crossings [cabin::startup::read_sweep $path $vdd]] {
        list [format %.4f [dict get $crossing drive_v]] [format %.4f [dict get $crossing a_v]] \
            [dict get $crossing stable]
    }
}

test startup-crossing-one {one sign change, stable, interpolated between its two points} -body {
    set path [sweep one.txt [grid 10] {0.03 0.02 0.01 -0.01 -0.02 -0.03 -0.04 -0.05 -0.06 -0.07}]
    equilibria $path 0.045
} -result {{0.0125 0.0250 1}}

test startup-crossing-three {three sign changes, the middle one unstable} -body {
    set path [sweep three.txt [grid 10] {0.03 0.02 0.01 -0.01 -0.02 -0.01 0.01 0.02 0.01 -0.01}]
    equilibria $path 0.045
} -result {{0.0125 0.0250 1} {0.0275 0.0550 0} {0.0425 0.0850 1}}

test startup-crossing-slope {the slope of V(PG) against the driven gate decides stability} -body {
    set path [sweep slope.txt [grid 10] {0.03 0.02 0.01 -0.01 -0.02 -0.01 0.01 0.02 0.01 -0.01}]
    lmap crossing [cabin::startup::crossings [cabin::startup::read_sweep $path 0.045]] {
        format %.3f [dict get $crossing slope]
    }
} -result {-3.000 5.000 -3.000}

test startup-crossing-touch {a touch of zero that does not cross counts nothing} -body {
    set above [sweep touch_above.txt [grid 10] {0.03 0.02 0.01 0 0.01 0.02 0.01 0 -0 0.01}]
    set below [sweep touch_below.txt [grid 10] {0.03 0.02 0.01 -0.01 0 -0.01 -0.02 -0.03 -0.04 -0.05}]
    list [equilibria $above 0.045] [llength [equilibria $below 0.045]]
} -result {{} 1}

test startup-crossing-zero-point {a zero between opposite signs is one crossing at that point} -body {
    set path [sweep zero.txt [grid 10] {0.03 0.02 0.01 0 -0.01 -0.02 -0.03 -0.04 -0.05 -0.06}]
    equilibria $path 0.045
} -result {{0.0150 0.0300 1}}

test startup-sweep-garbled {a garbled line fails} -body {
    set path [sweep garbled.txt [grid 10] {0.03 0.02 0.01 -0.01 -0.02 -0.03 -0.04 -0.05 -0.06 -0.07}]
    set lines [split [cabin::slurp $path] \n]
    lset lines 4 [string map {e- x-} [lindex $lines 4]]
    makeFile [join $lines \n] garbled.txt $scratch
    lindex [failure {cabin::startup::read_sweep $path 0.045}] 0
} -result {CABIN STARTUP}

test startup-sweep-short {a sweep that stops short of VDD fails} -body {
    set path [sweep short.txt [grid 9] {0.03 0.02 0.01 -0.01 -0.02 -0.03 -0.04 -0.05 -0.06}]
    string match "*the sweep ends at 0.04 V, not at VDD 0.045 V" \
        [lindex [failure {cabin::startup::read_sweep $path 0.045}] 1]
} -result 1

test startup-sweep-late {a sweep that does not start at 0 V fails} -body {
    set path [sweep late.txt [lrange [grid 10] 1 end] {0.02 0.01 -0.01 -0.02 -0.03 -0.04 -0.05 -0.06 -0.07}]
    string match "*the sweep starts at 0.005 V, not at 0 V" \
        [lindex [failure {cabin::startup::read_sweep $path 0.045}] 1]
} -result 1

test startup-sweep-step {a step of 5.1 mV fails, one of 5 mV passes} -body {
    set drives {0 0.005 0.0101 0.015 0.02}
    set path [sweep step.txt $drives {0.02 0.01 -0.01 -0.02 -0.03}]
    lindex [failure {cabin::startup::read_sweep $path 0.02}] 0
} -result {CABIN STARTUP}

test startup-sweep-leg-rise {a leg current that rises with the driven gate marks a false point} -body {
    set legs {5e-6 4e-6 3e-6 2.5e-6 2e-6}
    set good [sweep leg_good.txt [grid 5] {0.02 0.01 -0.01 -0.02 -0.03} $legs]
    lset legs 3 [expr {3e-6 + 1.1e-12}]
    set bad [sweep leg_bad.txt [grid 5] {0.02 0.01 -0.01 -0.02 -0.03} $legs]
    list [llength [cabin::startup::read_sweep $good 0.02]] \
        [lindex [failure {cabin::startup::read_sweep $bad 0.02}] 0]
} -result {5 {CABIN STARTUP}}

test startup-sweep-rails {a node 0.1 V below VSS passes, one further out fails} -body {
    set good [sweep rail_good.txt [grid 5] {0.02 0.01 -0.01 -0.02 -0.12}]
    set bad [sweep rail_bad.txt [grid 5] {0.02 0.01 -0.01 -0.02 -0.1201}]
    list [llength [cabin::startup::read_sweep $good 0.02]] \
        [lindex [failure {cabin::startup::read_sweep $bad 0.02}] 0]
} -result {5 {CABIN STARTUP}}

test startup-sweep-missing {a run that wrote no table fails} -body {
    lindex [failure {cabin::startup::read_sweep [file join $scratch none.txt] 0.045}] 0
} -result {CABIN STARTUP}

test startup-separatrix {the first unstable crossing is the separatrix, none without one} -body {
    set three [sweep three.txt [grid 10] {0.03 0.02 0.01 -0.01 -0.02 -0.01 0.01 0.02 0.01 -0.01}]
    set one [sweep one.txt [grid 10] {0.03 0.02 0.01 -0.01 -0.02 -0.03 -0.04 -0.05 -0.06 -0.07}]
    set three [cabin::startup::crossings [cabin::startup::read_sweep $three 0.045]]
    set one [cabin::startup::crossings [cabin::startup::read_sweep $one 0.045]]
    list [format %.4f [dict get [cabin::startup::separatrix $three] a_v]] [cabin::startup::separatrix $one]
} -result {0.0550 {}}

# Start-up sizes on small tables of a smooth law, written here

proc write_tables {dir} {
    set header l_um,temp_c,vds_v,vgs_v,id_a,gm_s,gds_s,cgg_f,gm_id,gds_id,id_w,cgg_w
    set slope 1.3
    set lambda 0.05
    foreach {device process threshold k} {
        sg13_hv_nmos tt 0.6 2e-5 sg13_hv_nmos ss 0.7 1.6e-5 sg13_hv_nmos ff 0.5 2.4e-5
        sg13_hv_pmos tt 0.8 2e-7 sg13_hv_pmos ss 0.9 1.6e-7 sg13_hv_pmos ff 0.7 2.4e-7
    } {
        set lines [list $header]
        foreach l {8 32} {
            foreach temp {-40 27 125} {
                set ut [expr {8.617333e-5 * ($temp + 273.15)}]
                set vt [expr {$threshold - 1.5e-3 * ($temp - 27)}]
                set beta [expr {$k / $l * (($temp + 273.15) / 300.15) ** -1.5}]
                foreach vds {0.3 0.6 1.2 2.0} {
                    for {set i 0} {$i <= 30} {incr i} {
                        set vgs [expr {0.3 + 0.1 * $i}]
                        set x [expr {($vgs - $vt) / (2 * $slope * $ut)}]
                        set soft [expr {$x > 30 ? $x : log(1 + exp($x))}]
                        set id_w [expr {2 * $slope * $beta * $ut ** 2 * $soft ** 2 * (1 + $lambda * $vds)}]
                        set gm_id [expr {1 / (1 + exp(-$x)) / ($slope * $ut * $soft)}]
                        set gds_id [expr {$lambda / (1 + $lambda * $vds)}]
                        set id [expr {10 * $id_w}]
                        lappend lines [join [list $l $temp $vds [format %.2f $vgs] $id \
                            [expr {$gm_id * $id}] [expr {$gds_id * $id}] [expr {1e-14 * $l}] \
                            $gm_id $gds_id $id_w [expr {1e-15 * $l}]] ,]
                    }
                }
            }
        }
        makeFile [join $lines \n] mos_${device}_$process.csv $dir
    }
}

set tables_dir [makeDirectory tables $scratch]
write_tables $tables_dir
set tables [cabin::mos::tables $tables_dir]
set units {ff {125 4e-6}}
set lowest {v 0.55 process ff temp 125}
set base [cabin::startup::size $tables $units $lowest]
set sizes [dict filter $base key pullup sense pulldown]

proc passes {rules name} {
    lmap entry $rules {
        expr {[dict get $entry name] eq $name ? [dict get $entry pass] : [continue]}
    }
}

proc rules_with {args} {
    set values [dict create units $::units lowest $::lowest separatrix "" sizes $::sizes]
    foreach {key value} $args {
        dict set values $key $value
    }
    dict with values {
        return [cabin::startup::check $::tables $units $lowest $separatrix $sizes]
    }
}

proc current_of {part process temp vds vgs} {
    cabin::startup::device_current $::tables [dict get $::sizes $part] $process $temp $vds $vgs
}

test startup-size-base {each device at the longest table length and the narrowest width on the grid} -body {
    list [dict get $base pullup] [dict get $base sense] [dict get $base pulldown]
} -result {{device sg13_hv_pmos w_um 0.3 l_um 32} {device sg13_hv_nmos w_um 13.55 l_um 32}\
    {device sg13_hv_nmos w_um 0.3 l_um 32}}

test startup-size-lines {every rule is printed with its figure} -body {
    lmap line [dict get $base lines] {lindex [split $line :] 0}
} -result {pullup_current sense_hold sense_trip pulldown_start pulldown_leakage}

test startup-size-narrow {the narrowest width that holds X: 13.50 um at 32 um would not} -body {
    set sense [dict get $sizes sense]
    set narrower [dict replace $sizes sense [dict replace $sense w_um 13.5]]
    list [passes [rules_with] sense_hold] [passes [rules_with sizes $narrower] sense_hold]
} -result {1 0}

test startup-rule-pullup {S1 at 3 % of the unit current passes, just above it fails} -body {
    set value [current_of pullup ff 125 3.6 3.6]
    set results {}
    foreach scale {1.000001 0.999999} {
        set trial [dict replace $units ff [dict replace [dict get $units ff] 125 \
            [expr {$value / 0.03 * $scale}]]]
        lappend results [passes [rules_with units $trial] pullup_current]
    }
    set results
} -result {1 0}

test startup-rule-hold {S2 at ten times S1's largest current passes, just below it fails} -body {
    lassign [cabin::startup::pullup_strongest $tables [dict get $sizes pullup]] strongest
    set per_um [expr {[current_of sense ff 125 0.3 0.55] / [dict get $sizes sense w_um]}]
    set results {}
    foreach scale {1.000001 0.999999} {
        set width [expr {10 * $strongest / $per_um * $scale}]
        set trial [dict replace $sizes sense [dict replace [dict get $sizes sense] w_um $width]]
        lappend results [passes [rules_with sizes $trial] sense_hold]
    }
    set results
} -result {1 0}

test startup-rule-trip {a trip point just above the separatrix passes, just below fails} -body {
    set trip [cabin::startup::trip_point $tables [dict get $sizes sense] 1.35 \
        [current_of pullup ff -40 1.35 2.7]]
    list [format %.3f $trip] [passes [rules_with separatrix [expr {$trip - 1e-6}]] sense_trip] \
        [passes [rules_with separatrix [expr {$trip + 1e-6}]] sense_trip] \
        [passes [rules_with] sense_trip]
} -result {0.560 1 0 1}

test startup-rule-trip-floor {a trip point below the table fails against any separatrix} -body {
    set strong [dict replace $sizes sense [dict replace [dict get $sizes sense] w_um 1e6]]
    list [passes [rules_with sizes $strong separatrix 0.2] sense_trip] \
        [passes [rules_with sizes $strong] sense_trip]
} -result {0 1}

# X at the hold ratio's bound, -kT/q ln(1 - 1/10) at 125 C
proc leakage_per_um {} {
    set x [expr {-8.617333e-5 * 398.15 * log(0.9)}]
    cabin::startup::off_current [dict get $::tables sg13_hv_nmos ff] 32 125 3.6 $x 1.0
}

test startup-off-current {below the table, ID falls at the table's gm/ID from its lowest VGS} -body {
    set table [dict get $tables sg13_hv_nmos ff]
    set low [cabin::startup::current $table 32 125 2.0 0.3 1.0]
    set gm_id [dict get [cabin::mos::at_vgs $table 32 125 2.0 0.3] gm_id]
    list [near [cabin::startup::off_current $table 32 125 2.0 0.2 1.0] \
            [expr {$low * exp(-0.1 * $gm_id)}] 1e-24] \
        [near [cabin::startup::off_current $table 32 125 2.0 0.3 1.0] $low 1e-24] \
        [failure {cabin::startup::off_current $table 32 125 2.0 0.31 1.0}] \
        [lindex [failure {cabin::startup::off_current $table 10 125 2.0 0.0 1.0}] 0]
} -match glob -result {1 1 {{CABIN STARTUP} {*: VGS 0.31 V is above the table's lowest, 0.3 V}} {CABIN STARTUP}}

test startup-rule-leakage {S3 just under 0.3 nA into PG passes, just past it fails} -body {
    set results {}
    foreach scale {0.999999 1.000001} {
        set width [expr {0.3e-9 / [leakage_per_um] * $scale}]
        set trial [dict replace $sizes pulldown [dict replace [dict get $sizes pulldown] w_um $width]]
        lappend results [passes [rules_with sizes $trial] pulldown_leakage]
    }
    set results
} -result {1 0}

# ngspice gave 1.0 pA for S3 at 0.3/10 um (ff, 125 C, X at 3.6 mV); the tables hold 8 um and
# 16 um, and the shorter one bounds it from above
test startup-leakage-between {a length between the table's is taken at the next shorter one} -body {
    set real [cabin::mos::tables build/char]
    set ten [lindex [cabin::startup::leakage $real {device sg13_hv_nmos w_um 0.3 l_um 10}] 0]
    set eight [lindex [cabin::startup::leakage $real {device sg13_hv_nmos w_um 0.3 l_um 8}] 0]
    set sixteen [lindex [cabin::startup::leakage $real {device sg13_hv_nmos w_um 0.3 l_um 16}] 0]
    list [expr {$ten == $eight}] [expr {$sixteen < $ten}] [expr {$ten > 1.0e-12 && $ten < 3.0e-12}]
} -result {1 1 1}

test startup-leakage-too-short {a length below the table's shortest fails} -body {
    set real [cabin::mos::tables build/char]
    lindex [failure {cabin::startup::leakage $real {device sg13_hv_nmos w_um 0.3 l_um 0.4}}] 0
} -result {CABIN STARTUP}

test startup-rule-leakage-text {the leakage line gives the current and its cost in VREF, 0.14 mV a nA} -body {
    set width [expr {0.25e-9 / [leakage_per_um]}]
    set trial [dict replace $sizes pulldown [dict replace [dict get $sizes pulldown] w_um $width]]
    set line [lsearch -inline [lmap entry [rules_with sizes $trial] {dict get $entry text}] pulldown_leakage*]
    regexp {X at (\S+) mV and PG at 3.6 V: 250 pA, to stay below 300 pA, about (\S+) mV of VREF$} $line -> x vref
    list $x $vref
} -result {3.6 0.035}

test startup-rule-start-pullup {S1 must hold X up against S2's current with A near VSS} -body {
    set leak [current_of sense ss -40 2.4 0.3]
    set per_um [expr {[current_of pullup ss -40 0.3 2.7] / 0.3}]
    set results {}
    foreach scale {1.000001 0.999999} {
        set trial [dict replace $sizes pullup [dict replace [dict get $sizes pullup] \
            w_um [expr {$leak / $per_um * $scale}]]]
        lappend results [passes [rules_with sizes $trial] pulldown_start]
    }
    set results
} -result {1 0}

test startup-strongest-order {S1's largest current is found whichever corner holds it} -body {
    set swapped [makeDirectory swapped $scratch]
    foreach {from to} {ff ss ss ff tt tt} {
        file copy -force [file join $tables_dir mos_sg13_hv_pmos_$from.csv] \
            [file join $swapped mos_sg13_hv_pmos_$to.csv]
        file copy -force [file join $tables_dir mos_sg13_hv_nmos_$to.csv] $swapped
    }
    set other [cabin::mos::tables $swapped]
    set pullup [dict get $sizes pullup]
    lassign [cabin::startup::pullup_strongest $tables $pullup] first first_at
    lassign [cabin::startup::pullup_strongest $other $pullup] second second_at
    list $first_at $second_at [expr {$first == $second}]
} -result {{ff, -40 C} {ss, -40 C} 1}

test startup-current-between {50 C lies on the straight line between 27 C and 125 C} -body {
    set table [dict get $tables sg13_hv_nmos ff]
    set a [cabin::startup::current $table 32 27 1.2 1.5 1.0]
    set b [cabin::startup::current $table 32 125 1.2 1.5 1.0]
    near [cabin::startup::current $table 32 50 1.2 1.5 1.0] [expr {$a + ($b - $a) * 23 / 98.0}] 1e-18
} -result 1

test startup-current-extension {above the table, sqrt(ID) and gds/ID carry on in straight lines} -body {
    set table [dict get $tables sg13_hv_nmos ff]
    set top [cabin::startup::current $table 32 27 2.0 3.3 1.0]
    set below [cabin::startup::current $table 32 27 2.0 3.2 1.0]
    set root [expr {2 * sqrt($top) - sqrt($below)}]
    set gds_id [expr {0.05 / 1.1}]
    list [near [cabin::startup::current $table 32 27 2.0 3.4 1.0] [expr {$root ** 2}] 1e-18] \
        [near [cabin::startup::current $table 32 27 3.0 3.3 1.0] [expr {$top * (1 + $gds_id)}] 1e-18] \
        [lindex [failure {cabin::startup::current $table 32 27 2.0 3.81 1.0}] 0] \
        [lindex [failure {cabin::startup::current $table 32 150 2.0 1.0 1.0}] 0]
} -result {1 1 {CABIN STARTUP} {CABIN STARTUP}}

test startup-size-shorter {a width limit below the 32 um device's width takes the 8 um length} -body {
    set saved $cabin::startup::width_max
    set cabin::startup::width_max 13.5
    try {
        dict get [cabin::startup::size $tables $units $lowest] sense
    } finally {
        set cabin::startup::width_max $saved
    }
} -result {device sg13_hv_nmos w_um 3.4 l_um 8}

proc refusal {args} {
    set values [dict create units $::units lowest $::lowest separatrix ""]
    foreach {key value} $args {
        dict set values $key $value
    }
    dict with values {
        set result [failure {cabin::startup::size $::tables $units $lowest $separatrix}]
    }
    list [lindex $result 0] [lindex [split [lindex $result 1] \n] end]
}

test startup-refuse-pullup {S1 above its share of the unit current is refused by name} -body {
    set saved $cabin::startup::pullup_share
    set cabin::startup::pullup_share 0.001
    try {
        refusal
    } finally {
        set cabin::startup::pullup_share $saved
    }
} -result {{CABIN STARTUP} {start-up refused: no size of the tables up to 20.0 um wide meets pullup_current}}

test startup-refuse-hold {no S2 within the width limit is refused by name} -body {
    set saved $cabin::startup::width_max
    set cabin::startup::width_max 3.3
    try {
        refusal
    } finally {
        set cabin::startup::width_max $saved
    }
} -result {{CABIN STARTUP} {start-up refused: no size of the tables up to 3.3 um wide meets sense_hold}}

test startup-refuse-trip {a separatrix above every trip point is refused by name} -body {
    refusal separatrix 0.6
} -result {{CABIN STARTUP} {start-up refused: no size of the tables up to 20.0 um wide meets sense_trip}}

test startup-refuse-leakage {a leakage limit below the weakest S3 is refused by name} -body {
    set saved $cabin::startup::leakage_max
    set cabin::startup::leakage_max 1e-18
    try {
        refusal
    } finally {
        set cabin::startup::leakage_max $saved
    }
} -result {{CABIN STARTUP} {start-up refused: no size of the tables up to 20.0 um wide meets pulldown_leakage}}

test startup-input-missing {a missing unit current, V(A), its corner or table fails} -body {
    set other [dict replace $sizes pulldown {device sg13_lv_nmos w_um 0.3 l_um 32}]
    list [failure {cabin::startup::size $tables [dict remove $units ff] $lowest}] \
        [failure {cabin::startup::size $tables $units {process ff temp 125}}] \
        [failure {cabin::startup::check $tables $units {v 0.55 process ff} "" $sizes}] \
        [failure {cabin::startup::check $tables $units $lowest "" $other}]
} -result {{{CABIN STARTUP} {no leg unit current at ff, 125 C}}\
    {{CABIN STARTUP} {lowest V(A): no v}} {{CABIN STARTUP} {lowest V(A): no temp}}\
    {{CABIN STARTUP} {no table of sg13_lv_nmos at ss}}}

test startup-input-garbled {a garbled unit current, V(A) or table fails} -body {
    set broken [makeDirectory broken $scratch]
    foreach name [glob -tails -directory $tables_dir *.csv] {
        file copy -force [file join $tables_dir $name] $broken
    }
    set path [file join $broken mos_sg13_hv_nmos_ss.csv]
    set lines [split [cabin::slurp $path] \n]
    lset lines 5 [string map {, ,x} [lindex $lines 5]]
    makeFile [join $lines \n] mos_sg13_hv_nmos_ss.csv $broken
    list [failure {cabin::startup::size $tables [dict replace $units ff {125 4uA}] $lowest}] \
        [failure {cabin::startup::size $tables $units {v 0.55V process ff temp 125}}] \
        [lindex [failure {cabin::mos::tables $broken}] 0]
} -result {{{CABIN STARTUP} {leg unit current at ff, 125 C is '4uA', not a positive number}}\
    {{CABIN STARTUP} {lowest V(A): '0.55V' is not a number}} {CABIN MOS}}

# One study on the folded-cascode schematic at tt

set study [cabin::startup::study -design tests/cases/bandgap.folded.json -corners tt -out $scratch \
    -root $scratch -name startup_test]
puts [cabin::startup::study_text $study]

proc study_row {variant} {
    foreach row [dict get $::study rows] {
        if {[dict get $row startup] eq $variant} {
            return $row
        }
    }
    error "no row with start-up $variant"
}

test startup-study-tt {with the start-up the core has one equilibrium at tt, and it is stable} -body {
    set row [study_row with]
    list [dict get $row count] [dict get [lindex [dict get $row crossings] 0] stable]
} -result {1 1}

test startup-study-operating {the equilibrium lies where the core carries current} -body {
    set crossing [lindex [dict get [study_row with] crossings] 0]
    list [expr {[dict get $crossing a_v] > 0.6 && [dict get $crossing a_v] < 0.75}] \
        [expr {[dict get $crossing leg_a] > 1e-7 && [dict get $crossing leg_a] < 1e-5}]
} -result {1 1}

test startup-study-without {without the start-up the count is odd, since V(PG) starts above and ends below the driven gate} -body {
    expr {[dict get [study_row without] count] % 2}
} -result 1

test startup-study-json {the study's JSON holds both rows} -body {
    set data [json::json2dict [cabin::startup::study_json $study]]
    lmap row [dict get $data rows] {list [dict get $row corner] [dict get $row startup]}
} -result {{tt with} {tt without}}

cleanupTests
