#!/usr/bin/env tclsh
# Loop gain and phase margin of the core, broken at PG, as a command bench of signoff (tclsh benches/loop.tcl CELL)
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require cabin

try {
    cabin::loop::main $argv
} on error {message} {
    puts stderr "loop: $message"
    exit 1
}
