# Lookups in the gm/ID tables: any L in a device's range, any (VGS, VDS, VSB) inside the
# tables, forward (by vgs) and inverse (by gm_id or id_w).
#
#   lookup GRID CORNER DEV L VDS VSB BY VALUE QTY ?BRANCH?  -> number (SI units)
#   peak   GRID CORNER DEV L VDS VSB                        -> {vgs gm_id vlo}: the gm/ID peak
#                                                              and the start of the rise to it
#
# BY is vgs, gm_id or id_w; QTY any column of the tables (vgs included). For the pmos every
# voltage is a magnitude (vgs = VSG, vds = VSD, vsb = VBS).
#
# Any L: by interpolation between the table lengths, not by tables built on demand. The
# tables are cheap to sweep (about 45 us of ngspice a bias point), so the grid carries
# enough lengths (1.1x to 2x apart, closest at short L where the device changes fastest)
# that a smooth form in L is accurate, and a lookup never starts a simulation: the sizing
# can scan L on a fine set in one process, and a test of an off-grid L needs no ngspice run
# of its own.
#
# The form, on every axis, is the one the device follows:
#   - Along VGS: a monotone piecewise cubic (Fritsch-Carlson) through the curve's points;
#     id_w, sid_w, sfl_w and gds_id in their logarithm (exponential in weak inversion).
#     The model's gm/ids is not used as the slope of ln(id): for the pmos below the gm/ID
#     peak it departs from d ln(ids)/dVGS by up to a factor of 5 (leakage). In a comparison
#     run here on 2026-12-17 (tt, L = 1 um, about 200 off-grid .op points; the run is not
#     kept in the project) the monotone cubic of ln(id) was as accurate as a Hermite cubic
#     with gm/ids as its slope, and better below the pmos peak.
#   - Across VDS, VSB and L: the neighbouring grid curves (up to four on each axis, two on
#     each side) are read at the same overdrive VGS - Vth (each at VGS + its own Vth - the
#     interpolated Vth), so that the body effect, DIBL and the threshold's change with L
#     move the curves instead of smearing them; the readings are combined by the same
#     monotone cubic, in VDS, VSB and ln(L), in the logarithm for the columns above (and
#     for the capacitances across L, which scale with it). Vth itself is combined the same
#     way (linear values). Where a shifted VGS falls outside the sweep it is held at the
#     sweep's end (the curves are flat there: VGS = 0 of an off switch).
#   - A point on a grid value of an axis uses that grid curve alone: at grid points the
#     lookup returns the file's numbers.
# The measured accuracy against independent ngspice .op decks is the agreement test's
# (tests/cases/tables/agreement, `noble-settle agree`).
#
# Inverse lookups solve the forward lookup itself (a bracketed root finder on VGS), so that
# a lookup by gm_id or id_w and the forward lookup at the VGS it gives agree:
#   - by id_w: on the whole sweep (id_w rises with VGS in every table); a value below the
#     curve's least (at VGS = 0) or above its greatest is an error that names both ends.
#   - by gm_id: gm/ID rises to a peak and falls. BRANCH "above" (the default, the one the
#     sizing uses) is the weak-to-strong branch, VGS from the peak up; "below" is the side
#     under the peak (deep subthreshold, where leakage lowers gm/ID). A gm_id above the
#     peak is an error that names the peak and its VGS; one below the branch's least too.
# Nothing snaps: a value is never taken as a grid point unless it is one within 1e-9
# (relative) of the axis, and nothing outside a table is extrapolated. A value that the
# curve or its branch does not reach is an error with the error code {NOBLE TABLES OUTSIDE}.
namespace eval ::noble::tables {
    # Columns interpolated in their logarithm (when every value used is positive).
    variable log_columns {id_w sid_w sfl_w gds_id}
    # Columns also combined in their logarithm across L (capacitances scale with L).
    variable log_columns_l {id_w sid_w sfl_w gds_id cgg_w cgs_w cgd_w cdd_w}
    # Inverse lookups: root tolerance in VGS (V) and the peak search's.
    variable vgs_tol 1e-9
    variable peak_tol 1e-6
    # Memo of solved inverse lookups and peaks: key -> result. Dropped by forget.
    variable solved
    array set solved {}
}

