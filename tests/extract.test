# Extraction: Magic flat extraction and the checks on its netlist (lib/noble/extract.tcl).
# Unit tests of the rewrite on hand-written netlists (tests/cases/extract), the MIM value
# against hand numbers, the whole step on the case layout (tests/cases/lvs) from the GDS
# and from .mag files, missing and garbled inputs, and the spine. The MIM shape check: its
# judgement on numbers (each term just past its tolerance on each side and just inside,
# a shape that is not a rectangle, four equal MIMs, equal areas of unequal sides, counts,
# no MIM layer) and on copies of the spine's layout made by the deliberate-fault script
# tests/cases/faults/mim.py (C_H cut to an L shape fails, naming the MIM; C_H 1 % narrower
# is extracted as drawn and agrees; no MIM layer fails), and a missing, garbled or
# wrong-cell GDS (errors).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [case_path lvs case.tcl]
source [file join $::tests_dir damage.tcl]

set raw [::noble::env::slurp [case_path extract raw.spice]]

proc subckt_of {text {name ""}} {
    return [::noble::lvs::the_subckt [::noble::lvs::parse_netlist $text] $name]
}
proc mos_lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {\msg13_hv_(n|p)mos\M} $line]} { lappend out $line }
    }
    return $out
}
proc reasons_match {r pattern} {
    foreach x [dict get $r reasons] { if {[string match $pattern $x]} { return 1 } }
    return 0
}

# ---------------------------------------------------------------- rewrite

test extract-rewrite-pins {the subcircuit takes the declared pin order, whatever Magic's} -body {
    dict get [subckt_of [::noble::extract::rewrite $raw lvscase {PHI OUT VDD VSS IN}] lvscase] pins
} -result {PHI OUT VDD VSS IN}

test extract-rewrite-pins-2 {the same netlist in another declared order} -body {
    dict get [subckt_of [::noble::extract::rewrite $raw lvscase {VDD VSS IN PHI OUT}] lvscase] pins
} -result {VDD VSS IN PHI OUT}

test extract-rewrite-prelayout {pre_layout=0 on every MOS line, none elsewhere} -body {
    set t [::noble::extract::rewrite $raw lvscase {VDD VSS IN PHI OUT}]
    set n 0
    foreach l [mos_lines $t] { if {[regexp {\mpre_layout=0\M} $l]} { incr n } }
    set other 0
    foreach l [split $t \n] {
        if {![string match {\**} $l] && [string first pre_layout $l] >= 0 && $l ni [mos_lines $t]} { incr other }
    }
    list [llength [mos_lines $t]] $n $other
} -result {3 3 0}

test extract-rewrite-caps {parasitic caps stay plain C elements; the MIM stays a cap_cmim} -body {
    set s [subckt_of [::noble::extract::rewrite $raw lvscase {VDD VSS IN PHI OUT}]]
    ::noble::lvs::count_models $s
} -result {sg13_hv_pmos 1 sg13_hv_nmos 2 cap_cmim 1 C 5}

test extract-rewrite-missing-pin {a declared pin that is not a net is an error} -body {
    ::noble::extract::rewrite $raw lvscase {VDD VSS IN PHI OUT VREF}
} -returnCodes error -match glob -result {*declared pin VREF is not a net*}

test extract-rewrite-unknown {a device this flow does not know is an error} -body {
    ::noble::extract::rewrite [string map {sg13_hv_pmos sg13_lv_pmos} $raw] lvscase {VDD VSS IN PHI OUT}
} -returnCodes error -match glob -result {*sg13_lv_pmos*does not know*}

test extract-rewrite-garbled {a garbled netlist is an error} -body {
    ::noble::extract::rewrite [string map {.ends {}} $raw] lvscase {VDD VSS IN PHI OUT}
} -returnCodes error -match glob -result {*no .ends*}

test extract-netcaps {parasitic cap per net, coupling counted on both nets} -body {
    set s [subckt_of [::noble::extract::rewrite $raw lvscase {VDD VSS IN PHI OUT}]]
    dict values [::noble::extract::net_caps $s {X OUT IN}]
} -match float -result {6.0e-15 0.22e-15 0.8e-15 rel 1e-9}

test extract-compare-split {two parallel fingers compare equal to one device of the summed W} -body {
    set sch [::noble::lvs::check_schematic_netlist [::lvscase::netlist] lvscase]
    set ext [subckt_of [::noble::extract::rewrite [::noble::env::slurp [case_path extract raw_split.spice]] lvscase {VDD VSS IN PHI OUT}]]
    ::noble::extract::compare $ext $sch {X}
} -result {}

test extract-compare-w {one W changed is a reason, on the devices and on net X} -body {
    set sch [::noble::lvs::check_schematic_netlist [::lvscase::netlist] lvscase]
    set ext [subckt_of [::noble::extract::rewrite [string map {w=4u w=4.4u} $raw] lvscase {VDD VSS IN PHI OUT}]]
    set r [::noble::extract::compare $ext $sch {X}]
    list [llength $r] [string match "devices differ*" [lindex $r 0]] [string match "devices on net X differ*" [lindex $r 1]]
} -result {2 1 1}

