source [file join [file dirname [info script]] common.tcl]

set spectext [::noble::unmet::spec_text]
set reqs [::noble::unmet::load]

# The number of a limit in the specification's words: "1 % or less" -> 0.01 (SI units).
proc spec_number {words} {
    if {![regexp {([0-9]+(?:\.[0-9]+)?)\s*(%|µV|mV|µA|°|mm²)} $words -> n u]} { error "no number in: $words" }
    switch -- $u {
        %   { return [expr {$n / 100.0}] }
        µV  { return [expr {$n * 1e-6}] }
        mV  { return [expr {$n * 1e-3}] }
        µA  { return [expr {$n * 1e-6}] }
        °   { return [expr {double($n)}] }
        mm² { return [expr {$n * 1e-6}] }
    }
}
# An error (signed: a gain error, a common-mode error) "or less" is judged on its magnitude.
proc spec_kind {words} {
    if {[regexp {or more} $words]} { return min }
    if {[regexp {within} $words]} { return absmax }
    if {[regexp {error} $words]} { return absmax }
    return max
}

test unmet-phrases "every requirement's phrase occurs exactly once in the specification" -body {
    set bad {}
    foreach r $reqs {
        lassign $r id body
        if {[catch {::noble::unmet::words $id $body $spectext} m]} { lappend bad "$id: $m" }
    }
    set bad
} -result {}

test unmet-limits "the project's limits equal the specification's numbers, row by row" -body {
    set out {}
    foreach r $reqs {
        lassign $r id body
        if {![dict exists $body limit]} continue
        set words [expr {[dict exists $body part] ? [dict get $body part] : [dict get $body find]}]
        if {[dict exists $body part] && [string match "*within*" [dict get $body find]]} { set words "within $words" }
        lassign [dict get $body limit] kind value
        set sk [spec_kind $words]
        set sv [spec_number $words]
        if {$kind ne $sk || ![::noble::match::close $value $sv 1e-9]} { lappend out "$id: project $kind $value, specification $sk $sv" }
    }
    set out
} -result {}

test unmet-limits-count "all six binding rows (pre and post), the common-mode row over the Monte Carlo, three stretch rows and the two agreement figures carry a limit" -body {
    llength [lsearch -all -inline -index 1 [lmap r $reqs {list [lindex $r 0] [dict exists [lindex $r 1] limit]}] 1]
} -result 18

test unmet-issue-rows-2 "none of the named rows is missing (the issues' rows, the nominal offset and the switches' check among them)" -body {
    set ids [lmap r $reqs {lindex $r 0}]
    set miss {}
    foreach n {amp4.gain_error.pre amp4.gain_error.post amp4.noise.pre amp4.noise.post amp4.pm.pre amp4.pm.post amp4.idd.pre amp4.idd.post
               amp4.offset.pre amp4.offset.post amp4.cm_error.pre amp4.cm_error.post amp4.cm_error_mc.pre amp4.gain_error_2v.pre amp4.beta_agree.pre amp4.offset_model.pre tool.tau_agree.amp4 tool.noise_agree tool.noise_model
               stretch.gain_error stretch.settling stretch.area fault.c1_halved fault.drop_cin
               layout.cc_pair layout.cc_caps layout.guard_rings layout.ring_dummy_check
               flow.cace flow.trnoise next.miller next.mc200 release.first
               amp4.vos_nominal.pre amp4.switch_phases.pre fcota.switch_phases.pre spine.switch_phases.pre spine.switch_phases.post} {
        if {$n ni $ids} { lappend miss $n }
    }
    set miss
} -result {}

