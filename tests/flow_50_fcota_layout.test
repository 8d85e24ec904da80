source [file join [file dirname [info script]] common.tcl]
source [file join $::tests_dir flow.tcl]
source [file join $::tests_dir damage.tcl]

# The OTA's layout (blocks/fcota/layout/fcota.py) as the sizing of the main run wrote fcota.sch:
# layout, DRC with the kit's full deck (density off, antenna on), LVS, the ring-and-dummy check.
# Then the fixed list of planted faults on copies of that layout (nothing drawn at random), each
# in a build folder of its own (build/faults/fcota-KIND):
#   spacing     one Metal3 box 5 nm under the M3.b minimum          DRC must fail with M3.b alone
#   short       a Metal3 bridge between two nets (OUTP, OUTN)        LVS must fail
#   open        the TopVia1 cuts of the lowest MIM (CC1's top plate) LVS must fail
#   missized    the tail M0 with half its fingers (half its W)       LVS must fail on M0's parameters
#   w_tol, l_tol  one device's W, then L, just past the LVS tolerance (on the schematic netlist)
#   swapped     two ports swapped in the subcircuit line             LVS must fail the pin order
#   ring_cut    the pair's ring opened on its left side              the ring check must fail it;
#                                                                    LVS stays clean
#   dummy_gone  one dummy of the pair removed                        the ring check must fail it
#                                                                    (LVS fails too: the schematic
#                                                                    holds the dummy)
#   pattern     the pair drawn A B / A B (a patch to a copy of the   the ring check must fail it;
#               layout script, tests/cases/layout/fcota-pattern.patch)  DRC and LVS stay clean

set ::fcota_gds [::noble::env::build fcota layout fcota.gds]

test fcota-layout "noble-settle layout fcota: drawn as the schematic sizes it; the summary gives its area" -body {
    lassign [ns layout fcota] rc out
    set s [::noble::env::slurp [::noble::env::build fcota layout layout.txt]]
    list $rc [regexp {^layout fcota: [0-9.]+ x [0-9.]+ um \([0-9]+ um2, 0\.0[0-9]+ mm2\), 64 MOS units, 4 MIM cells} $s]
} -result {0 1}

test fcota-drc "DRC of fcota with the kit's full deck: zero violations counted from the report" -body {
    lassign [ns drc fcota] rc out
    set t [::noble::env::slurp [::noble::env::build fcota drc drc.txt]]
    list $rc [regexp -line {^total 0$} $t] [regexp -line {^verdict clean$} $t]
} -result {0 1 1}

test fcota-lvs "LVS of fcota: the kit's deck matches, pins and pin order, device counts after simplification" -body {
    lassign [ns lvs fcota] rc out
    set t [::noble::env::slurp [::noble::env::build fcota lvs lvs.txt]]
    list $rc [regexp -line {^verdict   pass$} $t] [regexp -line {^kit       pass} $t] [regexp -line {^reason} $t]
} -result {0 1 1 0}

test fcota-rings "the ring-and-dummy check passes: three rings, six matched groups, centroids within the grid" -body {
    lassign [ns rings fcota] rc out
    set t [::noble::env::slurp [::noble::env::build fcota rings report.txt]]
    list $rc [regexp -all -line {^ring (sub|well|pair): } $t] [regexp -all -line {^group \S+: form} $t] \
        [lindex [split [string trimright $t \n] \n] end]
} -result {0 3 6 {verdict pass}}

test fcota-check-layout-rows "noble-settle check fcota: the verdict holds the layout's rows (DRC, LVS, ring check pass; the area under the stretch row)" -body {
    lassign [ns check fcota] rc out
    set v [::noble::unmet::last_verdict fcota]
    set lay [lmap r $v {expr {[dict get $r view] eq "layout" ? "[dict get $r row] [dict get $r verdict]" : [continue]}}]
    set area [lmap r $v {expr {[dict get $r row] eq "area_layout" ? [dict get $r value] : [continue]}}]
    list $rc $lay [expr {$area > 5e-9 && $area < 0.04e-6}]
} -result {0 {{layout_drc pass} {layout_lvs pass} {ring_check pass} {area_layout pass}} 1}

# Two cuts a connection where room allows (tests/cases/layout/vias.py counts them): no Via2,
# Via3, Via4 or TopVia1 connection of one cut; a Via1 of one cut only on a diffusion lower than
# 0.77 um (a source/drain strip too short for two cuts along it).
test fcota-vias "every via connection of the OTA has two cuts or more, but Via1 on the lowest diffusions" -body {
    set out [exec [::noble::env::python] [case_path layout vias.py] $::fcota_gds fcota]
    set r {}
    foreach line [split $out \n] {
        if {[llength $line] != 5} continue
        lassign $line name cuts conns single low
        lappend r [list $name [expr {$conns > 0}] [expr {$single - $low}] [expr {$name eq "Via1" ? 1 : $single == 0}]]
    }
    set r
} -result {{Via1 1 0 1} {Via2 1 0 1} {Via3 1 0 1} {Via4 1 0 1} {TopVia1 1 0 1}}

# ---- planted faults
proc fcota_fault {kind args} {
    set dir [::noble::env::build faults fcota-$kind]
    file delete -force $dir
    file mkdir [file join $dir fcota layout]
    puts [::damage::fault $kind $::fcota_gds [file join $dir fcota layout fcota.gds] {*}$args]
    return $dir
}
proc ns_in {dir args} { return [ns_project $::root_dir $dir {*}$args] }
proc fault_gds {dir} { return [file join $dir fcota layout fcota.gds] }

