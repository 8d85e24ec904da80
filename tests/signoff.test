source [file join [file dirname [info script]] common.tcl]

# Sign-off orchestration and report gathering, on a made-up block whose steps are stubs.
# (The real sign-off of the spine runs in flow_20_signoff.test.)

test signoff-steps "sign-off runs layout, drc, lvs, the ring check (the spine's spec declares rings), extract, the post-layout benches and the check, in that order; a block without a spec has no ring check; the OTA (no view post) no post-layout benches" -body {
    list [lmap {name cmd} [::noble::signoff::steps spine] { set name }] [lmap {name cmd} [::noble::signoff::steps fake] { set name }] \
        [lmap {name cmd} [::noble::signoff::steps fcota] { set name }]
} -result {{layout drc lvs rings extract bench-post check} {layout drc lvs extract bench-post check} {layout drc lvs rings extract check}}

test signoff-failing-step "a failing step is reported and fails the sign-off; the other steps still run" -setup {
    set d [makeDirectory signoff1]
    set ::env(NOBLE_BUILD) $d
    foreach c {layout drc lvs extract bench check} { rename ::noble::cli::$c ::saved_$c }
    set ::ran {}
    foreach c {layout extract bench check} { proc ::noble::cli::$c {args} "lappend ::ran $c" }
    proc ::noble::cli::drc {args} { lappend ::ran drc; error "2 violations (M1.b)" }
    # lvs left undefined: a step that is not built
} -body {
    set failed [::noble::signoff::run fake]
    set s [::noble::env::slurp [::noble::env::build fake signoff.txt]]
    list $failed $::ran [regexp -line {^drc\s+FAIL: 2 violations} $s] [regexp -line {^lvs\s+FAIL: step not built} $s] \
         [regexp -line {^check\s+ok$} $s] [catch {::noble::cli::signoff fake}]
} -cleanup {
    foreach c {layout drc lvs extract bench check} {
        catch {rename ::noble::cli::$c {}}
        rename ::saved_$c ::noble::cli::$c
    }
    unset ::env(NOBLE_BUILD)
    removeDirectory signoff1
} -result {{drc lvs} {layout drc extract bench check} 1 1 1 1}

test signoff-report-missing "report: a missing report of the build is an error" -setup {
    set d [makeDirectory signoff2]
    set ::env(NOBLE_BUILD) $d
} -body {
    list [catch {::noble::cli::report spine --run "a test"} m] [string match "*not found*" $m] \
         [catch {::noble::cli::report spine}]
} -cleanup { unset ::env(NOBLE_BUILD); removeDirectory signoff2 } -result {1 1 1}

test signoff-report-mc-missing "report of amp4 without its pre-layout figures (the Monte Carlo's summary) is an error before anything is written" -setup {
    set d [makeDirectory signoff3]
    set ::env(NOBLE_BUILD) $d
} -body {
    list [catch {::noble::cli::report amp4 --run "a test"} m] [string match "*figures.txt not found*" $m]
} -cleanup { unset ::env(NOBLE_BUILD); removeDirectory signoff3 } -result {1 1}

test signoff-report-mc "the report's figure tables of amp4: per Monte Carlo set its mean, sigma with its interval, 3 sigma, |mean| + 3 sigma and the worst common mode with its run; no set figure in the corner table" -setup {
    set d [makeDirectory signoff4]
    set ::env(NOBLE_BUILD) $d
    file mkdir [file join $d amp4 pre]
    set f [open [file join $d amp4 pre figures.txt] w]
    puts -nonewline $f [::noble::env::slurp [case_path spec amp4 figures.txt]][::noble::env::slurp [case_path spec amp4 mc.txt]]
    close $f
} -body {
    set t [::noble::signoff::figure_tables amp4]
    set lines [regexp -all -inline -line {^Monte Carlo \S+ \(20 runs, short form.*$} $t]
    list [llength $lines] [lmap l $lines {lindex $l 2}] \
        [llength [lmap l $lines {expr {[regexp {sigma \S+ mV \(95 % interval \S+ mV \.\. \S+ mV\), 3 sigma \S+ mV, \|mean\| \+ 3 sigma \S+ mV; worst cm \S+ mV at seed \d+ \(run \S+\)} $l] ? 1 : [continue]}}]] \
        [regexp -line {^\| offset_seed \|} $t] [regexp -line {^\| ge_1 \|} $t]
} -cleanup { unset ::env(NOBLE_BUILD); removeDirectory signoff4 } -result {3 {tt_mc ss_mc ff_mc} 3 0 1}
test signoff-report-parts-fcota "the OTA's reports: its verdict and a layout report of the layout, DRC, LVS, ring check and extraction; the spine's and amp4's as before" -body {
    lassign [::noble::signoff::report_parts fcota] dir parts
    set names {}
    foreach {n t f} $parts { lappend names $n [llength $f] }
    lassign [::noble::signoff::report_parts amp4] - p2
    list $dir $names [lindex $parts 5] [lmap {n t f} $p2 {set n}]
} -result {{blocks fcota reports} {verdict.md 1 layout.md 5} {fcota/layout/layout.txt fcota/drc/drc.txt fcota/lvs/lvs.txt fcota/rings/report.txt fcota/extract/extract.txt} {sizing.md verdict.md}}

cleanupTests
