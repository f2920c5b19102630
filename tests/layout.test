package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root
configure -tmpdir [file join $root build tests]

# The kit's PCell library writes <module>_pre.py into TMPDIR and deletes it;
# each KLayout run must get a TMPDIR of its own (a shared /tmp broke a fault
# build in CI)
test layout-tmpdir-own {the KLayout command sets a TMPDIR beside its output} -body {
    set tmp [cabin::layout::tmp_dir build/a/bandgap.gds]
    set command [cabin::layout::command d.json build/a/bandgap.gds $tmp]
    list [expr {"TMPDIR=[file normalize $tmp]" in $command}] \
        [string equal [file dirname $tmp] [file normalize build/a]]
} -result {1 1}

test layout-tmpdir-apart {two outputs get two TMPDIRs, in both orders} -body {
    set a [cabin::layout::tmp_dir build/a/bandgap.gds]
    set b [cabin::layout::tmp_dir build/b/bandgap.gds]
    set c [cabin::layout::tmp_dir build/a/other.gds]
    list [expr {$a ne $b}] [expr {$b ne $a}] [expr {$a ne $c}] \
        [string equal [file dirname $a] [file normalize build/a]]
} -result {1 1 1 1}

test layout-missing-design {a missing design is refused} -body {
    cabin::layout::write build/tests/no-such-design.json build/tests/x.gds
} -returnCodes error -match glob -result {*cannot read the design}

test layout-missing-field {a design without the pair's body net is refused by the glue} -body {
    set text [cabin::slurp tests/cases/bandgap.folded.json]
    if {![regsub {"body": "TAIL",\s*} $text {} text]} {
        error "no pair.body in the folded design"
    }
    cabin::layout::write [makeFile $text no_body.json] build/tests/no_body/bandgap.gds
} -cleanup {
    file delete -force build/tests/no_body
} -returnCodes error -match glob -result {*DesignError: design: pair.body: missing*}

# Magic named the extracted net pieces differently for two GDS files of the same geometry,
# and ngspice then followed another DC path, so the same design must give the same bytes
test layout-reproducible {two builds of one design in two folders are equal byte for byte} -body {
    set bytes {}
    foreach folder {layout_a layout_b} {
        set path [cabin::layout::write tests/cases/bandgap.folded.json build/tests/$folder/bandgap.gds]
        set chan [open $path rb]
        lappend bytes [read $chan]
        close $chan
        file delete -force build/tests/$folder
    }
    list [expr {[string length [lindex $bytes 0]] > 100000}] [string equal {*}$bytes]
} -result {1 1}

# Benches probe inner nets by the names of the top cell's labels, and the extraction names every
# other net piece anew on each run, so each probed net, NS and NCAS among them, carries a label
test layout-labels {every probed net is labelled in the top cell} -body {
    set path [cabin::layout::write tests/cases/bandgap.folded.json build/tests/layout_labels/bandgap.gds]
    set script [makeFile {
import pya
layout = pya.Layout()
layout.read(path)
top = layout.top_cell()
names = set()
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text():
            names.add(shape.text_string)
print(" ".join(sorted(names)))
} layout_labels.py]
    set found [exec klayout -b -r $script -rd path=$path]
    lmap net {VDD VSS VREF A B QB C PG PC NS NCAS TAIL FA FB XA X} {
        expr {$net in $found ? [continue] : $net}
    }
} -cleanup {
    file delete -force build/tests/layout_labels
} -result {}

cleanupTests
