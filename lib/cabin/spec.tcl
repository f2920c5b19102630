# Block specification reader

package require yaml
package require json::write

namespace eval cabin::spec {
    variable kit ihp-sg13g2

    # Leaves are "name" or "number", anything else is a section
    variable fields {
        block name
        kit name
        supply {min_v number nominal_v number max_v number}
        temperature {min_c number nominal_c number max_c number}
        output {vref_v number load_pf number}
        limits {
            tc_ppm number
            line_mv_per_v number
            idd_ua number
            psrr_1k_db number
            t_settle_us number
            zero_state_error_pct number
            sigma_vref_mv number
            vce_max_v number
        }
        devices {hbt name resistor name nmos name pmos name capacitor name}
    }
}

proc cabin::spec::refuse {path field reason} {
    throw {CABIN SPEC} "$path: $field: $reason"
}

proc cabin::spec::read {path} {
    variable fields
    variable kit

    if {![file isfile $path]} {
        refuse $path document "no such file"
    }
    try {
        set chan [open $path r]
        fconfigure $chan -encoding utf-8
        set text [::read $chan]
        close $chan
    } on error {message} {
        refuse $path document "cannot read ($message)"
    }

    check_brackets $path $text
    try {
        set data [yaml::yaml2dict $text]
    } on error {message} {
        refuse $path document "not valid YAML ($message)"
    }
    set spec [check $path $data $fields ""]

    if {[dict get $spec kit] ne $kit} {
        refuse $path kit "unknown kit [dict get $spec kit], only $kit is installed"
    }

    # Operating ranges
    foreach {section unit} {supply v temperature c} {
        set keys [list min_$unit nominal_$unit max_$unit]
        foreach low [lrange $keys 0 end-1] high [lrange $keys 1 end] {
            set a [dict get $spec $section $low]
            set b [dict get $spec $section $high]
            if {!($a < $b)} {
                refuse $path $section.$low "must be below $section.$high ($a >= $b)"
            }
        }
    }
    foreach key {min_v nominal_v max_v} {
        positive $path $spec supply $key
    }
    foreach key {vref_v load_pf} {
        positive $path $spec output $key
    }
    return $spec
}

proc cabin::spec::positive {path spec section key} {
    set value [dict get $spec $section $key]
    if {!($value > 0)} {
        refuse $path $section.$key "must be above 0 ($value)"
    }
}

# The YAML reader takes an unclosed flow mapping as running to the end of
# the file, so we match brackets ourselves before parsing.
proc cabin::spec::check_brackets {path text} {
    set open {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub -all {"([^"\\]|\\.)*"|'[^']*'} $line "" line
        regsub {(^|\s)#.*$} $line "" line
        if {[string first \" $line] >= 0} {
            refuse $path document "unbalanced quote on line $number"
        }
        foreach char [split $line ""] {
            switch -- $char {
                \{ - \[ {
                    lappend open [list $char $number]
                }
                \} - \] {
                    set expected [string map {\} \{ \] \[} $char]
                    if {[lindex $open end 0] ne $expected} {
                        refuse $path document "unbalanced '$char' on line $number"
                    }
                    set open [lrange $open 0 end-1]
                }
            }
        }
    }
    if {[llength $open] > 0} {
        lassign [lindex $open end] char number
        refuse $path document "unclosed '$char' from line $number"
    }
}

proc cabin::spec::is_mapping {value} {
    return [expr {[string is list $value] && [llength $value] % 2 == 0}]
}

# Walks the schema and returns the spec with numbers normalised
proc cabin::spec::check {path data schema prefix} {
    if {![is_mapping $data]} {
        refuse $path [expr {$prefix eq "" ? "document" : [string trimright $prefix .]}] \
            "not a mapping"
    }
    dict for {key value} $data {
        if {![dict exists $schema $key]} {
            refuse $path $prefix$key "unknown field"
        }
    }

    set result {}
    dict for {key type} $schema {
        set field $prefix$key
        if {![dict exists $data $key]} {
            refuse $path $field missing
        }
        set value [dict get $data $key]
        switch -- $type {
            name {
                if {$value eq ""} {
                    refuse $path $field "no value"
                }
                if {![regexp {^[A-Za-z0-9_.+-]+$} $value]} {
                    refuse $path $field "not a name ($value)"
                }
            }
            number {
                if {$value eq ""} {
                    refuse $path $field "no value"
                }
                set number [cabin::number $value]
                if {$number eq ""} {
                    refuse $path $field "not a finite number ($value)"
                }
                set value $number
            }
            default {
                set value [check $path $value $type $field.]
            }
        }
        dict set result $key $value
    }
    return $result
}

proc cabin::spec::json {spec {schema ""}} {
    variable fields
    if {$schema eq ""} {
        set schema $fields
    }
    set members {}
    dict for {key type} $schema {
        set value [dict get $spec $key]
        switch -- $type {
            name {
                lappend members $key [json::write string $value]
            }
            number {
                lappend members $key $value
            }
            default {
                lappend members $key [json $value $type]
            }
        }
    }
    return [json::write object {*}$members]
}
