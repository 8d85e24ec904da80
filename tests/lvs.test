# LVS: the kit's KLayout deck with the project's checks (lib/noble/lvs.tcl).
# Unit tests of the netlist reader and the pin-order check; the whole check on the case
# layout (tests/cases/lvs: an auto-zeroed inverter drawn from the kit's PCells) and on the
# spine: a pass, and the copies that LVS alone must fail (one W or L just past the deck's
# tolerance on each side, with the copies just inside passing; two ports swapped; an empty
# layout; pins only; one device removed; a pin label removed; the fault scripts' short,
# open and missized copies of the spine); missing and garbled inputs and reports.
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [case_path lvs case.tcl]
source [file join $::tests_dir damage.tcl]

# The deck's W/L tolerance measured on the case (M1, W and L, each side): 0.99e-6 relative
# passed and 1.027e-6 failed, a bisection between 5e-7 (pass) and 5e-6 (fail). The copies
# below sit 5 % either side of 1e-6.
set k_past   1.05e-6
set k_inside 0.95e-6

proc reasons_match {r pattern} {
    foreach x [dict get $r reasons] { if {[string match $pattern $x]} { return 1 } }
    return 0
}

# ---------------------------------------------------------------- numbers and netlists

test lvs-number-1 {SPICE numbers with suffixes} -body {
    list [::noble::lvs::spice_number 2u] [::noble::lvs::spice_number 0.45u] \
        [::noble::lvs::spice_number 10e-6] [::noble::lvs::spice_number 1meg] \
        [::noble::lvs::spice_number 0.8f] [::noble::lvs::spice_number 3]
} -match float -result {2e-6 0.45e-6 10e-6 1e6 0.8e-15 3}

test lvs-number-2 {a word is not a SPICE number} -body {
    ::noble::lvs::spice_number abc
} -returnCodes error -match glob -result {*not a SPICE number*}

test lvs-parse-1 {continuation lines, comments, subcircuit pins and devices} -body {
    set p [::noble::lvs::parse_netlist "* c\n.subckt blk A B\nMM1 A B A A sg13_hv_nmos w=2u\n+ l=0.45u m=1\nCC1 A B cap_cmim w=1u l=1u m=1\n.ends\n"]
    set s [::noble::lvs::the_subckt $p blk]
    list [dict get $s pins] [llength [dict get $s devices]] \
        [dict get [::noble::lvs::device_form [lindex [dict get $s devices] 0]] params l] \
        [::noble::lvs::count_models $s]
} -result {{A B} 2 0.45u {sg13_hv_nmos 1 cap_cmim 1}}

test lvs-parse-2 {a subcircuit without .ends is an error} -body {
    ::noble::lvs::parse_netlist ".subckt blk A B\nMM1 A B A A sg13_hv_nmos w=2u l=1u\n"
} -returnCodes error -match glob -result {*no .ends*}

test lvs-parse-3 {a garbled line is an error} -body {
    ::noble::lvs::parse_netlist ".subckt blk A B\n.frobnicate\n.ends\n"
} -returnCodes error -match glob -result {*not understood*}

test lvs-parse-4 {two subcircuits are not one block} -body {
    ::noble::lvs::the_subckt [::noble::lvs::parse_netlist ".subckt a X\n.ends\n.subckt b Y\n.ends\n"]
} -returnCodes error -match glob -result {*exactly one subcircuit*}

test lvs-schnet-1 {a subcircuit call in the schematic netlist is refused (black box)} -setup {
    set f [::noble::env::spit [::lvscase::work bad xcall.spice] ".subckt lvscase A B\nXU1 A B other\n.ends\n"]
} -body {
    ::noble::lvs::check_schematic_netlist $f lvscase
} -returnCodes error -match glob -result {*not an M or C device*}

test lvs-schnet-2 {an unknown model in the schematic netlist is refused} -setup {
    set f [::noble::env::spit [::lvscase::work bad model.spice] ".subckt lvscase A B\nMM1 A B A A nmos w=1u l=1u\n.ends\n"]
} -body {
    ::noble::lvs::check_schematic_netlist $f lvscase
} -returnCodes error -match glob -result {*has model nmos*}

