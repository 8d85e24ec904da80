source [file join [file dirname [info script]] common.tcl]

# The spec check of the amplifier amp4 on the figures of one pre-layout run
# (tests/cases/spec/amp4: a passing set), and variants with one figure moved just past a limit
# at one corner pair while the other eight pass: each row, each side of its limit, each term of
# its verdict. Also a figure removed, a garbled figures file, and the agreement checks.

set amp_spec [::noble::spec::load [file join $::root_dir blocks amp4 amp4.spec]]
# The cases below judge view pre (the spec also declares view ota, the amplifier around the
# extracted OTA: its cases are at the end of this file and in tests/bench_view.test).
set amp [dict replace $amp_spec views {pre}]
# The corner pairs' figures of one run, and made-up Monte Carlo sets (mc.txt; its own cases are
# in spec_amp4_mc.test).
set base_m [concat [::noble::spec::read_figures [case_path spec amp4 figures.txt]] \
                   [::noble::spec::read_figures [case_path spec amp4 mc.txt]]]
set base_p [::noble::spec::read_figures [case_path spec amp4 predicted.txt]]
set corners [dict keys [dict get $amp corners]]

# Replace (or with value "" delete) one figure in a figures list.
proc edit {figs corner figure value} {
    set out {}
    set done 0
    foreach f $figs {
        if {!$done && [lindex $f 0] eq $corner && [lindex $f 1] eq $figure} {
            set done 1
            if {$value ne ""} { lappend out [list $corner $figure $value] }
            continue
        }
        lappend out $f
    }
    if {!$done} { error "test: no $figure at $corner" }
    return $out
}
# Several edits at one corner: {figure value ...}.
proc edits {figs corner kv} {
    foreach {f v} $kv { set figs [edit $figs $corner $f $v] }
    return $figs
}
# Move the 1 V step's gain error at CORNER to VALUE in both benches that measure it (the gain
# bench's ge_1 and the settling bench's settled step, vod_step), so that their agreement holds
# and only the row under test moves.
proc ge1_edit {figs corner value} {
    set e [::noble::spec::value $figs $corner settle_err]
    return [edits $figs $corner [list ge_1 $value vod_step [expr {(1.0 - $value) / (1.0 - $e)}]]]
}
proc verdict_of {m {p ""}} {
    if {$p eq ""} { set p $::base_p }
    return [::noble::spec::verdict $::amp [dict create pre [dict create measured $m predicted $p]]]
}
# Rows that gate and are not pass, as "row corner verdict" (stretch rows gate nothing; a row
# NOT RUN, its bench left out at that pair by CI's short form, neither; nor a row NOT BUILT, of a
# view that waits for an extraction).
proc failing {verdict} {
    set out {}
    foreach v $verdict {
        if {[dict exists $v stretch] && [dict get $v stretch]} continue
        if {[dict get $v verdict] ni {pass {NOT RUN} {NOT BUILT}}} { lappend out "[dict get $v row] [dict get $v corner] [dict get $v verdict]" }
    }
    return $out
}
# The same with the view: "row view corner verdict".
proc failing_views {verdict} {
    set out {}
    foreach v $verdict {
        if {[dict exists $v stretch] && [dict get $v stretch]} continue
        if {[dict get $v verdict] ni {pass {NOT RUN} {NOT BUILT}}} { lappend out "[dict get $v row] [dict get $v view] [dict get $v corner] [dict get $v verdict]" }
    }
    return $out
}

test amp4-spec-load "amp4's spec: pins, the nine corner pairs, views pre and ota, benches, rows with kinds and limits" -body {
    list [dict get $amp block] [dict get $amp pins] [llength $corners] [dict get $amp_spec views] \
        [dict keys [dict get $amp benches]] \
        [lmap r [dict get $amp rows] {list [dict get $r name] [dict get $r figure] [dict get $r kind] [dict get $r limit]}]
} -result {amp4 {VDD VSS VINP VINN VOUTP VOUTN VCM IBIAS PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B} 9 {pre ota} {gain tau loopgain supply noise settle} {{gain_error ge_1 absmax 0.01} {gain_error_2v ge_2 absmax 0.01} {vos_nominal vos_out absmax 2e-3} {pm pm min 60} {idd idd max 500e-6} {cm_error cm_err absmax 30e-3} {gain_error_stretch ge_1 absmax 0.002} {tau_agree tau_err absmax 0.25} {offset offset max 5e-3} {cm_error_mc cm_err_mc absmax 30e-3} {noise noise_tr max 150e-6} {noise_agree noise_err absmax 0.20} {trnoise_check tr_err absmax 0.20} {offset_model offset_model_err absmax 0.45} {settling_stretch settle_err max 1e-4} {beta_agree beta_err absmax 0.02}}}

test amp4-spec-pairs "the corner pairs: every MOS corner with every cap corner" -body {
    dict map {c p} [dict get $amp corners] { list [dict get $p mos] [dict get $p cap] }
} -result {tt_typ {mos_tt cap_typ} tt_wcs {mos_tt cap_wcs} tt_bcs {mos_tt cap_bcs} ss_typ {mos_ss cap_typ} ss_wcs {mos_ss cap_wcs} ss_bcs {mos_ss cap_bcs} ff_typ {mos_ff cap_typ} ff_wcs {mos_ff cap_wcs} ff_bcs {mos_ff cap_bcs}}

test amp4-spec-base "the run's figures pass every row that gates at every corner pair" -body {
    failing [verdict_of $base_m]
} -result {}

test amp4-spec-stretch "the stretch row is judged and printed and gates nothing" -body {
    set v [verdict_of [ge1_edit $base_m tt_typ 0.0021]]
    set r [lsearch -inline -all -regexp [lmap x $v {list [dict get $x row] [dict get $x corner] [dict get $x verdict]}] {gain_error_stretch tt_typ}]
    list $r [::noble::spec::misses $v]
} -result {{{gain_error_stretch tt_typ FAIL}} 0}

