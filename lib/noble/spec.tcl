# The spec check: a block's spec file (limits, corner pairs, Monte Carlo seeds, pins, clocks
# and switches), the figures measured by its benches (pre and post extraction) and predicted by
# the sizing, the figures each row judges, and one verdict table. A figure that is missing,
# unparsed or not a number is a failed row, never a pass; so is a bench run that ended without
# its figures (failed.txt), and a row marked `positive` fails a value of zero or less. A row at
# a pair whose bench CI's short form left out (the spec's `ci`, notrun.txt) is NOT RUN: printed
# with its reason, not counted as met or missed. Besides pre (the schematic) and post (the
# block's own extraction), a spec may declare views of its own (`view NAME {sub BLOCK}`): the
# schematic block with one sub-block's extracted netlist in place of that sub-block's
# subcircuit; while that extraction does not exist, the view's rows are NOT BUILT (printed with
# the reason, not counted as met or missed; the unmet list holds them). The verdict of
# `noble-settle check` also holds the switches' structural check (phases.tcl).
namespace eval ::noble::spec {}

# ---------------------------------------------------------------- spec file

# Strip comment lines (first non-blank character #) and return the rest as a Tcl list.
proc ::noble::spec::_words {path} {
    if {![file exists $path]} { error "noble: spec file $path not found" }
    set keep {}
    foreach line [split [::noble::env::slurp $path] \n] {
        if {[regexp {^\s*#} $line]} continue
        lappend keep $line
    }
    set text [join $keep \n]
    if {[catch {llength $text} n]} { error "noble: spec file $path does not parse: $n" }
    return $text
}

# Load a spec file into a dict: block pins supply corners mc views rows agree. ROWS is a
# list of dicts {name text figure kind limit where}; kind is max, min or absmax. VIEW holds the
# views the spec declares itself (`view NAME {sub BLOCK ?text WORDS? ?ci {...}?}`): dict NAME ->
# {sub text ?ci?}. EXTRACT (optional) holds the extraction's settings (read by
# ::noble::extract::settings, which checks them here).
proc ::noble::spec::load {path} {
    set w [_words $path]
    set d [dict create rows {} agree {} agree_mc {} view {} file $path]
    set i 0
    set n [llength $w]
    while {$i < $n} {
        set key [lindex $w $i]
        switch -- $key {
            block - supply - pins - corners - mc - views - benches - mc_benches - clocks - switches - ci - extract -
            rings - matched - ring_contact_gap - centroid_grid {
                if {$i + 1 >= $n} { error "noble: $path: '$key' without a value" }
                dict set d $key [lindex $w [incr i]]
            }
            view {
                if {$i + 2 >= $n} { error "noble: $path: view without a name and body" }
                set name [lindex $w [incr i]]
                set body [lindex $w [incr i]]
                if {[dict exists $d view $name]} { error "noble: $path: view $name declared twice" }
                dict set d view $name [_view $path $name $body]
            }
            row {
                if {$i + 2 >= $n} { error "noble: $path: row without a name and body" }
                set name [lindex $w [incr i]]
                set body [lindex $w [incr i]]
                dict lappend d rows [_row $path $name $body]
            }
            agree - agree_mc {
                if {$i + 4 >= $n} { error "noble: $path: $key needs: A B rel|abs TOL" }
                set a [lindex $w [incr i]]; set b [lindex $w [incr i]]
                set how [lindex $w [incr i]]; set tol [lindex $w [incr i]]
                if {$how ni {rel abs} || ![::noble::match::is_number $tol] || $tol <= 0} {
                    error "noble: $path: $key $a $b: '$how $tol' is not rel|abs and a positive number"
                }
                dict lappend d $key [dict create a $a b $b how $how tol $tol]
            }
            default { error "noble: $path: unknown key '$key'" }
        }
        incr i
    }
    foreach k {block pins supply corners views benches} {
        if {![dict exists $d $k]} { error "noble: $path: '$k' missing" }
    }
    if {[catch {dict size [dict get $d benches]}] || ![dict size [dict get $d benches]]} {
        error "noble: $path: benches must name each analysis with its figures"
    }
    if {[dict exists $d mc_benches] && ![dict exists $d mc]} { error "noble: $path: mc_benches without mc" }
    if {[llength [dict get $d rows]] == 0} { error "noble: $path: no rows" }
    ::noble::phases::of_spec $d
    foreach k {rings matched ring_contact_gap centroid_grid} {
        if {[dict exists $d $k]} { layout_rules $d; break }
    }
    foreach v [dict get $d views] {
        if {$v ni {pre post} && ![dict exists $d view $v]} {
            error "noble: $path: unknown view '$v' (a view other than pre and post is declared by: view $v {sub BLOCK})"
        }
    }
    if {[llength [lsort -unique [dict get $d views]]] != [llength [dict get $d views]]} { error "noble: $path: a view is named twice in views" }
    dict for {v body} [dict get $d view] {
        if {$v ni [dict get $d views]} { error "noble: $path: view $v is declared and not in views" }
        if {[dict get $body sub] eq [dict get $d block]} { error "noble: $path: view $v: the sub-block is the block itself (that is view post)" }
    }
    foreach v [concat pre [dict keys [dict get $d view]]] { ci_pairs $d $v }
    if {[dict exists $d extract]} { ::noble::extract::settings $d }
    dict for {c pair} [dict get $d corners] {
        if {[catch {dict get $pair mos} m] || [catch {dict get $pair cap} cp]} {
            error "noble: $path: corner $c needs mos and cap"
        }
    }
    if {![dict exists $d mc]} {
        if {[llength [dict get $d agree_mc]]} { error "noble: $path: agree_mc without mc" }
        foreach r [dict get $d rows] {
            if {[dict get $r where] eq "mc"} { error "noble: $path: row [dict get $r name] is judged over the Monte Carlo (where mc) and the spec has no mc" }
        }
        return $d
    }
    _check_mc $path $d
    return $d
}

# The Monte Carlo section, in one of two forms:
#   one set   {mos M cap C runs N seeds {...}}: judged at corner name "mc", its nominal
#             corner the pair of the spec whose sections are M and C without "_mismatch"
#             (the spine's form);
#   sets      {runs N seeds {...} ?runs_long N seeds_long {...}? sets {NAME {mos M cap C
#             nominal CORNER} ...}}: every set runs every seed of the form that runs (seeds;
#             seeds_long with `noble-settle bench --long`), a `where mc` row is judged once
#             per set (its corner column is the set's name), and each set has one mismatch-free
#             run at its nominal corner pair, whose sections are M and C without "_mismatch".
# Seeds are literal integers (the decks take them as `setseed N`), unique, as many as runs.
proc ::noble::spec::_check_mc {path d} {
    set mc [dict get $d mc]
    if {[catch {dict size $mc}]} { error "noble: $path: mc is not key/value pairs" }
    if {[dict exists $mc sets]} {
        set known {runs seeds runs_long seeds_long sets}
        set need {runs seeds sets}
    } else {
        set known {mos cap runs seeds}
        set need $known
    }
    foreach k [dict keys $mc] {
        if {$k ni $known} { error "noble: $path: mc: unknown key '$k' (this form has: $known)" }
    }
    foreach k $need {
        if {![dict exists $mc $k]} { error "noble: $path: mc '$k' missing" }
    }
    if {[dict exists $mc runs_long] != [dict exists $mc seeds_long]} {
        error "noble: $path: mc needs both runs_long and seeds_long, or neither"
    }
    foreach {rk sk} {runs seeds runs_long seeds_long} {
        if {![dict exists $mc $rk]} continue
        set runs [dict get $mc $rk]
        set seeds [dict get $mc $sk]
        if {![string is integer -strict $runs] || $runs < 2} { error "noble: $path: mc $rk must be an integer of 2 or more, not '$runs'" }
        foreach s $seeds {
            if {![regexp {^[0-9]+$} $s]} { error "noble: $path: mc $sk: '$s' is not a literal non-negative integer" }
        }
        if {[llength $seeds] != $runs} {
            error "noble: $path: mc has $runs $rk but [llength $seeds] $sk"
        }
        if {[llength [lsort -unique -integer $seeds]] != [llength $seeds]} {
            error "noble: $path: mc $sk repeat"
        }
    }
    if {![dict exists $mc sets]} return
    set sets [dict get $mc sets]
    if {[catch {dict size $sets} ns] || !$ns} { error "noble: $path: mc sets must name one set or more, each {mos M cap C nominal CORNER}" }
    set names [lmap {k v} $sets {set k}]
    if {[llength $names] != [llength [lsort -unique $names]]} { error "noble: $path: mc sets: a set name repeats" }
    set corners [dict get $d corners]
    dict for {name set} $sets {
        if {$name eq "mc" || [dict exists $corners $name]} { error "noble: $path: mc set '$name' has the name of a corner" }
        if {[catch {dict size $set}]} { error "noble: $path: mc set $name is not key/value pairs" }
        foreach k [dict keys $set] {
            if {$k ni {mos cap nominal}} { error "noble: $path: mc set $name: unknown key '$k'" }
        }
        foreach k {mos cap nominal} {
            if {![dict exists $set $k]} { error "noble: $path: mc set $name: '$k' missing" }
        }
        set nom [dict get $set nominal]
        if {![dict exists $corners $nom]} {
            error "noble: $path: mc set $name: nominal corner '$nom' is not a corner of the spec (has: [dict keys $corners])"
        }
        foreach k {mos cap} {
            set want "[dict get $corners $nom $k]_mismatch"
            if {[dict get $set $k] ne $want} {
                error "noble: $path: mc set $name: $k [dict get $set $k] does not match its nominal corner $nom ($k $want)"
            }
        }
    }
}

# A view the spec declares: `view NAME {sub BLOCK ?text WORDS? ?ci {...}?}`. SUB names the
# sub-block whose extracted netlist (build/SUB/extract/SUB.spice, the form `noble-settle extract
# SUB` writes) the view puts in place of the sub-block's subcircuit in every bench; it must
# have a spec file of its own (its declared pins). TEXT says what the view is. CI holds the
# view's own short form (see ci_pairs). Returns {sub text ?ci?}.
proc ::noble::spec::_view {path name body} {
    if {$name in {pre post}} { error "noble: $path: view $name is built in; a declared view needs another name" }
    if {![regexp {^[a-z][a-z0-9_]*$} $name]} { error "noble: $path: view name '$name' must be a lower-case word" }
    if {[catch {dict size $body}]} { error "noble: $path: view $name body is not key/value pairs" }
    foreach k [dict keys $body] {
        if {$k ni {sub text ci}} { error "noble: $path: view $name: unknown key '$k' (has: sub text ci)" }
    }
    if {![dict exists $body sub] || [llength [dict get $body sub]] != 1} { error "noble: $path: view $name needs sub BLOCK (one sub-block)" }
    if {![file exists [file_of [dict get $body sub]]]} {
        error "noble: $path: view $name: the sub-block [dict get $body sub] has no spec file ([file_of [dict get $body sub]])"
    }
    if {![dict exists $body text]} { dict set body text "the block with the extracted [dict get $body sub]" }
    return $body
}

# The sub-block of a declared view, or "" for pre and post; an error for a view the spec lacks.
proc ::noble::spec::view_sub {spec view} {
    if {$view in {pre post}} { return "" }
    if {![dict exists $spec view $view]} {
        error "noble: [dict get $spec block] has no view $view (views: pre, post[join [lmap v [dict keys [dict get $spec view]] {string cat ", " $v}] {}])"
    }
    return [dict get $spec view $view sub]
}

# Why VIEW of SPEC cannot be built now, or "" when it can: a declared view waits for its
# sub-block's extraction (the extraction step writes it; its absence is not a miss of the
# view's rows but a state the verdict prints and the unmet list holds).
proc ::noble::spec::view_not_built {spec view} {
    set sub [view_sub $spec $view]
    if {$sub eq "" || [file exists [::noble::bench::extracted_path $sub]]} { return "" }
    return "view $view ([dict get $spec view $view text]) waits for the extraction of $sub (noble-settle extract $sub writes it once $sub is laid out)"
}

# CI's short form of a spec's VIEW: `ci {ANALYSIS {CORNER ...} ... ?mc_sets {SET ...}?}` names
# corner benches that `noble-settle bench --ci` runs at those pairs only, and with mc_sets the
# Monte Carlo sets it runs (the one-set form's set is `mc`); the specification lets CI hold the
# short forms at typical and at least two extreme corners; `make bench` and `make signoff` run
# every bench at every pair. The spec's `ci` is the form of views pre and post, and of a
# declared view without a `ci` of its own. A declared view's `ci` may give a bench or mc_sets
# an empty list: CI leaves it out of that view (its rows print NOT RUN with the reason; the
# view's rows are the project's, beside the specification's pre and post rows, and the same
# benches run in view pre). Returns the dict (empty when there is none); an error when a bench
# is not a corner bench of the spec, a pair is not a corner of it, a set is not a set of its
# Monte Carlo, or (in the spec's own `ci`) a list is empty.
proc ::noble::spec::ci_pairs {spec {view pre}} {
    set path [expr {[dict exists $spec file] ? [dict get $spec file] : "spec"}]
    set own [expr {$view ni {pre post} && [dict exists $spec view $view ci]}]
    if {$own} {
        set ci [dict get $spec view $view ci]
        set where "view $view: ci"
    } elseif {[dict exists $spec ci]} {
        set ci [dict get $spec ci]
        set where ci
    } else {
        return {}
    }
    if {[catch {dict size $ci}]} { error "noble: $path: $where must be ANALYSIS {CORNER ...} pairs" }
    dict for {a cs} $ci {
        if {$a eq "mc_sets"} {
            if {![dict exists $spec mc]} { error "noble: $path: $where names mc_sets and the spec has no Monte Carlo" }
            foreach s $cs {
                if {$s ni [mc_set_names $spec]} { error "noble: $path: $where mc_sets: $s is not a Monte Carlo set of the spec (has: [mc_set_names $spec])" }
            }
            if {!$own && ![llength $cs]} { error "noble: $path: $where mc_sets names no set" }
            continue
        }
        if {![dict exists $spec benches $a]} { error "noble: $path: $where names $a, which is not a corner bench of the spec" }
        if {!$own && ![llength $cs]} { error "noble: $path: $where $a names no corner pair" }
        foreach c $cs {
            if {![dict exists $spec corners $c]} { error "noble: $path: $where $a: $c is not a corner pair of the spec" }
        }
    }
    return $ci
}

# The layout's guard rings and matched groups, judged by the ring-and-dummy check
# (lib/noble/rings.tcl) on the block's GDS. Spec keys (lengths in um):
#   rings {NAME {tie p|n net NET holds WHAT ?others any|dummies?} ...}
#       a ring of p tie (Activ with pSD outside NWell: a substrate ring) or n tie (Activ
#       without pSD inside NWell: an n-well ring) on net NET, closed, contacted all around,
#       holding WHAT: nmos, pmos or all (every such device), or {gate NET ...} (the devices
#       with a gate on one of the nets); `others dummies`: no other device inside but dummies
#       (gate, source and drain on NET); `others any` (the default): any other device may sit
#       inside too;
#   ring_contact_gap UM
#       the longest stretch of a ring without a contact (needed with rings);
#   matched {NAME {DEV {TERMINAL NET ...} DEV {...} ... tie NET form 2d|row} ...}
#       a matched group of two or more devices, each picked out by its terminal nets (g gate,
#       b body; s and d each a diffusion net, the layout's source and drain not told apart),
#       its dummies' supply net (tie) and its form: 2d (2-D common centroid: every device in
#       two rows and two columns or more) or row (interdigitated in one row);
#   centroid_grid UM
#       how far apart in x and in y the devices' centroids may be (needed with matched).
# Returns {rings {NAME {tie T net N holds LIST others O} ...} matched {NAME {tie N form F
# devices {DEV {TERMINAL NET ...} ...}} ...} contact_gap UM centroid_grid UM} (absent parts
# empty); an error naming the key when anything does not parse, and when the spec has neither
# rings nor matched.
proc ::noble::spec::layout_rules {spec} {
    set path [expr {[dict exists $spec file] ? [dict get $spec file] : "spec"}]
    set out [dict create rings {} matched {} contact_gap "" centroid_grid ""]
    foreach {k need} {ring_contact_gap rings centroid_grid matched} {
        if {[dict exists $spec $k] && ![dict exists $spec $need]} { error "noble: $path: $k without $need" }
    }
    if {![dict exists $spec rings] && ![dict exists $spec matched]} {
        error "noble: $path declares no rings and no matched groups (nothing for the ring-and-dummy check)"
    }
    set word {^[^\s{}\[\]"\\$;]+$}
    set name {^[A-Za-z][A-Za-z0-9_]*$}
    foreach {key part} {ring_contact_gap contact_gap centroid_grid centroid_grid} {
        if {![dict exists $spec $key]} continue
        set v [dict get $spec $key]
        if {![::noble::match::is_number $v] || $v <= 0} { error "noble: $path: $key '$v' is not a positive number (um)" }
        dict set out $part $v
    }
    if {[dict exists $spec rings]} {
        set rs [dict get $spec rings]
        _pairs $path rings $rs
        if {![llength $rs]} { error "noble: $path: rings names no ring" }
        if {![dict exists $spec ring_contact_gap]} { error "noble: $path: rings without ring_contact_gap (the longest stretch of a ring without a contact, um)" }
        dict for {rn body} $rs {
            if {![regexp $name $rn]} { error "noble: $path: ring name '$rn' is not a word" }
            _pairs $path "ring $rn" $body
            set r [dict create others any]
            dict for {k v} $body {
                switch -- $k {
                    tie { if {$v ni {p n}} { error "noble: $path: ring $rn: tie must be p or n, not '$v'" } }
                    net { if {![regexp $word $v]} { error "noble: $path: ring $rn: net '$v' is not one net name" } }
                    others { if {$v ni {any dummies}} { error "noble: $path: ring $rn: others must be any or dummies, not '$v'" } }
                    holds {
                        if {[lindex $v 0] eq "gate"} {
                            if {[llength $v] < 2} { error "noble: $path: ring $rn: holds gate names no net" }
                            foreach n [lrange $v 1 end] {
                                if {![regexp $word $n]} { error "noble: $path: ring $rn: holds gate: '$n' is not a net name" }
                            }
                        } elseif {[llength $v] != 1 || $v ni {nmos pmos all}} {
                            error "noble: $path: ring $rn: holds must be nmos, pmos, all or {gate NET ...}, not '$v'"
                        }
                    }
                    default { error "noble: $path: ring $rn: unknown key '$k' (a ring has tie, net, holds, others)" }
                }
                dict set r $k $v
            }
            foreach k {tie net holds} {
                if {![dict exists $r $k]} { error "noble: $path: ring $rn: '$k' missing" }
            }
            dict set out rings $rn $r
        }
    }
    if {[dict exists $spec matched]} {
        set ms [dict get $spec matched]
        _pairs $path matched $ms
        if {![llength $ms]} { error "noble: $path: matched names no group" }
        if {![dict exists $spec centroid_grid]} { error "noble: $path: matched without centroid_grid (how far apart the centroids may be, um)" }
        dict for {gn body} $ms {
            if {![regexp $name $gn]} { error "noble: $path: matched group name '$gn' is not a word" }
            _pairs $path "matched $gn" $body
            set g [dict create devices {}]
            dict for {k v} $body {
                switch -- $k {
                    tie {
                        if {![regexp $word $v]} { error "noble: $path: matched $gn: tie '$v' is not one net name" }
                        dict set g tie $v
                    }
                    form {
                        if {$v ni {2d row}} { error "noble: $path: matched $gn: form must be 2d or row, not '$v'" }
                        dict set g form $v
                    }
                    default {
                        if {![regexp $name $k]} { error "noble: $path: matched $gn: '$k' is neither tie, form nor a device name" }
                        _pairs $path "matched $gn device $k" $v
                        if {![llength $v]} { error "noble: $path: matched $gn: device $k names no terminal" }
                        dict for {t n} $v {
                            if {$t ni {g s d b}} { error "noble: $path: matched $gn: device $k: terminal '$t' is not g, s, d or b" }
                            if {![regexp $word $n]} { error "noble: $path: matched $gn: device $k: '$n' is not one net name" }
                        }
                        dict set g devices $k $v
                    }
                }
            }
            foreach k {tie form} {
                if {![dict exists $g $k]} { error "noble: $path: matched $gn: '$k' missing" }
            }
            if {[dict size [dict get $g devices]] < 2} {
                error "noble: $path: matched $gn: [dict size [dict get $g devices]] device(s); a matched group needs two or more"
            }
            set seen {}
            dict for {k v} [dict get $g devices] {
                set sel [lsort -stride 2 [dict get $g devices $k]]
                if {$sel in $seen} { error "noble: $path: matched $gn: device $k picks the same terminal nets as another device" }
                lappend seen $sel
            }
            dict set out matched $gn $g
        }
    }
    return $out
}

# An even list of KEY VALUE pairs with no key twice (a repeated key would silently drop one).
proc ::noble::spec::_pairs {path what list} {
    if {[catch {llength $list} n] || $n % 2} { error "noble: $path: $what is not KEY VALUE pairs" }
    set keys [lmap {k v} $list {set k}]
    if {[llength [lsort -unique $keys]] != [llength $keys]} { error "noble: $path: $what: a key is given twice" }
}

# 1 when the spec's Monte Carlo names sets (the sets form), 0 for the one-set form.
proc ::noble::spec::mc_has_sets {spec} {
    return [expr {[dict exists $spec mc] && [dict exists $spec mc sets]}]
}

# Names of the Monte Carlo sets, in the spec's order ("mc" for the one-set form).
proc ::noble::spec::mc_set_names {spec} {
    if {![dict exists $spec mc]} { return {} }
    if {[mc_has_sets $spec]} { return [dict keys [dict get $spec mc sets]] }
    return mc
}

# Seeds of FORM (short: seeds; long: seeds_long when the spec has them, else seeds).
proc ::noble::spec::mc_seeds {spec {form short}} {
    if {$form ni {short long}} { error "noble: form must be short or long, not $form" }
    set mc [dict get $spec mc]
    if {$form eq "long" && [dict exists $mc seeds_long]} { return [list {*}[dict get $mc seeds_long]] }
    return [list {*}[dict get $mc seeds]]
}

proc ::noble::spec::_row {path name body} {
    if {[catch {dict size $body}]} { error "noble: $path: row $name body is not key/value pairs" }
    set r [dict create name $name]
    set kinds {}
    dict for {k v} $body {
        switch -- $k {
            text - figure - where { dict set r $k $v }
            stretch - positive {
                if {$v ni {0 1}} { error "noble: $path: row $name: $k must be 0 or 1" }
                dict set r $k $v
            }
            max - min - absmax {
                if {![::noble::match::is_number $v]} { error "noble: $path: row $name: $k '$v' is not a number" }
                lappend kinds $k
                dict set r kind $k
                dict set r limit $v
            }
            default { error "noble: $path: row $name: unknown key '$k'" }
        }
    }
    if {[llength $kinds] != 1} { error "noble: $path: row $name needs exactly one of max, min, absmax" }
    foreach k {text figure where} {
        if {![dict exists $r $k]} { error "noble: $path: row $name: '$k' missing" }
    }
    if {[dict get $r where] ni {corners mc}} { error "noble: $path: row $name: where must be corners or mc" }
    return $r
}

# The spec file of a block.
proc ::noble::spec::file_of {block} {
    return [file join [::noble::env::root] blocks $block $block.spec]
}

# Corner names a row is judged at.
proc ::noble::spec::row_corners {spec row} {
    if {[dict get $row where] eq "mc"} {
        if {![dict exists $spec mc]} { return mc }
        return [mc_set_names $spec]
    }
    return [dict keys [dict get $spec corners]]
}

# ---------------------------------------------------------------- figures

# Read a figures file: lines "corner figure value" (# comments and blank lines allowed).
# Returns a list of {corner figure value}. Any other line is an error.
proc ::noble::spec::read_figures {path} {
    if {![file exists $path]} { error "noble: figures file $path not found" }
    set out {}
    set ln 0
    foreach line [split [::noble::env::slurp $path] \n] {
        incr ln
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> c f v]} {
            error "noble: $path:$ln: unparsed line: $line"
        }
        if {![::noble::match::is_number $v]} { error "noble: $path:$ln: $f at $c is not a number: $v" }
        lappend out [list $c $f $v]
    }
    return $out
}

# One value of a figures list; an error when missing or given twice.
proc ::noble::spec::value {figs corner figure} {
    set hits [lsearch -all -inline -exact -index 1 [lsearch -all -inline -exact -index 0 $figs $corner] $figure]
    if {[llength $hits] == 0} { return -code error -errorcode [list NOBLE MISSING $figure $corner] "missing: $figure at $corner" }
    if {[llength $hits] > 1} { error "given twice: $figure at $corner" }
    return [lindex $hits 0 2]
}

# All values of a figure at a corner (the Monte Carlo rows).
proc ::noble::spec::values {figs corner figure} {
    set out {}
    foreach h [lsearch -all -inline -exact -index 0 $figs $corner] {
        if {[lindex $h 1] eq $figure} { lappend out [lindex $h 2] }
    }
    return $out
}

# (predicted - measured) / measured of a positive figure at CORNER: NAME measured against the
# prediction's PNAME (the same name unless given).
proc ::noble::spec::rel_err {name corner measured predicted {pname ""}} {
    if {$pname eq ""} { set pname $name }
    set m [value $measured $corner $name]
    set p [value $predicted $corner $pname]
    if {$m <= 0 || $p <= 0} { error "$name must be positive (measured $m, predicted $p)" }
    return [expr {($p - $m) / $m}]
}

# The per-run values of FIGURE in Monte Carlo set SET of a sets-form spec, in run order; an error
# (with the reason) unless the set holds exactly the spec's runs for the form that ran: the
# row "SET mc_long 0|1" names the form, the rows "SET offset_seed N" must be that form's seeds
# (no run missing, none twice, none foreign), and FIGURE must have one value a run.
# The sample of the offset model's row (offset_model_err) of a Monte Carlo set: every run's
# operating-point offset vos_op and its more draws vos_d1 .. vos_d5 (the set's runs times six).
proc ::noble::spec::offset_model_sample {spec figs set} {
    set out {}
    foreach f {vos_op vos_d1 vos_d2 vos_d3 vos_d4 vos_d5} { lappend out {*}[mc_values $spec $figs $set $f] }
    return $out
}

proc ::noble::spec::mc_values {spec figs set figure} {
    if {![mc_has_sets $spec]} {
        if {$set ne "mc"} { error "no Monte Carlo set $set" }
        set v [values $figs mc $figure]
        set runs [dict get $spec mc runs]
        if {[llength $v] != $runs} { error "$figure: [llength $v] Monte Carlo runs, the spec asks $runs" }
        return $v
    }
    if {$set ni [mc_set_names $spec]} { error "no Monte Carlo set $set in the spec" }
    set long [value $figs $set mc_long]
    if {$long ni {0 1}} { error "$set mc_long must be 0 or 1, not $long" }
    set form [expr {$long ? "long" : "short"}]
    set want [mc_seeds $spec $form]
    set seeds [values $figs $set offset_seed]
    set v [values $figs $set $figure]
    if {[llength $seeds] != [llength $want]} {
        error "$set: [llength $seeds] Monte Carlo runs, the spec asks [llength $want] ($form form)"
    }
    if {[lsort -integer $seeds] ne [lsort -integer $want]} {
        error "$set: the runs' seeds are not the spec's $form-form seeds"
    }
    if {[llength $v] != [llength $want]} {
        error "$figure: [llength $v] values in $set, the spec asks [llength $want] runs ($form form)"
    }
    foreach x $v {
        if {![::noble::match::is_number $x]} { error "$figure in $set is not a number: $x" }
    }
    return $v
}

# The figure a row judges, at one corner, from the measured and the predicted figures.
# Returns the value; an error (with a reason) when it cannot be formed.
proc ::noble::spec::derive {spec figure corner measured predicted} {
    switch -- $figure {
        tau_err { return [rel_err tau $corner $measured $predicted] }
        beta_err { return [rel_err beta $corner $measured $predicted] }
        tau_fu {
            set fu [value $measured $corner fu]
            if {$fu <= 0} { error "fu must be positive ($fu)" }
            return [expr {1.0 / (2.0 * acos(-1) * $fu)}]
        }
        cm_err {
            # The output common-mode error of the stepped cycles: the largest in magnitude.
            set v {}
            foreach k {cm_1p cm_1n cm_2p cm_2n} { lappend v [value $measured $corner $k] }
            return [::noble::pick::worst_magnitude $v]
        }
        idd {
            # Both supply-current figures are judged; the worse (greater) one counts.
            return [::noble::pick::worst [list [value $measured $corner idd_op] [value $measured $corner idd_avg]] max]
        }
        offset {
            # |mean| + 3 sigma of the set's offsets.
            if {$corner eq "mc" && ![mc_has_sets $spec]} {
                set runs [dict get $spec mc runs]
                set v [values $measured mc offset]
                if {[llength $v] != $runs} { error "offset: [llength $v] Monte Carlo runs, the spec asks $runs" }
                return [::noble::pick::mean_3sigma $v]
            }
            return [::noble::pick::mean_3sigma [mc_values $spec $measured $corner offset]]
        }
        cm_err_mc {
            # The output common-mode error over the set's runs: the largest in magnitude.
            return [::noble::pick::worst_magnitude [mc_values $spec $measured $corner cm_out]]
        }
        offset_model_err {
            # The tool's offset sigma at the set's nominal corner pair against the sample sigma
            # of the set's operating-point draws (offset_model_sample): (predicted - measured)
            # / measured.
            if {![mc_has_sets $spec]} { error "offset_model_err needs the sets form of mc" }
            set sig [::noble::pick::sigma [offset_model_sample $spec $measured $corner]]
            set p [value $predicted [dict get $spec mc sets $corner nominal] vos_sigma]
            if {$sig <= 0 || $p <= 0} { error "offset sigma must be positive (measured $sig, predicted $p)" }
            return [expr {($p - $sig) / $sig}]
        }
        noise_err {
            # The tool's integrated noise against .noise on the two static phase circuits.
            return [rel_err noise_ac $corner $measured $predicted noise]
        }
        tr_err {
            # Each phase's static transient with the noise sources against .noise of the same
            # sources: the larger relative error in magnitude of the two phases.
            set e {}
            foreach k {1 2} {
                set m [value $measured $corner n${k}_placed]
                if {$m <= 0} { error "n${k}_placed must be positive ($m)" }
                lappend e [expr {([value $measured $corner tr$k] - $m) / $m}]
            }
            return [::noble::pick::worst_magnitude $e]
        }
        ge_settle {
            # The 1 V step's gain error from the settling bench: its settled step's static error
            # with the dynamic error left at the end of a regular phase, net of the output offset
            # at zero input (vos_out, the gain bench's at the same pair), as ge_1 is: a layout's
            # offset of 0.27 mV would otherwise read as 0.027 % of gain error.
            set v [value $measured $corner vod_step]
            set e [value $measured $corner settle_err]
            set o [value $measured $corner vos_out]
            return [expr {1.0 - ($v - $o) * (1.0 - $e)}]
        }
        default {
            # pred.NAME: the tool's prediction of NAME at the corner.
            if {[string match pred.* $figure]} { return [value $predicted $corner [string range $figure 5 end]] }
            return [value $measured $corner $figure]
        }
    }
}

# Judge VALUE against a row. Returns pass or FAIL. A row marked `positive 1` judges a
# magnitude that has a sign of its own (a current drawn from the supply): a value of zero or
# less fails it whatever its limit.
proc ::noble::spec::judge {row value} {
    set lim [dict get $row limit]
    switch -- [dict get $row kind] {
        max    { set ok [expr {$value <= $lim}] }
        min    { set ok [expr {$value >= $lim}] }
        absmax { set ok [expr {abs($value) <= $lim}] }
    }
    if {[dict exists $row positive] && [dict get $row positive] && $value <= 0} { set ok 0 }
    return [expr {$ok ? "pass" : "FAIL"}]
}

# The verdict of a block: FIGS is a dict VIEW -> {measured LIST predicted LIST ?failed LIST?
# ?notrun LIST?} or {notbuilt REASON}, where a view that was not run is absent; FAILED lists the
# bench runs of the view that ended without their figures, NOTRUN the runs that CI's short form
# left out (each {analysis label reason}, from the bench's failed.txt and notrun.txt), NOTBUILT
# why a declared view cannot be built yet (view_not_built). Returns a list of dicts {row view
# corner figure value limit kind verdict note}; verdict pass, FAIL, MISSING, NOT RUN or NOT
# BUILT. Each failed run is a FAIL row of its own (row run:ANALYSIS, its corner or Monte Carlo
# run in the corner column), besides the rows its figures would have fed (MISSING); a row whose
# figures a left-out run would have given is NOT RUN (::noble::spec::not_run); every row of a
# view not built is NOT BUILT, with the reason.
proc ::noble::spec::verdict {spec figs} {
    set out {}
    foreach view [dict get $spec views] {
        if {[dict exists $figs $view failed]} {
            foreach f [dict get $figs $view failed] {
                lassign $f a label reason
                lappend out [dict create row run:$a view $view corner $label figure - value "" limit "" kind run \
                    verdict FAIL note "the run ended without its figures: $reason"]
            }
        }
        foreach row [dict get $spec rows] {
            foreach corner [row_corners $spec $row] {
                set v [dict create row [dict get $row name] view $view corner $corner \
                    figure [dict get $row figure] limit [dict get $row limit] kind [dict get $row kind] \
                    value "" verdict MISSING note ""]
                if {[absent v $figs $view]} {
                } elseif {[catch {derive $spec [dict get $row figure] $corner \
                        [dict get $figs $view measured] [dict get $figs $view predicted]} val opts]} {
                    dict set v note $val
                    not_run v $spec [dict get $figs $view] $opts
                } else {
                    dict set v value $val
                    dict set v verdict [judge $row $val]
                    if {[dict exists $row positive] && [dict get $row positive] && $val <= 0} {
                        dict set v note "not positive: the row judges a magnitude with a sign of its own (a sign error fails)"
                    }
                }
                if {[dict exists $row stretch] && [dict get $row stretch]} {
                    dict set v stretch 1
                    dict set v note [string trimright "stretch row: gates nothing; [dict get $v note]" "; "]
                }
                lappend out $v
            }
        }
        # Agreement between each reported figure and its independent simulation.
        foreach ag [dict get $spec agree] {
            foreach corner [dict keys [dict get $spec corners]] {
                set v [dict create row "agree:[dict get $ag a]~[dict get $ag b]" view $view corner $corner \
                    figure [dict get $ag a] limit [dict get $ag tol] kind [dict get $ag how] \
                    value "" verdict MISSING note ""]
                if {[absent v $figs $view]} {
                } elseif {[catch {
                    set m [dict get $figs $view measured]
                    set p [dict get $figs $view predicted]
                    list [derive $spec [dict get $ag a] $corner $m $p] [derive $spec [dict get $ag b] $corner $m $p]
                } pair opts]} {
                    dict set v note $pair
                    not_run v $spec [dict get $figs $view] $opts
                } else {
                    lassign $pair a b
                    if {[dict get $ag how] eq "rel"} {
                        set ok [::noble::match::close $a $b [dict get $ag tol] 0]
                    } else {
                        set ok [::noble::match::close $a $b 0 [dict get $ag tol]]
                    }
                    dict set v value "[format %.4g $a] vs [format %.4g $b]"
                    dict set v verdict [expr {$ok ? "pass" : "FAIL"}]
                }
                lappend out $v
            }
        }
        # Agreement run by run over each Monte Carlo set: every run's A against the same run's
        # B; the row shows the run farthest apart.
        foreach ag [dict get $spec agree_mc] {
            foreach set [mc_set_names $spec] {
                set v [dict create row "agree:[dict get $ag a]~[dict get $ag b]" view $view corner $set \
                    figure [dict get $ag a] limit [dict get $ag tol] kind [dict get $ag how] \
                    value "" verdict MISSING note ""]
                if {[absent v $figs $view]} {
                } elseif {[catch {agree_runs $spec [dict get $figs $view measured] $set $ag} res opts]} {
                    dict set v note $res
                    not_run v $spec [dict get $figs $view] $opts
                } else {
                    lassign $res ok a b seed nbad n
                    dict set v value "[format %.4g $a] vs [format %.4g $b]"
                    dict set v verdict [expr {$ok ? "pass" : "FAIL"}]
                    set what [expr {$seed eq "" ? "" : " (seed $seed)"}]
                    dict set v note "farthest apart of $n runs$what; $nbad outside"
                }
                lappend out $v
            }
        }
    }
    return $out
}

# 1 when VIEW has no figures to judge (the row dict in vVar then says why: "view V not run",
# MISSING; or the view is not built, NOT BUILT with the reason), else 0.
proc ::noble::spec::absent {vVar figs view} {
    upvar 1 $vVar v
    if {![dict exists $figs $view]} {
        dict set v note "view $view not run"
        return 1
    }
    if {[dict exists $figs $view notbuilt]} {
        dict set v verdict "NOT BUILT"
        dict set v note [dict get $figs $view notbuilt]
        return 1
    }
    return 0
}

# A row that could not be formed because a figure is missing (error code NOBLE MISSING FIGURE
# CORNER) whose bench the step's CI short form left out at that pair (notrun.txt): the row's
# verdict becomes NOT RUN, with the reason. A Monte Carlo set that CI's short form left out
# (its Monte Carlo bench listed with the set's name) makes every row of that set NOT RUN. Any
# other missing figure stays MISSING.
proc ::noble::spec::not_run {vVar spec viewfigs opts} {
    upvar 1 $vVar v
    set code [dict get $opts -errorcode]
    if {[lrange $code 0 1] ne {NOBLE MISSING} || ![dict exists $viewfigs notrun]} return
    lassign [lrange $code 2 3] figure corner
    set mcb [expr {[dict exists $spec mc_benches] ? [dict get $spec mc_benches] : {}}]
    foreach n [dict get $viewfigs notrun] {
        lassign $n a label reason
        if {$label ne $corner} continue
        if {[dict exists $mcb $a] && $corner in [mc_set_names $spec]} {
            dict set v verdict "NOT RUN"
            dict set v note "Monte Carlo set $corner not run: $reason"
            return
        }
        if {![dict exists $spec benches $a]} continue
        if {$figure ni [dict get $spec benches $a]} continue
        dict set v verdict "NOT RUN"
        dict set v note "$a bench not run at $corner: $reason"
        return
    }
}

# One agree_mc line over set SET: {ok a b seed nbad n}, A and B of the run farthest apart
# (relative or absolute, as the line says), its seed, and the count of runs outside.
proc ::noble::spec::agree_runs {spec figs set ag} {
    set as [mc_values $spec $figs $set [dict get $ag a]]
    set bs [mc_values $spec $figs $set [dict get $ag b]]
    set seeds [expr {[mc_has_sets $spec] ? [values $figs $set offset_seed] : [lrepeat [llength $as] ""]}]
    set tol [dict get $ag tol]
    set rel [expr {[dict get $ag how] eq "rel"}]
    set nbad 0
    set worst -1.0
    foreach a $as b $bs s $seeds {
        set ok [expr {$rel ? [::noble::match::close $a $b $tol 0] : [::noble::match::close $a $b 0 $tol]}]
        if {!$ok} { incr nbad }
        set d [expr {abs($a - $b)}]
        if {$rel} { set d [expr {$d / max(abs($a), abs($b), 1e-300)}] }
        if {$d > $worst} { set worst $d; set wa $a; set wb $b; set ws $s }
    }
    return [list [expr {$nbad == 0}] $wa $wb $ws $nbad [llength $as]]
}

# The figures of a block as the benches and the sizing left them in the build folder, with
# the runs that failed (failed.txt beside the figures, written by the bench step); a declared
# view whose sub-block's extraction does not exist is {notbuilt REASON}.
proc ::noble::spec::collect {spec} {
    set block [dict get $spec block]
    set figs [dict create]
    set predf [::noble::env::build $block size predicted.txt]
    foreach view [dict get $spec views] {
        set why [view_not_built $spec $view]
        if {$why ne ""} {
            dict set figs $view [dict create notbuilt $why]
            continue
        }
        set mf [::noble::env::build $block $view figures.txt]
        if {![file exists $mf]} continue
        set pred {}
        if {[file exists $predf]} { set pred [read_figures $predf] }
        dict set figs $view [dict create measured [read_figures $mf] predicted $pred \
            failed [read_runs [::noble::env::build $block $view failed.txt]] \
            notrun [read_runs [::noble::env::build $block $view notrun.txt]]]
    }
    return $figs
}

# The failed runs of a bench step (failed.txt), or the runs its CI short form left out
# (notrun.txt): lines "ANALYSIS LABEL REASON..." (# comments allowed), as a list of {analysis
# label reason}; none when the file is missing. An unparsed line is an error.
proc ::noble::spec::read_runs {path} {
    if {![file exists $path]} { return {} }
    set out {}
    set ln 0
    foreach line [split [::noble::env::slurp $path] \n] {
        incr ln
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^\s*(\S+)\s+(\S+)\s+(\S.*)$} $line -> a l r]} { error "noble: $path:$ln: unparsed line: $line" }
        lappend out [list $a $l [string trim $r]]
    }
    return $out
}

