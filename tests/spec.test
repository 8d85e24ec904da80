source [file join [file dirname [info script]] common.tcl]

# The spec check on made-up figures (tests/cases/spec/base: a passing set), and variants
# with one figure moved just past a limit at one corner and one view while the rest pass.

set spine [::noble::spec::load [file join $::root_dir blocks spine spine.spec]]
set base_m [::noble::spec::read_figures [case_path spec base figures.txt]]
set base_p [::noble::spec::read_figures [case_path spec base predicted.txt]]

# Replace (or with value "" delete) one figure in a figures list.
proc edit {figs corner figure value} {
    set i [lsearch -exact -index 1 [lsearch -all -inline -exact -index 0 $figs $corner] $figure]
    set out {}
    set done 0
    foreach f $figs {
        if {!$done && [lindex $f 0] eq $corner && [lindex $f 1] eq $figure} {
            set done 1
            if {$value ne ""} { lappend out [list $corner $figure $value] }
            continue
        }
        lappend out $f
    }
    if {!$done} { error "test: no $figure at $corner" }
    return $out
}

# Verdict with VIEW's measured figures replaced by M (the other view keeps the base).
proc verdict_with {view m {p ""}} {
    global spine base_m base_p
    if {$p eq ""} { set p $base_p }
    set figs [dict create pre [dict create measured $base_m predicted $base_p] \
                          post [dict create measured $base_m predicted $base_p]]
    dict set figs $view [dict create measured $m predicted $p]
    return [::noble::spec::verdict $spine $figs]
}

# Rows that are not pass, as "row view corner verdict".
proc failing {verdict} {
    set out {}
    foreach v $verdict {
        if {[dict get $v verdict] ne "pass"} {
            lappend out "[dict get $v row] [dict get $v view] [dict get $v corner] [dict get $v verdict]"
        }
    }
    return $out
}

test spec-load-1 "the spine's spec file: block, pins, corner pairs, Monte Carlo, rows" -body {
    list [dict get $spine block] [dict get $spine pins] [dict get $spine corners] \
        [dict get $spine mc mos] [dict get $spine mc cap] [dict get $spine mc runs] \
        [llength [lsort -unique [dict get $spine mc seeds]]] [dict get $spine views]
} -result {spine {VDD VSS VIN VOUT VREF IBIAS PHI1 PHI1B PHI1E PHI2 PHI2B} {
    tt {mos mos_tt cap cap_typ}
    ss {mos mos_ss cap cap_wcs}
    ff {mos mos_ff cap cap_bcs}
} mos_tt_mismatch cap_typ_mismatch 20 20 {pre post}}

test spec-load-2 "the spine's limits are the issue's: tau within 25 %, PM 60 deg or more, 100 uA or less, 5 mV or less" -body {
    set out {}
    foreach r [dict get $spine rows] { lappend out [dict get $r name] [dict get $r figure] [dict get $r kind] [dict get $r limit] [dict get $r where] }
    set out
} -result {tau_agree tau_err absmax 0.25 corners pm pm min 60 corners idd idd max 100e-6 corners offset offset max 5e-3 mc}

test spec-base "the base case passes every row in both views" -body {
    set v [verdict_with pre $base_m]
    list [llength $v] [failing $v]
} -result {38 {}}

