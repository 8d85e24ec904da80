# The amplifier around the OTA's extraction (after flow_50_fcota_layout.test drew the OTA and
# ran DRC, LVS and the ring-and-dummy check): the extraction (the extracted netlist against
# the schematic device by device and net by net, and the .op of both under the OTA's own
# closed-loop bias, blocks/fcota/fcota.spec), the amplifier's benches in view ota (the
# schematic amplifier around the extracted OTA) in CI's short form, and the verdict with view
# ota beside pre. Then the cases a designer expects to fail, each in a build folder of its own
# that holds a damaged copy of the extraction (the layout steps' own faults are in
# flow_50_fcota_layout.test).
source [file join [file dirname [info script]] common.tcl]
source [file join $::tests_dir flow.tcl]
source [file join $::tests_dir damage.tcl]

proc timed {what args} {
    set t0 [clock seconds]
    set r [ns {*}$args]
    puts "wall time of noble-settle [join $args { }] ($what): [expr {[clock seconds] - $t0}] s"
    return $r
}

# The extraction keeps every internal net of the OTA by name (fcota.spec: extract nets), checks
# each net's devices, the MIMs, and the .op of the extracted netlist against the schematic's
# under the OTA's closed loop (the outputs on the opposite inputs, CMFB held).
test flow-fcota-extract "noble-settle extract fcota: verdict pass, every kept net in the netlist, the .op's supply current printed" -body {
    lassign [timed extraction extract fcota] rc out
    set t [::noble::env::slurp [::noble::env::build fcota extract extract.txt]]
    set x [::noble::extract::settings [::noble::spec::load [::noble::spec::file_of fcota]]]
    set sub [::noble::lvs::the_subckt [::noble::lvs::parse_netlist [::noble::env::slurp [::noble::env::build fcota extract fcota.spice]]] fcota]
    set nets {}
    foreach d [dict get $sub devices] { lappend nets {*}[dict get [::noble::lvs::device_form $d] nets] }
    list $rc [regexp -line {^verdict\s+pass$} $t] [lmap n [dict get $x nets] {expr {$n in $nets ? [continue] : $n}}] \
        [regexp -line {^op\s+supply current extracted [0-9.]+ uA, schematic [0-9.]+ uA$} $t]
} -result {0 1 {} 1}