test lvs-schnet-3 {a MOS without l is refused} -setup {
    set f [::noble::env::spit [::lvscase::work bad nol.spice] ".subckt lvscase A B\nMM1 A B A A sg13_hv_nmos w=1u\n.ends\n"]
} -body {
    ::noble::lvs::check_schematic_netlist $f lvscase
} -returnCodes error -match glob -result {*has no l*}

# ---------------------------------------------------------------- pin order (check a)

test lvs-pins-1 {same order: no reason} -body {
    ::noble::lvs::pin_order_reasons {VDD VSS VIN} {VDD VSS VIN}
} -result {}

test lvs-pins-2 {two pins swapped: a reason, in either order} -body {
    list [llength [::noble::lvs::pin_order_reasons {VDD VSS VIN} {VSS VDD VIN}]] \
         [llength [::noble::lvs::pin_order_reasons {VSS VDD VIN} {VDD VSS VIN}]]
} -result {1 1}

test lvs-pins-3 {a missing and an extra pin are named} -body {
    ::noble::lvs::pin_order_reasons {VDD VSS VIN} {VDD VSS VOUT}
} -match glob -result {{declared pin VIN is not on the subcircuit line} {subcircuit pin VOUT is not declared} *}

test lvs-pins-4 {the spine's declared pin order comes from its spec file} -body {
    ::noble::lvs::declared_pins spine
} -result {VDD VSS VIN VOUT VREF IBIAS PHI1 PHI1B PHI1E PHI2 PHI2B}

# ---------------------------------------------------------------- the case: pass

test lvs-case-pass {the case layout passes LVS and the project's checks} -body {
    set r [::lvscase::lvs pass]
    list [dict get $r kit] [dict get $r verdict] [dict get $r reasons] \
        [dict get $r counts layout] [file exists [dict get $r summary]]
} -result {pass pass {} {cap_cmim 1 sg13_hv_nmos 2 sg13_hv_pmos 1} 1}

# ---------------------------------------------------------------- W and L at the tolerance

foreach {param sign} {w 1 w -1 l 1 l -1} {
    test lvs-case-tol-past-$param$sign "$param x(1 [expr {$sign > 0 ? {+} : {-}}] $k_past) fails the deck" -body {
        set f [::lvscase::work tol $param$sign-past.spice]
        ::damage::scaled [::lvscase::netlist] $f MM1 $param [expr {1.0 + $sign * $k_past}]
        set r [::lvscase::lvs tol-$param$sign-past "" $f]
        list [dict get $r kit] [dict get $r verdict] [reasons_match $r "cross-reference: device * parameters differ*"]
    } -result {fail fail 1}
    test lvs-case-tol-inside-$param$sign "$param x(1 [expr {$sign > 0 ? {+} : {-}}] $k_inside) passes (the tolerance is the deck's)" -body {
        set f [::lvscase::work tol $param$sign-inside.spice]
        ::damage::scaled [::lvscase::netlist] $f MM1 $param [expr {1.0 + $sign * $k_inside}]
        set r [::lvscase::lvs tol-$param$sign-inside "" $f]
        list [dict get $r kit] [dict get $r verdict]
    } -result {pass pass}
}

test lvs-copy-scaled-1 {the scaled copy changes only the one value} -body {
    set f [::lvscase::work tol check.spice]
    set v [::damage::scaled [::lvscase::netlist] $f MM1 w [expr {1.0 + $k_past}]]
    set a [::noble::lvs::the_subckt [::noble::lvs::parse_netlist [::noble::env::slurp [::lvscase::netlist]]]]
    set b [::noble::lvs::the_subckt [::noble::lvs::parse_netlist [::noble::env::slurp $f]]]
    set diff 0
    foreach da [dict get $a devices] db [dict get $b devices] {
        if {[dict get $da line] ne [dict get $db line]} { incr diff }
    }
    list $diff [expr {[lindex $v 1] / [lindex $v 0] - 1.0}]
} -match float -result {1 1.05e-6 rel 1e-6}

