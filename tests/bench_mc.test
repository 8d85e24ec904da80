# The runner's Monte Carlo of the sets form (lib/noble/bench.tcl, set_rows): the rows and
# statistics of each set from made-up runs (no ngspice), the offset prediction vos_op + inj,
# the interval of sigma on known numbers, and the worst common mode with its seed in both
# orders; and amp4's Monte Carlo bench as netlisted (the deck the runner seeds).
source [file join [file dirname [info script]] common.tcl]
file mkdir [::noble::env::build tests bench_mc]
::tcltest::configure -tmpdir [::noble::env::build tests bench_mc]

# view pre alone (the spec's view ota, the amplifier around the extracted OTA, is not run here)
set amp [dict replace [::noble::spec::load [file join $::root_dir blocks amp4 amp4.spec]] views {pre}]
lassign [::noble::bench::analyses $amp] cb mb req

# Made-up runs of every set: {analysis label seed dir figures set}. Offsets of set S at seed k
# from OFFS (k = 0..19), vos_op = offset - MISS (and the five more draws vos_d1 .. vos_d5 the
# same), the nominal runs' vos_out NOMOUT, vos_op 0.
proc fake_done {offs miss cms {nomout 2e-5}} {
    set done {}
    foreach set {tt_mc ss_mc ff_mc} {
        lappend done [list mc $set-nom "" /x [dict create vos_out $nomout cm_out 0.003 vos_op 0.0 vos_prev $nomout cm_prev 0.003 \
            vos_d1 0.0 vos_d2 0.0 vos_d3 0.0 vos_d4 0.0 vos_d5 0.0] $set]
        foreach s [::noble::spec::mc_seeds $::amp short] o $offs m $miss c $cms {
            set op [expr {$o - $m}]
            lappend done [list mc $set-$s $s /x [dict create vos_out $o cm_out $c vos_op $op vos_prev $o cm_prev $c \
                vos_d1 $op vos_d2 $op vos_d3 $op vos_d4 $op vos_d5 $op] $set]
        }
    }
    return $done
}
proc alt {a n} { set out {}; for {set i 0} {$i < $n} {incr i} { lappend out [expr {$i % 2 ? $a : -$a}] }; return $out }

test bench-mc-rows "each set writes its form, nominal figures and charge step, then one group a run in seed order, then its statistics" -body {
    set r [::noble::bench::set_rows $amp [fake_done [alt 1e-3 20] [lrepeat 20 1e-5] [lrepeat 20 0.004]] $mb $req short]
    set rows [dict get $r rows]
    set tt [lsearch -all -inline -exact -index 0 $rows tt_mc]
    list [lrange $tt 0 4] [lrange $tt 5 17] [llength [::noble::spec::values $rows ss_mc offset]] \
        [::noble::spec::values $rows ff_mc offset_seed] [lmap x [lrange $tt end-8 end] {lindex $x 1}]
} -result {{{tt_mc mc_long 0} {tt_mc offset_nom 2e-5} {tt_mc vos_op_nom 0.0} {tt_mc cm_nom 0.003} {tt_mc offset_inj 2e-5}} {{tt_mc offset_seed 11} {tt_mc offset -0.001} {tt_mc offset_pred -0.00099} {tt_mc cm_out 0.004} {tt_mc vos_op -0.00101} {tt_mc vos_prev -0.001} {tt_mc cm_prev 0.004} {tt_mc vos_d1 -0.00101} {tt_mc vos_d2 -0.00101} {tt_mc vos_d3 -0.00101} {tt_mc vos_d4 -0.00101} {tt_mc vos_d5 -0.00101} {tt_mc offset_seed 12}} 20 {11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30} {offset_mean offset_sigma offset_3sigma offset_m3s offset_sigma_lo offset_sigma_hi offset_pred_err cm_worst cm_worst_seed}}

test bench-mc-pred "offset_pred = vos_op of the run + inj, inj = vos_out - vos_op of the set's nominal run" -body {
    set r [::noble::bench::set_rows $amp [fake_done [alt 1e-3 20] [lrepeat 20 1e-5] [lrepeat 20 0.004] 3e-5] $mb $req short]
    set rows [dict get $r rows]
    list [::noble::spec::value $rows ss_mc offset_inj] [lindex [::noble::spec::values $rows ss_mc offset_pred] 0] \
        [dict get $r mc ss_mc pred_err]
} -match float -result {3e-5 -0.00098 2e-5 rel 1e-9}

