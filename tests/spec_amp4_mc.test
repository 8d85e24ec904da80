source [file join [file dirname [info script]] common.tcl]

# The spec check of amp4's mismatch Monte Carlo: the spec's sets form (three sets, seeds and
# seeds_long) and its validation, and the verdict on made-up figures (tests/cases/spec/amp4:
# figures.txt for the corner pairs, mc.txt for the three sets, all passing) with one set moved
# just past a limit while the other two pass: each term of the offset verdict, the common-mode
# error on each side, a run too few, a figure missing or garbled, and the run-by-run agreements.

# view pre alone (the spec's view ota, the amplifier around the extracted OTA, has its cases in
# tests/spec_amp4.test and tests/bench_view.test)
set amp [dict replace [::noble::spec::load [file join $::root_dir blocks amp4 amp4.spec]] views {pre}]
set corner_m [::noble::spec::read_figures [case_path spec amp4 figures.txt]]
set mc_m [::noble::spec::read_figures [case_path spec amp4 mc.txt]]
set base_m [concat $corner_m $mc_m]
set base_p [::noble::spec::read_figures [case_path spec amp4 predicted.txt]]
set sets {tt_mc ss_mc ff_mc}

proc verdict_of {m {p ""}} {
    if {$p eq ""} { set p $::base_p }
    return [::noble::spec::verdict $::amp [dict create pre [dict create measured $m predicted $p]]]
}
# Rows that gate and are not pass, as "row corner verdict" (SKIP: rows left out of the list).
proc failing {verdict {skip {}}} {
    set out {}
    foreach v $verdict {
        if {[dict exists $v stretch] && [dict get $v stretch]} continue
        if {[dict get $v row] in $skip} continue
        if {[dict get $v verdict] ne "pass"} { lappend out "[dict get $v row] [dict get $v corner] [dict get $v verdict]" }
    }
    return $out
}
# Replace the per-run values of FIGURE in SET by VALS (as many as the set has runs).
proc set_values {figs set figure vals} {
    set out {}
    set i 0
    foreach f $figs {
        if {[lindex $f 0] eq $set && [lindex $f 1] eq $figure} {
            if {$i >= [llength $vals]} { error "test: more $figure rows than values" }
            lappend out [list $set $figure [lindex $vals $i]]
            incr i
            continue
        }
        lappend out $f
    }
    if {$i != [llength $vals]} { error "test: $i $figure rows in $set, [llength $vals] values" }
    return $out
}
# A set's offsets replaced by VALS, with the prediction and the previous period moved along
# (so that only the offset row can fail).
proc with_offsets {figs set vals} {
    foreach f {offset offset_pred vos_prev} { set figs [set_values $figs $set $f $vals] }
    return $figs
}
# 20 values of mean MEAN, +/- SPREAD alternating: sample sigma = SPREAD sqrt(20/19).
proc offsets {mean spread} {
    set out {}
    for {set i 0} {$i < 20} {incr i} { lappend out [expr {$mean + ($i % 2 ? $spread : -$spread)}] }
    return $out
}
# The spread that gives 3 sigma = T (20 runs).
proc spread_for {t} { return [expr {$t / 3.0 / sqrt(20.0 / 19.0)}] }
# Remove the Nth (0-based) run of SET: every per-run figure of that run.
proc drop_run {figs set n} {
    set perrun {offset_seed offset offset_pred cm_out vos_op vos_prev cm_prev}
    set seen [dict create]
    set out {}
    foreach f $figs {
        lassign $f c name
        if {$c eq $set && $name in $perrun} {
            dict incr seen $name
            if {[dict get $seen $name] == $n + 1} continue
        }
        lappend out $f
    }
    return $out
}
# Delete (VALUE "") or replace the Kth value of FIGURE in SET.
proc edit_run {figs set figure k value} {
    set out {}
    set i 0
    foreach f $figs {
        if {[lindex $f 0] eq $set && [lindex $f 1] eq $figure} {
            if {$i == $k} {
                incr i
                if {$value ne ""} { lappend out [list $set $figure $value] }
                continue
            }
            incr i
        }
        lappend out $f
    }
    return $out
}

