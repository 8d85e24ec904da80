# DRC step: the kit's KLayout deck (run_drc.py --no_density --antenna) on the spine's
# layout must report zero violations; on the planted spacing cut (a copy, 5 nm under the
# Metal3 minimum space) it must report exactly that rule; a layout generated from another
# case schematic is clean too; a missing, empty, garbled or cut report, a deck log without
# its completion line and a missing layout are errors.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::tests_dir damage.tcl]

proc tdir {args} { return [::noble::env::build tests drc {*}$args] }


# A finished clean run, copied for the tests that damage its report.
proc clean_run {} {
    if {![info exists ::clean]} {
        spine_gds
        set ::clean [::noble::drc::block spine]
    }
    return $::clean
}
proc run_copy {name} {
    set src [file dirname [dict get [clean_run] report]]
    set dst [tdir $name]
    file delete -force $dst
    file mkdir [file dirname $dst]
    file copy $src $dst
    return $dst
}

test drc-spine-clean {the spine's layout: zero violations on the kit's deck} -body {
    set j [clean_run]
    list [dict get $j clean] [dict get $j total] [dict get $j counts] [expr {[dict get $j categories] > 800}]
} -result {1 0 {} 1}

test drc-spine-summary {the summary holds the total and the verdict} -body {
    set t [::noble::env::slurp [dict get [clean_run] summary]]
    list [regexp -line {^total 0$} $t] [regexp -line {^verdict clean$} $t]
} -result {1 1}

test drc-spacing-cut {the spacing-cut copy fails with M3.b and nothing else} -body {
    set g [tdir spacing.gds]
    file mkdir [tdir]
    ::damage::fault spacing [spine_gds] $g
    set j [::noble::drc::run $g spine [tdir spacing]]
    list [dict get $j clean] [dict get $j counts]
} -result {0 {M3.b 1}}

test drc-spacing-at-limit {the same box at exactly the M3.b minimum is clean (the 5 nm decide)} -body {
    set g [tdir spacing0.gds]
    set what [::damage::fault spacing [spine_gds] $g cut 0]
    set j [::noble::drc::run $g spine [tdir spacing0]]
    list [string match {*0.210 um below*} $what] [dict get $j clean] [dict get $j counts]
} -result {1 1 {}}

test drc-cli-fails {noble-settle drc on the spacing-cut copy exits non-zero and names the rule} -body {
    set rc [catch {exec [info nameofexecutable] [file join $::root_dir bin noble-settle] drc spine \
        --gds [tdir spacing.gds] --outdir [tdir cli] 2>@1} out]
    list $rc [string match "*DRC of spine is not clean: M3.b: 1*" $out] \
        [regexp -line {^M3.b 1$} [::noble::env::slurp [tdir cli drc.txt]]]
} -result {1 1 1}

test drc-case-multi {a layout from the case with m=2 and four fingers is clean too} -body {
    set r [::noble::layout::build spine -sch [case_path layout spine_multi.sch] -outdir [tdir multi layout]]
    set j [::noble::drc::run [dict get $r gds] spine [tdir multi run]]
    list [dict get $j clean] [dict get $j counts]
} -result {1 {}}

test drc-report-missing {a run without its report database is an error} -body {
    set d [run_copy missing]
    file delete [file join $d spine_spine_full.lyrdb]
    ::noble::drc::judge $d spine.gds spine
} -returnCodes error -match glob -result {*DRC report*not found*}

test drc-report-empty {an empty report database is an error} -body {
    set d [run_copy empty]
    close [open [file join $d spine_spine_full.lyrdb] w]
    ::noble::drc::judge $d spine.gds spine
} -returnCodes error -match glob -result {*is empty*}

test drc-report-garbled {a garbled report database is an error} -body {
    set d [run_copy garbled]
    set f [file join $d spine_spine_full.lyrdb]
    set t [::noble::env::slurp $f]
    ::noble::env::spit $f "[string range $t 0 4000]<<not xml>>[string range $t 4001 end]"
    ::noble::drc::judge $d spine.gds spine
} -returnCodes error -match glob -result {*does not load*}

test drc-report-cut {a report cut after its first categories (valid XML) is an error} -body {
    set d [run_copy cut]
    set py [::noble::env::python]
    set f [file join $d spine_spine_full.lyrdb]
    exec $py -c {
import sys, xml.etree.ElementTree as ET
t = ET.parse(sys.argv[1]); r = t.getroot()
cats = r.find("categories")
for c in list(cats)[5:]:
    cats.remove(c)
t.write(sys.argv[1])
} $f
    ::noble::drc::judge $d spine.gds spine
} -returnCodes error -match glob -result {*lacks rule category*}

test drc-report-other-top {a report for another top cell is an error} -body {
    set d [run_copy othertop]
    set f [file join $d spine_spine_full.lyrdb]
    set t [::noble::env::slurp $f]
    regsub {<top-cell>spine</top-cell>} $t {<top-cell>other</top-cell>} t
    ::noble::env::spit $f $t
    ::noble::drc::judge $d spine.gds spine
} -returnCodes error -match glob -result {*is for top cell 'other'*}

test drc-log-unfinished {a deck log without its completion line is an error} -body {
    set d [run_copy unfinished]
    set f [file join $d spine_spine_main.log]
    set t [::noble::env::slurp $f]
    regsub -all {completed in} $t {} t
    ::noble::env::spit $f $t
    ::noble::drc::judge $d spine.gds spine
} -returnCodes error -match glob -result {*has no completion line*}

test drc-log-missing {a run without the antenna deck's log is an error} -body {
    set d [run_copy nolog]
    file delete [file join $d spine_spine_antenna.log]
    ::noble::drc::judge $d spine.gds spine
} -returnCodes error -match glob -result {*deck antenna did not run*}

test drc-report-counts {violations are counted per rule from the report (a copy with items)} -body {
    # the spacing-cut run's report, read directly
    set r [::noble::drc::read_report [file join [tdir spacing] spacing_spine_full.lyrdb] [tdir]]
    list [dict get $r top] [dict get $r counts]
} -result {spine {M3.b 1}}

test drc-missing-layout {DRC of a layout that is not there is an error} -body {
    ::noble::drc::run [tdir none.gds] spine [tdir none]
} -returnCodes error -match glob -result {*not found*}

cleanupTests
