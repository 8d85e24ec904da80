# A stand-in for the extracted netlist of the OTA (build/fcota/extract/fcota.spice), made from
# the OTA's schematic netlist (xschem's LVS netlist of blocks/fcota/fcota.sch) by the tests of
# the amplifier's view around the extracted OTA (tests/bench_view.test). It is not a layout: it
# has the form the extraction step writes (one .subckt fcota in the declared pin order, X lines
# of the kit devices, cap_cmim lines, plain C elements) and what a Magic flat extraction gives
# that the view must handle: each MOS device drawn as one unit a finger (w/ng each), under
# Magic-like names X0, X1, ..., every other unit with drain and source the other way round.
# FORM
#   exact  nothing more: merged again, the units are the schematic's devices, so the view's
#          figures must equal view pre's
#   few    as the extraction writes: pre_layout=0 and as ad ps pd on every unit, two dummy units
#          (gate, drain and source on the rail) beside each device of two or more fingers, and
#          five parasitic caps
#   all    as few, with a cap from every net to VSS and between every pair of the OTA's nets
#          (an upper bound on the C elements of a flat extraction whose nets are all labelled;
#          used for the timing runs of the view)
proc fcota_standin {cdltext {form exact}} {
    if {$form ni {exact few all}} { error "test: form $form" }
    set sub [::noble::lvs::the_subckt [::noble::lvs::parse_netlist $cdltext] fcota]
    set out {}
    set i 0
    set nets {}
    foreach dev [dict get $sub devices] {
        set f [::noble::lvs::device_form $dev]
        foreach n [dict get $f nets] { if {$n ni $nets} { lappend nets $n } }
        set p [dict get $f params]
        if {[dict get $f model] eq "cap_cmim"} {
            lappend out "X$i [join [dict get $f nets] { }] cap_cmim w=[dict get $p w] l=[dict get $p l] m=1"
            incr i
            continue
        }
        lassign [dict get $f nets] d g s b
        set ng [expr {[dict exists $p ng] ? [dict get $p ng] : 1}]
        set wf [expr {[::noble::lvs::spice_number [dict get $p w]] / $ng}]
        set extra ""
        if {$form ne "exact"} {
            set a [format %.4g [expr {$wf * 0.34e-6}]]
            set pp [format %.4g [expr {2.0 * ($wf + 0.34e-6)}]]
            set extra "ad=$a pd=$pp as=$a ps=$pp "
        }
        set tail [expr {$form eq "exact" ? "" : " pre_layout=0"}]
        for {set k 0} {$k < $ng} {incr k} {
            set dd [expr {$k % 2 ? $s : $d}]
            set ss [expr {$k % 2 ? $d : $s}]
            lappend out "X$i $dd $g $ss $b [dict get $f model] ${extra}w=[format %.6g $wf] l=[dict get $p l]$tail"
            incr i
        }
        if {$form ne "exact" && $ng >= 2} {
            set rail [expr {[dict get $f model] eq "sg13_hv_nmos" ? "VSS" : "VDD"}]
            foreach k {1 2} {
                lappend out "X$i $rail $rail $rail $rail [dict get $f model] ${extra}w=[format %.6g $wf] l=[dict get $p l]$tail"
                incr i
            }
        }
    }
    set c 0
    if {$form eq "all"} {
        foreach a $nets {
            if {$a ne "VSS"} { lappend out "C$c $a VSS [format %.3gf [expr {5.0 + 3.0 * ($c % 7)}]]"; incr c }
        }
        for {set x 0} {$x < [llength $nets]} {incr x} {
            for {set y [expr {$x + 1}]} {$y < [llength $nets]} {incr y} {
                lappend out "C$c [lindex $nets $x] [lindex $nets $y] [format %.3gf [expr {0.05 + 0.2 * ($c % 9)}]]"
                incr c
            }
        }
    } elseif {$form eq "few"} {
        foreach {a b v} {FN VSS 12f FP VSS 12f OUTP OUTN 0.4f CMFB VSS 3f FN INP 0.6f} {
            lappend out "C$c $a $b $v"
            incr c
        }
    }
    set t "* stand-in for the extracted netlist of fcota ($form), made by the tests from its schematic netlist; not a layout\n"
    append t ".subckt fcota [join [dict get $sub pins] { }]\n[join $out \n]\n.ends fcota\n"
    return $t
}
