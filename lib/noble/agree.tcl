# Agreement of the gm/ID tables with independent operating points: a fixed list of
# off-grid bias points (tests/cases/tables/agreement/points.txt, drawn once with a recorded
# seed by `noble-settle agree --draw SEED`), each simulated by its own ngspice .op deck
# written here, apart from the table generator (the device at the point's L, its three
# bias voltages as sources, the model's operating-point vectors printed), and each looked
# up in the tables (forward by vgs; and gm_id -> id_w, the inverse lookup the sizing uses).
#
# The judgement (`judge`):
#   - error = table / op - 1 for each quantity of each point; |error| over its tolerance
#     (below) is a listed miss, printed with its figures; it does not fail the check.
#   - a gross error fails the check: opposite signs (or a zero), or a ratio of 1.5 or more
#     either way (a column scaled by 2 shows as 2 within the tables' own error of a few
#     per cent; per width against total; nmos against pmos). The largest error of an
#     undamaged table at these points is well under it (the report gives it).
#   - the median |error| of each quantity at each corner must be within its tolerance.
#   - an inverse lookup that the tables refuse (the op's gm/ID above the table's peak) is a
#     listed miss with an unbounded error; a forward lookup or an .op output that fails is
#     an error of the whole check, never a skipped point.
# cap_cmim: the densities of the tables against an AC deck of other sizes at each cap
# corner, held to the capacitance tolerance.
namespace eval ::noble::agree {
    # Tolerances on |table/op - 1|: the tables issue's item 4.
    variable tolerances {
        id_w 0.02  gm_id 0.02  cgg_w 0.02  gds_id 0.10  sid_w 0.10  id_w_by_gm_id 0.03  c_cmim 0.02
    }
    # What each quantity is, for the report.
    variable what {
        id_w          "drain current per width, by vgs"
        gm_id         "gm/ID, by vgs"
        cgg_w         "total gate capacitance per width, by vgs"
        gds_id        "gds/ID, by vgs"
        sid_w         "thermal drain-current noise per width, by vgs"
        id_w_by_gm_id "drain current per width from the op's gm/ID (inverse lookup)"
        c_cmim        "cap_cmim capacitance from the area and perimeter densities"
    }
    variable mos_quantities {id_w gm_id cgg_w gds_id sid_w id_w_by_gm_id}
    # A gross error: a ratio at or beyond this factor either way.
    variable gross_factor 1.5
    # cap_cmim sizes (w l, metres) other than the two the tables were solved from.
    variable cmim_sizes {{25e-6 15e-6} {7e-6 30e-6}}
    # The points file's columns.
    variable columns {id device corner L vgs vds vsb branch}
    # Drawing: ranges of the sizing (the tables issue's item 4) and the VGS grid step to keep
    # away from (the short and full grids' 25 mV), with the least distance to it.
    variable draw_ranges {vgs {0.15 2.5} vds {0.2 3.0} vsb {0.0 1.4} gm_id {5.0 25.0}}
    variable draw_vgs_step 0.025
    variable draw_vgs_gap 0.002
    # The error of a refused lookup: above every finite error.
    variable refused 1e300
}

# ---------------------------------------------------------------- the points

proc ::noble::agree::points_file {} {
    return [file join [::noble::env::root] tests cases tables agreement points.txt]
}

