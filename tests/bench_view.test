# A declared view of a block (lib/noble/bench.tcl, ::noble::bench::decks with view ota): the
# amplifier amp4 with the subcircuit of its OTA, fcota, replaced by the OTA's extracted netlist
# (build/fcota/extract/fcota.spice) in every bench. The OTA's layout is not here yet: the tests
# write stand-ins of its extraction, made from the OTA's schematic netlist
# (tests/cases/bench/fcota_standin.tcl), into build folders of their own under the build
# folder's tests/, never into the product. The merge of drawn units into the schematic's
# devices (named_after) on hand-written netlists; the replacement of exactly the fcota
# subcircuit in every amp4 bench deck; the errors (extraction missing, pins in another order,
# no .subckt fcota); one bench run end to end at one pair (the loop-gain bench at tt_typ: a
# stand-in that is the schematic drawn in units gives view pre's figures exactly, and one with
# parasitic caps on the OTA's inputs lowers the feedback factor); CI's short form of the view;
# the switches' check on the view's netlist.
source [file join [file dirname [info script]] common.tcl]
source [case_path bench fcota_standin.tcl]
file mkdir [::noble::env::build tests bench_view]
::tcltest::configure -tmpdir [::noble::env::build tests bench_view]

set amp [::noble::spec::load [file join $::root_dir blocks amp4 amp4.spec]]
set otapins [dict get [::noble::spec::load [file join $::root_dir blocks fcota fcota.spec]] pins]

# Run BODY with NOBLE_BUILD pointing at DIR; the old value comes back afterwards.
proc with_build {dir body} {
    set had [info exists ::env(NOBLE_BUILD)]
    if {$had} { set old $::env(NOBLE_BUILD) }
    set ::env(NOBLE_BUILD) $dir
    set code [catch {uplevel 1 $body} res opts]
    if {$had} { set ::env(NOBLE_BUILD) $old } else { unset ::env(NOBLE_BUILD) }
    return -options $opts $res
}
# xschem's LVS netlist of the OTA's schematic (the stand-ins are made from it), once.
proc ota_cdl {} {
    if {![info exists ::ota_cdl]} {
        set d [makeDirectory otacdl]
        set ::ota_cdl [::noble::env::slurp [::noble::xschem::netlist [file join $::root_dir blocks fcota fcota.sch] $d 1]]
    }
    return $::ota_cdl
}
# A build folder of a test (made fresh, under views/ of the tests' folder, removed at the end)
# holding TEXT as the extracted netlist of fcota.
proc build_with {name text} {
    set d [file join [::tcltest::configure -tmpdir] views $name]
    file delete -force $d
    file mkdir [file join $d fcota extract]
    ::noble::env::spit [file join $d fcota extract fcota.spice] $text
    return $d
}

# ------------------------------------------------------------------ the merge, on hand netlists

set sch_small {.subckt ota A B OUT VDD VSS
XM1 OUT A N1 VSS sg13_hv_nmos w=4u l=1u ng=2 m=1
XM2 N1 B VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XM3 OUT VSS VDD VDD sg13_hv_pmos w=3u l=1u ng=1 m=1
XC1 OUT VSS cap_cmim w=5u l=5u m=1
.ends
}
# X0, X1: the two fingers of M1, X1 drawn the other way round; X4, X5: dummies.
set ext_small {.subckt ota A B OUT VDD VSS
X0 OUT A N1 VSS sg13_hv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=1u pre_layout=0
X1 N1 A OUT VSS sg13_hv_nmos ad=0.7p pd=4u as=0.2p ps=1u w=2u l=1u pre_layout=0
X2 VSS B N1 VSS sg13_hv_nmos ad=0.4p pd=3u as=0.4p ps=3u w=2u l=2u pre_layout=0
X3 OUT VSS VDD VDD sg13_hv_pmos ad=0.6p pd=4u as=0.6p ps=4u w=3u l=1u pre_layout=0
X4 VSS VSS VSS VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
X5 VSS VSS VSS VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0
X6 OUT VSS cap_cmim w=5u l=5u m=1
C0 OUT VSS 2f
C1 A OUT 0.1f
.ends
}
proc merged_lines {ext {sch ""}} {
    if {$sch eq ""} { set sch $::sch_small }
    set t [::noble::bench::named_after $ext $sch ota]
    return [lmap l [split [string trim $t] \n] {expr {[string match {\**} $l] ? [continue] : $l}}]
}

