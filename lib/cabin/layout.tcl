namespace eval cabin::layout {}

# KLayout runs the glue in layout/ with the kit's PCell libraries on KLAYOUT_PATH
proc cabin::layout::write {design_path gds_path} {
    if {![file readable $design_path]} {
        error "$design_path: cannot read the design" {} {CABIN DESIGN}
    }
    if {[auto_execok klayout] eq ""} {
        error "layout: klayout is not on PATH" {} {CABIN LAYOUT}
    }
    set script [file join $::cabin::root layout bandgap.py]
    file mkdir [file dirname $gds_path]
    set env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    set command [list env KLAYOUT_PATH=$env(KLAYOUT_PATH) klayout -zz -r $script \
        -rd design=[file normalize $design_path] -rd out=[file normalize $gds_path]]
    if {[catch {exec {*}$command 2>@1} output options]} {
        error "layout: klayout failed:\n$output" {} {CABIN LAYOUT}
    }
    if {![file exists $gds_path]} {
        error "layout: klayout wrote no $gds_path:\n$output" {} {CABIN LAYOUT}
    }
    return $gds_path
}

proc cabin::layout::main {argv} {
    set options [cabin::options layout $argv [dict create \
        -design [file join $::cabin::root build design bandgap.json] \
        -out [file join $::cabin::root build gds bandgap.gds]]]
    puts [write [dict get $options -design] [dict get $options -out]]
}