# Read a points file: a list of dicts (id device corner L vgs vds vsb branch).
proc ::noble::agree::read_points {file} {
    variable columns
    if {![file exists $file]} { error "noble: agreement points $file are missing" }
    set pts {}
    set cols ""
    set ids {}
    set ln 0
    foreach line [split [::noble::env::slurp $file] \n] {
        incr ln
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {[lindex $line 0] eq "columns"} { set cols [lrange $line 1 end]; continue }
        if {[lindex $line 0] eq "seed"} continue
        if {$cols ne $columns} { error "noble: $file line $ln: a point before the line 'columns $columns'" }
        if {[catch {llength $line} n] || $n != [llength $columns]} {
            error "noble: $file line $ln: not [llength $columns] fields: '$line'"
        }
        set p [dict create]
        foreach c $columns v $line { dict set p $c $v }
        dict set p device [::noble::tables::device [dict get $p device]]
        dict set p corner [::noble::tables::corner [dict get $p corner]]
        foreach c {L vgs vds vsb} {
            if {![::noble::match::is_number [dict get $p $c]]} { error "noble: $file line $ln: $c '[dict get $p $c]' is not a number" }
        }
        if {[dict get $p branch] ni {above below}} { error "noble: $file line $ln: branch '[dict get $p branch]' (above or below)" }
        if {[dict get $p id] in $ids} { error "noble: $file line $ln: point [dict get $p id] given twice" }
        lappend ids [dict get $p id]
        lappend pts $p
    }
    if {![llength $pts]} { error "noble: $file holds no points" }
    return $pts
}

# ---------------------------------------------------------------- the independent decks

# The .op deck of one point: the reference device of the tables (W, fingers) at the
# point's L and bias; for the pmos the gate and drain go below the source and the bulk
# above it. Extra VGS steps (EXTRA, volts) add more operating points (the draw uses one to
# tell the side of the gm/ID peak).
proc ::noble::agree::op_deck {p {extra {}}} {
    set r [::noble::tables::reference]
    dict with p {}
    set pair [dict get $::noble::tables::corners $corner]
    set s [expr {$device eq "sg13_hv_pmos" ? -1 : 1}]
    set x "@n.xm1.n$device"
    set d "* noble-settle agree: $id, $device at [dict get $pair mos]/[dict get $pair cap], independent .op\n"
    append d ".lib cornerMOShv.lib [dict get $pair mos]\n.lib cornerCAP.lib [dict get $pair cap]\n"
    append d ".temp [dict get $r temp]\n"
    append d "Vgs g 0 [expr {$s * $vgs}]\nVds d 0 [expr {$s * $vds}]\nVbs b 0 [expr {-$s * $vsb}]\n"
    append d "XM1 d g 0 b $device w=[dict get $r W_ref] l=$L ng=[dict get $r ng] m=1\n"
    append d ".control\n"
    set k 0
    foreach dv [concat 0 $extra] {
        if {$k} { append d "alter Vgs [expr {$s * ($vgs + $dv)}]\n" }
        append d "op\n"
        foreach v {ids gm gds cgg cgsol cgdol lp_cgbov sid vth} {
            append d "echo \"noble: op${k}_$v \$&$x\[$v\]\"\n"
        }
        incr k
    }
    append d ".endc\n.end\n"
    return $d
}

# Per-width and ratio quantities of one operating point's vectors (OP: dict of the raw
# vectors ids gm gds cgg cgsol cgdol lp_cgbov sid, SI). The pmos prints ids and gm positive.
proc ::noble::agree::op_quantities {op} {
    set W [dict get [::noble::tables::reference] W_ref]
    dict with op {}
    set i [expr {abs($ids)}]
    if {$i == 0} { error "noble: the .op drain current is zero" }
    return [dict create id_w [expr {$i / $W}] gm_id [expr {$gm / $i}] gds_id [expr {$gds / $i}] \
        cgg_w [expr {($cgg + $cgsol + $cgdol + $lp_cgbov) / $W}] sid_w [expr {$sid / $W}] vth $vth]
}

# Parse one point's ngspice output: the quantities at operating point K (0: the point).
proc ::noble::agree::op_parse {output {k 0}} {
    set names {}
    foreach v {ids gm gds cgg cgsol cgdol lp_cgbov sid vth} { lappend names op${k}_$v }
    set f [::noble::spice::figures $output $names]
    set op [dict create]
    foreach v {ids gm gds cgg cgsol cgdol lp_cgbov sid vth} { dict set op $v [dict get $f op${k}_$v] }
    return [op_quantities $op]
}