# ---------------------------------------------------------------- ports swapped (check a)

test lvs-case-swap {two ports swapped: the deck still passes, the pin-order check fails} -body {
    set f [::lvscase::work swap lvscase.spice]
    ::damage::swapped [::lvscase::netlist] $f IN PHI
    set r [::lvscase::lvs swap "" $f]
    list [dict get $r kit] [dict get $r verdict] [reasons_match $r "subcircuit pin order*"]
} -result {pass fail 1}

# ---------------------------------------------------------------- damaged layouts (check b)

test lvs-case-empty {an empty layout fails} -body {
    set g [::lvscase::work damage empty.gds]
    ::damage::layout empty [::lvscase::gds] $g lvscase
    set r [::lvscase::lvs empty $g]
    list [dict get $r verdict] [reasons_match $r "device count of sg13_hv_nmos: layout 0, schematic 2"] \
        [reasons_match $r "layout has no pin text VDD*"]
} -result {fail 1 1}

test lvs-case-labels {a layout of pin labels only fails on the device counts} -body {
    set g [::lvscase::work damage labels.gds]
    ::damage::layout labels [::lvscase::gds] $g lvscase
    set r [::lvscase::lvs labels $g]
    list [dict get $r verdict] [reasons_match $r "device count of sg13_hv_pmos: layout 0, schematic 1"] \
        [reasons_match $r "layout has no pin text*"]
} -result {fail 1 0}

test lvs-case-drop-mos {a layout with one MOS removed fails} -body {
    set g [::lvscase::work damage drop-mos.gds]
    ::damage::layout drop [::lvscase::gds] $g lvscase mos
    set r [::lvscase::lvs drop-mos $g]
    list [dict get $r kit] [dict get $r verdict] [reasons_match $r "device count of sg13_hv_*: layout *, schematic *"]
} -result {fail fail 1}

test lvs-case-drop-cap {a layout with the MIM removed fails} -body {
    set g [::lvscase::work damage drop-cap.gds]
    ::damage::layout drop [::lvscase::gds] $g lvscase cap
    set r [::lvscase::lvs drop-cap $g]
    list [dict get $r kit] [dict get $r verdict] [reasons_match $r "device count of cap_cmim: layout 0, schematic 1"]
} -result {fail fail 1}

test lvs-case-unlabel {a layout without the PHI pin label fails} -body {
    set g [::lvscase::work damage unlabel.gds]
    ::damage::layout unlabel [::lvscase::gds] $g lvscase PHI
    set r [::lvscase::lvs unlabel $g]
    list [dict get $r verdict] [reasons_match $r "layout has no pin text PHI*"]
} -result {fail 1}

test lvs-case-half-ch {planted fault: CH drawn at half its area fails LVS on the MIM's parameters} -body {
    set r [::lvscase::lvs half-ch [::lvscase::gds 1]]
    list [dict get $r kit] [dict get $r verdict] [reasons_match $r "cross-reference: device * parameters differ*"]
} -result {fail fail 1}

test lvs-damage-unknown {an unknown damage kind is an error} -body {
    ::damage::layout nokit [::lvscase::gds] [::lvscase::work damage x.gds] lvscase
} -returnCodes error -match glob -result {*unknown layout damage nokit*}

test lvs-damage-nolabel {removing a label that is not there is an error} -body {
    ::damage::layout unlabel [::lvscase::gds] [::lvscase::work damage x.gds] lvscase NOSUCH
} -returnCodes error -match glob -result {*no text NOSUCH*}

# ---------------------------------------------------------------- missing and garbled

test lvs-missing-gds {a missing layout is an error} -body {
    ::lvscase::lvs missing [::lvscase::work nothere.gds]
} -returnCodes error -match glob -result {*not found*}

test lvs-missing-netlist {a missing schematic netlist is an error} -body {
    ::lvscase::lvs missing "" [::lvscase::work nothere.spice]
} -returnCodes error -match glob -result {*not found*}