# The spine's limits where the specification has the same quantity, and the corner pairs.
set spine [::noble::spec::load [file join $::root_dir blocks spine spine.spec]]
proc spine_limit {name} {
    foreach r [dict get $::spine rows] { if {[dict get $r name] eq $name} { return [list [dict get $r kind] [dict get $r limit]] } }
}
test unmet-spine-vs-spec "the spine's phase-margin, offset and tau limits equal the specification's" -body {
    list [expr {[lindex [spine_limit pm] 0] eq "min" && [lindex [spine_limit offset] 0] eq "max"}] \
         [::noble::match::close [lindex [spine_limit pm] 1] [spec_number [lindex [regexp -inline {probe in the amplification configuration: [^\n]*} $spectext] 0]]] \
         [::noble::match::close [lindex [spine_limit offset] 1] [spec_number [lindex [regexp -inline {output-referred offset, 3 sigma: [^\n]*} $spectext] 0]]] \
         [::noble::match::close [lindex [spine_limit tau_agree] 1] [spec_number [lindex [regexp -inline {within 25 % on tau} $spectext] 0]]]
} -result {1 1 1 1}
test unmet-corners-vs-spec "corner pairs: typical, slow and fast of cornerMOShv with cornerCAP, the sections exist in the kit" -body {
    set out {}
    regexp {over typical and the slow and fast corners of (\S+) and (\S+),} $spectext -> moslib caplib
    lappend out $moslib $caplib
    set dir [::noble::env::kit_dir libs.tech ngspice models]
    dict for {c pair} [dict get $spine corners] {
        foreach {kind lib} [list mos $moslib cap $caplib] {
            set text [::noble::env::slurp [file join $dir $lib.lib]]
            lappend out [regexp -nocase "\\n\\.lib\\s+[dict get $pair $kind]\\s" $text]
        }
    }
    foreach {kind lib} [list mos $moslib cap $caplib] {
        set text [::noble::env::slurp [file join $dir $lib.lib]]
        lappend out [regexp -nocase "\\n\\.lib\\s+[dict get $spine mc $kind]\\s" $text]
    }
    set out
} -result {cornerMOShv cornerCAP 1 1 1 1 1 1 1 1}
test unmet-corner-pairs "the pairs are the issue's: tt/typ, ss/wcs (larger cap with slow), ff/bcs" -body {
    dict map {c p} [dict get $spine corners] { list [dict get $p mos] [dict get $p cap] }
} -result {tt {mos_tt cap_typ} ss {mos_ss cap_wcs} ff {mos_ff cap_bcs}}
test unmet-mc-count "the spine's 20 Monte Carlo runs lie in the specification's 20 to 60" -body {
    regexp {plus (\d+) to (\d+) fixed-seed Monte Carlo runs} $spectext -> lo hi
    set n [dict get $spine mc runs]
    list $lo $hi [expr {$n >= $lo && $n <= $hi}]
} -result {20 60 1}
test unmet-amp4-mc-count "amp4's Monte Carlo: 20 runs (short form) and 60 (long form) lie in the specification's 20 to 60; its sets' sections exist in the kit" -body {
    set amc [dict get [::noble::spec::load [file join $::root_dir blocks amp4 amp4.spec]] mc]
    regexp {plus (\d+) to (\d+) fixed-seed Monte Carlo runs} $spectext -> lo hi
    set out {}
    foreach k {runs runs_long} {
        set n [dict get $amc $k]
        lappend out $n [expr {$n >= $lo && $n <= $hi}]
    }
    set dir [::noble::env::kit_dir libs.tech ngspice models]
    dict for {name set} [dict get $amc sets] {
        foreach {kind lib} {mos cornerMOShv cap cornerCAP} {
            lappend out [regexp -nocase "\\n\\.lib\\s+[dict get $set $kind]\\s" [::noble::env::slurp [file join $dir $lib.lib]]]
        }
    }
    set out
} -result {20 1 60 1 1 1 1 1 1 1}

