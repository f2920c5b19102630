# ngspice batch runs

namespace eval cabin::ngspice {
    variable kit ihp-sg13g2

    # Lines that mean the run went wrong even when ngspice exits with 0. An operating point
    # that only the transient fallback reached is not trusted as a DC solution.
    variable failures {
        {^\s*error\M}
        {error:}
        {meas.* failed}
        {simulation interrupted}
        {doAnalyses:}
        {simulation\(s\) aborted}
        {no such vector}
        {is not available or has zero length}
        {Transient op started}
    }

    variable outcome
    variable finished 0

    # The options of the sign-off's [spice] table, so that our own runs of its benches solve
    # to the same tolerance
    variable options {reltol=1e-4 abstol=1e-15 vntol=1e-9 noopiter rshunt=1e15}
}

# A bench deck at a corner on CELLS, with the kit's corner sections and a fixed seed where given
proc cabin::ngspice::deck {corner cells body title {seed ""}} {
    set lines [list $title]
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines {*}[header $corner] ".include [file normalize $cells]"
    return "[join $lines \n]\n$body"
}

# The kit's corner sections, our options, the temperature and the supply of CORNER
proc cabin::ngspice::header {corner} {
    variable options
    return [list {*}[cabin::corners::libraries $corner] ".option $options" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"]
}

proc cabin::ngspice::fail {message} {
    throw {CABIN NGSPICE} $message
}

# Folder of a named run under ROOT
proc cabin::ngspice::folder {name {root ""}} {
    if {$root eq ""} {
        set root $::cabin::root
    }
    return [file join $root build run $name]
}

proc cabin::ngspice::run {name deck args} {
    return [dict get [run_many [list [list $name $deck]] {*}$args] $name]
}

# Decks should `set num_threads=1` in their .control block. We already run
# one ngspice per core, and threaded device evaluation on top of that only
# adds contention.
proc cabin::ngspice::run_many {jobs args} {
    variable kit
    variable outcome
    variable finished
    set root $::cabin::root
    foreach {option value} $args {
        switch -- $option {
            -root {set root $value}
            default {error "unknown option $option, expected -root"}
        }
    }

    # Tools and kit
    set program [auto_execok ngspice]
    if {$program eq ""} {
        fail "ngspice not found on PATH"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set spiceinit [file join $::env(PDK_ROOT) $kit libs.tech ngspice .spiceinit]
    if {![file isfile $spiceinit]} {
        fail "no ngspice setup for $kit at $spiceinit"
    }

    # Run folders
    set queue {}
    foreach job $jobs {
        set name [lindex $job 0]
        if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $name]} {
            fail "bad run name '$name'"
        }
        if {$name in $queue} {
            fail "run name $name given twice"
        }
        lappend queue $name
    }
    set folders {}
    foreach job $jobs {
        lassign $job name deck
        set folder [folder $name $root]
        file delete -force $folder
        file mkdir $folder
        file copy $spiceinit $folder
        set chan [open [file join $folder deck.sp] w]
        puts -nonewline $chan $deck
        close $chan
        dict set folders $name $folder
    }

    # Pool
    if {[catch {exec nproc} slots] || ![string is integer -strict $slots] || $slots < 1} {
        set slots 1
    }
    array unset outcome
    set finished 0
    set started 0
    while {$finished < [llength $queue]} {
        while {$started < [llength $queue] && $started - $finished < $slots} {
            set name [lindex $queue $started]
            start $program $name [dict get $folders $name]
            incr started
        }
        if {$finished < $started} {
            vwait ::cabin::ngspice::finished
        }
    }

    # Results
    set results {}
    set problems {}
    foreach name $queue {
        set folder [dict get $folders $name]
        set problem [judge $folder $outcome($name)]
        if {$problem ne ""} {
            lappend problems "$folder: $problem"
            continue
        }
        dict set results $name [parse [cabin::slurp [file join $folder run.out]]]
    }
    if {[llength $problems] > 0} {
        fail [join $problems \n]
    }
    return $results
}

proc cabin::ngspice::start {program name folder} {
    variable kit
    set here [pwd]
    try {
        cd $folder
        set log [open run.out w]
        set chan [open |[list env PDK=$kit OMP_NUM_THREADS=1 {*}$program -b deck.sp \
            < /dev/null 2>@1] r]
    } on error {message} {
        catch {close $log}
        done $name "cannot start ngspice ($message)"
        return
    } finally {
        cd $here
    }
    fconfigure $chan -blocking 0 -translation binary
    fconfigure $log -translation binary
    fileevent $chan readable [list [namespace current]::collect $name $chan $log]
}

proc cabin::ngspice::collect {name chan log} {
    puts -nonewline $log [::read $chan]
    if {![eof $chan]} {
        return
    }

    # Blocking again so that close waits for the exit status
    fileevent $chan readable {}
    fconfigure $chan -blocking 1
    close $log
    if {[catch {close $chan} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {set status "exit status [lindex $code 2]"}
            CHILDKILLED {set status "killed by [lindex $code 2]"}
            default {set status $message}
        }
        done $name $status
        return
    }
    done $name ""
}

proc cabin::ngspice::done {name status} {
    variable outcome
    variable finished
    set outcome($name) $status
    incr finished
}

# First reason the run in the folder failed, or an empty string
proc cabin::ngspice::judge {folder status} {
    variable failures
    if {$status ne ""} {
        return "ngspice failed, $status (see run.out)"
    }
    foreach line [split [cabin::slurp [file join $folder run.out]] \n] {
        foreach pattern $failures {
            if {[regexp -nocase -- $pattern $line]} {
                return [string trim $line]
            }
        }
    }
    return ""
}

# Lines of the form "name = value". Values are kept as printed, so a bad one
# can be reported by figures.
proc cabin::ngspice::parse {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

proc cabin::ngspice::figures {result names} {
    set values {}
    foreach name $names {
        if {![dict exists $result $name]} {
            fail "figure $name missing"
        }
        set value [cabin::number [dict get $result $name]]
        if {$value eq ""} {
            fail "figure $name is not a finite number ([dict get $result $name])"
        }
        lappend values $value
    }
    return $values
}
