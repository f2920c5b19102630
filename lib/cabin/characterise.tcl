# Device characterisation by our own ngspice sweeps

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

    variable headers {
        hbt {current_a temp_c vbe_v ic_a ib_a isub_a dtemp_k}
        resistor {device w_um l_um temp_c r_ohm}
        matching {seed vbe_v}
        bypass_npn {vce_v temp_c vbe_v ic_a ib_a isub_a}
        bypass_nmos {vds_v vsb_v temp_c vgs_v id_a}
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

proc cabin::characterise::write {spec_path out root} {
    set spec [cabin::spec::read $spec_path]
    file mkdir $out
    hbt_tables $spec $root $out
    resistor_tables $spec $root $out
    bypass_tables $spec $root $out
    matching_table $spec $root $out
    cabin::fit::write $spec $out
}

proc cabin::characterise::main {argv} {
    set options [cabin::options characterise $argv [dict create \
        -spec [file join $::cabin::root spec bandgap.yaml] \
        -out [file join $::cabin::root build char] \
        -root $::cabin::root]]
    write [dict get $options -spec] [dict get $options -out] [dict get $options -root]
}
