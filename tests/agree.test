# The tables' agreement check (lib/noble/agree.tcl) without ngspice: the error and its
# gross cases, the judgement (listed misses, medians just past each tolerance on each side,
# one corner failing while the others pass, refused inverse lookups), the worst and median
# picks on unequal inputs in both orders, the .op deck and its parser (garbled and missing
# output), the committed points file and its provenance (drawn from the recorded seed), the
# report. The check on the real tables and its damaged copies: flow_15_tables.test.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set N sg13_hv_nmos
set P sg13_hv_pmos

# ------------------------------------------------------------------ the error of one value

test agree-error-1 {error = table/op - 1; just inside a ratio of 1.5 either way it is not gross} -body {
    list {*}[::noble::agree::error_of 1.01 1.0] {*}[::noble::agree::error_of 1.4999 1.0] {*}[::noble::agree::error_of [expr {1.0 / 1.4999}] 1.0] \
        {*}[::noble::agree::error_of -0.98 -1.0]
} -match float -result [list 0.01 0 0.4999 0 [expr {1.0 / 1.4999 - 1.0}] 0 -0.02 0 abs 1e-12]

test agree-error-2 {a ratio of 1.5 or more either way (a factor of 2 too), a sign or a zero is gross} -body {
    lmap {t o} [list 1.5 1.0 [expr {1.0 / 1.5}] 1.0 2.0 1.0 0.5 1.0 1e5 1.0 1e-5 1.0 -1.0 1.0 1.0 -1.0 0 1.0 1.0 0] { lindex [::noble::agree::error_of $t $o] 1 }
} -result {1 1 1 1 1 1 1 1 1 1}

test agree-error-3 {a refused lookup has an unbounded error and is not gross; a non-number is an error} -body {
    lassign [::noble::agree::error_of {refused {above the peak}} 1.0] e g
    list [expr {$e >= $::noble::agree::refused}] $g [::noble::agree::pct $e] \
        [catch {::noble::agree::error_of abc 1.0} m] $m [catch {::noble::agree::error_of 1.0 nan} m2]
} -match glob -result {1 0 refused 1 {*not a number*} 1}

# ------------------------------------------------------------------ the judgement
# Synthetic points: K points per device and corner; the op values are 1 for every quantity
# and the table values the op values times a factor (1 unless a case sets one).
proc ag_points {k} {
    set pts {}
    foreach c {tt ss ff} {
        foreach d [list $::N $::P] {
            for {set i 1} {$i <= $k} {incr i} {
                lappend pts [dict create id ${c}_[string index $d 8]$i device $d corner $c L 1e-6 vgs 0.81 vds 1.2 vsb 0.3 branch above]
            }
        }
    }
    return $pts
}
proc ag_op {pts} {
    set op [dict create]
    foreach p $pts { dict set op [dict get $p id] [dict create id_w 1.0 gm_id 1.0 cgg_w 1.0 gds_id 1.0 sid_w 1.0 vth 0.6] }
    return $op
}
# Table values: FACTORS is a list of {id-glob quantity factor} applied in order.
proc ag_tab {pts factors} {
    set tab [dict create]
    foreach p $pts {
        set id [dict get $p id]
        set v [dict create]
        foreach q $::noble::agree::mos_quantities {
            set f 1.0
            foreach x $factors {
                lassign $x pat qq ff
                if {[string match $pat $id] && $qq eq $q} { set f $ff }
            }
            dict set v $q [expr {$f eq "refused" ? [list refused "above the peak"] : $f * 1.0}]
        }
        dict set tab $id $v
    }
    return $tab
}
proc ag_judge {factors {k 3}} {
    set pts [ag_points $k]
    return [::noble::agree::judge $pts [ag_op $pts] [ag_tab $pts $factors]]
}

test agree-judge-1 {exact tables pass with every median zero} -body {
    set r [ag_judge {}]
    list [dict get $r verdict] [dict get $r reasons] [dict get $r summary tt id_w median] [dict get $r summary ff id_w_by_gm_id n]
} -result {pass {} 0.0 6}