# The amplifier's spec file against the specification: its rows' limits and kinds, the
# binding row each stands for, and its corner pairs (every MOS corner with every cap corner).
set amp [::noble::spec::load [file join $::root_dir blocks amp4 amp4.spec]]
proc amp_row {name} {
    foreach r [dict get $::amp rows] { if {[dict get $r name] eq $name} { return [list [dict get $r kind] [dict get $r limit]] } }
    error "no row $name in amp4.spec"
}
proc binding_line {phrase} {
    set i [string first "- $phrase" $::spectext]
    if {$i < 0} { error "no binding row '$phrase' in the specification" }
    return [lindex [split [string range $::spectext $i end] \n] 0]
}
test unmet-amp4-vs-spec "amp4's rows carry the specification's kinds and limits (gain error, phase margin, current, common mode, offset, noise, tau, noise agreement, stretch)" -body {
    set out {}
    foreach {row phrase kindfix} {
        gain_error "gain error at the end of a 250 ns amplification phase" absmax
        pm "loop-gain phase margin, measured with a probe" min
        idd "OTA plus CMFB supply current" max
        cm_error "output common-mode error from 1.65 V" absmax
        cm_error_mc "output common-mode error from 1.65 V" absmax
        offset "output-referred offset, 3 sigma" max
        noise "input-referred integrated noise, differential" max
    } {
        set words [binding_line $phrase]
        lassign [amp_row $row] kind lim
        lappend out [expr {$kind eq $kindfix && [::noble::match::close $lim [spec_number $words]]}]
    }
    lassign [amp_row tau_agree] k l
    lappend out [expr {$k eq "absmax" && [::noble::match::close $l [spec_number [lindex [regexp -inline {within 25 % on tau} $spectext] 0]]]}]
    lassign [amp_row gain_error_stretch] k l
    lappend out [expr {$k eq "absmax" && [::noble::match::close $l [spec_number [lindex [regexp -inline {Stretch rows: gain error [0-9.]+ %} $spectext] 0]]]}]
    lassign [amp_row gain_error_2v] k l
    lappend out [expr {$k eq "absmax" && [::noble::match::close $l [spec_number [binding_line "gain error at the end of a 250 ns amplification phase"]]]}]
    lassign [amp_row noise_agree] k l
    lappend out [expr {$k eq "absmax" && [::noble::match::close $l [spec_number [lindex [regexp -inline {20 % on integrated noise} $spectext] 0]]]}]
    lassign [amp_row settling_stretch] k l
    lappend out [expr {$k eq "max" && [::noble::match::close $l [spec_number [lindex [regexp -inline {[0-9.]+ % settling} $spectext] 0]]]}]
    set out
} -result {1 1 1 1 1 1 1 1 1 1 1 1}
test unmet-amp4-corners "amp4's corner pairs: typical, slow and fast of cornerMOShv each with typical, slow and fast of cornerCAP" -body {
    set pairs [lsort [lmap {c p} [dict get $amp corners] {list [dict get $p mos] [dict get $p cap]}]]
    set want {}
    foreach m {mos_tt mos_ss mos_ff} { foreach c {cap_typ cap_wcs cap_bcs} { lappend want [list $m $c] } }
    list [expr {$pairs eq [lsort $want]}] [regexp {over typical and the slow and fast corners of cornerMOShv and cornerCAP} $spectext]
} -result {1 1}
test unmet-amp4-request-vs-spec "the amplifier's request carries the specification's limits, supply, clock and gain" -body {
    set r [::noble::request::load [file join $::root_dir requests amp4.req]]
    list [::noble::match::close [dict get $r gain_error_max] [spec_number [binding_line "gain error at the end of a 250 ns"]]] \
         [::noble::match::close [dict get $r pm_min] [spec_number [binding_line "loop-gain phase margin"]]] \
         [::noble::match::close [dict get $r i_max] [spec_number [binding_line "OTA plus CMFB supply current"]]] \
         [::noble::match::close [dict get $r cm_error_max] [spec_number [binding_line "output common-mode error"]]] \
         [::noble::match::close [dict get $r noise_max] [spec_number [binding_line "input-referred integrated noise"]]] \
         [::noble::match::close [dict get $r offset_max] [spec_number [binding_line "output-referred offset, 3 sigma"]]] \
         [regexp {at 3\.3 V} $spectext] [::noble::match::close [dict get $r vdd] 3.3] \
         [regexp {clocked at 2 MHz} $spectext] [::noble::match::close [dict get $r f_clk] 2e6] \
         [regexp {gain-of-4} $spectext] [::noble::match::close [dict get $r gain] 4] \
         [regexp {common-mode error from 1\.65 V} $spectext] [::noble::match::close [dict get $r vcm] 1.65]
} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test unmet-fcota-area-vs-spec "the OTA's area row (on the sizing's estimate) carries the specification's stretch limit" -body {
    set ota [::noble::spec::load [file join $::root_dir blocks fcota fcota.spec]]
    foreach r [dict get $ota rows] { if {[dict get $r name] eq "area_stretch"} { set row $r } }
    list [dict get $row kind] [::noble::match::close [dict get $row limit] [spec_number [lindex [regexp -inline {OTA area [0-9.]+ mm²} $spectext] 0]]] \
         [dict get $row stretch]
} -result {max 1 1}