# Run every point's deck (one run folder each, in parallel) under DIR. Returns a dict
# id -> quantities. EXTRA as for op_deck; then id -> list of quantities, one per point.
proc ::noble::agree::op_run {points dir {extra {}}} {
    set runs {}
    foreach p $points {
        set rd [::noble::env::fresh_dir [file join $dir [dict get $p id]]]
        ::noble::env::spit [file join $rd op.cir] [op_deck $p $extra]
        lappend runs [list $rd op.cir]
    }
    set out [dict create]
    foreach p $points r [::noble::spice::run_many $runs] {
        if {![llength $extra]} {
            dict set out [dict get $p id] [op_parse [dict get $r output]]
        } else {
            set l {}
            for {set k 0} {$k <= [llength $extra]} {incr k} { lappend l [op_parse [dict get $r output] $k] }
            dict set out [dict get $p id] $l
        }
    }
    return $out
}

# The outputs of a finished op_run under DIR read again (for damaged-copy tests).
proc ::noble::agree::op_read {points dir} {
    set out [dict create]
    foreach p $points {
        set log [file join $dir [dict get $p id] ngspice.log]
        if {![file exists $log]} { error "noble: .op output of [dict get $p id] is missing ($log)" }
        dict set out [dict get $p id] [op_parse [::noble::env::slurp $log]]
    }
    return $out
}

# ---------------------------------------------------------------- the tables' side

# The tables' values at each point: id -> dict quantity -> value, or for the inverse
# lookup a refusal {refused MESSAGE}. OP supplies the op's gm/ID for the inverse lookup.
proc ::noble::agree::table_side {grid points op} {
    set out [dict create]
    foreach p $points {
        dict with p {}
        set v [dict create]
        foreach q {id_w gm_id cgg_w gds_id sid_w} {
            dict set v $q [::noble::tables::lookup $grid $corner $device $L $vds $vsb vgs $vgs $q]
        }
        set g [dict get $op $id gm_id]
        if {[catch {::noble::tables::lookup $grid $corner $device $L $vds $vsb gm_id $g id_w $branch} r opts]} {
            if {[dict get $opts -errorcode] ne {NOBLE TABLES OUTSIDE}} { return -options $opts $r }
            dict set v id_w_by_gm_id [list refused $r]
        } else {
            dict set v id_w_by_gm_id $r
        }
        dict set out $id $v
    }
    return $out
}

# ---------------------------------------------------------------- cap_cmim

# The cap_cmim deck: each size driven by an AC current of 1 A (a 1 TOhm resistor gives the
# node its DC path), its capacitance from the node's admittance at 100 kHz (the tables solve
# theirs from a voltage-driven AC at 1 MHz).
proc ::noble::agree::cmim_deck {capc} {
    variable cmim_sizes
    set d "* noble-settle agree: cap_cmim at cap_$capc, [llength $cmim_sizes] sizes, current-driven AC at 100 kHz\n"
    append d ".lib cornerCAP.lib cap_$capc\n"
    set names {}
    foreach wl $cmim_sizes {
        lassign $wl w l
        set k [llength $names]
        append d "I$k 0 n$k dc 0 ac 1\nR$k n$k 0 1e12\nXC$k n$k 0 cap_cmim w=$w l=$l\n"
        lappend names $k
    }
    append d ".control\nac lin 1 100k 100k\n"
    foreach k $names {
        append d "let cap$k = imag(1/v(n$k))/(2*pi*100e3)\necho \"noble: c$k \$&cap$k\"\n"
    }
    append d ".endc\n.end\n"
    return $d
}

