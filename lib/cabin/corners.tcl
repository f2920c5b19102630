# Corner tables of the sign-off configuration and the files it includes

namespace eval cabin::corners {
    variable keys {name process res cap hbt vdd temp}
}

proc cabin::corners::fail {message} {
    throw {CABIN CORNERS} $message
}

# Text of a TOML value that is a string or a number
proc cabin::corners::value {path number text} {
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    set value [cabin::number $text]
    if {$value eq ""} {
        fail "$path: line $number: '$text' is neither a string nor a number"
    }
    return $value
}

# Corners as a dict of name to {process res cap hbt vdd temp}, in the order the files give
proc cabin::corners::read {path {root ""}} {
    variable keys
    if {$root eq ""} {
        set root $::cabin::root
    }
    set full [file join $root $path]
    if {![file isfile $full]} {
        fail "$path: no such configuration"
    }
    set lines [split [cabin::slurp $full] \n]

    set corners {}
    set current ""
    set inside 0
    set table ""
    set number 0
    foreach line $lines {
        incr number
        regsub {^(([^"#]|"[^"]*")*)#.*$} $line {\1} line
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> name]} {
            if {$inside} {
                set corners [close_corner $path $corners $current]
            }
            set current ""
            set table $name
            set inside [expr {$line eq {[[corner]]}}]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key text]} {
            if {$inside || $table eq ""} {
                fail "$path: line $number: cannot read '$line'"
            }
            continue
        }
        if {$table eq "" && $key eq "include"} {
            foreach include [regexp -all -inline {"[^"]*"} $text] {
                set corners [dict merge $corners \
                    [read [string trim $include \"] $root]]
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {$key ni $keys} {
            fail "$path: line $number: corner key '$key' is not one of $keys"
        }
        dict set current $key [value $path $number [string trim $text]]
    }
    if {$inside} {
        set corners [close_corner $path $corners $current]
    }
    return $corners
}

proc cabin::corners::close_corner {path corners current} {
    variable keys
    foreach key $keys {
        if {![dict exists $current $key]} {
            fail "$path: a corner has no $key"
        }
    }
    set name [dict get $current name]
    if {[dict exists $corners $name]} {
        fail "$path: corner $name given twice"
    }
    dict set corners $name [dict remove $current name]
    return $corners
}

# .lib lines of the kit's corner sections for a corner
proc cabin::corners::libraries {corner} {
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set lines {}
    lappend lines ".lib [file join $models cornerMOShv.lib] mos_[dict get $corner process]"
    lappend lines ".lib [file join $models cornerRES.lib] res_[dict get $corner res]"
    lappend lines ".lib [file join $models cornerCAP.lib] cap_[dict get $corner cap]"
    lappend lines ".lib [file join $models cornerHBT.lib] hbt_[dict get $corner hbt]"
    return $lines
}