# Format a verdict as a fixed-width table.
proc ::noble::spec::table {verdict} {
    set lines [list [format "%-22s %-4s %-6s %-10s %-26s %-8s %-8s %s" row view corner figure value limit verdict note]]
    foreach v $verdict {
        set val [dict get $v value]
        if {[::noble::match::is_number $val]} { set val [format %.4g $val] }
        lappend lines [format "%-22s %-4s %-6s %-10s %-26s %-8s %-8s %s" [dict get $v row] [dict get $v view] \
            [dict get $v corner] [dict get $v figure] $val "[dict get $v kind] [dict get $v limit]" \
            [dict get $v verdict] [dict get $v note]]
    }
    return [join $lines \n]
}

# Count of rows that are not pass; a stretch row is judged and printed and gates nothing, a row
# NOT RUN (its bench left out at that pair by CI's short form) is printed with its reason and
# counted apart (not_run_count), and so is a row NOT BUILT (a declared view whose sub-block's
# extraction does not exist yet: not_built_count; the unmet list holds such rows).
proc ::noble::spec::misses {verdict} {
    set n 0
    foreach v $verdict {
        if {[dict exists $v stretch] && [dict get $v stretch]} continue
        if {[dict get $v verdict] ni {pass {NOT RUN} {NOT BUILT}}} { incr n }
    }
    return $n
}

