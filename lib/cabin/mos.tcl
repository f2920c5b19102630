# gm/ID look-ups on the hv MOS tables of bin/cabin characterise

package require json

namespace eval cabin::mos {
    variable columns {l_um temp_c vds_v vgs_v id_a gm_s gds_s cgg_f gm_id gds_id id_w cgg_w}
    variable keys {id_w gm_id gds_id cgg_w}
}

proc cabin::mos::fail {message} {
    throw {CABIN MOS} $message
}

# The table of DEVICE at mos CORNER, as a dict of its grid and one block of columns for each
# length, temperature and VDS
proc cabin::mos::load {dir device corner} {
    variable columns
    variable keys
    set path [file join $dir mos_${device}_$corner.csv]
    try {
        set rows [cabin::characterise::read_csv $path $columns]
    } trap {CABIN CHAR} {message} {
        fail $message
    }

    # Blocks in file order
    set keys_seen {}
    set number 1
    foreach row $rows {
        incr number
        lassign $row l temp vds vgs id gm gds cgg gm_id gds_id id_w cgg_w
        foreach name {l vds vgs id gm cgg gm_id id_w cgg_w} {
            if {!([set $name] > 0)} {
                fail "$path: line $number: $name is [set $name], not positive"
            }
        }
        set key [list $l $temp $vds]
        if {[info exists columns_of($key,vgs)]} {
            set last [lindex $columns_of($key,vgs) end]
            if {!($vgs > $last)} {
                fail "$path: line $number: VGS $vgs V does not rise from $last V"
            }
            if {!($id_w > [lindex $columns_of($key,id_w) end])} {
                fail "$path: line $number: ID does not rise with VGS"
            }
        } else {
            lappend keys_seen $key
        }
        lappend columns_of($key,vgs) [expr {double($vgs)}]
        foreach name $keys {
            lappend columns_of($key,$name) [expr {double([set $name])}]
        }
    }

    # Every length, temperature and VDS on one VGS grid
    set lengths [lsort -real -unique [lmap key $keys_seen {lindex $key 0}]]
    set temps [lsort -real -unique [lmap key $keys_seen {lindex $key 1}]]
    set vdss [lsort -real -unique [lmap key $keys_seen {lindex $key 2}]]
    set vgss $columns_of([lindex $keys_seen 0],vgs)
    if {[llength $vgss] < 2} {
        fail "$path: one VGS point a block"
    }
    if {[llength $vdss] < 2} {
        fail "$path: one VDS value, $vdss V"
    }
    set table [dict create path $path device $device corner $corner lengths $lengths \
        temps $temps vds $vdss vgs $vgss]
    foreach l $lengths {
        foreach temp $temps {
            foreach vds $vdss {
                set key [list $l $temp $vds]
                if {![info exists columns_of($key,vgs)]} {
                    fail "$path: no rows for L $l um, $temp C, VDS $vds V"
                }
                if {$columns_of($key,vgs) ne $vgss} {
                    fail "$path: L $l um, $temp C, VDS $vds V: VGS grid differs from the first block"
                }
                set block {}
                foreach name $keys {
                    dict set block $name $columns_of($key,$name)
                }
                dict set block peak [peak [dict get $block gm_id]]
                dict set table blocks $l $temp $vds $block
            }
        }
    }
    return $table
}

# Index of the largest value of a list
proc cabin::mos::peak {values} {
    set best 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $best]} {
            set best $index
        }
        incr index
    }
    return $best
}

# The table's own value of a length or temperature, which must be one of them
proc cabin::mos::member {table name value unit} {
    foreach member [dict get $table $name] {
        if {abs($member - $value) <= 1e-9 * max(1.0, abs($member))} {
            return $member
        }
    }
    set label [dict get {lengths L temps temperature} $name]
    fail "[dict get $table path]: $label $value $unit is not in the table\
        ([join [dict get $table $name] {, }] $unit)"
}

# The two blocks either side of VDS and the weight of the upper one
proc cabin::mos::bracket {table l temp vds} {
    set l [member $table lengths $l um]
    set temp [member $table temps $temp C]
    set vdss [dict get $table vds]
    set low [lindex $vdss 0]
    set high [lindex $vdss end]
    if {!($vds >= $low - 1e-9 && $vds <= $high + 1e-9)} {
        fail "[dict get $table path]: VDS $vds V is outside the table's $low V to $high V"
    }
    set index [expr {max(0, min([lsearch -sorted -real -bisect $vdss $vds], [llength $vdss] - 2))}]
    set lower [lindex $vdss $index]
    set upper [lindex $vdss $index+1]
    set weight [expr {min(1.0, max(0.0, double($vds - $lower) / ($upper - $lower)))}]
    set blocks [dict get $table blocks $l $temp]
    return [list [dict get $blocks $lower] [dict get $blocks $upper] $weight]
}

# A column of the blocks blended to VDS
proc cabin::mos::blend {lower upper weight name} {
    set low [dict get $lower $name]
    if {$weight == 0} {
        return $low
    }
    set high [dict get $upper $name]
    if {$weight == 1} {
        return $high
    }
    return [lmap a $low b $high {expr {$a + $weight * ($b - $a)}}]
}

