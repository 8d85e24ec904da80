# Damaged copies for the must-fail cases, sourced by the tests that use them (drc, layout,
# lvs, extract, flow_30_faults). Test helpers only: the product library (lib/noble) holds
# no fault-making code. Each writes a copy and never touches its input.
#   ::damage::fault KIND IN OUT ?KEY VALUE ...?
#       a layout copy damaged by the deliberate-fault script tests/cases/faults/KIND.py
#       (KLayout Python, klayout -zz -r with the kit's KLAYOUT_PATH; KEY VALUE pairs go to
#       the script as -rd KEY=VALUE): spacing, short, open, missized, mim; returns the
#       script's description line (after "damaged ").
#   ::damage::layout KIND IN OUT TOPCELL ?WHICH?
#       a layout copy damaged by tests/cases/faults/copies.py (the klayout Python module):
#       empty, labels, drop (WHICH mos or cap), unlabel (WHICH the text), halve_mim;
#       returns its description (after "done ").
#   ::damage::scaled IN OUT DEV PARAM FACTOR
#       a netlist copy with device DEV's PARAM (w or l) times FACTOR; returns {old new} (SI).
#   ::damage::swapped IN OUT A B
#       a netlist copy with ports A and B swapped on the .subckt line.
namespace eval ::damage {
    variable faults [file join [file dirname [file normalize [info script]]] cases faults]
}

proc ::damage::fault {kind in out args} {
    variable faults
    if {[llength $args] % 2} { error "noble: damage options come in key value pairs" }
    set script [file join $faults $kind.py]
    if {![file exists $script]} { error "noble: no damage script for '$kind' ($script)" }
    if {![file exists $in]} { error "noble: layout $in not found" }
    if {[file normalize $in] eq [file normalize $out]} { error "noble: damage writes a copy, not over $in" }
    ::noble::layout::klayout_env
    set kl [::noble::env::need klayout]
    file mkdir [file dirname [file normalize $out]]
    file delete -force $out
    set cmd [list $kl -zz -r $script -rd in=[file normalize $in] -rd out=[file normalize $out]]
    foreach {k v} $args { lappend cmd -rd $k=$v }
    set o [::noble::layout::run "damage $kind" $cmd]
    if {![regexp -line {^damaged (.*)$} $o -> what]} { error "noble: damage $kind did not report:\n$o" }
    if {![file exists $out]} { error "noble: damage $kind wrote no $out" }
    return $what
}

proc ::damage::layout {kind in out topcell {which mos}} {
    variable faults
    if {$kind ni {empty labels drop unlabel halve_mim}} { error "noble: unknown layout damage $kind" }
    if {$kind eq "drop" && $which ni {mos cap}} { error "noble: damage drop takes mos or cap, not $which" }
    if {![file exists $in]} { error "noble: layout $in not found" }
    if {[file normalize $in] eq [file normalize $out]} { error "noble: damage writes a copy, not over $in" }
    set py [::noble::env::python]
    file mkdir [file dirname [file normalize $out]]
    if {[catch {exec $py [file join $faults copies.py] $kind [file normalize $in] [file normalize $out] $topcell $which 2>@1} msg]} {
        error "noble: damaging $in ($kind) failed: $msg"
    }
    if {![regexp {^done (.*)$} [string trim $msg] -> what]} { error "noble: damaging $in ($kind): $msg" }
    return $what
}

proc ::damage::scaled {in out dev param factor} {
    set lines [split [::noble::env::slurp $in] \n]
    set hit 0
    set res {}
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {![string equal -nocase [lindex [regexp -all -inline {\S+} $l] 0] $dev]} continue
        set re "(?i)(\\s$param\\s*=\\s*)(\\S+)"
        if {![regexp $re $l -> pre v]} { error "noble: device $dev has no $param in $in" }
        set old [::noble::lvs::spice_number $v]
        set new [expr {$old * $factor}]
        regsub $re $l "\\1[format %.15g $new]" l
        lset lines $i $l
        set res [list $old $new]
        incr hit
    }
    if {$hit != 1} { error "noble: device $dev found $hit times in $in" }
    ::noble::env::spit $out [join $lines \n]
    return $res
}

proc ::damage::swapped {in out a b} {
    set lines [split [::noble::env::slurp $in] \n]
    set hit 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set tok [regexp -all -inline {\S+} [lindex $lines $i]]
        if {![string equal -nocase [lindex $tok 0] .subckt]} continue
        set ia [lsearch -exact $tok $a]
        set ib [lsearch -exact $tok $b]
        if {$ia < 2 || $ib < 2} { error "noble: ports $a and $b are not both on the .subckt line of $in" }
        lset tok $ia $b
        lset tok $ib $a
        lset lines $i [join $tok " "]
        incr hit
    }
    if {$hit != 1} { error "noble: $in has $hit .subckt lines" }
    ::noble::env::spit $out [join $lines \n]
    return $out
}
