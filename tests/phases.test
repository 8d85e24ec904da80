source [file join [file dirname [info script]] common.tcl]

# The structural check of the switches' phases (lib/noble/phases.tcl) on xschem's LVS netlists
# of amp4 (with its OTA fcota inside) and of the spine (tests/cases/phases/), on the stand-in of
# an extracted netlist, and on copies of them with one device moved: each switch alone failing
# while the rest pass, for each term of its verdict (the nmos gate, the pmos gate, a device
# missing, a device of a type the topology does not name, a clock-gated device in no switch).

set amp [::noble::spec::load [file join $::root_dir blocks amp4 amp4.spec]]
set ota [::noble::spec::load [file join $::root_dir blocks fcota fcota.spec]]
set spine [::noble::spec::load [file join $::root_dir blocks spine spine.spec]]
set amp_cdl [::noble::env::slurp [case_path phases amp4.cdl]]
set spine_cdl [::noble::env::slurp [case_path phases spine.cdl]]

# The rows that do not pass, as "name verdict".
proc bad_rows {spec text} {
    set out {}
    foreach r [::noble::phases::rows $spec $text] {
        if {[dict get $r verdict] ne "pass"} { lappend out "[dict get $r name] [dict get $r verdict]" }
    }
    return $out
}
# The netlist text with one device line's node I (0 drain, 1 gate, 2 source) set to NET.
proc move_node {text dev i net} {
    set out {}
    set hit 0
    foreach line [split $text \n] {
        set t [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $t 0] $dev]} {
            lset t [expr {$i + 1}] $net
            set line [join $t " "]
            incr hit
        }
        lappend out $line
    }
    if {$hit != 1} { error "test: device $dev found $hit times" }
    return [join $out \n]
}
# The netlist text with the line of device DEV removed, or a line added after it.
proc drop_dev {text dev} {
    set n [regsub -line -nocase "^[string map {. \\.} $dev] \[^\n\]*\n" $text "" out]
    if {$n != 1} { error "test: device $dev found $n times" }
    return $out
}
proc add_after {text dev line} {
    set n [regsub -line -nocase "^([string map {. \\.} $dev] \[^\n\]*)$" $text "\\1\n$line" out]
    if {$n != 1} { error "test: device $dev found $n times" }
    return $out
}

test phases-spec "the switches and clocks of amp4, fcota and the spine as their spec files name them" -body {
    list [dict keys [lindex [::noble::phases::of_spec $amp] 0]] [lindex [::noble::phases::of_spec $amp] 1] \
         [dict keys [lindex [::noble::phases::of_spec $ota] 0]] [dict keys [lindex [::noble::phases::of_spec $spine] 0]]
} -result {{S1P S2P S3P S1N S2N S3N} {PHI1 PHI1B PHI1E PHI1EB PHI2 PHI2B} {SA1 SB1 SC1 SD1 SA2 SB2 SC2 SD2} {S1 S2 S3}}

test phases-amp4 "amp4's netlist: its six switches, the OTA's eight CMFB switches at xota and no stray clock-gated device pass" -body {
    set r [::noble::phases::rows $amp $amp_cdl]
    list [llength $r] [lsort -unique [lmap x $r {dict get $x verdict}]] [lmap x $r {dict get $x name}]
} -result {15 pass {S1P S2P S3P S1N S2N S3N xota/SA1 xota/SB1 xota/SC1 xota/SD1 xota/SA2 xota/SB2 xota/SC2 xota/SD2 unlisted}}

test phases-spine "the spine's schematic netlist and the stand-in of its extracted netlist pass" -body {
    list [bad_rows $spine $spine_cdl] [bad_rows $spine [::noble::env::slurp [case_path bench spine_extracted.spice]]]
} -result {{} {}}