test agree-judge-2 {one point past its tolerance is a listed miss; the check passes} -body {
    set r [ag_judge {{tt_n1 id_w 1.0201}}]
    list [dict get $r verdict] [lindex [lsearch -inline -index 0 [lsearch -all -inline -index 3 [dict get $r rows] id_w] tt_n1] 7] \
        [format %.4f [dict get $r summary tt id_w max]] [dict get $r summary tt id_w worst_id]
} -result {pass miss 0.0201 tt_n1}

# Just past and just inside each tolerance, on each side, for every quantity: every point of
# one corner off by the factor (the other corners exact).
foreach {q tol} {id_w 0.02 gm_id 0.02 cgg_w 0.02 gds_id 0.10 sid_w 0.10 id_w_by_gm_id 0.03} {
    set k 0
    foreach {side f want} [list high [expr {1 + $tol * 1.005}] fail low [expr {1 - $tol * 1.005}] fail \
                                 high-inside [expr {1 + $tol * 0.995}] pass low-inside [expr {1 - $tol * 0.995}] pass] {
        test agree-median-$q-$side "$q: every ss point off by $f: $want" -body {
            set r [ag_judge [list [list ss_* $q $f]]]
            list [dict get $r verdict] [llength [dict get $r reasons]] [string match "*of $q at ss*" [dict get $r reasons]]
        } -result [expr {$want eq "fail" ? "fail 1 1" : "pass 0 0"}]
    }
}

test agree-median-one-corner {one corner's median past (ff sid_w) while the rest pass: fails naming ff only} -body {
    set r [ag_judge {{ff_* sid_w 1.1011} {tt_* sid_w 1.099} {ss_* sid_w 0.901}}]
    list [dict get $r verdict] [dict get $r reasons]
} -match glob -result {fail {{median |error| of sid_w at ff is 10.110%, over its tolerance 10.000%}}}

test agree-median-minority {a minority of points far off leaves the median inside: pass, listed misses} -body {
    set r [ag_judge {{tt_n1 gds_id 1.3} {tt_p1 gds_id 0.8}}]
    list [dict get $r verdict] [llength [lsearch -all -index 7 [dict get $r rows] miss]]
} -result {pass 2}

foreach {n factors what} {
    1 {{ss_p2 cgg_w 2.0}}      {a column at twice the op value}
    2 {{ss_p2 cgg_w 0.5}}      {a column at half the op value}
    3 {{tt_n3 gm_id -1.0}}     {a sign flipped}
    4 {{ff_n1 id_w 1e5}}       {per width against total (W 10 um)}
    5 {{ff_n1 id_w_by_gm_id 2.5}} {an inverse lookup at 2.5 times}
} {
    test agree-gross-$n "a single gross error fails the check: $what" -body {
        set r [ag_judge $factors]
        list [dict get $r verdict] [llength [dict get $r reasons]] [string match "gross error at *" [lindex [dict get $r reasons] 0]] \
            [llength [lsearch -all -index 7 [dict get $r rows] gross]]
    } -result {fail 1 1 1}
}

test agree-refused-1 {a refused inverse lookup is a listed miss, printed as refused} -body {
    set r [ag_judge {{tt_p1 id_w_by_gm_id refused}}]
    set row [lsearch -inline -index 0 [lsearch -all -inline -index 3 [dict get $r rows] id_w_by_gm_id] tt_p1]
    list [dict get $r verdict] [lindex $row 7] [::noble::agree::pct [dict get $r summary tt id_w_by_gm_id max]]
} -result {pass miss refused}

test agree-refused-2 {most inverse lookups of a corner refused: its median fails} -body {
    set r [ag_judge {{ss_* id_w_by_gm_id refused}}]
    list [dict get $r verdict] [dict get $r reasons]
} -match glob -result {fail {{median |error| of id_w_by_gm_id at ss is refused*}}}