test bench-mc-stats "the statistics on known numbers: +/-1 mV alternating, 20 runs: mean 0, sigma sqrt(20/19) mV, its 95 % interval from chi-square (19 dof: 8.907, 32.852)" -body {
    set r [::noble::bench::set_rows $amp [fake_done [alt 1e-3 20] [lrepeat 20 0] [lrepeat 20 0.004]] $mb $req short]
    set s [dict get $r mc tt_mc]
    set sig [expr {1e-3 * sqrt(20.0/19.0)}]
    set want [list 0.0 $sig [expr {3*$sig}] [expr {3*$sig}] [expr {$sig*sqrt(19/32.852)}] [expr {$sig*sqrt(19/8.907)}] 20]
    set got [lmap k {mean sigma three_sigma mean_3sigma sigma_lo sigma_hi n} {dict get $s $k}]
    list [lmap a $got b $want {::noble::match::close $a $b 2e-4 1e-15}] \
         [::noble::match::close [::noble::spec::value [dict get $r rows] ff_mc offset_sigma_hi] [expr {$sig*sqrt(19/8.907)}] 2e-4]
} -result {{1 1 1 1 1 1 1} 1}

test bench-mc-mean3s "a negative mean: |mean| + 3 sigma, not mean + 3 sigma" -body {
    set offs [lmap x [alt 1e-3 20] {expr {$x - 2e-3}}]
    set r [::noble::bench::set_rows $amp [fake_done $offs [lrepeat 20 0] [lrepeat 20 0.004]] $mb $req short]
    dict get $r mc ss_mc mean_3sigma
} -match float -result [list [expr {2e-3 + 3e-3*sqrt(20.0/19.0)}] rel 1e-9]

test bench-mc-cm-worst "the worst common mode is the run of the greatest magnitude with its seed, in both orders" -body {
    set c1 [lrepeat 20 0.001]
    set c2 $c1
    lset c1 3 -0.0205; lset c1 4 0.0204
    lset c2 3 0.0204; lset c2 4 -0.0205
    set r1 [::noble::bench::set_rows $amp [fake_done [alt 1e-3 20] [lrepeat 20 0] $c1] $mb $req short]
    set r2 [::noble::bench::set_rows $amp [fake_done [alt 1e-3 20] [lrepeat 20 0] $c2] $mb $req short]
    list [dict get $r1 mc tt_mc cm_worst] [dict get $r1 mc tt_mc cm_worst_seed] [dict get $r2 mc tt_mc cm_worst] [dict get $r2 mc tt_mc cm_worst_seed]
} -result {-0.0205 14 -0.0205 15}

test bench-mc-long "the long form writes mc_long 1" -body {
    set r [::noble::bench::set_rows $amp [fake_done [alt 1e-3 20] [lrepeat 20 0] [lrepeat 20 0.004]] $mb $req long]
    ::noble::spec::value [dict get $r rows] ff_mc mc_long
} -result 1

test bench-mc-bad "benches that do not print vos_out, cm_out and vos_op: an error" -body {
    set d [fake_done [alt 1e-3 20] [lrepeat 20 0] [lrepeat 20 0.004]]
    list [catch {::noble::bench::set_rows $amp $d $mb [dict create mc {vos_out cm_out}] short} m2] [string match "*must print*" $m2]
} -result {1 1}

# A run that failed is not in DONE (the runner lists it in failed.txt): the other sets keep all
# their rows, the set that lost a run keeps the runs that ended and writes no statistics, so that
# its rows are missing in the verdict (never a pass); a set without its nominal run writes none.
test bench-mc-failed-run "seed 15 of ss_mc failed: ss_mc keeps 19 runs and no statistics, tt_mc and ff_mc are whole; the verdict has ss_mc MISSING, the others judged" -body {
    set d [lsearch -all -inline -not -regexp [fake_done [alt 1e-3 20] [lrepeat 20 1e-5] [lrepeat 20 0.004]] {^mc ss_mc-15 }]
    set r [::noble::bench::set_rows $amp $d $mb $req short]
    set rows [dict get $r rows]
    set v [::noble::spec::verdict $amp [dict create pre [dict create measured $rows predicted {}]]]
    set off [lmap x $v {expr {[dict get $x row] eq "offset" ? "[dict get $x corner] [dict get $x verdict]" : [continue]}}]
    list [llength [::noble::spec::values $rows ss_mc offset]] [llength [::noble::spec::values $rows ss_mc offset_mean]] \
         [llength [::noble::spec::values $rows tt_mc offset_mean]] [dict keys [dict get $r mc]] $off
} -result {19 0 1 {tt_mc ff_mc} {{tt_mc pass} {ss_mc MISSING} {ff_mc pass}}}
test bench-mc-failed-nominal "ff_mc's nominal run failed: no row of ff_mc (its rows MISSING), the other sets whole" -body {
    set d [lsearch -all -inline -not -regexp [fake_done [alt 1e-3 20] [lrepeat 20 0] [lrepeat 20 0.004]] {^mc ff_mc-nom }]
    set r [::noble::bench::set_rows $amp $d $mb $req short]
    list [llength [lsearch -all -exact -index 0 [dict get $r rows] ff_mc]] [dict keys [dict get $r mc]]
} -result {0 {tt_mc ss_mc}}

