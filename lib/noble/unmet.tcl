# The unmet list: every requirement of the specification, of the spine issue, of the gain-of-4
# amplifier's issue and of the issue on the OTA's layout (spec/requirements.tcl) that is not
# built or not met, one a line, with its reason or its worst figure (a row of a view that waits
# for an extraction: NOT BUILT, with the verdict's reason). The ledger spec/met.txt holds the rows once met: a ledger row that is not
# met now fails the gate.
namespace eval ::noble::unmet {}

proc ::noble::unmet::requirements_file {} { return [file join [::noble::env::root] spec requirements.tcl] }
proc ::noble::unmet::ledger_file {} { return [file join [::noble::env::root] spec met.txt] }

# The specification's text, from the shared folder beside the project (NOBLE_SHARED moves it).
proc ::noble::unmet::spec_text {} {
    if {[info exists ::env(NOBLE_SHARED)] && $::env(NOBLE_SHARED) ne ""} {
        set shared $::env(NOBLE_SHARED)
    } else {
        set shared [file join [file dirname [::noble::env::root]] shared]
    }
    set f [file join $shared spec noble-settle-specification.txt]
    if {![file exists $f]} { error "noble: the specification is not at $f" }
    return [::noble::env::slurp $f]
}

# Requirements as an ordered list of {id dict}.
proc ::noble::unmet::load {{path ""}} {
    if {$path eq ""} { set path [requirements_file] }
    if {![file exists $path]} { error "noble: requirements file $path not found" }
    set keep {}
    foreach line [split [::noble::env::slurp $path] \n] {
        if {![regexp {^\s*#} $line]} { lappend keep $line }
    }
    set w [join $keep \n]
    if {[catch {llength $w}]} { error "noble: $path does not parse" }
    if {[llength $w] % 3} { error "noble: $path: entries must be 'req ID {body}'" }
    set out {}
    set seen {}
    foreach {kw id body} $w {
        if {$kw ne "req"} { error "noble: $path: '$kw' where 'req' was expected" }
        if {$id in $seen} { error "noble: $path: requirement $id given twice" }
        lappend seen $id
        if {[catch {dict size $body}]} { error "noble: $path: $id: body is not key/value pairs" }
        foreach k [dict keys $body] {
            if {$k ni {kind find part limit check why attempts}} { error "noble: $path: $id: unknown key '$k'" }
        }
        foreach k {kind check} {
            if {![dict exists $body $k]} { error "noble: $path: $id: '$k' missing" }
        }
        if {[dict get $body kind] ni {binding stretch fault feature release spine project}} {
            error "noble: $path: $id: unknown kind '[dict get $body kind]'"
        }
        set c [dict get $body check]
        switch -- [lindex $c 0] {
            none { if {![dict exists $body why]} { error "noble: $path: $id: a requirement with no check needs 'why'" } }
            verdict { if {[llength $c] != 4} { error "noble: $path: $id: check verdict needs BLOCK ROW VIEW" } }
            caught { if {[llength $c] != 5} { error "noble: $path: $id: check caught needs BLOCK FAULT ROW VIEW" } }
            default { error "noble: $path: $id: unknown check '[lindex $c 0]'" }
        }
        if {[dict get $body kind] ni {spine project} && ![dict exists $body find]} {
            error "noble: $path: $id: a requirement of the specification needs 'find'"
        }
        lappend out [list $id $body]
    }
    if {![llength $out]} { error "noble: $path holds no requirements" }
    return $out
}

# Number of times PHRASE occurs in TEXT.
proc ::noble::unmet::occurrences {text phrase} {
    set n 0
    set i 0
    while {[set j [string first $phrase $text $i]] >= 0} { incr n; set i [expr {$j + 1}] }
    return $n
}

# The words printed for a requirement: the specification's own (FIND, checked to occur
# once), or a spine or project row's text from its block's spec file.
proc ::noble::unmet::words {id body spectext} {
    if {[dict exists $body find]} {
        set f [dict get $body find]
        set n [occurrences $spectext $f]
        if {$n != 1} { error "noble: requirement $id: its phrase occurs $n times in the specification: $f" }
        if {[dict exists $body part]} {
            if {[string first [dict get $body part] $f] < 0} { error "noble: requirement $id: part not in its phrase" }
            return "[string trimleft $f {- }] (this row: [dict get $body part])"
        }
        return [string trimleft $f {- }]
    }
    lassign [dict get $body check] - block row
    set spec [::noble::spec::load [::noble::spec::file_of $block]]
    foreach r [dict get $spec rows] {
        if {[dict get $r name] eq $row} { return "$block: [dict get $r text]" }
    }
    # The structural check of the switches (lib/noble/phases.tcl) is a row of every verdict of a
    # block whose spec names clocks.
    if {$row eq "switch_phases" && [llength [lindex [::noble::phases::of_spec $spec] 1]]} {
        return "$block: [::noble::phases::text]"
    }
    # The layout's rows (lib/noble/layout.tcl) of a block that declares its layout checks.
    if {$row in [::noble::layout::row_names] && [dict exists $spec rings]} {
        return "$block: [::noble::layout::row_text $row]"
    }
    error "noble: requirement $id: no row $row in the spec of $block"
}

# The last verdict of a block, as saved by `noble-settle check` (a list of row dicts), or
# the empty list when the block was not checked in this build.
proc ::noble::unmet::last_verdict {block} {
    return [read_verdict [::noble::env::build $block verdict.tcl]]
}

# The verdict saved in file F (a list of row dicts), or the empty list when F is missing; an
# unparsed line is an error.
proc ::noble::unmet::read_verdict {f} {
    if {![file exists $f]} { return {} }
    set out {}
    foreach line [split [::noble::env::slurp $f] \n] {
        if {[string trim $line] eq ""} continue
        set v [lindex $line 0]
        if {[catch {dict get $v verdict}]} { error "noble: $f: unparsed line: $line" }
        lappend out $v
    }
    return $out
}

# State of one requirement: {state detail}; state is met, unmet or not-built (check none, or
# a verdict whose rows of the view are NOT BUILT: a declared view waiting for an extraction).
proc ::noble::unmet::status {id body {verdicts ""}} {
    set c [dict get $body check]
    if {[lindex $c 0] eq "none"} { return [list not-built [dict get $body why]] }
    if {[lindex $c 0] eq "caught"} { return [caught_status {*}[lrange $c 1 end]] }
    lassign $c - block row view
    if {$verdicts eq ""} { set verdicts [last_verdict $block] }
    set rows {}
    foreach v $verdicts {
        if {[dict get $v row] eq $row && [dict get $v view] eq $view} { lappend rows $v }
    }
    if {![llength $rows]} { return [list unmet "not measured in this build (no verdict of $block $view)"] }
    # A view that waits for an extraction (NOT BUILT in the verdict): not built, with the reason.
    set nb [lsearch -all -inline -exact [lmap v $rows {dict get $v verdict}] "NOT BUILT"]
    if {[llength $nb]} {
        if {[llength $nb] != [llength $rows]} { return [list unmet "some rows of view $view are NOT BUILT and some judged: a verdict of mixed builds"] }
        return [list not-built [dict get [lindex $rows 0] note]]
    }
    set bad {}
    set vals {}
    set notrun {}
    foreach v $rows {
        # A pair that CI's short form left out (NOT RUN) is printed, and judges nothing.
        if {[dict get $v verdict] eq "NOT RUN"} { lappend notrun [dict get $v corner]; continue }
        if {[dict get $v verdict] ne "pass"} { lappend bad "[dict get $v corner]: [dict get $v verdict] [dict get $v note]" }
        if {[::noble::match::is_number [dict get $v value]]} { dict set vals [dict get $v corner] [dict get $v value] }
    }
    set kind [dict get [lindex $rows 0] kind]
    set worst ""
    if {[dict size $vals]} {
        if {$kind eq "absmax"} {
            set mag [dict map {k x} $vals {expr {abs($x)}}]
            set wc [::noble::pick::worst_key $mag max]
        } else {
            set wc [::noble::pick::worst_key $vals [expr {$kind eq "min" ? "min" : "max"}]]
        }
        set worst "worst [format %.4g [dict get $vals $wc]] at $wc (limit: $kind [dict get [lindex $rows 0] limit])"
    }
    if {[llength $notrun]} {
        if {[llength $notrun] == [llength $rows]} { return [list unmet "not run in this build (CI's short form left out [join $notrun {, }])"] }
        append worst "; not run at [join $notrun {, }] (CI's short form: `noble-settle bench` without --ci runs every pair)"
    }
    if {[llength $bad]} { return [list unmet "[join $bad {; }]; $worst" $notrun] }
    return [list met $worst $notrun]
}

# State of a planted fault: met when ROW in VIEW fails (FAIL, not MISSING) at every corner that
# the damaged copy's verdict holds (build/faults/FAULT/BLOCK/verdict.tcl), and at one at least.
proc ::noble::unmet::caught_status {block fault row view} {
    set f [::noble::env::build faults $fault $block verdict.tcl]
    if {![file exists $f]} { return [list unmet "not run in this build (no verdict of the $fault copy of $block)"] }
    set rows {}
    foreach v [read_verdict $f] {
        if {[dict get $v row] eq $row && [dict get $v view] eq $view} { lappend rows $v }
    }
    set run {}
    set missed {}
    foreach v $rows {
        if {[dict get $v verdict] in {MISSING {NOT RUN} {NOT BUILT}}} continue
        lappend run [dict get $v corner]
        if {[dict get $v verdict] ne "FAIL"} { lappend missed [dict get $v corner] }
    }
    if {![llength $run]} { return [list unmet "the $fault copy of $block has no judged $row row in $view"] }
    if {[llength $missed]} { return [list unmet "the $fault copy passes $row at [join $missed {, }]: the fault is not caught there"] }
    return [list met "$row fails at [join $run {, }] in the $fault copy"]
}

proc ::noble::unmet::ledger {{f ""}} {
    if {$f eq ""} { set f [ledger_file] }
    if {![file exists $f]} { error "noble: the ledger of rows once met ($f) is missing" }
    set out {}
    foreach line [split [::noble::env::slurp $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        lappend out $line
    }
    return $out
}

# Evaluate all requirements. Returns a dict: rows (list of {id kind state words detail notrun},
# NOTRUN the pairs that CI's short form left out),
# missed (ledger rows not met now), unknown (ledger rows with no requirement).
proc ::noble::unmet::evaluate {{reqpath ""} {ledgerpath ""}} {
    set spectext [spec_text]
    set reqs [load $reqpath]
    set rows {}
    set met {}
    foreach r $reqs {
        lassign $r id body
        lassign [status $id $body] state detail notrun
        if {$state eq "met"} { lappend met $id }
        lappend rows [list $id [dict get $body kind] $state [words $id $body $spectext] $detail $notrun]
    }
    # The release can only be cut when nothing else stands in the list.
    set missed {}
    set unknown {}
    set ids [lmap r $reqs {lindex $r 0}]
    foreach id [ledger $ledgerpath] {
        if {$id ni $ids} { lappend unknown $id } elseif {$id ni $met} { lappend missed $id }
    }
    return [dict create rows $rows missed $missed unknown $unknown]
}

# `noble-settle unmet ?--gate?`: print the unmet list, one row a line. With --gate, an
# error when a row of the ledger is not met now or the ledger names an unknown row.
proc ::noble::cli::unmet {args} {
    set gate [expr {"--gate" in $args}]
    set e [::noble::unmet::evaluate]
    set n 0; set nb 0; set nm 0
    puts "unmet list (noble-settle specification, the spine issue, the gain-of-4 amplifier's issue and the issue on the OTA's layout):"
    foreach r [dict get $e rows] {
        lassign $r id kind state words detail notrun
        # A stretch row is measured and printed whatever its state, and gates nothing.
        if {$kind eq "stretch" && $state eq "met"} {
            incr nm
            puts "MET (stretch, gates nothing)  $id  \[$kind\]  $words  --  $detail"
            continue
        }
        # A row met at the pairs that ran, with pairs that CI's short form left out: printed.
        if {$state eq "met" && [llength $notrun]} {
            incr nm
            puts "MET AT THE PAIRS RUN  $id  \[$kind\]  $words  --  $detail"
            continue
        }
        if {$state eq "met"} { incr nm; continue }
        incr n
        if {$state eq "not-built"} { incr nb }
        set tag [expr {$state eq "not-built" ? "NOT BUILT" : "UNMET"}]
        if {$kind eq "stretch"} { append tag " (stretch, gates nothing)" }
        puts "$tag  $id  \[$kind\]  $words  --  $detail"
    }
    puts "$n rows in the unmet list ($nb not built, [expr {$n - $nb}] built and not met); $nm met"
    foreach id [dict get $e missed] { puts "MISSED  $id: met once (ledger spec/met.txt), not met now" }
    foreach id [dict get $e unknown] { puts "UNKNOWN  $id: in the ledger but not a requirement" }
    if {$gate && ([llength [dict get $e missed]] || [llength [dict get $e unknown]])} {
        error "rows once met are missed or unknown: [concat [dict get $e missed] [dict get $e unknown]]"
    }
}