# cap_cmim rows: a list of dicts {id corner w l table op}.
proc ::noble::agree::cmim_run {grid dir} {
    variable cmim_sizes
    set runs {}
    set cc {typ wcs bcs}
    foreach c $cc {
        set rd [::noble::env::fresh_dir [file join $dir cmim_$c]]
        ::noble::env::spit [file join $rd cmim.cir] [cmim_deck $c]
        lappend runs [list $rd cmim.cir]
    }
    set rows {}
    foreach c $cc r [::noble::spice::run_many $runs] {
        set names {}
        for {set i 0} {$i < [llength $cmim_sizes]} {incr i} { lappend names c$i }
        set f [::noble::spice::figures [dict get $r output] $names]
        set d [::noble::tables::cmim $grid $c]
        set i 0
        foreach wl $cmim_sizes {
            lassign $wl w l
            set tab [expr {[dict get $d area] * $w * $l + [dict get $d perimeter] * 2.0 * ($w + $l)}]
            lappend rows [dict create id "cmim_${c}_$i" corner $c w $w l $l table $tab op [dict get $f c$i]]
            incr i
        }
    }
    return $rows
}

# ---------------------------------------------------------------- the judgement

# Error of a table value against an op value: {error gross}. A refusal (and a zero op
# value) has the error `refused` (unbounded): it counts above every finite error.
proc ::noble::agree::error_of {table op} {
    variable gross_factor
    variable refused
    if {[llength $table] == 2 && [lindex $table 0] eq "refused"} { return [list $refused 0] }
    if {![::noble::match::is_number $table] || ![::noble::match::is_number $op]} {
        error "noble: not a number: table '$table', op '$op'"
    }
    if {$op == 0} { return [list $refused 1] }
    if {$table == 0 || ($table < 0) != ($op < 0)} { return [list [expr {$table / $op - 1.0}] 1] }
    set r [expr {$table / $op}]
    set gross [expr {$r >= $gross_factor || $r <= 1.0 / $gross_factor}]
    return [list [expr {$r - 1.0}] $gross]
}

# Judge the points. POINTS as read_points; OP id -> op quantities; TAB id -> table values;
# CMIM rows of cmim_run (may be empty). Returns a dict:
#   rows     list of {id device corner quantity table op error status} (status ok|miss|gross)
#   summary  dict corner -> quantity -> {n median max worst_id tol}
#   verdict  pass|fail, reasons (list)
proc ::noble::agree::judge {points op tab {cmim {}}} {
    variable tolerances
    variable mos_quantities
    set rows {}
    set errs [dict create]
    set reasons {}
    foreach p $points {
        dict with p {}
        if {![dict exists $op $id]} { error "noble: no .op result for point $id" }
        if {![dict exists $tab $id]} { error "noble: no table values for point $id" }
        foreach q $mos_quantities {
            set ref [dict get $op $id [expr {$q eq "id_w_by_gm_id" ? "id_w" : $q}]]
            set tv [dict get $tab $id $q]
            lassign [error_of $tv $ref] e gross
            set tol [dict get $tolerances $q]
            set status [expr {$gross ? "gross" : (abs($e) <= $tol ? "ok" : "miss")}]
            if {$gross} { lappend reasons "gross error at $id ($device $corner) $q: table $tv, op $ref" }
            lappend rows [list $id $device $corner $q $tv $ref $e $status]
            dict lappend errs [list $corner $q] [list $id [expr {abs($e)}]]
        }
    }
    foreach r $cmim {
        set id [dict get $r id]
        set corner [dict get $r corner]
        set tv [dict get $r table]
        set ref [dict get $r op]
        lassign [error_of $tv $ref] e gross
        set tol [dict get $tolerances c_cmim]
        set status [expr {$gross ? "gross" : (abs($e) <= $tol ? "ok" : "miss")}]
        if {$gross} { lappend reasons "gross error at $id c_cmim: table $tv, op $ref" }
        lappend rows [list $id cap_cmim $corner c_cmim $tv $ref $e $status]
        dict lappend errs [list $corner c_cmim] [list $id [expr {abs($e)}]]
    }
    set summary [dict create]
    dict for {k l} $errs {
        lassign $k corner q
        set vals [lmap x $l {lindex $x 1}]
        set med [::noble::pick::median $vals]
        set mx [::noble::pick::greatest $vals]
        set worst ""
        foreach x $l { if {[lindex $x 1] == $mx} { set worst [lindex $x 0]; break } }
        set tol [dict get $tolerances $q]
        dict set summary $corner $q [dict create n [llength $vals] median $med max $mx worst_id $worst tol $tol]
        if {!($med <= $tol)} { lappend reasons "median |error| of $q at $corner is [pct $med], over its tolerance [pct $tol]" }
    }
    return [dict create rows $rows summary $summary verdict [expr {[llength $reasons] ? "fail" : "pass"}] reasons $reasons]
}