# --- just past each limit, on each side, at one corner alone, in each view ----------------
foreach view {pre post} {
    # tau_err = (pred - meas)/meas; pred ss = 32 ns. Just past +25 %: meas = 32/1.2501.
    test spec-tau-high-$view "prediction 25.01 % above the measurement at ss alone fails ($view)" -body {
        failing [verdict_with $view [edit [edit $base_m ss fu [expr {1.2501/(2*acos(-1)*32e-9)}]] ss tau [expr {32e-9/1.2501}]]]
    } -result [list "tau_agree $view ss FAIL"]
    test spec-tau-low-$view "prediction 25.01 % below the measurement at ff alone fails ($view)" -body {
        failing [verdict_with $view [edit [edit $base_m ff fu [expr {0.7499/(2*acos(-1)*28e-9)}]] ff tau [expr {28e-9/0.7499}]]]
    } -result [list "tau_agree $view ff FAIL"]
    test spec-tau-inside-$view "prediction 24.99 % off on either side still passes ($view)" -body {
        list [failing [verdict_with $view [edit [edit $base_m ss fu [expr {1.2499/(2*acos(-1)*32e-9)}]] ss tau [expr {32e-9/1.2499}]]]] \
             [failing [verdict_with $view [edit [edit $base_m ff fu [expr {0.7501/(2*acos(-1)*28e-9)}]] ff tau [expr {28e-9/0.7501}]]]]
    } -result {{} {}}
    test spec-pm-$view "phase margin 59.99 deg at ff alone fails; 60.00 passes ($view)" -body {
        list [failing [verdict_with $view [edit [edit $base_m ff pm 59.99] ff pm_alt 60.5]]] \
             [failing [verdict_with $view [edit [edit $base_m ff pm 60.0] ff pm_alt 60.5]]]
    } -result [list [list "pm $view ff FAIL"] {}]
    test spec-idd-op-$view "supply current 100.01 uA at the operating point, tt alone, fails ($view)" -body {
        failing [verdict_with $view [edit [edit $base_m tt idd_op 100.01e-6] tt idd_avg 100.0e-6]]
    } -result [list "idd $view tt FAIL"]
    test spec-idd-avg-$view "supply current 100.01 uA as the transient average, ss alone, fails ($view)" -body {
        failing [verdict_with $view [edit [edit $base_m ss idd_op 100.0e-6] ss idd_avg 100.01e-6]]
    } -result [list "idd $view ss FAIL"]
    test spec-idd-inside-$view "100.00 uA in both terms passes ($view)" -body {
        failing [verdict_with $view [edit [edit $base_m ss idd_op 100.0e-6] ss idd_avg 100.0e-6]]
    } -result {}
    # The supply current is drawn from VDD: the row (positive) fails a value of zero or less.
    test spec-idd-sign-$view "supply current -1e-12 A in both terms (a sign error) at ff alone fails; +1e-12 A passes ($view)" -body {
        list [failing [verdict_with $view [edit [edit $base_m ff idd_op -1e-12] ff idd_avg -1e-12]]] \
             [failing [verdict_with $view [edit [edit $base_m ff idd_op 1e-12] ff idd_avg 1e-12]]]
    } -result [list [list "idd $view ff FAIL"] {}]
}

# Offset: |mean| + 3 sigma; each term alone pushed just past 5 mV, both signs of the mean.
proc offsets {mean spread} {
    # 20 values: mean MEAN, +/- SPREAD alternating: sample sigma = SPREAD*sqrt(20/19)
    set out {}
    for {set i 0} {$i < 20} {incr i} { lappend out [expr {$mean + ($i % 2 ? $spread : -$spread)}] }
    return $out
}
proc with_offsets {figs vals} {
    set out [lsearch -all -inline -not -exact -index 0 $figs mc]
    foreach v $vals { lappend out [list mc offset $v] }
    return $out
}
foreach view {pre post} {
    set s0 [expr {0.1e-3/sqrt(20.0/19.0)}]
    test spec-offset-mean-pos-$view "offset: mean +4.71 mV, 3 sigma 0.3 mV: 5.01 mV fails ($view)" -body {
        failing [verdict_with $view [with_offsets $base_m [offsets 4.71e-3 $s0]]]
    } -result [list "offset $view mc FAIL"]
    test spec-offset-mean-neg-$view "offset: mean -4.71 mV, 3 sigma 0.3 mV: 5.01 mV fails ($view)" -body {
        failing [verdict_with $view [with_offsets $base_m [offsets -4.71e-3 $s0]]]
    } -result [list "offset $view mc FAIL"]
    test spec-offset-sigma-$view "offset: mean 0, 3 sigma 5.01 mV fails ($view)" -body {
        failing [verdict_with $view [with_offsets $base_m [offsets 0 [expr {5.01e-3/3/sqrt(20.0/19.0)}]]]]
    } -result [list "offset $view mc FAIL"]
    test spec-offset-inside-$view "offset: 4.99 mV passes ($view)" -body {
        failing [verdict_with $view [with_offsets $base_m [offsets -4.69e-3 $s0]]]
    } -result {}
}

