# Robustness of the benches against the names that signoff's extraction gives the net pieces

package require json::write

namespace eval cabin::naming {
    # Fresh extractions a case needs, and how many draws it may take to find them, since an
    # extraction can repeat the names of an earlier one
    variable extractions 6
    variable draws_per_extraction 2

    # Fresh Monte Carlo seeds at tt with every mismatch section on, spread over the extractions
    variable seeds 120

    # A figure whose values over the extractions spread by more than this fraction of the largest
    # differs beyond four digits. Rows whose figure lies near zero take an absolute spread in the
    # row's unit instead.
    variable relative 1e-4
    variable absolute {line_regulation 1e-4}

    # What ngspice prints when gmin and source stepping failed and it took the operating point
    # from a transient
    variable fallback {Transient op started}

}

proc cabin::naming::fail {message} {
    throw {CABIN NAMING} $message
}

# Benches, guarded benches, rows and planted faults of a sign-off configuration. Each row maps to
# its bench, and each fault carries the bench of the row that catches it.
proc cabin::naming::configuration {config root} {
    set benches {}
    set guarded {}
    foreach entry [cabin::corners::tables $config bench $root] {
        if {![dict exists $entry name]} {
            fail "$config: a bench has no name"
        }
        lappend benches [dict get $entry name]
        if {[dict exists $entry post] && [string match "*cabin guard*" [dict get $entry post]]} {
            lappend guarded [dict get $entry name]
        }
    }
    set rows {}
    foreach entry [cabin::corners::tables $config spec $root] {
        foreach key {name figure} {
            if {![dict exists $entry $key]} {
                fail "$config: a row has no $key"
            }
        }
        set bench [lindex [split [dict get $entry figure] .] 0]
        set corners {}
        if {[dict exists $entry corners]} {
            set corners [regexp -all -inline {[A-Za-z0-9_]+} [dict get $entry corners]]
        }
        dict set rows [dict get $entry name] [dict create bench $bench corners $corners \
            samples [dict exists $entry samples]]
    }
    set faults {}
    foreach entry [cabin::corners::tables $config fault $root] {
        foreach key {name patch build fails} {
            if {![dict exists $entry $key]} {
                fail "$config: a fault has no $key"
            }
        }
        if {![regexp {^spec:([A-Za-z0-9_]+)$} [dict get $entry fails] -> row] || ![dict exists $rows $row]} {
            fail "$config: fault [dict get $entry name] is caught by '[dict get $entry fails]', not by a row"
        }
        dict set entry row $row
        dict set entry bench [dict get $rows $row bench]
        lappend faults $entry
    }
    return [dict create benches $benches guarded $guarded rows $rows faults $faults \
        corners [dict keys [cabin::corners::read $config $root]]]
}

