source [file join [file dirname [info script]] common.tcl]

test spice-figures-1 "figure lines parse into a dict" -body {
    ::noble::spice::figures "junk\nnoble: tau 3.2e-08\n  noble: pm 71.5\n" {tau pm}
} -result {tau 3.2e-08 pm 71.5}
test spice-figures-2 "an unparsed figure line, a non-number, NaN or a missing figure is an error" -body {
    list [catch {::noble::spice::figures "noble: tau\n"}] \
         [catch {::noble::spice::figures "noble: tau fast\n"}] \
         [catch {::noble::spice::figures "noble: tau nan\n"}] \
         [catch {::noble::spice::figures "noble: tau 1e-9 extra\n"}] \
         [catch {::noble::spice::figures "noble: pm 60\n" {pm tau}} m] [string match "*tau missing*" $m]
} -result {1 1 1 1 1 1}
test spice-errors "ngspice error lines are found" -body {
    llength [::noble::spice::error_lines "ok\nError: unknown subckt: x1 nosuch\nfine\nsimulation(s) aborted\n"]
} -result 2

test spice-run-many "three runs in parallel, each in its own folder with the kit's .spiceinit and one thread" -setup {
    set d [makeDirectory spruns]
} -body {
    set runs {}
    foreach k {1 2 3} {
        set dir [file join $d run$k]
        file mkdir $dir
        file copy -force [case_path spice divider.cir] [file join $dir deck.cir]
        lappend runs [list $dir deck.cir]
    }
    set res [::noble::spice::run_many $runs 2]
    set out {}
    foreach r $res {
        set f [::noble::spice::figures [dict get $r output] {vout isupply}]
        lappend out [dict get $f vout] [dict get $f isupply]
    }
    set init [::noble::env::slurp [file join $d run2 .spiceinit]]
    list $out [string match "*set num_threads=1*" $init] [string match "*osdi*psp103*" $init] \
        [file exists [file join $d run3 ngspice.log]]
} -cleanup { removeDirectory spruns } -match glob -result {{2.2 0.0011 2.2 0.0011 2.2 0.0011} 1 1 1}

test spice-run-broken "a deck that fails is an error naming its folder, even among good runs" -setup {
    set d [makeDirectory spbroken]
} -body {
    foreach {k deck} {good divider.cir bad broken.cir} {
        file mkdir [file join $d $k]
        file copy -force [case_path spice $deck] [file join $d $k deck.cir]
    }
    list [catch {::noble::spice::run_many [list [list [file join $d good] deck.cir] [list [file join $d bad] deck.cir]] 2} m] \
         [string match "*1 of 2 runs*bad*" $m]
} -cleanup { removeDirectory spbroken } -result {1 1}

test spice-run-missing-deck "a deck that is not there is an error" -setup {
    set d [makeDirectory spmissing]
} -body {
    catch {::noble::spice::run $d nodeck.cir}
} -cleanup { removeDirectory spmissing } -result 1
test spice-pool "the pool runs any command lines, at most JOBS at once, and gives each rc and output in order" -body {
    set cmds {}
    foreach k {1 2 3 4} { lappend cmds [list sh -c "echo out$k; echo err$k >&2; exit [expr {$k % 2 ? 0 : 3}]"] }
    set r [::noble::spice::pool $cmds 2]
    lmap x $r { list [lindex $x 0] [lsort [split [string trim [lindex $x 1]] \n]] }
} -result {{0 {err1 out1}} {3 {err2 out2}} {0 {err3 out3}} {3 {err4 out4}}}

cleanupTests
