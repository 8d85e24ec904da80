# Tests of noble-settle bench (lib/noble/bench.tcl) and of the spine's schematic, symbol and
# benches: pin order, the view-post subcircuit replacement, the probe rewrite, seeds, figure
# parsing, the two loop-gain formulas (Tian's probe, Middlebrook's double injection) on a circuit
# with a known answer, and the independent comparisons on a real run at the nominal corner with
# the Monte Carlo.
source [file join [file dirname [info script]] common.tcl]
# Temporary folders of these tests go under the build folder, not into the working tree.
file mkdir [::noble::env::build tests bench]
::tcltest::configure -tmpdir [::noble::env::build tests bench]

set ::spec [::noble::bench::spec spine]
set ::pins [dict get $::spec pins]
set ::blockdir [file join $::root_dir blocks spine]

# Run BODY with NOBLE_BUILD pointing at DIR; the old value comes back afterwards.
proc with_build {dir body} {
    set had [info exists ::env(NOBLE_BUILD)]
    if {$had} { set old $::env(NOBLE_BUILD) }
    set ::env(NOBLE_BUILD) $dir
    set code [catch {uplevel 1 $body} res opts]
    if {$had} { set ::env(NOBLE_BUILD) $old } else { unset ::env(NOBLE_BUILD) }
    return -options $opts $res
}

# Device lines of ".subckt spine" in a netlist: dict NAME -> {nets model}.
proc devices_of {text} {
    set out [dict create]
    foreach line [split [::noble::bench::subckt_text $text spine] \n] {
        set t [regexp -all -inline {\S+} $line]
        if {![llength $t] || [string match {[.*]*} [lindex $t 0]]} continue
        set i [lsearch -regexp $t {^(sg13_hv_nmos|sg13_hv_pmos|cap_cmim)$}]
        dict set out [lindex $t 0] [list [lrange $t 1 [expr {$i - 1}]] [lindex $t $i]]
    }
    return $out
}

# ------------------------------------------------------------------ schematic and benches

test bench-pins-benches "every bench netlists the spine with the declared pin order and finds every symbol" -setup {
    set d [makeDirectory bnets]
} -body {
    set out {}
    foreach a {tau loopgain supply mc vos} {
        set text [::noble::env::slurp [::noble::xschem::netlist [::noble::bench::schematic spine $a] $d]]
        lappend out [expr {[::noble::bench::subckt_pins $text spine] eq $::pins}] [string match "*IS MISSING*" $text]
    }
    set out
} -cleanup { removeDirectory bnets } -result {1 0 1 0 1 0 1 0 1 0}

test bench-pins-lvs "the LVS netlist of spine.sch is a .subckt with the declared pin order" -setup {
    set d [makeDirectory blvs]
} -body {
    set text [::noble::env::slurp [::noble::xschem::netlist [file join $::blockdir spine.sch] $d 1]]
    ::noble::bench::subckt_pins $text spine
} -cleanup { removeDirectory blvs } -result $::pins

test bench-schematic-contract "spine.sch: instance names, devices and nets of the contract; C_H's top plate on X" -setup {
    set d [makeDirectory bsch]
} -body {
    set devs [devices_of [::noble::env::slurp [::noble::xschem::netlist [file join $::blockdir spine.sch] $d 1]]]
    set out {}
    foreach {name nets model} {
        MM1 {N1 VREF NT VSS} sg13_hv_nmos   MM2 {VOUT X NT VSS} sg13_hv_nmos
        MM3 {N1 N1 VDD VDD} sg13_hv_pmos    MM4 {VOUT N1 VDD VDD} sg13_hv_pmos
        MM5 {NT IBIAS VSS VSS} sg13_hv_nmos MM6 {IBIAS IBIAS VSS VSS} sg13_hv_nmos
        MMS2 {X PHI1E VOUT VSS} sg13_hv_nmos CCH {X P} cap_cmim
    } {
        lappend out [expr {[dict exists $devs $name] && [dict get $devs $name] eq [list $nets $model]}]
    }
    # Switches between their two nets (either way round), gate on their clock, body on the rail.
    foreach {name pair gate body model} {
        MMS1N {VIN P} PHI1 VSS sg13_hv_nmos   MMS1P {VIN P} PHI1B VDD sg13_hv_pmos
        MMS3N {P VOUT} PHI2 VSS sg13_hv_nmos  MMS3P {P VOUT} PHI2B VDD sg13_hv_pmos
    } {
        lassign [dict get $devs $name] n m
        lappend out [expr {[lsort [list [lindex $n 0] [lindex $n 2]]] eq [lsort $pair]
                           && [lindex $n 1] eq $gate && [lindex $n 3] eq $body && $m eq $model}]
    }
    lappend out [dict size $devs]
} -cleanup { removeDirectory bsch } -result {1 1 1 1 1 1 1 1 1 1 1 1 12}