proc ::noble::spec::not_run_count {verdict} {
    return [llength [lsearch -all -exact [lmap v $verdict {dict get $v verdict}] "NOT RUN"]]
}

proc ::noble::spec::not_built_count {verdict} {
    return [llength [lsearch -all -exact [lmap v $verdict {dict get $v verdict}] "NOT BUILT"]]
}

# Write the verdict (table and a machine-readable list) into the build folder.
proc ::noble::spec::save {spec verdict} {
    set block [dict get $spec block]
    ::noble::env::spit [::noble::env::build $block verdict.txt] "[table $verdict]\n"
    set lines {}
    foreach v $verdict { lappend lines [list $v] }
    ::noble::env::spit [::noble::env::build $block verdict.tcl] "[join $lines \n]\n"
}

# `noble-settle check BLOCK`: print the verdict table; an error when any row misses.
proc ::noble::cli::check {args} {
    if {[llength $args] != 1} { error "usage: noble-settle check BLOCK" }
    set block [lindex $args 0]
    set spec [::noble::spec::load [::noble::spec::file_of $block]]
    set verdict [::noble::spec::verdict $spec [::noble::spec::collect $spec]]
    # The structural check of the switches' phases, on each view's netlist (a spec that names
    # clocks: ::noble::phases).
    # A view not built yet has its switch rows NOT BUILT, with the reason.
    if {[llength [lindex [::noble::phases::of_spec $spec] 1]]} {
        foreach view [dict get $spec views] {
            set nb [::noble::spec::view_not_built $spec $view]
            if {$nb ne ""} {
                lappend verdict {*}[::noble::phases::verdict $spec $view "" $nb "NOT BUILT"]
                continue
            }
            set path ""
            set why ""
            if {[catch {::noble::phases::netlist $block $view} path]} { set why $path }
            lappend verdict {*}[::noble::phases::verdict $spec $view $path $why]
        }
    }
    # The layout's rows (DRC, LVS, the ring-and-dummy check, area), when the block declares
    # its layout checks and was laid out in this build (::noble::layout::verdict_rows).
    lappend verdict {*}[::noble::layout::verdict_rows $block $spec]
    ::noble::spec::save $spec $verdict
    puts [::noble::spec::table $verdict]
    set n [::noble::spec::misses $verdict]
    set ns 0
    foreach v $verdict {
        if {[dict exists $v stretch] && [dict get $v stretch] && [dict get $v verdict] ni {pass {NOT RUN} {NOT BUILT}}} { incr ns }
    }
    set st [expr {$ns ? " ($ns stretch rows missed: they gate nothing)" : ""}]
    set nr [::noble::spec::not_run_count $verdict]
    if {$nr} { append st " ($nr rows NOT RUN: their benches ran in CI's short form, at fewer pairs; `noble-settle bench` without --ci runs every pair)" }
    set nb [::noble::spec::not_built_count $verdict]
    if {$nb} { append st " ($nb rows NOT BUILT: [join [lsort -unique [lmap v $verdict {expr {[dict get $v verdict] eq {NOT BUILT} ? [dict get $v view] : [continue]}}]] {, }] not built; the unmet list holds them)" }
    if {$n} { error "$n of [llength $verdict] rows of $block are not met (see the table above)$st" }
    puts "every row of $block that gates is met ([llength $verdict] rows)$st"
}
