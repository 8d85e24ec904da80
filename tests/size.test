# Sizing of the spine (ota5t_sampler). Most tests run on the stub tables of
# tests/cases/size/stub_tables.tcl (an analytic model, grid "stub"); the last ones run on the
# real short tables of the build folder (built here when they are missing).
source [file join [file dirname [info script]] common.tcl]
source [case_path size stub_tables.tcl]

set ::stubreq [case_path size stub.req]
set ::scratch [::noble::env::build test-size]
file delete -force $::scratch
file mkdir $::scratch

# A request file from the stub request with keys replaced (MAP is key value ...).
proc req_with {name map} {
    set text [::noble::env::slurp $::stubreq]
    foreach {k v} $map {
        if {![regsub -line "^$k\\s+.*\$" $text "$k $v" text]} { error "no key $k in the stub request" }
    }
    return [::noble::env::spit [file join $::scratch $name.req] $text]
}

proc stub_size {file} {
    ::stub::install
    try {
        return [::noble::size::size [::noble::request::load $file]]
    } finally {
        ::stub::remove
    }
}

# The reference sizing on the stub.
set ::ref [stub_size $::stubreq]
set ::refW [dict get $::ref chosen W]
set ::refL [dict get $::ref chosen L]
set ::refG [dict get $::ref chosen gmid]

# --- helpers --------------------------------------------------------------------------------
test size-si-1 {SPICE notation of numbers} -body {
    lmap v {1e-12 5e-07 2e6 3.3 1.65 1e-8 0.001 12.5e-6} { ::noble::size::si $v }
} -result {1p 500n 2meg 3.3 1.65 10n 1m 12.5u}

test size-fingers-1 {fingers: 16.7 um in fingers of at most 10 um on a 10 nm grid} -body {
    # ceil(16.7/10) = 2 fingers of 8.35 um
    ::noble::size::fingers 16.7e-6 10e-6 10e-9
} -match float -result {16.7e-6 2 8.35e-6 rel 1e-9}

test size-fingers-2 {fingers round the finger width up to the grid; 10 um is one finger} -body {
    # 16.701/2 = 8.3505 -> 8.36 um, total 16.72 um; 10 um -> 1 finger
    concat [::noble::size::fingers 16.701e-6 10e-6 10e-9] [::noble::size::fingers 10e-6 10e-6 10e-9]
} -match float -result {16.72e-6 2 8.36e-6 10e-6 1 10e-6 rel 1e-9}

# --- the figures of one operating point -------------------------------------------------------
set ::op0 {gm 1e-4 gds2 1e-15 gds4 1e-15 gm3 1e-5 cin 0 cgd2 0 cl_eff 1e-12 ch 1e-12 c_n1 1e-14
           itail 1e-5 ibias 0 sin2 1e-24 ron1 1e3 qs2 0 t_amp 239e-9 settling 1e-3 v_step 0.5}

test size-fig-1 {tau 10 ns; the doublet at wp2 = 10 wu speeds the dominant pole by 1.059235} -body {
    # tau = 1p/100u = 10 ns, wu = 1e8; wp2 = gm3/c_n1 = 1e9: b = 1.05, b^2 - 0.4 = 0.7025,
    # sqrt = 0.838153, s1 = 1e9 (1.05 - 0.838153)/2 = 1.059235e8; A0 = 5e10: tau_2p = 9.44077 ns
    set f [::noble::size::figures_of $::op0]
    list [dict get $f tau] [dict get $f tau_2p]
} -match float -result {10e-9 9.44077e-9 rel 1e-5}

test size-fig-2 {tau_2p -> tau when the mirror pole is far and A0 large; finite A0 speeds it by 1 + 1/(beta A0)} -body {
    # gm3/c_n1 = 1e14: tau_2p = tau = 10 ns; with gds2 + gds4 = 1e-6 (A0 = 100, beta = 1): 10/1.01 = 9.90099 ns
    set f1 [::noble::size::figures_of [dict replace $::op0 gm3 1e0]]
    set f2 [::noble::size::figures_of [dict replace $::op0 gm3 1e0 gds2 0.5e-6 gds4 0.5e-6]]
    list [dict get $f1 tau_2p] [dict get $f2 tau_2p] [dict get $f2 a0]
} -match float -result {10e-9 9.90099e-9 100 rel 1e-5}

