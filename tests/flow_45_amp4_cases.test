source [file join [file dirname [info script]] common.tcl]
source [file join $::tests_dir flow.tcl]

# Damaged copies of the amplifier and designs the tool chooses from other requests, each in a
# copy of the project (bin, lib, blocks, spec, requests) with a build folder of its own that
# shares the main build's tables and holds the main run's sizing (build/faults/NAME). The fixed
# list below runs on every design (nothing is drawn at random); the copies' edits are the cases
# of tests/cases/amp4/copies.tcl, the other request is tests/cases/amp4/low-current.req:
#   s2_phi1      S2 of the P side on PHI1 instead of PHI1E (bottom-plate timing broken): the
#                switches' structural check must fail S2P alone
#   cmfb_swap    PHI1 and PHI2 swapped on one CMFB switch of the OTA (SA1: PHI1 -> PHI2, PHI1B ->
#                PHI2B): the check must fail SA1 alone, in the OTA's check and in the amplifier's
#   half_input   one input device (M1) at half width: the nominal output offset row must fail
#                at the three pairs benched (tt_typ and the two extreme pairs)
#   c1_3units    C1 at 3 units on the P side: the noise bench must complete at ff_bcs (its
#                clocked transient stopped there before), and the gain error row fail
#   c1_stopped   the same with the noise bench stopped (a deck that quits before its first
#                analysis): the gain row is still judged and fails, the failed run is a FAIL row,
#                the check fails
#   low_current  the design the tool chooses from tests/cases/amp4/low-current.req (settling
#                6e-3, k_fold 1.0, bias_ratio 0.05, gmid_in {6 32 1}: 65.7 uA on the 2026-12-18
#                tables): the noise bench must complete at ss_wcs and ff_bcs; its OTA laid out
#                must be DRC- and LVS-clean and pass the ring-and-dummy check

# A fresh copy for case NAME; returns its build folder (the copy is NAME/project).
proc case_copy {name} {
    set d [::noble::env::build faults $name]
    file delete -force $d
    set p [file join $d project]
    file mkdir $p [file join $d amp4]
    foreach sub {bin lib blocks spec requests} { file copy [file join $::root_dir $sub] [file join $p $sub] }
    file link -symbolic [file join $d tables] [::noble::env::build tables]
    file copy [::noble::env::build amp4 size] [file join $d amp4 size]
    file mkdir [file join $d fcota]
    file copy [::noble::env::build fcota size] [file join $d fcota size]
    return $d
}
# Run the copy's noble-settle with the copy's build folder; returns {rc output}.
proc ns_case {d args} { return [ns_project [file join $d project] $d {*}$args] }
# Apply the edits of case NAME (tests/cases/amp4/copies.tcl) to the copy D's schematics.
proc apply_edits {d name} {
    set cases [::noble::size::strip_comments [::noble::env::slurp [case_path amp4 copies.tcl]]]
    if {![dict exists $cases $name]} { error "test: no case $name in copies.tcl" }
    foreach e [dict get $cases $name] {
        lassign $e op sch inst key value
        set f [file join $d project blocks {*}[split $sch /]]
        switch -- $op {
            label {
                set was [::noble::xschem::getprop $f $inst lab]
                if {$was ne $key} { error "test: label $inst of $sch is on $was, not $key" }
                ::noble::xschem::setprops $f $inst lab $value
            }
            set { ::noble::xschem::setprops $f $inst $key $value }
            scale {
                set v [::noble::lvs::spice_number [::noble::xschem::getprop $f $inst $key]]
                ::noble::xschem::setprops $f $inst $key [::noble::size::um [expr {$v * $value}]]
            }
            default { error "test: unknown edit $op in case $name" }
        }
    }
}
# The rows of view pre in the copy's last verdict of BLOCK: "row corner verdict" of the rows named
# ROWS (all when empty) at the corners CORNERS (all when empty) whose verdict is not pass. (The
# copies judge the schematic amplifier; amp4's view ota, around the OTA's extraction, is NOT
# BUILT in them.)
proc case_misses {d block {rows {}} {corners {}}} {
    set out {}
    foreach r [::noble::unmet::read_verdict [file join $d $block verdict.tcl]] {
        if {[dict get $r view] ne "pre"} continue
        if {[llength $rows] && [dict get $r row] ni $rows} continue
        if {[llength $corners] && [dict get $r corner] ni $corners} continue
        if {[dict exists $r stretch] && [dict get $r stretch]} continue
        if {[dict get $r verdict] ne "pass"} { lappend out "[dict get $r row] [dict get $r corner] [dict get $r verdict]" }
    }
    return $out
}
proc case_value {d block row corner} {
    foreach r [::noble::unmet::read_verdict [file join $d $block verdict.tcl]] {
        if {[dict get $r view] eq "pre" && [dict get $r row] eq $row && [dict get $r corner] eq $corner} { return [dict get $r value] }
    }
    error "test: no row $row at $corner in the verdict of $block"
}