# --- removed or garbled input ---------------------------------------------------------
test spec-missing-figure "a figure missing at one corner is MISSING, not a pass" -body {
    failing [verdict_with post [edit $base_m ss pm ""]]
} -result {{pm post ss MISSING} {agree:pm~pm_alt post ss MISSING}}
test spec-missing-view "a view that was not run is MISSING in every row" -body {
    set figs [dict create pre [dict create measured $base_m predicted $base_p]]
    set v [::noble::spec::verdict $spine $figs]
    list [llength [failing $v]] [lsort -unique [lmap x $v {expr {[dict get $x view] eq "post" ? [dict get $x verdict] : "-"}}]]
} -result {19 {- MISSING}}
test spec-missing-prediction "without the sizing's prediction tau_agree is MISSING" -body {
    failing [verdict_with pre $base_m [lrange $base_p 1 end]]
} -result {{tau_agree pre tt MISSING}}
test spec-mc-count "a Monte Carlo with 19 runs instead of 20 is MISSING" -body {
    failing [verdict_with pre [lrange $base_m 0 end-1]]
} -result {{offset pre mc MISSING}}
test spec-twice "a figure given twice is MISSING" -body {
    failing [verdict_with pre [linsert $base_m 1 {tt pm 80}]]
} -result {{pm pre tt MISSING} {agree:pm~pm_alt pre tt MISSING}}
test spec-read-garbled "an unparsed line or a non-number in a figures file is an error" -setup {
    set d [makeDirectory specg]
    set f1 [makeFile "tt pm 70\ntt pm\n" g1.txt $d]
    set f2 [makeFile "tt pm seventy\n" g2.txt $d]
    set f3 [makeFile "tt pm nan\n" g3.txt $d]
} -body {
    list [catch {::noble::spec::read_figures $f1} m1] [string match *unparsed* $m1] \
         [catch {::noble::spec::read_figures $f2}] [catch {::noble::spec::read_figures $f3}] \
         [catch {::noble::spec::read_figures [file join $d nofile.txt]}]
} -cleanup { removeDirectory specg } -result {1 1 1 1 1}
test spec-file-garbled "a spec file with an unknown key, a row with two limits, or no rows is an error" -setup {
    set d [makeDirectory specf]
    set good [::noble::env::slurp [file join $::root_dir blocks spine spine.spec]]
    set f1 [makeFile "$good\nlimits {}\n" s1.spec $d]
    set f2 [makeFile [string map {"min 60" "min 60 max 90"} $good] s2.spec $d]
    set f3 [makeFile [regsub -all {row \S+ \{[^\}]*\}} $good {}] s3.spec $d]
    set f4 [makeFile [string map {"runs 20" "runs 21"} $good] s4.spec $d]
    set f5 [makeFile [string map {"absmax 0.25" "absmax quarter"} $good] s5.spec $d]
} -body {
    lmap f [list $f1 $f2 $f3 $f4 $f5 [file join $d none.spec]] { catch {::noble::spec::load $f} }
} -cleanup { removeDirectory specf } -result {1 1 1 1 1 1}

# --- agreement with the independent simulations ----------------------------------------
test spec-agree-tau "tau twice 1/(2 pi fu) fails the agreement at that corner" -body {
    failing [verdict_with pre [edit $base_m tt fu [expr {1/(2*acos(-1)*31e-9)/2}]]]
} -result {{agree:tau~tau_fu pre tt FAIL}}
test spec-agree-pm "pm_alt 6 deg away fails; 4 deg passes" -body {
    list [failing [verdict_with post [edit $base_m ss pm_alt 76]]] [failing [verdict_with post [edit $base_m ss pm_alt 74]]]
} -result {{{agree:pm~pm_alt post ss FAIL}} {}}
test spec-agree-idd "idd_avg twice idd_op fails" -body {
    failing [verdict_with post [edit $base_m ff idd_avg 38e-6]]
} -result {{agree:idd_op~idd_avg post ff FAIL}}

# --- worst value of the supply current, both orders ------------------------------------
test spec-idd-worst "idd judges the greater of idd_op and idd_avg, in both orders" -body {
    set a [edit [edit $base_m tt idd_op 30e-6] tt idd_avg 20e-6]
    set b [edit [edit $base_m tt idd_op 20e-6] tt idd_avg 30e-6]
    list [::noble::spec::derive $spine idd tt $a {}] [::noble::spec::derive $spine idd tt $b {}]
} -match float -result {30e-6 30e-6}

test spec-judge-kinds "judge: max, min and absmax just past and at the limit" -body {
    list [::noble::spec::judge {kind max limit 1} 1.0001] [::noble::spec::judge {kind max limit 1} 1] \
         [::noble::spec::judge {kind min limit 60} 59.999] [::noble::spec::judge {kind min limit 60} 60] \
         [::noble::spec::judge {kind absmax limit 0.25} -0.2501] [::noble::spec::judge {kind absmax limit 0.25} 0.2501] \
         [::noble::spec::judge {kind absmax limit 0.25} -0.25]
} -result {FAIL pass FAIL pass FAIL FAIL pass}

# --- the layout's rings and matched groups (spec keys rings, ring_contact_gap, matched,
# centroid_grid; judged by the ring-and-dummy check) ------------------------------------------
set fcota_text [::noble::env::slurp [file join $::root_dir blocks fcota fcota.spec]]
test spec-layout-fcota "the OTA's spec declares its three rings and six matched groups" -body {
    set r [::noble::spec::layout_rules [::noble::spec::load [file join $::root_dir blocks fcota fcota.spec]]]
    set g [dict get $r matched]
    list [dict get $r rings] [dict keys $g] [dict get $g pair] [dict get $g psrc devices] \
        [lsort -unique [lmap {k v} $g {dict get $v form}]] [dict get $r contact_gap] [dict get $r centroid_grid]
} -result {{sub {others any tie p net VSS holds nmos} well {others any tie n net VDD holds pmos} pair {others dummies tie p net VSS holds {gate INP INN}}} {pair psrc pcasc ncasc nsink ncmfb} {devices {M1 {g INP} M2 {g INN}} tie VSS form 2d} {M3 {g VBP d FN} M4 {g VBP d FP}} {2d row} 2.0 0.005}