# CI's short form of view ota (amp4.spec, view ota: ci): the gain, tau, loop-gain, supply and
# settling benches at tt_typ, ss_wcs and ff_bcs; the noise bench and the Monte Carlo left out.
test flow-fcota-bench-ota "noble-settle bench amp4 --view ota --ci: five benches at the three pairs, the rest (and the noise bench and the Monte Carlo everywhere) listed as left out; the OTA in the decks is the extraction named after the schematic" -body {
    lassign [timed "view ota, CI's short form" bench amp4 --view ota --ci] rc out
    set f [::noble::spec::read_figures [::noble::env::build amp4 ota figures.txt]]
    set nr [::noble::spec::read_runs [::noble::env::build amp4 ota notrun.txt]]
    set named [::noble::env::slurp [::noble::env::build amp4 ota netlist fcota.spice]]
    list $rc [lsort -unique [lmap r $f {lindex $r 0}]] [lsort -unique [lmap n $nr {lindex $n 0}]] \
        [expr {[regexp {drawn MOS units in (\d+) devices\n\* \((\d+) of them the schematic's} $named -> nd ns] && $nd == $ns && $nd >= 32}]
} -result {0 {ff_bcs ss_wcs tt_typ} {gain loopgain mc noise settle supply tau} 1}

test flow-fcota-figures "the figures of view ota beside view pre at the three pairs (printed for the note)" -body {
    set pre [::noble::spec::read_figures [::noble::env::build amp4 pre figures.txt]]
    set ota [::noble::spec::read_figures [::noble::env::build amp4 ota figures.txt]]
    foreach c {tt_typ ss_wcs ff_bcs} {
        foreach n {ge_1 ge_2 vos_out pm idd cm_1p tau beta settle_err} {
            puts [format "%-7s %-10s pre %-12s ota %s" $c $n [::noble::spec::value $pre $c $n] [::noble::spec::value $ota $c $n]]
        }
    }
    llength $ota
} -match glob -result {*}

# At the three pairs that CI's short form runs every row is judged but the noise bench's; at the
# six others every row of view ota is NOT RUN, as are the Monte Carlo sets' rows.
test flow-fcota-check "noble-settle check amp4: every row that gates is met in views pre and ota; view ota's rows NOT RUN where CI's short form leaves them out; nothing NOT BUILT; the switches pass" -body {
    lassign [ns check amp4] rc out
    set v [::noble::unmet::last_verdict amp4]
    set ota [lmap r $v {expr {[dict get $r view] eq "ota" && [dict get $r row] ne "switch_phases" ? $r : [continue]}}]
    set three {tt_typ ss_wcs ff_bcs}
    list $rc [regexp {every row of amp4 that gates is met} $out] [::noble::spec::not_built_count $v] \
        [lsort -unique [lmap r $ota {expr {[dict get $r verdict] eq "NOT RUN" && [dict get $r corner] in $three ? [dict get $r row] : [continue]}}]] \
        [lsort -unique [lmap r $ota {expr {[dict get $r corner] ni $three ? [dict get $r verdict] : [continue]}}]] \
        [lsort -unique [lmap r $v {expr {[dict get $r view] eq "ota" && [dict get $r row] eq "switch_phases" ? [dict get $r verdict] : [continue]}}]]
} -result {0 1 0 {agree:n1~pred.n1 agree:n2~pred.n2 agree:noise_tr~noise_ac noise noise_agree trnoise_check} {{NOT RUN}} pass}

test flow-fcota-unmet "the unmet list: the view's gain error, phase margin, supply current and CM error met at the pairs run; its noise and offset not run in CI's short form" -body {
    lassign [ns unmet] rc out
    list $rc [lmap id {amp4.gain_error.ota amp4.pm.ota amp4.idd.ota amp4.cm_error.ota} {regexp -line "^MET AT THE PAIRS RUN  [string map {. \\.} $id] " $out}] \
        [lmap id {amp4.noise.ota amp4.offset.ota} {regexp -line "^UNMET  [string map {. \\.} $id] .*not run in this build" $out}] \
        [lmap id {amp4.gain_error.post amp4.pm.post} {regexp -line "^NOT BUILT  [string map {. \\.} $id] " $out}]
} -result {0 {1 1 1 1} {1 1} {1 1}}

# --- the cases a designer expects to fail -----------------------------------------------------
# Each runs noble-settle of this project with a build folder of its own (under
# build/faults/fcota-view/) holding the main build's sizing and view pre's figures, and a
# damaged copy of the OTA's extraction (or none).
proc view_case {name {damage ""}} {
    set d [::noble::env::build faults fcota-view $name]
    file delete -force $d
    file mkdir [file join $d amp4 size] [file join $d amp4 pre] [file join $d fcota extract]
    file link -symbolic [file join $d tables] [::noble::env::build tables]
    file copy [::noble::env::build amp4 size predicted.txt] [file join $d amp4 size predicted.txt]
    foreach f {figures.txt notrun.txt} {
        if {[file exists [::noble::env::build amp4 pre $f]]} { file copy [::noble::env::build amp4 pre $f] [file join $d amp4 pre $f] }
    }
    if {$damage ne ""} {
        set t [{*}$damage [::noble::env::slurp [::noble::env::build fcota extract fcota.spice]]]
        ::noble::env::spit [file join $d fcota extract fcota.spice] $t
    }
    return $d
}
proc case_rows {d row verdict} {
    set out {}
    foreach r [::noble::unmet::read_verdict [file join $d amp4 verdict.tcl]] {
        if {[dict get $r row] eq $row && [dict get $r view] eq "ota" && [dict get $r verdict] eq $verdict} { lappend out [dict get $r corner] }
    }
    return $out
}
# The .subckt line with two pins exchanged.
proc swap_pins {t} { return [regsub -line {^(\.subckt fcota VDD VSS) INP INN } $t {\1 INN INP }] }
# The CMFB label lost: the net under another name.
proc lose_cmfb {t} { return [regsub -all {\mCMFB\M} $t a_cmfb_lost] }
# 200 fF more from each OTA input (the amplifier's summing nodes) to VSS: the feedback factor
# C2/(C1 + C2 + Cin + Cx) falls by some 7 % (2.7 pF beside it), well past the 2 % agreement
# whatever the extraction's own caps on the inputs move it by (a stand-in of the extraction
# with pre_layout=0 and no caps on the inputs gave beta 1.0 to 1.2 % above view pre's).
proc load_inputs {t} { return [string map [list ".ends fcota" "Cflow_p INP VSS 200f\nCflow_n INN VSS 200f\n.ends fcota"] $t] }

test flow-fcota-fail-missing "no extraction of the OTA: the view's benches fail naming it; the check prints view ota NOT BUILT" -body {
    set d [view_case missing]
    lassign [ns_project $::root_dir $d bench amp4 --view ota --ci --benches loopgain] rc out
    lassign [ns_project $::root_dir $d check amp4] rc2 out2
    list $rc [regexp {needs the extracted netlist of fcota} $out] [regexp {rows NOT BUILT: ota not built} $out2]
} -result {1 1 1}

test flow-fcota-fail-pins "the extraction with INP and INN exchanged on its subcircuit line: the view's benches fail on the pin order" -body {
    lassign [ns_project $::root_dir [view_case pins swap_pins] bench amp4 --view ota --ci --benches loopgain] rc out
    list $rc [regexp {declared order} $out]
} -result {1 1}

test flow-fcota-fail-label "the extraction with the CMFB label lost: the view cannot name M11 and M12 and fails" -body {
    lassign [ns_project $::root_dir [view_case label lose_cmfb] bench amp4 --view ota --ci --benches loopgain] rc out
    list $rc [regexp {has no device for XM1[12]} $out]
} -result {1 1}

test flow-fcota-fail-load "200 fF more on each OTA input: the feedback factor's 2 % agreement fails in view ota at the three pairs" -body {
    set d [view_case load load_inputs]
    lassign [ns_project $::root_dir $d bench amp4 --view ota --ci --benches loopgain] rc out
    lassign [ns_project $::root_dir $d check amp4] rc2 out2
    list $rc $rc2 [case_rows $d beta_agree FAIL]
} -result {0 1 {tt_typ ss_wcs ff_bcs}}

# Planted layout faults carried through to the amplifier's rows: a damaged copy of the OTA's
# layout (tests/cases/faults, as flow_50_fcota_layout.test plants them for DRC and LVS),
# extracted in the case's build folder, the view's benches at tt_typ alone, the check.
proc layout_case {name kind args} {
    set d [view_case $name]
    file mkdir [file join $d fcota layout]
    puts [::damage::fault $kind [::noble::env::build fcota layout fcota.gds] [file join $d fcota layout fcota.gds] {*}$args]
    # the extraction's own checks fail on the damage; its netlist is written before them
    ns_project $::root_dir $d extract fcota
    return $d
}

# (the folded cascode's supply current is the folding sources' and the bias branches': the
# tail's half moves the loop gain, not the current)
test flow-fcota-fault-missized "the tail M0 drawn with half its fingers: the view's loop gain misses the tool's prediction (35 %) at tt_typ" -body {
    set d [layout_case missized missized inst M0 halve fingers]
    lassign [ns_project $::root_dir $d bench amp4 --view ota --corners tt_typ --no-mc --benches loopgain,supply] rc out
    lassign [ns_project $::root_dir $d check amp4] rc2 out2
    list $rc $rc2 [case_rows $d agree:t_lf~pred.t_lf FAIL]
} -result {0 1 tt_typ}

test flow-fcota-fault-open "CC1's top plate left floating (its TopVia1 cuts removed): the view's gain bench cannot run (no DC path to the plate), its run fails the check at tt_typ" -body {
    set d [layout_case open open which 0]
    lassign [ns_project $::root_dir $d bench amp4 --view ota --corners tt_typ --no-mc --benches gain] rc out
    lassign [ns_project $::root_dir $d check amp4] rc2 out2
    list $rc [regexp {singular matrix} $out] $rc2 [case_rows $d run:gain FAIL]
} -result {1 1 1 tt_typ}
cleanupTests