test bench-benches-contract "each bench: the spine instance, Ibias, PARAMS with the sizing's names, C_L, corner.lib" -body {
    set out {}
    foreach a {tau loopgain supply mc vos} {
        set sch [::noble::bench::schematic spine $a]
        set inst [::noble::xschem::instances $sch]
        set spines 0
        dict for {n i} $inst { if {[dict get $i symbol] eq "spine.sym"} { incr spines } }
        set params [::noble::xschem::getprop $sch PARAMS value]
        set names {}
        foreach w [lrange $params 1 end] { lappend names [lindex [split $w =] 0] }
        set code ""
        dict for {n i} $inst {
            if {[string match *code* [dict get $i symbol]]} { append code [dict get $i attrs value] \n }
        }
        lappend out [expr {$spines >= 1}] [dict get $inst Ibias symbol] [lindex $params 0] $names \
            [::noble::xschem::getprop $sch CL value] [string match "*.include corner.lib*" $code] \
            [string match "*.control*echo noble:*.endc*" $code]
    }
    lsort -unique [lmap {s i p n c l e} $out {list $s $i $p $n $c $l $e}]
} -result {{1 isource.sym .param {vdd vref cl tclk tnov tearly tedge} {{cl}} 1 1}}

# ------------------------------------------------------------------ netlist text

test bench-replace "view post: .subckt spine ... .ends (continuation lines included) becomes an .include" -body {
    set text [::noble::env::slurp [case_path bench small_tb.spice]]
    set new [::noble::bench::replace_subckt $text spine /x/extract/spine.spice]
    list [string match "*\n.include /x/extract/spine.spice\n*" $new] [regexp -nocase -line {^\.subckt\s+spine\s} $new] \
        [regexp -line {^\+ VREF} $new] [regexp -nocase -line {^\.ends} $new] \
        [string match "*xdut vdd 0 vin vout*spine\n*" $new] [string match "*\n.end*" $new]
} -result {1 0 0 0 1 1}

test bench-replace-errors "replacement fails on a missing, doubled or unclosed subcircuit" -body {
    set text [::noble::env::slurp [case_path bench small_tb.spice]]
    set sub [::noble::bench::subckt_text $text spine]
    list [catch {::noble::bench::replace_subckt $text nosuch /p} m1] [string match "*no .subckt nosuch*" $m1] \
        [catch {::noble::bench::replace_subckt "$text\n$sub" spine /p} m2] [string match "*more than once*" $m2] \
        [catch {::noble::bench::replace_subckt ".subckt spine a b\nR1 a b 1\n.end\n" spine /p} m3] [string match "*not closed*" $m3]
} -result {1 1 1 1 1 1}

test bench-pins-read "pins of a subcircuit across continuation lines; a wrong order is an error" -body {
    set text [::noble::env::slurp [case_path bench small_tb.spice]]
    set p [::noble::bench::subckt_pins $text spine]
    set swapped [lreplace $::pins 2 3 VOUT VIN]
    list [expr {$p eq $::pins}] [catch {::noble::bench::check_pins $swapped $::pins test} m] [string match "*declared order*" $m]
} -result {1 1 1}

test bench-probe-extracted "probe copy of an extracted netlist: both gates on X move to XG, pins X XG added, the rest kept" -body {
    set text [::noble::env::slurp [case_path bench spine_extracted.spice]]
    set p [::noble::bench::probe_subckt [::noble::bench::subckt_text $text spine] spine]
    set lines [split [string trim $p] \n]
    set byname [dict create]
    foreach l $lines { dict set byname [lindex $l 0] [lrange $l 1 4] }
    list [lindex $lines 0] [dict get $byname X2] [dict get $byname X3] [dict get $byname X10] \
        [dict get $byname X13] [dict get $byname C0] [dict get $byname C1] [dict get $byname X0] \
        [llength [regexp -all -inline {\mXG\M} $p]] [lindex $lines end]
} -result {{.subckt spine_probe VDD VSS VIN VOUT VREF IBIAS PHI1 PHI1B PHI1E PHI2 PHI2B X XG} {VOUT XG NT VSS} {NT XG VOUT VSS} {X PHI1E VOUT VSS} {X P cap_cmim w=26e-6} {X VSS 1.2f} {X VOUT 0.3f} {N1 VREF NT VSS} 3 .ends}

test bench-probe-netlist "probe directive: the named instance goes to spine_probe with its two nets, the copy is added before .end" -body {
    set text [::noble::env::slurp [case_path bench small_tb.spice]]
    set new [::noble::bench::apply_probes $text spine [::noble::bench::subckt_text $text spine]]
    set lines [split $new \n]
    set xdut [lsearch -inline -regexp $lines {^xdut }]
    set xother [lsearch -inline -regexp $lines {^xother }]
    set i [lsearch -regexp $lines {^\.subckt spine_probe }]
    set e [lsearch -exact $lines .end]
    set probe [lrange $lines $i [expr {$i + 8}]]
    list $xdut $xother [expr {$i > 0 && $i < $e}] \
        [lsearch -inline -regexp $probe {^XM2 }] [lsearch -inline -regexp $probe {^MM9 }] \
        [lsearch -inline -regexp $probe {^XMS2 }] [lsearch -inline -regexp $probe {^XM1 }] \
        [expr {[::noble::bench::apply_probes "R1 a b 1\n.end" spine ""] eq "R1 a b 1\n.end"}]
} -result {{xdut vdd 0 vin vout vref ibias phi1 phi1b phi1e phi2 phi2b px pxg spine_probe} {xother vdd 0 vin vout2 vref ibias2 phi1 phi1b phi1e phi2 phi2b spine} 1 {XM2 VOUT XG NT VSS sg13_hv_nmos w=10u l=1u ng=2 m=1} {MM9 VOUT XG NT VSS sg13_hv_nmos w=1u l=1u ng=1 m=1} {XMS2 X PHI1E VOUT VSS sg13_hv_nmos w=1u l=0.45u ng=1 m=1} {XM1 N1 VREF NT VSS sg13_hv_nmos w=10u l=1u ng=2 m=1} 1}

