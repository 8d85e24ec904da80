source [file join [file dirname [info script]] common.tcl]
source [file join $::tests_dir flow.tcl]
source [file join $::tests_dir damage.tcl]

# Planted layout faults on copies of the signed-off spine layout (the fixed list below runs
# on every design; nothing is drawn at random). Each copy gets its own build folder holding
# the damaged GDS plus the main run's pre-layout figures and prediction, so that the spec
# check judges the damaged layout's post-layout figures against the same limits.
#   spacing   one Metal3 box 5 nm under the M3.b minimum       DRC must fail (M3.b)
#   short     Metal3 bridge VOUT-X                              LVS and the spec check must fail
#   open      the TopVia1 of X to CH's top plate removed        LVS and the spec check must fail
#   missized  tail device M5 at half width (a key device)       LVS must fail; the spec check
#                                                               must fail with a FAIL row
#   mim       C_H's MIM cut to an L shape of 59 % of its area   the extraction check must fail
#             (Magic still writes the whole square)             it, naming the MIM
#   ring_side the substrate ring's right side removed with its   the ring-and-dummy check must
#             contacts (DRC and LVS passed such a copy)          fail it; LVS stays clean
set main_gds [::noble::env::build spine layout spine.gds]

proc fault_build {kind args} {
    set dir [::noble::env::build faults $kind]
    file delete -force $dir
    foreach sub {layout pre size} { file mkdir [file join $dir spine $sub] }
    file copy [::noble::env::build spine pre figures.txt] [file join $dir spine pre figures.txt]
    file copy [::noble::env::build spine size predicted.txt] [file join $dir spine size predicted.txt]
    puts [::damage::fault $kind $::main_gds [file join $dir spine layout spine.gds] {*}$args]
    return $dir
}
# Run noble-settle with NOBLE_BUILD set to DIR; returns {rc output}.
proc ns_in {dir args} { return [ns_project $::root_dir $dir {*}$args] }
# Rows of the last verdict in DIR with verdict V.
proc rows_with {dir v} {
    set f [file join $dir spine verdict.tcl]
    set out {}
    foreach line [split [::noble::env::slurp $f] \n] {
        if {[string trim $line] eq ""} continue
        set r [lindex $line 0]
        if {[dict get $r verdict] eq $v} { lappend out "[dict get $r row] [dict get $r view] [dict get $r corner]" }
    }
    return $out
}

test fault-spacing "spacing cut: DRC fails with exactly the cut rule" -body {
    set dir [fault_build spacing]
    lassign [ns_in $dir drc spine --gds [file join $dir spine layout spine.gds]] rc out
    set rules [::noble::env::slurp [::noble::env::build faults spacing spine drc drc.txt]]
    list $rc [regexp -all -line {^(?!total|seconds)[A-Za-z][\w.]*\s+[1-9][0-9]*$} $rules] [regexp -line {^M3\.b\s+1$} $rules]
} -result {1 1 1}

foreach kind {short open} {
    test fault-$kind-lvs "$kind: LVS fails" -body {
        set dir [fault_build $kind]
        lindex [ns_in $dir lvs spine] 0
    } -result 1
    test fault-$kind-spec "$kind: the spec check on the damaged layout's extraction does not pass" -body {
        set dir [::noble::env::build faults $kind]
        ns_in $dir extract spine
        ns_in $dir bench spine --view post
        lassign [ns_in $dir check spine] rc out
        list $rc [expr {[llength [rows_with $dir FAIL]] + [llength [rows_with $dir MISSING]] > 0}] \
             [llength [lsearch -all -inline [rows_with $dir pass] "* pre *"]]
    } -result {1 1 23}
}

test fault-missized-lvs "mis-sized tail device M5 (half width): LVS fails on its parameters" -body {
    set dir [fault_build missized inst M5]
    lassign [ns_in $dir lvs spine] rc out
    list $rc [regexp {M5: parameters differ} $out]
} -result {1 1}
test fault-missized-spec "mis-sized tail device M5: the post-layout spec check fails tau_agree at every corner" -body {
    set dir [::noble::env::build faults missized]
    ns_in $dir extract spine
    lassign [ns_in $dir bench spine --view post] brc
    lassign [ns_in $dir check spine] rc out
    list $brc $rc [lsort [rows_with $dir FAIL]]
} -result {0 1 {{tau_agree post ff} {tau_agree post ss} {tau_agree post tt}}}
test fault-mim-extract "C_H cut to an L shape: noble-settle extract spine fails on the MIM's drawn shape, naming it" -body {
    set dir [fault_build mim shape l]
    lassign [ns_in $dir extract spine] rc out
    list $rc [regexp {reason\s+the MIM drawn in cell spine_CH at [^\n]* is not a rectangle} $out] \
        [regexp {reason\s+MIM \S+ \(X-P\) extracted w=\S+ l=\S+: w\*l \S+ um2 against the area \S+ um2 of the MIM drawn in cell spine_CH} $out]
} -result {1 1 1}
# The substrate ring's outer box, from the ring check's report of the main layout.
proc spine_sub_ring {} {
    lassign [ns rings spine] rc out
    if {![regexp -line {^ring sub: .*\n  drawn: p tie polygon \(([-0-9.]+) ([-0-9.]+) ([-0-9.]+) ([-0-9.]+)\)} $out -> a b c d]} {
        error "test: the ring check's report of the spine names no substrate ring"
    }
    return "$a,$b,$c,$d"
}
test fault-ring-side "the substrate ring's right side removed with its contacts: the ring check fails it (not closed), LVS stays clean" -body {
    set dir [fault_build ring_cut ring [spine_sub_ring] side right stretch whole]
    lassign [ns_in $dir rings spine --gds [file join $dir spine layout spine.gds]] rc out
    lassign [ns_in $dir lvs spine] lrc lout
    list $rc [regexp -line {^reason: .*ring sub} $out] $lrc
} -result {1 1 0}

cleanupTests
