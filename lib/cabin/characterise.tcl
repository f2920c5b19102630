# Device characterisation by our own ngspice sweeps

package require json::write

namespace eval cabin::characterise {
    # Instance currents of the unit npn13G2 sweeps: 1.25 nA to 10.24 uA in steps of two, so
    # that every power-of-two ratio N K has pairs and Q2 of a large array stays inside the table.
    variable currents {}
    for {set k 0} {$k < 14} {incr k} {
        lappend currents [expr {1.25e-9 * 2 ** $k}]
    }
    unset k

    variable hbt_corners {typ bcs wcs}
    variable res_corners {typ bcs wcs}
    variable mos_corners {tt ss ff sf fs}
    variable resistor_units {{rppd 0.5 20} {rppd 1 15.5} {rhigh 0.5 20} {rhigh 1 15.5}}
    variable matching_units {{0.5 20} {1 15.5}}
    variable matching_current 100e-9
    variable seeds 300
    variable first_seed 1

    # Bypass candidates in split bypass
    variable bypass_vce {0.2 0.4 0.6 0.8 1.0 1.2}
    variable bypass_vbe {0.1 0.65 0.005}
    variable bypass_nmos {w_um 10 l_um 1}
    variable bypass_vds {0.2 0.4 0.6 0.9 1.2}
    variable bypass_vsb {0.3 0.4 0.5 0.6 0.7 0.8}
    variable bypass_vgs {0 0.8 0.005}
    variable bypass_step_c 5

    # gm/ID tables of the hv MOS devices
    variable gm_id_corners {tt ss ff}
    variable gm_id_lengths {0.5 1 2 4 8 16 20 32}
    variable gm_id_width 10
    variable gm_id_vds {0.3 0.6 1.2 2.0}
    variable gm_id_vgs {0 3.3 0.01}

    # The tables start at VGS 0.3 V. Below that the off-state leakage sets ID, and on the pFET
    # it falls as VSG rises (gm stays negative up to 0.23 V at ff and -40 C).
    variable gm_id_floor 0.3

    # MOS pairs for the Pelgrom constants, W and L in um. The pair is diode-connected at a
    # current where gm/ID is near the first value, then held at the VGS where it is near the second.
    variable pair_sizes {{2 2} {4 16} {10 40}}
    variable pair_gm_id {5 2}

    variable headers {
        hbt {current_a temp_c vbe_v ic_a ib_a isub_a dtemp_k}
        resistor {device w_um l_um temp_c r_ohm}
        matching {seed vbe_v}
        bypass_npn {vce_v temp_c vbe_v ic_a ib_a isub_a}
        bypass_nmos {vds_v vsb_v temp_c vgs_v id_a}
        mos {l_um temp_c vds_v vgs_v id_a gm_s gds_s cgg_f gm_id gds_id id_w cgg_w}
        mos_matching {seed device w_um l_um id_a gm_id_diode dvgs_v vgs_v gm_id_fixed did_rel
            dvt_v dbeta_rel}
    }
}

proc cabin::characterise::fail {message} {
    throw {CABIN CHAR} $message
}

# Steps of a sweep from START to STOP, as ngspice takes them
proc cabin::characterise::steps {start stop step} {
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        lappend values [expr {$start + $i * $step}]
    }
    return $values
}

proc cabin::characterise::temperatures {spec {step 1}} {
    set low [dict get $spec temperature min_c]
    set high [dict get $spec temperature max_c]
    if {$low != round($low) || $high != round($high)} {
        fail "temperature range $low to $high C is not in whole degrees"
    }
    return [steps $low $high $step]
}

# Decks