test bench-probe-errors "the probe rewrite fails when nothing sits on X, XG exists, X is a pin, or the instance is wrong" -body {
    set nogate ".subckt spine A B\nXM1 A B X B sg13_hv_nmos w=1u l=1u\n.ends\n"
    set hasxg ".subckt spine A B\nXM1 A X B B sg13_hv_nmos w=1u l=1u\nR1 XG A 1\n.ends\n"
    set xpin ".subckt spine A X\nXM1 A X A A sg13_hv_nmos w=1u l=1u\n.ends\n"
    set good ".subckt spine A B\nXM1 A X B B sg13_hv_nmos w=1u l=1u\n.ends\n"
    list [catch {::noble::bench::probe_subckt $nogate spine} m1] [string match "*nothing to move*" $m1] \
        [catch {::noble::bench::probe_subckt $hasxg spine} m2] [string match "*XG already exists*" $m2] \
        [catch {::noble::bench::probe_subckt $xpin spine} m3] [string match "*is a pin*" $m3] \
        [catch {::noble::bench::apply_probes "* noble-probe xnone a b\nxdut a b spine\n.end" spine $good} m4] [string match "*found 0 times*" $m4] \
        [catch {::noble::bench::apply_probes "* noble-probe xdut a b\nxdut a b other\n.end" spine $good} m5] [string match "*not an instance of spine*" $m5] \
        [catch {::noble::bench::apply_probes "* noble-probe xdut a\nxdut a b spine\n.end" spine $good} m6] [string match "*bad probe line*" $m6]
} -result {1 1 1 1 1 1 1 1 1 1 1 1}

test bench-seed "the one literal setseed line takes the run's seed; none or two is an error" -body {
    set text [::noble::env::slurp [case_path bench small_tb.spice]]
    list [regexp -line {^setseed 23$} [::noble::bench::set_seed $text 23]] \
        [catch {::noble::bench::set_seed "reset\n" 23}] [catch {::noble::bench::set_seed "setseed 1\nsetseed 2\n" 23}] \
        [catch {::noble::bench::set_seed $text x}]
} -result {1 1 1 1}

test bench-figures-garbled "a run whose figure is missing, garbled or not a number fails; ngspice error lines are found" -setup {
    set d [makeDirectory bfig]
} -body {
    list [catch {::noble::bench::run_figures $d "noble: tau 1e-8\n" {tau t0_tran}} m1] [string match "*t0_tran missing*" $m1] \
        [catch {::noble::bench::run_figures $d "noble: tau\nnoble: t0_tran 38\n" {tau t0_tran}} m2] [string match "*unparsed*" $m2] \
        [catch {::noble::bench::run_figures $d "noble: tau fast\nnoble: t0_tran 38\n" {tau t0_tran}} m3] \
        [::noble::bench::run_figures $d "noble: tau 1e-8\nnoble: t0_tran 38\n" {tau t0_tran}] \
        [::noble::env::slurp [file join $d figures.txt]] \
        [llength [::noble::spice::error_lines "a0 = 1\nError: measure  fu  when(WHEN) : out of interval\nnoble: fu\n"]]
} -cleanup { removeDirectory bfig } -result {1 1 1 1 1 {tau 1e-8 t0_tran 38} {tau 1e-8
t0_tran 38
} 1}

test bench-post-missing "view post without the extracted netlist is an error, and leaves no figures file" -setup {
    set d [makeDirectory bpostmiss]
} -body {
    with_build $d {
        file mkdir [::noble::env::build spine post]
        ::noble::env::spit [::noble::env::build spine post figures.txt] "tt tau 1e-8\n"
        set rc [catch {::noble::bench::run spine post {tt} 0} m]
        list $rc [string match "*needs the extracted netlist*" $m] [file exists [::noble::env::build spine post figures.txt]]
    }
} -cleanup { removeDirectory bpostmiss } -result {1 1 0}

test bench-post-pins "view post fails when the extracted subcircuit's pins are in another order" -setup {
    set d [makeDirectory bpostpins]
} -body {
    with_build $d {
        set text [::noble::env::slurp [case_path bench spine_extracted.spice]]
        regsub {VIN VOUT} $text {VOUT VIN} text
        ::noble::env::spit [::noble::env::build spine extract spine.spice] $text
        set rc [catch {::noble::bench::run spine post {tt} 0} m]
        list $rc [string match "*declared order*" $m]
    }
} -cleanup { removeDirectory bpostpins } -result {1 1}