# --- each row just past its limit at one corner pair, the other eight passing --------------
test amp4-ge1 "gain error (1 V step) 1e-6 over 1 % at tt_wcs alone fails; at 1 % it passes" -body {
    list [failing [verdict_of [ge1_edit $base_m tt_wcs 0.01000001]]] [failing [verdict_of [ge1_edit $base_m tt_wcs 0.01]]]
} -result {{{gain_error tt_wcs FAIL}} {}}
test amp4-ge2 "gain error (2 V step) just over 1 % at ss_bcs alone fails" -body {
    list [failing [verdict_of [edit $base_m ss_bcs ge_2 0.01000001]]] [failing [verdict_of [edit $base_m ss_bcs ge_2 0.0099999]]]
} -result {{{gain_error_2v ss_bcs FAIL}} {}}
# The gain error rows judge the magnitude: a gain above C1/C2 (ge < 0) is as much an error.
test amp4-ge1-neg "gain error (1 V step) at -1.000001 % (gain above C1/C2) at ff_typ alone fails; at -1 % it passes; -5 % at tt_typ (the fault draw's survivor, the settling bench beside it) fails the row" -body {
    list [failing [verdict_of [ge1_edit $base_m ff_typ -0.01000001]]] [failing [verdict_of [ge1_edit $base_m ff_typ -0.01]]] \
         [failing [verdict_of [ge1_edit $base_m tt_typ -0.05]]]
} -result {{{gain_error ff_typ FAIL}} {} {{gain_error tt_typ FAIL}}}
test amp4-ge2-neg "gain error (2 V step) -0.011 at ss_wcs alone (the fault draw's survivor) fails; -1.000001 % fails; -0.99999 % passes" -body {
    list [failing [verdict_of [edit $base_m ss_wcs ge_2 -0.011]]] [failing [verdict_of [edit $base_m tt_typ ge_2 -0.01000001]]] \
         [failing [verdict_of [edit $base_m tt_typ ge_2 -0.0099999]]]
} -result {{{gain_error_2v ss_wcs FAIL}} {{gain_error_2v tt_typ FAIL}} {}}
test amp4-ge-stretch-neg "the stretch row on |ge_1|: -0.21 % at tt_bcs is judged FAIL and gates nothing" -body {
    set v [verdict_of [ge1_edit $base_m tt_bcs -0.0021]]
    list [lsearch -all -inline [lmap x $v {list [dict get $x row] [dict get $x corner] [dict get $x verdict]}] {gain_error_stretch tt_bcs FAIL}] \
         [::noble::spec::misses $v]
} -result {{{gain_error_stretch tt_bcs FAIL}} 0}
# The nominal output offset at zero input (the gain bench's vos_out, mismatch-free): 2 mV in
# magnitude, each sign, one pair alone (vos_pre beside it, so that the settled reading holds).
# An output offset V at pair C as a real one shows: the gain bench's zero-input output before
# and after the steps, and the settling bench's settled step moved by the same V.
proc with_offset {m c v} {
    set vs [::noble::spec::value $m $c vod_step]
    set vo [::noble::spec::value $m $c vos_out]
    return [edits $m $c [list vos_out $v vos_pre $v vod_step [expr {$vs - $vo + $v}]]]
}
test amp4-vos-nominal "the nominal output offset 2.0001 mV at tt_wcs or -2.0001 mV at ss_bcs alone fails; +-2 mV passes" -body {
    list [failing [verdict_of [with_offset $base_m tt_wcs 2.0001e-3]]] \
         [failing [verdict_of [with_offset $base_m ss_bcs -2.0001e-3]]] \
         [failing [verdict_of [with_offset $base_m tt_wcs 2e-3]]] \
         [failing [verdict_of [with_offset $base_m ss_bcs -2e-3]]]
} -result {{{vos_nominal tt_wcs FAIL}} {{vos_nominal ss_bcs FAIL}} {} {}}
test amp4-vos-nominal-half-input "-28 mV (one input device at half width, the fault draw's survivor) at every pair fails at every pair" -body {
    set m $base_m
    foreach c $corners { set m [with_offset $m $c -28e-3] }
    lsort -unique [lmap x [failing [verdict_of $m]] {lrange $x 0 0}]
} -result {vos_nominal}
test amp4-pm "phase margin just under 60 degrees at ff_typ alone fails (pm_alt beside it, so only the row fails)" -body {
    list [failing [verdict_of [edits $base_m ff_typ {pm 59.99999 pm_alt 60.5}]]] \
         [failing [verdict_of [edits $base_m ff_typ {pm 60.0 pm_alt 60.5}]]]
} -result {{{pm ff_typ FAIL}} {}}
# (the prediction moved beside it, so that idd's agreement with it holds and only the row fails)
test amp4-idd-op "supply current: the operating point's term just over 500 uA at tt_bcs alone fails" -body {
    failing [verdict_of [edits $base_m tt_bcs {idd_op 500.0005e-6 idd_avg 499e-6}] [edit $base_p tt_bcs idd 500e-6]]
} -result {{idd tt_bcs FAIL}}
test amp4-idd-avg "supply current: the transient average's term just over 500 uA at ss_typ alone fails" -body {
    list [failing [verdict_of [edits $base_m ss_typ {idd_op 499e-6 idd_avg 500.0005e-6}] [edit $base_p ss_typ idd 500e-6]]] \
         [failing [verdict_of [edits $base_m ss_typ {idd_op 499e-6 idd_avg 500e-6}] [edit $base_p ss_typ idd 500e-6]]]
} -result {{{idd ss_typ FAIL}} {}}
foreach term {cm_1p cm_1n cm_2p cm_2n} corner {ss_wcs ff_wcs tt_typ ff_bcs} {
    foreach sign {1 -1} {
        test amp4-cm-$term-$sign "common-mode error: $term at [expr {$sign * 30}].0001 mV at $corner alone fails (cm_zero and the period before it beside it)" -body {
            set m [edits $base_m $corner [list $term [expr {$sign * 0.0300001}] cm_zero [expr {$sign * 0.029}] cm_zero_prev [expr {$sign * 0.029}]]]
            set ok [edits $base_m $corner [list $term [expr {$sign * 0.03}] cm_zero [expr {$sign * 0.029}] cm_zero_prev [expr {$sign * 0.029}]]]
            list [failing [verdict_of $m]] [failing [verdict_of $ok]]
        } -result [list [list "cm_error $corner FAIL"] {}]
    }
}
# tau_err = (predicted - measured)/measured; each term moved, each side.
proc tau_case {corner which side} {
    set tm [::noble::spec::value $::base_m $corner tau]
    set tp [::noble::spec::value $::base_p $corner tau]
    set m $::base_m
    set p $::base_p
    set e [expr {$side * 0.2500001}]
    if {$which eq "measured"} {
        set t [expr {$tp / (1.0 + $e)}]
        # fu with it, so that tau's agreement with 1/(2 pi fu) still holds
        set m [edits $m $corner [list tau $t fu [expr {1.0 / (2.0 * acos(-1) * $t)}]]]
    } else {
        set p [edit $p $corner tau [expr {$tm * (1.0 + $e)}]]
    }
    return [failing [verdict_of $m $p]]
}
foreach which {measured predicted} corner {tt_typ ss_ss} {
    if {$corner eq "ss_ss"} { set corner ss_bcs }
    foreach side {1 -1} {
        test amp4-tau-$which-$side "tau agreement: the $which tau moved to [expr {$side * 25}].00001 % at $corner alone fails" -body {
            tau_case $corner $which $side
        } -result [list "tau_agree $corner FAIL"]
    }
}
proc beta_case {corner which side} {
    set bm [::noble::spec::value $::base_m $corner beta]
    set bp [::noble::spec::value $::base_p $corner beta]
    set e [expr {$side * 0.0200001}]
    if {$which eq "measured"} {
        return [failing [verdict_of [edit $::base_m $corner beta [expr {$bp / (1.0 + $e)}]]]]
    }
    return [failing [verdict_of $::base_m [edit $::base_p $corner beta [expr {$bm * (1.0 + $e)}]]]]
}
foreach which {measured predicted} corner {ff_wcs tt_bcs} {
    foreach side {1 -1} {
        test amp4-beta-$which-$side "feedback factor: the $which beta [expr {$side * 2}].00001 % off at $corner alone fails" -body {
            beta_case $corner $which $side
        } -result [list "beta_agree $corner FAIL"]
    }
}