# ---- status of a verdict row: met, unmet with the worst figure, not measured ------------
proc vrow {row view corner value verdict {kind min} {limit 60} {note ""}} {
    dict create row $row view $view corner $corner figure $row value $value limit $limit kind $kind verdict $verdict note $note
}
set body {kind spine check {verdict spine pm post}}
test unmet-status-met "all corners pass: met, with the least phase margin as the worst, both orders" -body {
    list [::noble::unmet::status x $body [list [vrow pm post tt 70 pass] [vrow pm post ss 62 pass] [vrow pm post ff 75 pass]]] \
         [::noble::unmet::status x $body [list [vrow pm post ff 75 pass] [vrow pm post ss 62 pass] [vrow pm post tt 70 pass]]]
} -result {{met {worst 62 at ss (limit: min 60)} {}} {met {worst 62 at ss (limit: min 60)} {}}}
test unmet-status-one-fails "one corner fails: unmet" -body {
    lindex [::noble::unmet::status x $body [list [vrow pm post tt 70 pass] [vrow pm post ss 59.9 FAIL] [vrow pm post ff 75 pass]]] 0
} -result unmet
test unmet-status-max "a max row's worst is the greatest, both orders" -body {
    set b {kind spine check {verdict spine idd pre}}
    list [lindex [::noble::unmet::status x $b [list [vrow idd pre tt 20e-6 pass max 1e-4] [vrow idd pre ss 30e-6 pass max 1e-4]]] 1] \
         [lindex [::noble::unmet::status x $b [list [vrow idd pre ss 30e-6 pass max 1e-4] [vrow idd pre tt 20e-6 pass max 1e-4]]] 1]
} -result {{worst 3e-05 at ss (limit: max 1e-4)} {worst 3e-05 at ss (limit: max 1e-4)}}
test unmet-status-absmax "an absmax row's worst is the greatest magnitude, both orders and signs" -body {
    set b {kind spine check {verdict spine tau_agree pre}}
    list [lindex [::noble::unmet::status x $b [list [vrow tau_agree pre tt 0.1 pass absmax 0.25] [vrow tau_agree pre ss -0.2 pass absmax 0.25]]] 1] \
         [lindex [::noble::unmet::status x $b [list [vrow tau_agree pre ss -0.2 pass absmax 0.25] [vrow tau_agree pre tt 0.1 pass absmax 0.25]]] 1]
} -result {{worst -0.2 at ss (limit: absmax 0.25)} {worst -0.2 at ss (limit: absmax 0.25)}}
test unmet-status-none "no verdict (the flow did not run): unmet, never met" -body {
    lindex [::noble::unmet::status x $body [list [vrow pm pre tt 70 pass]]] 0
} -result unmet
test unmet-status-missing "a MISSING corner is unmet" -body {
    lindex [::noble::unmet::status x $body [list [vrow pm post tt 70 pass] [vrow pm post ss "" MISSING]]] 0
} -result unmet
# CI's short form: a pair whose bench was left out (NOT RUN) judges nothing and is named; a
# FAIL at a pair that ran is still unmet; every pair NOT RUN is unmet (nothing measured).
test unmet-status-not-run "NOT RUN pairs: met at the pairs run with the pairs named; a FAIL beside them unmet; all NOT RUN unmet" -body {
    list [::noble::unmet::status x $body [list [vrow pm post tt 70 pass] [vrow pm post ss "" "NOT RUN"] [vrow pm post ff 65 pass]]] \
         [lindex [::noble::unmet::status x $body [list [vrow pm post tt 59 FAIL] [vrow pm post ss "" "NOT RUN"]]] 0] \
         [lindex [::noble::unmet::status x $body [list [vrow pm post tt "" "NOT RUN"] [vrow pm post ss "" "NOT RUN"]]] 0]
} -result {{met {worst 65 at ff (limit: min 60); not run at ss (CI's short form: `noble-settle bench` without --ci runs every pair)} ss} unmet unmet}

# A view that waits for an extraction (the amplifier's view ota before the OTA's layout): its
# rows are NOT BUILT in the verdict, and the requirement is not built with the verdict's reason,
# never met; a verdict with some rows NOT BUILT and some judged (mixed builds) is unmet.
test unmet-status-not-built "NOT BUILT rows: not built with the reason; mixed with judged rows: unmet; the view's rows are in the requirements" -body {
    set b {kind project check {verdict amp4 pm ota}}
    set why "view ota (the schematic amplifier around the extracted OTA) waits for the extraction of fcota"
    set ids [lmap r $reqs {lindex $r 0}]
    list [::noble::unmet::status x $b [list [vrow pm ota tt_typ "" "NOT BUILT" min 60 $why] [vrow pm ota ss_wcs "" "NOT BUILT" min 60 $why]]] \
         [lindex [::noble::unmet::status x $b [list [vrow pm ota tt_typ 70 pass] [vrow pm ota ss_wcs "" "NOT BUILT"]]] 0] \
         [lmap n {amp4.gain_error.ota amp4.pm.ota amp4.idd.ota amp4.cm_error.ota amp4.noise.ota amp4.offset.ota} {expr {$n in $ids}}] \
         [lmap n {amp4.gain_error.post amp4.pm.post amp4.idd.post amp4.cm_error.post amp4.noise.post amp4.offset.post} {lindex [::noble::unmet::status $n [lindex $reqs [lsearch -exact -index 0 $reqs $n] 1] {}] 0}]
} -result {{not-built {view ota (the schematic amplifier around the extracted OTA) waits for the extraction of fcota}} unmet {1 1 1 1 1 1} {not-built not-built not-built not-built not-built not-built}}

# ---- ledger: a row once met that is missed fails the gate ---------------------------------
test unmet-ledger-missed "a ledger row that is not met now is reported missed" -setup {
    set d [makeDirectory ledger]
    set lf [makeFile "# ledger\nspine.pm.post\n" met.txt $d]
    set lf2 [makeFile "spine.nothing\n" met2.txt $d]
    set ::env(NOBLE_BUILD) [file join $d build]
} -body {
    set e [::noble::unmet::evaluate "" $lf]
    set e2 [::noble::unmet::evaluate "" $lf2]
    list [dict get $e missed] [dict get $e2 unknown]
} -cleanup { unset ::env(NOBLE_BUILD); removeDirectory ledger } -result {spine.pm.post spine.nothing}
test unmet-ledger-gate "the CLI's --gate errors on a missed row" -setup {
    set d [makeDirectory ledger2]
    file mkdir [file join $d spec]
    set ::env(NOBLE_BUILD) [file join $d build]
} -body {
    # the real ledger with one row added that cannot be met in an empty build
    set real [::noble::env::slurp [::noble::unmet::ledger_file]]
    set lf [makeFile "$real\nspine.offset.post\n" met.txt $d]
    set e [::noble::unmet::evaluate "" $lf]
    expr {"spine.offset.post" in [dict get $e missed]}
} -cleanup { unset ::env(NOBLE_BUILD); removeDirectory ledger2 } -result 1
test unmet-ledger-missing "a missing ledger is an error" -body {
    catch {::noble::unmet::ledger /nonexistent/met.txt}
} -result 1

# ---- removed or garbled requirements -------------------------------------------------------
test unmet-garbled "garbled requirements are errors: unknown key, no check, no why, bad kind, twice, phrase not in the specification" -setup {
    set d [makeDirectory reqs]
} -body {
    set out {}
    foreach body {
        {req a {kind binding find x check none why y colour red}}
        {req a {kind binding find x why y}}
        {req a {kind binding find x check none}}
        {req a {kind urgent find x check none why y}}
        {req a {kind binding find x check none why y} req a {kind binding find x check none why y}}
        {req a {kind binding find x check {verdict spine}} }
        {req a}
    } {
        set f [makeFile $body r.tcl $d]
        lappend out [catch {::noble::unmet::load $f}]
    }
    lappend out [catch {::noble::unmet::words a {kind binding find "a phrase the specification does not hold" check none why y} $spectext}]
    lappend out [catch {::noble::unmet::load /nonexistent/requirements.tcl}]
} -cleanup { removeDirectory reqs } -result {1 1 1 1 1 1 1 1 1}
test unmet-spec-missing "a missing specification is an error" -body {
    set ::env(NOBLE_SHARED) /nonexistent
    catch {::noble::unmet::spec_text}
} -cleanup { unset ::env(NOBLE_SHARED) } -result 1

cleanupTests