test view-merge-units "the drawn units of each schematic device become one line of its name and nets: W and NG summed, AS/AD summed with the flipped unit's swapped; dummies one line; MIM and caps kept" -body {
    merged_lines $ext_small
} -result {{.subckt ota A B OUT VDD VSS} {XM1 OUT A N1 VSS sg13_hv_nmos w=4e-06 l=1u ng=2 m=1 as=1e-12 ad=7e-13 ps=6e-06 pd=4e-06 pre_layout=0} {XM2 N1 B VSS VSS sg13_hv_nmos w=2e-06 l=2u ng=1 m=1 as=4e-13 ad=4e-13 ps=3e-06 pd=3e-06 pre_layout=0} {XM3 OUT VSS VDD VDD sg13_hv_pmos w=3e-06 l=1u ng=1 m=1 as=6e-13 ad=6e-13 ps=4e-06 pd=4e-06 pre_layout=0} {X4 VSS VSS VSS VSS sg13_hv_nmos w=2e-06 l=1u ng=2 m=1 as=2e-13 ad=2e-13 ps=2e-06 pd=2e-06 pre_layout=0} {X6 OUT VSS cap_cmim w=5u l=5u m=1} {C0 OUT VSS 2f} {C1 A OUT 0.1f} {.ends ota}}

test view-merge-m "a unit with m counts m times (W, NG and the geometry)" -body {
    set e [string map {{w=2u l=2u pre_layout=0} {w=1u l=2u m=2 pre_layout=0}} $ext_small]
    lindex [merged_lines $e] 2
} -result {XM2 N1 B VSS VSS sg13_hv_nmos w=2e-06 l=2u ng=2 m=1 as=8e-13 ad=8e-13 ps=6e-06 pd=6e-06 pre_layout=0}