# Rows open on the pending list, as patterns of row names
proc cabin::naming::open_rows {path} {
    if {![file isfile $path]} {
        fail "$path: no pending list"
    }
    set patterns {}
    foreach line [split [cabin::slurp $path] \n] {
        if {[regexp {^\s*[^#\s:]+:spec:(\S+)} $line -> pattern]} {
            lappend patterns $pattern
        }
    }
    return $patterns
}

# Values of signoff's spec/values.csv as a dict of {row where} to value
proc cabin::naming::values {path} {
    set values {}
    dict for {key entry} [cabin::report::values $path] {
        dict set values $key [cabin::number [lindex $entry 0]]
    }
    return $values
}

# Tolerance of a row's spread at SIZE, the largest magnitude of its values
proc cabin::naming::tolerance {row size} {
    variable relative
    variable absolute
    if {[dict exists $absolute $row]} {
        return [dict get $absolute $row]
    }
    return [expr {$relative * $size}]
}

# Values of several draws against each other. DRAWS is a list of {label values}. Returns a dict
# with the number of figures compared, each figure as {row where lowest highest draws}, the
# widest spread as a fraction of its tolerance, where it falls and what it spans, and the
# problems: a figure that some draws lack, and a spread beyond its tolerance.
proc cabin::naming::compare {draws} {
    if {[llength $draws] < 2} {
        fail "[llength $draws] draw, a comparison needs at least two"
    }
    set keys {}
    foreach draw $draws {
        foreach key [dict keys [lindex $draw 1]] {
            dict set keys $key 1
        }
    }
    set problems {}
    set figures {}
    set widest [dict create ratio 0.0 key {} spread 0.0 tolerance 0.0]
    foreach key [lsort [dict keys $keys]] {
        lassign $key row where
        set numbers {}
        set lacking {}
        foreach draw $draws {
            lassign $draw label found
            if {[dict exists $found $key]} {
                lappend numbers [dict get $found $key]
            } else {
                lappend lacking $label
            }
        }
        if {[llength $lacking] > 0} {
            lappend problems "$row at $where: no value in [join $lacking {, }]"
            continue
        }
        set lowest [tcl::mathfunc::min {*}$numbers]
        set highest [tcl::mathfunc::max {*}$numbers]
        set spread [expr {$highest - $lowest}]
        lappend figures [list $row $where $lowest $highest [llength $numbers]]
        set allowed [tolerance $row [expr {max(abs($lowest), abs($highest))}]]
        set ratio [expr {$spread == 0 ? 0.0 : ($allowed > 0 ? $spread / $allowed : Inf)}]
        if {$ratio > [dict get $widest ratio] || [dict get $widest key] eq ""} {
            set widest [dict create ratio $ratio key $key spread $spread tolerance $allowed \
                lowest $lowest highest $highest]
        }
        if {$spread > $allowed} {
            lappend problems [format "%s at %s: %.7g to %.7g over %d draws, a spread of %.3g beyond %.3g" \
                $row $where $lowest $highest [llength $numbers] $spread $allowed]
        }
    }
    return [dict create compared [dict size $keys] figures $figures widest $widest problems $problems]
}

# Problems of a row that has no value at a corner in any draw, unless the row is open
proc cabin::naming::absent {draws rows benches corners open} {
    set problems {}
    dict for {row entry} $rows {
        if {[dict get $entry bench] ni $benches || [dict get $entry samples]} {
            continue
        }
        set listed 0
        foreach pattern $open {
            if {[string match $pattern $row]} {
                set listed 1
            }
        }
        set wanted [expr {[llength [dict get $entry corners]] ? [dict get $entry corners] : $corners}]
        foreach corner $wanted {
            set seen 0
            foreach draw $draws {
                if {[dict exists [lindex $draw 1] [list $row $corner]]} {
                    set seen 1
                }
            }
            if {!$seen && !$listed} {
                lappend problems "$row at $corner: no value in any draw"
            }
        }
    }
    return $problems
}

# Logs under FOLDER that show the transient fallback, as a list of {path count}
proc cabin::naming::fallbacks {folder} {
    variable fallback
    set found {}
    set waiting [list $folder]
    while {[llength $waiting] > 0} {
        set waiting [lassign $waiting here]
        foreach path [lsort [glob -nocomplain -directory $here *]] {
            if {[file isdirectory $path]} {
                lappend waiting $path
            } elseif {[file tail $path] in {run.log run.out command.log post.log}} {
                set count [llength [lsearch -all [split [cabin::slurp $path] \n] *$fallback*]]
                if {$count > 0} {
                    lappend found [list $path $count]
                }
            }
        }
    }
    return $found
}

# Guard refusals of the guarded benches' run folders under a draw's spec folder
proc cabin::naming::refusals {spec guarded} {
    set found {}
    foreach bench $guarded {
        foreach folder [lsort [glob -nocomplain -type d -directory [file join $spec $bench] *]] {
            try {
                cabin::guard::run $bench $folder run.log
            } trap {CABIN GUARD} {message} {
                lappend found "$bench at [file tail $folder]: $message"
            }
        }
    }
    return $found
}

# Digest of the extracted netlists of a draw, which must each hold a subcircuit
proc cabin::naming::netlists {out} {
    set paths [lsort [glob -nocomplain -directory [file join $out netlists] *.spice]]
    if {[llength $paths] == 0} {
        fail "$out: no extracted netlist"
    }
    set text ""
    foreach path $paths {
        set body [cabin::slurp $path]
        if {![regexp -nocase -line {^\.subckt\s+\S+} $body] || ![regexp -nocase -line {^\.ends} $body]} {
            fail "$path: not a netlist with a subcircuit"
        }
        append text $body
    }
    return [exec md5sum << $text]
}

# One draw: signoff simulates BENCHES on a fresh extraction in OUT. A non-zero exit of signoff
# is a failed row, which the comparison judges, so only a missing table stops here.
proc cabin::naming::draw {root config benches out extra} {
    # signoff runs in ROOT, a fault's copy among them, so a relative OUT is taken from here
    set out [file normalize $out]
    file delete -force $out
    file mkdir [file dirname $out]
    set log $out.log
    set here [pwd]
    cd $root
    try {
        catch {exec signoff sim $config {*}$benches --out $out {*}$extra > $log 2>@1}
    } finally {
        cd $here
    }
    set table [file join $out spec values.csv]
    if {![file isfile $table]} {
        fail "$out: signoff wrote no table of values (see $log)"
    }
    return [dict create out $out log $log values [values $table] netlist [netlists $out]]
}

# Draws of one case until EXTRACTIONS distinct netlists are in hand
proc cabin::naming::draws {root config benches folder label count extra} {
    variable draws_per_extraction
    set done {}
    set digests {}
    set index 0
    while {[llength $digests] < $count} {
        incr index
        if {$index > $count * $draws_per_extraction} {
            fail "$label: $index draws gave only [llength $digests] distinct netlists"
        }
        set result [draw $root $config $benches [file join $folder ${label}_$index] $extra]
        if {[dict get $result netlist] in $digests} {
            puts "  $label draw $index: the extraction repeated an earlier one, drawn again"
            continue
        }
        lappend digests [dict get $result netlist]
        dict set result label "extraction [llength $digests]"
        lappend done $result
        puts "  $label draw $index: extraction [llength $digests] in [dict get $result out]"
    }
    return $done
}

# Run folders of the guarded benches under a draw's spec folder
proc cabin::naming::guarded_runs {spec guarded} {
    set count 0
    foreach bench $guarded {
        incr count [llength [glob -nocomplain -type d -directory [file join $spec $bench] *]]
    }
    return $count
}

# Guard refusals and logs with the transient fallback of each draw, as two lists of problems,
# and the number of guarded runs judged
proc cabin::naming::troubles {draws guarded} {
    set refused {}
    set fell {}
    set judged 0
    foreach one $draws {
        set spec [file join [dict get $one out] spec]
        incr judged [guarded_runs $spec $guarded]
        foreach reason [refusals $spec $guarded] {
            lappend refused "[dict get $one label]: $reason"
        }
        foreach pair [fallbacks $spec] {
            lappend fell "[dict get $one label]: [lindex $pair 0] ([lindex $pair 1] times)"
        }
    }
    return [list $refused $fell $judged]
}

# Judges the draws of one case: figures equal to four digits, every row with a value or open,
# no guard refusal and no transient fallback
proc cabin::naming::judge {label draws setup benches open} {
    set pairs [lmap one $draws {list [dict get $one label] [dict get $one values]}]
    set result [compare $pairs]
    set problems [dict get $result problems]
    lappend problems {*}[absent $pairs [dict get $setup rows] $benches [dict get $setup corners] $open]
    lassign [troubles $draws [dict get $setup guarded]] refused fell judged
    lappend problems {*}$refused {*}$fell
    return [dict merge $result [dict create case $label benches $benches draws [llength $draws] \
        guarded $judged refusals [llength $refused] fallbacks [llength $fell] problems $problems]]
}

# Each fault's patch applied to a copy of the project, with its build run
proc cabin::naming::plant {root fault folder} {
    file delete -force $folder
    file mkdir $folder
    set files [split [string trim [exec git -C $root ls-files --cached --others --exclude-standard]] \n]
    foreach name [concat $files [list build/design/bandgap.json]] {
        set from [file join $root $name]
        if {![file isfile $from]} {
            fail "$from: missing, so the fault's copy cannot be built (make builds it)"
        }
        file mkdir [file join $folder [file dirname $name]]
        file copy -force $from [file join $folder $name]
    }
    set here [pwd]
    cd $folder
    try {
        exec patch -p1 --batch --forward -i [file join $root [dict get $fault patch]] > patch.log 2>@1
        exec bash -eo pipefail -c [dict get $fault build] > build.log 2>@1
    } on error {message} {
        fail "fault [dict get $fault name]: the patch or the build failed in $folder ($message)"
    } finally {
        cd $here
    }
}

# Lowest and highest VREF of the Monte Carlo samples, from the mc runs' logs
proc cabin::naming::samples {draws} {
    set vrefs {}
    foreach one $draws {
        foreach folder [glob -nocomplain -type d -directory [file join [dict get $one out] spec mc] *] {
            set log [file join $folder run.log]
            if {[file isfile $log] && [regexp -line {^vref_mv = (\S+)} [cabin::slurp $log] -> text]
                    && [cabin::number $text] ne ""} {
                lappend vrefs [cabin::number $text]
            }
        }
    }
    if {[llength $vrefs] == 0} {
        return {}
    }
    return [list [llength $vrefs] [tcl::mathfunc::min {*}$vrefs] [tcl::mathfunc::max {*}$vrefs]]
}

proc cabin::naming::run {args} {
    variable extractions
    variable seeds
    set options [cabin::options naming $args [dict create \
        -config signoff/bandgap.toml -pending signoff/pending -extractions $extractions \
        -seeds $seeds -benches all -faults all -out [file join $::cabin::root build naming] \
        -root $::cabin::root]]
    set root [dict get $options -root]
    set config [dict get $options -config]
    set out [dict get $options -out]
    foreach key {-extractions -seeds} {
        set text [dict get $options $key]
        if {![regexp {^[0-9]+$} $text] || ($key eq "-extractions" && $text < 2)} {
            fail "$key $text: give a whole number[expr {$key eq {-extractions} ? { of at least 2} : {}}]"
        }
    }
    set count [scan [dict get $options -extractions] %d]
    set fresh [scan [dict get $options -seeds] %d]
    set setup [configuration $config $root]
    set open [open_rows [file join $root [dict get $options -pending]]]
    set benches [dict get $setup benches]
    if {[dict get $options -benches] ne "all"} {
        set benches [split [dict get $options -benches] ,]
        foreach bench $benches {
            if {$bench ni [dict get $setup benches]} {
                fail "-benches: $config has no bench $bench"
            }
        }
    }
    set faults [dict get $setup faults]
    if {[dict get $options -faults] ne "all"} {
        set names [split [dict get $options -faults] ,]
        set faults [lmap fault $faults {expr {[dict get $fault name] in $names ? $fault : [continue]}}]
        if {[llength $faults] != [llength [lsearch -all -inline -not $names none]]} {
            fail "-faults: $config has not every fault of [join $names {, }]"
        }
    }
    file mkdir $out

    # Block
    set cases {}
    if {[llength $benches] > 0} {
        puts "block: [join $benches {, }] on $count extractions"
        set done [draws $root $config $benches $out block $count {}]
        lappend cases [judge block $done $setup $benches $open]
    }

    # Fresh Monte Carlo seeds, a share on each extraction of their own
    if {$fresh > 0} {
        set share [expr {($fresh + $count - 1) / $count}]
        puts "mc: $fresh fresh seeds at tt, $share on each of $count extractions"
        set done {}
        set given 0
        set index 0
        while {$given < $fresh} {
            incr index
            set samples [expr {min($share, $fresh - $given)}]
            set result [draw $root $config mc [file join $out mc_$index] \
                [list --samples [expr {max(2, $samples)}] --seed $index]]
            dict set result label "seeds $index"
            lappend done $result
            incr given $samples
        }
        lassign [troubles $done [dict get $setup guarded]] refused fell judged
        set problems [concat $refused $fell]
        foreach one $done {
            set given [llength [lsearch -all -index 0 [dict keys [dict get $one values]] vce_mc]]
            if {$given == 0} {
                lappend problems "[dict get $one label]: no sample gave a value"
            }
        }
        set range [samples $done]
        if {[llength $range] == 0} {
            lappend problems "no Monte Carlo sample printed VREF"
        }
        lappend cases [dict create case mc benches mc draws [llength $done] compared [lindex $range 0] \
            range [lrange $range 1 2] guarded $judged refusals [llength $refused] fallbacks [llength $fell] \
            problems $problems]
    }

    # Planted faults, each on the bench of its row
    foreach fault $faults {
        set name [dict get $fault name]
        set copy [file join $out copy_$name]
        puts "fault $name: [dict get $fault bench] on $count extractions of its copy"
        plant $root $fault $copy
        set done [draws $copy $config [dict get $fault bench] $out fault_$name $count {}]
        lappend cases [judge "fault $name" $done $setup [list [dict get $fault bench]] $open]
    }
    return $cases
}

# The run's report: a verdict line for each case, its problems, and then each figure with its
# lowest and highest value over the draws
proc cabin::naming::text {cases} {
    set lines {}
    foreach one $cases {
        set problems [dict get $one problems]
        set verdict [expr {[llength $problems] ? "FAIL" : "pass"}]
        set guard [expr {[dict get $one refusals] ? "refused [dict get $one refusals] of" : "passed on"}]
        set guard "guard $guard [dict get $one guarded] runs"
        if {[dict get $one case] eq "mc"} {
            set range [dict get $one range]
            set spread [expr {[llength $range] ? [format "VREF %.2f to %.2f mV" {*}$range] : "no VREF"}]
            lappend lines [format "%-4s mc: %s samples in %d draws, %s, %s, %d fallbacks" $verdict \
                [dict get $one compared] [dict get $one draws] $spread $guard [dict get $one fallbacks]]
        } else {
            set widest [dict get $one widest]
            set where [expr {[llength [dict get $widest key]] ? [join [dict get $widest key] { at }] : "-"}]
            lappend lines [format "%-4s %s: %s on %d extractions, %d figures, widest spread %.3g of its tolerance (%s), %s, %d fallbacks" \
                $verdict [dict get $one case] [join [dict get $one benches] {, }] [dict get $one draws] \
                [dict get $one compared] [dict get $widest ratio] $where $guard [dict get $one fallbacks]]
        }
        foreach problem $problems {
            lappend lines "       $problem"
        }
        if {[dict exists $one figures]} {
            foreach figure [dict get $one figures] {
                lassign $figure row where lowest highest count
                set value [expr {$lowest == $highest ? [format %.7g $lowest] \
                    : [format "%.7g to %.7g" $lowest $highest]}]
                lappend lines "         $row at $where: $value ($count draws)"
            }
        }
    }
    return [join $lines \n]
}

proc cabin::naming::main {argv} {
    set start [clock seconds]
    set cases [run {*}$argv]
    puts [text $cases]
    puts "[llength $cases] cases in [expr {[clock seconds] - $start}] s"
    if {[llength [concat {*}[lmap one $cases {dict get $one problems}]]] > 0} {
        fail "the robustness run found cases that depend on the extraction's names"
    }
}