# ------------------------------------------------------------------ ngspice experiments

test bench-tian-known "the loop-gain formula of the loop-gain bench gives T = (y12+y21)/(y11+y22) on a two-node network" -setup {
    set d [makeDirectory btian]
} -body {
    # Network seen from the break: injected currents jX = y11 vX + y12 vG, jG = y21 vX + y22 vG
    # (VCCS and conductances); the probe as in the bench: Vprb + at X, - at G; Iprb into X.
    set code [::noble::xschem::getprop [::noble::bench::schematic spine loopgain] NGSPICE value]
    set formula [lsearch -inline -regexp [split $code \n] {^let tl = }]
    set runs {}
    foreach {k y11 y12 y21 y22} {a 1e-3 5e-3 0.2e-3 0.3e-3  b 1e-3 5e-3 0 0.3e-3  c 2e-3 7e-3 -0.4e-3 0.5e-3} {
        set deck "* Tian formula check\nRx px 0 [expr {1.0/$y11}]\nRg pxg 0 [expr {1.0/$y22}]\n"
        append deck "G12 px 0 pxg 0 $y12\nG21 pxg 0 px 0 $y21\nVprb px pxg DC 0 AC 1\nIprb 0 px DC 0 AC 0\n"
        append deck ".control\nac lin 1 1k 1k\nalter @vprb\[acmag\]=0\nalter @iprb\[acmag\]=1\nac lin 1 1k 1k\n"
        append deck "let v1 = ac1.v(px)\nlet i1 = ac1.i(vprb)\nlet v2 = ac2.v(px)\nlet i2 = ac2.i(vprb)\n$formula\n"
        append deck "let tr = real(tl)\nlet ti = imag(tl)\necho noble: tr \$&tr\necho noble: ti \$&ti\n.endc\n.end\n"
        file mkdir [file join $d $k]
        ::noble::env::spit [file join $d $k deck.cir] $deck
        lappend runs [list [file join $d $k] deck.cir]
    }
    set out {}
    foreach r [::noble::spice::run_many $runs] {
        set f [::noble::spice::figures [dict get $r output] {tr ti}]
        lappend out [dict get $f tr] [dict get $f ti]
    }
    set out
} -cleanup { removeDirectory btian } -match float -result {4.0 0.0 3.846154 0.0 2.64 0.0 rel 1e-4 abs 1e-9}

test bench-middlebrook-known "the double-injection formula of the loop-gain bench: y12/(y11+y22) without reverse transmission, Tv and Ti as defined with it" -setup {
    set d [makeDirectory bmid]
} -body {
    # The two-node network of bench-tian-known; the bench's elements: Vprb (+ at X) in series
    # with Vmb (+ at G), Imb into X. Tv = (y12+y22)/(y11+y21), Ti = (y11+y12)/(y21+y22);
    # T = (Tv Ti - 1)/(Tv + Ti + 2) is y12/(y11+y22) when y21 = 0 (case b, as Tian's probe) and
    # moves away from Tian's (y12+y21)/(y11+y22) by the reverse transmission y21 (cases a, c:
    # 2.823529 and 4.352941 against 4.0 and 2.64). A sign slip in Ti gives 2.98 in case a.
    set code [::noble::xschem::getprop [::noble::bench::schematic spine loopgain] NGSPICE value]
    set lines {}
    foreach v {tv ig ix ti tm} { lappend lines [lsearch -inline -regexp [split $code \n] "^let $v = "] }
    set runs {}
    foreach {k y11 y12 y21 y22} {a 1e-3 5e-3 0.2e-3 0.3e-3  b 1e-3 5e-3 0 0.3e-3  c 2e-3 7e-3 -0.4e-3 0.5e-3} {
        set deck "* Middlebrook formula check\nRx px 0 [expr {1.0/$y11}]\nRg pxg 0 [expr {1.0/$y22}]\n"
        append deck "G12 px 0 pxg 0 $y12\nG21 pxg 0 px 0 $y21\nVprb px pxm DC 0 AC 0\nVmb pxg pxm DC 0 AC 0\nImb 0 px DC 0 AC 0\n"
        append deck ".control\nalter @vmb\[acmag\]=1\nac lin 1 1k 1k\nalter @vmb\[acmag\]=0\nalter @imb\[acmag\]=1\nac lin 1 1k 1k\n"
        append deck "[join [string map {ac3. ac1. ac4. ac2.} $lines] \n]\n"
        append deck "let tr = real(tm)\nlet tj = imag(tm)\necho noble: tr \$&tr\necho noble: tj \$&tj\n.endc\n.end\n"
        file mkdir [file join $d $k]
        ::noble::env::spit [file join $d $k deck.cir] $deck
        lappend runs [list [file join $d $k] deck.cir]
    }
    set out [llength [lsearch -all $lines {}]]
    foreach r [::noble::spice::run_many $runs] {
        set f [::noble::spice::figures [dict get $r output] {tr tj}]
        lappend out [dict get $f tr] [dict get $f tj]
    }
    set out
} -cleanup { removeDirectory bmid } -match float -result {0 2.823529 0.0 3.846154 0.0 4.352941 0.0 rel 1e-4 abs 1e-9}