# ---------------------------------------------------------------- one-dimensional forms

# Slopes of the monotone cubic (Fritsch-Carlson) through XS, YS (at least two points).
proc ::noble::tables::_pchip_slopes {xs ys} {
    set n [llength $xs]
    set h {}; set d {}
    for {set i 0} {$i < $n - 1} {incr i} {
        set hi [expr {[lindex $xs [expr {$i + 1}]] - [lindex $xs $i]}]
        lappend h $hi
        lappend d [expr {([lindex $ys [expr {$i + 1}]] - [lindex $ys $i]) / $hi}]
    }
    if {$n == 2} { return [list [lindex $d 0] [lindex $d 0]] }
    set m [list [_pchip_end [lindex $h 0] [lindex $h 1] [lindex $d 0] [lindex $d 1]]]
    for {set i 1} {$i < $n - 1} {incr i} {
        set d0 [lindex $d [expr {$i - 1}]]; set d1 [lindex $d $i]
        if {$d0 * $d1 <= 0} { lappend m 0.0; continue }
        set h0 [lindex $h [expr {$i - 1}]]; set h1 [lindex $h $i]
        set w1 [expr {2.0 * $h1 + $h0}]; set w2 [expr {$h1 + 2.0 * $h0}]
        lappend m [expr {($w1 + $w2) / ($w1 / $d0 + $w2 / $d1)}]
    }
    lappend m [_pchip_end [lindex $h end] [lindex $h end-1] [lindex $d end] [lindex $d end-1]]
    return $m
}

# End slope of the monotone cubic: the three-point formula, kept to the data's sense.
proc ::noble::tables::_pchip_end {h0 h1 d0 d1} {
    set m [expr {((2.0 * $h0 + $h1) * $d0 - $h0 * $d1) / ($h0 + $h1)}]
    if {$m * $d0 <= 0} { return 0.0 }
    if {$d0 * $d1 <= 0 && abs($m) > abs(3.0 * $d0)} { return [expr {3.0 * $d0}] }
    return $m
}

# Cubic Hermite on [x0, x1] at fraction s, values y0 y1, slopes m0 m1, width h.
proc ::noble::tables::_hermite {s h y0 y1 m0 m1} {
    set s2 [expr {$s * $s}]; set s3 [expr {$s2 * $s}]
    return [expr {(2.0 * $s3 - 3.0 * $s2 + 1.0) * $y0 + ($s3 - 2.0 * $s2 + $s) * $h * $m0
                  + (-2.0 * $s3 + 3.0 * $s2) * $y1 + ($s3 - $s2) * $h * $m1}]
}

# The monotone cubic through the points XS (ascending), YS at X (one to four points).
proc ::noble::tables::_pchip {xs ys x} {
    set n [llength $xs]
    if {$n == 1} { return [lindex $ys 0] }
    set i 0
    while {$i < $n - 2 && $x > [lindex $xs [expr {$i + 1}]]} { incr i }
    set x0 [lindex $xs $i]; set x1 [lindex $xs [expr {$i + 1}]]
    set h [expr {$x1 - $x0}]
    if {$n == 2} {
        return [expr {[lindex $ys 0] + ($x - $x0) / $h * ([lindex $ys 1] - [lindex $ys 0])}]
    }
    set m [_pchip_slopes $xs $ys]
    return [_hermite [expr {($x - $x0) / $h}] $h [lindex $ys $i] [lindex $ys [expr {$i + 1}]] \
        [lindex $m $i] [lindex $m [expr {$i + 1}]]]
}

# Combine readings YS at axis points XS into the value at X: in the logarithm when LOG and
# every reading is positive, linear otherwise.
proc ::noble::tables::_combine {xs ys x log} {
    if {[llength $ys] == 1} { return [lindex $ys 0] }
    if {$log} {
        foreach y $ys { if {$y <= 0} { set log 0; break } }
    }
    if {$log} {
        return [expr {exp([_pchip $xs [lmap y $ys {expr {log($y)}}] $x])}]
    }
    return [_pchip $xs $ys $x]
}

