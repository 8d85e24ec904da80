# gm/ID tables: building and reading. The reader on the committed tiny case
# (tests/cases/tables/tiny, made by `noble-settle tables --grid tiny --corners tt`), the range
# errors of a lookup, garbled / missing-column / non-number files, missing tables, cap_cmim
# densities, then ngspice runs: an end-to-end build of the tiny grid at tt, ss, ff into a
# temporary build folder, a direct .op of each device at another width and finger count
# compared with the tables, the corner sense of the drain current, and the thermal-noise
# factor gamma. The interpolation and inverse lookups are in lookup.test.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# Every table this file uses lives under one folder of the build tree; each test points
# NOBLE_BUILD at a sandbox below it and restores it afterwards.
set ::tb_saved [expr {[info exists ::env(NOBLE_BUILD)] ? $::env(NOBLE_BUILD) : ""}]
set ::tb_base [::noble::env::build test-tables]

proc tb_restore {} {
    if {$::tb_saved eq ""} { unset -nocomplain ::env(NOBLE_BUILD) } else { set ::env(NOBLE_BUILD) $::tb_saved }
    ::noble::tables::forget
}

# A fresh sandbox NAME as the build folder; with CASE, the committed tiny tables copied in.
proc tb_sandbox {name {case 1}} {
    set d [::noble::env::fresh_dir [file join $::tb_base $name]]
    set ::env(NOBLE_BUILD) $d
    ::noble::tables::forget
    if {$case} {
        file mkdir [file join $d tables]
        file copy [case_path tables tiny] [file join $d tables tiny]
    }
    return $d
}

# Path of a table inside the current sandbox.
proc tb_file {args} { return [::noble::env::build tables tiny {*}$args] }

# Rewrite a file through a Tcl script on its lines (a list); returns the path.
proc tb_edit {path script} {
    set lines [split [string trimright [::noble::env::slurp $path] \n] \n]
    set lines [apply [list lines $script] $lines]
    ::noble::env::spit $path [join $lines \n]\n
    ::noble::tables::forget
    return $path
}

# Index of the data row (vgs, vds, vsb) in a table's lines.
proc tb_row {lines vgs vds vsb} {
    set i [lsearch -exact $lines data]
    foreach l [lrange $lines [expr {$i + 1}] end] {
        incr i
        if {[lindex $l 0] == $vgs && [lindex $l 1] == $vds && [lindex $l 2] == $vsb} { return $i }
    }
    error "no row $vgs $vds $vsb"
}

set N sg13_hv_nmos
set P sg13_hv_pmos

# ------------------------------------------------------------------ names and lengths

test tables-names-1 {device, corner and cap corner names} -body {
    list [::noble::tables::device nmos] [::noble::tables::device sg13_hv_pmos] \
        [::noble::tables::corner mos_ss] [::noble::tables::cap_corner tt] \
        [::noble::tables::cap_corner ss] [::noble::tables::cap_corner ff] [::noble::tables::cap_corner cap_bcs]
} -result {sg13_hv_nmos sg13_hv_pmos ss typ wcs bcs bcs}

test tables-names-2 {a device of another kit is refused} -body {
    ::noble::tables::device nokit_nmos
} -returnCodes error -match glob -result {*unknown device 'nokit_nmos'*}

test tables-names-3 {an unknown corner, cap corner or grid is refused} -body {
    list [catch {::noble::tables::corner sf} a] [catch {::noble::tables::cap_corner nokit} b] \
        [catch {::noble::tables::grid huge} c] $a $b $c
} -match glob -result {1 1 1 {*unknown MOS corner 'sf'*} {*unknown cap corner 'nokit'*} {*unknown table grid 'huge'*}}

test tables-names-4 {the reference device: 10 um in two 5 um fingers} -body {
    set r [::noble::tables::reference]
    list [dict get $r W_ref] [dict get $r ng] [dict get $r finger]
} -match float -result {1e-5 2 5e-6}

test tables-lengths-1 {lengths of the committed tiny case, sorted, in metres} -setup { tb_sandbox case } -body {
    list {*}[::noble::tables::lengths tiny tt nmos] {*}[::noble::tables::lengths tiny tt $P]
} -cleanup tb_restore -match float -result {4.5e-7 1e-6 4e-7 1e-6 rel 1e-9}