test agree-missing-1 {a point without its .op result or table values is an error, not a skip} -body {
    set pts [ag_points 1]
    set op [ag_op $pts]
    dict unset op ss_p1
    set tab [ag_tab $pts {}]
    list [catch {::noble::agree::judge $pts $op $tab} a] $a \
         [catch {::noble::agree::judge $pts [ag_op $pts] [dict remove $tab ff_n1]} b] $b
} -match glob -result {1 {*no .op result for point ss_p1*} 1 {*no table values for point ff_n1*}}

test agree-pick-1 {the max and its point, the median, on unequal errors in both orders} -body {
    set out {}
    foreach order {{1.005 1.02 1.001} {1.001 1.02 1.005} {1.02 1.005 1.001}} {
        set f {}
        set i 1
        foreach x $order { lappend f [list tt_n$i gds_id $x]; incr i }
        set r [ag_judge $f]
        set s [dict get $r summary tt gds_id]
        # The three nmos points carry the errors; the three pmos points are exact.
        lappend out [format %.4f [dict get $s max]] [dict get $s worst_id] [format %.4f [dict get $s median]]
    }
    set out
} -result {0.0200 tt_n2 0.0005 0.0200 tt_n2 0.0005 0.0200 tt_n1 0.0005}

test agree-cmim-1 {cap_cmim rows: a miss past 2 %, gross at twice} -body {
    set pts [ag_points 1]
    set cm [list [dict create id cmim_typ_0 corner typ w 25e-6 l 15e-6 table 1.021 op 1.0] \
                 [dict create id cmim_wcs_0 corner wcs w 25e-6 l 15e-6 table 1.0 op 1.0]]
    set r1 [::noble::agree::judge $pts [ag_op $pts] [ag_tab $pts {}] $cm]
    lset cm 1 [dict create id cmim_wcs_0 corner wcs w 25e-6 l 15e-6 table 2.0 op 1.0]
    set r2 [::noble::agree::judge $pts [ag_op $pts] [ag_tab $pts {}] $cm]
    list [dict get $r1 verdict] [dict get $r1 reasons] [dict get $r2 verdict] [llength [dict get $r2 reasons]]
} -match glob -result {fail {{median |error| of c_cmim at typ is 2.100%*}} fail 3}

# ------------------------------------------------------------------ the .op deck and its output