# (the box lies 5 nm too close under the lowest Metal3 track, which is drawn in two pieces
# there: the deck marks an edge pair on each, M3.b 2)
test fcota-fault-spacing "spacing cut on the OTA: DRC fails with M3.b and nothing else" -body {
    set dir [fcota_fault spacing]
    lassign [ns_in $dir drc fcota --gds [fault_gds $dir]] rc out
    set rules [::noble::env::slurp [file join $dir fcota drc drc.txt]]
    list $rc [regexp -all -line {^(?!total|seconds)[A-Za-z][\w.]*\s+[1-9][0-9]*$} $rules] [regexp -line {^M3\.b\s+[1-9][0-9]*$} $rules]
} -result {1 1 1}

test fcota-fault-short "OUTP shorted to OUTN by a Metal3 bridge: LVS fails" -body {
    set dir [fcota_fault short nets "OUTP OUTN"]
    lassign [ns_in $dir lvs fcota --gds [fault_gds $dir]] rc out
    list $rc [regexp {verdict   fail} $out]
} -result {1 1}

test fcota-fault-open "the lowest MIM's TopVia1 cuts removed (CC1's top plate floating): LVS fails" -body {
    set dir [fcota_fault open which 0]
    lassign [ns_in $dir lvs fcota --gds [fault_gds $dir]] rc out
    list $rc [regexp {verdict   fail} $out]
} -result {1 1}

test fcota-fault-missized "the tail M0 with half its fingers: LVS fails on M0's parameters" -body {
    set dir [fcota_fault missized inst M0 halve fingers]
    lassign [ns_in $dir lvs fcota --gds [fault_gds $dir]] rc out
    list $rc [regexp {/ M0: parameters differ} $out]
} -result {1 1}

# W or L of one device just past the LVS setup's tolerance (KLayout's default relative
# tolerance 1e-6: the factor 1 + 5e-6), on a copy of the schematic netlist.
foreach {param} {w l} {
    test fcota-fault-$param-tol "M1's $param times 1 + 5e-6 in the schematic netlist: LVS fails on its parameters" -body {
        set dir [::noble::env::build faults fcota-$param-tol]
        file delete -force $dir
        file mkdir $dir
        set cdl [::noble::lvs::schematic_netlist [file join $::root_dir blocks fcota fcota.sch] [file join $dir sch] fcota]
        set bad [file join $dir fcota-$param.cdl]
        ::damage::scaled $cdl $bad MM1 $param 1.000005
        lassign [ns_in $dir lvs fcota --gds $::fcota_gds --netlist $bad] rc out
        list $rc [regexp {parameters differ} $out]
    } -result {1 1}
}

test fcota-fault-swapped "INP and INN swapped in the schematic's subcircuit line: LVS fails the pin order" -body {
    set dir [::noble::env::build faults fcota-swapped]
    file delete -force $dir
    file mkdir $dir
    set cdl [::noble::lvs::schematic_netlist [file join $::root_dir blocks fcota fcota.sch] [file join $dir sch] fcota]
    set bad [file join $dir fcota-swapped.cdl]
    ::damage::swapped $cdl $bad INP INN
    lassign [ns_in $dir lvs fcota --gds $::fcota_gds --netlist $bad] rc out
    list $rc [regexp {pin order|declared position} $out]
} -result {1 1}

# ---- the ring-and-dummy check alone
proc pair_ring_box {} {
    foreach line [split [::noble::env::slurp [::noble::env::build fcota layout report.txt]] \n] {
        if {[lindex $line 0] eq "ring" && [lindex $line 1] eq "pair"} { return [join [lrange $line 3 6] ,] }
    }
    error "test: the layout report names no ring pair"
}

test fcota-fault-ring-cut "the pair's ring cut open: the ring check fails it (not closed); LVS stays clean" -body {
    set dir [fcota_fault ring_cut ring [pair_ring_box]]
    lassign [ns_in $dir rings fcota --gds [fault_gds $dir]] rc out
    set t [::noble::env::slurp [file join $dir fcota rings report.txt]]
    lassign [ns_in $dir lvs fcota --gds [fault_gds $dir]] lrc lout
    list $rc [regexp -line {^reason: .*ring pair} $t] [lindex [split [string trimright $t \n] \n] end] $lrc
} -result {1 1 {verdict FAIL 1} 0}

test fcota-fault-dummy-gone "the pair's first dummy removed: the ring check fails it" -body {
    set dir [fcota_fault dummy_gone cell fcota_MDI_u1]
    lassign [ns_in $dir rings fcota --gds [fault_gds $dir]] rc out
    set t [::noble::env::slurp [file join $dir fcota rings report.txt]]
    list $rc [regexp -line {^reason: .*group pair.*dummy} $t]
} -result {1 1}

test fcota-fault-pattern "the pair drawn A B / A B by a patched copy of the layout script: DRC and LVS clean, the ring check fails it" -body {
    set dir [::noble::env::build faults fcota-pattern]
    file delete -force $dir
    set p [file join $dir project]
    file mkdir $p
    foreach sub {bin lib blocks spec requests} { file copy [file join $::root_dir $sub] [file join $p $sub] }
    exec patch -s -d [file join $p blocks fcota layout] -p1 -i [case_path layout fcota-pattern.patch]
    set r {}
    foreach step {layout drc lvs rings} {
        lappend r [lindex [ns_project $p $dir $step fcota] 0]
    }
    set t [::noble::env::slurp [file join $dir fcota rings report.txt]]
    list $r [regexp -line {^reason: .*group pair} $t]
} -result {{0 0 0 1} 1}
cleanupTests