test tables-lengths-2 {no table at all: an error naming the command that builds it} -setup { tb_sandbox empty 0 } -body {
    list [catch {::noble::tables::lengths tiny tt nmos} a] $a [catch {::noble::tables::lengths short ss pmos} b] $b \
        [catch {::noble::tables::lookup full ff nmos 1e-6 1 0 vgs 1 id_w} c] $c
} -cleanup tb_restore -match glob -result {1 {*no gm/ID table of sg13_hv_nmos at corner tt on grid tiny*noble-settle tables --grid tiny*} 1 {*make tables)*} 1 {*make tables-full*}}

test tables-lengths-3 {a corner that was not built is a missing table} -setup { tb_sandbox case } -body {
    ::noble::tables::lengths tiny ss nmos
} -cleanup tb_restore -returnCodes error -match glob -result {*no gm/ID table*corner ss*noble-settle tables --grid tiny*}

# Interpolation, inverse lookups and their hand values: tests/lookup.test.

# ------------------------------------------------------------------ range errors

foreach {n args pattern} {
    1 {nmos 1e-6 3.4 0 vgs 1 id_w}      {*vds 3.4 is outside the table's 0.1 .. 3.3*no extrapolation*}
    2 {nmos 1e-6 0.05 0 vgs 1 id_w}     {*vds 0.05 is outside*}
    3 {nmos 1e-6 1 0.6 vgs 1 id_w}      {*vsb 0.6 is outside the table's 0 .. 0.5*}
    4 {nmos 1e-6 1 -0.1 vgs 1 id_w}     {*vsb -0.1 is outside*}
    5 {pmos 1e-6 1 0 vgs 3.4 id_w}      {*vgs 3.4 is outside the table's 0 .. 3.3*}
    6 {pmos 1e-6 1 0 vgs -0.2 id_w}     {*vgs -0.2 is outside*}
    7 {nmos 1e-6 1.65 0 gm_id 40 vgs}   {*gm_id 40 is above the peak of the gm/ID curve*}
    8 {nmos 1e-6 1.65 0 gm_id 0.1 vgs}  {*gm_id 0.1 is below the least of the above-peak branch*no extrapolation*}
    9 {nmos 1e-6 1.65 0 id_w 1e4 vgs}   {*id_w 1e4 is outside the curve's*no extrapolation*}
    10 {nmos 0.4e-6 1.65 0 vgs 1 id_w}  {*L=0.4e-6 is outside the tables' lengths of sg13_hv_nmos at tt on grid tiny*no extrapolation*}
    11 {pmos 1.2e-6 1.65 0 vgs 1 id_w}  {*L=1.2e-6 is outside the tables' lengths of sg13_hv_pmos*}
    12 {nmos 1e-6 1.65 0 vds 1 id_w}    {*lookup by 'vds': must be vgs, gm_id or id_w*}
    13 {nmos 1e-6 1.65 0 vgs 1 gm}      {*no quantity 'gm'*}
    14 {nmos 1e-6 1.65 0 vgs one id_w}  {*vgs 'one' is not a number*}
    15 {nmos 1e-6 nan 0 vgs 1 id_w}     {*vds 'nan' is not a number*}
    16 {nmos 1e-6 1.65 0.25 vgs 3.4 id_w} {*vgs 3.4 is outside the table's 0 .. 3.3*}
    17 {pmos 1e-6 1.65 0 gm_id abc vgs} {*gm_id 'abc' is not a number*}
    18 {pmos 1e-6 1.65 0 gm_id -3 vgs}  {*gm_id -3 is not positive*}
    19 {nmos 0.7e-6 1.65 0 vgs 1 gm}    {*no quantity 'gm'*}
} {
    test tables-range-$n "lookup refuses: $args" -setup { tb_sandbox case } -body {
        ::noble::tables::lookup tiny tt {*}$args
    } -cleanup tb_restore -returnCodes error -match glob -result $pattern
}

test tables-range-20 {at the ends of the grid: values, not errors} -setup { tb_sandbox case } -body {
    list [::noble::match::is_number [::noble::tables::lookup tiny tt nmos 4.5e-7 3.3 0.5 vgs 3.3 gm_id]] \
         [::noble::match::is_number [::noble::tables::lookup tiny tt nmos 4.5e-7 0.1 0 vgs 0 id_w]]
} -cleanup tb_restore -result {1 1}

# ------------------------------------------------------------------ damaged tables

# Each case damages a copy of the nmos L=1u table and looks it up.
foreach {n what script pattern} {
    1 {first line changed} {lset lines 0 "noble-settle-table 0"; set lines}
        {*is not a gm/ID table*}
    2 {a column removed (name, unit and data)} {
        set c [lsearch -glob $lines {columns *}]
        set j [lsearch -exact [lrange [lindex $lines $c] 1 end] gds_id]
        set out {}
        set data 0
        foreach l $lines {
            if {[string match {columns *} $l] || [string match {units *} $l] || $data} {
                set k [expr {[string match {columns *} $l] || [string match {units *} $l] ? $j + 1 : $j}]
                set l [join [lreplace $l $k $k]]
            }
            if {$l eq "data"} { set data 1 }
            lappend out $l
        }
        set out}
        {*column gds_id missing*}
    3 {a number replaced by nan} {set i [tb_row $lines 1 1.65 0]; lset lines $i [lreplace [lindex $lines $i] 4 4 nan]; set lines}
        {*line * is not 16 numbers*nan*}
    4 {a number replaced by a word} {set i [tb_row $lines 1 1.65 0]; lset lines $i [lreplace [lindex $lines $i] 7 7 abc]; set lines}
        {*is not 16 numbers*abc*}
    5 {a malformed number} {set i [tb_row $lines 1 1.65 0]; lset lines $i [lreplace [lindex $lines $i] 5 5 1.2.3]; set lines}
        {*is not 16 numbers*}
    6 {a field missing} {set i [tb_row $lines 1 1.65 0]; lset lines $i [lrange [lindex $lines $i] 0 end-1]; set lines}
        {*is not 16 numbers*}
    7 {truncated} {lrange $lines 0 end-10}
        {*has 262 data rows, expected 272 (truncated?)*}
    8 {a header key removed} {lsearch -all -inline -not -glob $lines {W_ref *}}
        {*header key W_ref missing*}
    9 {a grid point changed in a row} {set i [tb_row $lines 1 1.65 0]; lset lines $i [lreplace [lindex $lines $i] 0 0 1.01]; set lines}
        {*key (1.01, 1.65, 0) where the grid has (1, 1.65, 0)*}
    10 {another device's header} {lset lines [lsearch -exact $lines {device sg13_hv_nmos}] {device sg13_hv_pmos}; set lines}
        {*header device is sg13_hv_pmos, expected sg13_hv_nmos*}
    11 {built on another grid} {set i [lsearch -glob $lines {vds_points *}]; lset lines $i {vds_points 0.1 0.9 1.65 3.3}
        set out {}; foreach l $lines { if {[llength $l] == 16 && [lindex $l 1] == 0.8} { set l [lreplace $l 1 1 0.9] }; lappend out $l }; set out}
        {*was built on another tiny grid (vds points differ); rebuild with `noble-settle tables --grid tiny`*}
    12 {a negative current} {set i [tb_row $lines 1 1.65 0]; lset lines $i [lreplace [lindex $lines $i] 3 3 -7.9]; set lines}
        {*id_w must be positive*}
    13 {another reference width} {lset lines [lsearch -glob $lines {W_ref *}] {W_ref 5e-06}; set lines}
        {*built with W_ref 5e-06*rebuild*}
    14 {a unit changed} {set i [lsearch -glob $lines {units *}]; lset lines $i [string map {A/m mA/m} [lindex $lines $i]]; set lines}
        {*column id_w in mA/m, expected A/m*}
    15 {an unparsed header line} {linsert $lines 3 {?? what}}
        {*unparsed header line '?? what'*}
    16 {an empty file} {list}
        {*is not a gm/ID table*}
    17 {the rows count is wrong} {lset lines [lsearch -glob $lines {rows *}] {rows 271}; set lines}
        {*header says 271 rows, the points make 272*}
} {
    test tables-garbled-$n "a damaged table fails: $what" -setup { tb_sandbox garbled } -body {
        tb_edit [tb_file tt $N\_L1u.tbl] $script
        ::noble::tables::lookup tiny tt nmos 1e-6 1.65 0 vgs 1 id_w
    } -cleanup tb_restore -returnCodes error -match glob -result $pattern
}

test tables-garbled-21 {a header L that differs from the file name fails} -setup { tb_sandbox garbled } -body {
    tb_edit [tb_file tt $N\_L1u.tbl] {lset lines [lsearch -glob $lines {L *}] {L 2e-06}; set lines}
    ::noble::tables::lookup tiny tt nmos 1e-6 1.65 0 vgs 1 id_w
} -cleanup tb_restore -returnCodes error -match glob -result {*header L 2e-06 differs from its file name*}

test tables-garbled-18 {a removed table file is a missing table, not a coarser set of lengths} -setup { tb_sandbox garbled } -body {
    file delete [tb_file tt $N\_L1u.tbl]
    list [catch {::noble::tables::lookup tiny tt nmos 0.45e-6 1.65 0 vgs 1 id_w} a] $a [catch {::noble::tables::lengths tiny tt nmos} b] $b
} -cleanup tb_restore -match glob -result {1 {*tables of sg13_hv_nmos at corner tt on grid tiny lack L = 1u*noble-settle tables --grid tiny*} 1 {*lack L = 1u*}}

test tables-garbled-20 {a table file of a length outside the grid is not used} -setup { tb_sandbox garbled } -body {
    file copy [tb_file tt $N\_L1u.tbl] [tb_file tt $N\_L2u.tbl]
    ::noble::tables::lengths tiny tt nmos
} -cleanup tb_restore -match float -result {4.5e-7 1e-6 rel 1e-9}

test tables-garbled-19 {the undamaged copy reads (the damage cases start from a good file)} -setup { tb_sandbox garbled } -body {
    tb_edit [tb_file tt $N\_L1u.tbl] {set lines}
    ::noble::tables::lookup tiny tt nmos 1e-6 1.65 0 vgs 1 id_w
} -cleanup tb_restore -match float -result 7.887781

test tables-cache-1 {a rewritten table is read again, not served from the cache} -setup { tb_sandbox cache } -body {
    set a [::noble::tables::lookup tiny tt nmos 1e-6 1.65 0 vgs 1 id_w]
    set f [tb_file tt $N\_L1u.tbl]
    set lines [split [string trimright [::noble::env::slurp $f] \n] \n]
    set i [tb_row $lines 1 1.65 0]
    lset lines $i [lreplace [lindex $lines $i] 3 3 8.5]
    ::noble::env::spit $f [join $lines \n]\n
    file mtime $f [expr {[file mtime $f] + 2}]
    list $a [::noble::tables::lookup tiny tt nmos 1e-6 1.65 0 vgs 1 id_w]
} -cleanup tb_restore -match float -result {7.887781 8.5}

# ------------------------------------------------------------------ cap_cmim
# Hand values from the kit's cornerCAP.lib and capacitors_mod.lib: cap_carea 1.5e-15 F/um^2
# (x1.1 at cap_wcs, x0.9 at cap_bcs), CJSW 40e-18 F/um in every cap corner.

test tables-cmim-1 {densities per cap corner} -setup { tb_sandbox case } -body {
    set out {}
    foreach c {typ wcs bcs} {
        set d [::noble::tables::cmim tiny $c]
        lappend out [dict get $d area] [dict get $d perimeter]
    }
    set out
} -cleanup tb_restore -match float -result {1.5e-3 4e-11 1.65e-3 4e-11 1.35e-3 4e-11 rel 1e-4}

test tables-cmim-2 {MOS corners map through the corner pairs: tt typ, ss wcs, ff bcs} -setup { tb_sandbox case } -body {
    list [expr {[::noble::tables::cmim tiny tt] eq [::noble::tables::cmim tiny typ]}] \
         [expr {[::noble::tables::cmim tiny mos_ss] eq [::noble::tables::cmim tiny cap_wcs]}] \
         [expr {[::noble::tables::cmim tiny ff] eq [::noble::tables::cmim tiny bcs]}]
} -cleanup tb_restore -result {1 1 1}

test tables-cmim-3 {the largest area density is wcs, the smallest bcs (pick, both orders)} -setup { tb_sandbox case } -body {
    set a [dict create]
    foreach c {bcs typ wcs} { dict set a $c [dict get [::noble::tables::cmim tiny $c] area] }
    set r [dict create]
    foreach c {wcs typ bcs} { dict set r $c [dict get $a $c] }
    list [::noble::pick::worst_key $a max] [::noble::pick::worst_key $r max] \
         [::noble::pick::worst_key $a min] [::noble::pick::worst_key $r min]
} -cleanup tb_restore -result {wcs wcs bcs bcs}

test tables-cmim-4 {area and perimeter from two sizes, hand values} -body {
    # 10x10 um and 40x40 um at 2 fF/um^2 and 0.1 fF/um.
    set c0 [expr {2e-3 * 1e-10 + 1e-10 * 4e-5}]
    set c1 [expr {2e-3 * 1.6e-9 + 1e-10 * 1.6e-4}]
    ::noble::tables::cmim_solve [list $c0 $c1]
} -match float -result {2e-3 1e-10 rel 1e-9}

test tables-cmim-5 {non-physical densities from two sizes fail} -body {
    ::noble::tables::cmim_solve {1e-13 1e-13}
} -returnCodes error -match glob -result {*not physical*}

foreach {n what script pattern} {
    1 {wrong first line} {lset lines 0 noble-settle-table; set lines} {*is not a cmim table*}
    2 {a corner missing} {lrange $lines 0 end-1} {*rows, header says 3*}
    3 {a non-number} {lset lines end [lreplace [lindex $lines end] 1 1 inf]; set lines} {*area 'inf' is not a number*}
    4 {column missing} {set i [lsearch -glob $lines {columns *}]; lset lines $i {columns corner area c0 c1 c2}; set lines} {*column perimeter missing*}
    5 {an unknown corner} {lset lines end [lreplace [lindex $lines end] 0 0 nokit]; set lines} {*unknown cap corner 'nokit'*}
    6 {a row too short} {lset lines end [lrange [lindex $lines end] 0 2]; set lines} {*does not have 5 fields*}
    7 {a corner twice, one missing} {lset lines end [lreplace [lindex $lines end] 0 0 typ]; set lines} {*cap corner bcs missing*}
} {
    test tables-cmim-garbled-$n "a damaged cmim table fails: $what" -setup { tb_sandbox cmim } -body {
        tb_edit [tb_file cmim.tbl] $script
        ::noble::tables::cmim tiny typ
    } -cleanup tb_restore -returnCodes error -match glob -result $pattern
}

test tables-cmim-garbled-8 {no cmim table: an error naming the command} -setup { tb_sandbox cmim } -body {
    file delete [tb_file cmim.tbl]
    ::noble::tables::cmim tiny typ
} -cleanup tb_restore -returnCodes error -match glob -result {*no cmim table on grid tiny*noble-settle tables --grid tiny*}

# ------------------------------------------------------------------ ngspice output readers

proc tb_sweep_names {dev} {
    set names {v(g) v(d) v(b)}
    foreach v $::noble::tables::vectors { lappend names "@n.xm1.n$dev\[$v\]" }
    return $names
}
# A small wrdata file as ngspice writes it (header of names, scale column first).
proc tb_sweep_file {path dev rows} {
    set t " v-sweep"
    foreach n [tb_sweep_names $dev] { append t "  $n" }
    append t \n
    foreach r $rows { append t " [join $r {  }] \n" }
    ::noble::env::spit $path $t
    return $path
}
set ::tb_row1 [lrepeat 20 1.0e-03]
set ::tb_row2 [lrepeat 20 2.0e-03]

test tables-sweep-1 {a wrdata sweep reads: rows without the scale column} -setup { tb_sandbox sweep 0 } -body {
    set f [tb_sweep_file [::noble::env::build s.dat] $N [list $::tb_row1 $::tb_row2]]
    set r [::noble::tables::read_sweep $f [tb_sweep_names $N]]
    list [llength $r] [llength [lindex $r 0]]
} -cleanup tb_restore -result {2 19}

foreach {n what rows names pattern} {
    1 {a nan} {{1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 nan}} {} {*line 2 is not 20 numbers*nan*}
    2 {a field missing} {{1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19}} {} {*line 2 is not 20 numbers*}
    3 {a column of another name} {{1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20}} {v(g) v(d) v(x)} {*column 'v(b)' where 'v(x)' was expected*}
    4 {no rows} {} {} {*has no rows*}
} {
    test tables-sweep-garbled-$n "a damaged sweep output fails: $what" -setup { tb_sandbox sweep 0 } -body {
        set f [tb_sweep_file [::noble::env::build s.dat] $N $rows]
        set want [tb_sweep_names $N]
        if {[llength $names]} { set want [lreplace $want 0 2 {*}$names] }
        ::noble::tables::read_sweep $f $want
    } -cleanup tb_restore -returnCodes error -match glob -result $pattern
}

test tables-sweep-garbled-5 {a missing sweep output fails} -setup { tb_sandbox sweep 0 } -body {
    ::noble::tables::read_sweep [::noble::env::build none.dat] [tb_sweep_names $N]
} -cleanup tb_restore -returnCodes error -match glob -result {*sweep output*none.dat is missing*}

test tables-sweep-garbled-6 {a run folder with one sweep missing fails} -setup { tb_sandbox sweep 0 } -body {
    set d [::noble::env::build run]
    file mkdir $d
    ::noble::tables::mos_rows $d tiny $N
} -cleanup tb_restore -returnCodes error -match glob -result {*sweep0.dat is missing*}

test tables-sweep-garbled-7 {a sweep at voltages other than the grid's fails} -setup { tb_sandbox sweep 0 } -body {
    set d [::noble::env::build run]
    file mkdir $d
    set pts [::noble::tables::sweep_points {0 3.3 0.1}]
    set rows {}
    foreach v $pts { lappend rows [list $v [expr {$v + 0.01}] 0.1 0 {*}[lrepeat 16 1e-6]] }
    tb_sweep_file [file join $d sweep0.dat] $N $rows
    ::noble::tables::mos_rows $d tiny $N
} -cleanup tb_restore -returnCodes error -match glob -result {*terminal voltages (0.01, 0.1, 0) are not the grid's point (vgs 0, vds 0.1, vsb 0)*}

test tables-result-1 {a run that does not report its sweeps fails} -setup { tb_sandbox sweep 0 } -body {
    ::noble::tables::mos_result [::noble::env::build run] tiny $N "Note: Simulation executed\n"
} -cleanup tb_restore -returnCodes error -match glob -result {*figure sweeps missing*}

test tables-result-2 {a run that reports fewer sweeps than the grid has fails} -setup { tb_sandbox sweep 0 } -body {
    ::noble::tables::mos_result [::noble::env::build run] tiny $N "noble: sweeps 7\n"
} -cleanup tb_restore -returnCodes error -match glob -result {*ran 7 sweeps, expected 8*}

test tables-result-3 {a cmim run: two capacitances make one row} -body {
    set r [::noble::tables::cmim_result typ "noble: c0 1.516E-13\nnoble: c1 2.4064E-12\n"]
    list [lindex $r 0] [::noble::match::tcltest {1.5e-3 4e-11 1.516e-13 2.4064e-12 rel 1e-6} [lrange $r 1 end]]
} -result {typ 1}

test tables-result-4 {a cmim run without its second capacitance fails} -body {
    ::noble::tables::cmim_result typ "noble: c0 1.516E-13\n"
} -returnCodes error -match glob -result {*figure c1 missing*}

test tables-result-5 {a cmim run with a garbled capacitance fails} -body {
    ::noble::tables::cmim_result wcs "noble: c0 1.516E-13\nnoble: c1 abc\n"
} -returnCodes error -match glob -result {*figure c1 is not a number*}

test tables-cli-1 {the CLI refuses an unknown option and an unknown grid} -body {
    list [catch {::noble::cli::tables --fast} a] $a [catch {::noble::cli::tables --grid huge} b] $b
} -match glob -result {1 {*unknown '--fast'*} 1 {*unknown table grid 'huge'*}}

test tables-cli-3 {one table: the worker's CLI refuses a wrong count and a length off the grid} -body {
    list [catch {::noble::cli::table tiny tt nmos} a] $a [catch {::noble::tables::build_one tiny tt nmos 0.7e-6} b] $b
} -match glob -result {1 {*usage: noble-settle table GRID CORNER DEVICE L*} 1 {*L=0.7e-6 is not a length of grid tiny for sg13_hv_nmos*}}

test tables-cli-4 {the benchmark's CLI refuses an unknown option, a grid of another kind and a bad count} -body {
    list [catch {::noble::cli::tables-bench --fast 1} a] $a [catch {::noble::cli::tables-bench --grid nokit} b] $b \
        [catch {::noble::cli::tables-bench --jobs 0} c] $c
} -match glob -result {1 {*unknown '--fast'*} 1 {*unknown table grid 'nokit'*} 1 {*--jobs needs a count*}}

test tables-cli-2 {the CLI refuses a corner of another kind} -body {
    ::noble::cli::tables --grid tiny --corners tt,nokit
} -returnCodes error -match glob -result {*unknown MOS corner 'nokit'*}

# ------------------------------------------------------------------ ngspice: end to end

# Build the tiny grid at the three corners into a sandbox, once, for the tests below.
set ::tb_e2e [tb_sandbox e2e 0]
set ::tb_e2e_err ""
set ::tb_e2e_secs ""
if {[catch {
    set t0 [clock milliseconds]
    set ::tb_e2e_res [::noble::tables::build tiny {tt ss ff}]
    set ::tb_e2e_secs [expr {([clock milliseconds] - $t0) / 1000.0}]
} msg]} { set ::tb_e2e_err $msg }
tb_restore
proc tb_e2e {} {
    if {$::tb_e2e_err ne ""} { error "the end-to-end build failed: $::tb_e2e_err" }
    set ::env(NOBLE_BUILD) $::tb_e2e
    ::noble::tables::forget
}

test tables-e2e-1 {the tiny build: 12 MOS tables and the cmim table, well inside 30 s} -setup tb_e2e -body {
    set files [dict get $::tb_e2e_res files]
    list [llength $files] [expr {$::tb_e2e_secs < 30}] [llength [glob [tb_file * *.tbl]]] [file exists [tb_file cmim.tbl]]
} -cleanup tb_restore -result {13 1 12 1}

test tables-e2e-2 {one run folder per ngspice run, each with the kit's .spiceinit and one thread} -setup tb_e2e -body {
    set dirs [lsort [glob -type d [tb_file runs *]]]
    set ok 0
    foreach d $dirs {
        set init [::noble::env::slurp [file join $d .spiceinit]]
        if {[string match *psp103.osdi* $init] && [regexp {set num_threads=1} $init]} { incr ok }
    }
    list [llength $dirs] $ok [file tail [lindex $dirs 0]]
} -cleanup tb_restore -result {15 15 cmim_bcs}

test tables-e2e-3 {the deck: the corner pair loaded, VSB looped, the model's vectors saved} -setup tb_e2e -body {
    set d [::noble::env::slurp [tb_file runs ss_sg13_hv_pmos_L0.4u sweep.cir]]
    list [regexp {\.lib cornerMOShv\.lib mos_ss} $d] [regexp {\.lib cornerCAP\.lib cap_wcs} $d] \
        [regexp {sg13_hv_pmos w=1e-05 l=4e-07 ng=2} $d] [regexp -all {alter vb} $d] [regexp -all {\ndc Vg} $d] \
        [regexp {save .*@n\.xm1\.nsg13_hv_pmos\[gm\].*\[lp_cgbov\]} $d]
} -cleanup tb_restore -result {1 1 1 2 8 1}

test tables-e2e-4 {a fresh tt build reproduces the committed case} -setup tb_e2e -body {
    set bad {}
    foreach f [glob -directory [case_path tables tiny tt] *.tbl] {
        set a [::noble::tables::read_table $f]
        set b [::noble::tables::read_table [tb_file tt [file tail $f]]]
        if {![::noble::match::tcltest [concat [dict get $a flat] rel 1e-6] [dict get $b flat]]} { lappend bad [file tail $f] }
    }
    set a [::noble::tables::read_cmim [case_path tables tiny cmim.tbl]]
    set b [::noble::tables::read_cmim [tb_file cmim.tbl]]
    if {$a ne $b} { lappend bad cmim.tbl }
    set bad
} -cleanup tb_restore -result {}

# ------------------------------------------------------------------ ngspice: independent check

# A direct .op deck written out here: W=12 um in 3 fingers (4 um each; the tables: 10 um in
# 2 fingers), at one bias on the grid and one between grid points in vgs, vds and vsb.
proc tb_direct_op {dev vgs vds vsb} {
    set s [expr {$dev eq "sg13_hv_pmos" ? -1 : 1}]
    set x "@n.xm1.n$dev"
    set deck "* direct op of $dev, W=12u ng=3 L=1u\n.lib cornerMOShv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n"
    append deck "Vg g 0 [expr {$s * $vgs}]\nVd d 0 [expr {$s * $vds}]\nVb b 0 [expr {-$s * $vsb}]\n"
    append deck "XM1 d g 0 b $dev w=12u l=1u ng=3\n.control\nop\n"
    append deck "let idw = $x\[ids\]/12e-6\nlet gmid = $x\[gm\]/$x\[ids\]\n"
    append deck "let cgw = ($x\[cgg\]+$x\[cgsol\]+$x\[cgdol\]+$x\[lp_cgbov\])/12e-6\n"
    append deck "echo \"noble: idw \$&idw\"\necho \"noble: gmid \$&gmid\"\necho \"noble: cgw \$&cgw\"\n.endc\n.end\n"
    set d [::noble::env::fresh_dir [::noble::env::build direct [string map {. p} "${dev}_${vgs}_${vds}_${vsb}"]]]
    ::noble::env::spit [file join $d op.cir] $deck
    return [::noble::spice::figures [::noble::spice::run $d op.cir] {idw gmid cgw}]
}

# Ratios table/direct of id/W, gm/id, total gate cap per width.
proc tb_ratios {dev vgs vds vsb} {
    set f [tb_direct_op $dev $vgs $vds $vsb]
    set r {}
    foreach {q k} {id_w idw gm_id gmid cgg_w cgw} {
        lappend r [expr {[::noble::tables::lookup tiny tt $dev 1e-6 $vds $vsb vgs $vgs $q] / [dict get $f $k]}]
    }
    return $r
}

test tables-direct-1 {nmos on a grid point: id/W, gm/id, gate cap within 5 % of a direct .op} -setup tb_e2e -body {
    tb_ratios $N 1.0 1.65 0
} -cleanup tb_restore -match float -result {1 1 1 rel 0.05}

test tables-direct-2 {pmos on a grid point: within 5 %} -setup tb_e2e -body {
    tb_ratios $P 1.0 1.65 0
} -cleanup tb_restore -match float -result {1 1 1 rel 0.05}

test tables-direct-3 {nmos between grid points (vgs 0.93, vds 1.2, vsb 0.3): within 10 %} -setup tb_e2e -body {
    tb_ratios $N 0.93 1.2 0.3
} -cleanup tb_restore -match float -result {1 1 1 rel 0.10}

test tables-direct-4 {pmos between grid points (vsg 0.93, vsd 1.2, vbs 0.3): within 10 %} -setup tb_e2e -body {
    tb_ratios $P 0.93 1.2 0.3
} -cleanup tb_restore -match float -result {1 1 1 rel 0.10}

test tables-direct-5 {by gm_id: the direct .op's gm/id gives back its vgs within 20 mV} -setup tb_e2e -body {
    set out {}
    foreach dev [list $N $P] {
        set f [tb_direct_op $dev 0.93 1.65 0]
        lappend out [::noble::tables::lookup tiny tt $dev 1e-6 1.65 0 gm_id [dict get $f gmid] vgs]
    }
    set out
} -cleanup tb_restore -match float -result {0.93 0.93 abs 0.02}

# ------------------------------------------------------------------ ngspice: corner sense and noise

test tables-corner-1 {drain current at |VGS| 1.0, |VDS| 1.65: ss < tt < ff for both devices} -setup tb_e2e -body {
    set out {}
    foreach dev [list $N $P] {
        set id [dict create]
        foreach c {ff tt ss} { dict set id $c [::noble::tables::lookup tiny $c $dev 1e-6 1.65 0 vgs 1.0 id_w] }
        set least [::noble::pick::least [dict values $id]]
        set greatest [::noble::pick::greatest [dict values $id]]
        lappend out [expr {$least == [dict get $id ss]}] [expr {$greatest == [dict get $id ff]}] \
            [expr {[dict get $id ss] < 0.98 * [dict get $id tt] && [dict get $id tt] < 0.98 * [dict get $id ff]}]
    }
    set out
} -cleanup tb_restore -result {1 1 1 1 1 1}

test tables-corner-2 {each corner's table carries its corner pair} -setup tb_e2e -body {
    lmap c {tt ss ff} {
        set h [dict get [::noble::tables::table tiny $c pmos 1e-6] header]
        list [dict get $h mos_lib] [dict get $h cap_lib]
    }
} -cleanup tb_restore -result {{mos_tt cap_typ} {mos_ss cap_wcs} {mos_ff cap_bcs}}

test tables-gamma-1 {gamma = sid/(4kT gm) in saturation lies within 0.5 .. 1.5} -setup tb_e2e -body {
    set k 1.380649e-23
    set T [expr {27 + 273.15}]
    set g {}
    foreach dev [list $N $P] {
        foreach c {tt ss ff} {
            foreach {vgs vds} {0.8 1.65 1.0 1.65 1.5 3.3 0.7 3.3} {
                set vdsat [::noble::tables::lookup tiny $c $dev 1e-6 $vds 0 vgs $vgs vdsat]
                if {$vds < $vdsat + 0.2} { error "$dev $c at vgs $vgs vds $vds is not in saturation" }
                set gm [expr {[::noble::tables::lookup tiny $c $dev 1e-6 $vds 0 vgs $vgs gm_id]
                              * [::noble::tables::lookup tiny $c $dev 1e-6 $vds 0 vgs $vgs id_w]}]
                set sid [::noble::tables::lookup tiny $c $dev 1e-6 $vds 0 vgs $vgs sid_w]
                lappend g [expr {$sid / (4 * $k * $T * $gm)}]
            }
        }
    }
    list [llength $g] [expr {[::noble::pick::least $g] >= 0.5}] [expr {[::noble::pick::greatest $g] <= 1.5}]
} -cleanup tb_restore -result {24 1 1}

tb_restore
cleanupTests