test view-merge-errors "a label lost (M2's drain on an unnamed net), a parameter it does not know, geometry on some units only, pre_layout on some, a kept name that is a schematic name: errors" -body {
    set out {}
    lappend out [catch {merged_lines [string map {{X2 VSS B N1} {X2 VSS B a_12_7#}} $ext_small]} m] [string match "*no device for XM2*nets must carry their schematic names*" $m]
    lappend out [catch {merged_lines [string map {{w=3u l=1u pre_layout=0} {w=3u l=1u nf=2 pre_layout=0}} $ext_small]} m] [string match "*gives nf=2*does not know*" $m]
    lappend out [catch {merged_lines [string map {{X1 N1 A OUT VSS sg13_hv_nmos ad=0.7p pd=4u as=0.2p ps=1u} {X1 N1 A OUT VSS sg13_hv_nmos}} $ext_small]} m] [string match "*as, ad, ps, pd on some units only*" $m]
    lappend out [catch {merged_lines [string map {{ps=1u w=2u l=1u pre_layout=0} {ps=1u w=2u l=1u}} $ext_small]} m] [string match "*pre_layout differently*" $m]
    lappend out [catch {merged_lines [string map {X4 XM2} $ext_small]} m] [string match "*XM2*has a schematic device's name*" $m]
    set out
} -result {1 1 1 1 1 1 1 1 1 1}

test view-merge-parallel "two schematic devices in parallel (the same model, L and nets, as dummies drawn as devices): one line under the first's name with every unit, a comment names the other" -body {
    set sch [string map {{XM3 OUT VSS VDD VDD sg13_hv_pmos w=3u l=1u ng=1 m=1} {XM3 OUT VSS VDD VDD sg13_hv_pmos w=3u l=1u ng=1 m=1
XM4 VDD VSS OUT VDD sg13_hv_pmos w=3u l=1u ng=1 m=1}} $::sch_small]
    set e [string map {{X6 OUT VSS cap_cmim} {X7 VDD VSS OUT VDD sg13_hv_pmos ad=0.6p pd=4u as=0.6p ps=4u w=3u l=1u pre_layout=0
X6 OUT VSS cap_cmim}} $::ext_small]
    set t [::noble::bench::named_after $e $sch ota]
    list [lsearch -inline -regexp [split $t \n] {^XM3 }] [lsearch -inline -regexp [split $t \n] {^\* XM4:}] [llength [lsearch -all -regexp [split $t \n] {^XM4 }]]
} -result {{XM3 OUT VSS VDD VDD sg13_hv_pmos w=6e-06 l=1u ng=2 m=1 as=1.2e-12 ad=1.2e-12 ps=8e-06 pd=8e-06 pre_layout=0} {* XM4: in parallel with XM3 in the schematic (same model, L and nets), their units in its line} 0}

test view-merge-standin "the OTA's stand-in (each device one unit a finger, every other one flipped) merges back into the schematic's MOS devices: names, nets, model, L, NG and W; devices in parallel in the schematic (the dummies MDS, MDM) in the first one's line" -body {
    set sch [::noble::bench::subckt_text [::noble::extract::cdl_to_sim [ota_cdl]] fcota]
    set t [::noble::bench::named_after [fcota_standin [ota_cdl] exact] $sch fcota]
    set byname [dict create]
    foreach dev [dict get [::noble::lvs::the_subckt [::noble::lvs::parse_netlist $t] fcota] devices] {
        dict set byname [dict get $dev name] [::noble::lvs::device_form $dev]
    }
    # the schematic's MOS devices in groups of the same model, L and nets (in order)
    set groups [dict create]
    set n 0
    foreach dev [dict get [::noble::lvs::the_subckt [::noble::lvs::parse_netlist $sch] fcota] devices] {
        set f [::noble::lvs::device_form $dev]
        if {![string match sg13_hv_* [dict get $f model]]} continue
        incr n
        dict lappend groups [list [dict get $f model] [dict get $f params l] [dict get $f nets]] [list [dict get $dev name] $f]
    }
    set bad {}
    set parallel {}
    dict for {key members} $groups {
        lassign [lindex $members 0] name f
        set w 0.0; set ng 0
        foreach m $members {
            set w [expr {$w + [::noble::lvs::spice_number [dict get [lindex $m 1] params w]]}]
            incr ng [dict get [lindex $m 1] params ng]
        }
        foreach m [lrange $members 1 end] {
            lappend parallel [lindex $m 0]
            if {[dict exists $byname [lindex $m 0]]} { lappend bad "[lindex $m 0] has a line of its own" }
            if {![regexp -line "^\\* [lindex $m 0]: in parallel with $name " $t]} { lappend bad "[lindex $m 0] not named in a comment" }
        }
        if {![dict exists $byname $name]} { lappend bad "$name missing"; continue }
        set g [dict get $byname $name]
        foreach k {nets model} { if {[dict get $g $k] ne [dict get $f $k]} { lappend bad "$name $k" } }
        if {[dict get $g params l] ne [dict get $f params l]} { lappend bad "$name l" }
        if {[dict get $g params ng] != $ng} { lappend bad "$name ng" }
        if {![::noble::match::close [::noble::lvs::spice_number [dict get $g params w]] $w 1e-9]} { lappend bad "$name w" }
    }
    list [regexp {(\d+) drawn MOS units in (\d+) devices} $t -> u d] $u $d $n $parallel $bad
} -result {1 268 37 38 XMMDM {}}

# ------------------------------------------------------------------ every amp4 bench deck

# The decks of every amp4 bench in views pre and ota: each ota deck is the pre deck with exactly
# the lines of ".subckt fcota ... .ends" replaced by a comment and the .include of the view's
# netlist of the OTA; nothing else moves (the amplifier's subcircuit, its probe and break copies,
# the bench elements).
test view-decks-replace "view ota: in every amp4 bench deck the subcircuit fcota, and only it, is replaced by the .include of the extracted OTA named after the schematic" -body {
    set d [build_with decks [fcota_standin [ota_cdl] few]]
    with_build $d {
        lassign [::noble::bench::analyses $amp] cb mb
        set all [concat $cb $mb]
        set pre [::noble::bench::decks amp4 pre $all [dict get $amp pins]]
        set ota [::noble::bench::decks amp4 ota $all [dict get $amp pins]]
        set named [::noble::env::build amp4 ota netlist fcota.spice]
        set out {}
        foreach a $all {
            set lines [split [dict get $pre $a] \n]
            lassign [::noble::bench::subckt_raw_span $lines fcota] i j
            set want [join [lreplace $lines $i $j "* .subckt fcota replaced by the extracted netlist (view ota)" ".include $named"] \n]
            # the netlists of the two views are written in two folders: their paths differ
            set got [string map [list [::noble::env::build amp4 ota netlist] [::noble::env::build amp4 pre netlist]] [dict get $ota $a]]
            set want [string map [list [::noble::env::build amp4 ota netlist] [::noble::env::build amp4 pre netlist]] $want]
            lappend out $a [expr {$got eq $want}] [regexp -all -nocase -line {^\.subckt\s+fcota\s} [dict get $ota $a]] \
                [regexp -all -line "^\\.include [string map {. \\.} $named]\$" [dict get $ota $a]]
        }
        set t [::noble::env::slurp $named]
        list $out [regexp -line {^\.subckt fcota VDD VSS INP INN OUTP OUTN VCM IBIAS PHI1 PHI1B PHI2 PHI2B$} $t] \
            [regexp -line {^XM1 FN INP NT VSS sg13_hv_nmos w=0.00022724 l=1u ng=46 m=1 } $t]
    }
} -cleanup { removeDirectory decks } -result {{gain 1 0 1 tau 1 0 1 loopgain 1 0 1 supply 1 0 1 noise 1 0 1 settle 1 0 1 mc 1 0 1} 1 1}

test view-missing "view ota without the OTA's extraction: an error that names it, and no figures file left" -body {
    set d [file join [::tcltest::configure -tmpdir] views missing]
    file delete -force $d
    with_build $d {
        file mkdir [::noble::env::build amp4 ota]
        ::noble::env::spit [::noble::env::build amp4 ota figures.txt] "tt_typ pm 70\n"
        set rc [catch {::noble::bench::run amp4 ota {tt_typ} 0 short 0 {loopgain}} m]
        list $rc [string match "*needs the extracted netlist of fcota*noble-settle extract fcota*" $m] [file exists [::noble::env::build amp4 ota figures.txt]]
    }
} -result {1 1 0}

test view-pins "an extraction whose pins are in another order than fcota.spec's: an error" -body {
    set t [fcota_standin [ota_cdl] exact]
    regsub {OUTP OUTN} $t {OUTN OUTP} t
    with_build [build_with pins $t] {
        set rc [catch {::noble::bench::run amp4 ota {tt_typ} 0 short 0 {loopgain}} m]
        list $rc [string match "*extracted netlist*declared order is {$otapins}*" $m]
    }
} -result {1 1}

test view-no-subckt "an extraction without a .subckt fcota (another name, a second subcircuit, an empty file): an error" -body {
    set t [fcota_standin [ota_cdl] exact]
    set out {}
    foreach {k bad} [list other [string map {{.subckt fcota} {.subckt ota2} {.ends fcota} {.ends ota2}} $t] \
                          two "$t.subckt extra A\nR1 A 0 1\n.ends\n" empty ""] {
        with_build [build_with nosub-$k $bad] {
            lappend out [catch {::noble::bench::run amp4 ota {tt_typ} 0 short 0 {loopgain}} m] [string match "*it must hold one .subckt fcota*" $m]
        }
    }
    set out
} -result {1 1 1 1 1 1}

test view-unknown "a view the spec does not declare: an error that names the views" -body {
    list [catch {::noble::cli::bench amp4 --view nonesuch} m] [string match "*no view nonesuch (views: pre, post, ota)*" $m]
} -result {1 1}

# ------------------------------------------------------------------ end to end, one bench, one pair

# The loop-gain bench at tt_typ in views pre and ota. With the stand-in that is the schematic
# drawn one unit a finger, the view's OTA is the schematic's again, so every figure must equal
# pre's; with 100 fF more on each OTA input (the amplifier's summing nodes) the feedback factor
# C2/(C1 + C2 + Cin + Cx) falls by about 100 fF / 2.7 pF, more than the spec's 2 % agreement.
set ::e2e_pre [file join [::tcltest::configure -tmpdir] views e2e-pre]
file delete -force $::e2e_pre
set ::e2e_pre_rc [with_build $::e2e_pre {catch {::noble::bench::run amp4 pre {tt_typ} 0 short 0 {loopgain}} ::e2e_pre_res}]
proc fig {res name} { return [::noble::spec::value [dict get $res rows] tt_typ $name] }

test view-e2e-exact "view ota, loop-gain bench at tt_typ, the stand-in that is the schematic drawn in units: every figure equals view pre's" -body {
    if {$::e2e_pre_rc} { error $::e2e_pre_res }
    with_build [build_with e2e-exact [fcota_standin [ota_cdl] exact]] {
        set res [::noble::bench::run amp4 ota {tt_typ} 0 short 0 {loopgain}]
        set f [::noble::spec::read_figures [::noble::env::build amp4 ota figures.txt]]
        list [llength $f] [lmap n {idd_op t_lf fu pm pm_alt beta} {expr {[fig $res $n] == [fig $::e2e_pre_res $n]}}]
    }
} -result {8 {1 1 1 1 1 1}}

test view-e2e-parasitic "view ota with 100 fF from each OTA input to VSS in the extraction: beta falls by more than 2 %, the supply current stays" -body {
    if {$::e2e_pre_rc} { error $::e2e_pre_res }
    set t [fcota_standin [ota_cdl] exact]
    set t [string map [list ".ends fcota" "Cpi INP VSS 100f\nCni INN VSS 100f\n.ends fcota"] $t]
    with_build [build_with e2e-cap $t] {
        set res [::noble::bench::run amp4 ota {tt_typ} 0 short 0 {loopgain}]
        set db [expr {[fig $res beta] / [fig $::e2e_pre_res beta] - 1.0}]
        list [expr {$db < -0.02 && $db > -0.06}] [::noble::match::close [fig $res idd_op] [fig $::e2e_pre_res idd_op] 1e-3]
    }
} -result {1 1}

# CI's short form of the view (the spec's view ota, its ci), the loop-gain bench alone: it runs at
# tt_typ, ss_wcs and ff_bcs, notrun.txt lists the six other pairs, and the verdict's phase-margin
# rows of view ota there are NOT RUN while those of the three pairs are judged.
test view-ci "noble-settle bench amp4 --view ota --ci (loop-gain bench): three pairs run, six listed NOT RUN in the verdict" -body {
    with_build [build_with ci [fcota_standin [ota_cdl] few]] {
        set res [::noble::bench::run amp4 ota {} 0 short 0 {loopgain} 1]
        set ran [lsort -unique [lmap r [dict get $res rows] {lindex $r 0}]]
        set nr [::noble::spec::read_runs [::noble::env::build amp4 ota notrun.txt]]
        set figs [dict create ota [dict create measured [dict get $res rows] predicted {} notrun $nr]]
        set v [::noble::spec::verdict [dict replace $amp views {ota}] $figs]
        set pm [lmap x $v {expr {[dict get $x row] eq "pm" ? "[dict get $x corner] [dict get $x verdict]" : [continue]}}]
        list $ran [llength $nr] [lsort -unique [lmap n $nr {lindex $n 2}]] $pm
    }
} -result {{ff_bcs ss_wcs tt_typ} 6 {{CI's short form of view ota runs it at tt_typ, ss_wcs, ff_bcs only}} {{tt_typ pass} {tt_wcs NOT RUN} {tt_bcs NOT RUN} {ss_typ NOT RUN} {ss_wcs pass} {ss_bcs NOT RUN} {ff_typ NOT RUN} {ff_wcs NOT RUN} {ff_bcs pass}}}

# ------------------------------------------------------------------ the switches' check in the view

test view-phases "the switches' check on view ota's netlist (amp4's schematic around the extracted OTA): every switch passes; the OTA's CS1B label lost fails its four switches there" -body {
    set out {}
    foreach {k t} [list good [fcota_standin [ota_cdl] few] lost [string map {CS1B a_3_9#} [fcota_standin [ota_cdl] few]]] {
        with_build [build_with phases-$k $t] {
            set rows [::noble::phases::verdict $amp ota [::noble::phases::netlist amp4 ota]]
            lappend out [lsort -unique [lmap r $rows {dict get $r verdict}]] \
                [lmap r $rows {expr {[dict get $r verdict] eq "FAIL" ? [dict get $r corner] : [continue]}}]
        }
    }
    set out
} -result {pass {} {FAIL pass} {xota/SA1 xota/SC1 unlisted}}

file delete -force [file join [::tcltest::configure -tmpdir] views]
cleanupTests