# --- one switch alone failing, each term ---------------------------------------------------
test phases-s2-phi1 "S2 of the P side moved from PHI1E to PHI1: S2P alone fails" -body {
    bad_rows $amp [move_node $amp_cdl MMS2PN 1 PHI1]
} -result {{S2P FAIL}}
test phases-s2-pmos "S2's pmos of the N side on PHI1B instead of PHI1EB: S2N alone fails" -body {
    bad_rows $amp [move_node $amp_cdl MMS2NP 1 PHI1B]
} -result {{S2N FAIL}}
test phases-s1-s3 "S1 of the N side on PHI2, S3 of the P side's pmos on PHI1B: each alone fails" -body {
    list [bad_rows $amp [move_node $amp_cdl MMS1NN 1 PHI2]] [bad_rows $amp [move_node $amp_cdl MMS3PP 1 PHI1B]]
} -result {{{S1N FAIL}} {{S3P FAIL}}}
test phases-cmfb-swap "PHI1 and PHI2 swapped on one CMFB switch of the OTA (SA1: nmos and pmos): xota/SA1 alone fails; in the OTA's own check SA1 alone" -body {
    set t [move_node [move_node $amp_cdl MMSA1N 1 PHI2] MMSA1P 1 PHI2B]
    set o [regsub {^.*(\.subckt fcota)} $t {\1}]
    list [bad_rows $amp $t] [bad_rows $ota $o]
} -result {{{xota/SA1 FAIL}} {{SA1 FAIL}}}
test phases-cmfb-sd "the CMFB's refresh switch SD2 on PHI1: xota/SD2 alone fails" -body {
    bad_rows $amp [move_node $amp_cdl MMSD2 1 PHI1]
} -result {{xota/SD2 FAIL}}
test phases-missing "S3's pmos of the N side removed: S3N fails (no pmos); SB1 removed: xota/SB1 fails and nothing else" -body {
    list [bad_rows $amp [drop_dev $amp_cdl MMS3NP]] [bad_rows $amp [drop_dev $amp_cdl MMSB1]]
} -result {{{S3N FAIL}} {{xota/SB1 FAIL}}}
test phases-foreign-type "a pmos across the spine's S2 (nmos only), gated by PHI1E: S2 fails, the device is of a type it does not name" -body {
    set t [add_after $spine_cdl MMS2 "MMS2X X PHI1E VOUT VDD sg13_hv_pmos w=1u l=0.4u ng=1 m=1"]
    list [bad_rows $spine $t] [string match "*does not name*" [dict get [lindex [::noble::phases::rows $spine $t] 1] note]]
} -result {{{S2 FAIL}} 1}
test phases-unlisted "a device gated by PHI2 between XP and PP (no switch of the topology): unlisted alone fails" -body {
    set t [add_after $amp_cdl MMS1PN "MMX1 XP PHI2 PP VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1"]
    set r [lindex [::noble::phases::rows $amp $t] end]
    list [bad_rows $amp $t] [string match "*mmx1*" [dict get $r value]]
} -result {{{unlisted FAIL}} 1}
test phases-moved-nets "S1 of the P side moved onto other nets (VINP to XP): S1P fails (no device there) and the moved device is unlisted" -body {
    bad_rows $amp [move_node [move_node $amp_cdl MMS1PN 2 XP] MMS1PP 0 XP]
} -result {{S1P FAIL} {unlisted FAIL}}
test phases-case "net and device names compare without case, as ngspice does" -body {
    bad_rows $spine [string tolower $spine_cdl]
} -result {}
test phases-drain-source "a switch's drain and source either way round" -body {
    bad_rows $spine [move_node [move_node $spine_cdl MMS2 0 VOUT] MMS2 2 X]
} -result {}

# --- the verdict rows; no netlist, a garbled one -------------------------------------------
test phases-verdict "verdict rows: one a switch, in the spec check's form" -body {
    set d [makeDirectory phv]
    set f [makeFile [move_node $amp_cdl MMS2PN 1 PHI1] a.cdl $d]
    set v [::noble::phases::verdict $amp pre $f]
    list [llength $v] [lsort -unique [lmap x $v {dict get $x row}]] \
         [lmap x $v {expr {[dict get $x verdict] eq "pass" ? [continue] : "[dict get $x corner] [dict get $x verdict] [dict get $x view]"}}] \
         [::noble::spec::misses $v]
} -cleanup { removeDirectory phv } -result {15 switch_phases {{S2P FAIL pre}} 1}
test phases-no-netlist "no netlist: every switch row MISSING, never a pass" -body {
    set v [::noble::phases::verdict $spine post "" "view post needs the extracted netlist"]
    list [llength $v] [lsort -unique [lmap x $v {dict get $x verdict}]]
} -result {4 MISSING}
test phases-garbled "a netlist that does not parse, or without the block's subcircuit: MISSING" -body {
    set d [makeDirectory phg]
    set f1 [makeFile ".subckt spine VDD\n.bogus line\n.ends\n" g1.cdl $d]
    set f2 [makeFile [string map {".subckt spine" ".subckt other"} $spine_cdl] g2.cdl $d]
    set f3 [makeFile "" g3.cdl $d]
    lmap f [list $f1 $f2 $f3 [file join $d none.cdl]] {lsort -unique [lmap x [::noble::phases::verdict $spine pre $f] {dict get $x verdict}]}
} -cleanup { removeDirectory phg } -result {MISSING MISSING MISSING MISSING}
test phases-bad-spec "a switch without nets, with a phase that is no clock, or with an unknown key is an error" -body {
    set out {}
    foreach sw {{S {nmos PHI1}} {S {between {A B} nmos PHIX}} {S {between {A B} nmos PHI1 gate PHI1}} {S {between {A B}}}} {
        lappend out [catch {::noble::phases::of_spec [dict create block x clocks {PHI1} switches $sw]}]
    }
    lappend out [catch {::noble::phases::of_spec [dict create block x switches {S {between {A B} nmos PHI1}}]}]
} -result {1 1 1 1 1}
cleanupTests