# Indices of the grid points of an axis used at X: the point itself when X is one (within
# 1e-9 of the axis' span), else the two that bracket X and one more on each side where
# the axis has it. Outside the axis: an error naming WHAT and WHERE.
proc ::noble::tables::_nodes {points x what where} {
    set n [llength $points]
    set lo [lindex $points 0]
    set hi [lindex $points end]
    if {![::noble::match::is_number $x]} { error "noble: $what '$x' is not a number ($where)" }
    set eps [expr {1e-9 * max(abs($lo), abs($hi))}]
    if {$x < $lo - $eps || $x > $hi + $eps} {
        error "noble: $what $x is outside the table's $lo .. $hi ($where; no extrapolation)"
    }
    for {set i 0} {$i < $n} {incr i} {
        set p [lindex $points $i]
        if {abs($x - $p) <= $eps} { return [list $i] }
        if {$p > $x} break
    }
    set i1 $i
    set i0 [expr {$i - 1}]
    set out {}
    if {$i0 > 0} { lappend out [expr {$i0 - 1}] }
    lappend out $i0 $i1
    if {$i1 < $n - 1} { lappend out [expr {$i1 + 1}] }
    return $out
}

# ---------------------------------------------------------------- one table

# The curve of column C at grid indices (ivds, ivsb) prepared for the cubic along VGS:
# {log ys slopes v0 h n}, ys in the logarithm when LOG, the sweep's first VGS, its step and
# its count. Memoised.
proc ::noble::tables::_prep {t c ivds ivsb} {
    variable memo
    set key [list [dict get $t file] prep $c $ivds $ivsb]
    if {[info exists memo($key)]} { return $memo($key) }
    variable log_columns
    set y [_curve $t $c $ivds $ivsb]
    set log [expr {$c in $log_columns}]
    if {$log} {
        foreach v $y { if {$v <= 0} { set log 0; break } }
    }
    if {$log} { set y [lmap v $y {expr {log($v)}}] }
    set pts [dict get $t vgs]
    set m [_pchip_slopes $pts $y]
    set n [llength $pts]
    set memo($key) [list $log $y $m [lindex $pts 0] [expr {([lindex $pts end] - [lindex $pts 0]) / ($n - 1)}] $n]
    return $memo($key)
}

# Column C of table T along VGS at grid indices (ivds, ivsb). Memoised.
proc ::noble::tables::_curve {t c ivds ivsb} {
    variable memo
    set key [list [dict get $t file] $c $ivds $ivsb]
    if {[info exists memo($key)]} { return $memo($key) }
    if {![dict exists $t col $c]} {
        error "noble: no quantity '$c' in the tables ([join [dict keys [dict get $t col]] {, }])"
    }
    set nvgs [dict get $t nvgs]
    set nc [dict get $t nc]
    set flat [dict get $t flat]
    set k [expr {($ivsb * [dict get $t nvds] + $ivds) * $nvgs * $nc + [dict get $t col $c]}]
    set y {}
    for {set i 0} {$i < $nvgs} {incr i} { lappend y [lindex $flat $k]; incr k $nc }
    set memo($key) $y
    return $y
}

# Column C on the grid curve (ivds, ivsb) at VGS (held inside the sweep).
proc ::noble::tables::_ceval {t c ivds ivsb vgs} {
    lassign [_prep $t $c $ivds $ivsb] log y m v0 h n
    set u [expr {($vgs - $v0) / $h}]
    if {$u <= 0} {
        set r [lindex $y 0]
    } elseif {$u >= $n - 1} {
        set r [lindex $y end]
    } else {
        set i [expr {int($u)}]
        if {$i > $n - 2} { set i [expr {$n - 2}] }
        set s [expr {$u - $i}]
        if {$s < 1e-12} {
            set r [lindex $y $i]
        } else {
            set j [expr {$i + 1}]
            set r [_hermite $s $h [lindex $y $i] [lindex $y $j] [lindex $m $i] [lindex $m $j]]
        }
    }
    if {$log} { return [expr {exp($r)}] }
    return $r
}

