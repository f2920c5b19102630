#!/usr/bin/env tclsh
# Loop bench at the unlocked crossings of spec/crossings.toml, on the last sign-off's extracted netlist
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require cabin

set root $::cabin::root
set netlist [file join $root build signoff bandgap netlists bandgap.spice]
if {![file isfile $netlist]} {
    puts stderr "$netlist: no extracted netlist; run the sign-off first"
    exit 1
}
set status 0
dict for {name corner} [cabin::corners::read spec/crossings.toml] {
    set folder [file join $root build crossings loop $name]
    file delete -force $folder
    file mkdir $folder
    cabin::replace [file join $folder header.spice] \
        "* $name\n[join [cabin::ngspice::header $corner] \n]\n"
    file copy $netlist [file join $folder cells.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_DIR) $folder
    if {[catch {exec tclsh [file join $root benches loop.tcl] bandgap 2>@1} output]} {
        puts "$name: the loop bench failed\n$output"
        set status 1
        continue
    }
    puts "$name ([dict get $corner process], hbt [dict get $corner hbt], res [dict get $corner res],\
        [dict get $corner vdd] V, [dict get $corner temp] C)"
    puts $output
}
exit $status
