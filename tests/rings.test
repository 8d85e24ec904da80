# The ring-and-dummy check (lib/noble/rings.tcl, lib/noble/rings.py) on synthetic layouts made
# at test time by tests/cases/rings/make.py (KLayout with the kit's SG13_dev PCells; its header
# describes them): the good layout passes and its report says what was looked at; each damaged
# copy fails with reasons that name what broke, and nothing else; the copies moved just inside
# or onto a limit pass and just past it (each way) fail; the OTA's spec keys pass on a layout
# of its matched devices and fail on one without a dummy, through `noble-settle rings`; a
# missing or garbled layout, a missing top cell, a layer the check needs with nothing on it, a
# device with no unit, a garbled check file and script output that is cut all fail or error.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc tdir {args} { return [::noble::env::build tests rings {*}$args] }

# The cases, made once by this file (about 4 s), in a temp folder of their own (the kit's
# PCell library writes files with fixed names into the temp folder).
proc cases {} {
    if {![info exists ::cases_dir]} {
        ::noble::env::setup
        set ::env(KLAYOUT_PATH) [::noble::env::kit_dir libs.tech klayout]
        set kl [::noble::env::need klayout]
        set d [::noble::env::fresh_dir [tdir cases]]
        set tmp [::noble::env::fresh_dir [tdir tmp]]
        set out [exec env TMPDIR=$tmp $kl -zz -r [case_path rings make.py] -rd out=$d </dev/null 2>@1]
        if {![regexp -line {^done \d+ cases$} $out]} { error "make.py did not finish:\n$out" }
        set ::cases_dir $d
    }
    return $::cases_dir
}
proc gds {name} { return [file join [cases] $name.gds] }

# The rings and groups of the synthetic layout (top cell TOP), in the spec's form.
set ::spec {
    file tests/rings.test
    rings {
        sub  {tie p net VSS holds nmos}
        well {tie n net VDD holds pmos}
        pair {tie p net VSS holds {gate INP INN} others dummies}
    }
    ring_contact_gap 2.0
    matched {
        pair    {A {g INP} B {g INN} tie VSS form 2d}
        sources {A {g VBP d FN} B {g VBP d FP} tie VDD form row}
    }
    centroid_grid 0.005
}

proc judge {name {spec ""} {top TOP}} {
    if {$spec eq ""} { set spec $::spec }
    return [::noble::rings::check [gds $name] $top $spec [tdir work $name]]
}
# Pass flag and reasons of a case.
proc verdict {name} {
    set j [judge $name]
    return [list [dict get $j pass] [dict get $j reasons]]
}
# 1 when the reasons match the globs one to one, in order; else the reasons themselves.
proc reasons_match {reasons globs} {
    if {[llength $reasons] != [llength $globs]} { return $reasons }
    foreach r $reasons g $globs {
        if {![string match $g $r]} { return $reasons }
    }
    return 1
}

# ---------------------------------------------------------------- the good layout

test rings-good "the good layout passes: three rings and two groups judged, nothing missed" -body {
    verdict good
} -result {1 {}}

test rings-good-report "the report says what it looked at: each ring's net, box, contacts and devices; each group's units, rows, dummies and centroids" -body {
    set t [dict get [judge good] report]
    set want {
        {ring sub: tie p, net VSS, holds every nmos unit}
        {  drawn: p tie polygon (-8.6 -6.1 18.6 11.6), 1 hole(s), net VSS}
        {ring well: tie n, net VDD, holds every pmos unit}
        {ring pair: tie p, net VSS, holds the units with a gate on INP or INN, no other unit but dummies (gate, source and drain on VSS)}
        {  holds 8 unit(s): 2 nmos g INN s/d FP/NT; 2 nmos g INP s/d FN/NT; 4 nmos g VSS s/d VSS}
        {  contacts per side: left 20, right 20, bottom 40, top 40}
        {  A {g INP}: 2 unit(s): (1.53, 0.5) W 2 L 1, 2 fingers of 1; (6.03, 4) W 2 L 1, 2 fingers of 1}
        {  row 1 (y 0 to 1): D A B D}
        {  row 2 (y 3.5 to 4.5): D B A D}
        {    left dummy nmos at (-2.160, 0.500), W 1 L 1, 1 finger of 1, g VSS s/d VSS, space 2 um}
        {  centroids (gate-area weighted): A (3.7800, 2.2500), B (3.7800, 2.2500)}
        {  row 1 (y 0 to 1): D A B B A D}
        {verdict pass}
    }
    set miss {}
    foreach l $want {
        if {[lsearch -exact [split $t \n] $l] < 0} { lappend miss $l }
    }
    list $miss [lindex [split [string trimright $t] \n] end]
} -result {{} {verdict pass}}