test size-fig-3 {slewing, settling error and kT/C of one point, worked out in the comments} -body {
    # C_out = 1p; slew = 10u/1p = 1e7 V/s; t_slew = 0.5/1e7 = 50 ns; settle_err = exp(-(239-50)/10) = exp(-18.9) = e^-19 e^0.1 = 5.6028e-9 * 1.10517 = 6.1921e-9
    set f [::noble::size::figures_of $::op0]
    list [dict get $f slew] [dict get $f t_slew] [dict get $f settle_err] [dict get $f ktc_noise]
} -match float -result {1e7 50e-9 6.1921e-9 64.37405e-6 rel 1e-4}

# --- sizing on the stub ---------------------------------------------------------------------
test size-stub-1 {the stub sizing meets the timing with the margin and is inside the W range} -body {
    set f [dict get $::ref chosen f]
    set req [::noble::request::load $::stubreq]
    set t_amp [expr {0.5 / 2e6 - 10e-9 - 1e-9}]
    # t_slew + ln(1000) tau / 0.8 <= t_amp
    list [expr {[dict get $f t_slew] + log(1000.0) * [dict get $f tau] / 0.8 <= $t_amp}] \
         [expr {$::refW > 2e-6 && $::refW < 200e-6}] [dict get $::ref chosen status]
} -result {1 1 ok}

test size-stub-2 {the bisection W is the least: 0.1 % less misses the timing} -body {
    # tau and slewing both shrink with W; just under the chosen W the requirement is missed
    set f [dict get $::ref chosen f]
    set t_amp [expr {0.5 / 2e6 - 10e-9 - 1e-9}]
    set slack [expr {$t_amp - [dict get $f t_slew] - log(1000.0) * [dict get $f tau] / 0.8}]
    expr {$slack >= 0 && $slack < 1e-3 * $t_amp}
} -result 1

test size-stub-3 {the design's tt prediction agrees with the scan figures (W rounded up, tau within 2 %)} -body {
    set a [dict get $::ref chosen f tau]
    set b [dict get $::ref predicted tt tau]
    list [::noble::match::close $a $b 0.02] [expr {$b <= $a}]
} -result {1 1}

test size-stub-4 {the chosen design has the least supply current of the scan points that meet the request} -body {
    set idds {}
    foreach r [dict get $::ref scan] {
        if {[dict get $r status] in {ok low high}} { lappend idds [dict get $r f idd] }
    }
    ::noble::match::close [::noble::pick::least $idds] [dict get $::ref chosen f idd] 1e-12
} -result 1

test size-stub-5 {Gm = gm/ID x I_D and Cin = (cgb + cgs/2) W + MS2's terminal, worked out from the stub model} -body {
    ::stub::install
    try {
        set des [dict get $::ref design]
        set f [dict get $::ref predicted tt]
        set W [dict get $des devices M1 w]
        set L [dict get $des devices M1 l]
        set id [expr {[dict get $f itail] / 2.0}]
        set vnt [dict get $f vnt]
        set p [::stub::point tt sg13_hv_nmos $L [dict get $f vgs_in] [expr {1.65 - $vnt}] $vnt]
        set cx [expr {0.5e-6 * [::stub::lookup stub tt nmos 0.45e-6 1.65 0 vgs 0 cdd_w]}]
        list [::noble::match::close [dict get $f gm] [expr {[dict get $p gm_id] * $id}] 1e-6] \
             [::noble::match::close [dict get $f cin] [expr {([dict get $p cgb_w] + 0.5 * [dict get $p cgs_w]) * $W + $cx}] 1e-6]
    } finally { ::stub::remove }
} -result {1 1}

