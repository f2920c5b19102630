#!/usr/bin/env tclsh
# Start-up ramp and DC path from 0 V of the core, as a command bench of signoff (tclsh benches/startup.tcl CELL)
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require cabin

try {
    cabin::startup_bench::main $argv
} on error {message} {
    puts stderr "startup: $message"
    exit 1
}