# --- the spec's Monte Carlo ---------------------------------------------------------------
test amp4-mc-spec "amp4's Monte Carlo: sets tt_mc, ss_mc, ff_mc with the kit's mismatch sections and nominal pairs; 20 and 60 unique seeds" -body {
    set mc [dict get $amp mc]
    list [::noble::spec::mc_set_names $amp] [dict get $mc sets] \
        [llength [::noble::spec::mc_seeds $amp short]] [llength [lsort -unique -integer [::noble::spec::mc_seeds $amp short]]] \
        [llength [::noble::spec::mc_seeds $amp long]] [llength [lsort -unique -integer [::noble::spec::mc_seeds $amp long]]] \
        [lmap r [lsearch -all -inline -index 1 [lmap r [dict get $amp rows] {list [dict get $r name] [dict get $r where]}] mc] {lindex $r 0}] \
        [lmap a [dict get $amp agree_mc] {list [dict get $a a] [dict get $a b] [dict get $a how] [dict get $a tol]}]
} -result {{tt_mc ss_mc ff_mc} {
        tt_mc {mos mos_tt_mismatch cap cap_typ_mismatch nominal tt_typ}
        ss_mc {mos mos_ss_mismatch cap cap_wcs_mismatch nominal ss_wcs}
        ff_mc {mos mos_ff_mismatch cap cap_bcs_mismatch nominal ff_bcs}
    } 20 20 60 60 {offset cm_error_mc offset_model} {{offset offset_pred abs 0.3e-3} {offset vos_prev abs 10e-6} {cm_out cm_prev abs 0.1e-3}}}

test amp4-mc-spine-form "the spine's one-set form loads as before: judged at corner mc, its seeds for both forms" -body {
    set sp [::noble::spec::load [file join $::root_dir blocks spine spine.spec]]
    list [::noble::spec::mc_has_sets $sp] [::noble::spec::mc_set_names $sp] \
        [expr {[::noble::spec::mc_seeds $sp long] eq [::noble::spec::mc_seeds $sp short]}] [llength [::noble::spec::mc_seeds $sp]]
} -result {0 mc 1 20}

test amp4-mc-spec-bad "a bad Monte Carlo section is an error naming the fault" -setup {
    set d [makeDirectory mcspec]
    set good [::noble::env::slurp [file join $::root_dir blocks amp4 amp4.spec]]
} -body {
    set out {}
    foreach {what from to} {
        repeat       "seeds \{11 12 13"  "seeds \{11 11 13"
        count        "runs 20"           "runs 19"
        count_long   "runs_long 60"      "runs_long 61"
        literal      "seeds \{11 12 13"  "seeds \{11 \$s 13"
        no_long      "runs_long 60"      ""
        no_mos       "tt_mc \{mos mos_tt_mismatch cap" "tt_mc \{cap"
        no_cap       "ss_mc \{mos mos_ss_mismatch cap cap_wcs_mismatch" "ss_mc \{mos mos_ss_mismatch"
        no_nominal   " nominal ff_bcs\}"  "\}"
        bad_nominal  "nominal ss_wcs"    "nominal ss_nowhere"
        wrong_pair   "nominal ff_bcs"    "nominal ff_typ"
        unknown      "runs 20"           "runs 20 seedz \{1 2\}"
        corner_name  "tt_mc \{mos"        "tt_typ \{mos"
        set_key      "nominal tt_typ\}"   "nominal tt_typ colour red\}"
    } {
        if {[string first $from $good] < 0} { error "test: '$from' not in amp4.spec" }
        set f [makeFile [string map [list $from $to] $good] $what.spec $d]
        lappend out $what [catch {::noble::spec::load $f} m] [string match "noble: *mc*" $m]
    }
    set out
} -cleanup { removeDirectory mcspec } -result {repeat 1 1 count 1 1 count_long 1 1 literal 1 1 no_long 1 1 no_mos 1 1 no_cap 1 1 no_nominal 1 1 bad_nominal 1 1 wrong_pair 1 1 unknown 1 1 corner_name 1 1 set_key 1 1}

test amp4-mc-spec-msg "the errors say what is wrong: repeated seeds, a count, a nominal corner that does not exist" -setup {
    set d [makeDirectory mcspec2]
    set good [::noble::env::slurp [file join $::root_dir blocks amp4 amp4.spec]]
} -body {
    set rep [list "seeds \{11 12 13" "seeds \{11 11 13"]
    list [catch {::noble::spec::load [makeFile [string map $rep $good] a.spec $d]} m1] \
         [string match "*mc seeds repeat*" $m1] \
         [catch {::noble::spec::load [makeFile [string map {"runs 20" "runs 19"} $good] b.spec $d]} m2] \
         [string match "*mc has 19 runs but 20 seeds*" $m2] \
         [catch {::noble::spec::load [makeFile [string map {"nominal ss_wcs" "nominal ss_nowhere"} $good] c.spec $d]} m3] \
         [string match "*set ss_mc: nominal corner 'ss_nowhere' is not a corner*" $m3]
} -cleanup { removeDirectory mcspec2 } -result {1 1 1 1 1 1}