test extract-compare-gate {the inverter's gate moved off X is a reason on net X} -body {
    set sch [::noble::lvs::check_schematic_netlist [::lvscase::netlist] lvscase]
    set ext [subckt_of [::noble::extract::rewrite [string map {{X3 OUT X VSS} {X3 OUT IN VSS}} $raw] lvscase {VDD VSS IN PHI OUT}]]
    set r [::noble::extract::compare $ext $sch {X}]
    list [llength $r] [string match "devices differ*" [lindex $r 0]] [string match "devices on net X differ*" [lindex $r end]]
} -result {2 1 1}

test extract-compare-substrate {an nmos bulk on a floating substrate node (no tie) is a reason} -body {
    set sch [::noble::lvs::check_schematic_netlist [::lvscase::netlist] lvscase]
    set ext [subckt_of [::noble::extract::rewrite [string map {{VSS VSS sg13_hv_nmos} {VSS sub sg13_hv_nmos}} $raw] lvscase {VDD VSS IN PHI OUT}]]
    lindex [::noble::extract::compare $ext $sch {X}] 0
} -match glob -result {devices differ*}

test extract-compare-pinswap {the inverter's output on another pin is a reason} -body {
    set sch [::noble::lvs::check_schematic_netlist [::lvscase::netlist] lvscase]
    set ext [subckt_of [::noble::extract::rewrite [string map {{X0 OUT X VDD} {X0 IN X VDD}} $raw] lvscase {VDD VSS IN PHI OUT}]]
    lindex [::noble::extract::compare $ext $sch {X}] 0
} -match glob -result {devices differ*}

test extract-rewrite-negative {a negative cap (a hierarchical correction cap) is an error} -body {
    ::noble::extract::rewrite [string map {0.5f -0.5f} $raw] lvscase {VDD VSS IN PHI OUT}
} -returnCodes error -match glob -result {*negative*not flattened*}

