source [file join [file dirname [info script]] common.tcl]
source [file join $::tests_dir flow.tcl]

# The first release's amplifier, amp4, pre-layout, as `make` runs it on the default request:
# the sizing (both input types), its nine corner pairs' predictions, the benches at the nine
# corner pairs in CI's short form (the noise bench at tt_typ, ss_wcs and ff_bcs), the spec
# check; then the planted fault of the specification on a copy of the
# project: the patch that drops Cin from the tool's tau and feedback factor, after which the
# prediction-agreement check on the amplifier must fail.

test flow-amp4-size "noble-settle size requests/amp4.req: both input types sized, one kept (the other type's current, or that none of it meets every row), nine corner pairs predicted" -body {
    lassign [ns size [file join $::root_dir requests amp4.req]] rc out
    set p [::noble::spec::read_figures [::noble::env::build amp4 size predicted.txt]]
    set pairs [lsort -unique [lmap r $p {lindex $r 0}]]
    list $rc [llength $pairs] [regexp {input (nmos|pmos) kept: the least supply current that meets every row, (\S+ against \S+ with a (nmos|pmos) input|\S+; no (nmos|pmos)-input point meets every row)} $out] \
         [regexp {wall time of the sizing: [0-9.]+ s} $out]
} -result {0 9 1 1}

test flow-amp4-committed "the committed schematics, benches and datasheet hold what the sizing writes" -body {
    exec git -C $::root_dir status --porcelain -- blocks/amp4 blocks/fcota
} -result {}

test flow-amp4-report "the sizing report says why one input type was kept and lists both" -body {
    set t [::noble::env::slurp [::noble::env::build amp4 size report.md]]
    list [regexp {input \S+ kept: the least supply current} $t] [regexp {\| nmos \| [0-9.]+u \|} $t] [regexp {\| pmos \| } $t]
} -result {1 1 1}

# CI's short form (the spec's `ci`): the noise bench at tt_typ, ss_wcs and ff_bcs, every other
# bench at the nine pairs; `make bench` runs the noise bench at the nine pairs too.
test flow-amp4-bench "noble-settle bench amp4 --view pre --ci: every bench at the nine corner pairs but the noise bench (three), and the Monte Carlo: three sets of 20 seeds" -body {
    set t0 [clock seconds]
    set rc [ns_rc bench amp4 --view pre --ci]
    puts "wall time of noble-settle bench amp4 --view pre --ci (nine corner pairs, the noise bench at three, and the Monte Carlo): [expr {[clock seconds] - $t0}] s"
    set f [::noble::spec::read_figures [::noble::env::build amp4 pre figures.txt]]
    set nr [::noble::spec::read_runs [::noble::env::build amp4 pre notrun.txt]]
    list $rc [llength [lsort -unique [lmap r [lsearch -all -inline -exact -index 1 $f ge_1] {lindex $r 0}]]] \
        [lsort -unique [lmap r [lsearch -all -inline -exact -index 1 $f noise_tr] {lindex $r 0}]] \
        [lsort -unique [lmap n $nr {lindex $n 0}]] [lsort [lmap n $nr {lindex $n 1}]] \
        [lmap s {tt_mc ss_mc ff_mc} {llength [::noble::spec::values $f $s offset]}] \
        [lmap s {tt_mc ss_mc ff_mc} {::noble::spec::value $f $s mc_long}]
} -result {0 9 {ff_bcs ss_wcs tt_typ} noise {ff_typ ff_wcs ss_bcs ss_typ tt_bcs tt_wcs} {20 20 20} {0 0 0}}