# --- the base case ------------------------------------------------------------------------
test amp4-mc-base "the made-up sets pass every Monte Carlo row and agreement; each is judged once per set" -body {
    set v [verdict_of $base_m]
    set mcrows [lmap x $v {expr {[dict get $x corner] in $::sets ? "[dict get $x row] [dict get $x corner]" : [continue]}}]
    list [failing $v] [llength $mcrows] [lsort -unique [lmap r $mcrows {lindex $r 1}]]
} -result {{} 18 {ff_mc ss_mc tt_mc}}

# --- the offset verdict: each term alone just past 5 mV in one set, the others passing ------
test amp4-mc-offset-sigma "3 sigma 5.0001 mV with mean 0 in ss_mc alone fails; 4.9999 mV passes" -body {
    list [failing [verdict_of [with_offsets $base_m ss_mc [offsets 0 [spread_for 5.0001e-3]]]]] \
         [failing [verdict_of [with_offsets $base_m ss_mc [offsets 0 [spread_for 4.9999e-3]]]]]
} -result {{{offset ss_mc FAIL}} {}}
# (A spread cut to 0.1 mV sigma also fails the tool's sigma model, row offset_model, which has
# cases of its own below: the two mean cases leave it out of the list.)
test amp4-mc-offset-mean "mean +4.7101 mV with 3 sigma 0.29 mV (5.0001 mV) in tt_mc alone fails; 4.9999 passes" -body {
    list [failing [verdict_of [with_offsets $base_m tt_mc [offsets 4.7101e-3 [spread_for 0.29e-3]]]] offset_model] \
         [failing [verdict_of [with_offsets $base_m tt_mc [offsets 4.7099e-3 [spread_for 0.29e-3]]]] offset_model]
} -result {{{offset tt_mc FAIL}} {}}
test amp4-mc-offset-neg "a negative mean: -4.7101 mV with 3 sigma 0.29 mV in ff_mc alone fails; -4.7099 passes" -body {
    list [failing [verdict_of [with_offsets $base_m ff_mc [offsets -4.7101e-3 [spread_for 0.29e-3]]]] offset_model] \
         [failing [verdict_of [with_offsets $base_m ff_mc [offsets -4.7099e-3 [spread_for 0.29e-3]]]] offset_model]
} -result {{{offset ff_mc FAIL}} {}}
test amp4-mc-offset-value "the offset row's value is |mean| + 3 sigma of the set's runs" -body {
    set v [verdict_of [with_offsets $base_m ss_mc [offsets -1e-3 [spread_for 3e-3]]]]
    set r [lsearch -inline -all -regexp [lmap x $v {list [dict get $x row] [dict get $x corner] [dict get $x value]}] {^offset ss_mc }]
    lindex $r 0 2
} -match float -result {4e-3 rel 1e-9}

# --- the common-mode error over the runs: one run just past each side in one set ------------
foreach {set sign} {tt_mc 1 ss_mc -1 ff_mc 1 ff_mc -1} {
    test amp4-mc-cm-$set-$sign "cm_out [expr {$sign * 30}].0001 mV in one run of $set alone fails cm_error_mc; [expr {$sign * 30}] mV passes" -body {
        set m1 [edit_run [edit_run $base_m $set cm_out 7 [expr {$sign * 0.0300001}]] $set cm_prev 7 [expr {$sign * 0.0300001}]]
        set m2 [edit_run [edit_run $base_m $set cm_out 7 [expr {$sign * 0.03}]] $set cm_prev 7 [expr {$sign * 0.03}]]
        list [failing [verdict_of $m1]] [failing [verdict_of $m2]]
    } -result [list [list "cm_error_mc $set FAIL"] {}]
}