# --- the switches' phases ------------------------------------------------------------------
test case-s2-phi1 "S2 of the P side moved to PHI1: the amplifier's check fails S2P alone of its switches" -body {
    set d [case_copy s2_phi1]
    apply_edits $d s2_phi1
    lassign [ns_case $d check amp4] rc
    list $rc [case_misses $d amp4 switch_phases]
} -result {1 {{switch_phases S2P FAIL}}}

test case-cmfb-swap "PHI1/PHI2 swapped on the CMFB switch SA1: SA1 alone fails in the OTA's check and at xota in the amplifier's" -body {
    set d [case_copy cmfb_swap]
    apply_edits $d cmfb_swap
    lassign [ns_case $d check fcota] rc1
    lassign [ns_case $d check amp4] rc2
    list $rc1 [case_misses $d fcota switch_phases] $rc2 [case_misses $d amp4 switch_phases]
} -result {1 {{switch_phases SA1 FAIL}} 1 {{switch_phases xota/SA1 FAIL}}}

test case-phases-clean "the unmodified copy's schematics pass the switches' check (the two cases above fail by their edit alone)" -body {
    set d [case_copy phases_clean]
    ns_case $d check amp4
    ns_case $d check fcota
    list [case_misses $d amp4 switch_phases] [case_misses $d fcota switch_phases]
} -result {{} {}}

# --- the runs of the simulated cases, all at once ---------------------------------------------
# The copies' bench runs and the low-current request's sizing are independent: they run side by
# side through the project's pool (each its own noble-settle process, one ngspice at a time), so
# that the two cores stay busy; the tests below then check each copy.
#   half_input   the gain bench at tt_typ, ss_wcs and ff_bcs
#   c1_3units    the gain and noise benches at ff_bcs
#   c1_stopped   the same copy with the noise deck stopped (a planted quit before its first
#                analysis), the gain and noise benches at ff_bcs
#   low_current  the sizing of tests/cases/amp4/low-current.req
set ::case_out [dict create]
proc ns_cmd {d args} { return [concat {env NOBLE_JOBS=1} [ns_cmdline [file join $d project] $d {*}$args]] }
test case-runs "the cases' runs side by side: half_input, c1_3units and c1_stopped benched, the low-current request sized" -body {
    set cmds {}
    set names {}
    set d [case_copy half_input]
    set sch [file join $d project blocks fcota fcota.sch]
    set w0 [::noble::lvs::spice_number [::noble::xschem::getprop $sch M1 w]]
    apply_edits $d half_input
    set w1 [::noble::lvs::spice_number [::noble::xschem::getprop $sch M1 w]]
    if {![::noble::match::close $w1 [expr {$w0 / 2.0}] 1e-3]} { error "test: M1 is $w1 wide in the copy, not half of $w0" }
    lappend names half_input; lappend cmds [ns_cmd $d bench amp4 --view pre --corners tt_typ,ss_wcs,ff_bcs --no-mc --benches gain]
    foreach name {c1_3units c1_stopped} {
        set d [case_copy $name]
        apply_edits $d c1_3units
        lappend names $name; lappend cmds [ns_cmd $d bench amp4 --view pre --corners ff_bcs --no-mc --benches gain,noise]
    }
    set b [file join $d project blocks amp4 amp4_tb-noise.sch]
    set t [::noble::env::slurp $b]
    set n [regsub {\.control\n} $t ".control\n* planted by tests/flow_45_amp4_cases.test: the run stops here\nquit\n" t]
    if {$n != 1} { error "test: no .control line in the noise bench" }
    ::noble::env::spit $b $t
    set d [case_copy low_current]
    lappend names low_current; lappend cmds [ns_cmd $d size [case_path amp4 low-current.req]]
    set t0 [clock seconds]
    set res [::noble::spice::pool $cmds 4]
    puts "the cases' runs side by side: [expr {[clock seconds] - $t0}] s"
    foreach name $names r $res {
        dict set ::case_out $name $r
        puts "---- $name (rc [lindex $r 0])\n[lindex $r 1]"
    }
    lmap name $names {lindex [dict get $::case_out $name] 0}
} -result {0 0 1 0}