test extract-compare-nonet {a lost internal net name is a reason} -body {
    set sch [::noble::lvs::check_schematic_netlist [::lvscase::netlist] lvscase]
    set ext [subckt_of [::noble::extract::rewrite [regsub -all {\mX\M(?= )} $raw a_1_2#] lvscase {VDD VSS IN PHI OUT}]]
    lindex [::noble::extract::compare $ext $sch {X}] end
} -match glob -result {net X is not in the extracted netlist*}

# ---------------------------------------------------------------- MIM value

test extract-cmim-formula {cap_cmim 10u x 10u at cap_typ: 1.5 fF/um2 * 100 + 40 aF/um * 40 um} -body {
    ::noble::extract::cmim_formula 10e-6 10e-6
} -match float -result {151.6e-15 rel 1e-9}

test extract-cmim-corners {the capacitor corners move the value the documented way (wcs larger, bcs smaller)} -body {
    set t [::noble::extract::cmim_formula 10e-6 10e-6 cap_typ]
    list [expr {[::noble::extract::cmim_formula 10e-6 10e-6 cap_wcs] > $t}] \
         [expr {[::noble::extract::cmim_formula 10e-6 10e-6 cap_bcs] < $t}]
} -result {1 1}

test extract-cmim-nocorner {an unknown capacitor corner is an error} -body {
    ::noble::extract::cmim_formula 10e-6 10e-6 nokit_corner
} -returnCodes error -match glob -result {*no section nokit_corner*}

# ---------------------------------------------------------------- gates, just past each side

# For a gate {rel abs} and a reference B > 0, the edges of agreement are
# hi = max(B/(1-rel), B+abs) and lo = min(B(1-rel), B-abs); 0.1 % of the margin past an
# edge must fail, 0.1 % inside must pass.
foreach {name b} {cap 1e-12 plate 8e-15 op_v 1.65 op_i 8e-6 mim_area 664.093 mim_perim 103.08} {
    test extract-gate-$name "gate $name: just past each edge fails, just inside passes" -body {
        lassign [dict get $::noble::extract::gates $name] rel abs
        set hi [expr {max($b / (1.0 - $rel), $b + $abs)}]
        set lo [expr {min($b * (1.0 - $rel), $b - $abs)}]
        set out {}
        foreach edge [list $hi $lo] {
            foreach k {1.001 0.999} {
                lappend out [::noble::extract::gate $name [expr {$b + ($edge - $b) * $k}] $b]
            }
        }
        set out
    } -result {0 1 0 1}
}

test extract-gate-garbled {a gate on a non-number fails; an unknown gate is an error} -body {
    list [::noble::extract::gate cap nan 1e-12] [catch {::noble::extract::gate nokit 1 1}]
} -result {0 1}

# ---------------------------------------------------------------- MIM shapes: the judgement

# An extracted cap_cmim as ::noble::extract::devices gives it (W, L in um here).
proc mimdev {name w l {m 1}} {
    return [dict create name $name model cap_cmim nets {X P} w [expr {$w * 1e-6}] l [expr {$l * 1e-6}] m $m]
}
# A drawn MIM as drawn_mims gives it: a W x L rectangle at X (um), or with AREA and PERIM
# given and BOX 0 another shape in the same box.
proc mimpoly {x w l {box 1} {area ""} {perim ""}} {
    if {$area eq ""} { set area [expr {$w * $l}] }
    if {$perim eq ""} { set perim [expr {2.0 * ($w + $l)}] }
    return [list $x 0 [expr {$x + $w}] $l $area $perim $box [expr {$box ? 4 : 6}] 9 cellA]
}
proc drawn {args} { return [dict create layer 1 mims $args] }
# Which terms of mim_shapes' reasons fired: area, perim, rect, count, layer (in that order).
proc mim_terms {r} {
    set out {}
    foreach {term pat} {area {*: w\*l *} perim {*: 2(w+l) *} rect {*is not a rectangle*} count {MIM count:*} layer {*no MIM layer*}} {
        foreach x [dict get $r reasons] { if {[string match $pat $x]} { lappend out $term; break } }
    }
    return $out
}

test extract-mimshape-exact {an extracted MIM and its drawn rectangle agree: no reason, one pair} -body {
    set r [::noble::extract::mim_shapes [list [mimdev X16 25.77 25.77]] [drawn [mimpoly 50.25 25.77 25.77]] 1]
    list [dict get $r reasons] [llength [dict get $r pairs]]
} -result {{} 1}

# The drawn area (or perimeter) moved to just past each edge of its gate (fails that term
# alone) and just inside it (passes), as in the gate tests above.
foreach {term idx} {area 4 perim 5} {
    test extract-mimshape-$term "the drawn $term just past the tolerance fails that term alone, just inside passes" -body {
        set a [expr {$term eq "area" ? 25.77 * 25.77 : 2.0 * (25.77 + 25.77)}]
        lassign [dict get $::noble::extract::gates mim_$term] rel
        set out {}
        foreach edge [list [expr {$a / (1.0 - $rel)}] [expr {$a * (1.0 - $rel)}]] {
            foreach k {1.001 0.999} {
                set d [mimpoly 50.25 25.77 25.77]
                lset d $idx [expr {$a + ($edge - $a) * $k}]
                lappend out [mim_terms [::noble::extract::mim_shapes [list [mimdev X16 25.77 25.77]] [drawn $d] 1]]
            }
        }
        set out
    } -result [list $term {} $term {}]
}

test extract-mimshape-notrect {a drawn MIM that is not a rectangle fails, even when its area and perimeter agree} -body {
    set r [::noble::extract::mim_shapes [list [mimdev X1 10 10]] [drawn [mimpoly 0 12 12 0 100 40]] 1]
    list [mim_terms $r] [string match {the MIM drawn in cell cellA at (0.000, 0.000)-(12.000, 12.000) um is not a rectangle*} [lindex [dict get $r reasons] 0]]
} -result {rect 1}

test extract-mimshape-four {four equal MIMs (as the folded-cascode OTA's) pair one to one and pass} -body {
    set ext [lmap n {C1 C2 C3 C4} {mimdev $n 12.5 12.5}]
    set r [::noble::extract::mim_shapes $ext [drawn {*}[lmap x {0 20 40 60} {mimpoly $x 12.5 12.5}]] 4]
    list [dict get $r reasons] [lsort [lmap p [dict get $r pairs] {lindex $p 4}]]
} -result {{} {0 1 2 3}}

test extract-mimshape-multiset {two MIMs of equal area and unequal sides pair by shape, in either order} -body {
    set ext [list [mimdev A 10 10] [mimdev B 20 5]]
    set out {}
    foreach d [list [drawn [mimpoly 0 10 10] [mimpoly 30 20 5]] [drawn [mimpoly 0 20 5] [mimpoly 30 10 10]]] {
        lappend out [dict get [::noble::extract::mim_shapes $ext $d 2] reasons]
        lappend out [dict get [::noble::extract::mim_shapes [lreverse $ext] $d 2] reasons]
    }
    set out
} -result {{} {} {} {}}

test extract-mimshape-mismatch-pair {of two MIMs one drawn smaller: the reason names that one} -body {
    set r [::noble::extract::mim_shapes [list [mimdev A 10 10] [mimdev B 20 20]] \
        [drawn [mimpoly 0 10 10] [mimpoly 30 19.8 20]] 2]
    list [mim_terms $r] [string match {MIM B (X-P) extracted w=20u l=20u: w\*l 400 um2 against the area 396 um2 of the MIM drawn in cell cellA at (30.000,*} [lindex [dict get $r reasons] 0]]
} -result {{area perim} 1}

test extract-mimshape-m {an extracted MIM with m=2 counts twice: two drawn pass, one fails the count} -body {
    set ext [list [mimdev A 10 10 2]]
    list [dict get [::noble::extract::mim_shapes $ext [drawn [mimpoly 0 10 10] [mimpoly 20 10 10]] 2] reasons] \
        [mim_terms [::noble::extract::mim_shapes $ext [drawn [mimpoly 0 10 10]] 2]]
} -result {{} count}

test extract-mimshape-count {one MIM too many on either side fails the count and names the unpaired one} -body {
    set four [lmap n {C1 C2 C3 C4} {mimdev $n 12.5 12.5}]
    set three [lmap x {0 20 40} {mimpoly $x 12.5 12.5}]
    set r1 [::noble::extract::mim_shapes $four [drawn {*}$three] 4]
    set r2 [::noble::extract::mim_shapes [lrange $four 0 2] [drawn {*}$three [mimpoly 60 12.5 12.5]] 4]
    list [mim_terms $r1] [string match {*unpaired: C? (X-P) w=12.5u l=12.5u} [lindex [dict get $r1 reasons] 0]] \
        [mim_terms $r2] [string match {*unpaired: the MIM drawn in cell cellA at (60.000, 0.000)*} [lindex [dict get $r2 reasons] 0]]
} -result {count 1 count 1}

test extract-mimshape-nolayer {no MIM layer fails when the schematic or the extraction holds a MIM; with none anywhere there is nothing to judge} -body {
    set none [dict create layer 0 mims {}]
    list [mim_terms [::noble::extract::mim_shapes {} $none 1]] \
        [mim_terms [::noble::extract::mim_shapes [list [mimdev A 10 10]] $none 0]] \
        [dict get [::noble::extract::mim_shapes {} $none 0] reasons]
} -result {layer layer {}}

test extract-mimshape-badm {an extracted MIM with a fractional m is a reason (and leaves the drawn one unpaired)} -body {
    set r [::noble::extract::mim_shapes [list [mimdev A 10 10 1.5]] [drawn [mimpoly 0 10 10]] 1]
    list [lindex [dict get $r reasons] 0] [mim_terms $r]
} -result {{MIM A: m=1.5 is not a whole count} count}

# ---------------------------------------------------------------- bottom plate estimate

test extract-metal5-stack {Metal5 height and thickness from the kit's 2.5D stack} -body {
    ::noble::extract::metal5_stack
} -match float -result {5.09 0.49 rel 1e-9}

test extract-plate-estimate {plate estimate from the parallel-plate and edge formulas: 100 um2 and 40 um of edge, Metal5 at 5.09 um} -body {
    # eps = 4.1 * 8.854e-12; area: eps/5.09e-6 * 100e-12 = 0.7132 fF;
    # edge: 1.40 * eps * (0.49/5.09)^0.222 * 40e-6 = 1.2090 fF
    ::noble::extract::plate_estimate 100 40
} -match float -result {1.9222e-15 rel 1e-4}

test extract-plate-case {a lone 10u x 10u MIM: Magic's bottom plate to substrate within 15 % of the estimate} -body {
    set pc [::noble::extract::plate_check 10e-6 10e-6 [::lvscase::work plate]]
    list [dict get $pc area] [::noble::extract::gate plate [dict get $pc extracted] [dict get $pc estimate]]
} -match float -result {125.44 1 rel 1e-6}

# ---------------------------------------------------------------- the case, from the GDS

test extract-case-gds {the case extracts and passes every check} -body {
    set r [::lvscase::extract gds]
    set t [::noble::env::slurp [dict get $r spice]]
    set s [subckt_of $t lvscase]
    set pre 1
    foreach l [mos_lines $t] { if {![regexp {\mpre_layout=0\M} $l]} { set pre 0 } }
    list [dict get $r reasons] [dict get $s pins] $pre [llength [mos_lines $t]] \
        [expr {[dict get $r caps X] > 0}]
} -result {{} {VDD VSS IN PHI OUT} 1 3 1}

test extract-case-ch {the extracted CH against its drawn value (1.5 fF/um2 * 10u x 10u + sidewall)} -body {
    set r [::lvscase::extract gds-ch]
    lassign [lindex [dict get $r cmim] 0] name w l cng cf drawn
    list $cng $cf $drawn
} -match float -result {151.6e-15 151.6e-15 151.6e-15 rel 0.02}

test extract-case-op {the extracted case's operating point matches the schematic's} -body {
    set r [::lvscase::extract gds-op]
    list [::noble::match::close [dict get $r op_ext v_OUT] [dict get $r op_sch v_OUT] 0 1e-3] \
         [::noble::match::close [dict get $r op_ext isupply] [dict get $r op_sch isupply] 1e-3] \
         [expr {[dict get $r op_ext v_OUT] > 0.5 && [dict get $r op_ext v_OUT] < 2.8}]
} -result {1 1 1}

test extract-case-half-ch {planted fault: CH drawn at half its area is caught against the drawn value} -body {
    set r [::lvscase::extract half-ch [::lvscase::gds 1]]
    lassign [lindex [dict get $r cmim] 0] name w l cng cf drawn
    list [reasons_match $r "MIM * against the schematic's drawn value*"] [reasons_match $r "devices differ*"] \
        [::noble::match::close $cng [expr {$drawn / 2.0}] 0.02]
} -result {1 1 1}

# ---------------------------------------------------------------- the case, from .mag files

proc case_mag {} {
    set dir [::lvscase::work mag]
    ::noble::env::fresh_dir $dir
    ::noble::env::spit [file join $dir write.tcl] "gds readonly true\ngds read [list [::lvscase::gds]]\nload lvscase\nwriteall force\nquit -noprompt\n"
    set rc [::noble::env::kit_dir libs.tech magic ihp-sg13g2.magicrc]
    exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" write.tcl </dev/null >magic.log 2>&1} sh $dir $rc
    if {![file exists [file join $dir lvscase.mag]]} { error "no lvscase.mag written" }
    return $dir
}

test extract-case-mag {the case extracts from its .mag files with the same result, its MIM measured on the GDS Magic writes} -body {
    set r [::lvscase::extract mag-run [case_mag]]
    set g [::lvscase::extract gds-cmp]
    list [dict get $r reasons] [expr {[dict get $r caps X] == [dict get $g caps X]}] \
        [file exists [::lvscase::work mag-run magic lvscase_magic.gds]] [llength [dict get $r mimshape pairs]] \
        [expr {[dict get $r drawn] eq [dict get $g drawn]}]
} -result {{} 1 1 1 1}

# ---------------------------------------------------------------- missing and damaged

test extract-missing-gds {a missing GDS is an error} -body {
    ::lvscase::extract missing-gds [::lvscase::work nothere.gds]
} -returnCodes error -match glob -result {*not found*}

test extract-missing-mag {a folder without the top cell's .mag is an error} -body {
    file mkdir [::lvscase::work emptymag]
    ::lvscase::extract missing-mag [::lvscase::work emptymag]
} -returnCodes error -match glob -result {*lvscase.mag not found*}

test extract-missing-schematic {a missing schematic netlist is an error} -body {
    ::noble::extract::check -source [::lvscase::gds] -block lvscase -pins $::lvscase::pins \
        -outdir [::lvscase::work nosch] -schematic [::lvscase::work nothere.spice] -bias {VDD {v 3.3}}
} -returnCodes error -match glob -result {*not found*}

test extract-wrong-top {a GDS without the block's cell is an error} -body {
    set g [::lvscase::work other.gds]
    file copy -force [::lvscase::gds] $g
    ::noble::extract::run_magic $g nocell [::lvscase::work wrongtop]
} -returnCodes error -match glob -result {*nocell*}

test extract-unlabel-pin {a layout without the PHI label fails: PHI is not a net} -body {
    set g [::lvscase::work damage-x unlabel-phi.gds]
    ::damage::layout unlabel [::lvscase::gds] $g lvscase PHI
    ::lvscase::extract unlabel-phi $g
} -returnCodes error -match glob -result {*declared pin PHI is not a net*}

test extract-unlabel-x {a layout without the X label: net X is missing, a reason} -body {
    set g [::lvscase::work damage-x unlabel-x.gds]
    ::damage::layout unlabel [::lvscase::gds] $g lvscase X
    reasons_match [::lvscase::extract unlabel-x $g] "net X is not in the extracted netlist*"
} -result 1

test extract-drop-cap {a layout without the MIM (the only device on IN): IN is not a net, an error} -body {
    set g [::lvscase::work damage-x drop-cap.gds]
    ::damage::layout drop [::lvscase::gds] $g lvscase cap
    ::lvscase::extract drop-cap $g
} -returnCodes error -match glob -result {*declared pin IN is not a net*}

test extract-drop-mos {a layout with one MOS removed: the devices differ, a reason} -body {
    set g [::lvscase::work damage-x drop-mos.gds]
    ::damage::layout drop [::lvscase::gds] $g lvscase mos
    set r [::lvscase::extract drop-mos $g]
    list [reasons_match $r "devices differ*"] [reasons_match $r "devices on net X differ*"]
} -result {1 1}

test extract-no-magic {Magic missing from PATH: an error, not a pass} -body {
    set saved $::env(PATH)
    set ::env(PATH) /nonexistent
    array unset ::auto_execs magic
    set rc [catch {::noble::extract::run_magic [::lvscase::gds] lvscase [::lvscase::work nomagic]} msg]
    set ::env(PATH) $saved
    array unset ::auto_execs magic
    list $rc [string match {*'magic' is not on PATH*} $msg]
} -result {1 1}

# ---------------------------------------------------------------- the block's settings and .op bias

# The extraction's settings come from each block's spec file (its `extract` entry): the spine's
# sampling-phase bias, the OTA's closed loop with its CMFB node held.
test extract-settings-spine "the spine's settings: X kept, caps on X, P and VOUT, the sampling-phase bias of every pin" -body {
    set x [::noble::extract::settings [::noble::spec::load [::noble::spec::file_of spine]]]
    list [dict get $x nets] [dict get $x capnets] [dict get $x hold] [dict get $x bias VOUT] [dict get $x bias PHI1E] [dict size [dict get $x bias]]
} -result {X {X P VOUT} {} {r 1e9 0} {v 3.3} 11}

test extract-settings-fcota "the OTA's settings: every internal net kept, the outputs fed back to the opposite inputs, the clocks in PHI2, CMFB held" -body {
    set x [::noble::extract::settings [::noble::spec::load [::noble::spec::file_of fcota]]]
    list [llength [dict get $x nets]] [dict get $x bias INN] [dict get $x bias INP] [dict get $x bias OUTP] \
         [dict get $x bias PHI2] [dict keys [dict get $x hold]]
} -result {13 {to OUTP} {to OUTN} open {v 3.3} CMFB}

# A spec with its extract entry changed (MAP on the OTA's spec text), loaded; its error if any.
proc settings_variant {map} {
    set d [makeDirectory xvar]
    set text [::noble::env::slurp [::noble::spec::file_of fcota]]
    set new [string map $map $text]
    if {$new eq $text} { error "test: the map changed nothing" }
    set f [file join $d fcota.spec]
    ::noble::env::spit $f $new
    return [::noble::extract::settings [::noble::spec::load $f]]
}
test extract-settings-errors "settings that cannot bias the .op are errors: a pin without bias, a malformed form, a tie to a non-pin or to itself, a held net not kept, a hold reading a non-pin, an unknown key, a pin among the nets, no extract entry" -body {
    set out {}
    foreach {map pat} {
        {{INN {to OUTP}  } {}}                          {*pin INN has no bias*}
        {{VCM {v 1.65}} {VCM {v}}}                        {*bias of VCM is 'v'*}
        {{VCM {v 1.65}} {VCM {w 1.65}}}                   {*bias of VCM is 'w 1.65'*}
        {{INN {to OUTP}} {INN {to FN}}}                   {*bias of INN is 'to FN'*}
        {{INN {to OUTP}} {INN {to INN}}}                  {*bias of INN is 'to INN'*}
        {{VDD {v 3.3}} {VDD {i 1e-3}}}                    {*first pin VDD is the supply*}
        {"CMFB \{(v(OUTP)" "XB \{(v(OUTP)"}                 {*held net XB is not one of nets*}
        {{v(VCM)} {v(FN)}}                                {*reads v(FN); only the pins' voltages*}
        {"capnets \{FN" "colour \{FN"}                    {*unknown key 'colour'*}
        {"nets    \{VBP" "nets    \{OUTP VBP"}            {*net OUTP is a pin*}
        {"extract \{" "extract_off \{"}                  {*unknown key 'extract_off'*}
    } {
        lappend out [catch {settings_variant $map} m] [string match $pat $m]
    }
    lappend out [catch {::noble::extract::settings [::noble::spec::load [::noble::spec::file_of amp4]]} m] [string match "*no extract entry*" $m]
    set out
} -cleanup { removeDirectory xvar } -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

# The .op of the OTA's schematic netlist under its own bias: both outputs at the common mode the
# CMFB sets (VCM, within the loop's error), CMFB where the hold puts it, the supply current about
# the sized one; the same netlist against itself agrees, and a copy with the input pair's W
# halved moves the tail node past the gate (a planted difference the comparison must see).
proc fcota_sim {} {
    set d [makeDirectory xop]
    set cdl [::noble::lvs::schematic_netlist [file join $::root_dir blocks fcota fcota.sch] [file join $d sch] fcota]
    return [::noble::env::spit [file join $d fcota.spice] [::noble::extract::cdl_to_sim [::noble::env::slurp $cdl]]]
}
test extract-op-fcota "the OTA's .op under its closed-loop bias: outputs at VCM, CMFB held at V(IBIAS) + output CM - VCM, 50 to 200 uA" -body {
    set spec [::noble::spec::load [::noble::spec::file_of fcota]]
    set x [::noble::extract::settings $spec]
    set sim [fcota_sim]
    set o [::noble::extract::op $sim fcota [dict get $spec pins] [dict get $x bias] VDD [file join [file dirname $sim] op] [dict get $x nets] [dict get $x hold]]
    set cm [expr {([dict get $o v_OUTP] + [dict get $o v_OUTN]) / 2.0}]
    list [::noble::match::close $cm 1.65 0 5e-3] [::noble::match::close [dict get $o v_INN] [dict get $o v_OUTP] 0 1e-9] \
         [::noble::match::close [dict get $o v_CMFB] [expr {[dict get $o v_IBIAS] + $cm - 1.65}] 0 1e-5] \
         [expr {-[dict get $o isupply] > 50e-6 && -[dict get $o isupply] < 200e-6}]
} -cleanup { removeDirectory xop } -result {1 1 1 1}

test extract-op-fcota-differs "the OTA's .op: the input pair at half width moves the tail node by more than the op_v gate" -body {
    set spec [::noble::spec::load [::noble::spec::file_of fcota]]
    set x [::noble::extract::settings $spec]
    set sim [fcota_sim]
    set half [::noble::env::spit [file join [file dirname $sim] half fcota.spice] [string map {w=227.24u w=113.62u} [::noble::env::slurp $sim]]]
    set args [list fcota [dict get $spec pins] [dict get $x bias] VDD]
    set a [::noble::extract::op $sim {*}$args [file join [file dirname $sim] opa] [dict get $x nets] [dict get $x hold]]
    set b [::noble::extract::op $half {*}$args [file join [file dirname $sim] opb] [dict get $x nets] [dict get $x hold]]
    list [expr {[::noble::env::slurp $half] ne [::noble::env::slurp $sim]}] [::noble::extract::gate op_v [dict get $a v_NT] [dict get $a v_NT]] \
         [::noble::extract::gate op_v [dict get $a v_NT] [dict get $b v_NT]]
} -cleanup { removeDirectory xop } -result {1 1 0}

test extract-fcota-no-layout "noble-settle extract fcota without the OTA's layout: an error that names the missing input" -body {
    set saved [array get ::env NOBLE_BUILD]
    set ::env(NOBLE_BUILD) [makeDirectory xnolayout]
    set rc [catch {::noble::extract::block fcota} m]
    if {[llength $saved]} { set ::env(NOBLE_BUILD) [lindex $saved 1] } else { unset ::env(NOBLE_BUILD) }
    list $rc [string match "*extraction input*fcota.gds not found*" $m]
} -cleanup { removeDirectory xnolayout } -result {1 1}

# ---------------------------------------------------------------- the spine

proc spine_extract {} {
    spine_gds
    return [::noble::extract::block spine]
}

test extract-spine {noble-settle extract spine: declared pins, pre_layout=0, X with M2's gate, CH as drawn} -body {
    set r [spine_extract]
    set t [::noble::env::slurp [dict get $r spice]]
    set s [subckt_of $t spine]
    set pre 1
    foreach l [mos_lines $t] { if {![regexp {\mpre_layout=0\M} $l]} { set pre 0 } }
    # M2 of the schematic (the input pair device whose gate is X) against the extraction
    set sch [::noble::lvs::check_schematic_netlist [::noble::env::build spine extract schematic spine.spice] spine]
    set m2 ""
    foreach d [::noble::extract::devices $sch] { if {[dict get $d name] eq "MM2"} { set m2 $d } }
    set gate_on_x 0
    foreach d [::noble::extract::devices $s] {
        if {[dict get $d model] eq [dict get $m2 model] && [lindex [dict get $d nets] 1] eq "X"
            && abs([dict get $d l] - [dict get $m2 l]) < 1e-12} { set gate_on_x 1 }
    }
    lassign [lindex [dict get $r cmim] 0] name w l cng cf drawn
    list [dict get $r reasons] [dict get $s pins] $pre [lindex [dict get $m2 nets] 1] $gate_on_x \
        [::noble::match::close $cng $drawn 0.02]
} -result {{} {VDD VSS VIN VOUT VREF IBIAS PHI1 PHI1B PHI1E PHI2 PHI2B} 1 X 1 1}

test extract-spine-half-ch {spine: CH drawn at half its area (planted fault) is caught against the drawn value} -body {
    set g [::noble::env::build tests extract-spine half-ch.gds]
    ::damage::layout halve_mim [::noble::env::build spine layout spine.gds] $g spine
    set spec [::noble::spec::load [::noble::spec::file_of spine]]
    set x [::noble::extract::settings $spec]
    set r [::noble::extract::check -source $g -block spine -pins [dict get $spec pins] \
        -outdir [::noble::env::build tests extract-spine half-ch] \
        -schematic [::noble::env::build spine extract schematic spine.spice] -nets X -capnets {X P VOUT} \
        -bias [dict get $x bias]]
    list [reasons_match $r "MIM * against the schematic's drawn value*"] [reasons_match $r "devices on net X differ*"]
} -result {1 1}

# MIM shapes on the spine's layout: copies with C_H's MIM changed by the deliberate-fault
# script tests/cases/faults/mim.py, through the whole extraction check.
proc spine_check {name gds} {
    set spec [::noble::spec::load [::noble::spec::file_of spine]]
    set x [::noble::extract::settings $spec]
    return [::noble::extract::check -source $gds -block spine -pins [dict get $spec pins] \
        -outdir [::noble::env::build tests extract-spine $name] \
        -schematic [::noble::env::build spine extract schematic spine.spice] -nets [dict get $x nets] \
        -capnets [dict get $x capnets] -bias [dict get $x bias] -hold [dict get $x hold]]
}
proc spine_mim_copy {shape args} {
    set g [::noble::env::build tests extract-spine mim-$shape.gds]
    puts [::damage::fault mim [spine_gds] $g shape $shape {*}$args]
    return $g
}

test extract-mim-drawn-spine {the spine's C_H measured on its GDS: one rectangle, 25.77 um square, in cell spine_CH} -body {
    set d [::noble::extract::drawn_mims [spine_gds] spine [::noble::env::build tests extract-spine drawn]]
    lassign [lindex [dict get $d mims] 0] x1 y1 x2 y2 area perim box vertices vias cells
    list [dict get $d layer] [llength [dict get $d mims]] [format %.3f [expr {$x2 - $x1}]] [format %.3f [expr {$y2 - $y1}]] \
        [format %.4f $area] [format %.3f $perim] $box $vertices $vias $cells
} -result {1 1 25.770 25.770 664.0929 103.080 1 4 400 spine_CH}

test extract-spine-mim-l {spine: C_H cut to an L shape of 59 % of its area: Magic still writes the square; the check fails it, naming the MIM} -body {
    set r [spine_check mim-l [spine_mim_copy l]]
    lassign [lindex [dict get $r cmim] 0] name w l
    set sum [::noble::env::slurp [dict get $r summary]]
    list [format %.4g [expr {$w * 1e6}]] [format %.4g [expr {$l * 1e6}]] [mim_terms [dict get $r mimshape]] \
        [reasons_match $r "the MIM drawn in cell spine_CH at * is not a rectangle (6 vertices, 391.8 um2 of its bounding box's 664.1 um2)*"] \
        [reasons_match $r "MIM $name (X-P) extracted w=25.77u l=25.77u: w\\*l 664.093 um2 against the area 391.843 um2 of the MIM drawn in cell spine_CH*"] \
        [reasons_match $r "MIM * against the schematic's drawn value*"] [regexp -line {^verdict\s+fail$} $sum]
} -result {25.77 25.77 {area rect} 1 1 0 1} -output {mim: *L shape*59.0 %*} -match glob

test extract-spine-mim-side {spine: C_H 1 % narrower: Magic extracts it as drawn and the shape check agrees (the schematic's 25.77 um still fails the device comparison)} -body {
    set r [spine_check mim-side [spine_mim_copy side factor 0.99]]
    lassign [lindex [dict get $r mimshape pairs] 0] name nets w l
    lassign [lindex [dict get $r drawn mims] 0] x1 y1 x2 y2
    list [dict get $r mimshape reasons] [format %.5g $w] [format %.5g $l] [format %.5g [expr {$x2 - $x1}]] [format %.5g [expr {$y2 - $y1}]] \
        [reasons_match $r "devices differ*"]
} -result {{} 25.51 25.77 25.51 25.77 1} -output {mim: *25.510 x 25.770*} -match glob

test extract-spine-mim-none {spine: a GDS without the MIM layer fails: no MIM layer, with the schematic's C_H} -body {
    set r [spine_check mim-none [spine_mim_copy none]]
    list [mim_terms [dict get $r mimshape]] [regexp -line {^mimdrawn\s+no MIM layer 36/0 in the layout$} [::noble::env::slurp [dict get $r summary]]]
} -result {layer 1} -output {mim: the MIM layer 36/0 deleted*} -match glob

test extract-mim-drawn-missing {measuring the MIMs of a missing GDS is an error} -body {
    ::noble::extract::drawn_mims [::noble::env::build tests extract-spine nothere.gds] spine [::noble::env::build tests extract-spine x]
} -returnCodes error -match glob -result {*not found (MIM shape check)*}

test extract-mim-drawn-wrong-top {measuring the MIMs under a cell the GDS does not hold is an error} -body {
    ::noble::extract::drawn_mims [spine_gds] nocell [::noble::env::build tests extract-spine x]
} -returnCodes error -match glob -result {*measuring the MIMs*no cell nocell*}

test extract-mim-drawn-garbled {measuring the MIMs of a garbled GDS is an error} -body {
    set g [::noble::env::build tests extract-spine garbled.gds]
    set f [open [spine_gds] rb]; set b [read $f 3000]; close $f
    set f [open $g wb]; puts -nonewline $f "[string range $b 0 999]garbage[string range $b 1000 end]"; close $f
    ::noble::extract::drawn_mims $g spine [::noble::env::build tests extract-spine x]
} -returnCodes error -match glob -result {*measuring the MIMs*failed*}

test extract-spine-cli {noble-settle extract spine prints its summary with the caps on X, P and VOUT} -body {
    ::noble::cli::extract spine
    set t [::noble::env::slurp [::noble::env::build spine extract extract.txt]]
    list [regexp -line {^cap\s+X\s} $t] [regexp -line {^cap\s+P\s} $t] [regexp -line {^cap\s+VOUT\s} $t] \
        [regexp -line {^verdict\s+pass$} $t]
} -result {1 1 1 1} -output {*} -match glob

cleanupTests