# --- a run too few, a figure missing or garbled, the form and the seeds ---------------------
test amp4-mc-19 "a set with 19 runs instead of 20: its rows are MISSING (never a pass), the other sets pass" -body {
    failing [verdict_of [drop_run $base_m ss_mc 4]]
} -result {{offset ss_mc MISSING} {cm_error_mc ss_mc MISSING} {offset_model ss_mc MISSING} {agree:offset~offset_pred ss_mc MISSING} {agree:offset~vos_prev ss_mc MISSING} {agree:cm_out~cm_prev ss_mc MISSING}}
test amp4-mc-19-note "the note says how many runs the spec asks for the form that ran" -body {
    set v [verdict_of [drop_run $base_m ss_mc 4]]
    lindex [lsearch -all -inline -regexp [lmap x $v {list [dict get $x row] [dict get $x corner] [dict get $x note]}] {^offset ss_mc}] 0 2
} -result {ss_mc: 19 Monte Carlo runs, the spec asks 20 (short form)}
test amp4-mc-one-figure "one offset of a set missing: the rows that use it are MISSING (the offset model's row takes the operating-point draws)" -body {
    failing [verdict_of [edit_run $base_m tt_mc offset 3 ""]]
} -result {{offset tt_mc MISSING} {agree:offset~offset_pred tt_mc MISSING} {agree:offset~vos_prev tt_mc MISSING}}
test amp4-mc-one-draw "one run's fourth more draw (vos_d4) missing or garbled: the offset model's row MISSING there alone" -body {
    list [failing [verdict_of [edit_run $base_m ss_mc vos_d4 7 ""]]] [failing [verdict_of [edit_run $base_m ss_mc vos_d4 7 x]]]
} -result {{{offset_model ss_mc MISSING}} {{offset_model ss_mc MISSING}}}
test amp4-mc-cm-missing "one cm_out of a set missing: cm_error_mc and its agreement MISSING" -body {
    failing [verdict_of [edit_run $base_m ff_mc cm_out 19 ""]]
} -result {{cm_error_mc ff_mc MISSING} {agree:cm_out~cm_prev ff_mc MISSING}}
test amp4-mc-garbled "a garbled offset (not a number) in a set: MISSING, never a pass" -body {
    failing [verdict_of [edit_run $base_m tt_mc offset 0 abc]]
} -result {{offset tt_mc MISSING} {agree:offset~offset_pred tt_mc MISSING} {agree:offset~vos_prev tt_mc MISSING}}
test amp4-mc-garbled-file "a garbled Monte Carlo figures file (a line cut short, a value not a number) is an error" -setup {
    set d [makeDirectory mcgarb]
    set text [::noble::env::slurp [case_path spec amp4 mc.txt]]
    set f1 [makeFile [string map {"tt_mc offset_seed 12\n" "tt_mc offset_seed\n"} $text] g1.txt $d]
    set f2 [makeFile [string map {"ss_mc cm_out 0.0099" "ss_mc cm_out 9.9mV"} $text] g2.txt $d]
} -body {
    list [catch {::noble::spec::read_figures $f1} m1] [string match *unparsed* $m1] [catch {::noble::spec::read_figures $f2} m2] [string match "*not a number*" $m2]
} -cleanup { removeDirectory mcgarb } -result {1 1 1 1}
test amp4-mc-form "the form's row missing, or the long form claimed by a set of 20 runs: MISSING" -body {
    set m1 [lsearch -all -inline -not -regexp $base_m {^tt_mc mc_long }]
    set m2 [lmap f $base_m {expr {$f eq {ss_mc mc_long 0} ? {ss_mc mc_long 1} : $f}}]
    list [lindex [failing [verdict_of $m1]] 0] [lindex [failing [verdict_of $m2]] 0]
} -result {{offset tt_mc MISSING} {offset ss_mc MISSING}}
test amp4-mc-seeds "a run at a seed the spec does not name (20 runs all the same): MISSING" -body {
    failing [verdict_of [edit_run $base_m ff_mc offset_seed 0 99]]
} -result {{offset ff_mc MISSING} {cm_error_mc ff_mc MISSING} {offset_model ff_mc MISSING} {agree:offset~offset_pred ff_mc MISSING} {agree:offset~vos_prev ff_mc MISSING} {agree:cm_out~cm_prev ff_mc MISSING}}
test amp4-mc-long "a long-form set: the 60 seeds_long with mc_long 1 are judged (and pass); 59 of them are MISSING" -body {
    set long [::noble::spec::mc_seeds $amp long]
    set m [lsearch -all -inline -not -exact -index 0 $base_m tt_mc]
    lappend m {tt_mc mc_long 1}
    foreach s $long {
        set o [expr {1e-3 * sin($s)}]
        lappend m [list tt_mc offset_seed $s] [list tt_mc offset $o] [list tt_mc offset_pred $o] [list tt_mc vos_prev $o] \
            [list tt_mc cm_out 0.005] [list tt_mc cm_prev 0.005] [list tt_mc vos_op $o]
        foreach k {1 2 3 4 5} { lappend m [list tt_mc vos_d$k [expr {1e-3 * sin($s + $k)}]] }
    }
    list [failing [verdict_of $m]] [failing [verdict_of [drop_run $m tt_mc 59]]]
} -result {{} {{offset tt_mc MISSING} {cm_error_mc tt_mc MISSING} {offset_model tt_mc MISSING} {agree:offset~offset_pred tt_mc MISSING} {agree:offset~vos_prev tt_mc MISSING} {agree:cm_out~cm_prev tt_mc MISSING}}}
test amp4-mc-not-run "no Monte Carlo figures at all (the corner rows only): the Monte Carlo rows are MISSING, the rest pass" -body {
    lsort -unique [lmap r [failing [verdict_of $corner_m]] {lrange $r 1 2}]
} -result {{ff_mc MISSING} {ss_mc MISSING} {tt_mc MISSING}}