test lvs-missing-topcell {a layout without the top cell is an error} -body {
    ::noble::lvs::layout_pins [::lvscase::gds] nocell [::lvscase::work pins]
} -returnCodes error -match glob -result {*no top cell nocell*}

# A finished run copied, then its report or log removed or garbled; judge must error.
proc judge_copy {name mutate} {
    set src [::lvscase::work pass run]
    set dst [::lvscase::work judge-$name]
    file delete -force $dst
    file copy $src $dst
    set lvsdb [lindex [glob -directory $dst *.lvsdb] 0]
    set log [file rootname $lvsdb].log
    eval $mutate
    set sub [::noble::lvs::check_schematic_netlist [::lvscase::netlist] lvscase]
    return [::noble::lvs::judge $dst $::lvscase::pins $sub [::lvscase::gds] lvscase]
}

test lvs-judge-copy {the unchanged copy of a passing run still passes} -body {
    dict get [judge_copy same {}] verdict
} -result pass

test lvs-judge-no-lvsdb {a missing .lvsdb is an error} -body {
    judge_copy nolvsdb {file delete $lvsdb}
} -returnCodes error -match glob -result {*expected one LVS report*}

test lvs-judge-no-log {a missing log is an error} -body {
    judge_copy nolog {file delete $log}
} -returnCodes error -match glob -result {*log*not found*}

test lvs-judge-log-no-verdict {a log without a verdict line is an error} -body {
    judge_copy noverdict {
        set t [::noble::env::slurp $log]
        ::noble::env::spit $log [string map {{Congratulations! Netlists match.} {}} $t]
    }
} -returnCodes error -match glob -result {*no verdict*}

test lvs-judge-log-both {a log with both verdicts is an error} -body {
    judge_copy bothverdicts {
        set f [open $log a]; puts $f "ERROR : Netlists don't match"; close $f
    }
} -returnCodes error -match glob -result {*both verdicts*}

test lvs-judge-garbled-lvsdb {a garbled .lvsdb is an error} -body {
    judge_copy garbled {
        set t [::noble::env::slurp $lvsdb]
        ::noble::env::spit $lvsdb [string range $t 0 [expr {[string length $t] / 2}]]
    }
} -returnCodes error -match glob -result {*LVS report*}

test lvs-judge-not-lvsdb {a file that is not an LVS report is an error} -body {
    judge_copy notreport {::noble::env::spit $lvsdb "hello\n"}
} -returnCodes error -match glob -result {*not a KLayout LVS report*}

test lvs-judge-disagree {a log that says match against a failing cross-reference is an error} -body {
    # the log of the passing run beside the report of the empty layout's run
    set src [::lvscase::work empty run]
    set dst [::lvscase::work judge-disagree]
    file delete -force $dst
    file copy $src $dst
    set lvsdb [lindex [glob -directory $dst *.lvsdb] 0]
    set good [lindex [glob -directory [::lvscase::work pass run] *.lvsdb] 0]
    file copy -force [file rootname $good].log [file rootname $lvsdb].log
    set sub [::noble::lvs::check_schematic_netlist [::lvscase::netlist] lvscase]
    ::noble::lvs::judge $dst $::lvscase::pins $sub [::lvscase::gds] lvscase
} -returnCodes error -match glob -result {*says the netlists match but*}

test lvs-tool-missing {no Python with the klayout module: an error, not a pass} -body {
    set saved $::env(PYTHON_EXE)
    set ::env(PYTHON_EXE) /nonexistent/python
    set rc [catch {::lvscase::lvs notool} msg]
    set ::env(PYTHON_EXE) $saved
    list $rc [string match *PYTHON_EXE* $msg]
} -result {1 1}

# ---------------------------------------------------------------- the spine