test bench-seed-draw "the same literal seed gives the same mismatch draw in two decks with other bench elements; another seed does not" -setup {
    set d [makeDirectory bdraw]
} -body {
    set text [::noble::env::slurp [::noble::xschem::netlist [::noble::bench::schematic spine mc] [file join $d net]]]
    set sub [::noble::bench::subckt_text $text spine]
    set probe "op\n"
    set names {}
    foreach line [split $sub \n] {
        set t [regexp -all -inline {\S+} $line]
        if {[string match -nocase xm* [lindex $t 0]] && [regexp {sg13_hv_(n|p)mos} [lindex $t 5] -> np]} {
            set v "d[llength $names]"
            lappend names $v
            append probe "let $v = @n.xdut.[string tolower [lindex $t 0]].nsg13_hv_${np}mos\[delvto\]\necho noble: $v \$&$v\n"
        }
    }
    set mc [dict get $::spec mc]
    set lib [::noble::bench::corner_lib mc [dict get $mc mos] [dict get $mc cap]]
    set dut "xdut vdd 0 vin vout vref ibias p1 p1b p1e p2 p2b spine\n"
    set src "Vdd vdd 0 3.3\nVin vin 0 1.65\nVref vref 0 1.65\nIb vdd ibias 4u\nVa p1 0 3.3\nVb p1b 0 0\nVc p1e 0 3.3\nVd p2 0 0\nVe p2b 0 3.3\n"
    set decks [list \
        a "* deck a\n.include corner.lib\n$src$dut$sub.control\nsetseed 17\nreset\n$probe.endc\n.end\n" \
        b "* deck b: other elements first\n.include corner.lib\nR9 vout 0 1Meg\nC9 vout 0 2p\n$src$dut$sub.control\nsetseed 17\nreset\n$probe.endc\n.end\n" \
        c "* deck c: another seed\n.include corner.lib\n$src$dut$sub.control\nsetseed 18\nreset\n$probe.endc\n.end\n"]
    set runs {}
    foreach {k deck} $decks {
        file mkdir [file join $d $k]
        ::noble::env::spit [file join $d $k deck.cir] $deck
        ::noble::env::spit [file join $d $k corner.lib] $lib
        lappend runs [list [file join $d $k] deck.cir]
    }
    set vals {}
    foreach r [::noble::spice::run_many $runs] {
        set f [::noble::spice::figures [dict get $r output] $names]
        lappend vals [lmap n $names {dict get $f $n}]
    }
    lassign $vals a b c
    set nonzero 1
    foreach v $a { if {$v == 0} { set nonzero 0 } }
    list [llength $names] [expr {$a eq $b}] [expr {$a ne $c}] $nonzero
} -cleanup { removeDirectory bdraw } -result {11 1 1 1}

# ------------------------------------------------------------------ a real run: pre, nominal corner, Monte Carlo

set ::real_dir [makeDirectory breal]
set ::real_rc [with_build $::real_dir {catch {::noble::bench::run spine pre {tt} 1} ::real_res}]

# A value of the real run's collected rows; an error when the run failed or the row is missing.
proc real {corner figure} {
    if {$::real_rc} { error "the real run failed: $::real_res" }
    set v [::noble::spec::values [dict get $::real_res rows] $corner $figure]
    if {[llength $v] != 1} { error "[llength $v] rows $corner $figure" }
    return [lindex $v 0]
}
proc reals {corner figure} {
    if {$::real_rc} { error "the real run failed: $::real_res" }
    return [::noble::spec::values [dict get $::real_res rows] $corner $figure]
}
# Agreement used by the comparisons: rel or abs tolerance through the one float matcher.
proc agrees {a b how tol} {
    if {$how eq "rel"} { return [::noble::match::close $a $b $tol 0] }
    return [::noble::match::close $a $b 0 $tol]
}
# Each comparison holds on the real values and fails with the first value doubled, halved or
# of the other sign (a planted error in the value, not in the design).
proc compare {a b how tol} {
    list [agrees $a $b $how $tol] [agrees [expr {2.0*$a}] $b $how $tol] [agrees [expr {0.5*$a}] $b $how $tol] \
        [agrees [expr {-$a}] $b $how $tol]
}

test bench-real-run "pre view at tt with the Monte Carlo: every figure, one collected file, 20 seeds" -body {
    if {$::real_rc} { error $::real_res }
    set figs [::noble::spec::read_figures [dict get $::real_res file]]
    list [llength [::noble::spec::values $figs mc offset]] [reals mc offset_seed] \
        [llength [::noble::spec::values $figs tt tau]] [llength [::noble::spec::values $figs tt pm_alt]] \
        [file exists [file join $::real_dir spine pre tt spine_tb-loopgain figures.txt]] \
        [file exists [file join $::real_dir spine pre mc-30 spine_tb-vos corner.lib]]
} -result [list 20 [dict get $::spec mc seeds] 1 1 1 1]