# --- a figure removed, a garbled file, a view not run ------------------------------------
test amp4-missing "a figure missing at one corner pair makes its rows MISSING there, never a pass" -body {
    failing [verdict_of [edit $base_m ss_wcs cm_2n ""]]
} -result {{cm_error ss_wcs MISSING} {agree:cm_err~cm_zero ss_wcs MISSING}}
test amp4-missing-beta "the measured feedback factor missing: beta_agree MISSING" -body {
    failing [verdict_of [edit $base_m tt_typ beta ""]]
} -result {{beta_agree tt_typ MISSING}}
test amp4-not-run "no figures (the benches did not run): every row MISSING" -body {
    # 13 rows and 13 agreements at 9 corner pairs, 3 rows and 3 run-by-run agreements at 3 sets
    set v [::noble::spec::verdict $amp [dict create]]
    list [llength $v] [llength [lsearch -all -exact [lmap x $v {dict get $x verdict}] MISSING]]
} -result {252 252}
test amp4-garbled "a garbled figures file is an error" -setup {
    set d [makeDirectory amp4g]
    set f [makeFile "tt_typ ge_1 0.002\ntt_typ ge_2\n" g.txt $d]
} -body {
    list [catch {::noble::spec::read_figures $f} m] [string match *unparsed* $m]
} -cleanup { removeDirectory amp4g } -result {1 1}

# --- agreement with the independent simulations --------------------------------------------
test amp4-agree-tlf "the loop gain at 100 Hz twice the tool's beta A0 fails; 1.3 times passes" -body {
    set p [::noble::spec::value $base_p tt_wcs t_lf]
    list [failing [verdict_of [edit $base_m tt_wcs t_lf [expr {2.0 * $p}]]]] [failing [verdict_of [edit $base_m tt_wcs t_lf [expr {1.3 * $p}]]]]
} -result {{{agree:t_lf~pred.t_lf tt_wcs FAIL}} {}}
test amp4-agree-pm "pm_alt 6 degrees from pm fails; 4 passes" -body {
    set pm [::noble::spec::value $base_m ss_typ pm]
    list [failing [verdict_of [edit $base_m ss_typ pm_alt [expr {$pm + 6}]]]] [failing [verdict_of [edit $base_m ss_typ pm_alt [expr {$pm - 4}]]]]
} -result {{{agree:pm~pm_alt ss_typ FAIL}} {}}
test amp4-agree-idd "idd_avg 12.5 % over idd_op fails (the prediction beside the greater one)" -body {
    set i [::noble::spec::value $base_m ff_typ idd_op]
    failing [verdict_of [edit $base_m ff_typ idd_avg [expr {1.125 * $i}]] [edit $base_p ff_typ idd [expr {1.125 * $i}]]]
} -result {{agree:idd_op~idd_avg ff_typ FAIL}}
test amp4-agree-tau "tau twice 1/(2 pi fu) fails the agreement" -body {
    set fu [::noble::spec::value $base_m tt_typ fu]
    failing [verdict_of [edit $base_m tt_typ fu [expr {$fu / 2.0}]]]
} -result {{agree:tau~tau_fu tt_typ FAIL}}
test amp4-agree-cm "the stepped cycles' common mode 6 mV from the zero-input run's fails" -body {
    set z [::noble::spec::value $base_m ff_bcs cm_zero]
    failing [verdict_of [edits $base_m ff_bcs [list cm_zero [expr {$z + 0.015}] cm_zero_prev [expr {$z + 0.015}]]]]
} -result {{agree:cm_err~cm_zero ff_bcs FAIL}}