test flow-amp4-check "noble-settle check amp4: every row that gates is met at every corner pair run and Monte Carlo set; the noise bench's rows at the six pairs left out print NOT RUN" -body {
    lassign [ns check amp4] rc out
    list $rc [regexp {every row of amp4 that gates is met} $out] [regexp {\(36 rows NOT RUN: } $out]
} -result {0 1 1}

# The noise bench at the pairs CI's short form runs: every figure present, the clocked
# transient's samples as many as the short form takes (tb_steps / 80), and the terms of each
# phase adding up to the phase's total (the bench's own sums, read back).
test flow-amp4-noise "noise at tt_typ, ss_wcs and ff_bcs: terms, phases, the transient's sample count" -body {
    set f [::noble::spec::read_figures [::noble::env::build amp4 pre figures.txt]]
    set bad {}
    foreach c {tt_typ ss_wcs ff_bcs} {
        set v [dict create]
        foreach n {n1_s1 n1_s2 n1_ota n1_rest n1 n2_s3 n2_ota n2_rest n2 noise_ac noise_n} { dict set v $n [::noble::spec::value $f $c $n] }
        set s1 [expr {sqrt([dict get $v n1_s1]**2 + [dict get $v n1_s2]**2 + [dict get $v n1_ota]**2 + [dict get $v n1_rest]**2)}]
        set s2 [expr {sqrt([dict get $v n2_s3]**2 + [dict get $v n2_ota]**2 + [dict get $v n2_rest]**2)}]
        set tot [expr {sqrt([dict get $v n1]**2 + [dict get $v n2]**2)}]
        if {![::noble::match::close $s1 [dict get $v n1] 1e-4 0]} { lappend bad "$c n1 $s1 vs [dict get $v n1]" }
        if {![::noble::match::close $s2 [dict get $v n2] 1e-4 0]} { lappend bad "$c n2 $s2 vs [dict get $v n2]" }
        if {![::noble::match::close $tot [dict get $v noise_ac] 1e-4 0]} { lappend bad "$c noise_ac" }
        if {[dict get $v noise_n] != 31} { lappend bad "$c noise_n [dict get $v noise_n]" }
    }
    set bad
} -result {}

# The Monte Carlo's figures against their independent prediction, run by run: the output offset
# against vos_op + inj (the same draw's operating point with the OTA in unity gain, plus the
# nominal run's charge step), within the spec's agree_mc tolerance (0.3 mV); the comparison
# fails with the offsets doubled, halved or of the other sign (a planted error in the value).
proc mc_runs_agree {offs preds tol} {
    set ok 1
    foreach o $offs p $preds { if {![::noble::match::close $o $p 0 $tol]} { set ok 0 } }
    return $ok
}
test flow-amp4-mc-pred "every run's offset agrees with offset_pred within 0.3 mV; doubled, halved or negated offsets do not" -body {
    set f [::noble::spec::read_figures [::noble::env::build amp4 pre figures.txt]]
    set out {}
    foreach s {tt_mc ss_mc ff_mc} {
        set o [::noble::spec::values $f $s offset]
        set p [::noble::spec::values $f $s offset_pred]
        lappend out [mc_runs_agree $o $p 0.3e-3] [mc_runs_agree [lmap x $o {expr {2.0*$x}}] $p 0.3e-3] \
            [mc_runs_agree [lmap x $o {expr {0.5*$x}}] $p 0.3e-3] [mc_runs_agree [lmap x $o {expr {-$x}}] $p 0.3e-3]
    }
    set out
} -result {1 0 0 0 1 0 0 0 1 0 0 0}

test flow-amp4-mc-stats "each set's statistics rows: mean, sigma, |mean| + 3 sigma and the 95 % interval of sigma of its 20 offsets" -body {
    set f [::noble::spec::read_figures [::noble::env::build amp4 pre figures.txt]]
    set out {}
    foreach s {tt_mc ss_mc ff_mc} {
        set o [::noble::spec::values $f $s offset]
        set sig [::noble::pick::sigma $o]
        lassign [::noble::stats::sigma_interval $sig 20] lo hi
        foreach {row want} [list offset_mean [::noble::pick::mean $o] offset_sigma $sig offset_m3s [::noble::pick::mean_3sigma $o] \
                offset_sigma_lo $lo offset_sigma_hi $hi cm_worst [::noble::pick::worst_magnitude [::noble::spec::values $f $s cm_out]]] {
            lappend out [::noble::match::close [::noble::spec::value $f $s $row] $want 1e-9]
        }
    }
    lsort -unique $out
} -result 1

test flow-fcota-bench "the OTA on its own: its gain bench at the nine corner pairs, every row and agreement met" -body {
    set r1 [ns_rc bench fcota --view pre]
    lassign [ns check fcota] r2 out
    list $r1 $r2 [regexp {every row of fcota that gates is met} $out]
} -result {0 0 1}

# The figures against the tool's own predictions where they measure the same quantity: the
# supply current (the tool fixes the reference current: within 5 %), the loop's crossover
# against 1/(2 pi tau_pred) (within 25 %), the gain error of the 1 V step (within a factor of 2).
test flow-amp4-vs-prediction "measured supply current, crossover and gain error against the prediction" -body {
    set m [::noble::spec::read_figures [::noble::env::build amp4 pre figures.txt]]
    set p [::noble::spec::read_figures [::noble::env::build amp4 size predicted.txt]]
    set bad {}
    foreach c {tt_typ ss_wcs ff_bcs} {
        set iddm [::noble::spec::value $m $c idd]
        set iddp [::noble::spec::value $p $c idd]
        if {![::noble::match::close $iddm $iddp 0.05]} { lappend bad "$c idd $iddm vs $iddp" }
        set fum [::noble::spec::value $m $c fu]
        set fup [::noble::spec::value $p $c fu]
        if {![::noble::match::close $fum $fup 0.25]} { lappend bad "$c fu $fum vs $fup" }
        set gm [::noble::spec::value $m $c ge_1]
        set gp [::noble::spec::value $p $c gain_err_1]
        if {$gm > 2.0 * $gp || $gp > 2.0 * $gm} { lappend bad "$c ge_1 $gm vs gain_err_1 $gp" }
    }
    set bad
} -result {}

# --- the planted fault: Cin dropped from the tool's tau and feedback factor ------------------
# A copy of the tool (lib and bin) with the deliberate-bug patch applied to its lib predicts
# the figures of the reference design (the main run's design.tcl) in a build folder of its own
# that shares the main build's tables and holds the main run's measured figures of the same
# design; the spec check then judges the patched prediction against them. The feedback
# factor's agreement must fail at every corner pair.
set fault_dir [::noble::env::build faults dropcin]
proc dropcin_copy {} {
    set d $::fault_dir
    file delete -force $d
    set p [file join $d project]
    file mkdir $p [file join $d amp4 size] [file join $d amp4 pre]
    foreach sub {lib bin} { file copy [file join $::root_dir $sub] [file join $p $sub] }
    exec patch -s -d [file join $p lib] -p1 -i [case_path amp4 drop-cin.patch]
    file link -symbolic [file join $d tables] [::noble::env::build tables]
    file copy [::noble::env::build amp4 size design.tcl] [file join $d amp4 size design.tcl]
    foreach f {figures.txt notrun.txt} {
        if {[file exists [::noble::env::build amp4 pre $f]]} { file copy [::noble::env::build amp4 pre $f] [file join $d amp4 pre $f] }
    }
    return $p
}
# Run noble-settle of PROJECT (the copy, or the project itself) with the fault's build folder.
proc ns_fault {p args} { return [ns_project $p $::fault_dir {*}$args] }
# Corners where ROW has verdict V in the fault's verdict.
proc fault_rows {row v} {
    set out {}
    foreach r [::noble::unmet::read_verdict [file join $::fault_dir amp4 verdict.tcl]] {
        if {[dict get $r row] eq $row && [dict get $r verdict] eq $v} { lappend out [dict get $r corner] }
    }
    return $out
}

test fault-dropcin-patch "the patch says it is a deliberate test bug and changes only the copy" -body {
    set head [join [lrange [split [::noble::env::slurp [case_path amp4 drop-cin.patch]] \n] 0 1] " "]
    set p [dropcin_copy]
    list [string match "*deliberate test bug*" $head] \
         [expr {[::noble::env::slurp [file join $p lib noble fcamp.tcl]] ne [::noble::env::slurp [file join $::root_dir lib noble fcamp.tcl]]}]
} -result {1 1}

test fault-dropcin-unpatched "the unpatched tool's prediction of the same design passes the feedback factor's agreement (nine pairs) and the noise's (the three the noise bench ran)" -body {
    set r1 [lindex [ns_fault $::root_dir predict [file join $::root_dir requests amp4.req]] 0]
    set r2 [lindex [ns_fault $::root_dir check amp4] 0]
    list $r1 $r2 [llength [fault_rows beta_agree pass]] [fault_rows noise_agree pass]
} -result {0 0 9 {tt_typ ss_wcs ff_bcs}}

test fault-dropcin-agree "Cin dropped: the feedback factor's agreement with ngspice fails at every corner pair" -body {
    set p [file join $::fault_dir project]
    set r1 [lindex [ns_fault $p predict [file join $::root_dir requests amp4.req]] 0]
    set r2 [lindex [ns_fault $::root_dir check amp4] 0]
    list $r1 $r2 [fault_rows beta_agree FAIL] [lindex [::noble::unmet::caught_status amp4 dropcin beta_agree pre] 0]
} -result {0 1 {tt_typ tt_wcs tt_bcs ss_typ ss_wcs ss_bcs ff_typ ff_wcs ff_bcs} met}

# The same patch against the noise agreement. The patch drops Cin from tau and the feedback
# factor of the sizing's figures; the noise model takes Cin from the figure cin, which the patch
# leaves, so its noise prediction is the unpatched one and the noise agreement passes. (Cin
# dropped from the noise model as well moved the predicted noise by -10 % at tt_typ, design of
# 2026-12-17: inside the 20 % agreement; the noise agreement cannot see Cin on this design,
# the feedback factor's 2 % agreement does.) Printed; the pass is asserted so that a change
# shows.
test fault-dropcin-noise "Cin dropped: the noise agreement, run again on the patched prediction at the pairs the noise bench ran" -body {
    set fails [fault_rows noise_agree FAIL]
    puts "drop-Cin patch against the noise agreement: FAIL at [llength $fails] of the [llength [concat $fails [fault_rows noise_agree pass]]] corner pairs run ([join $fails { }])"
    list [fault_rows noise_agree pass] $fails
} -result {{tt_typ ss_wcs ff_bcs} {}}
cleanupTests