# The spine's layout (written by `noble-settle layout spine`) and schematic. When the
# layout is not in the build folder the layout step runs first; a missing step is a failure.
proc spine_netlist {} {
    if {[info exists ::spine_netlist]} { return $::spine_netlist }
    set out [::noble::env::build tests lvs-spine schematic spine.spice]
    set ::spine_netlist [::noble::lvs::schematic_netlist [file join $::root_dir blocks spine spine.sch] \
        [file dirname $out] spine]
    return $::spine_netlist
}
proc spine_lvs {name {gds ""} {netlist ""}} {
    if {$gds eq ""} { set gds [spine_gds] }
    if {$netlist eq ""} { set netlist [spine_netlist] }
    return [::noble::lvs::check -gds $gds -netlist $netlist -topcell spine \
        -pins [::noble::lvs::declared_pins spine] -outdir [::noble::env::build tests lvs-spine $name]]
}

test lvs-spine-pass {the spine's layout passes LVS and the project's checks} -body {
    set r [spine_lvs pass]
    set c [dict get $r counts layout]
    list [dict get $r kit] [dict get $r verdict] [dict get $r reasons] \
        [dict get $c cap_cmim] [expr {[dict get $c sg13_hv_nmos] + [dict get $c sg13_hv_pmos]}]
} -result {pass pass {} 1 11}

test lvs-spine-cli {noble-settle lvs spine writes its summary and returns} -body {
    ::noble::cli::lvs spine
    set t [::noble::env::slurp [::noble::env::build spine lvs lvs.txt]]
    regexp -line {^verdict\s+pass$} $t
} -result 1 -output {*} -match glob

foreach {param sign} {w 1 w -1 l 1 l -1} {
    test lvs-spine-tol-$param$sign "spine: M1 $param x(1 [expr {$sign > 0 ? {+} : {-}}] $k_past) fails" -body {
        set f [::noble::env::build tests lvs-spine tol $param$sign.spice]
        ::damage::scaled [spine_netlist] $f MM1 $param [expr {1.0 + $sign * $k_past}]
        set r [spine_lvs tol-$param$sign "" $f]
        list [dict get $r kit] [dict get $r verdict]
    } -result {fail fail}
}

test lvs-spine-tol-inside {spine: M1 w x(1 + k_inside) passes} -body {
    set f [::noble::env::build tests lvs-spine tol w-inside.spice]
    ::damage::scaled [spine_netlist] $f MM1 w [expr {1.0 + $k_inside}]
    set r [spine_lvs tol-w-inside "" $f]
    list [dict get $r kit] [dict get $r verdict]
} -result {pass pass}

test lvs-spine-swap {spine: VIN and VREF swapped on the subcircuit line fails by the pin order} -body {
    set f [::noble::env::build tests lvs-spine swap spine.spice]
    ::damage::swapped [spine_netlist] $f VIN VREF
    set r [spine_lvs swap "" $f]
    list [dict get $r verdict] [reasons_match $r "subcircuit pin order*"]
} -result {fail 1}

test lvs-spine-empty {spine: an empty layout fails} -body {
    set g [::noble::env::build tests lvs-spine damage empty.gds]
    ::damage::layout empty [spine_gds] $g spine
    dict get [spine_lvs empty $g] verdict
} -result fail

test lvs-spine-drop {spine: a layout with one MOS removed fails} -body {
    set g [::noble::env::build tests lvs-spine damage drop.gds]
    ::damage::layout drop [spine_gds] $g spine mos
    set r [spine_lvs drop $g]
    list [dict get $r kit] [dict get $r verdict]
} -result {fail fail}

test lvs-spine-half-ch {spine: CH drawn at half its area (planted fault) fails on the MIM's parameters} -body {
    set g [::noble::env::build tests lvs-spine damage half-ch.gds]
    ::damage::layout halve_mim [spine_gds] $g spine
    set r [spine_lvs half-ch $g]
    list [dict get $r kit] [dict get $r verdict] [reasons_match $r "cross-reference: device * / CH: parameters differ*"]
} -result {fail fail 1}

foreach kind {short open missized} {
    test lvs-spine-$kind "spine: the fault script's $kind copy fails LVS" -body {
        set g [::noble::env::build tests lvs-spine damage $kind.gds]
        file mkdir [file dirname $g]
        ::damage::fault $kind [spine_gds] $g
        set r [spine_lvs $kind $g]
        list [dict get $r kit] [dict get $r verdict]
    } -result {fail fail}
}

cleanupTests