# --- the run-by-run agreements ---------------------------------------------------------------
test amp4-mc-agree-pred "one run's offset_pred 0.3001 mV off in ss_mc fails the agreement there; 0.2999 mV passes" -body {
    set o [lindex [::noble::spec::values $base_m ss_mc offset] 5]
    list [failing [verdict_of [edit_run $base_m ss_mc offset_pred 5 [expr {$o + 0.3001e-3}]]]] \
         [failing [verdict_of [edit_run $base_m ss_mc offset_pred 5 [expr {$o - 0.2999e-3}]]]]
} -result {{{agree:offset~offset_pred ss_mc FAIL}} {}}
test amp4-mc-agree-factor "offset_pred twice the offset, or of the other sign, in tt_mc fails the agreement" -body {
    set o [::noble::spec::values $base_m tt_mc offset]
    list [failing [verdict_of [set_values $base_m tt_mc offset_pred [lmap x $o {expr {2.0 * $x}}]]]] \
         [failing [verdict_of [set_values $base_m tt_mc offset_pred [lmap x $o {expr {-$x}}]]]]
} -result {{{agree:offset~offset_pred tt_mc FAIL}} {{agree:offset~offset_pred tt_mc FAIL}}}
test amp4-mc-agree-note "the agreement row shows the run farthest apart and its seed" -body {
    set o [lindex [::noble::spec::values $base_m ff_mc offset] 2]
    set v [verdict_of [edit_run $base_m ff_mc offset_pred 2 [expr {$o + 0.5e-3}]]]
    set r [lsearch -inline -regexp [lmap x $v {list [dict get $x row] [dict get $x corner] [dict get $x note]}] {^agree:offset~offset_pred ff_mc}]
    lindex $r 2
} -result {farthest apart of 20 runs (seed 13); 1 outside}
test amp4-mc-settle "a set whose last two periods part by 0.1001 mV in common mode, or 10.01 uV in offset, fails the settling agreement" -body {
    set c [lindex [::noble::spec::values $base_m tt_mc cm_out] 0]
    set o [lindex [::noble::spec::values $base_m ff_mc offset] 9]
    list [failing [verdict_of [edit_run $base_m tt_mc cm_prev 0 [expr {$c - 0.1001e-3}]]]] \
         [failing [verdict_of [edit_run $base_m ff_mc vos_prev 9 [expr {$o + 10.01e-6}]]]]
} -result {{{agree:cm_out~cm_prev tt_mc FAIL}} {{agree:offset~vos_prev ff_mc FAIL}}}