test bench-real-tau-fu "tau from the step against 1/(2 pi fu) of the loop gain (single-pole loop): within 15 %" -body {
    compare [real tt tau] [expr {1.0/(2*acos(-1)*[real tt fu])}] rel 0.15
} -result {1 0 0 0}

test bench-real-pm "pm (Tian's probe) against pm_alt (Middlebrook's double injection at the same break): within 3 degrees" -body {
    # Both load the break as the loop does; they part only by the reverse transmission through
    # the break (about 1 degree here, see bench-middlebrook-known).
    set pm [real tt pm]
    list {*}[compare $pm [real tt pm_alt] abs 3] [agrees [expr {180.0 - $pm}] [real tt pm_alt] abs 3]
} -result {1 0 0 0 0}

test bench-real-fu "fu (Tian's probe) against fu_alt (Middlebrook's double injection): within 10 %" -body {
    compare [real tt fu] [real tt fu_alt] rel 0.10
} -result {1 0 0 0}

test bench-real-sense "the loop gain is negative feedback at low frequency: phase within 10 degrees of 0 at 1 kHz" -body {
    expr {abs([real tt ph0]) < 10}
} -result 1

test bench-real-t1k "t_1k (loop gain at 1 kHz, Tian's probe) against t0_tran (static loop gain from the settled transient's error): within 1.5 dB" -body {
    # Both are the loop gain T (dB), not the open-loop gain A; 6 dB is a factor of 2.
    set a [real tt t_1k]
    list {*}[compare $a [real tt t0_tran] abs 1.5] [agrees [expr {$a + 6.02}] [real tt t0_tran] abs 1.5] \
        [agrees [expr {$a - 6.02}] [real tt t0_tran] abs 1.5]
} -result {1 0 0 0 0 0}

# The tool's predicted figure at tt: build/spine/size/predicted.txt when it belongs to the
# committed sizing (its bias current is the one the sizing wrote into the benches); otherwise
# (a clean clone, where this file runs before the sizing) the sizing of requests/spine.req on
# the short tables, which are built first when they are missing.
proc predicted_tt {figure} {
    set pf [::noble::env::build spine size predicted.txt]
    set ib [::noble::xschem::getprop [::noble::bench::schematic spine loopgain] Ibias value]
    if {[file exists $pf]} {
        set p [::noble::spec::read_figures $pf]
        if {[::noble::size::si [::noble::spec::value $p tt ibias]] eq $ib} { return [::noble::spec::value $p tt $figure] }
    }
    if {[catch {
        foreach c {tt ss ff} {
            foreach dev {sg13_hv_nmos sg13_hv_pmos} { ::noble::tables::lengths short $c $dev }
            ::noble::tables::cmim short $c
        }
    }]} {
        ::noble::tables::build short
    }
    set r [::noble::size::size [::noble::request::load [file join $::root_dir requests spine.req]]]
    if {[::noble::size::si [dict get $r design ibias]] ne $ib} {
        error "the sizing of requests/spine.req gives Ibias [::noble::size::si [dict get $r design ibias]], the benches hold $ib"
    }
    return [dict get $r predicted tt $figure]
}

test bench-real-a-ol "a_ol (the OTA's open-loop gain A at DC, spine_tb-vos) against the tool's A0 = gm2/(gds2+gds4) at tt: within 35 %" -body {
    # a_ol is measured at the nominal corner and in the Monte Carlo only, so it is held here and
    # not by an agree line of the spec (which judges every corner).
    compare [real tt a_ol_nom] [predicted_tt a0] rel 0.35
} -result {1 0 0 0}

test bench-real-idd "idd_op against idd_avg (whole clock periods): within 2 %; idd is the greater one" -body {
    set o [real tt idd_op]
    set a [real tt idd_avg]
    list {*}[compare $o $a rel 0.02] [expr {[real tt idd] == [::noble::pick::greatest [list $o $a]]}] \
        [expr {[real tt idd] == [::noble::pick::greatest [list $a $o]]}]
} -result {1 0 0 0 1 1}

test bench-real-draw "same draw in spine_tb-mc and spine_tb-vos: VOUT - VREF at the sampling operating point equals A/(A+1) Vos" -body {
    set ok 1
    foreach m [reals mc vsamp_op] p [reals mc vsamp_pred] {
        if {![::noble::match::close $m $p 1e-3 2e-6]} { set ok 0 }
    }
    list $ok [llength [reals mc vsamp_op]]
} -result {1 20}

test bench-real-vsamp "vsamp (transient, end of the sampling phase) against vsamp_op (operating point) in every Monte Carlo deck: within 20 uV" -body {
    if {$::real_rc} { error $::real_res }
    set out {}
    foreach d [dict get $::real_res runs] {
        lassign $d a c seed dir f
        if {$a ne "mc"} continue
        lappend out [join [compare [dict get $f vsamp] [dict get $f vsamp_op] abs 20e-6] ""]
    }
    list [lsort -unique $out] [llength $out]
} -result {1000 21}