# Column C of one table at (VGS, VDS, VSB), all inside the table.
proc ::noble::tables::_fwd1 {t c vgs vds vsb where} {
    variable log_columns
    set ks [_nodes [dict get $t vsb] $vsb vsb $where]
    set js [_nodes [dict get $t vds] $vds vds $where]
    if {$c eq "vgs"} { return $vgs }
    if {[llength $ks] == 1 && [llength $js] == 1} {
        return [_ceval $t $c [lindex $js 0] [lindex $ks 0] $vgs]
    }
    set xd [lmap j $js {lindex [dict get $t vds] $j}]
    set xb [lmap k $ks {lindex [dict get $t vsb] $k}]
    # Vth of each neighbour at VGS, and at the asked point.
    set rows {}
    foreach k $ks {
        set r {}
        foreach j $js { lappend r [set vt($k,$j) [_ceval $t vth $j $k $vgs]] }
        lappend rows [_combine $xd $r $vds 0]
    }
    set vtq [_combine $xb $rows $vsb 0]
    if {$c eq "vth"} { return $vtq }
    set log [expr {$c in $log_columns}]
    set rows {}
    foreach k $ks {
        set r {}
        foreach j $js { lappend r [_ceval $t $c $j $k [expr {$vgs + $vt($k,$j) - $vtq}]] }
        lappend rows [_combine $xd $r $vds $log]
    }
    return [_combine $xb $rows $vsb $log]
}

# ---------------------------------------------------------------- any L

# The table lengths used at L: {L ...} of up to four neighbours (or L itself when it is a
# table length within 1e-6 relative). L outside the tables' lengths is an error.
proc ::noble::tables::_lnodes {grid corner dev L where} {
    set Ls [lengths $grid $corner $dev]
    if {![::noble::match::is_number $L]} { error "noble: L '$L' is not a number ($where)" }
    set lo [lindex $Ls 0]; set hi [lindex $Ls end]
    if {$L < $lo * (1 - 1e-6) || $L > $hi * (1 + 1e-6)} {
        error "noble: L=$L is outside the tables' lengths of [device $dev] at [corner $corner] on grid $grid, $lo .. $hi (no extrapolation)"
    }
    set idx [_nodes [lmap l $Ls {expr {log($l)}}] [expr {log($L)}] L $where]
    return [lmap i $idx {lindex $Ls $i}]
}

# Column C at (L, VGS, VDS, VSB): the forward lookup.
proc ::noble::tables::_fwd {grid corner dev L c vgs vds vsb} {
    variable log_columns_l
    set where "[device $dev] [corner $corner] L=$L"
    set Ls [_lnodes $grid $corner $dev $L $where]
    if {[llength $Ls] == 1} { return [_fwd1 [table $grid $corner $dev [lindex $Ls 0]] $c $vgs $vds $vsb $where] }
    if {$c eq "vgs"} { return $vgs }
    set xs [lmap l $Ls {expr {log($l)}}]
    set ts [lmap l $Ls {table $grid $corner $dev $l}]
    set vts [lmap t $ts {_fwd1 $t vth $vgs $vds $vsb $where}]
    set vtq [_combine $xs $vts [expr {log($L)}] 0]
    if {$c eq "vth"} { return $vtq }
    set ys {}
    foreach t $ts vt $vts {
        set pts [dict get $t vgs]
        set v [expr {min([lindex $pts end], max([lindex $pts 0], $vgs + $vt - $vtq))}]
        lappend ys [_fwd1 $t $c $v $vds $vsb $where]
    }
    return [_combine $xs $ys [expr {log($L)}] [expr {$c in $log_columns_l}]]
}

# The VGS sweep of the tables at L: {first last step count}.
proc ::noble::tables::_vgs_span {grid corner dev L where} {
    set t [table $grid $corner $dev [lindex [_lnodes $grid $corner $dev $L $where] 0]]
    set pts [dict get $t vgs]
    return [list [lindex $pts 0] [lindex $pts end] [expr {([lindex $pts end] - [lindex $pts 0]) / ([llength $pts] - 1)}] [llength $pts]]
}

# ---------------------------------------------------------------- inverse lookups

