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

# Every [[TABLE]] of a configuration and the files it includes, in the order the files give, as
# a list of dicts of key to value. Strings and numbers are read; any other value (an array) is
# kept as its text, except in a corner, where it fails.
proc cabin::corners::tables {path table {root ""}} {
    variable keys
    if {$root eq ""} {
        set root $::cabin::root
    }
    set full [file join $root $path]
    if {![file isfile $full]} {
        fail "$path: no such configuration"
    }
    set lines [split [cabin::slurp $full] \n]

    set found {}
    set current ""
    set inside 0
    set name ""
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
                lappend found $current
            }
            set current ""
            set inside [expr {$line eq "\[\[$table\]\]"}]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key text]} {
            if {$inside || $name eq ""} {
                fail "$path: line $number: cannot read '$line'"
            }
            continue
        }
        if {$name eq "" && $key eq "include"} {
            foreach include [regexp -all -inline {"[^"]*"} $text] {
                lappend found {*}[tables [string trim $include \"] $table $root]
            }
            continue
        }
        if {!$inside} {
            continue
        }
        set text [string trim $text]
        if {$table eq "corner" && $key ni $keys} {
            fail "$path: line $number: corner key '$key' is not one of $keys"
        }
        if {$table ne "corner" && ![regexp {^"[^"\\]*"$} $text] && [cabin::number $text] eq ""} {
            dict set current $key $text
            continue
        }
        dict set current $key [value $path $number $text]
    }
    if {$inside} {
        lappend found $current
    }
    return $found
}

# Corners as a dict of name to {process res cap hbt vdd temp}, in the order the files give
proc cabin::corners::read {path {root ""}} {
    set corners {}
    foreach current [tables $path corner $root] {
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