proc ::noble::agree::pct {x} {
    variable refused
    if {abs($x) >= $refused} { return "refused" }
    return [format %.3f%% [expr {100.0 * $x}]]
}

# ---------------------------------------------------------------- the report

proc ::noble::agree::report {res grid points_file run} {
    variable what
    set t "# gm/ID tables against independent .op decks\n\n"
    append t "Made by $run. Tables: grid $grid. Points: `[string map [list [::noble::env::root]/ {}] $points_file]`\n"
    append t "(off-grid in VGS; L on and between table lengths), each point simulated by its own ngspice .op deck.\n"
    append t "Error = table / op - 1; a point over its tolerance is a listed miss; the check fails on a\n"
    append t "gross error (opposite sign, a ratio of 1.5 or more either way) or a median over its tolerance.\n\n"
    append t "Verdict: **[dict get $res verdict]**"
    if {[llength [dict get $res reasons]]} { append t " ([join [lrange [dict get $res reasons] 0 9] {; }])" }
    append t "\n\n"
    set summary [dict get $res summary]
    append t "| corner | quantity | tolerance | points | median abs error | max abs error | at |\n|---|---|---|---|---|---|---|\n"
    foreach c [lsort [dict keys $summary]] {
        foreach q [dict keys $what] {
            if {![dict exists $summary $c $q]} continue
            set s [dict get $summary $c $q]
            append t "| $c | $q | [pct [dict get $s tol]] | [dict get $s n] | [pct [dict get $s median]] | [pct [dict get $s max]] | [dict get $s worst_id] |\n"
        }
    }
    append t "\nQuantities: " [join [lmap {q w} $what {string cat "`$q` " $w}] "; "] ".\n\n"
    set misses [lsearch -all -inline -index 7 [dict get $res rows] miss]
    set gross [lsearch -all -inline -index 7 [dict get $res rows] gross]
    append t "## Listed misses ([llength $misses]) and gross errors ([llength $gross])\n\n"
    if {![llength $misses] && ![llength $gross]} { append t "None.\n" }
    if {[llength $misses] || [llength $gross]} {
        append t "| point | device | corner | quantity | table | op | error | status |\n|---|---|---|---|---|---|---|---|\n"
        foreach r [concat $gross $misses] {
            lassign $r id dev c q tv ov e st
            if {[llength $tv] == 2} { set tv "refused: [string map {| /} [lindex $tv 1]]" } else { set tv [format %.5g $tv] }
            append t "| $id | $dev | $c | $q | $tv | [format %.5g $ov] | [pct $e] | $st |\n"
        }
    }
    return $t
}

# The points behind the misses, for the report's reader.
proc ::noble::agree::points_table {points} {
    set t "| point | device | corner | L | vgs | vds | vsb | branch |\n|---|---|---|---|---|---|---|---|\n"
    foreach p $points {
        dict with p {}
        append t "| $id | $device | $corner | [format %.4g $L] | $vgs | $vds | $vsb | $branch |\n"
    }
    return $t
}

# ---------------------------------------------------------------- the whole check