test bench-mc-runner-args "the runner refuses --mc-only without a Monte Carlo or with --corners, and a bad form" -body {
    list [catch {::noble::bench::run amp4 pre {} 0 short 1} m1] [string match "*--mc-only*" $m1] \
         [catch {::noble::bench::run amp4 pre {tt_typ} 1 short 1} m2] [string match "*--corners*" $m2] \
         [catch {::noble::bench::run amp4 pre {} 1 medium 0} m3] [string match "*short or long*" $m3] \
         [catch {::noble::cli::bench amp4 --view pre --no-mc --mc-only} m4] [string match "*exclude*" $m4]
} -result {1 1 1 1 1 1 1 1}

# ------------------------------------------------------------------ amp4's Monte Carlo bench

test bench-mc-deck "amp4_tb-mc netlists with the declared pins, zero input, one literal setseed then reset, op before tran, and the figures of the spec" -setup {
    set d [makeDirectory mcdeck]
} -body {
    set text [::noble::env::slurp [::noble::xschem::netlist [::noble::bench::schematic amp4 mc] $d]]
    set lines [lmap l [split $text \n] {string trim $l}]
    set at [lmap w {{setseed 11} reset op} {lsearch -exact $lines $w}]
    lappend at [lsearch -regexp $lines {^tran }]
    set echoes [lmap l [lsearch -all -inline -regexp $lines {^echo noble: }] {lindex $l 2}]
    list [expr {[::noble::bench::subckt_pins $text amp4] eq [dict get $amp pins]}] \
        [regexp -line {^Vinp vinp vcm 0$} $text] [regexp -line {^Vinn vcm vinn 0$} $text] \
        [llength [regexp -all -line -inline {^\s*setseed\s+\d+\s*$} $text]] \
        [expr {[lindex $at 0] >= 0 && [lindex $at 0] < [lindex $at 1] && [lindex $at 1] < [lindex $at 2] && [lindex $at 2] < [lindex $at 3]}] \
        [regexp -line {^\.ic } $text] $echoes [dict get $req mc] \
        [regexp -line {^setseed 23$} [::noble::bench::set_seed $text 23]]
} -cleanup { removeDirectory mcdeck } -result {1 1 1 1 1 0 {vos_out cm_out vos_op vos_prev cm_prev vos_d1 vos_d2 vos_d3 vos_d4 vos_d5} {vos_out cm_out vos_op vos_prev cm_prev vos_d1 vos_d2 vos_d3 vos_d4 vos_d5} 1}

# Every clocked bench of the amplifier starts from the operating point of the pair that runs:
# the CMFB node held at the SC CMFB's DC relation (Ecmop through Scmop) until the first clock
# edge, no .ic of another pair's value, and no starting value in PARAMS.
test bench-amp4-op-start "the gain, supply, tau, settle and Monte Carlo benches: Ecmop and Scmop on the CMFB node, opened by the first edge; no .ic; PARAMS without vcmfb0" -setup {
    set d [makeDirectory opstart]
} -body {
    set out {}
    foreach a {gain supply tau settle mc} {
        set text [::noble::env::slurp [::noble::xschem::netlist [::noble::bench::schematic amp4 $a] $d]]
        lappend out [list $a [regexp -line {^Scmop xdut\.xota\.cmfb cmop cmctl 0 swcmop$} $text] \
            [regexp -line {^Vcmctl cmctl 0 PWL\(0 1 \{?tedge\}? 0\)$} $text] [regexp -line {^\.ic } $text] \
            [string match *vcmfb0* [::noble::xschem::getprop [::noble::bench::schematic amp4 $a] PARAMS value]]]
    }
    set out
} -cleanup { removeDirectory opstart } -result {{gain 1 1 0 0} {supply 1 1 0 0} {tau 1 1 0 0} {settle 1 1 0 0} {mc 1 1 0 0}}

test bench-mc-same-params "amp4_tb-mc holds the PARAMS and Ibias of the other benches (the sizing writes them into every bench)" -body {
    set g [::noble::bench::schematic amp4 gain]
    set m [::noble::bench::schematic amp4 mc]
    list [expr {[::noble::xschem::getprop $g PARAMS value] eq [::noble::xschem::getprop $m PARAMS value]}] \
         [expr {[::noble::xschem::getprop $g Ibias value] eq [::noble::xschem::getprop $m Ibias value]}]
} -result {1 1}

test bench-mc-corner-lib "a set's run folder gets the set's mismatch sections; its nominal run the plain pair" -body {
    set s [dict get $amp mc sets ss_mc]
    set nom [dict get $amp corners [dict get $s nominal]]
    list [::noble::bench::corner_lib ss_mc-11 [dict get $s mos] [dict get $s cap]] \
         [::noble::bench::corner_lib "ss_wcs (nominal of ss_mc)" [dict get $nom mos] [dict get $nom cap] long]
} -result [list "* corner ss_mc-11, written by noble-settle bench\n.lib cornerMOShv.lib mos_ss_mismatch\n.lib cornerCAP.lib cap_wcs_mismatch\n.param tb_steps=2500\n" \
    "* corner ss_wcs (nominal of ss_mc), written by noble-settle bench\n.lib cornerMOShv.lib mos_ss\n.lib cornerCAP.lib cap_wcs\n.param tb_steps=10000\n"]

cleanupTests