test bench-real-offset "offset of every seed against its prediction (DC draw, loop gain, injection step): within 30 uV" -body {
    set out {}
    foreach o [reals mc offset] p [reals mc offset_pred] {
        lappend out [join [compare $o $p abs 30e-6] ""]
    }
    lsort -unique $out
} -result 1000

test bench-real-offset-spread "the spread of the offsets follows the predicted spread: slope 0.7 to 1.4, correlation over 0.8" -body {
    set xs [reals mc offset_pred]
    set ys [reals mc offset]
    set mx [::noble::pick::mean $xs]
    set my [::noble::pick::mean $ys]
    set sxy 0.0; set sxx 0.0; set syy 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set syy [expr {$syy + ($y - $my) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    set r [expr {$sxy / sqrt($sxx * $syy)}]
    # A spread of the other sign or twice the size would leave the window.
    list [expr {$slope > 0.7 && $slope < 1.4}] [expr {$r > 0.8}] [expr {-$slope > 0.7}] [expr {2*$slope < 1.4}]
} -result {1 1 0 0}

test bench-real-offset-stats "the Monte Carlo statistics rows: mean, sigma and |mean| + 3 sigma of the 20 offsets" -body {
    set v [reals mc offset]
    list [::noble::match::close [real mc offset_mean] [::noble::pick::mean $v] 1e-12] \
        [::noble::match::close [real mc offset_sigma] [::noble::pick::sigma $v] 1e-12] \
        [::noble::match::close [real mc offset_m3s] [::noble::pick::mean_3sigma $v] 1e-12] [llength $v]
} -result {1 1 1 20}

proc real_post {res corner figure} {
    set v [::noble::spec::values [dict get $res rows] $corner $figure]
    if {[llength $v] != 1} { error "[llength $v] rows $corner $figure" }
    return [lindex $v 0]
}

# ------------------------------------------------------------------ view post on a stand-in extracted netlist

test bench-post-flow "view post: the decks include the extracted netlist, the probe copy is made from it, all figures come" -setup {
    set d [makeDirectory bpost]
} -body {
    with_build $d {
        set ext [::noble::env::build spine extract spine.spice]
        file mkdir [file dirname $ext]
        file copy [case_path bench spine_extracted.spice] $ext
        set res [::noble::bench::run spine post {tt} 0]
        set lg [::noble::env::slurp [::noble::env::build spine post tt spine_tb-loopgain spine_tb-loopgain.spice]]
        set tau [::noble::env::slurp [::noble::env::build spine post tt spine_tb-tau spine_tb-tau.spice]]
        list [string match "*\n.include $ext\n*" $tau] [regexp -nocase -line {^\.subckt spine\s} $tau] \
            [regexp -line {^\.subckt spine_probe .* X XG$} $lg] [regexp -line {^X2 VOUT XG NT VSS} $lg] \
            [regexp -line {^X3 NT XG VOUT VSS} $lg] [regexp -line {^xdut .* px pxg spine_probe$} $lg] \
            [llength [dict get $res rows]] [expr {[real_post $res tt pm] > 45}]
    }
} -cleanup { removeDirectory bpost } -result {1 0 1 1 1 1 11 1}

# --- break directives: a loop opened at a port of a subcircuit instance -----------------------
set brk_text {* bench
* noble-break xdut xota VOUTP OP_O
* noble-break xdut xota XP XPG
xdut vdd 0 vinp voutp amp
.subckt amp VDD VSS VINP VOUTP
xota VDD VSS XP VOUTP ota
C1 XP VINP 1p
C2 XP VOUTP 1p
.ends
.subckt ota VDD VSS IN OUT
.ends
.end
}
test bench-break-1 "break lines: instance, sub-instance, net, new net; a bad line is an error" -body {
    list [::noble::bench::breaks $brk_text] [catch {::noble::bench::breaks "* noble-break xdut xota VOUTP\n"}]
} -result {{{xdut xota VOUTP OP_O} {xdut xota XP XPG}} 1}
test bench-break-2 "the break copy: the sub-instance's nets moved, the pins extended (a pin net only by its new net)" -body {
    lassign [::noble::bench::break_subckt [::noble::bench::subckt_text $brk_text amp] amp [::noble::bench::breaks $brk_text]] copy extra
    list $extra [lindex [split $copy \n] 0] [lindex [split $copy \n] 1] [lindex [split $copy \n] 2] [lindex [split [string trim $copy] \n] end]
} -result {{OP_O XP XPG} {.subckt amp_brk VDD VSS VINP VOUTP OP_O XP XPG} {xota VDD VSS XPG OP_O ota} {C1 XP VINP 1p} {.ends amp_brk}}
test bench-break-3 "the bench instance is rewritten to the copy with the extra nets, the copy added before .end" -body {
    set t [::noble::bench::apply_breaks $brk_text amp [::noble::bench::subckt_text $brk_text amp]]
    list [regexp -line {^xdut vdd 0 vinp voutp op_o xp xpg amp_brk$} $t] [regexp {\.subckt amp_brk} $t] \
         [expr {[string first ".subckt amp_brk" $t] < [string last ".end" $t]}]
} -result {1 1 1}
test bench-break-4 "a sub-instance that is missing or not on the net, a new net that exists, two bench instances: errors" -body {
    set sub [::noble::bench::subckt_text $brk_text amp]
    list [catch {::noble::bench::break_subckt $sub amp {{xdut xnone VOUTP OP_O}}} a] [string match "*no instance xnone*" $a] \
         [catch {::noble::bench::break_subckt $sub amp {{xdut xota VINP OP_O}}} b] [string match "*does not connect to net VINP*" $b] \
         [catch {::noble::bench::break_subckt $sub amp {{xdut xota VOUTP XP}}} c] [string match "*already exists*" $c] \
         [catch {::noble::bench::apply_breaks "* noble-break xa xota VOUTP O1\n* noble-break xb xota XP X1\n$brk_text" amp $sub} d] \
         [string match "*more than one instance*" $d]
} -result {1 1 1 1 1 1 1 1}
test bench-break-5 "a netlist without break lines comes back unchanged" -body {
    set t "xdut vdd 0 vinp voutp amp\n.end\n"
    expr {[::noble::bench::apply_breaks $t amp ""] eq $t}
} -result 1
test bench-analyses "a block's analyses come from its spec: corner benches, Monte Carlo benches, figures" -body {
    set s [::noble::spec::load [file join $::root_dir blocks amp4 amp4.spec]]
    lassign [::noble::bench::analyses $s] cb mb req
    list $cb $mb [dict get $req loopgain]
} -result {{gain tau loopgain supply noise settle} mc {idd_op t_lf t_lf_alt fu pm fu_alt pm_alt beta}}

# A failed run does not hide the others' figures: the runner leaves it out of DONE (and lists it in
# failed.txt); the collected rows keep every other run's figures, and the spec check then fails
# the failed run's own row and every row its figures would have fed.
test bench-failed-run-rows "the noise run at ff_bcs failed: its figures are absent, ff_bcs keeps the gain bench's, tt_typ keeps all" -body {
    # view pre alone (the spec's view ota is not run here)
    set s [dict replace [::noble::spec::load [file join $::root_dir blocks amp4 amp4.spec]] views {pre}]
    lassign [::noble::bench::analyses $s] cb mb req
    set done {}
    foreach c {tt_typ ff_bcs} {
        foreach a $cb {
            if {$c eq "ff_bcs" && $a eq "noise"} continue
            set f [dict create]
            foreach n [dict get $req $a] { dict set f $n 1e-3 }
            lappend done [list $a $c "" /x $f ""]
        }
    }
    set rows [dict get [::noble::bench::rows $done {tt_typ ff_bcs} 0 $cb $req] rows]
    set v [::noble::spec::verdict $s [dict create pre [dict create measured $rows predicted {} failed {{noise ff_bcs {timestep too small}}}]]]
    set at [lmap x $v {expr {[dict get $x corner] eq "ff_bcs" && [dict get $x row] in {run:noise gain_error noise} ? "[dict get $x row] [dict get $x verdict]" : [continue]}}]
    list [llength [::noble::spec::values $rows ff_bcs ge_1]] [llength [::noble::spec::values $rows ff_bcs noise_tr]] \
         [llength [::noble::spec::values $rows tt_typ noise_tr]] [llength [::noble::spec::values $rows ff_bcs idd]] $at
} -result {1 0 1 1 {{run:noise FAIL} {gain_error pass} {noise MISSING}}}
test bench-failed-read "failed.txt: one line a run (analysis, label, reason); none when the file is missing; a garbled line is an error" -setup {
    set d [makeDirectory bfail]
    set f1 [makeFile "# runs that failed\nnoise ff_bcs rc=0 timestep too small\nmc tt_mc-12 no figure vos_out\n" f1.txt $d]
    set f2 [makeFile "noise\n" f2.txt $d]
} -body {
    list [::noble::spec::read_runs $f1] [::noble::spec::read_runs [file join $d none.txt]] [catch {::noble::spec::read_runs $f2}]
} -cleanup { removeDirectory bfail } -result {{{noise ff_bcs {rc=0 timestep too small}} {mc tt_mc-12 {no figure vos_out}}} {} 1}
test bench-benches-option "--benches picks corner benches (an unknown one is an error); --ci is the short form only (with --long an error)" -body {
    list [catch {::noble::bench::run amp4 pre {tt_typ} 0 short 0 {gain nonesuch}} m] [string match "*no corner bench nonesuch*" $m] \
         [catch {::noble::cli::bench amp4 --view pre --ci --long} m2] [string match "*drop --long*" $m2] \
         [catch {::noble::cli::bench amp4 --view pre --mc-only --benches gain} m3] [string match "*drop --benches*" $m3]
} -result {1 1 1 1 1 1}

cleanupTests