test spec-layout-none "a spec without rings and matched groups has no layout rules (the amplifier's): an error when asked" -body {
    ::noble::spec::layout_rules [::noble::spec::load [::noble::spec::file_of amp4]]
} -returnCodes error -match glob -result {*declares no rings and no matched groups*}

# Each edit of the OTA's spec text must make the spec fail to load, with a message naming it.
set garbles {
    "tie p net VSS holds nmos"                   "tie x net VSS holds nmos"             {*ring sub: tie must be p or n, not 'x'*}
    "tie p net VSS holds nmos"                   "tie p net VSS holds nfet"             {*ring sub: holds must be nmos, pmos, all or {gate NET ...}*}
    "holds {gate INP INN}"                       "holds {gate}"                         {*ring pair: holds gate names no net*}
    "{gate INP INN} others dummies"              "{gate INP INN} others some"           {*ring pair: others must be any or dummies*}
    "tie p net VSS holds nmos"                   "tie p net VSS holds nmos width 2"     {*ring sub: unknown key 'width'*}
    "tie p net VSS holds nmos"                   "tie p net VSS holds nmos net VDD"     {*ring sub: a key is given twice*}
    "tie n net VDD holds pmos"                   "tie n holds pmos"                     {*ring well: 'net' missing*}
    "tie n net VDD holds pmos"                   "tie n net {VDD VSS} holds pmos"       {*ring well: net 'VDD VSS' is not one net name*}
    "ring_contact_gap 2.0"                       "ring_contact_gap -2.0"                {*ring_contact_gap '-2.0' is not a positive number*}
    "ring_contact_gap 2.0"                       ""                                     {*rings without ring_contact_gap*}
    "centroid_grid 0.005"                        "centroid_grid grid"                   {*centroid_grid 'grid' is not a positive number*}
    "centroid_grid 0.005"                        ""                                     {*matched without centroid_grid*}
    "M1 {g INP} M2 {g INN}"                      "M1 {g INP}"                           {*matched pair: 1 device(s); a matched group needs two or more*}
    "M1 {g INP} M2 {g INN}"                      "M1 {g INP} M2 {g INP}"                {*matched pair: device M2 picks the same terminal nets as another device*}
    "M1 {g INP} M2 {g INN}"                      "M1 {g INP} M1 {g INN}"                {*matched pair: a key is given twice*}
    "M1 {g INP} M2 {g INN}"                      "M1 {g INP} M2 {x INN}"                {*matched pair: device M2: terminal 'x' is not g, s, d or b*}
    "M1 {g INP} M2 {g INN}"                      "M1 {g INP} M2 {}"                     {*matched pair: device M2 names no terminal*}
    "M1 {g INP} M2 {g INN}"                      "M1 {g INP} M2 {g}"                    {*matched pair device M2 is not KEY VALUE pairs*}
    "tie VSS form 2d"                            "tie VSS form ring"                    {*matched pair: form must be 2d or row, not 'ring'*}
    "tie VSS form 2d"                            "form 2d"                              {*matched pair: 'tie' missing*}
    "tie VSS form 2d"                            "tie VSS"                              {*matched pair: 'form' missing*}
    "M5 {g VBPC s FN}"                           "2 {g X} M5 {g VBPC s FN}"             {*matched pcasc: '2' is neither tie, form nor a device name*}
}
set k 0
foreach {from to want} $garbles {
    incr k
    test spec-layout-garbled-$k "the OTA's spec with '$from' made '$to' does not load" -setup {
        set d [makeDirectory speclay]
        if {[string first $from $fcota_text] < 0} { error "test: '$from' not in fcota.spec" }
        set i [string first $from $fcota_text]
        set f [makeFile [string replace $fcota_text $i [expr {$i + [string length $from] - 1}] $to] g.spec $d]
    } -body {
        ::noble::spec::load $f
    } -cleanup { removeDirectory speclay } -returnCodes error -match glob -result $want
}
test spec-layout-alone "ring_contact_gap without rings, or centroid_grid without matched, is an error" -setup {
    set d [makeDirectory speclay2]
    set base [::noble::env::slurp [file join $::root_dir blocks amp4 amp4.spec]]
    set f1 [makeFile "$base\nring_contact_gap 2.0\n" a.spec $d]
    set f2 [makeFile "$base\ncentroid_grid 0.005\n" b.spec $d]
} -body {
    list [catch {::noble::spec::load $f1} m1] [string match {*ring_contact_gap without rings*} $m1] \
         [catch {::noble::spec::load $f2} m2] [string match {*centroid_grid without matched*} $m2]
} -cleanup { removeDirectory speclay2 } -result {1 1 1 1}

cleanupTests