# Root of F(v) = Y on [A, B] where F(A) - Y and F(B) - Y have opposite signs (or one is
# zero): bisection with regula falsi steps (Illinois). F is a command prefix.
proc ::noble::tables::_root {f y a b fa fb} {
    variable vgs_tol
    set ga [expr {$fa - $y}]; set gb [expr {$fb - $y}]
    if {$ga == 0} { return $a }
    if {$gb == 0} { return $b }
    set side 0
    for {set i 0} {$i < 200 && ($b - $a) > $vgs_tol} {incr i} {
        set x [expr {($a * $gb - $b * $ga) / ($gb - $ga)}]
        if {!($x > $a && $x < $b)} { set x [expr {0.5 * ($a + $b)}] }
        set gx [expr {[{*}$f $x] - $y}]
        if {$gx == 0} { return $x }
        if {($gx < 0) == ($ga < 0)} {
            set a $x; set ga $gx
            if {$side == -1} { set gb [expr {0.5 * $gb}] }
            set side -1
        } else {
            set b $x; set gb $gx
            if {$side == 1} { set ga [expr {0.5 * $ga}] }
            set side 1
        }
        # Bisect when regula falsi stalls on one side.
        if {$i % 4 == 3} {
            set x [expr {0.5 * ($a + $b)}]
            set gx [expr {[{*}$f $x] - $y}]
            if {$gx == 0} { return $x }
            if {($gx < 0) == ($ga < 0)} { set a $x; set ga $gx } else { set b $x; set gb $gx }
            set side 0
        }
    }
    return [expr {abs($ga) < abs($gb) ? $a : $b}]
}

# Shape of one grid curve of column C, memoised: {ipk ilo mono}. For gm_id: ipk the index
# of the peak (the last point of the greatest value: the file's seven digits can repeat
# it), ilo the first index of the rise to it (the below-peak branch), mono 1 when gm_id
# never rises from the peak to the end of the sweep. For id_w: mono 1 when it never falls.
proc ::noble::tables::_shape {t c ivds ivsb} {
    variable memo
    set key [list [dict get $t file] shape $c $ivds $ivsb]
    if {[info exists memo($key)]} { return $memo($key) }
    set y [_curve $t $c $ivds $ivsb]
    set n [llength $y]
    if {$c eq "id_w"} {
        set mono 1
        for {set i 1} {$i < $n} {incr i} { if {[lindex $y $i] < [lindex $y [expr {$i - 1}]]} { set mono 0; break } }
        set memo($key) [list 0 0 $mono]
        return $memo($key)
    }
    set ipk [lindex [lsearch -all -exact -real $y [::noble::pick::greatest $y]] end]
    set mono 1
    for {set i [expr {$ipk + 1}]} {$i < $n} {incr i} { if {[lindex $y $i] > [lindex $y [expr {$i - 1}]]} { set mono 0; break } }
    set ilo $ipk
    while {$ilo > 0 && [lindex $y [expr {$ilo - 1}]] <= [lindex $y $ilo]} { incr ilo -1 }
    set memo($key) [list $ipk $ilo $mono]
    return $memo($key)
}

# The grid curves (table, ivds, ivsb) that a lookup at (L, VDS, VSB) reads, each with the
# shift of its VGS against the asked point's at VGS = V (its Vth less the interpolated Vth).
proc ::noble::tables::_neighbours {grid corner dev L vds vsb v where} {
    set out {}
    set vtq [_fwd $grid $corner $dev $L vth $v $vds $vsb]
    foreach l [_lnodes $grid $corner $dev $L $where] {
        set t [table $grid $corner $dev $l]
        foreach k [_nodes [dict get $t vsb] $vsb vsb $where] {
            foreach j [_nodes [dict get $t vds] $vds vds $where] {
                lappend out [list $t $j $k [expr {[_ceval $t vth $j $k $v] - $vtq}]]
            }
        }
    }
    return $out
}