# --- one input device at half width: the nominal output offset ------------------------------
test case-half-input "M1 at half width: vos_nominal fails at tt_typ, ss_wcs and ff_bcs" -body {
    set d [::noble::env::build faults half_input]
    ns_case $d check amp4
    set vals [lmap c {tt_typ ss_wcs ff_bcs} {case_value $d amp4 vos_nominal $c}]
    puts "one input device at half width: vos_out [lmap v $vals {format %.4g $v}] V at tt_typ, ss_wcs, ff_bcs"
    list [case_misses $d amp4 vos_nominal {tt_typ ss_wcs ff_bcs}] [lsort -unique [lmap v $vals {expr {abs($v) > 10e-3}}]]
} -result {{{vos_nominal tt_typ FAIL} {vos_nominal ss_wcs FAIL} {vos_nominal ff_bcs FAIL}} 1}

# --- benches that run whatever the design ---------------------------------------------------
test case-c1-3units "C1 at 3 units on the P side: the gain and noise benches completed at ff_bcs; the gain error fails, the noise is judged" -body {
    set d [::noble::env::build faults c1_3units]
    ns_case $d check amp4
    set ge [case_value $d amp4 gain_error ff_bcs]
    puts "C1 at 3 units: ge_1 [format %.4g $ge] at ff_bcs, noise_tr [case_value $d amp4 noise ff_bcs] V"
    list [expr {![file exists [file join $d amp4 pre failed.txt]]}] [case_misses $d amp4 {gain_error noise trnoise_check run:noise} ff_bcs] \
         [expr {$ge > 0.12 && $ge < 0.16}]
} -result {1 {{gain_error ff_bcs FAIL}} 1}

test case-failed-run "the noise bench stopped: the bench said so, the gain row is still judged and fails, the run is a FAIL row, the check fails" -body {
    set d [::noble::env::build faults c1_stopped]
    lassign [ns_case $d check amp4] crc
    list [regexp {runs ended without their figures} [lindex [dict get $::case_out c1_stopped] 1]] $crc \
         [case_misses $d amp4 {gain_error noise run:noise} ff_bcs] \
         [expr {[case_value $d amp4 gain_error ff_bcs] > 0.12}]
} -result {1 1 {{run:noise ff_bcs FAIL} {gain_error ff_bcs FAIL} {noise ff_bcs MISSING}} 1}

test case-low-current "the 65.7 uA design of the low-current request: its noise bench completes at ss_wcs and ff_bcs and meets the noise rows there" -body {
    set d [::noble::env::build faults low_current]
    regexp {least supply current that meets every row, ([0-9.]+)uA} [lindex [dict get $::case_out low_current] 1] -> idd
    lassign [ns_case $d bench amp4 --view pre --corners ss_wcs,ff_bcs --no-mc --benches noise] brc
    ns_case $d check amp4
    puts "low-current request: idd [expr {[info exists idd] ? $idd : "?"}] uA; noise_tr [lmap c {ss_wcs ff_bcs} {case_value $d amp4 noise $c}] V"
    list [expr {[info exists idd] && $idd < 80}] $brc [case_misses $d amp4 {noise noise_agree trnoise_check run:noise} {ss_wcs ff_bcs}]
} -result {1 0 {}}
# The OTA's layout of another design the tool chooses: the same script draws it from the
# copy's schematic (other widths, lengths and fingers), DRC-clean, LVS-clean, its rings and
# matched groups passing the ring-and-dummy check.
test case-low-current-layout "the low-current design's OTA laid out: DRC zero, LVS match, the ring-and-dummy check passes" -body {
    set d [::noble::env::build faults low_current]
    set r {}
    foreach step {layout drc lvs rings} { lappend r [lindex [ns_case $d $step fcota] 0] }
    puts [::noble::env::slurp [file join $d fcota layout layout.txt]]
    set r
} -result {0 0 0 0}

cleanupTests
