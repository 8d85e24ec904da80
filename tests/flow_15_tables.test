source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::tests_dir flow.tcl]

# The gm/ID tables of the main job (the short grid, built by flow_10_pre.test) against
# independent .op decks at the committed off-grid points (noble-settle agree), then the same
# judgement on damaged copies of the tables and of the .op outputs, each of which must fail:
# a column scaled by 2, a pmos table with a sign flipped (three times: gds_id, which the
# reader takes; gm_id, whose inverse lookup finds no branch; the drain current, which the
# reader refuses), the pmos tables in place of the nmos ones, one
# corner's gate capacitance 2.5 % high (that corner alone fails), a garbled and a missing
# .op output.

test flow-agree "noble-settle agree --grid short: no gross error, every median within its tolerance" -body {
    lassign [ns agree --grid short] rc out
    set rep [::noble::env::build tables short agree report.md]
    set t [expr {[file exists $rep] ? [::noble::env::slurp $rep] : ""}]
    list $rc [regexp {Verdict: \*\*pass\*\*} $t] [regexp -all -line {^\| (tt|ss|ff) \| } $t] [regexp -all -line {^\| (typ|wcs|bcs) \| c_cmim } $t]
} -result {0 1 18 3}

# ------------------------------------------------------------------ damaged copies

set ::fa_real [::noble::env::build]
set ::fa_runs [::noble::env::build tables short agree runs]
set ::fa_saved [expr {[info exists ::env(NOBLE_BUILD)] ? $::env(NOBLE_BUILD) : ""}]

proc fa_restore {} {
    if {$::fa_saved eq ""} { unset -nocomplain ::env(NOBLE_BUILD) } else { set ::env(NOBLE_BUILD) $::fa_saved }
    ::noble::tables::forget
}

# A sandbox build folder with copies of the short tables of DEVS at CORNERS.
proc fa_sandbox {name corners devs} {
    set d [::noble::env::fresh_dir [file join $::fa_real test-agree-faults $name]]
    foreach c $corners {
        file mkdir [file join $d tables short $c]
        foreach dev $devs {
            foreach f [glob -directory [file join $::fa_real tables short $c] ${dev}_L*.tbl] {
                file copy $f [file join $d tables short $c [file tail $f]]
            }
        }
    }
    set ::env(NOBLE_BUILD) $d
    ::noble::tables::forget
    return $d
}

# Rewrite column COL of every table of DEV at CORNER in the sandbox through SCRIPT (on $x).
proc fa_column {corner dev col script} {
    foreach f [glob -directory [::noble::env::build tables short $corner] ${dev}_L*.tbl] {
        set lines [split [string trimright [::noble::env::slurp $f] \n] \n]
        set j [lsearch -exact [lrange [lindex $lines [lsearch -glob $lines {columns *}]] 1 end] $col]
        set i [expr {[lsearch -exact $lines data] + 1}]
        set out [lrange $lines 0 [expr {$i - 1}]]
        foreach l [lrange $lines $i end] {
            set x [lindex $l $j]
            lappend out [join [lreplace $l $j $j [apply [list x $script] $x]] " "]
        }
        ::noble::env::spit $f [join $out \n]\n
    }
    ::noble::tables::forget
}

# The judgement of the committed points of CORNERS and DEVS, with the .op outputs of the real
# check (or of RUNS), on the sandbox's tables.
proc fa_judge {corners devs {runs ""}} {
    if {$runs eq ""} { set runs $::fa_runs }
    set pts {}
    foreach p [::noble::agree::read_points [::noble::agree::points_file]] {
        if {[dict get $p corner] in $corners && [dict get $p device] in $devs} { lappend pts $p }
    }
    set op [::noble::agree::op_read $pts $runs]
    return [::noble::agree::judge $pts $op [::noble::agree::table_side short $pts $op]]
}

test flow-agree-copy "the undamaged copy passes (the damage cases start from good tables)" -setup {
    fa_sandbox good {tt} {sg13_hv_nmos}
} -body {
    dict get [fa_judge {tt} {sg13_hv_nmos}] verdict
} -cleanup fa_restore -result pass

test flow-agree-scaled "the nmos tables at tt with id_w scaled by 2 fail (gross errors)" -setup {
    fa_sandbox scaled {tt} {sg13_hv_nmos}
    fa_column tt sg13_hv_nmos id_w {format %.7g [expr {2.0 * $x}]}
} -body {
    set r [fa_judge {tt} {sg13_hv_nmos}]
    list [dict get $r verdict] [expr {[llength [lsearch -all -index 7 [dict get $r rows] gross]] >= 30}] \
        [string match "gross error at tt_n* id_w: *" [lindex [dict get $r reasons] 0]]
} -cleanup fa_restore -result {fail 1 1}