# Where the gm/ID peak at (L, VDS, VSB) lies: {a b vlo}, the bracket between the neighbouring
# grid curves' peaks (moved by their Vth shifts, widened by a VGS step) and the VGS where the
# rise to the peak starts. A neighbour whose gm/ID rises again above its peak is an error.
# Memoised.
proc ::noble::tables::_peak_bracket {grid corner dev L vds vsb} {
    variable solved
    set key [list peakbracket $grid $corner $dev $L $vds $vsb]
    if {[info exists solved($key)]} { return $solved($key) }
    set where "[device $dev] [corner $corner] L=$L vds=$vds vsb=$vsb"
    lassign [_vgs_span $grid $corner $dev $L $where] v0 v1 h n
    set lo ""; set hi ""; set vlo $v0
    # Each neighbour's peak and branch start, moved to the asked point's VGS by its Vth
    # shift (taken at a quarter of the sweep: Vth moves by a few mV along VGS, well inside
    # the bracket's margin of one VGS step).
    foreach nb [_neighbours $grid $corner $dev $L $vds $vsb [expr {$v0 + 0.25 * ($v1 - $v0)}] $where] {
        lassign $nb t j k sh
        lassign [_shape $t gm_id $j $k] ipk ilo mono
        if {!$mono} {
            error "noble: gm_id rises again above its peak in [file tail [dict get $t file]] at vds=[lindex [dict get $t vds] $j] vsb=[lindex [dict get $t vsb] $k] ($where): no one-to-one weak-to-strong branch"
        }
        set tv [dict get $t vgs]
        set v [expr {[lindex $tv $ipk] - $sh}]
        if {$lo eq "" || $v < $lo} { set lo $v }
        if {$hi eq "" || $v > $hi} { set hi $v }
        set vl [expr {[lindex $tv $ilo] - $sh}]
        if {$vl > $vlo} { set vlo $vl }
    }
    set solved($key) [list [expr {max($v0, $lo - $h)}] [expr {min($v1, $hi + $h)}] $vlo]
    return $solved($key)
}

# The gm/ID curve at (L, VDS, VSB): {vgs gm_id vlo}, its peak and the VGS where the rise to
# the peak starts (the below-peak branch is vlo .. vgs). The peak lies at a grid point of
# each grid curve (the monotone cubic keeps the points' extremes); off the grid it is
# searched (golden section) between the neighbours' peaks, moved by their Vth shifts. A
# neighbour whose gm/ID does not fall at every step above its peak makes it an error (the
# weak-to-strong branch must be one-to-one). Memoised.
proc ::noble::tables::peak {grid corner dev L vds vsb} {
    variable solved
    variable peak_tol
    set key [list peak $grid $corner $dev $L $vds $vsb]
    if {[info exists solved($key)]} { return $solved($key) }
    incr_epoch
    lassign [_peak_bracket $grid $corner $dev $L $vds $vsb] a b vlo
    set ends [list $a $b]
    set f [list ::noble::tables::_fwd $grid $corner $dev $L gm_id]
    if {$a >= $b} {
        set r [list $a [{*}$f $a $vds $vsb]]
    } else {
        set g [expr {(sqrt(5.0) - 1.0) / 2.0}]
        set c [expr {$b - $g * ($b - $a)}]; set fc [{*}$f $c $vds $vsb]
        set d [expr {$a + $g * ($b - $a)}]; set fd [{*}$f $d $vds $vsb]
        while {$b - $a > $peak_tol} {
            if {$fc >= $fd} {
                set b $d; set d $c; set fd $fc
                set c [expr {$b - $g * ($b - $a)}]; set fc [{*}$f $c $vds $vsb]
            } else {
                set a $c; set c $d; set fc $fd
                set d [expr {$a + $g * ($b - $a)}]; set fd [{*}$f $d $vds $vsb]
            }
        }
        set v [expr {0.5 * ($a + $b)}]
        set r [list $v [{*}$f $v $vds $vsb]]
        # An end of the first bracket may be higher when the peak sits at the sweep's end.
        foreach e $ends {
            set fe [{*}$f $e $vds $vsb]
            if {$fe > [lindex $r 1]} { set r [list $e $fe] }
        }
    }
    lappend r [expr {min($vlo, [lindex $r 0])}]
    set solved($key) $r
    return $r
}