test size-stub-6 {tau of the prediction is tau_amp of its own Gm, Cin, CH + Cgd2 and CL'} -body {
    set f [dict get $::ref predicted ss]
    set t [::noble::formulas::tau_amp [dict get $f gm] [dict get $f cin] [expr {[dict get $f ch] + [dict get $f cgd2]}] [dict get $f cl_eff]]
    ::noble::match::close $t [dict get $f tau] 1e-12
} -result 1

test size-stub-7 {the sizing is repeatable: the same request gives the same design} -body {
    set again [stub_size $::stubreq]
    expr {[dict get $again design] eq [dict get $::ref design] && [dict get $again predicted] eq [dict get $::ref predicted]}
} -result 1

# --- the W search bounds: a case just past each bound fails, one just inside passes --------
set ::one [list gmid_in "{$::refG $::refG 1}" l_in "{[::noble::size::um $::refL]}"]

test size-bound-low-fail {w_min just above the chosen W: the design sits at the lower bound} -body {
    stub_size [req_with low-fail [concat $::one [list w_min [expr {$::refW * 1.001}]]]]
} -returnCodes error -match glob -result {*lower search bound*}

test size-bound-low-pass {w_min just below the chosen W: the same design} -body {
    set r [stub_size [req_with low-pass [concat $::one [list w_min [expr {$::refW * 0.99}]]]]]
    ::noble::match::close [dict get $r chosen W] $::refW 1e-4
} -result 1

test size-bound-high-fail {w_max at the chosen W: met only at the upper bound} -body {
    stub_size [req_with high-fail [concat $::one [list w_max [expr {$::refW * 1.0003}]]]]
} -returnCodes error -match glob -result {*upper search bound*}

test size-bound-high-pass {w_max 1 % above the chosen W: the same design} -body {
    set r [stub_size [req_with high-pass [concat $::one [list w_max [expr {$::refW * 1.01}]]]]]
    ::noble::match::close [dict get $r chosen W] $::refW 1e-4
} -result 1

test size-bound-none {w_max below the needed W: no design meets the request} -body {
    stub_size [req_with none [concat $::one [list w_max [expr {$::refW * 0.9}]]]]
} -returnCodes error -match glob -result {*no scan point meets the request*}

test size-bound-default-low {the full scan with w_min far above the chosen W fails at the lower bound} -body {
    stub_size [req_with low-all [list w_min 150u w_max 400u]]
} -returnCodes error -match glob -result {*lower search bound*}

# --- the current limit -----------------------------------------------------------------------
test size-imax-fail {i_max just below the least-current design's tt current} -body {
    stub_size [req_with imax-fail [list i_max [expr {[dict get $::ref chosen f idd] * 0.999}]]]
} -returnCodes error -match glob -result {*over i_max*}

test size-imax-corner-fail {i_max between the tt current and the worst corner's: the corner check fails} -body {
    set idds [lmap c {tt ss ff} { dict get $::ref predicted $c idd }]
    set worst [::noble::pick::worst $idds max]
    set lim [expr {0.5 * ([dict get $::ref chosen f idd] + $worst)}]
    if {$lim <= [dict get $::ref chosen f idd] || $lim >= $worst} { error "the corners' currents do not bracket" }
    stub_size [req_with imax-corner [list i_max $lim]]
} -returnCodes error -match glob -result {*over i_max*}

test size-imax-pass {i_max just above the worst corner's current} -body {
    set worst [::noble::pick::worst [lmap c {tt ss ff} { dict get $::ref predicted $c idd }] max]
    set r [stub_size [req_with imax-pass [list i_max [expr {$worst * 1.001}]]]]
    ::noble::match::close [dict get $r chosen W] $::refW 1e-9
} -result 1

test size-a0-fail {a0_min above every scan point's gain: no design} -body {
    stub_size [req_with a0 [list a0_min 1e6]]
} -returnCodes error -match glob -result {*no scan point meets*}

# --- missing or garbled inputs -----------------------------------------------------------------
test size-input-missing {a missing request file is an error} -body {
    ::noble::size::run [file join $::scratch no-such.req] $::scratch
} -returnCodes error -match glob -result {*no request file*}