proc cabin::characterise::hbt_deck {spec corner} {
    variable currents
    set hbt [dict get $spec devices hbt]
    set lines [list "* unit $hbt, diode-connected, at hbt $corner, one instance per current"]
    lappend lines ".lib cornerHBT.lib hbt_$corner"
    set index 0
    foreach current $currents {
        lappend lines "I$index 0 c$index dc $current"
        lappend lines "V${index}b c$index b$index 0"
        lappend lines "X$index c$index b$index e$index s$index $hbt Nx=1"
        lappend lines "V${index}e e$index 0 0"
        lappend lines "V${index}s s$index 0 0"
        incr index
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend lines "dc temp [dict get $spec temperature min_c] [dict get $spec temperature max_c] 1"
    for {set i 0} {$i < $index} {incr i} {
        lappend lines "let vbe = v(b$i)" "let ib = i(v${i}b)" "let ie = i(v${i}e)" \
            "let isub = i(v${i}s)" "let dtemp = v(x$i.t)" \
            "wrdata hbt_$i.txt vbe ib ie isub dtemp"
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

proc cabin::characterise::resistor_deck {spec corner} {
    variable resistor_units
    set lines [list "* unit resistors at res $corner, 0.1 V across each"]
    lappend lines ".lib cornerRES.lib res_$corner"
    set index 0
    foreach unit $resistor_units {
        lassign $unit device w l
        lappend lines "V$index r$index 0 0.1"
        lappend lines "X$index r$index 0 0 $device w=${w}u l=${l}u b=0"
        incr index
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames"
    lappend lines "dc temp [dict get $spec temperature min_c] [dict get $spec temperature max_c] 1"
    set names {}
    for {set i 0} {$i < $index} {incr i} {
        lappend lines "let r$i = -0.1 / i(v$i)"
        lappend names r$i
    }
    lappend lines "wrdata resistor.txt $names" .endc .end
    return [join $lines \n]\n
}

# One npn13G2 and one resistor unit of each size, with the mismatch sections on
proc cabin::characterise::matching_deck {spec seed} {
    variable matching_units
    variable matching_current
    set hbt [dict get $spec devices hbt]
    set resistor [dict get $spec devices resistor]
    set lines [list "* mismatch sample $seed: one $hbt and one $resistor of each unit size"]
    lappend lines ".lib cornerHBT.lib hbt_typ_mismatch" ".lib cornerRES.lib res_typ_mismatch"
    lappend lines ".option seed=$seed" ".temp [dict get $spec temperature nominal_c]"
    lappend lines "I1 0 c dc $matching_current" "XQ c c 0 0 $hbt Nx=1"
    set index 0
    foreach unit $matching_units {
        lassign $unit w l
        lappend lines "V$index r$index 0 0.1"
        lappend lines "XR$index r$index 0 0 $resistor w=${w}u l=${l}u b=0"
        incr index
    }
    lappend lines .control "set num_threads=1" op "let vbe = v(c)" {echo "vbe_v = $&vbe"}
    for {set i 0} {$i < $index} {incr i} {
        lappend lines "let r$i = -0.1 / i(v$i)" "echo \"r${i}_ohm = \$&r$i\""
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# npn13G2 bypass: collector on VREF, emitter on node C, base at the tap of R2
proc cabin::characterise::bypass_npn_deck {spec corner} {
    variable bypass_vce
    variable bypass_vbe
    variable bypass_step_c
    set hbt [dict get $spec devices hbt]
    set lines [list "* $hbt bypass candidate at hbt $corner: IC against VBE, VCE and temperature"]
    lappend lines ".lib cornerHBT.lib hbt_$corner"
    lappend lines "Vc c 0 0.4" "Vb b 0 0.3" "Ve e 0 0" "Vs s 0 0" "XQ c b e s $hbt Nx=1"
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "set appendwrite"
    lappend lines "foreach vce $bypass_vce" "alter vc dc = \$vce"

    # Temperature is the inner sweep: with VBE inner, the step from the top of one VBE
    # sweep to the bottom of the next lost convergence at VCE of 1 V and more.
    lappend lines "dc temp [dict get $spec temperature min_c] [dict get $spec temperature max_c]\
        $bypass_step_c vb $bypass_vbe"
    lappend lines "let ic = -i(vc)" "let ib = -i(vb)" "let isub = i(vs)" \
        "wrdata bypass.txt ic ib isub" end .endc .end
    return [join $lines \n]\n
}

# hv nFET bypass: drain on VREF, source on node C, gate at the tap, body on VSS
proc cabin::characterise::bypass_nmos_deck {spec corner} {
    variable bypass_nmos
    variable bypass_vds
    variable bypass_vsb
    variable bypass_vgs
    variable bypass_step_c
    set nmos [dict get $spec devices nmos]
    set w [dict get $bypass_nmos w_um]
    set l [dict get $bypass_nmos l_um]
    set lines [list "* $nmos bypass candidate, ${w}/${l} um, at mos $corner:\
        ID against VGS, VDS, VSB and temperature"]
    lappend lines ".lib cornerMOShv.lib mos_$corner"
    lappend lines "Vd d 0 0.4" "Vg g 0 0" "Vb b 0 0" "XM d g 0 b $nmos w=${w}u l=${l}u ng=1"
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "set appendwrite"
    lappend lines "foreach vds $bypass_vds" "alter vd dc = \$vds" \
        "foreach vbs [lmap v $bypass_vsb {expr {-$v}}]" "alter vb dc = \$vbs"
    lappend lines "dc temp [dict get $spec temperature min_c] [dict get $spec temperature max_c]\
        $bypass_step_c vg $bypass_vgs"
    lappend lines "let id = -i(vd)" "wrdata bypass.txt id" end end .endc .end
    return [join $lines \n]\n
}

# hv MOS devices, one of each length, W 10 um, bulk on source. The pFET has its source at
# ground and its drain and gate sources turned round, so that its sweeps run in VSD and VSG.
proc cabin::characterise::gm_id_deck {spec kind corner temp} {
    variable gm_id_lengths
    variable gm_id_width
    variable gm_id_vds
    variable gm_id_vgs
    set device [dict get $spec devices $kind]
    set inner n.x%d.n[string tolower $device]
    set lines [list "* $device at mos $corner and $temp C: ID, gm, gds and Cgg against VGS and VDS,\
        one device for each length"]
    lappend lines ".lib cornerMOShv.lib mos_$corner" ".temp $temp"
    if {$kind eq "nmos"} {
        lappend lines "Vd d 0 [lindex $gm_id_vds 0]" "Vg g 0 0"
    } else {
        lappend lines "Vd 0 d [lindex $gm_id_vds 0]" "Vg 0 g 0"
    }
    set index 0
    foreach l $gm_id_lengths {
        if {$kind eq "nmos"} {
            lappend lines "Vm$index d m$index 0"
        } else {
            lappend lines "Vm$index m$index d 0"
        }
        lappend lines "X$index m$index g 0 0 $device w=${gm_id_width}u l=${l}u ng=1"
        incr index
    }
    lappend lines .control "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "set appendwrite"
    for {set i 0} {$i < $index} {incr i} {
        set instance [format $inner $i]
        lappend lines "save i(vm$i) @$instance\[gm\] @$instance\[gds\] @$instance\[cgg\]"
    }
    lappend lines "foreach vds $gm_id_vds" "alter vd dc = \$vds" "dc vg $gm_id_vgs"
    for {set i 0} {$i < $index} {incr i} {
        set instance [format $inner $i]
        lappend lines "let id = i(vm$i)" "let gm = @$instance\[gm\]" "let gds = @$instance\[gds\]" \
            "let cgg = @$instance\[cgg\]" "wrdata mos_$i.txt id gm gds cgg"
    }
    lappend lines end .endc .end
    return [join $lines \n]\n
}

# Diode-connected pairs at the typical mismatch corner, a pair for each point {kind w l id vgs}.
# Each device is fed by a current source and tied through a resistor to a voltage source. The
# resistor is open for the first operating point, at the fixed current. For the second it is
# shorted and the current source is off, so the pair sits at the fixed VGS.
proc cabin::characterise::pair_deck {spec seed points} {
    set lines [list "* MOS mismatch sample $seed: diode-connected pairs at a fixed current, then\
        at a fixed VGS"]
    lappend lines ".lib cornerMOShv.lib mos_tt_mismatch" ".option seed=$seed" \
        ".temp [dict get $spec temperature nominal_c]"
    set index 0
    foreach point $points {
        lassign $point kind w l current vgs
        set device [dict get $spec devices $kind]
        foreach side {a b} {
            set name $index$side
            if {$kind eq "nmos"} {
                lappend lines "I$name 0 n$name dc $current" "V$name f$name 0 $vgs"
            } else {
                lappend lines "I$name n$name 0 dc $current" "V$name 0 f$name $vgs"
            }
            lappend lines "R$name n$name f$name 1e15" \
                "X$name n$name n$name 0 0 $device w=${w}u l=${l}u ng=1"
        }
        incr index
    }

    # Fixed current
    lappend lines .control "set num_threads=1" op
    set index 0
    foreach point $points {
        set kind [lindex $point 0]
        set instance n.x%s.n[string tolower [dict get $spec devices $kind]]
        set a [format $instance ${index}a]
        set b [format $instance ${index}b]
        if {$kind eq "nmos"} {
            lappend lines "let dvgs = v(n${index}a) - v(n${index}b)"
        } else {
            lappend lines "let dvgs = v(n${index}b) - v(n${index}a)"
        }
        lappend lines "let gmid = (@$a\[gm\] / @$a\[ids\] + @$b\[gm\] / @$b\[ids\]) / 2" \
            "echo \"dvgs_$index = \$&dvgs\"" "echo \"gm_id_diode_$index = \$&gmid\""
        incr index
    }

    # Fixed VGS
    for {set i 0} {$i < $index} {incr i} {
        foreach side {a b} {
            lappend lines "alter i$i$side dc = 0" "alter r$i$side = 1e-3"
        }
    }
    lappend lines op
    set index 0
    foreach point $points {
        set kind [lindex $point 0]
        set instance n.x%s.n[string tolower [dict get $spec devices $kind]]
        set a [format $instance ${index}a]
        set b [format $instance ${index}b]
        lappend lines "let ida = -i(v${index}a)" "let idb = -i(v${index}b)" \
            "let did = (ida - idb) / ((ida + idb) / 2)" \
            "let gmid = (@$a\[gm\] / @$a\[ids\] + @$b\[gm\] / @$b\[ids\]) / 2" \
            "let vgs = abs(v(n${index}a) + v(n${index}b)) / 2" \
            "echo \"did_$index = \$&did\"" "echo \"gm_id_fixed_$index = \$&gmid\"" \
            "echo \"vgs_$index = \$&vgs\""
        incr index
    }
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Lines of a table file that hold anything, as {line-number fields}
proc cabin::characterise::table_lines {path} {
    if {![file isfile $path]} {
        fail "$path: no table written"
    }
    set lines {}
    set number 0
    foreach line [split [cabin::slurp $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] > 0} {
            lappend lines [list $number $fields]
        }
    }
    return $lines
}

# Fields of one line of a table as numbers, COUNT of them
proc cabin::characterise::numbers {path number fields count} {
    if {[llength $fields] != $count} {
        fail "$path: line $number: [llength $fields] fields, expected $count"
    }
    set row {}
    foreach field $fields {
        set value [cabin::number $field]
        if {$value eq ""} {
            fail "$path: line $number: '$field' is not a finite number"
        }
        lappend row $value
    }
    return $row
}

# Tables written by wrdata with wr_singlescale and wr_vecnames. Returns a list of blocks,
# one for each header, each a list of rows of numbers.
proc cabin::characterise::read_wrdata {path names} {
    set blocks {}
    set rows {}
    set seen 0
    foreach line [table_lines $path] {
        lassign $line number fields
        if {[cabin::number [lindex $fields 0]] eq ""} {
            if {[lrange $fields 1 end] ne $names} {
                fail "$path: line $number: expected the columns '$names', found '[join $fields]'"
            }
            if {$seen} {
                lappend blocks $rows
            }
            set rows {}
            set seen 1
            continue
        }
        if {!$seen} {
            fail "$path: line $number: data before the column names"
        }
        lappend rows [numbers $path $number $fields [expr {[llength $names] + 1}]]
    }
    if {!$seen} {
        fail "$path: empty table"
    }
    lappend blocks $rows
    return $blocks
}

# A table of numbers without column names, as wrdata writes it by default
proc cabin::characterise::read_plain {path columns} {
    set rows {}
    foreach line [table_lines $path] {
        lappend rows [numbers $path {*}$line $columns]
    }
    if {[llength $rows] == 0} {
        fail "$path: empty table"
    }
    return $rows
}

proc cabin::characterise::expect_rows {path rows count} {
    if {[llength $rows] != $count} {
        fail "$path: [llength $rows] rows, expected $count"
    }
}

# CSV tables

proc cabin::characterise::write_csv {path header rows} {
    set lines [list [join $header ,]]
    foreach row $rows {
        lappend lines [join $row ,]
    }
    cabin::replace $path [join $lines \n]\n
}

# Rows of a CSV table of numbers with the given header
proc cabin::characterise::read_csv {path header} {
    if {![file isfile $path]} {
        fail "$path: missing; run bin/cabin characterise"
    }
    set lines [split [string trimright [cabin::slurp $path] \n] \n]
    if {[lindex $lines 0] ne [join $header ,]} {
        fail "$path: header is not '[join $header ,]'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            fail "$path: line $number: [llength $fields] fields, expected [llength $header]"
        }
        set row {}
        foreach field $fields column $header {
            if {$column in {device}} {
                lappend row $field
                continue
            }
            set value [cabin::number $field]
            if {$value eq ""} {
                fail "$path: line $number: '$field' is not a finite number"
            }
            lappend row $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        fail "$path: no rows"
    }
    return $rows
}

proc cabin::characterise::header {kind} {
    variable headers
    set header [dict get $headers $kind]
    if {$kind eq "matching"} {
        variable matching_units
        foreach unit $matching_units {
            lappend header "r_[lindex $unit 0]x[lindex $unit 1]_ohm"
        }
    }
    return $header
}

# Groups of runs

proc cabin::characterise::group {label jobs root} {
    set results [cabin::ngspice::run_many $jobs -root $root]
    puts "$label: [llength $jobs] runs done"
    flush stdout
    return $results
}

proc cabin::characterise::hbt_tables {spec root out} {
    variable hbt_corners
    variable currents
    set jobs [lmap corner $hbt_corners {list char_hbt_$corner [hbt_deck $spec $corner]}]
    group "npn13G2 sweeps at hbt [join $hbt_corners {, }]" $jobs $root
    set temps [temperatures $spec]
    foreach corner $hbt_corners {
        set folder [cabin::ngspice::folder char_hbt_$corner $root]
        set rows {}
        set index 0
        foreach current $currents {
            set path [file join $folder hbt_$index.txt]
            set block [lindex [read_wrdata $path {vbe ib ie isub dtemp}] 0]
            expect_rows $path $block [llength $temps]
            foreach row $block temp $temps {
                lassign $row scale vbe ib ie isub dtemp
                if {abs($scale - $temp) > 1e-6} {
                    fail "$path: temperature $scale where $temp was expected"
                }
                lappend rows [list $current $temp $vbe [expr {$ie - $ib}] $ib $isub $dtemp]
            }
            incr index
        }
        write_csv [file join $out hbt_$corner.csv] [header hbt] $rows
    }
}

proc cabin::characterise::resistor_tables {spec root out} {
    variable res_corners
    variable resistor_units
    set jobs [lmap corner $res_corners {list char_res_$corner [resistor_deck $spec $corner]}]
    group "resistor units at res [join $res_corners {, }]" $jobs $root
    set temps [temperatures $spec]
    set names [lmap unit $resistor_units {string cat r[lsearch $resistor_units $unit]}]
    foreach corner $res_corners {
        set path [file join [cabin::ngspice::folder char_res_$corner $root] resistor.txt]
        set block [lindex [read_wrdata $path $names] 0]
        expect_rows $path $block [llength $temps]
        set rows {}
        set column 1
        foreach unit $resistor_units {
            foreach row $block temp $temps {
                lappend rows [list {*}$unit $temp [lindex $row $column]]
            }
            incr column
        }
        write_csv [file join $out resistor_$corner.csv] [header resistor] $rows
    }
}

proc cabin::characterise::matching_table {spec root out} {
    variable seeds
    variable first_seed
    variable matching_units
    set jobs {}
    for {set seed $first_seed} {$seed < $first_seed + $seeds} {incr seed} {
        lappend jobs [list char_match_$seed [matching_deck $spec $seed]]
    }
    set results [group "mismatch samples, seeds $first_seed to [expr {$first_seed + $seeds - 1}]" \
        $jobs $root]
    set names [list vbe_v]
    for {set i 0} {$i < [llength $matching_units]} {incr i} {
        lappend names r${i}_ohm
    }
    set rows {}
    for {set seed $first_seed} {$seed < $first_seed + $seeds} {incr seed} {
        try {
            set values [cabin::ngspice::figures [dict get $results char_match_$seed] $names]
        } trap {CABIN NGSPICE} {message} {
            fail "[cabin::ngspice::folder char_match_$seed $root]: $message"
        }
        lappend rows [list $seed {*}$values]
    }
    write_csv [file join $out matching.csv] [header matching] $rows
}

proc cabin::characterise::bypass_tables {spec root out} {
    variable hbt_corners
    variable mos_corners
    variable bypass_vce
    variable bypass_vbe
    variable bypass_vds
    variable bypass_vsb
    variable bypass_vgs
    variable bypass_step_c
    set jobs {}
    foreach corner $hbt_corners {
        lappend jobs [list char_bypass_npn_$corner [bypass_npn_deck $spec $corner]]
    }
    foreach corner $mos_corners {
        lappend jobs [list char_bypass_nmos_$corner [bypass_nmos_deck $spec $corner]]
    }
    group "bypass candidates at hbt [join $hbt_corners {, }] and mos [join $mos_corners {, }]" \
        $jobs $root
    set temps [temperatures $spec $bypass_step_c]

    foreach corner $hbt_corners {
        set path [file join [cabin::ngspice::folder char_bypass_npn_$corner $root] bypass.txt]
        set blocks [read_wrdata $path {ic ib isub}]
        if {[llength $blocks] != [llength $bypass_vce]} {
            fail "$path: [llength $blocks] blocks, expected one for each of $bypass_vce"
        }
        set vbes [steps {*}$bypass_vbe]
        set rows {}
        foreach block $blocks vce $bypass_vce {
            expect_rows $path $block [expr {[llength $temps] * [llength $vbes]}]
            set i 0
            set grid {}
            foreach vbe $vbes {
                foreach temp $temps {
                    lassign [lindex $block $i] scale ic ib isub
                    if {abs($scale - $temp) > 1e-9} {
                        fail "$path: temperature $scale where $temp was expected"
                    }
                    dict set grid $temp $vbe [list $ic $ib $isub]
                    incr i
                }
            }
            foreach temp $temps {
                foreach vbe $vbes {
                    lappend rows [list $vce $temp $vbe {*}[dict get $grid $temp $vbe]]
                }
            }
        }
        write_csv [file join $out bypass_npn_$corner.csv] [header bypass_npn] $rows
    }

    foreach corner $mos_corners {
        set path [file join [cabin::ngspice::folder char_bypass_nmos_$corner $root] bypass.txt]
        set blocks [read_wrdata $path {id}]
        set expected [expr {[llength $bypass_vds] * [llength $bypass_vsb]}]
        if {[llength $blocks] != $expected} {
            fail "$path: [llength $blocks] blocks, expected $expected"
        }
        set vgss [steps {*}$bypass_vgs]
        set rows {}
        set index 0
        foreach vds $bypass_vds {
            foreach vsb $bypass_vsb {
                set block [lindex $blocks $index]
                incr index
                expect_rows $path $block [expr {[llength $temps] * [llength $vgss]}]
                set i 0
                set grid {}
                foreach vgs $vgss {
                    foreach temp $temps {
                        lassign [lindex $block $i] scale id
                        if {abs($scale - $temp) > 1e-9} {
                            fail "$path: temperature $scale where $temp was expected"
                        }
                        dict set grid $temp $vgs $id
                        incr i
                    }
                }
                foreach temp $temps {
                    foreach vgs $vgss {
                        lappend rows [list $vds $vsb $temp $vgs [dict get $grid $temp $vgs]]
                    }
                }
            }
        }
        write_csv [file join $out bypass_nmos_$corner.csv] [header bypass_nmos] $rows
    }
}

# Rows of the mos table from one gm/ID run at TEMP, in the order of the table's columns. Rows
# below the VGS floor are left out, and every point above it must have ID, gm and Cgg above
# zero. gds keeps its sign, because the nFET model gives a slightly negative gds in strong
# inversion at L 32 um and -40 C.
proc cabin::characterise::gm_id_rows {temp folder} {
    variable gm_id_lengths
    variable gm_id_width
    variable gm_id_vds
    variable gm_id_vgs
    variable gm_id_floor
    set vgss [lmap vgs [steps {*}$gm_id_vgs] {expr {round($vgs * 1e6) / 1e6}}]
    set rows {}
    set index 0
    foreach l $gm_id_lengths {
        set path [file join $folder mos_$index.txt]
        incr index
        set blocks [read_wrdata $path {id gm gds cgg}]
        if {[llength $blocks] != [llength $gm_id_vds]} {
            fail "$path: [llength $blocks] blocks, expected one for each VDS of $gm_id_vds V"
        }
        foreach block $blocks vds $gm_id_vds {
            expect_rows $path $block [llength $vgss]
            foreach row $block vgs $vgss {
                lassign $row scale id gm gds cgg
                if {abs($scale - $vgs) > 1e-6} {
                    fail "$path: VGS $scale V where $vgs V was expected"
                }
                if {$vgs < $gm_id_floor - 1e-9} {
                    continue
                }
                foreach name {id gm cgg} {
                    if {!([set $name] > 0)} {
                        fail "$path: $name is [set $name] at L $l um, VDS $vds V, VGS $vgs V"
                    }
                }
                lappend rows [list $l $temp $vds $vgs $id $gm $gds $cgg [expr {$gm / $id}] \
                    [expr {$gds / $id}] [expr {$id / $gm_id_width}] [expr {$cgg / $gm_id_width}]]
            }
        }
    }
    return $rows
}

proc cabin::characterise::gm_id_tables {spec root out} {
    variable gm_id_corners
    set temps [lmap key {min_c nominal_c max_c} {dict get $spec temperature $key}]
    set jobs {}
    foreach kind {nmos pmos} {
        set device [dict get $spec devices $kind]
        foreach corner $gm_id_corners {
            foreach temp $temps {
                lappend jobs [list char_mos_${device}_${corner}_$temp \
                    [gm_id_deck $spec $kind $corner $temp]]
            }
        }
    }
    group "gm/ID sweeps of [dict get $spec devices nmos] and [dict get $spec devices pmos]\
        at mos [join $gm_id_corners {, }]" $jobs $root
    foreach kind {nmos pmos} {
        set device [dict get $spec devices $kind]
        foreach corner $gm_id_corners {
            set rows {}
            foreach temp $temps {
                lappend rows {*}[gm_id_rows $temp \
                    [cabin::ngspice::folder char_mos_${device}_${corner}_$temp $root]]
            }

            # Sorting is stable, so rows stay in VDS and VGS order within each length
            write_csv [file join $out mos_${device}_$corner.csv] [header mos] \
                [lsort -real -index 0 $rows]
        }
    }
}

# dVT and dbeta of one pair from its two operating points. At the fixed current
# dVGS = dVT - dbeta / (gm/ID), and at the fixed VGS dID/ID = dbeta - (gm/ID) dVT, so each
# difference carries both mismatches. The gm/ID of the two points differ, so the two
# equations give both.
proc cabin::characterise::pair_solve {dvgs gm_id_diode did gm_id_fixed} {
    if {!($gm_id_fixed < $gm_id_diode)} {
        fail "pair at gm/ID $gm_id_diode /V diode-connected and $gm_id_fixed /V at the fixed VGS:\
            the fixed VGS must have the lower gm/ID"
    }
    set dbeta [expr {($did + $gm_id_fixed * $dvgs) / (1 - double($gm_id_fixed) / $gm_id_diode)}]
    return [list [expr {$dvgs + $dbeta / $gm_id_diode}] $dbeta]
}

# Pelgrom constant A of sigma = A / sqrt(W L) by least squares over the sizes {w l}, and the
# residual of each size
proc cabin::characterise::pelgrom_fit {sizes sigmas} {
    set matrix [lmap size $sizes {
        lassign $size w l
        if {!($w > 0 && $l > 0)} {
            fail "pelgrom fit: size $w x $l um"
        }
        list [expr {1 / sqrt($w * $l)}]
    }]
    lassign [cabin::fit::least_squares $matrix $sigmas] solution
    set constant [lindex $solution 0]
    set residuals [lmap row $matrix sigma $sigmas {expr {$sigma - $constant * [lindex $row 0]}}]
    return [dict create constant $constant residuals $residuals]
}

# The length of LENGTHS closest to L by ratio
proc cabin::characterise::nearest_length {lengths l} {
    set nearest [lindex $lengths 0]
    foreach length $lengths {
        if {abs(log(double($length) / $l)) < abs(log(double($nearest) / $l))} {
            set nearest $length
        }
    }
    return $nearest
}

# Operating points of the pairs from the tt tables at the nominal temperature, as
# {kind w l id vgs}. A pair longer than the table takes the longest length's VGS and its
# current density scaled by the lengths.
proc cabin::characterise::pair_points {spec out} {
    variable pair_sizes
    variable pair_gm_id
    lassign $pair_gm_id diode fixed
    set temp [dict get $spec temperature nominal_c]
    set points {}
    foreach kind {nmos pmos} {
        set table [cabin::mos::load $out [dict get $spec devices $kind] tt]
        set lengths [dict get $table lengths]
        set vdss [dict get $table vds]
        foreach size $pair_sizes {
            lassign $size w l
            set nearest [nearest_length $lengths $l]

            # Drain on gate, so VDS is taken at the VGS of a first look-up
            set values {}
            foreach gm_id [list $diode $fixed] {
                set vgs [dict get [cabin::mos::at_gm_id $table $nearest $temp [lindex $vdss end] \
                    $gm_id] vgs]
                set vds [expr {min(max($vgs, [lindex $vdss 0]), [lindex $vdss end])}]
                lappend values [cabin::mos::at_gm_id $table $nearest $temp $vds $gm_id]
            }
            lassign $values at_diode at_fixed
            set current [expr {[dict get $at_diode id_w] * $w * $nearest / $l}]
            lappend points [list $kind $w $l [format %.4g $current] \
                [format %.4f [dict get $at_fixed vgs]]]
        }
    }
    return $points
}

proc cabin::characterise::pair_tables {spec root out} {
    variable seeds
    variable first_seed
    variable pair_sizes
    set points [pair_points $spec $out]
    set jobs {}
    for {set seed $first_seed} {$seed < $first_seed + $seeds} {incr seed} {
        lappend jobs [list char_mos_match_$seed [pair_deck $spec $seed $points]]
    }
    set results [group "MOS mismatch pairs, seeds $first_seed to [expr {$first_seed + $seeds - 1}]" \
        $jobs $root]

    # Samples
    set rows {}
    set samples {}
    for {set seed $first_seed} {$seed < $first_seed + $seeds} {incr seed} {
        set index 0
        foreach point $points {
            lassign $point kind w l current
            set names [lmap name {dvgs gm_id_diode did gm_id_fixed vgs} {string cat ${name}_$index}]
            try {
                lassign [cabin::ngspice::figures [dict get $results char_mos_match_$seed] $names] \
                    dvgs gm_id_diode did gm_id_fixed vgs
            } trap {CABIN NGSPICE} {message} {
                fail "[cabin::ngspice::folder char_mos_match_$seed $root]: $message"
            }
            lassign [pair_solve $dvgs $gm_id_diode $did $gm_id_fixed] dvt dbeta
            lappend rows [list $seed [dict get $spec devices $kind] $w $l $current $gm_id_diode \
                $dvgs $vgs $gm_id_fixed $did $dvt $dbeta]
            dict lappend samples $index [list $dvt $dbeta $gm_id_diode $gm_id_fixed]
            incr index
        }
    }
    write_csv [file join $out mos_matching.csv] [header mos_matching] $rows

    # Pelgrom constants, the points being in the order of kind and then size
    json::write indented 1
    set members {}
    set index 0
    foreach kind {nmos pmos} {
        set device [dict get $spec devices $kind]
        set sigma_vt {}
        set sigma_beta {}
        set gm_ids {}
        foreach size $pair_sizes {
            set values [dict get $samples $index]
            incr index
            lassign [cabin::fit::sigma [lmap value $values {lindex $value 0}]] mean sigma
            lappend sigma_vt [expr {1e3 * $sigma}]
            lassign [cabin::fit::sigma [lmap value $values {lindex $value 1}]] mean sigma
            lappend sigma_beta [expr {100 * $sigma}]
            set means {}
            foreach column {2 3} {
                lappend means [lindex [cabin::fit::sigma [lmap value $values {lindex $value $column}]] 0]
            }
            lappend gm_ids $means
        }
        set vt [pelgrom_fit $pair_sizes $sigma_vt]
        set beta [pelgrom_fit $pair_sizes $sigma_beta]
        puts [format "%s over %d seeds: A_VT %.3f mV um, A_beta %.4f %% um" $device $seeds \
            [dict get $vt constant] [dict get $beta constant]]
        foreach size $pair_sizes vt_sigma $sigma_vt vt_residual [dict get $vt residuals] \
            beta_sigma $sigma_beta beta_residual [dict get $beta residuals] gm_id $gm_ids {
            puts [format "  %s x %s um: sigma dVT %.3f mV (residual %+.3f), dbeta %.4f %%\
                (residual %+.4f), gm/ID %.2f and %.2f /V" {*}$size $vt_sigma $vt_residual \
                $beta_sigma $beta_residual {*}$gm_id]
        }
        lappend members $device [json::write object \
            avt_mv_um [dict get $vt constant] \
            abeta_pct_um [dict get $beta constant] \
            seeds $seeds \
            sizes [json::write array {*}[lmap size $pair_sizes {json::write array {*}$size}]] \
            sigma_vt_mv [json::write array {*}$sigma_vt] \
            sigma_beta_pct [json::write array {*}$sigma_beta]]
    }
    cabin::replace [file join $out mos.json] [json::write object {*}$members]\n
}

proc cabin::characterise::write {spec_path out root} {
    set spec [cabin::spec::read $spec_path]
    file mkdir $out
    hbt_tables $spec $root $out
    resistor_tables $spec $root $out
    bypass_tables $spec $root $out
    matching_table $spec $root $out
    gm_id_tables $spec $root $out
    pair_tables $spec $root $out
    cabin::fit::write $spec $out
}

proc cabin::characterise::main {argv} {
    set options [cabin::options characterise $argv [dict create \
        -spec [file join $::cabin::root spec bandgap.yaml] \
        -out [file join $::cabin::root build char] \
        -root $::cabin::root]]
    write [dict get $options -spec] [dict get $options -out] [dict get $options -root]
}