# VGS where BY (gm_id or id_w) equals VALUE at (L, VDS, VSB) on BRANCH (gm_id only). The
# forward lookup is solved from a guess (the nearest grid curve inverted on its own), widened
# to a bracket inside the branch, then a bracketed root finder; a value that the branch does
# not reach is an error naming the branch's end.
proc ::noble::tables::_solve {grid corner dev L vds vsb by value branch} {
    variable solved
    set key [list solve $grid $corner $dev $L $vds $vsb $by $value $branch]
    if {[info exists solved($key)]} { return $solved($key) }
    set where "[device $dev] [corner $corner] L=$L vds=$vds vsb=$vsb"
    if {![::noble::match::is_number $value]} { error "noble: $by '$value' is not a number ($where)" }
    if {$value <= 0} { error "noble: $by $value is not positive ($where)" }
    lassign [_vgs_span $grid $corner $dev $L $where] v0 v1
    set f [list ::noble::tables::_fwd_at $grid $corner $dev $L $by $vds $vsb]
    if {$by eq "id_w"} {
        foreach nb [_neighbours $grid $corner $dev $L $vds $vsb $v0 $where] {
            lassign $nb t j k
            if {![lindex [_shape $t id_w $j $k] 2]} {
                error "noble: id_w falls along the sweep in [file tail [dict get $t file]] at vds=[lindex [dict get $t vds] $j] vsb=[lindex [dict get $t vsb] $k] ($where): no one-to-one inverse"
            }
        }
        set a $v0; set b $v1; set sense 1
    } else {
        if {$branch ni {above below}} { error "noble: branch '$branch': must be above (VGS above the gm/ID peak) or below" }
        lassign [_peak_bracket $grid $corner $dev $L $vds $vsb] pa pb vlo
        set vm [expr {0.5 * ($pa + $pb)}]
        set fm [{*}$f $vm]
        if {!($value < $fm)} {
            # Near the top: the peak itself bounds the branch.
            lassign [peak $grid $corner $dev $L $vds $vsb] vm fm vlo
            if {$value > $fm * (1 + 1e-9)} {
                return -code error -errorcode {NOBLE TABLES OUTSIDE} "noble: gm_id $value is above the peak of the gm/ID curve, [format %.6g $fm] /V at vgs [format %.4f $vm] ($where)"
            }
            if {$value >= $fm} { set solved($key) $vm; return $vm }
        }
        if {$branch eq "above"} { set a $vm; set b $v1; set sense -1 } else { set a [expr {min($vlo, $vm)}]; set b $vm; set sense 1 }
    }
    # The guess: the nearest grid curve inverted on its own, held inside [a, b].
    set g [expr {min($b, max($a, [_guess $grid $corner $dev $L $vds $vsb $by $value $branch $where]))}]
    lassign [_bracket_from $f $value $g $a $b $sense] lo hi flo fhi
    if {$lo eq ""} {
        # The branch does not reach VALUE: name its end on the side VALUE lies beyond.
        set e $hi
        if {$by eq "id_w"} {
            return -code error -errorcode {NOBLE TABLES OUTSIDE} "noble: id_w $value is outside the curve's [format %.6g [{*}$f $v0]] .. [format %.6g [{*}$f $v1]] (vgs $v0 .. $v1; $where; no extrapolation)"
        }
        return -code error -errorcode {NOBLE TABLES OUTSIDE} "noble: gm_id $value is below the least of the $branch-peak branch, [format %.6g $fhi] /V at vgs [format %.6g $e] ($where; no extrapolation)"
    }
    set v [_root $f $value $lo $hi $flo $fhi]
    set solved($key) $v
    return $v
}