# Run the check on GRID's tables: op decks under the build folder, the lookups, the
# judgement; write build/tables/GRID/agree/report.md and results.txt. Returns the result.
proc ::noble::agree::check {grid {points_file ""} {run ""}} {
    if {$points_file eq ""} { set points_file [points_file] }
    set points [read_points $points_file]
    set dir [::noble::tables::dir $grid agree]
    file mkdir $dir
    set op [op_run $points [file join $dir runs]]
    set tab [table_side $grid $points $op]
    set cm [cmim_run $grid [file join $dir runs]]
    set res [judge $points $op $tab $cm]
    if {$run eq ""} { set run "`noble-settle agree --grid $grid`" }
    set rep [report $res $grid $points_file $run]
    set ids [lsort -unique [lmap r [dict get $res rows] {expr {[lindex $r 7] eq "ok" ? [continue] : [lindex $r 0]}}]]
    set mp [lmap p $points {expr {[dict get $p id] in $ids ? $p : [continue]}}]
    if {[llength $mp]} { append rep "\n## The points of the listed misses\n\n" [points_table $mp] }
    ::noble::env::spit [file join $dir report.md] $rep
    set txt ""
    foreach r [dict get $res rows] { append txt [join $r " "] \n }
    ::noble::env::spit [file join $dir results.txt] $txt
    return $res
}

# ---------------------------------------------------------------- drawing the points

# Draw N points per device and corner with Tcl's generator seeded with SEED: rounds of 4 N
# candidates (`candidates`) per device and corner, each run through its own .op; a
# candidate is kept when its .op gm/ID lies in the range, until N are kept. The side of the
# gm/ID peak comes from a second .op 5 mV higher in VGS (gm/ID rising: below the peak).
proc ::noble::agree::draw {seed n grid dir} {
    variable draw_ranges
    expr {srand($seed)}
    lassign [dict get $draw_ranges gm_id] g0 g1
    set kept {}
    foreach corner {tt ss ff} {
        foreach dev $::noble::tables::devices {
            set got 0
            for {set round 0} {$got < $n && $round < 20} {incr round} {
                set cands [candidates $dev $corner $grid [expr {4 * $n}]]
                set ops [op_run $cands [file join $dir draw] {0.005}]
                foreach c $cands {
                    if {$got >= $n} break
                    lassign [dict get $ops [dict get $c id]] a b
                    set gm [dict get $a gm_id]
                    if {$gm < $g0 || $gm > $g1} continue
                    if {[dict get $b gm_id] > $gm} { dict set c branch below }
                    incr got
                    dict set c id [format %s_%s%02d $corner [string index $dev 8] $got]
                    lappend kept $c
                }
            }
            if {$got < $n} { error "noble: only $got of $n points of $dev at $corner found in range" }
        }
    }
    return $kept
}

# K candidate points of DEV at CORNER from Tcl's generator (seeded by the caller): L a table
# length of GRID (one in three) or log-uniform over the grid's lengths on a 10 nm grid, VGS
# uniform and at least draw_vgs_gap from the VGS grid, VDS and VSB uniform.
proc ::noble::agree::candidates {dev corner grid k} {
    variable draw_ranges
    variable draw_vgs_step
    variable draw_vgs_gap
    lassign [dict get $draw_ranges vgs] vg0 vg1
    lassign [dict get $draw_ranges vds] vd0 vd1
    lassign [dict get $draw_ranges vsb] vb0 vb1
    set Ls [dict get [::noble::tables::grid $grid] L $dev]
    set lmin [lindex $Ls 0]; set lmax [lindex $Ls end]
    set cands {}
    for {set i 0} {$i < $k} {incr i} {
        if {rand() < 1.0 / 3.0} {
            set L [lindex $Ls [expr {int(rand() * [llength $Ls])}]]
        } else {
            set L [expr {round(exp(log($lmin) + rand() * (log($lmax) - log($lmin))) / 1e-8) * 1e-8}]
        }
        while 1 {
            set vgs [format %.4f [expr {$vg0 + rand() * ($vg1 - $vg0)}]]
            set off [expr {fmod($vgs, $draw_vgs_step)}]
            if {min($off, $draw_vgs_step - $off) >= $draw_vgs_gap} break
        }
        set vds [format %.4f [expr {$vd0 + rand() * ($vd1 - $vd0)}]]
        set vsb [format %.4f [expr {$vb0 + rand() * ($vb1 - $vb0)}]]
        lappend cands [dict create id [format c%04d $i] device $dev corner $corner \
            L [format %.4g $L] vgs $vgs vds $vds vsb $vsb branch above]
    }
    return $cands
}