# --- the worst-of pickers, unequal inputs in both orders --------------------------------------
test amp4-mc-cm-worst "cm_err_mc is the run of the greatest magnitude, with its sign, in either order" -body {
    set out {}
    foreach vals {{0.004 -0.021 0.013} {0.013 -0.021 0.004} {-0.004 0.021 -0.013}} {
        set c [::noble::spec::values $base_m ss_mc cm_out]
        set c [lreplace $c 0 2 {*}$vals]
        lappend out [::noble::spec::derive $amp cm_err_mc ss_mc [set_values $base_m ss_mc cm_out $c] $base_p]
    }
    set out
} -result {-0.021 -0.021 0.021}
test amp4-mc-summary-worst "the summary names the worst common-mode run and its seed, in either order of the runs" -body {
    set out {}
    foreach order {fwd rev} {
        set m $base_m
        set c [::noble::spec::values $m tt_mc cm_out]
        set c [lreplace $c 4 5 -0.0251 0.0249]
        if {$order eq "rev"} { set c [lreplace $c 4 5 0.0249 -0.0251] }
        set m [set_values $m tt_mc cm_out $c]
        set line [lindex [::noble::bench::mc_summary $amp $m] 0]
        regexp {worst cm (\S+) mV at seed (\d+)} $line -> w s
        lappend out $w $s
    }
    set out
} -result {-25.1 15 -25.1 16}
test amp4-mc-summary "the summary of a set: mean, sigma with its 95 % interval, 3 sigma, |mean| + 3 sigma on known numbers" -body {
    set m [with_offsets $base_m ff_mc [offsets -1e-3 1e-3]]
    set line [lindex [::noble::bench::mc_summary $amp $m] 2]
    regexp {offset mean (\S+) mV, sigma (\S+) mV \(95 % interval (\S+) mV \.\. (\S+) mV\), 3 sigma (\S+) mV, \|mean\| \+ 3 sigma (\S+) mV} $line -> mean s lo hi s3 m3s
    set sig [expr {sqrt(20.0/19.0)}]
    list [string match "Monte Carlo ff_mc (20 runs, short form; mos_ff_mismatch with cap_bcs_mismatch, nominal ff_bcs)*" $line] \
        {*}[lmap {a b} [list $mean -1.0 $s $sig $lo [expr {$sig*sqrt(19/32.852)}] $hi [expr {$sig*sqrt(19/8.907)}] $s3 [expr {3*$sig}] $m3s [expr {1+3*$sig}]] {::noble::match::close $a $b 5e-4}]
} -result {1 1 1 1 1 1 1}


# --- the tool's offset sigma against each set's sample sigma (row offset_model) -------------
# offset_model_err = (vos_sigma predicted at the set's nominal pair - the set's sample sigma) /
# the sample sigma (the runs' operating-point draws, vos_op and vos_d1 .. vos_d5), just past 45 %
# on each side in one set alone.
proc pred_sigma {set e} {
    set sig [::noble::pick::sigma [::noble::spec::offset_model_sample $::amp $::base_m $set]]
    set nom [dict get $::amp mc sets $set nominal]
    return [edit_p $::base_p $nom vos_sigma [expr {$sig * (1.0 + $e)}]]
}
proc edit_p {figs corner figure value} {
    set out {}
    foreach f $figs {
        if {[lindex $f 0] eq $corner && [lindex $f 1] eq $figure} { lappend out [list $corner $figure $value]; continue }
        lappend out $f
    }
    return $out
}
test amp4-mc-model "the tool's sigma 45.01 % over the sample sigma (ss_mc) or 45.01 % under it (ff_mc) fails there alone; 44.99 % passes" -body {
    list [failing [verdict_of $base_m [pred_sigma ss_mc 0.4501]]] [failing [verdict_of $base_m [pred_sigma ss_mc 0.4499]]] \
         [failing [verdict_of $base_m [pred_sigma ff_mc -0.4501]]] [failing [verdict_of $base_m [pred_sigma ff_mc -0.4499]]]
} -result {{{offset_model ss_mc FAIL}} {} {{offset_model ff_mc FAIL}} {}}
test amp4-mc-model-nominal "the set's prediction is read at its nominal pair (tt_mc: tt_typ), not at another" -body {
    set p [edit_p $base_p tt_wcs vos_sigma 1.0]
    failing [verdict_of $base_m $p]
} -result {}
test amp4-mc-model-missing "the prediction's vos_sigma missing at the nominal pair: offset_model MISSING there" -body {
    set p {}
    foreach f $base_p { if {!([lindex $f 0] eq "ff_bcs" && [lindex $f 1] eq "vos_sigma")} { lappend p $f } }
    failing [verdict_of $base_m $p]
} -result {{offset_model ff_mc MISSING}}

cleanupTests
