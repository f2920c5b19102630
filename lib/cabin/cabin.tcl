# Sizing tool for the HBT bandgap reference on IHP SG13G2

package require Tcl 8.6

namespace eval cabin {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# Decimal numbers only, because Tcl would read 010 as octal and 0x10 as hex.
# Returns the value, or an empty string for text that is not a finite number.
proc cabin::number {text} {
    if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]} {
        return ""
    }
    scan $text %lg value
    if {!(abs($value) < Inf)} {
        return ""
    }
    if {[regexp {^[-+]?\d{1,15}$} $text]} {
        return [expr {wide($value)}]
    }
    return $value
}

proc cabin::slurp {path} {
    set chan [open $path r]
    set text [::read $chan]
    close $chan
    return $text
}

# Writes TEXT under a temporary name and renames it, so a reader never sees half a file
proc cabin::replace {path text} {
    set chan [open $path.tmp w]
    puts -nonewline $chan $text
    close $chan
    file rename -force $path.tmp $path
    return $path
}

# Options of a command as a dict over its defaults; an unknown or unpaired option is an error
proc cabin::options {command argv defaults} {
    if {[llength $argv] % 2} {
        error "$command: options come in pairs: $argv" {} {CABIN USAGE}
    }
    foreach {option value} $argv {
        if {![dict exists $defaults $option]} {
            error "$command: unknown option $option" {} {CABIN USAGE}
        }
        dict set defaults $option $value
    }
    return $defaults
}

proc cabin::usage {} {
    return "usage: cabin spec FILE | cabin characterise ... | cabin fit ... | cabin predict ...\
        | cabin size ... | cabin proof ... | cabin report ... | cabin matching ... | cabin netlist ...\
        | cabin layout ... | cabin equilibria ... | cabin guard ... | cabin naming ..."
}

proc cabin::dispatch {argv} {
    set argv [lassign $argv command]
    switch -- $command {
        spec {
            if {[llength $argv] != 1} {
                error [usage]
            }
            puts [spec::json [spec::read [lindex $argv 0]]]
        }
        characterise - fit - predict - size - proof - report - matching - netlist - layout - guard - naming {
            if {[info commands ::cabin::${command}::main] eq ""} {
                error "$command: not built"
            }
            ${command}::main $argv
        }
        equilibria {
            startup::main $argv
        }
        default {
            error [usage]
        }
    }
}

# Exit status: 0 done, 1 failed, 2 spec refused
proc cabin::main {argv} {
    try {
        dispatch $argv
    } trap {CABIN SPEC} {message} {
        puts stderr $message
        return 2
    } on error {message} {
        puts stderr $message
        return 1
    }
    return 0
}

apply {{dir} {
    foreach f {spec ngspice corners characterise mos fit predict amplifier noise size proof report matching netlist layout loop startup startup_bench guard naming} {
        set path [file join $dir $f.tcl]
        if {[file exists $path]} {
            uplevel #0 [list source $path]
        }
    }
}} [file dirname [file normalize [info script]]]

package provide cabin 0.1