test agree-deck-1 {the .op deck: the corner pair, the reference device at the point's L, pmos signs} -body {
    set p [dict create id ss_p01 device $P corner ss L 1.37e-06 vgs 0.8123 vds 1.5 vsb 0.3 branch above]
    set d [::noble::agree::op_deck $p]
    list [regexp {\.lib cornerMOShv\.lib mos_ss\n\.lib cornerCAP\.lib cap_wcs} $d] \
        [regexp {XM1 d g 0 b sg13_hv_pmos w=10e-6 l=1.37e-06 ng=2 m=1} $d] \
        [regexp {Vgs g 0 -0.8123\nVds d 0 -1.5\nVbs b 0 0.3} $d] [regexp -all {echo "noble: op0_} $d] \
        [regexp {\$&@n\.xm1\.nsg13_hv_pmos\[lp_cgbov\]} $d] [regexp -all {\nop\n} $d]
} -result {1 1 1 9 1 1}

test agree-deck-2 {the draw's deck adds an operating point 5 mV higher in VGS} -body {
    set p [dict create id c0001 device $N corner tt L 1e-06 vgs 0.8 vds 1.5 vsb 0 branch above]
    set d [::noble::agree::op_deck $p {0.005}]
    list [regexp {alter Vgs 0.805} $d] [regexp -all {\nop\n} $d] [regexp -all {echo "noble: op1_} $d]
} -result {1 2 9}

test agree-deck-3 {the cap_cmim deck: each size current-driven, its capacitance from the admittance} -body {
    set d [::noble::agree::cmim_deck wcs]
    list [regexp {\.lib cornerCAP\.lib cap_wcs} $d] [regexp -all {\nI\d 0 n\d dc 0 ac 1\n} $d] \
        [regexp {XC0 n0 0 cap_cmim w=25e-6 l=15e-6} $d] [regexp {XC1 n1 0 cap_cmim w=7e-6 l=30e-6} $d] \
        [regexp -all {imag\(1/v\(n\d\)\)/\(2\*pi\*100e3\)} $d]
} -result {1 2 1 1 2}

set ::ag_out {noble: op0_ids 6.264E-06
noble: op0_gm 1.2E-04
noble: op0_gds 3.1E-07
noble: op0_cgg 2.0E-14
noble: op0_cgsol 3.0E-15
noble: op0_cgdol 3.0E-15
noble: op0_lp_cgbov 1.0E-15
noble: op0_sid 1.0E-24
noble: op0_vth 0.61
}

test agree-parse-1 {per-width and ratio quantities from the vectors: hand values} -body {
    set q [::noble::agree::op_parse $::ag_out]
    lmap k {id_w gm_id gds_id cgg_w sid_w vth} { dict get $q $k }
} -match float -result [list [expr {6.264e-6 / 1e-5}] [expr {1.2e-4 / 6.264e-6}] [expr {3.1e-7 / 6.264e-6}] \
    [expr {2.7e-14 / 1e-5}] [expr {1e-24 / 1e-5}] 0.61 rel 1e-9]

test agree-parse-2 {garbled or missing .op output fails} -body {
    list [catch {::noble::agree::op_parse [string map {6.264E-06 abc} $::ag_out]} a] $a \
         [catch {::noble::agree::op_parse [string map {{noble: op0_sid 1.0E-24} {}} $::ag_out]} b] $b \
         [catch {::noble::agree::op_parse ""} c] $c \
         [catch {::noble::agree::op_parse [string map {6.264E-06 0} $::ag_out]} d] $d
} -match glob -result {1 {*figure op0_ids is not a number: abc*} 1 {*figure op0_sid missing*} 1 {*missing*} 1 {*drain current is zero*}}

test agree-read-1 {op_read: a missing output of one point fails naming it} -body {
    set d [::noble::env::fresh_dir [::noble::env::build test-agree read]]
    set pts [lrange [ag_points 1] 0 1]
    file mkdir [file join $d tt_n1]
    ::noble::env::spit [file join $d tt_n1 ngspice.log] $::ag_out
    list [dict get [::noble::agree::op_read [lrange $pts 0 0] $d] tt_n1 vth] [catch {::noble::agree::op_read $pts $d} m] $m
} -match glob -result {0.61 1 {*.op output of tt_p1 is missing*}}

# ------------------------------------------------------------------ the points file

test agree-points-1 {the committed points: 30 per device and corner, in the ranges, off the VGS grid} -body {
    set pts [::noble::agree::read_points [::noble::agree::points_file]]
    set n [dict create]
    set bad {}
    set offL 0
    foreach p $pts {
        dict with p {}
        dict incr n "$device $corner"
        set Ls [dict get [::noble::tables::grid short] L $device]
        if {$L < [lindex $Ls 0] * (1 - 1e-9) || $L > [lindex $Ls end] * (1 + 1e-9)} { lappend bad "$id L" }
        if {[lsearch -real $Ls $L] < 0} { incr offL }
        if {$vds < 0.2 || $vds > 3.0 || $vsb < 0 || $vsb > 1.4} { lappend bad "$id vds/vsb" }
        set off [expr {fmod($vgs, 0.025)}]
        if {min($off, 0.025 - $off) < 0.002 - 1e-9} { lappend bad "$id vgs on the grid" }
    }
    list [llength $pts] [lsort -unique [dict values $n]] [dict size $n] $bad [expr {$offL > [llength $pts] / 2}]
} -result {180 30 6 {} 1}

test agree-points-2 {the committed points come from the recorded seed: each is a candidate of its round, in order} -body {
    set f [::noble::agree::points_file]
    set pts [::noble::agree::read_points $f]
    regexp -line {^seed (\d+)$} [::noble::env::slurp $f] -> seed
    regexp {\-\-n (\d+)} [::noble::env::slurp $f] -> n
    expr {srand($seed)}
    set missing {}
    foreach corner {tt ss ff} {
        foreach dev [list $::N $::P] {
            set want [lmap p $pts {
                if {[dict get $p device] ne $dev || [dict get $p corner] ne $corner} continue
                list [dict get $p L] [dict get $p vgs] [dict get $p vds] [dict get $p vsb]
            }]
            set i 0
            for {set round 0} {$i < [llength $want] && $round < 20} {incr round} {
                foreach c [::noble::agree::candidates $dev $corner short [expr {4 * $n}]] {
                    if {$i < [llength $want] && [list [dict get $c L] [dict get $c vgs] [dict get $c vds] [dict get $c vsb]] eq [lindex $want $i]} { incr i }
                }
            }
            if {$i < [llength $want]} { lappend missing "$dev $corner: [lindex $want $i]" }
        }
    }
    set missing
} -result {}

foreach {n text pattern} {
    1 {columns id device corner L vgs vds vsb branch
tt_n01 sg13_hv_nmos tt 1e-6 0.81 1.2 0.3 sideways} {*branch 'sideways'*}
    2 {tt_n01 sg13_hv_nmos tt 1e-6 0.81 1.2 0.3 above} {*a point before the line 'columns*}
    3 {columns id device corner L vgs vds vsb branch
tt_n01 sg13_hv_nmos tt 1e-6 0.81 1.2 above} {*not 8 fields*}
    4 {columns id device corner L vgs vds vsb branch
tt_n01 sg13_hv_nmos tt 1e-6 abc 1.2 0.3 above} {*vgs 'abc' is not a number*}
    5 {columns id device corner L vgs vds vsb branch
tt_n01 nokit_nmos tt 1e-6 0.81 1.2 0.3 above} {*unknown device 'nokit_nmos'*}
    6 {columns id device corner L vgs vds vsb branch
tt_n01 sg13_hv_nmos tt 1e-6 0.81 1.2 0.3 above
tt_n01 sg13_hv_nmos ss 1e-6 0.81 1.2 0.3 above} {*point tt_n01 given twice*}
    7 {# nothing} {*holds no points*}
} {
    test agree-points-garbled-$n "a garbled points file fails" -body {
        set f [::noble::env::build test-agree points$n.txt]
        ::noble::env::spit $f $text\n
        ::noble::agree::read_points $f
    } -returnCodes error -match glob -result $pattern
}

test agree-points-missing {a missing points file fails} -body {
    ::noble::agree::read_points [::noble::env::build test-agree none.txt]
} -returnCodes error -match glob -result {*agreement points*are missing*}

# ------------------------------------------------------------------ the report and the CLI

test agree-report-1 {the report: verdict, one row per corner and quantity, the misses with their figures} -body {
    set r [ag_judge {{tt_n1 id_w 1.0201} {ss_p2 cgg_w 2.0}}]
    set t [::noble::agree::report $r short /x/tests/cases/tables/agreement/points.txt "`noble-settle agree` (test)"]
    list [regexp {Verdict: \*\*fail\*\*} $t] [regexp -all -line {^\| (tt|ss|ff) \| } $t] \
        [regexp {\| tt_n1 \| sg13_hv_nmos \| tt \| id_w \| 1.0201 \| 1 \| 2.010% \| miss \|} $t] \
        [regexp {\| ss_p2 \| sg13_hv_pmos \| ss \| cgg_w \| 2 \| 1 \| 100.000% \| gross \|} $t] [regexp {Made by `noble-settle agree` \(test\)} $t]
} -result {1 18 1 1 1}

test agree-cli-1 {the CLI refuses an unknown option, a grid of another kind and a bad seed} -body {
    list [catch {::noble::cli::agree --fast 1} a] $a [catch {::noble::cli::agree --grid nokit} b] $b \
        [catch {::noble::cli::agree --draw x} c] $c
} -match glob -result {1 {*unknown '--fast'*} 1 {*unknown table grid 'nokit'*} 1 {*integer seed*}}

cleanupTests
