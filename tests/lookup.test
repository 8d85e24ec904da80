# Lookups in the gm/ID tables (lib/noble/lookup.tcl): the one-dimensional forms against hand
# values, a synthetic table whose columns are known functions that the forms reproduce
# exactly (so that an off-grid lookup in VGS, VDS, VSB and L, forward and inverse, has a
# hand value), the committed tiny case (tests/cases/tables/tiny, made by
# `noble-settle tables --grid tiny --corners tt`) at and between grid points, the gm/ID
# branches and the errors: out of range, above the peak, below a branch, no snapping.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::lk_saved [expr {[info exists ::env(NOBLE_BUILD)] ? $::env(NOBLE_BUILD) : ""}]
set ::lk_base [::noble::env::build test-lookup]

proc lk_restore {} {
    if {$::lk_saved eq ""} { unset -nocomplain ::env(NOBLE_BUILD) } else { set ::env(NOBLE_BUILD) $::lk_saved }
    ::noble::tables::forget
}

# A sandbox build folder NAME holding the committed tiny tables.
proc lk_case {name} {
    set d [::noble::env::fresh_dir [file join $::lk_base $name]]
    set ::env(NOBLE_BUILD) $d
    file mkdir [file join $d tables]
    file copy [case_path tables tiny] [file join $d tables tiny]
    ::noble::tables::forget
    return $d
}

set N sg13_hv_nmos
set P sg13_hv_pmos

# ------------------------------------------------------------------ the one-dimensional forms

test lookup-pchip-1 {monotone cubic through 0 1 4 9 at 1.5: hand value} -body {
    # Secants 1 3 5; interior slopes 2/(1/1+1/3) = 1.5 and 2/(1/3+1/5) = 3.75; at the middle
    # of [1, 2]: (1 + 4)/2 + (1.5 - 3.75)/8.
    ::noble::tables::_pchip {0 1 2 3} {0 1 4 9} 1.5
} -match float -result [expr {2.5 + (1.5 - 3.75) / 8.0}]

test lookup-pchip-2 {slopes: zero at an extreme point, the end slopes by the three-point formula} -body {
    list {*}[::noble::tables::_pchip_slopes {0 1 2} {0 1 0}] {*}[::noble::tables::_pchip_slopes {0 1 2 3} {0 1 4 9}]
} -match float -result {2 0 -2 0 1.5 3.75 6}

test lookup-pchip-3 {no overshoot at an extreme point; two points are linear; one point is itself} -body {
    set top 0.0
    foreach x {0.8 0.9 0.95 1.05 1.1 1.2} { set top [expr {max($top, [::noble::tables::_pchip {0 1 2} {0 1 0} $x])}] }
    list [expr {$top <= 1.0}] [::noble::tables::_pchip {0 1 2} {0 1 0} 0.5] \
        [::noble::tables::_pchip {1 3} {10 20} 2.5] [::noble::tables::_pchip {1} {7} 1]
} -match float -result {1 0.75 17.5 7}

test lookup-pchip-4 {a straight line and an uneven grid are reproduced exactly} -body {
    lmap x {0.15 0.5 1.2 2.9} { ::noble::tables::_pchip {0.1 0.8 1.65 3.3} {0.3 1.7 3.4 6.7} $x }
} -match float -result {0.4 1.1 2.5 5.9 rel 1e-12}

test lookup-combine-1 {combined in the logarithm when asked and every value is positive, else linear} -body {
    list [::noble::tables::_combine {0 1} {1 100} 0.5 1] [::noble::tables::_combine {0 1} {-1 100} 0.5 1] \
        [::noble::tables::_combine {0 1} {1 100} 0.5 0]
} -match float -result {10 49.5 50.5}

