package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root
configure -tmpdir [file join $root build tests]

set scratch [makeDirectory noise]
set cases [file join $root tests cases]

proc failure {script} {
    try {
        uplevel 1 $script
    } on error {message options} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

proc rounded {terms} {
    dict map {key value} $terms {format %.3f $value}
}

# Gains of the amplifier test's hand case: G + nVT/dVBE 4.4, nVT 26.8 mV, I x R2 0.45 V, K 16,
# sinks at a gm ratio of 0.375 and the load at 0.1
set referral [cabin::amplifier::referral {error_gain 4.4 nvt 0.0268 vr2 0.45} 16 0.375 0.1]
set units {mirror {flicker 2e-5 noise 4e-5} pair {flicker 1e-6 noise 2e-6} sink {flicker 3e-6 noise 5e-6}
    load {flicker 4e-6 noise 6e-6}}

# By hand, each unit's noise taken twice in quadrature (sqrt 2) times its gain: the mirror's
# 2e-5 of its current gives 28.284 uV per volt, times 0.4768 V (leg C) and times
# sqrt(17/32) x 4.4 x 0.0268 = 0.08595 V (leg A against B); the pair 1.414 x 4.4, the sinks
# 4.243 x 4.4 x 0.375 and the load 5.657 x 4.4 x 0.1, all in uV.
test noise-terms-hand {flicker terms against a hand calculation} -body {
    rounded [cabin::noise::terms $units $referral flicker]
} -result {mirror_c 13.486 mirror_a 2.431 pair 6.223 sink 7.000 load 2.489 rss 16.784}

test noise-referral-mismatch {the mismatch terms go through the same gains} -body {
    set parts {mirror {g 4 w 10 l 10} pair {g 20 w 100 l 4} sink {g 5 w 4 l 32} load {g 4 w 4 l 20}}
    set pmos {avt_mv_um 6.65 abeta_pct_um 0.852}
    set nmos {avt_mv_um 9.97 abeta_pct_um 0.98}
    set terms [cabin::amplifier::terms $parts {error_gain 4.4 nvt 0.0268 vr2 0.45} $pmos $nmos 16]
    set delta [cabin::amplifier::current_sigma $pmos 4 10 10]
    list [format %.6f [expr {[dict get $terms mirror_c] / (1e3 * $delta)}]] \
        [format %.6f [expr {[dict get $terms mirror_a] / (1e3 * $delta)}]] \
        [format %.6f [dict get $referral mirror_c]] [format %.6f [dict get $referral mirror_a]]
} -result {0.476800 0.085948 0.476800 0.085948}

# Unequal groups in both orders: the same terms and the same largest
test noise-largest-order {the largest term whatever the order the groups come in} -body {
    set forward {mirror {flicker 1e-5} pair {flicker 1e-6} sink {flicker 2e-5} load {flicker 3e-6}}
    set backward {load {flicker 3e-6} sink {flicker 2e-5} pair {flicker 1e-6} mirror {flicker 1e-5}}
    set a [cabin::noise::terms $forward $referral flicker]
    set b [cabin::noise::terms $backward $referral flicker]
    list [cabin::noise::largest $a] [cabin::noise::largest $b] [string equal [rounded $a] [rounded $b]]
} -result {sink sink 1}

test noise-largest-mirror {the leg C mirror where it is largest, either order} -body {
    list [cabin::noise::largest {mirror_c 9 mirror_a 1 pair 2 sink 3 load 4}] \
        [cabin::noise::largest {load 4 sink 3 pair 2 mirror_a 1 mirror_c 9}]
} -result {mirror_c mirror_c}

test noise-largest-equal {of two equal terms the first in the terms' order, either order} -body {
    list [cabin::noise::largest {mirror_c 1 mirror_a 1 pair 5 sink 1 load 5}] \
        [cabin::noise::largest {load 5 sink 1 pair 5 mirror_a 1 mirror_c 1}]
} -result {pair pair}

test noise-largest-missing {a missing term fails} -body {
    failure {cabin::noise::largest {mirror_c 1 mirror_a 1 pair 5 sink 1}}
} -result {{CABIN NOISE} {no load term}}

test noise-terms-missing {a group without its noise fails} -body {
    failure {cabin::noise::terms [dict remove $units pair] $referral flicker}
} -result {{CABIN NOISE} {no flicker of the pair}}

test noise-terms-zero {a group whose noise is zero fails rather than adding nothing} -body {
    failure {cabin::noise::terms [dict replace $units load {flicker 0.0 noise 1e-6}] $referral flicker}
} -result {{CABIN NOISE} {flicker of the load is 0.0}}

# A run of one load device (sg13_hv_pmos 3.25 x 16 um at 1 uA, VSD 0.6 V, tt, 27 C), as ngspice
# wrote it, and versions of it with a line garbled or left out
set load {device sg13_hv_pmos w_um 3.25 l_um 16 fingers 1 count 1 current_a 1e-6 vds_v 0.6}

test noise-run-unit {a run's figures: both flicker sources and every source in quadrature} -body {
    set run [cabin::noise::device_result [cabin::slurp [file join $cases noise_run_unit.out]] $load]
    list [dict get $run id_a] [dict get $run gm_s] [format %.5e [dict get $run flicker_a]] \
        [format %.5e [dict get $run noise_a]]
} -result {1.00002e-6 3.24649e-6 3.79677e-11 8.26356e-11}

test noise-run-nan {a source that is not a number fails} -body {
    failure {cabin::noise::device_result [cabin::slurp [file join $cases noise_run_nan.out]] $load}
} -result {{CABIN NOISE} {onoise_total_n.x0.nsg13_hv_pmos_idid is not a noise (nan)}}

test noise-run-missing {a run without its total fails} -body {
    failure {cabin::noise::device_result [cabin::slurp [file join $cases noise_run_missing.out]] $load}
} -result {{CABIN NGSPICE} {figure total_a missing}}

# igig (2.95852e-11 A) left out: sqrt(8.26356^2 - 2.95852^2) = 7.7158
test noise-run-short {sources that do not add up to the total fail} -body {
    failure {cabin::noise::device_result [cabin::slurp [file join $cases noise_run_short.out]] $load}
} -result {{CABIN NOISE} {the sources add up to 7.7158e-11, the run's onoise_total is 8.26356e-11}}

test noise-run-no-flicker {a run without a flicker source fails} -body {
    failure {cabin::noise::device_result [cabin::slurp [file join $cases noise_run_no_flicker.out]] $load}
} -result {{CABIN NOISE} {no flicker noise among the sources}}

test noise-run-current {a run whose drain current missed the target fails} -body {
    failure {cabin::noise::device_result [cabin::slurp [file join $cases noise_run_unit.out]] \
        [dict replace $load current_a 1.1e-6]}
} -result {{CABIN NOISE} {drain current 1.00002e-06 A, 1.1e-06 A asked}}

test noise-run-empty {a log without noise lines fails} -body {
    failure {cabin::noise::sources [cabin::noise::lines "vgs_v = 1.2\nid_a = 1e-6\n"]}
} -result {{CABIN NOISE} {no noise sources}}

set typical [dict get [cabin::corners::read signoff/bandgap.toml] tt]

test noise-deck-unreachable {a current the gate sweep cannot reach fails the run} -body {
    lindex [failure {cabin::noise::measure [dict create load [dict replace $load current_a 1.0]] $typical \
        $scratch}] 0
} -result {CABIN NGSPICE}

test noise-deck-load {the load device run through ngspice gives the recorded run's figures} -body {
    set units [cabin::noise::measure [dict create load $load] $typical $scratch]
    list [format %.4e [dict get $units load flicker]] [format %.4e [dict get $units load noise]]
} -result [list [format %.4e [expr {3.796774e-11 / 3.24649e-6}]] [format %.4e [expr {8.26356e-11 / 3.24649e-6}]]]

# The hand terms that bin/cabin size stored against a .noise run of the whole schematic of the
# sized design at tt, 27 C: each group's devices, and the groups together, for the flicker
# sources and for every source of the device. The leg B unit's noise reaches VREF through both
# mirror terms with one sign, where the hand terms add the two in quadrature, so the schematic's
# mirror group is expected some 10 % above them. The flicker together is against every device of
# the schematic; the whole device noise together against the four groups, because the HBTs' and
# resistors' white noise, which no hand term holds, is a large part of the schematic's total.
proc against {hand simulated bound} {
    set ratio [expr {max($hand / $simulated, $simulated / $hand)}]
    if {$ratio <= $bound} {
        return ok
    }
    return [format "hand %.2f uV, schematic %.2f uV" $hand $simulated]
}

proc stored {key} {
    set design [cabin::netlist::read_design build/design/bandgap.json]
    if {![dict exists $design sizing amplifier $key]} {
        error "build/design/bandgap.json: no sizing.amplifier.$key; run bin/cabin size"
    }
    return [list $design [dict get $design sizing amplifier $key]]
}

test noise-schematic {the stored flicker terms against the schematic's .noise run, within 1.4 times} -body {
    lassign [stored flicker_uv] design flicker
    set whole [dict get $design sizing amplifier device_noise_uv]
    set run [cabin::noise::schematic $design $typical $scratch]
    set result {}
    foreach {what terms} [list flicker $flicker noise $whole] {
        set groups [cabin::noise::by_group $terms]
        dict for {group hand} $groups {
            lappend result $what $group [against $hand [expr {1e6 * [dict get $run groups $group $what]}] 1.4]
        }
    }
    lappend result flicker together [against [dict get $flicker rss] [expr {1e6 * [dict get $run flicker_v]}] 1.4]
    set four [cabin::size::rss {*}[lmap group [dict keys $groups] {dict get $run groups $group noise}]]
    lappend result noise together [against [dict get $whole rss] [expr {1e6 * $four}] 1.4]
} -result {flicker mirror ok flicker pair ok flicker sink ok flicker load ok noise mirror ok noise pair ok\
    noise sink ok noise load ok flicker together ok noise together ok}

cleanupTests