# ---------------------------------------------------------------- damaged copies

# case -> the reasons it must give (globs, in order), and no other
set damaged {
    dummy_removed {{group pair row 1 (y 0 to 1) right end: no dummy: the nearest device beyond it, pmos at (27.840, 0.500) (g VDD s/d VDD), sits 20.12 um away, more than 4.5 um}}
    ring_open {{ring pair: not closed (its tie diffusion (-5.6 -3.1 15.6 8.6) has no hole)}}
    pattern_broken {
        {group pair (form 2d): device A sits in 1 row(s) and 2 column(s); 2-D common centroid needs two or more of each}
        {group pair (form 2d): device B sits in 1 row(s) and 2 column(s); 2-D common centroid needs two or more of each}
        {group pair: centroids of B and A 3.5000 um apart in y, more than the grid 0.005 um}
    }
    wrong_net {{ring pair: on net VDD, the spec says VSS}}
    dummy_gate {
        {ring pair: holds nmos at (-2.160, 4.000) (g unnamed net $* s/d VSS), which is neither a unit it holds nor a dummy on VSS}
        {group pair row 2 (y 3.5 to 4.5) left end: the dummy nmos at (-2.160, 4.000): its gate is on unnamed net $*, not VSS (not tied off)}
    }
    dummy_l {{group pair row 1 (y 0 to 1) left end: the dummy nmos at (-2.260, 0.500): its L is 0.8 um, the units' 1 um}}
    dummy_wf {{group sources row 1 (y 0 to 1) right end: the dummy pmos at (48.720, 0.400): its finger width is 0.8 um, the units' 1 um}}
    dummy_sd {{group sources row 1 (y 0 to 1) left end: the dummy pmos at (27.840, 0.500): its source/drain on FN, VDD, not VDD}}
    side_uncontacted {
        {ring sub: 1 stretch(es) longer than 2 um without a contact, at (-8.6 -4.72 -8 10.22)}
        {ring sub: its left side has no contact}
    }
    no_metal {{ring well: 54 contact(s) without Metal1 over them, first at *}}
    outside {{ring sub: nmos at (-18.470, 0.500) (g X s/d VSS/Y) lies outside its hole}}
    stranger {{ring pair: holds nmos at (5.340, 6.100) (g X s/d VSS/Y), which is neither a unit it holds nor a dummy on VSS}}
    unit_w {
        {group sources: units not equal: pmos at (40.530, 0.550) has W 2.2 L 1, 2 fingers of 1.1, pmos at (31.530, 0.500) has W 2 L 1, 2 fingers of 1}
        {group sources: centroids of B and A * apart in x, *}
        {group sources: centroids of B and A * apart in y, *}
    }
    two_rows {
        {group sources (form row): its units sit in 2 rows, not one}
        {group sources row 1 (y 0 to 1) right end: no dummy (no device beyond it in the row)}
        {group sources row 2 (y 2 to 3) left end: no dummy (no device beyond it in the row)}
        {group sources: centroids of B and A 6.7500 um apart in x, *}
        {group sources: centroids of B and A 1.0000 um apart in y, *}
    }
}
dict for {name globs} $damaged {
    test rings-damaged-$name "damaged copy $name fails with the reasons that name what broke" -body {
        set v [verdict $name]
        list [lindex $v 0] [reasons_match [lindex $v 1] $globs]
    } -result {0 1}
}

# ---------------------------------------------------------------- limits, each way

set limits {
    centroid_x_past     {0 {{group pair: centroids of B and A 0.0060 um apart in x, more than the grid 0.005 um}}}
    centroid_x_past_neg {0 {{group pair: centroids of B and A 0.0060 um apart in x, more than the grid 0.005 um}}}
    centroid_y_past     {0 {{group pair: centroids of B and A 0.0060 um apart in y, more than the grid 0.005 um}}}
    centroid_x_inside   {1 {}}
    centroid_y_inside   {1 {}}
    gap_past            {0 {{group pair row 1 (y 0 to 1) right end: no dummy: the nearest device beyond it, nmos at (12.230, 0.500) (g VSS s/d VSS), sits 4.51 um away, more than 4.5 um}}}
    gap_limit           {1 {}}
    gap_inside          {1 {}}
    contact_gap_past    {0 {{ring pair: 1 stretch(es) longer than 2 um without a contact, at (5.78 -3.1 5.781 -2.5)}}}
    contact_gap_limit   {1 {}}
}
set what {
    centroid_x_past     "the A units 0.006 um right: centroids 0.006 um apart in x, past the 0.005 um grid"
    centroid_x_past_neg "the A units 0.006 um left: 0.006 um apart in x the other way"
    centroid_y_past     "the A units 0.006 um down: 0.006 um apart in y"
    centroid_x_inside   "the A units 0.004 um left: inside the grid, passes"
    centroid_y_inside   "the A units 0.005 um up: at the grid, passes"
    gap_past            "a dummy 4.51 um from its row, past the 4.5 um a dummy may sit (widest unit space 2.12 + unit 2.38)"
    gap_limit           "the dummy at 4.5 um: passes"
    gap_inside          "the dummy at 4.49 um: passes"
    contact_gap_past    "a stretch of 2.001 um without a contact on a ring, past the 2 um limit"
    contact_gap_limit   "a stretch of 2.000 um: passes"
}
dict for {name want} $limits {
    test rings-limit-$name [dict get $what $name] -body {
        set v [verdict $name]
        list [lindex $v 0] [reasons_match [lindex $v 1] [lindex $want 1]]
    } -result [list [lindex $want 0] 1]
}

# ---------------------------------------------------------------- removed or garbled input

test rings-no-layout "a layout that is not there is an error" -body {
    ::noble::rings::check [tdir nothere.gds] TOP $::spec [tdir work none]
} -returnCodes error -match glob -result {*layout*nothere.gds not found*}

test rings-garbled-layout "a file that is not a layout is an error: the check could not run" -body {
    set f [::noble::env::spit [tdir garbled.gds] "this is not a GDS file\n"]
    ::noble::rings::check $f TOP $::spec [tdir work garbled]
} -returnCodes error -match glob -result {*ring-and-dummy check could not run: cannot read the layout*}

test rings-no-top "a top cell the layout does not have is an error" -body {
    ::noble::rings::check [gds good] NOPE $::spec [tdir work notop]
} -returnCodes error -match glob -result {*could not run: the layout * has no cell NOPE (top cells: TOP)*}

# A copy of the good layout with nothing on layer L/D, by the klayout module.
proc without_layer {l d name} {
    set py [::noble::env::python]
    set out [tdir $name.gds]
    exec $py -c {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
li = ly.find_layer(int(sys.argv[3]), int(sys.argv[4]))
ly.clear_layer(li)
ly.write(sys.argv[2])
} [gds good] $out $l $d
    return $out
}
test rings-missing-layer "a copy with nothing on Cont 6/0 fails: the layer is a reason, and so are the contactless rings" -body {
    set g [without_layer 6 0 nocont]
    set j [::noble::rings::check $g TOP $::spec [tdir work nocont]]
    set r [dict get $j reasons]
    list [dict get $j pass] [lindex $r 0] [llength [lsearch -all -glob $r {ring *: no contact on it}]]
} -result {0 {layer Cont 6/0 missing from the layout (nothing drawn on it)} 3}

test rings-missing-nwell "a copy with nothing on NWell 31/0 fails, naming the layer" -body {
    set g [without_layer 31 0 nonwell]
    set j [::noble::rings::check $g TOP $::spec [tdir work nonwell]]
    list [dict get $j pass] [lindex [dict get $j reasons] 0]
} -result {0 {layer NWell 31/0 missing from the layout (nothing drawn on it)}}

test rings-no-units "a matched device that picks out no unit fails, and the group's other checks are not judged" -body {
    set s $::spec
    dict set s matched pair {A {g INP} B {g NOPE} tie VSS form 2d}
    set j [judge good $s]
    list [dict get $j pass] [dict get $j reasons] \
        [regexp -line {^  rows, dummies, centroids: not judged \(a device has no unit\)$} [dict get $j report]]
} -result {0 {{group pair: device B {g NOPE}: no unit found}} 1}

test rings-two-devices "a unit that two devices of a group pick out fails" -body {
    set s $::spec
    dict set s matched pair {A {g INP} B {d FN} tie VSS form 2d}
    lrange [dict get [judge good $s] reasons] 0 1
} -result {{group pair: nmos at (1.530, 0.500) matches devices A and B} {group pair: nmos at (6.030, 4.000) matches devices A and B}}

test rings-holds-nothing "a ring whose devices the layout does not have fails" -body {
    set s $::spec
    dict set s rings well {tie n net VDD holds {gate NOPE}}
    dict get [judge good $s] reasons
} -result {{ring well: the layout has none of the units it must hold (the units with a gate on NOPE)}}

test rings-ring-missing "a ring of a tie that is not drawn fails" -body {
    set s $::spec
    dict set s rings well {tie p net VDD holds pmos}
    dict get [judge good $s] reasons
} -result {{ring well: no p tie is drawn around every pmos unit}}

test rings-spec-garbled "spec keys that do not parse are an error before anything runs" -body {
    set s $::spec
    dict set s rings pair {tie q net VSS holds nmos}
    judge good $s
} -returnCodes error -match glob -result {*ring pair: tie must be p or n, not 'q'*}

test rings-spec-none "a spec without rings and matched groups is an error (the amplifier's)" -body {
    ::noble::rings::check [gds good] TOP [::noble::spec::load [::noble::spec::file_of amp4]] [tdir work amp4]
} -returnCodes error -match glob -result {*declares no rings and no matched groups*}

test rings-checkfile-garbled "the script refuses a check file with a line it does not parse, a ring without its gap, or a group of one device" -body {
    set py [::noble::env::python]
    set script [file join $::root_dir lib noble rings.py]
    set out {}
    foreach text [list \
        "contact_gap 2\nring sub tie p net VSS others any holds nmos\nfoo bar\n" \
        "ring sub tie p net VSS others any holds nmos\n" \
        "centroid_grid 0.005\ngroup g tie VSS form row\ndevice g A g X\n" \
        "contact_gap 2\nring sub tie p net VSS others any holds gate\n" \
        "contact_gap 2.0005\nring sub tie p net VSS others any holds nmos\n"] {
        set f [::noble::env::spit [tdir bad.txt] $text]
        set rc [catch {exec $py $script [gds good] TOP $f 2>@1} msg opts]
        lappend out [list $rc [lindex [dict get $opts -errorcode] 2] [string match "error *" $msg]]
    }
    set out
} -result {{1 2 1} {1 2 1} {1 2 1} {1 2 1} {1 2 1}}

test rings-output-cut "script output without its verdict line, or with a verdict that disagrees with its reasons, is an error" -body {
    list [catch {::noble::rings::parse "ring sub: ...\nreason: x\n"} m1] [string match *without* $m1] \
         [catch {::noble::rings::parse "reason: x\nverdict FAIL 2\n"} m2] [string match {*FAIL 2 and printed 1*} $m2] \
         [catch {::noble::rings::parse "reason: x\nverdict pass\n"}] \
         [catch {::noble::rings::parse "verdict FAIL 0\n"}] \
         [dict get [::noble::rings::parse "reason: x\nverdict FAIL 1\n"] reasons]
} -result {1 1 1 1 1 1 x}

# ---------------------------------------------------------------- the OTA's spec, the CLI

proc cli {args} {
    set rc [catch {exec [info nameofexecutable] [file join $::root_dir bin noble-settle] rings {*}$args 2>@1} out]
    return [list $rc $out]
}

test rings-cli-fcota "noble-settle rings fcota on a layout of the OTA's matched devices: its spec's rings and six groups pass; the report is written" -body {
    lassign [cli fcota --gds [gds fcota] --outdir [tdir cli good]] rc out
    set t [::noble::env::slurp [tdir cli good report.txt]]
    list $rc [lindex [split [string trimright $t \n] \n] end] \
        [regexp -all -line {^group (pair|psrc|pcasc|ncasc|nsink|ncmfb): } $t] \
        [regexp -line {^  row 1 \(y 0 to 1\): D M3 M4 M4 M3 D$} $t] \
        [regexp -line {^  M3 \{d FN g VBP\}: 4 unit} $t]
} -result {0 {verdict pass} 6 1 1}

test rings-cli-fails "noble-settle rings exits non-zero on the OTA without a dummy, names the reason and writes the report" -body {
    lassign [cli fcota --gds [gds fcota_dummy_removed] --outdir [tdir cli bad]] rc out
    list $rc [string match "*ring-and-dummy check of fcota fails (1 reason;*group psrc row 1 (y 0 to 1) left end: no dummy*" $out] \
        [lindex [split [string trimright [::noble::env::slurp [tdir cli bad report.txt]] \n] \n] end]
} -result {1 1 {verdict FAIL 1}}

test rings-cli-usage "noble-settle rings with an unknown option, or a missing default layout, fails" -body {
    list [lindex [cli fcota --gsd x] 0] [string match "*unknown option --gsd*" [lindex [cli fcota --gsd x] 1]] \
        [catch {::noble::rings::block fcota [tdir none.gds] "" [tdir cli none]} m] [string match "*none.gds not found*" $m]
} -result {1 1 1 1}

cleanupTests