# Widen a bracket of F = Y around the guess G inside [A, B] (F rising with VGS when SENSE is
# 1, falling when -1): steps of 10 mV, doubled each time. Returns {lo hi f(lo) f(hi)}, or
# {"" END f(END) f(END)} when the branch ends at END before reaching Y.
proc ::noble::tables::_bracket_from {f y g a b sense} {
    set fg [{*}$f $g]
    if {$fg == $y} { return [list $g $g $fg $fg] }
    # Move right when F must grow and rises, or must fall and falls.
    set right [expr {($fg < $y) == ($sense > 0)}]
    set step 0.01
    set x $g; set fx $fg
    while 1 {
        set n [expr {$right ? min($b, $x + $step) : max($a, $x - $step)}]
        set fn [{*}$f $n]
        if {($fn - $y) * ($fx - $y) <= 0} {
            if {$right} { return [list $x $n $fx $fn] }
            return [list $n $x $fn $fx]
        }
        if {$n == ($right ? $b : $a)} { return [list "" $n $fn $fn] }
        set x $n; set fx $fn
        set step [expr {2.0 * $step}]
    }
}

# A first VGS for the inverse lookup: the grid curve nearest to (L, VDS, VSB) inverted on its
# own branch by bisection (its monotone cubic), or that branch's end when it does not reach
# VALUE.
proc ::noble::tables::_guess {grid corner dev L vds vsb by value branch where} {
    set Ls [_lnodes $grid $corner $dev $L $where]
    set best [lindex $Ls 0]
    foreach l $Ls { if {abs(log($l / $L)) < abs(log($best / $L))} { set best $l } }
    set t [table $grid $corner $dev $best]
    set j [_nearest [dict get $t vds] $vds]
    set k [_nearest [dict get $t vsb] $vsb]
    set pts [dict get $t vgs]
    if {$by eq "id_w"} {
        set a [lindex $pts 0]; set b [lindex $pts end]; set up 1
    } else {
        lassign [_shape $t gm_id $j $k] ipk ilo
        if {$branch eq "above"} {
            set a [lindex $pts $ipk]; set b [lindex $pts end]; set up 0
        } else {
            set a [lindex $pts $ilo]; set b [lindex $pts $ipk]; set up 1
        }
    }
    set fa [_ceval $t $by $j $k $a]; set fb [_ceval $t $by $j $k $b]
    if {($value - $fa) * ($value - $fb) > 0} {
        return [expr {abs($value - $fa) < abs($value - $fb) ? $a : $b}]
    }
    for {set i 0} {$i < 40 && $b - $a > 1e-6} {incr i} {
        set m [expr {0.5 * ($a + $b)}]
        set fm [_ceval $t $by $j $k $m]
        if {($fm < $value) == $up} { set a $m } else { set b $m }
    }
    return [expr {0.5 * ($a + $b)}]
}

proc ::noble::tables::_nearest {points x} {
    set best 0
    set i 0
    foreach p $points {
        if {abs($p - $x) < abs([lindex $points $best] - $x)} { set best $i }
        incr i
    }
    return $best
}

proc ::noble::tables::_fwd_at {grid corner dev L c vds vsb vgs} {
    return [_fwd $grid $corner $dev $L $c $vgs $vds $vsb]
}

# ---------------------------------------------------------------- the lookup

proc ::noble::tables::lookup {grid corner dev L vds vsb by value quantity {branch above}} {
    incr_epoch
    if {$by ni {vgs gm_id id_w}} { error "noble: lookup by '$by': must be vgs, gm_id or id_w" }
    set dev [device $dev]
    set corner [corner $corner]
    set where "$dev $corner L=$L"
    # The table at the first neighbouring L names the columns and the sweep.
    set t [table $grid $corner $dev [lindex [_lnodes $grid $corner $dev $L $where] 0]]
    if {$quantity ne "vgs" && ![dict exists $t col $quantity]} {
        error "noble: no quantity '$quantity' in the tables ([join [dict keys [dict get $t col]] {, }])"
    }
    if {$branch ni {above below}} { error "noble: branch '$branch': must be above (VGS above the gm/ID peak) or below" }
    if {$by eq "vgs"} {
        _nodes [dict get $t vgs] $value vgs $where
        set vgs $value
    } else {
        _nodes [dict get $t vds] $vds vds $where
        _nodes [dict get $t vsb] $vsb vsb $where
        set vgs [_solve $grid $corner $dev $L $vds $vsb $by $value $branch]
        if {$quantity eq $by} { return $value }
    }
    return [_fwd $grid $corner $dev $L $quantity $vgs $vds $vsb]
}
