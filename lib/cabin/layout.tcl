namespace eval cabin::layout {}

# The kit's PCell library writes each preprocessed PCell module to
# tempfile.gettempdir()/<module>_pre.py and deletes it after the import, so two
# KLayout runs sharing /tmp can delete each other's file (seen in CI: a fault
# build failed on a missing /tmp/bondpad_code_pre.py). Each run gets its own
# TMPDIR beside its output: TMP_DIR, an absolute folder from tmp_dir.
proc cabin::layout::command {design_path gds_path tmp_dir} {
    set script [file join $::cabin::root layout bandgap.py]
    set klayout_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]
    return [list env KLAYOUT_PATH=$klayout_path TMPDIR=$tmp_dir \
        klayout -zz -r $script \
        -rd design=[file normalize $design_path] -rd out=[file normalize $gds_path]]
}

# An absolute folder beside GDS_PATH, named after it and this process
proc cabin::layout::tmp_dir {gds_path} {
    return [file join [file dirname [file normalize $gds_path]] \
        klayout-tmp-[file rootname [file tail $gds_path]]-[pid]]
}

# KLayout runs the glue in layout/ with the kit's PCell libraries on KLAYOUT_PATH
proc cabin::layout::write {design_path gds_path} {
    if {![file readable $design_path]} {
        error "$design_path: cannot read the design" {} {CABIN DESIGN}
    }
    if {[auto_execok klayout] eq ""} {
        error "layout: klayout is not on PATH" {} {CABIN LAYOUT}
    }
    file mkdir [file dirname $gds_path]
    set tmp [tmp_dir $gds_path]
    file delete -force $tmp
    file mkdir $tmp
    set failed [catch {exec {*}[command $design_path $gds_path $tmp] 2>@1} output]
    file delete -force $tmp
    if {$failed} {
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