proc ::noble::agree::write_points {file points seed n grid} {
    variable columns
    variable draw_ranges
    set t "# Off-grid bias points of the gm/ID tables' agreement test (noble-settle agree).\n"
    append t "# Drawn by `noble-settle agree --draw $seed --n $n --grid $grid` on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]:\n"
    append t "# $n points per device and corner, Tcl's rand seeded with $seed; ranges [list $draw_ranges]\n"
    append t "# (gm_id: the point's own .op); L one in three a table length of grid $grid, else log-uniform\n"
    append t "# on a 10 nm grid; VGS at least 2 mV off the 25 mV VGS grid. branch: the side of the gm/ID\n"
    append t "# peak from a second .op 5 mV higher (below: gm/ID rising). For the pmos the voltages are\n"
    append t "# magnitudes (VSG, VSD, VBS). Draw again to change; the points are never edited.\n"
    append t "seed $seed\ncolumns $columns\n"
    foreach p $points {
        set l {}
        foreach c $columns { lappend l [dict get $p $c] }
        append t [join $l " "] \n
    }
    ::noble::env::spit $file $t
}

# ---------------------------------------------------------------- CLI

# noble-settle agree ?--grid short? ?--points FILE?     the check (non-zero exit on fail)
# noble-settle agree --draw SEED ?--n N? ?--grid short?  draw the points file again
proc ::noble::cli::agree {args} {
    set grid short
    set pfile ""
    set draw ""
    set n 20
    while {[llength $args]} {
        set args [lassign $args opt]
        if {![llength $args]} { error "usage: noble-settle agree ?--grid G? ?--points FILE? | --draw SEED ?--n N? (option '$opt' needs a value)" }
        set args [lassign $args val]
        switch -- $opt {
            --grid { set grid $val }
            --points { set pfile $val }
            --draw { set draw $val }
            --n { set n $val }
            default { error "usage: noble-settle agree ?--grid G? ?--points FILE? | --draw SEED ?--n N? (unknown '$opt')" }
        }
    }
    ::noble::tables::grid $grid
    if {$draw ne ""} {
        if {![string is integer -strict $draw] || ![string is integer -strict $n] || $n < 1} { error "--draw needs an integer seed and --n a count" }
        if {$pfile eq ""} { set pfile [::noble::agree::points_file] }
        set pts [::noble::agree::draw $draw $n $grid [::noble::tables::dir $grid agree]]
        ::noble::agree::write_points $pfile $pts $draw $n $grid
        puts "agree: [llength $pts] points written to $pfile"
        return
    }
    set res [::noble::agree::check $grid $pfile]
    set s [dict get $res summary]
    foreach c [lsort [dict keys $s]] {
        set line "agree: $c"
        dict for {q v} [dict get $s $c] {
            append line "  $q [::noble::agree::pct [dict get $v median]]/[::noble::agree::pct [dict get $v max]]"
        }
        puts $line
    }
    foreach r [dict get $res rows] {
        lassign $r id dev c q tv ov e st
        if {$st ne "ok"} { puts "agree: listed $st: $id $dev $c $q table [lindex $tv 0] op $ov error [::noble::agree::pct $e]" }
    }
    puts "agree: report [::noble::tables::dir $grid agree report.md]"
    puts "agree: verdict [dict get $res verdict]"
    if {[dict get $res verdict] ne "pass"} { error "the tables disagree with the .op decks: [join [dict get $res reasons] {; }]" }
}