test lookup-nodes-1 {the grid point itself, or up to two neighbours on each side} -body {
    set p {0 0.5 1.0 1.5}
    list [::noble::tables::_nodes $p 0.5 vsb w] [::noble::tables::_nodes $p 0.7 vsb w] \
         [::noble::tables::_nodes $p 0.2 vsb w] [::noble::tables::_nodes $p 1.3 vsb w] \
         [::noble::tables::_nodes $p 1.5 vsb w] [::noble::tables::_nodes $p [expr {0.5 + 1e-12}] vsb w] \
         [::noble::tables::_nodes $p [expr {0.5 + 1e-6}] vsb w]
} -result {1 {0 1 2 3} {0 1 2} {1 2 3} 3 1 {0 1 2 3}}

test lookup-nodes-2 {outside the axis, or not a number: an error naming the axis} -body {
    list [catch {::noble::tables::_nodes {0 0.5 1.0 1.5} 1.6 vsb here} a] $a \
         [catch {::noble::tables::_nodes {0 0.5 1.0 1.5} -0.01 vsb here} b] $b \
         [catch {::noble::tables::_nodes {0 0.5} abc vds here} c] $c
} -match glob -result {1 {*vsb 1.6 is outside the table's 0 .. 1.5 (here; no extrapolation)*} 1 {*vsb -0.01 is outside*} 1 {*vds 'abc' is not a number*}}

# ------------------------------------------------------------------ a synthetic table
# Columns as functions of the bias (l: L in um), written on the tiny grid's points at L 0.45u
# and 1u of the nmos, corner tt:
#   vth    = 0.5 + 0.2 vsb + 0.02 ln(l)       x = vgs - vth
#   id_w   = exp(20 x + 0.1 vds) / l          (log-linear in vgs, vds and ln l at fixed x)
#   gm_id  = 30 - 10 |x - 0.3|                (a peak of 30 /V at x = 0.3, on a grid point at l = 1)
#   gds_id = exp(-3 + 0.2 vds)                cgg_w = 1e-9 l (1 + 0.1 x + 0.05 vds)
#   sid_w  = 1e-22 exp(20 x) / l              the rest constant
# The monotone cubic reproduces straight lines, the lookup reads neighbours at the same x and
# combines these columns (the log ones in their logarithm, cgg_w in ln l across L), so an
# off-grid lookup returns the function's own value, away from the gm/ID kink (two VGS steps)
# and the sweep's ends.
proc lk_f {vgs vds vsb l} {
    set vth [expr {0.5 + 0.2 * $vsb + 0.02 * log($l)}]
    set x [expr {$vgs - $vth}]
    return [dict create vth $vth id_w [expr {exp(20.0 * $x + 0.1 * $vds) / $l}] \
        gm_id [expr {30.0 - 10.0 * abs($x - 0.3)}] gds_id [expr {exp(-3.0 + 0.2 * $vds)}] gmb_id 5.0 \
        cgg_w [expr {1e-9 * $l * (1.0 + 0.1 * $x + 0.05 * $vds)}] cgs_w [expr {0.6e-9 * $l}] cgd_w 0.2e-9 \
        cgb_w [expr {0.2e-9 * $l}] cdd_w 0.5e-9 sid_w [expr {1e-22 * exp(20.0 * $x) / $l}] sfl_w [expr {1e-15 / $l}] \
        vdsat 0.2]
}

proc lk_synth {name} {
    set d [::noble::env::fresh_dir [file join $::lk_base $name]]
    set ::env(NOBLE_BUILD) $d
    set g [::noble::tables::grid tiny]
    set cols [dict keys $::noble::tables::columns]
    foreach L [dict get $g L sg13_hv_nmos] {
        set rows {}
        foreach vsb [dict get $g vsb] {
            foreach vds [dict get $g vds] {
                foreach vgs [::noble::tables::sweep_points [dict get $g vgs]] {
                    set f [lk_f $vgs $vds $vsb [expr {$L * 1e6}]]
                    set r [list $vgs $vds $vsb]
                    foreach c [lrange $cols 3 end] { lappend r [format %.15g [dict get $f $c]] }
                    lappend rows [join $r " "]
                }
            }
        }
        ::noble::tables::write_table [::noble::tables::path tiny tt sg13_hv_nmos $L] \
            [::noble::tables::header tiny tt sg13_hv_nmos $L] $rows
    }
    ::noble::tables::forget
    return $d
}

test lookup-synth-1 {off the grid in VGS, VDS and VSB at a table L: the functions' values} -setup { lk_synth synth } -body {
    set want [lk_f 1.23 1.2 0.25 1.0]
    set bad {}
    foreach q {id_w gm_id gds_id cgg_w sid_w vth} {
        set got [::noble::tables::lookup tiny tt nmos 1e-6 1.2 0.25 vgs 1.23 $q]
        if {![::noble::match::close $got [dict get $want $q] 1e-9]} { lappend bad "$q $got [dict get $want $q]" }
    }
    set bad
} -cleanup lk_restore -result {}

test lookup-synth-2 {between table lengths (L 0.7u), off the grid in every voltage} -setup { lk_synth synth } -body {
    set want [lk_f 1.37 2.3 0.1 0.7]
    set bad {}
    foreach q {id_w cgg_w sid_w vth} {
        set got [::noble::tables::lookup tiny tt nmos 0.7e-6 2.3 0.1 vgs 1.37 $q]
        if {![::noble::match::close $got [dict get $want $q] 1e-9]} { lappend bad "$q $got [dict get $want $q]" }
    }
    set bad
} -cleanup lk_restore -result {}

test lookup-synth-3 {inverse by id_w between lengths: the VGS of the function} -setup { lk_synth synth } -body {
    # id_w = exp(20 (vgs - vth) + 0.1 vds) / l  ->  vgs = vth + (ln(id_w l) - 0.1 vds) / 20
    set l 0.7; set vds 2.3; set vsb 0.1
    set vth [expr {0.5 + 0.2 * $vsb + 0.02 * log($l)}]
    set id 3.1
    ::noble::tables::lookup tiny tt nmos 0.7e-6 $vds $vsb id_w $id vgs
} -cleanup lk_restore -match float -result [expr {0.5 + 0.2 * 0.1 + 0.02 * log(0.7) + (log(3.1 * 0.7) - 0.1 * 2.3) / 20.0}]

test lookup-synth-4 {inverse by gm_id on both branches: hand values} -setup { lk_synth synth } -body {
    # vth at vsb 0.25 is 0.55: gm_id 26.2 above the peak at vgs 0.55 + 0.3 + 0.38, 27 below it at 0.55.
    list [::noble::tables::lookup tiny tt nmos 1e-6 1.2 0.25 gm_id 26.2 vgs] \
         [::noble::tables::lookup tiny tt nmos 1e-6 1.2 0.25 gm_id 26.2 vgs above] \
         [::noble::tables::lookup tiny tt nmos 1e-6 1.2 0.25 gm_id 27 vgs below] \
         [::noble::tables::lookup tiny tt nmos 1e-6 1.2 0.25 gm_id 26.2 id_w]
} -cleanup lk_restore -match float -result [list 1.23 1.23 0.55 [dict get [lk_f 1.23 1.2 0.25 1.0] id_w] rel 1e-8]

test lookup-synth-5 {the peak: 30 /V at vgs 0.85 (vsb 0.25); the rise to it from vgs 0.05} -setup { lk_synth synth } -body {
    # The rise starts where the vsb 0 neighbour, read 0.05 V lower (its Vth is 0.05 V under
    # the asked point's), starts its sweep.
    ::noble::tables::peak tiny tt nmos 1e-6 1.2 0.25
} -cleanup lk_restore -match float -result {0.85 30 0.05 abs 1e-6}

test lookup-synth-6 {a gm_id above the peak is an error that names the peak} -setup { lk_synth synth } -body {
    ::noble::tables::lookup tiny tt nmos 1e-6 1.2 0.25 gm_id 30.01 vgs
} -cleanup lk_restore -returnCodes error -match glob -result {*gm_id 30.01 is above the peak of the gm/ID curve, 30 /V at vgs 0.8500*}

test lookup-synth-7 {below the least of either branch: errors naming the branch and its end} -setup { lk_synth synth } -body {
    list [catch {::noble::tables::lookup tiny tt nmos 1e-6 1.2 0.25 gm_id 5 vgs} a] $a \
         [catch {::noble::tables::lookup tiny tt nmos 1e-6 1.2 0.25 gm_id 21 vgs below} b] $b
} -cleanup lk_restore -match glob -result {1 {*gm_id 5 is below the least of the above-peak branch*at vgs 3.3*no extrapolation*} 1 {*gm_id 21 is below the least of the below-peak branch, 22 /V at vgs 0.05 *}}

test lookup-synth-8 {an id_w under the curve's least or over its greatest is an error, never VGS = 0} -setup { lk_synth synth } -body {
    list [catch {::noble::tables::lookup tiny tt nmos 1e-6 1.2 0.25 id_w 1e-9 vgs} a] $a \
         [catch {::noble::tables::lookup tiny tt nmos 1e-6 1.2 0.25 id_w 1e30 vgs} b] $b \
         [catch {::noble::tables::lookup tiny tt nmos 1e-6 1.2 0.25 id_w 0 vgs} c] $c \
         [catch {::noble::tables::lookup tiny tt nmos 1e-6 1.2 0.25 id_w -2 gm_id} d] $d
} -cleanup lk_restore -match glob -result {1 {*id_w 1e-9 is outside the curve's*no extrapolation*} 1 {*id_w 1e30 is outside*} 1 {*id_w 0 is not positive*} 1 {*id_w -2 is not positive*}}

test lookup-synth-8b {values a curve or branch does not reach carry the error code NOBLE TABLES OUTSIDE; other errors do not} -setup { lk_synth synth } -body {
    set out {}
    foreach args {{gm_id 30.01 vgs} {gm_id 5 vgs} {id_w 1e-9 vgs} {vgs 3.4 id_w} {gm_id 20 vgs sideways}} {
        catch {::noble::tables::lookup tiny tt nmos 1e-6 1.2 0.25 {*}$args} m o
        lappend out [expr {[dict get $o -errorcode] eq {NOBLE TABLES OUTSIDE}}]
    }
    set out
} -cleanup lk_restore -result {1 1 1 0 0}

test lookup-synth-9 {a gm/ID that rises again above its peak has no one-to-one branch: an error} -setup { lk_synth synth } -body {
    set f [::noble::tables::path tiny tt sg13_hv_nmos 1e-6]
    set lines [split [string trimright [::noble::env::slurp $f] \n] \n]
    set i [lsearch -glob $lines {3.3 1.65 0 *}]
    lset lines $i [lreplace [lindex $lines $i] 4 4 9.0]
    ::noble::env::spit $f [join $lines \n]\n
    ::noble::tables::forget
    list [::noble::tables::lookup tiny tt nmos 1e-6 1.65 0 vgs 1.23 gm_id] \
        [catch {::noble::tables::lookup tiny tt nmos 1e-6 1.65 0 gm_id 20 vgs} m] $m
} -cleanup lk_restore -match glob -result {2* 1 {*gm_id rises again above its peak in sg13_hv_nmos_L1u.tbl at vds=1.65 vsb=0*}}

test lookup-synth-10 {an id_w that falls along the sweep has no inverse: an error} -setup { lk_synth synth } -body {
    set f [::noble::tables::path tiny tt sg13_hv_nmos 1e-6]
    set lines [split [string trimright [::noble::env::slurp $f] \n] \n]
    set i [lsearch -glob $lines {2 1.65 0.5 *}]
    lset lines $i [lreplace [lindex $lines $i] 3 3 1e-9]
    ::noble::env::spit $f [join $lines \n]\n
    ::noble::tables::forget
    ::noble::tables::lookup tiny tt nmos 1e-6 1.65 0.5 id_w 1 vgs
} -cleanup lk_restore -returnCodes error -match glob -result {*id_w falls along the sweep in sg13_hv_nmos_L1u.tbl at vds=1.65 vsb=0.5*}

test lookup-synth-11 {the branch must be above or below} -setup { lk_synth synth } -body {
    ::noble::tables::lookup tiny tt nmos 1e-6 1.2 0.25 gm_id 20 vgs sideways
} -cleanup lk_restore -returnCodes error -match glob -result {*branch 'sideways': must be above*or below*}

test lookup-synth-12 {an L outside the tables' lengths is an error, not an extrapolation} -setup { lk_synth synth } -body {
    list [catch {::noble::tables::lookup tiny tt nmos 0.4e-6 1.2 0.25 vgs 1 id_w} a] $a \
         [catch {::noble::tables::lookup tiny tt nmos 1.1e-6 1.2 0.25 vgs 1 id_w} b] $b \
         [catch {::noble::tables::lookup tiny tt nmos abc 1.2 0.25 vgs 1 id_w} c] $c
} -cleanup lk_restore -match glob -result {1 {*L=0.4e-6 is outside the tables' lengths of sg13_hv_nmos at tt on grid tiny, 0.45e-6 .. 1e-6 (no extrapolation)*} 1 {*L=1.1e-6 is outside*} 1 {*L 'abc' is not a number*}}

# ------------------------------------------------------------------ the committed tiny case
# Rows of tests/cases/tables/tiny/tt/sg13_hv_nmos_L1u.tbl at vds 1.65, vsb 0 (vgs: id_w gm_id):
#   0.9: 4.386822 6.65227   1.0: 7.887781 5.190558   1.1: 12.588 4.217402   1.2: 18.50421 3.523471
# At the middle of [1.0, 1.1] (step h = 0.1) the monotone cubic is (y1 + y2)/2 + h (m1 - m2)/8
# with the slopes m the harmonic means of the neighbouring secants; id_w in its logarithm.
proc lk_mid {y0 y1 y2 y3 h} {
    set d0 [expr {($y1 - $y0) / $h}]; set d1 [expr {($y2 - $y1) / $h}]; set d2 [expr {($y3 - $y2) / $h}]
    set m1 [expr {2.0 / (1.0 / $d0 + 1.0 / $d1)}]
    set m2 [expr {2.0 / (1.0 / $d1 + 1.0 / $d2)}]
    return [expr {($y1 + $y2) / 2.0 + $h * ($m1 - $m2) / 8.0}]
}

test lookup-tiny-1 {at a grid point: the file's numbers} -setup { lk_case case } -body {
    lmap q {id_w gm_id cgg_w} { ::noble::tables::lookup tiny tt nmos 1e-6 1.65 0 vgs 1.0 $q }
} -cleanup lk_restore -match float -result {7.887781 5.190558 3.511905e-09 rel 1e-9}

test lookup-tiny-2 {every column at a grid point of the pmos (keyed by magnitudes)} -setup { lk_case case } -body {
    set lines [split [::noble::env::slurp [::noble::env::build tables tiny tt $::P\_L1u.tbl]] \n]
    set row [lindex $lines [lsearch -glob $lines {1 1.65 0 *}]]
    set cols [lrange [lindex $lines [lsearch -glob $lines {columns *}]] 1 end]
    set got [lmap q $cols { ::noble::tables::lookup tiny tt pmos 1e-6 1.65 0 vgs 1 $q }]
    list [llength $cols] [::noble::match::tcltest $row $got]
} -cleanup lk_restore -result {16 1}

test lookup-tiny-3 {along VGS: the monotone cubic, gm_id linear, id_w in its logarithm (hand values)} -setup { lk_case case } -body {
    list [::noble::tables::lookup tiny tt nmos 1e-6 1.65 0 vgs 1.05 gm_id] \
         [::noble::tables::lookup tiny tt nmos 1e-6 1.65 0 vgs 1.05 id_w]
} -cleanup lk_restore -match float -result [list [lk_mid 6.65227 5.190558 4.217402 3.523471 0.1] \
    [expr {exp([lk_mid [expr {log(4.386822)}] [expr {log(7.887781)}] [expr {log(12.588)}] [expr {log(18.50421)}] 0.1])}] rel 1e-9]

test lookup-tiny-4 {round trips off the grid, both devices, both L and one L between} -setup { lk_case case } -body {
    set bad {}
    foreach dev {nmos pmos} {
        foreach L [concat [::noble::tables::lengths tiny tt $dev] 0.7e-6] {
            foreach {vds vsb vgs} {0.5 0.2 0.77 1.3 0.45 1.21 2.9 0.05 2.03} {
                set g [::noble::tables::lookup tiny tt $dev $L $vds $vsb vgs $vgs gm_id]
                set i [::noble::tables::lookup tiny tt $dev $L $vds $vsb vgs $vgs id_w]
                set pk [lindex [::noble::tables::peak tiny tt $dev $L $vds $vsb] 0]
                set br [expr {$vgs >= $pk ? "above" : "below"}]
                set v1 [::noble::tables::lookup tiny tt $dev $L $vds $vsb gm_id $g vgs $br]
                set v2 [::noble::tables::lookup tiny tt $dev $L $vds $vsb id_w $i vgs]
                if {![::noble::match::close $v1 $vgs 0 1e-6] || ![::noble::match::close $v2 $vgs 0 1e-6]} {
                    lappend bad "$dev $L $vds $vsb $vgs -> $v1 $v2"
                }
            }
        }
    }
    set bad
} -cleanup lk_restore -result {}

test lookup-tiny-5 {a small id_w in weak inversion finds its VGS (no snap to VGS = 0)} -setup { lk_case case } -body {
    # The tables issue's case on the tiny grid: the pmos at its least L, a current under 1e-9 of
    # the branch's largest, once answered with VGS = 0.
    set i [::noble::tables::lookup tiny tt pmos 4e-7 1.65 0.5 vgs 0.25 id_w]
    set hi [::noble::tables::lookup tiny tt pmos 4e-7 1.65 0.5 vgs 3.3 id_w]
    list [expr {$i < 1e-9 * $hi}] [::noble::tables::lookup tiny tt pmos 4e-7 1.65 0.5 id_w $i vgs] \
        [expr {[::noble::tables::lookup tiny tt pmos 4e-7 1.65 0.5 id_w $i gm_id] > 5}]
} -cleanup lk_restore -match float -result {1 0.25 1 rel 1e-7}

test lookup-tiny-6 {by gm_id between grid points: the forward lookup at the VGS found gives it back} -setup { lk_case case } -body {
    set v [::noble::tables::lookup tiny tt nmos 0.7e-6 1.2 0.3 gm_id 12 vgs]
    list [::noble::tables::lookup tiny tt nmos 0.7e-6 1.2 0.3 vgs $v gm_id] [::noble::tables::lookup tiny tt nmos 0.7e-6 1.2 0.3 gm_id 12 gm_id]
} -cleanup lk_restore -match float -result {12 12 rel 1e-7}

test lookup-tiny-7 {the peak of the curve at a grid point is the table's greatest gm_id there} -setup { lk_case case } -body {
    set t [::noble::tables::table tiny tt nmos 1e-6]
    set y [::noble::tables::_curve $t gm_id [lsearch -real [dict get $t vds] 1.65] 0]
    set top [::noble::pick::greatest $y]
    lassign [::noble::tables::peak tiny tt nmos 1e-6 1.65 0] v g
    list [expr {abs($g - $top) < 1e-9 * $top}] [expr {abs($v - [lindex [dict get $t vgs] [lsearch -exact -real $y $top]]) < 1e-6}]
} -cleanup lk_restore -result {1 1}
lk_restore
cleanupTests