test size-input-garbled {a garbled number in the request is an error} -body {
    stub_size [req_with garbled [list c_h 1pp]]
} -returnCodes error -match glob -result {*c_h: not a number*}

test size-input-nokey {a request without a required key is an error} -body {
    set text [regsub -line {^c_l\s+.*$} [::noble::env::slurp $::stubreq] {}]
    stub_size [::noble::env::spit [file join $::scratch nokey.req] $text]
} -returnCodes error -match glob -result {*missing keys: c_l*}

test size-input-wrong-l {an input-pair L outside the tables' lengths is an error} -body {
    list [catch {stub_size [req_with badl [list l_in {{0.3u}}]]} a] $a [catch {stub_size [req_with badl2 [list l_in {{1u 12u}}]]} b] $b
} -match glob -result {1 {*L = 0.3u of nmos is outside the tables' lengths*} 1 {*L = 12u of nmos is outside*}}

test size-input-nokit-grid {a grid the tables do not have is an error} -body {
    stub_size [req_with nogrid [list grid nokit]]
} -returnCodes error -match glob -result {*no table grid*}

# --- writing the schematic and the benches (copies in the scratch folder) ---------------------
proc fresh_block {} {
    set b [file join $::scratch blocks spine]
    file delete -force [file join $::scratch blocks]
    file mkdir $b
    foreach f {spine.sch spine_tb-tau.sch spine_tb-idd.sch} { file copy [case_path size $f] $b }
    return $b
}

proc stub_run {reqfile blocks} {
    set saved $::env(NOBLE_BUILD)
    set ::env(NOBLE_BUILD) [file join $::scratch build]
    ::stub::install
    try {
        return [::noble::size::run $reqfile $blocks]
    } finally {
        ::stub::remove
        set ::env(NOBLE_BUILD) $saved
    }
}
if {![info exists ::env(NOBLE_BUILD)]} { set ::env(NOBLE_BUILD) [::noble::env::build] }

test size-write-1 {the sizes read back from the schematic: W total, L, ng, m of M1..M6 and the switches, w l m of CH} -body {
    set b [fresh_block]
    set r [stub_run $::stubreq [file dirname $b]]
    set sch [file join $b spine.sch]
    set bad {}
    foreach n $::noble::size::mos_instances {
        set d [dict get $r design devices $n]
        foreach {k v} [list w [dict get $d w] l [dict get $d l]] {
            set got [::noble::request::number [::noble::xschem::getprop $sch $n $k]]
            if {![::noble::match::close $got $v 1e-9]} { lappend bad "$n $k $got != $v" }
        }
        foreach k {ng m} {
            if {[::noble::xschem::getprop $sch $n $k] != [dict get $d $k]} { lappend bad "$n $k" }
        }
    }
    set side [dict get $r design ch_w]
    foreach k {w l} {
        if {![::noble::match::close [::noble::request::number [::noble::xschem::getprop $sch CH $k]] $side 1e-9]} { lappend bad "CH $k" }
    }
    set bad
} -result {}

test size-write-2 {every bench gets the bias current and the PARAMS line with the request's numbers} -body {
    set b [file join $::scratch blocks spine]
    set out {}
    foreach tb {spine_tb-tau.sch spine_tb-idd.sch} {
        lappend out [::noble::xschem::getprop [file join $b $tb] PARAMS value]
        set ib [::noble::request::number [::noble::xschem::getprop [file join $b $tb] Ibias value]]
        lappend out [::noble::match::close $ib [dict get $::ref design ibias] 1e-5]
    }
    set out
} -result {{.param vdd=3.3 vref=1.65 cl=1p tclk=500n tnov=10n tearly=5n tedge=1n} 1 {.param vdd=3.3 vref=1.65 cl=1p tclk=500n tnov=10n tearly=5n tedge=1n} 1}

test size-write-3 {a second run on the same request writes the same files and changes none} -body {
    set b [file join $::scratch blocks spine]
    set files [list [file join $b spine.sch] [file join $b spine_tb-tau.sch] [file join $b spine.yaml] \
        [file join $::scratch build spine size predicted.txt] [file join $::scratch build spine size report.md]]
    set before [lmap f $files { ::noble::env::slurp $f }]
    set r [stub_run $::stubreq [file dirname $b]]
    set after [lmap f $files { ::noble::env::slurp $f }]
    list [dict get $r changed] [expr {$before eq $after}]
} -result {{} 1}

test size-write-4 {predicted.txt: corner figure value lines that the spec check reads, tau per corner} -body {
    set figs [::noble::spec::read_figures [file join $::scratch build spine size predicted.txt]]
    lmap c {tt ss ff} { ::noble::match::close [::noble::spec::value $figs $c tau] [dict get $::ref predicted $c tau] 1e-5 }
} -result {1 1 1}

test size-write-nosch {a block folder without the schematic is an error} -body {
    set b [fresh_block]
    file delete [file join $b spine.sch]
    stub_run $::stubreq [file dirname $b]
} -returnCodes error -match glob -result {*no schematic*}

test size-write-nobench {a block folder without a bench is an error} -body {
    set b [fresh_block]
    file delete [file join $b spine_tb-tau.sch] [file join $b spine_tb-idd.sch]
    stub_run $::stubreq [file dirname $b]
} -returnCodes error -match glob -result {*no bench*}

test size-write-noinst {a schematic without one of the instances is an error} -body {
    set b [fresh_block]
    set sch [file join $b spine.sch]
    ::noble::env::spit $sch [string map {name=MS2 name=MSX} [::noble::env::slurp $sch]]
    stub_run $::stubreq [file dirname $b]
} -returnCodes error -match glob -result {*no instance MS2*}

# --- the deliberate-bug patch (applied to a copy of lib/ only) --------------------------------
test size-dropcin-1 {drop-cin.patch says it is a deliberate test bug and applies to a copy of lib/} -body {
    set patch [case_path size drop-cin.patch]
    set head [join [lrange [split [::noble::env::slurp $patch] \n] 0 2] " "]
    set copy [file join $::scratch libcopy]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::root_dir lib noble] [file join $copy noble]
    exec patch -s -d $copy -p1 -i $patch
    list [string match "*deliberate test bug*" $head] \
         [expr {[::noble::env::slurp [file join $copy noble size.tcl]] ne [::noble::env::slurp [file join $::root_dir lib noble size.tcl]]}]
} -result {1 1}

test size-dropcin-2 {the patched copy predicts tau without Cin: shorter by Cin (1 + CL'/CH') / Gm on the stub} -body {
    set copy [file join $::scratch libcopy]
    set script [file join $::scratch dropcin.tcl]
    ::noble::env::spit $script [string map [list @LIB@ $copy @STUB@ [case_path size stub_tables.tcl] @REQ@ $::stubreq] {
        set auto_path [linsert $auto_path 0 @LIB@]
        package require noble
        source @STUB@
        ::stub::install
        set r [::noble::size::size [::noble::request::load @REQ@]]
        puts [dict get $r design]
        puts [dict get $r predicted tt]
    }]
    set out [split [string trim [exec [info nameofexecutable] $script]] \n]
    lassign $out des f
    # The patched tool sizes for a tau without Cin; evaluate its design with the true formula.
    set gm [dict get $f gm]; set cin [dict get $f cin]; set chp [expr {[dict get $f ch] + [dict get $f cgd2]}]
    set true [::noble::formulas::tau_amp $gm $cin $chp [dict get $f cl_eff]]
    set dropped [::noble::formulas::tau_amp $gm 0 $chp [dict get $f cl_eff]]
    list [::noble::match::close [dict get $f tau] $dropped 1e-9] [expr {$true > [dict get $f tau]}]
} -result {1 1}

# --- the real short tables --------------------------------------------------------------------
proc real_tables {} {
    # Missing or stale tables (built by another version of the tables step) are rebuilt.
    if {[catch {
        foreach c {tt ss ff} {
            foreach d {sg13_hv_nmos sg13_hv_pmos} {
                foreach L [::noble::tables::lengths short $c $d] { ::noble::tables::lookup short $c $d $L 1.0 0 vgs 1.0 id_w }
            }
            ::noble::tables::cmim short $c
        }
    }]} {
        ::noble::tables::build short
    }
}

test size-real-1 {the default request on the short tables: every corner settles, tau <= t_amp/ln(1/settling), idd <= i_max} -body {
    real_tables
    set req [::noble::request::load [file join $::root_dir requests spine.req]]
    set ::real [::noble::size::size $req]
    set t_amp [expr {0.5 / [dict get $req f_clk] - [dict get $req t_nov] - [dict get $req t_edge]}]
    set taumax [expr {$t_amp / log(1.0 / [dict get $req settling])}]
    set out {}
    foreach c {tt ss ff} {
        set f [dict get $::real predicted $c]
        lappend out [expr {[dict get $f tau] <= $taumax}] [expr {[dict get $f settle_err] <= [dict get $req settling]}] \
            [expr {[dict get $f idd] <= [dict get $req i_max]}]
    }
    set out
} -result {1 1 1 1 1 1 1 1 1}

test size-real-2 {the real design: W inside the search range, L one of the request's, bias current and tail current consistent} -body {
    set req [::noble::request::load [file join $::root_dir requests spine.req]]
    set des [dict get $::real design]
    set W [dict get $::real chosen W]
    set L [dict get $des devices M1 l]
    set f [dict get $::real predicted tt]
    list [expr {$W > [dict get $req w_min] && $W < [dict get $req w_max] * 0.999}] \
         [expr {[lsearch -real [dict get $req l_in] $L] >= 0}] \
         [::noble::match::close [dict get $f itail] [dict get $des itail_design] 0.01] \
         [::noble::match::close [dict get $f idd] [expr {[dict get $f itail] + [dict get $des ibias]}] 1e-12]
} -result {1 1 1 1}

test size-real-3 {the real prediction is sane: Gm near gm/ID I_D, A0 >= a0_min at tt, pm_est above 60, CL' just above C_L} -body {
    set f [dict get $::real predicted tt]
    list [::noble::match::close [dict get $f gm] [expr {[dict get $f gmid_in] * [dict get $f itail] / 2}] 1e-6] \
         [expr {[dict get $f a0] >= 100}] [expr {[dict get $f pm_est] > 60}] \
         [expr {[dict get $f cl_eff] > 1e-12 && [dict get $f cl_eff] < 1.2e-12}] \
         [expr {[dict get $f cin] > 0 && [dict get $f cin] < 0.2e-12}]
} -result {1 1 1 1 1}

test size-real-4 {a scan of the input pair's L on a fine set, between the table lengths: it meets the request} -body {
    # The default request with ten lengths of which five are not table lengths; the three of
    # the default request are among them, so its design is no better than this scan's.
    set text [::noble::env::slurp [file join $::root_dir requests spine.req]]
    regsub -line {^l_in\s+.*$} $text {l_in {0.45u 0.55u 0.7u 0.85u 1u 1.25u 1.6u 2u 2.5u 3u}} text
    set req [::noble::request::load [::noble::env::spit [file join $::scratch fine_l.req] $text]]
    set r [::noble::size::size $req]
    set Ls [lsort -unique -real [lmap row [dict get $r scan] {dict get $row L}]]
    set off 0
    foreach L $Ls {
        set on 0
        foreach t [::noble::tables::lengths short tt nmos] { if {[::noble::match::close $t $L 1e-9]} { set on 1 } }
        if {!$on} { incr off }
    }
    set f [dict get $r predicted tt]
    list [llength $Ls] $off [expr {[lsearch -real $Ls [dict get $r chosen L]] >= 0}] \
        [expr {[dict get $f idd] <= [dict get $req i_max]}] [expr {[dict get $f settle_err] <= [dict get $req settling]}] \
        [expr {[dict get $f idd] <= [dict get $::real predicted tt idd] * (1 + 1e-9)}]
} -result {10 5 1 1 1 1}

file delete -force $::scratch
cleanupTests
