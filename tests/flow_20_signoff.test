source [file join [file dirname [info script]] common.tcl]
source [file join $::tests_dir flow.tcl]

# Sign-off of the spine: layout, DRC, LVS, extraction, the benches on the extracted netlist,
# and the verdict over both views (`make signoff BLOCK=spine`).

test flow-signoff "noble-settle signoff spine: every step ok (the ring check among them) and every row met" -body {
    lassign [ns signoff spine] rc out
    set steps [::noble::env::slurp [::noble::env::build spine signoff.txt]]
    list $rc [regexp -all -line {^\S+\s+ok$} $steps] [regexp -line {^rings\s+ok$} $steps]
} -result {0 7 1}

test flow-verdict "the verdict holds every row at every corner, pre and post, the switches' check of each view and the layout's rows, all pass" -body {
    set v [::noble::unmet::last_verdict spine]
    set views [lsort -unique [lmap r $v {dict get $r view}]]
    set bad [lmap r $v {expr {[dict get $r verdict] eq "pass" ? [continue] : "[dict get $r row] [dict get $r view] [dict get $r corner]"}}]
    list $views [llength $v] $bad [lmap r $v {expr {[dict get $r view] eq "layout" ? [dict get $r row] : [continue]}}]
} -result {{layout post pre} 49 {} {layout_drc layout_lvs ring_check}}
cleanupTests