# The values at a point of the VGS grid, the upper one taking the weight SHARE
proc cabin::mos::point {table lower upper weight index share} {
    variable keys
    set vgss [dict get $table vgs]
    set result [dict create vgs [expr {[lindex $vgss $index] + \
        $share * ([lindex $vgss $index+1] - [lindex $vgss $index])}]]
    foreach name $keys {
        set values {}
        foreach position [list $index [expr {$index + 1}]] {
            set a [lindex [dict get $lower $name] $position]
            set b [lindex [dict get $upper $name] $position]
            lappend values [expr {$a + $weight * ($b - $a)}]
        }
        lassign $values a b
        dict set result $name [expr {$a + $share * ($b - $a)}]
    }
    return $result
}

proc cabin::mos::at_vgs {table l temp vds vgs} {
    lassign [bracket $table $l $temp $vds] lower upper weight
    set vgss [dict get $table vgs]
    set low [lindex $vgss 0]
    set high [lindex $vgss end]
    if {!($vgs >= $low - 1e-9 && $vgs <= $high + 1e-9)} {
        fail "[dict get $table path]: VGS $vgs V is outside the table's $low V to $high V"
    }
    set index [expr {max(0, min([lsearch -sorted -real -bisect $vgss $vgs], [llength $vgss] - 2))}]
    set share [expr {($vgs - [lindex $vgss $index]) / \
        ([lindex $vgss $index+1] - [lindex $vgss $index])}]
    return [point $table $lower $upper $weight $index [expr {min(1.0, max(0.0, $share))}]]
}

# Only the branch above the gm/ID peak is searched, where gm/ID falls as VGS rises
proc cabin::mos::at_gm_id {table l temp vds gm_id} {
    lassign [bracket $table $l $temp $vds] lower upper weight
    set values [blend $lower $upper $weight gm_id]
    if {$weight == 0} {
        set top [dict get $lower peak]
    } elseif {$weight == 1} {
        set top [dict get $upper peak]
    } else {
        set top [peak $values]
    }
    set vgss [dict get $table vgs]
    set where "[dict get $table path]: L $l um, $temp C, VDS $vds V"
    if {$gm_id > [lindex $values $top]} {
        fail [format "%s: gm/ID %g /V is above the peak of %.4g /V at VGS %g V" $where $gm_id \
            [lindex $values $top] [lindex $vgss $top]]
    }
    for {set index $top} {$index < [llength $values] - 1} {incr index} {
        set a [lindex $values $index]
        set b [lindex $values $index+1]
        if {$gm_id <= $a && $gm_id >= $b} {
            set share [expr {$a == $b ? 0.0 : double($a - $gm_id) / ($a - $b)}]
            return [point $table $lower $upper $weight $index $share]
        }
    }
    fail [format "%s: gm/ID %g /V is below the table's lowest above the peak, %.4g /V" $where \
        $gm_id [tcl::mathfunc::min {*}[lrange $values $top end]]]
}

proc cabin::mos::vgs_for {table l temp vds id_w} {
    lassign [bracket $table $l $temp $vds] lower upper weight
    set values [blend $lower $upper $weight id_w]
    set low [lindex $values 0]
    set high [lindex $values end]
    if {!($id_w >= $low && $id_w <= $high)} {
        fail [format "%s: L %s um, %s C, VDS %s V: %g A/um is outside the table's %.4g to %.4g A/um" \
            [dict get $table path] $l $temp $vds $id_w $low $high]
    }
    set index [expr {min([lsearch -sorted -real -bisect $values $id_w], [llength $values] - 2)}]
    set a [lindex $values $index]
    set b [lindex $values $index+1]
    set vgss [dict get $table vgs]
    set start [lindex $vgss $index]
    return [expr {$start + ($id_w - $a) / ($b - $a) * ([lindex $vgss $index+1] - $start)}]
}

# Tables of both hv devices at each of PROCESSES
proc cabin::mos::tables {dir {processes {tt ss ff}}} {
    set tables {}
    foreach device {sg13_hv_nmos sg13_hv_pmos} {
        foreach process $processes {
            dict set tables $device $process [load $dir $device $process]
        }
    }
    return $tables
}

# Pelgrom constants of DEVICE from mos.json
proc cabin::mos::pelgrom {dir device} {
    set path [file join $dir mos.json]
    if {![file isfile $path]} {
        fail "$path: missing; run bin/cabin characterise"
    }
    if {[catch {json::json2dict [cabin::slurp $path]} data]} {
        fail "$path: not JSON ($data)"
    }
    if {[catch {dict exists $data $device} found] || !$found} {
        fail "$path: no constants for $device"
    }
    set constants [dict get $data $device]
    foreach key {avt_mv_um abeta_pct_um seeds sizes sigma_vt_mv sigma_beta_pct} {
        if {[catch {dict exists $constants $key} found] || !$found} {
            fail "$path: $device has no $key"
        }
    }
    foreach key {avt_mv_um abeta_pct_um} {
        set value [dict get $constants $key]
        if {[cabin::number $value] eq "" || !($value > 0)} {
            fail "$path: $device $key is '$value', not a positive number"
        }
    }
    set count [llength [dict get $constants sizes]]
    foreach key {sigma_vt_mv sigma_beta_pct} {
        if {[llength [dict get $constants $key]] != $count} {
            fail "$path: $device has [llength [dict get $constants $key]] $key for $count sizes"
        }
    }
    return $constants
}