# --- derived figures: the worst of several, both orders -------------------------------------
test amp4-cm-worst "cm_err is the term of the greatest magnitude, with its sign, whatever the order" -body {
    set out {}
    foreach vals {{0.001 -0.004 0.002 0.003} {0.003 0.002 -0.004 0.001} {-0.001 0.004 -0.002 -0.003}} {
        set m $base_m
        foreach t {cm_1p cm_1n cm_2p cm_2n} v $vals { set m [edit $m tt_typ $t $v] }
        lappend out [::noble::spec::derive $amp cm_err tt_typ $m $base_p]
    }
    set out
} -result {-0.004 -0.004 0.004}
# The supply current is a magnitude with a sign of its own (drawn from VDD): a sign error fails
# the row (positive) and its agreement with the tool's prediction.
test amp4-idd-negative "idd of -102 uA at ss_wcs alone (a sign error, the fault draw's survivor) fails the row and the prediction's agreement" -body {
    failing [verdict_of [edits $base_m ss_wcs {idd_op -102e-6 idd_avg -102e-6}]]
} -result {{idd ss_wcs FAIL} {agree:idd~pred.idd ss_wcs FAIL}}
proc idd_row {v corner} {
    lmap x $v {expr {[dict get $x row] eq "idd" && [dict get $x corner] eq $corner ? [dict get $x verdict] : [continue]}}
}
test amp4-idd-sign "the row alone: -1e-12 A or 0 A fails (not positive), 1e-12 A passes, at one pair" -body {
    list [idd_row [verdict_of [edits $base_m ff_wcs {idd_op -1e-12 idd_avg -1e-12}]] ff_wcs] \
         [idd_row [verdict_of [edits $base_m ff_wcs {idd_op 0 idd_avg 0}]] ff_wcs] \
         [idd_row [verdict_of [edits $base_m ff_wcs {idd_op 1e-12 idd_avg 1e-12}]] ff_wcs]
} -result {FAIL FAIL pass}
# idd against pred.idd, rel 0.05 (::noble::match::close: of the greater of the two): each side,
# each term, one pair alone.
proc idd_to {corner k} {
    set p [::noble::spec::value $::base_p $corner idd]
    return [list idd_op [expr {$k * $p}] idd_avg [expr {$k * $p}]]
}
test amp4-agree-idd-pred "idd 5 % off the prediction (above: p/0.9499 at tt_typ; below: 0.9499 p at ff_bcs) fails there alone; p/0.9501 and 0.9501 p pass" -body {
    list [failing [verdict_of [edits $base_m tt_typ [idd_to tt_typ [expr {1/0.9499}]]]]] \
         [failing [verdict_of [edits $base_m tt_typ [idd_to tt_typ [expr {1/0.9501}]]]]] \
         [failing [verdict_of [edits $base_m ff_bcs [idd_to ff_bcs 0.9499]]]] \
         [failing [verdict_of [edits $base_m ff_bcs [idd_to ff_bcs 0.9501]]]]
} -result {{{agree:idd~pred.idd tt_typ FAIL}} {} {{agree:idd~pred.idd ff_bcs FAIL}} {}}
test amp4-agree-idd-pred-p "the predicted idd moved 5.3 % either way at ss_typ alone fails the agreement" -body {
    set m [::noble::spec::derive $amp idd ss_typ $base_m $base_p]
    list [failing [verdict_of $base_m [edit $base_p ss_typ idd [expr {$m * 1.053}]]]] [failing [verdict_of $base_m [edit $base_p ss_typ idd [expr {$m * 0.947}]]]]
} -result {{{agree:idd~pred.idd ss_typ FAIL}} {{agree:idd~pred.idd ss_typ FAIL}}}
# The settled readings: each pair of periods 0.1 mV (common mode) or 10 uV (output) apart and a
# little more, each sign, one pair alone.
test amp4-agree-settled "cm_pre 0.11 mV from cm_pre2, vos_out 11 uV from vos_pre, cm_zero 0.11 mV from cm_zero_prev fail there alone; 0.09 mV and 9 uV pass" -body {
    set out {}
    foreach {c a b d ok} {tt_typ cm_pre cm_pre2 0.11e-3 0.09e-3 ss_wcs vos_out vos_pre -11e-6 -9e-6 ff_bcs cm_zero cm_zero_prev -0.11e-3 0.09e-3} {
        set vb [::noble::spec::value $base_m $c $b]
        lappend out [failing [verdict_of [edit $base_m $c $a [expr {$vb + $d}]]]] [failing [verdict_of [edit $base_m $c $a [expr {$vb + $ok}]]]]
    }
    set out
} -result {{{agree:cm_pre~cm_pre2 tt_typ FAIL}} {} {{agree:vos_out~vos_pre ss_wcs FAIL}} {} {{agree:cm_zero~cm_zero_prev ff_bcs FAIL}} {}}
# A bench run that failed (failed.txt): its own FAIL row, and the rows its figures fed MISSING;
# the other benches' rows are judged as they are.
test amp4-failed-run "the noise run at ff_bcs failed: run:noise FAIL, the noise rows there MISSING, the gain rows judged" -body {
    set m [lsearch -all -inline -not -regexp $base_m {^ff_bcs (c1|c2|n1\S*|n2\S*|noise_ac|tr1|tr2|noise_tr|noise_n|vos_tr) }]
    set v [::noble::spec::verdict $amp [dict create pre [dict create measured $m predicted $base_p failed {{noise ff_bcs {rc=0 timestep too small}}}]]]
    list [failing $v] [lmap x $v {expr {[dict get $x row] eq "gain_error" && [dict get $x corner] eq "ff_bcs" ? [dict get $x verdict] : [continue]}}]
} -result {{{run:noise ff_bcs FAIL} {noise ff_bcs MISSING} {noise_agree ff_bcs MISSING} {trnoise_check ff_bcs MISSING} {agree:noise_tr~noise_ac ff_bcs MISSING} {agree:n1~pred.n1 ff_bcs MISSING} {agree:n2~pred.n2 ff_bcs MISSING}} pass}
# CI's short form (the spec's `ci`: the noise bench at tt_typ, ss_wcs and ff_bcs): the rows the
# noise bench feeds at a pair it left out (notrun.txt) are NOT RUN, printed and not counted; a
# figure missing at a pair it ran, or of another bench, is MISSING and fails; NOT RUN never
# hides a failed run.
proc noise_figs_dropped {m corners} {
    foreach c $corners {
        set m [lsearch -all -inline -not -regexp $m "^$c (c1|c2|n1\\S*|n2\\S*|noise_ac|tr1|tr2|noise_tr|noise_n|vos_tr) "]
    }
    return $m
}
test amp4-ci-spec "the spec's CI short form: the noise bench at tt_typ, ss_wcs, ff_bcs; a bench or pair the spec lacks is an error" -body {
    set ci [::noble::spec::ci_pairs $amp]
    list [dict keys $ci] [dict get $ci noise] \
         [catch {::noble::spec::ci_pairs [dict merge $amp {ci {nonesuch {tt_typ}}}]}] \
         [catch {::noble::spec::ci_pairs [dict merge $amp {ci {noise {tt_typ xx_yy}}}]}] \
         [catch {::noble::spec::ci_pairs [dict merge $amp {ci {noise {}}}]}]
} -result {noise {tt_typ ss_wcs ff_bcs} 1 1 1}
test amp4-ci-not-run "noise left out at the six other pairs: its rows there NOT RUN (not misses), every row at the three pairs judged" -body {
    set six {tt_wcs tt_bcs ss_typ ss_bcs ff_typ ff_wcs}
    set nr [lmap c $six {list noise $c "CI's short form runs it at tt_typ, ss_wcs, ff_bcs only"}]
    set v [::noble::spec::verdict $amp [dict create pre [dict create measured [noise_figs_dropped $base_m $six] predicted $base_p notrun $nr]]]
    set rows [lsort -unique [lmap x $v {expr {[dict get $x verdict] eq "NOT RUN" ? [dict get $x row] : [continue]}}]]
    list [::noble::spec::misses $v] [::noble::spec::not_run_count $v] $rows \
         [lsort -unique [lmap x $v {expr {[dict get $x verdict] eq "NOT RUN" ? [dict get $x corner] : [continue]}}]]
} -result {0 36 {agree:n1~pred.n1 agree:n2~pred.n2 agree:noise_tr~noise_ac noise noise_agree trnoise_check} {ff_typ ff_wcs ss_bcs ss_typ tt_bcs tt_wcs}}
test amp4-ci-missing-at-run-pair "a noise figure missing at a pair the short form ran (ss_wcs) is MISSING; a gain figure missing at a left-out pair is MISSING" -body {
    set six {tt_wcs tt_bcs ss_typ ss_bcs ff_typ ff_wcs}
    set nr [lmap c $six {list noise $c "CI's short form"}]
    set m [noise_figs_dropped $base_m $six]
    set v1 [::noble::spec::verdict $amp [dict create pre [dict create measured [edit $m ss_wcs noise_tr ""] predicted $base_p notrun $nr]]]
    set v2 [::noble::spec::verdict $amp [dict create pre [dict create measured [edit $m tt_wcs ge_2 ""] predicted $base_p notrun $nr]]]
    list [failing $v1] [failing $v2]
} -result {{{noise ss_wcs MISSING} {agree:noise_tr~noise_ac ss_wcs MISSING}} {{gain_error_2v tt_wcs MISSING}}}
test amp4-ci-failed "a noise run that failed at a pair the short form ran is a FAIL row and its rows MISSING, whatever else was left out" -body {
    set six {tt_wcs tt_bcs ss_typ ss_bcs ff_typ ff_wcs}
    set nr [lmap c $six {list noise $c "CI's short form"}]
    set m [noise_figs_dropped $base_m [concat $six ff_bcs]]
    set v [::noble::spec::verdict $amp [dict create pre [dict create measured $m predicted $base_p notrun $nr failed {{noise ff_bcs {timestep too small}}}]]]
    list [lindex [failing $v] 0] [llength [failing $v]] [::noble::spec::not_run_count $v]
} -result {{run:noise ff_bcs FAIL} 7 36}
test amp4-idd-worst "idd is the greater of the two measurements, both orders" -body {
    list [::noble::spec::derive $amp idd tt_typ [edits $base_m tt_typ {idd_op 2e-4 idd_avg 1e-4}] $base_p] \
         [::noble::spec::derive $amp idd tt_typ [edits $base_m tt_typ {idd_op 1e-4 idd_avg 2e-4}] $base_p]
} -result {2e-4 2e-4}
test amp4-pred "pred.NAME reads the prediction, not the measurement" -body {
    ::noble::spec::derive $amp pred.beta tt_typ $base_m [edit $base_p tt_typ beta 0.5]
} -result 0.5
# --- noise: the row, the prediction's agreement, the trnoise check, their agreements ---------
# A value just past 150 uV at one corner pair alone (noise_ac beside it, so that the transient's
# agreement with .noise holds and only the row fails).
test amp4-noise "the clocked transient's noise just over 150 uV at ss_bcs alone fails; at 150 uV it passes" -body {
    list [failing [verdict_of [edits $base_m ss_bcs {noise_tr 150.0001e-6}]]] [failing [verdict_of [edits $base_m ss_bcs {noise_tr 150e-6}]]]
} -result {{{noise ss_bcs FAIL}} {}}
# noise_err = (pred.noise - noise_ac) / noise_ac, just past each side at one pair, moved by each
# of its two terms (the measured and the predicted).
proc noise_ac_for {corner e} { return [expr {[::noble::spec::value $::base_p $corner noise] / (1.0 + $e)}] }
test amp4-noise-agree-meas "noise_ac with the prediction 20.01 % above (tt_typ) or below (ff_wcs) it fails there alone; 19.99 % passes" -body {
    list [failing [verdict_of [edit $base_m tt_typ noise_ac [noise_ac_for tt_typ 0.2001]]]] \
         [failing [verdict_of [edit $base_m tt_typ noise_ac [noise_ac_for tt_typ 0.1999]]]] \
         [failing [verdict_of [edit $base_m ff_wcs noise_ac [noise_ac_for ff_wcs -0.2001]]]] \
         [failing [verdict_of [edit $base_m ff_wcs noise_ac [noise_ac_for ff_wcs -0.1999]]]]
} -result {{{noise_agree tt_typ FAIL}} {} {{noise_agree ff_wcs FAIL}} {}}
test amp4-noise-agree-pred "the predicted noise 20.01 % over the measured at ss_typ, or 20.01 % under at tt_bcs, fails there alone" -body {
    set m1 [::noble::spec::value $base_m ss_typ noise_ac]
    set m2 [::noble::spec::value $base_m tt_bcs noise_ac]
    list [failing [verdict_of $base_m [edit $base_p ss_typ noise [expr {$m1 * 1.2001}]]]] \
         [failing [verdict_of $base_m [edit $base_p tt_bcs noise [expr {$m2 * 0.7999}]]]] \
         [failing [verdict_of $base_m [edit $base_p tt_bcs noise [expr {$m2 * 0.8001}]]]]
} -result {{{noise_agree ss_typ FAIL}} {{noise_agree tt_bcs FAIL}} {}}
test amp4-noise-missing "noise_ac missing at one pair: noise_agree and its agreement MISSING there, never a pass" -body {
    failing [verdict_of [edit $base_m tt_wcs noise_ac ""]]
} -result {{noise_agree tt_wcs MISSING} {agree:noise_tr~noise_ac tt_wcs MISSING}}
test amp4-noise-tr-missing "the transient's noise missing: the row and its agreement MISSING" -body {
    failing [verdict_of [edit $base_m ff_typ noise_tr ""]]
} -result {{noise ff_typ MISSING} {agree:noise_tr~noise_ac ff_typ MISSING}}
# tr_err: each phase's static transient against .noise of the same sources, each phase alone,
# each side.
proc tr_for {corner k e} { return [expr {[::noble::spec::value $::base_m $corner n${k}_placed] * (1.0 + $e)}] }
test amp4-trnoise "tr1 20.01 % over n1_placed (tt_typ) or tr2 20.01 % under n2_placed (ss_wcs) fails there alone; 19.99 % passes" -body {
    list [failing [verdict_of [edit $base_m tt_typ tr1 [tr_for tt_typ 1 0.2001]]]] \
         [failing [verdict_of [edit $base_m tt_typ tr1 [tr_for tt_typ 1 0.1999]]]] \
         [failing [verdict_of [edit $base_m ss_wcs tr2 [tr_for ss_wcs 2 -0.2001]]]] \
         [failing [verdict_of [edit $base_m ss_wcs tr2 [tr_for ss_wcs 2 -0.1999]]]] \
         [failing [verdict_of [edit $base_m ff_bcs tr2 [tr_for ff_bcs 2 0.2001]]]] \
         [failing [verdict_of [edit $base_m ff_bcs tr1 [tr_for ff_bcs 1 -0.2001]]]]
} -result {{{trnoise_check tt_typ FAIL}} {} {{trnoise_check ss_wcs FAIL}} {} {{trnoise_check ff_bcs FAIL}} {{trnoise_check ff_bcs FAIL}}}
test amp4-trnoise-worst "tr_err is the phase of the greater relative error, with its sign, in either order of the phases" -body {
    set a [edits $base_m tt_typ [list tr1 [tr_for tt_typ 1 -0.15] tr2 [tr_for tt_typ 2 0.10]]]
    set b [edits $base_m tt_typ [list tr1 [tr_for tt_typ 1 0.10] tr2 [tr_for tt_typ 2 -0.15]]]
    list [format %.4f [::noble::spec::derive $amp tr_err tt_typ $a $base_p]] [format %.4f [::noble::spec::derive $amp tr_err tt_typ $b $base_p]]
} -result {-0.1500 -0.1500}
# (rel: the difference against the greater of the two, ::noble::match::close)
test amp4-agree-noise-tr "the clocked transient's noise 40.01 % under noise_ac fails the agreement; 39.99 % passes" -body {
    set m [::noble::spec::value $base_m tt_typ noise_ac]
    list [failing [verdict_of [edit $base_m tt_typ noise_tr [expr {$m * 0.5999}]]]] [failing [verdict_of [edit $base_m tt_typ noise_tr [expr {$m * 0.6001}]]]]
} -result {{{agree:noise_tr~noise_ac tt_typ FAIL}} {}}
test amp4-agree-phase "one phase's .noise 20.01 % from the tool's term of that phase fails its agreement (n1 high, n2 low); 19.99 % passes" -body {
    set p1 [::noble::spec::value $base_p ss_bcs n1]
    set p2 [::noble::spec::value $base_p ff_typ n2]
    list [lsearch -all -inline [failing [verdict_of [edit $base_m ss_bcs n1 [expr {$p1 / 0.7999}]]]] agree:n1*] \
         [lsearch -all -inline [failing [verdict_of [edit $base_m ss_bcs n1 [expr {$p1 / 0.8001}]]]] agree:n1*] \
         [lsearch -all -inline [failing [verdict_of [edit $base_m ff_typ n2 [expr {$p2 * 0.7999}]]]] agree:n2*] \
         [lsearch -all -inline [failing [verdict_of [edit $base_m ff_typ n2 [expr {$p2 * 0.8001}]]]] agree:n2*]
} -result {{{agree:n1~pred.n1 ss_bcs FAIL}} {} {{agree:n2~pred.n2 ff_typ FAIL}} {}}
# The settling bench: its stretch row gates nothing; its 1 V step's gain error against the gain
# bench's.
test amp4-settling-stretch "settle_err just over 0.01 % is judged FAIL and gates nothing" -body {
    set v [verdict_of [edit $base_m ff_bcs settle_err 1.0001e-4]]
    set r [lsearch -inline -all -regexp [lmap x $v {list [dict get $x row] [dict get $x corner] [dict get $x verdict]}] {settling_stretch ff_bcs}]
    list $r [lsearch -all -inline [failing $v] settling*]
} -result {{{settling_stretch ff_bcs FAIL}} {}}
test amp4-agree-settle "ge_1 5.1e-5 from the settling bench's 1 V step fails the agreement; 4.9e-5 passes" -body {
    set g [::noble::spec::derive $amp ge_settle tt_typ $base_m $base_p]
    list [failing [verdict_of [edit $base_m tt_typ ge_1 [expr {$g + 5.1e-5}]]]] [failing [verdict_of [edit $base_m tt_typ ge_1 [expr {$g - 4.9e-5}]]]]
} -result {{{agree:ge_1~ge_settle tt_typ FAIL}} {}}
test amp4-ge-settle "ge_settle: 1 - (vod_step - vos_out)(1 - settle_err), worked from the formula" -body {
    # 1 - 0.998 x (1 - 2e-4) = 1 - 0.9978004 = 2.1996e-3
    # with vos_out +0.3 mV: 1 - 0.9977 x 0.9998 = 1 - 0.99750046 = 2.49954e-3; -0.3 mV: 1.89966e-3
    lmap o {0 3e-4 -3e-4} {
        format %.6g [::noble::spec::derive $amp ge_settle tt_typ [edits $base_m tt_typ [list vod_step 0.998 settle_err 2e-4 vos_out $o]] $base_p]
    }
} -result {0.0021996 0.00249954 0.00189966}
# --- the OTA on its own (blocks/fcota/fcota.spec) -------------------------------------------
set ota [::noble::spec::load [file join $::root_dir blocks fcota fcota.spec]]
set ota_m [::noble::spec::read_figures [case_path spec fcota figures.txt]]
set ota_p [::noble::spec::read_figures [case_path spec fcota predicted.txt]]
proc ota_verdict {m {p ""}} {
    if {$p eq ""} { set p $::ota_p }
    return [::noble::spec::verdict $::ota [dict create pre [dict create measured $m predicted $p]]]
}
test fcota-spec-base "the OTA's figures pass every row and agreement at every corner pair" -body {
    list [failing [ota_verdict $ota_m]] [lmap r [dict get $ota rows] {list [dict get $r name] [dict get $r kind] [dict get $r limit]}]
} -result {{} {{a_swing_p min 1000} {a_swing_n min 1000} {area_stretch max 0.04e-6}}}
test fcota-area-stretch "the OTA's area estimate just over 0.04 mm2 is judged FAIL at that pair and gates nothing" -body {
    set v [ota_verdict $ota_m [edit $ota_p tt_typ area_ota 0.040001e-6]]
    list [lsearch -all -inline [lmap x $v {list [dict get $x row] [dict get $x corner] [dict get $x verdict]}] {area_stretch tt_typ FAIL}] \
         [::noble::spec::misses $v]
} -result {{{area_stretch tt_typ FAIL}} 0}
foreach {row fig other corner} {a_swing_p a_2p a_2n ss_typ a_swing_n a_2n a_2p ff_wcs} {
    test fcota-$row "the gain just under 1000 at $corner alone fails $row (the prediction and the other end beside it)" -body {
        set p [edit $ota_p $corner a_sw2 1000.0]
        set m [edit $ota_m $corner $other 1000.5]
        list [failing [ota_verdict [edit $m $corner $fig 999.999] $p]] [failing [ota_verdict [edit $m $corner $fig 1000.0] $p]]
    } -result [list [list "$row $corner FAIL"] {}]
}
test fcota-agree-a0 "the open-loop gain half the tool's A0 fails the agreement; a missing figure is MISSING" -body {
    set a [::noble::spec::value $ota_p tt_bcs a0]
    list [failing [ota_verdict [edit $ota_m tt_bcs a_0 [expr {0.5 * $a}]]]] [failing [ota_verdict [edit $ota_m tt_bcs a_0 ""]]]
} -result {{{agree:a_0~pred.a0 tt_bcs FAIL}} {{agree:a_0~pred.a0 tt_bcs MISSING}}}
# --- view ota: the amplifier around the extracted OTA (amp4.spec, view ota) -----------------
# The spec's own view: declared, judged by the same rows as pre, NOT BUILT while the OTA's
# extraction does not exist, with CI's short form of its own; a spec that declares a view wrongly
# is an error.
proc spec_variant {name map} {
    set d [makeDirectory specvar]
    set f [file join $d $name.spec]
    set text [::noble::env::slurp [file join $::root_dir blocks amp4 amp4.spec]]
    set new [string map $map $text]
    if {$new eq $text} { error "test: the map changed nothing" }
    ::noble::env::spit $f $new
    return [::noble::spec::load $f]
}
test amp4-view-declared "view ota: the sub-block fcota, its words; pre and post built in; another name is an error" -body {
    list [dict get $amp_spec view ota sub] [dict get $amp_spec view ota text] [::noble::spec::view_sub $amp_spec ota] \
         [::noble::spec::view_sub $amp_spec pre] [::noble::spec::view_sub $amp_spec post] \
         [catch {::noble::spec::view_sub $amp_spec nonesuch} m] [string match "*no view nonesuch*" $m]
} -result {fcota {the schematic amplifier around the extracted OTA} fcota {} {} 1 1}
test amp4-view-load-errors "a view in views and not declared, declared and not in views, named twice, its sub-block the block itself or without a spec file, an unknown key, a built-in name: errors" -body {
    set out {}
    foreach {map pat} {
        {{views {pre ota}} {views {pre ota other}}}     {*unknown view 'other'*}
        {{views {pre ota}} {views {pre}}}                {*view ota is declared and not in views*}
        {{views {pre ota}} {views {pre ota ota}}}        {*named twice*}
        {{sub  fcota} {sub  amp4}}                       {*the block itself*}
        {{sub  fcota} {sub  nonesuch}}                   {*nonesuch has no spec file*}
        {{sub  fcota} {sub  fcota colour red}}           {*unknown key 'colour'*}
        {{view ota } {view post }}                       {*view post is built in*}
    } {
        lappend out [catch {spec_variant v $map} m] [string match $pat $m]
    }
    set out
} -cleanup { removeDirectory specvar } -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}
test amp4-view-ci "CI's short form: view ota's own (gain, tau, loopgain, supply, settle at tt_typ, ss_wcs, ff_bcs; noise and the Monte Carlo left out); pre keeps the spec's; a bad pair, bench or set is an error" -body {
    set c [::noble::spec::ci_pairs $amp_spec ota]
    list [dict get $c gain] [dict get $c settle] [dict get $c noise] [dict get $c mc_sets] [dict get [::noble::spec::ci_pairs $amp_spec pre] noise] \
         [catch {spec_variant v {{gain     {tt_typ ss_wcs ff_bcs}} {gain     {tt_typ xx_yy}}}} m1] [string match "*view ota: ci gain: xx_yy is not a corner pair*" $m1] \
         [catch {spec_variant v {{gain     {tt_typ ss_wcs ff_bcs}} {gains    {tt_typ}}}} m2] [string match "*names gains, which is not a corner bench*" $m2] \
         [catch {spec_variant v {{mc_sets  {}} {mc_sets  {tt_mc nonesuch}}}} m3] [string match "*nonesuch is not a Monte Carlo set*" $m3]
} -cleanup { removeDirectory specvar } -result {{tt_typ ss_wcs ff_bcs} {tt_typ ss_wcs ff_bcs} {} {} {tt_typ ss_wcs ff_bcs} 1 1 1 1 1 1}
test amp4-view-same-rows "view ota is judged by the same rows as pre: the run's figures pass both; a figure past its limit in ota alone fails there alone" -body {
    set figs [dict create pre [dict create measured $base_m predicted $base_p] ota [dict create measured $base_m predicted $base_p]]
    set v [::noble::spec::verdict $amp_spec $figs]
    dict set figs ota measured [edits $base_m ss_bcs {pm 59.99999 pm_alt 60.5}]
    set v2 [::noble::spec::verdict $amp_spec $figs]
    list [llength $v] [failing_views $v] [lsort -unique [lmap x $v {dict get $x view}]] [failing_views $v2] \
         [llength [lsearch -all [split [::noble::spec::table $v] \n] {* ota *}]]
} -result {504 {} {ota pre} {{pm ota ss_bcs FAIL}} 252}
test amp4-view-not-built "view ota while the OTA's extraction does not exist: every row NOT BUILT with the reason, none counted as a miss; a pre row still fails" -body {
    set figs [dict create pre [dict create measured $base_m predicted $base_p] ota [dict create notbuilt "waits for the extraction of fcota"]]
    set v [::noble::spec::verdict $amp_spec $figs]
    dict set figs pre measured [edit $base_m tt_typ ge_2 0.02]
    set v2 [::noble::spec::verdict $amp_spec $figs]
    list [::noble::spec::not_built_count $v] [::noble::spec::misses $v] \
         [lsort -unique [lmap x $v {expr {[dict get $x view] eq "ota" ? "[dict get $x verdict]: [regsub {^stretch row: gates nothing; } [dict get $x note] {}]" : [continue]}}]] \
         [failing_views $v2] [::noble::spec::misses $v2]
} -result {252 0 {{NOT BUILT: waits for the extraction of fcota}} {{gain_error_2v pre tt_typ FAIL}} 1}
test amp4-view-collect "the figures of view ota: NOT BUILT without the OTA's extraction; with it and no bench run, every row of the view MISSING (view ota not run)" -setup {
    set d [makeDirectory viewcollect]
} -body {
    set saved [array get ::env NOBLE_BUILD]
    set ::env(NOBLE_BUILD) $d
    set f1 [::noble::spec::collect $amp_spec]
    file mkdir [file join $d fcota extract]
    ::noble::env::spit [file join $d fcota extract fcota.spice] "* present\n"
    set f2 [::noble::spec::collect $amp_spec]
    set v2 [::noble::spec::verdict $amp_spec $f2]
    if {[llength $saved]} { set ::env(NOBLE_BUILD) [lindex $saved 1] } else { unset ::env(NOBLE_BUILD) }
    list [string match "view ota (the schematic amplifier around the extracted OTA) waits for the extraction of fcota*" [dict get $f1 ota notbuilt]] \
         [dict exists $f2 ota] \
         [lsort -unique [lmap x $v2 {expr {[dict get $x view] eq "ota" ? "[dict get $x verdict] [regsub {^stretch row: gates nothing; } [dict get $x note] {}]" : [continue]}}]]
} -cleanup { removeDirectory viewcollect } -result {1 0 {{MISSING view ota not run}}}
test amp4-view-mc-not-run "the Monte Carlo sets left out by CI's short form of view ota: every row of each set NOT RUN; a set missing without a notrun line stays MISSING" -body {
    set m [lsearch -all -inline -not -regexp $base_m {^(tt_mc|ss_mc|ff_mc) }]
    set nr [lmap s {tt_mc ss_mc} {list mc $s "CI's short form of view ota leaves it out"}]
    set v [::noble::spec::verdict [dict replace $amp_spec views {ota}] [dict create ota [dict create measured $m predicted $base_p notrun $nr]]]
    list [lsort -unique [lmap x $v {expr {[dict get $x corner] in {tt_mc ss_mc} ? [dict get $x verdict] : [continue]}}]] \
         [llength [lsearch -all -exact [lmap x $v {expr {[dict get $x corner] in {tt_mc ss_mc} ? 1 : [continue]}}] 1]] \
         [failing $v]
} -result {{{NOT RUN}} 12 {{offset ff_mc MISSING} {cm_error_mc ff_mc MISSING} {offset_model ff_mc MISSING} {agree:offset~offset_pred ff_mc MISSING} {agree:offset~vos_prev ff_mc MISSING} {agree:cm_out~cm_prev ff_mc MISSING}}}
test amp4-view-check-cli "noble-settle check amp4 in a build without the OTA's extraction: view ota's rows and its switches' rows NOT BUILT, counted apart in the message; view pre's missing figures fail" -setup {
    set d [makeDirectory viewcheck]
} -body {
    set saved [array get ::env NOBLE_BUILD]
    set ::env(NOBLE_BUILD) $d
    set rc [catch {::noble::cli::check amp4} m]
    set v [::noble::unmet::last_verdict amp4]
    if {[llength $saved]} { set ::env(NOBLE_BUILD) [lindex $saved 1] } else { unset ::env(NOBLE_BUILD) }
    list $rc [regexp {rows of amp4 are not met .*\((\d+) rows NOT BUILT: ota not built; the unmet list holds them\)} $m -> nb] $nb \
         [lsort -unique [lmap x $v {expr {[dict get $x view] eq "ota" ? [dict get $x verdict] : [continue]}}]] \
         [llength [lmap x $v {expr {[dict get $x view] eq "ota" && [dict get $x row] eq "switch_phases" ? 1 : [continue]}}]] \
         [lsort -unique [lmap x $v {expr {[dict get $x view] eq "pre" && [dict get $x row] ne "switch_phases" ? [dict get $x verdict] : [continue]}}]]
} -cleanup { removeDirectory viewcheck } -output {*} -match glob -result {1 1 2* {{NOT BUILT}} 7 MISSING}
cleanupTests