test flow-agree-sign-gds "the pmos tables at ss with gds_id's sign flipped fail (gross errors)" -setup {
    fa_sandbox signgds {ss} {sg13_hv_pmos}
    fa_column ss sg13_hv_pmos gds_id {format %.7g [expr {-$x}]}
} -body {
    set r [fa_judge {ss} {sg13_hv_pmos}]
    list [dict get $r verdict] [llength [lsearch -all -inline -index 3 [lsearch -all -inline -index 7 [dict get $r rows] gross] gds_id]]
} -cleanup fa_restore -result {fail 30}

test flow-agree-sign-gmid "the pmos tables at ss with gm_id's sign flipped fail (the inverse lookup finds no branch)" -setup {
    fa_sandbox sign {ss} {sg13_hv_pmos}
    fa_column ss sg13_hv_pmos gm_id {format %.7g [expr {-$x}]}
} -body {
    fa_judge {ss} {sg13_hv_pmos}
} -cleanup fa_restore -returnCodes error -match glob -result {*gm_id rises again above its peak in sg13_hv_pmos_L*}

test flow-agree-sign-id "the pmos tables at ff with the drain current's sign flipped fail (the reader refuses them)" -setup {
    fa_sandbox signid {ff} {sg13_hv_pmos}
    fa_column ff sg13_hv_pmos id_w {format %.7g [expr {-$x}]}
} -body {
    fa_judge {ff} {sg13_hv_pmos}
} -cleanup fa_restore -returnCodes error -match glob -result {*id_w must be positive*}

test flow-agree-swapped "the pmos tables in place of the nmos ones (tt) fail" -setup {
    set d [fa_sandbox swapped {tt} {sg13_hv_pmos}]
    set nL [dict get [::noble::tables::grid short] L sg13_hv_nmos]
    set pL [dict get [::noble::tables::grid short] L sg13_hv_pmos]
    foreach ln $nL lp $pL {
        set src [::noble::tables::path short tt sg13_hv_pmos $lp]
        set lines [split [string trimright [::noble::env::slurp $src] \n] \n]
        lset lines [lsearch -exact $lines {device sg13_hv_pmos}] {device sg13_hv_nmos}
        lset lines [lsearch -glob $lines {L *}] "L [::noble::tables::num $ln]"
        ::noble::env::spit [::noble::tables::path short tt sg13_hv_nmos $ln] [join $lines \n]\n
    }
    ::noble::tables::forget
} -body {
    set r [fa_judge {tt} {sg13_hv_nmos}]
    list [dict get $r verdict] [expr {[llength [dict get $r reasons]] >= 2}]
} -cleanup fa_restore -result {fail 1}

test flow-agree-one-corner "the nmos gate capacitance 2.5 % high at ss alone: ss fails, tt and ff pass" -setup {
    fa_sandbox corner {tt ss ff} {sg13_hv_nmos}
    fa_column ss sg13_hv_nmos cgg_w {format %.7g [expr {1.025 * $x}]}
} -body {
    set r [fa_judge {tt ss ff} {sg13_hv_nmos}]
    list [dict get $r verdict] [dict get $r reasons]
} -cleanup fa_restore -match glob -result {fail {{median |error| of cgg_w at ss is 2.*%, over its tolerance 2.000%}}}

# Copies of the real .op outputs of the nmos points at tt, one damaged.
proc fa_ops {name script} {
    set d [::noble::env::fresh_dir [file join $::fa_real test-agree-faults $name]]
    foreach p [::noble::agree::read_points [::noble::agree::points_file]] {
        if {[dict get $p corner] ne "tt" || [dict get $p device] ne "sg13_hv_nmos"} continue
        file mkdir [file join $d [dict get $p id]]
        file copy [file join $::fa_runs [dict get $p id] ngspice.log] [file join $d [dict get $p id] ngspice.log]
    }
    apply [list d $script] $d
    return $d
}

test flow-agree-op-garbled "a garbled .op output fails the check" -setup {
    set runs [fa_ops garbled {
        set f [file join $d tt_n07 ngspice.log]
        ::noble::env::spit $f [regsub {(noble: op0_gm )\S+} [::noble::env::slurp $f] {\1#QNAN}]
    }]
    fa_sandbox opg {tt} {sg13_hv_nmos}
} -body {
    fa_judge {tt} {sg13_hv_nmos} $runs
} -cleanup fa_restore -returnCodes error -match glob -result {*figure op0_gm is not a number: #QNAN*}

test flow-agree-op-missing "a missing .op output fails the check" -setup {
    set runs [fa_ops missing { file delete [file join $d tt_n12 ngspice.log] }]
    fa_sandbox opm {tt} {sg13_hv_nmos}
} -body {
    fa_judge {tt} {sg13_hv_nmos} $runs
} -cleanup fa_restore -returnCodes error -match glob -result {*.op output of tt_n12 is missing*}

cleanupTests
