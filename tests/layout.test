# Layout step: sizes read from schematics, the spine's generated layout (top cell, pin
# texts, devices and their drawn sizes, net labels, .mag files), layouts from case
# schematics with other sizes, the checks on inputs that are missing or garbled, and the
# damage scripts of tests/cases/faults (planted faults on copies, through tests/damage.tcl).
source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $::tests_dir damage.tcl]

set ::pins [dict get [::noble::spec::load [::noble::spec::file_of spine]] pins]
proc tdir {args} { return [::noble::env::build tests layout {*}$args] }

# The spine's layout, built once by this file from blocks/spine/spine.sch.
proc spine_layout {} {
    if {![info exists ::spine_r]} {
        set ::spine_r [::noble::layout::build spine]
        set ::spine_rd [::noble::layout::read_gds [dict get $::spine_r gds] spine [tdir read]]
    }
    return $::spine_r
}
proc spine_read {} { spine_layout; return $::spine_rd }

# A copy of GDS with the top cell's texts named NAME removed (or, with ADD, one text NAME
# added on Metal3 30/25 at the first text's place).
proc text_copy {gds out name {add 0}} {
    set py [::noble::env::python]
    file mkdir [file dirname $out]
    set s [file join [file dirname $out] text_copy.py]
    ::noble::env::spit $s {import sys
import klayout.db as db
src, dst, name, add = sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4] == "1"
ly = db.Layout(); ly.read(src)
t = ly.top_cells()[0]
n = 0
first = None
for li in ly.layer_indexes():
    for s in list(t.shapes(li).each(db.Shapes.STexts)):
        first = first or s.text.dup()
        if not add and s.text.string == name:
            s.delete(); n += 1
if add:
    t.shapes(ly.layer(30, 25)).insert(db.Text(name, first.trans)); n = 1
ly.write(dst)
print(n)
}
    return [exec $py $s $gds $out $name $add]
}

proc md5 {f} {
    set py [::noble::env::python]
    return [exec $py -c "import hashlib,sys; print(hashlib.md5(open(sys.argv\[1\],'rb').read()).hexdigest())" $f]
}

# ---------------------------------------------------------------- sizes from schematics

test layout-sizes-hand {sizes of the hand-sized case schematic, SI suffixes read} -body {
    set s [::noble::layout::sizes [case_path layout spine_hand.sch]]
    list [dict get $s M1] [dict get $s MS1P] [dict get $s CH] [lsort [dict keys $s]]
} -result {{pcell nmosHV w 1e-5 l 1e-6 m 1 ng 2} {pcell pmosHV w 2e-6 l 4e-7 m 1 ng 1} {pcell cmim w 2.6e-5 l 2.6e-5 m 1} {CH M1 M2 M3 M4 M5 M6 MS1N MS1P MS2 MS3N MS3P}}

test layout-sizes-missing {a schematic that is not there is an error} -body {
    ::noble::layout::sizes [tdir nothere.sch]
} -returnCodes error -match glob -result {*not found*}

test layout-sizes-offgrid {a finger width off the 5 nm grid is an error} -body {
    set f [tdir offgrid.sch]
    file mkdir [tdir]
    file copy -force [case_path layout spine_hand.sch] $f
    ::noble::xschem::setprops $f M1 w 10.002u
    ::noble::layout::sizes $f
} -returnCodes error -match glob -result {*M1*off the 5 nm grid*}

test layout-sizes-no-w {a kit device without w is an error} -body {
    set f [tdir now.sch]
    set t [::noble::env::slurp [case_path layout spine_hand.sch]]
    regsub {(name=M5\s[^\}]*?)\sw=\S+} $t {\1} t
    ::noble::env::spit $f $t
    ::noble::layout::sizes $f
} -returnCodes error -match glob -result {*M5*has no w*}

test layout-sizes-garbled {a value that is not a number is an error} -body {
    set f [tdir garbled.sch]
    file copy -force [case_path layout spine_hand.sch] $f
    ::noble::xschem::setprops $f M3 l 1x
    ::noble::layout::sizes $f
} -returnCodes error -match glob -result {*not a number*}

# ---------------------------------------------------------------- routing procs (pure Tcl)

namespace eval ::asmtest { source [file join $::root_dir blocks spine layout assemble.tcl] }

test layout-track-order {a stub from below ends under a nearby stub from above of another net} -body {
    # A comes from below at x=1, B from above at x=1.2 (closer than the keepout): A under B,
    # whatever the preferred order
    list [::asm::track_order {B A C} {{A 1.0 below} {B 1.2 above} {C 5 below}}] \
         [::asm::track_order {A B} {{A 1.0 below} {B 3.0 above}}]
} -result {{A B C} {A B}}

test layout-track-order-cycle {a cyclic constraint is an error, never an overlap} -body {
    ::asm::track_order {A B} {{A 1.0 below} {B 1.2 above} {B 4.0 below} {A 4.1 above}}
} -returnCodes error -match glob -result {*cycle*}

test layout-riser-spread {risers keep their pitch, in the order of their wanted x} -body {
    ::asm::spread {N1 5.0 X 5.2 IBIAS 1.0}
} -result {IBIAS 1.000 N1 5.000 X 5.700}

# ---------------------------------------------------------------- the spine

test layout-spine-top {the spine's GDS exists with top cell spine, one device cell per unit} -body {
    set r [spine_layout]
    set rd [spine_read]
    set n 0
    dict for {i d} [dict get $r sizes] { incr n [dict get $d m] }
    list [file exists [dict get $r gds]] [dict get $rd tops] [expr {[llength [dict get $rd insts]] == $n}] \
        [lsort [dict keys [dict get $r sizes]]]
} -result {1 spine 1 {CH M1 M2 M3 M4 M5 M6 MS1N MS1P MS2 MS3N MS3P}}

test layout-spine-pins {exactly the declared pins as texts on x/25 layers, each on its metal} -body {
    set rd [spine_read]
    set got {}
    foreach t [dict get $rd texts] {
        lassign $t layer s x y on
        if {[string match */25 $layer]} { lappend got [list $s $layer $on] }
    }
    list [::noble::layout::check_pins $rd $::pins] [lsort -index 0 $got]
} -result {{} {{IBIAS 30/25 1} {PHI1 30/25 1} {PHI1B 30/25 1} {PHI1E 30/25 1} {PHI2 30/25 1} {PHI2B 30/25 1} {VDD 8/25 1} {VIN 30/25 1} {VOUT 30/25 1} {VREF 30/25 1} {VSS 8/25 1}}}

test layout-spine-devices {every schematic device is placed, with its schematic W, L, fingers} -body {
    set rd [spine_read]
    set s [dict get [spine_layout] sizes]
    set n 0
    dict for {i d} $s { incr n [dict get $d m] }
    list [::noble::layout::compare_sizes $rd spine $s] [expr {$n == [llength [dict get $rd insts]]}]
} -result {{} 1}

test layout-spine-sizes-follow-schematic {drawn M1, M3, CH equal the schematic's values read now} -body {
    set rd [spine_read]
    set s [::noble::layout::sizes [file join $::root_dir blocks spine spine.sch]]
    set out {}
    foreach i {M1 M3 MS2} {
        set g [dict get $rd mos spine_$i]
        lappend out [expr {[::noble::match::close [dict get $g w] [dict get $s $i w] 1e-9] &&
                           [::noble::match::close [dict get $g l] [dict get $s $i l] 1e-9] &&
                           [dict get $g ng] == [dict get $s $i ng]}]
    }
    set c [dict get $rd mim spine_CH]
    lappend out [::noble::match::close [dict get $c w] [dict get $s CH w] 1e-9]
} -result {1 1 1 1}

test layout-spine-netlabels {X, P, N1, NT are named on Metal3 drawing (30/0), not on a pin layer} -body {
    set rd [spine_read]
    set got {}
    foreach t [dict get $rd texts] {
        lassign $t layer s x y on
        if {$s in {X P N1 NT}} { lappend got [list $s $layer $on] }
    }
    lsort -index 0 $got
} -result {{N1 30/0 1} {NT 30/0 1} {P 30/0 1} {X 30/0 1}}

# The top circuit's pins as the kit's KLayout LVS deck extracts them (run_lvs.py --net_only).
proc klayout_top_pins {gds dir} {
    ::noble::layout::klayout_env
    ::noble::env::fresh_dir $dir
    set py [::noble::env::python]
    set script [::noble::env::kit_dir libs.tech klayout tech lvs run_lvs.py]
    catch {exec $py $script --layout=$gds --topcell=spine --run_dir=$dir --run_mode=deep --net_only </dev/null >& [file join $dir out.txt]}
    set cir [file join $dir [file rootname [file tail $gds]]_extracted.cir]
    if {![file exists $cir]} { error "the kit's LVS script wrote no $cir" }
    foreach line [split [::noble::env::slurp $cir] \n] {
        if {[lindex $line 0] eq ".SUBCKT" && [lindex $line 1] eq "spine"} { return [lsort [lrange $line 2 end]] }
    }
    error "no .SUBCKT spine in $cir"
}

# Net names in Magic's flat extraction of GDS.
proc magic_nets {gds dir} {
    ::noble::env::setup
    ::noble::env::fresh_dir $dir
    set script [file join $dir ext.tcl]
    ::noble::env::spit $script "drc off\ngds readonly true\ngds read [list $gds]\nload spine\nselect top cell\nflatten spine_flat\nload spine_flat\nextract all\next2spice -o [list [file join $dir spine_flat.spice]]\nputs {noble: ext done}\nquit -noprompt\n"
    set rc [::noble::env::kit_dir libs.tech magic ihp-sg13g2.magicrc]
    set out [exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" </dev/null 2>&1} sh $dir $rc $script]
    if {![string match "*noble: ext done*" $out]} { error "Magic extraction did not finish: $out" }
    set nets {}
    foreach line [split [::noble::env::slurp [file join $dir spine_flat.spice]] \n] {
        if {[string match X* $line]} {
            foreach w [lrange $line 1 end] { if {![string match *=* $w]} { lappend nets $w } }
        }
    }
    return [lsort -unique $nets]
}

test layout-netlabel-klayout {the kit's LVS extraction: the top circuit's pins are the declared pins only} -body {
    set got [klayout_top_pins [dict get [spine_layout] gds] [tdir lvs_netonly]]
    list [expr {$got eq [lsort $::pins]}] [lsearch -inline -all -exact $got X]
} -result {1 {}}

test layout-netlabel-klayout-pinlayer {the same with X's text put back on 30/25: X becomes a pin (must fail)} -body {
    set g [tdir x_on_pinlayer.gds]
    text_copy [dict get [spine_layout] gds] [tdir x_tmp.gds] X
    set py [::noble::env::python]
    set rd [spine_read]
    foreach t [dict get $rd texts] { if {[lindex $t 1] eq "X"} { lassign $t - - x y } }
    exec $py -c {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); t = ly.top_cells()[0]
t.shapes(ly.layer(30, 25)).insert(db.Text("X", db.Trans(int(round(float(sys.argv[3]) / ly.dbu)), int(round(float(sys.argv[4]) / ly.dbu)))))
ly.write(sys.argv[2])
} [tdir x_tmp.gds] $g $x $y
    set got [klayout_top_pins $g [tdir lvs_netonly_x]]
    list [expr {$got eq [lsort $::pins]}] [lsearch -inline -all -exact $got X]
} -result {0 X}

test layout-netlabel-magic {Magic's extraction of the GDS names X, P, N1 and NT} -body {
    set nets [magic_nets [dict get [spine_layout] gds] [tdir magic_ext]]
    set out {}
    foreach n {X P N1 NT VOUT} { lappend out [expr {$n in $nets}] }
    set out
} -result {1 1 1 1 1}

test layout-spine-ports {the top .mag holds the pins as ports in the declared order} -body {
    ::noble::layout::check_mag_ports [dict get [spine_layout] mag] $::pins
} -result {}

test layout-spine-mag-files {a .mag for the top cell and each device cell, beside the GDS} -body {
    set d [dict get [spine_layout] outdir]
    set missing {}
    foreach c {spine spine_M1 spine_M2 spine_M3 spine_M4 spine_M5 spine_M6 spine_MS1N spine_MS1P spine_MS2 spine_MS3N spine_MS3P spine_CH} {
        if {![file exists [file join $d $c.mag]]} { lappend missing $c }
    }
    set missing
} -result {}

test layout-spine-mag-equals-gds {the .mag files, loaded in Magic and written out, give the same shapes} -body {
    set d [dict get [spine_layout] outdir]
    set w [tdir reload]
    ::noble::env::fresh_dir $w
    set script [file join $w reload.tcl]
    ::noble::env::spit $script "drc off\naddpath [list $d]\nload spine\ngds write [list [file join $w spine.gds]]\nputs {noble: reload done}\nquit -noprompt\n"
    set rc [::noble::env::kit_dir libs.tech magic ihp-sg13g2.magicrc]
    set out [exec sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" "$3" </dev/null 2>&1} sh $w $rc $script]
    if {![string match "*noble: reload done*" $out]} { error "Magic did not reload: $out" }
    set py [::noble::env::python]
    ::noble::env::spit [file join $w xor.py] {import sys, klayout.db as db
a = db.Layout(); a.read(sys.argv[1]); b = db.Layout(); b.read(sys.argv[2])
ta, tb = a.cell("spine"), b.cell("spine")
keys = set()
for ly in (a, b):
    for i in ly.layer_indexes():
        keys.add((ly.get_info(i).layer, ly.get_info(i).datatype))
bad = []
for l, d in sorted(keys):
    ia, ib = a.find_layer(l, d), b.find_layer(l, d)
    ra = db.Region(ta.begin_shapes_rec(ia)) if ia is not None else db.Region()
    rb = db.Region(tb.begin_shapes_rec(ib)) if ib is not None else db.Region()
    if not (ra ^ rb).is_empty():
        bad.append("%d/%d" % (l, d))
print(len(keys), " ".join(bad) or "none")
}
    set r [exec $py [file join $w xor.py] [dict get [spine_layout] gds] [file join $w spine.gds]]
    list [expr {[lindex $r 0] > 20}] [lrange $r 1 end]
} -result {1 none}

test layout-cli {noble-settle layout spine prints the summary} -body {
    set out [exec [info nameofexecutable] [file join $::root_dir bin noble-settle] layout spine]
    unset -nocomplain ::spine_r ::spine_rd
    list [string match "layout spine: * x * um (* um2, * mm2), 11 MOS units, 1 MIM cells*" $out] \
        [regexp -line {^area_m2 [0-9.]+e-[0-9]+$} $out]
} -result {1 1}

# ---------------------------------------------------------------- other sizes

test layout-case-hand {a layout from the hand-sized case follows its sizes} -body {
    set r [::noble::layout::build spine -sch [case_path layout spine_hand.sch] -outdir [tdir hand]]
    set rd [::noble::layout::read_gds [dict get $r gds] spine [tdir hand read]]
    set out {}
    foreach i {M1 M3 M5 MS1N MS1P} {
        set g [dict get $rd mos spine_$i]
        lappend out $i [format %.4g [dict get $g w]] [format %.4g [dict get $g l]] [dict get $g ng]
    }
    set c [dict get $rd mim spine_CH]
    lappend out CH [format %.4g [dict get $c w]] [format %.4g [dict get $c l]]
} -result {M1 1e-05 1e-06 2 M3 4e-06 1e-06 1 M5 4e-06 1e-06 1 MS1N 1e-06 4.5e-07 1 MS1P 2e-06 4e-07 1 CH 2.6e-05 2.6e-05}

test layout-case-multi {multipliers and fingers: m=2 places two cells, ng=4 draws four gates} -body {
    set r [::noble::layout::build spine -sch [case_path layout spine_multi.sch] -outdir [tdir multi]]
    set rd [::noble::layout::read_gds [dict get $r gds] spine [tdir multi read]]
    set count [dict create]
    foreach i [dict get $rd insts] { dict incr count [lindex $i 0] }
    list [dict get $count spine_M3] [dict get $count spine_M5] [dict get $count spine_M1] \
        [dict get $rd mos spine_M1 ng] [format %.4g [dict get $rd mos spine_M1 w]] \
        [format %.4g [dict get $rd mim spine_CH l]] [::noble::layout::compare_sizes $rd spine [dict get $r sizes]]
} -result {2 2 1 4 1.2e-05 2e-05 {}}

# ---------------------------------------------------------------- the checks, past their limits

test layout-check-pin-missing {a copy without the VIN text misses pin VIN} -body {
    set g [tdir nopin.gds]
    text_copy [dict get [spine_layout] gds] $g VIN
    ::noble::layout::check_pins [::noble::layout::read_gds $g spine [tdir nopin]] $::pins
} -result {{pin VIN: 0 texts on the x/25 layers}}

test layout-check-pin-extra {a copy with an extra text on a pin layer fails} -body {
    set g [tdir extrapin.gds]
    text_copy [dict get [spine_layout] gds] $g X 1
    ::noble::layout::check_pins [::noble::layout::read_gds $g spine [tdir extrapin]] $::pins
} -result {{text X on a x/25 layer is not a declared pin}}

test layout-check-size-one-grid {a schematic W one grid step (5 nm) off the drawn W is a miss} -body {
    set s [dict get [spine_layout] sizes]
    dict set s M4 w [expr {[dict get $s M4 w] + 5e-9}]
    set m [::noble::layout::compare_sizes [spine_read] spine $s]
    list [llength $m] [string match {M4: w *, schematic *} [lindex $m 0]]
} -result {1 1}

test layout-check-l-one-grid {a schematic L one grid step (5 nm) short of the drawn L is a miss} -body {
    set s [dict get [spine_layout] sizes]
    dict set s MS1N l [expr {[dict get $s MS1N l] - 5e-9}]
    set m [::noble::layout::compare_sizes [spine_read] spine $s]
    list [llength $m] [string match {MS1N: l *, schematic *} [lindex $m 0]]
} -result {1 1}

test layout-check-size-m {a schematic m=2 where the layout places one cell is a miss} -body {
    set s [dict get [spine_layout] sizes]
    dict set s MS2 m 2
    ::noble::layout::compare_sizes [spine_read] spine $s
} -result {{MS2: 1 placements of spine_MS2, schematic m=2}}

test layout-read-missing {reading a GDS that is not there is an error} -body {
    ::noble::layout::read_gds [tdir none.gds] spine
} -returnCodes error -match glob -result {*not found*}

test layout-read-garbled {reading a garbled GDS is an error} -body {
    set g [tdir garbled.gds]
    set f [open [dict get [spine_layout] gds] rb]; set b [read $f 3000]; close $f
    set f [open $g wb]; puts -nonewline $f "[string range $b 0 999]garbage[string range $b 1000 end]"; close $f
    ::noble::layout::read_gds $g spine [tdir garbled]
} -returnCodes error -match glob -result {*reading layout*failed*}

test layout-read-wrong-top {a GDS without the top cell is an error} -body {
    ::noble::layout::read_gds [dict get [spine_layout] gds] nocell [tdir read]
} -returnCodes error -match glob -result {*has no top cell nocell*}

test layout-build-missing-schematic {building from a schematic that is not there is an error} -body {
    ::noble::layout::build spine -sch [tdir nothere.sch] -outdir [tdir none]
} -returnCodes error -match glob -result {*not found*}

# ---------------------------------------------------------------- planted faults

foreach {kind pattern} {
    spacing  {spacing: Metal3 box * 0.205 um below a Metal3 shape (M3.b minimum 0.210 um)}
    short    {short: Metal3 box * joins VOUT and X}
    open     {open: TopVia1 at * removed (net X to the top plate of CH)}
    missized {missized: M2 (nmosHV) W * um -> * um, L * um, * fingers}
    mim      {mim: the MIM of cell spine_CH cut to an L shape, the * um corner of * removed: 59.0 % of its area left; * MIM vias removed}
} {
    test layout-damage-$kind "damage $kind makes a copy and leaves the spine's GDS as it was" -body {
        set g [dict get [spine_layout] gds]
        set before [md5 $g]
        set out [tdir damage $kind.gds]
        set what [::damage::fault $kind $g $out]
        list [string match $pattern $what] [expr {[md5 $g] eq $before}] [file exists $out] [expr {[md5 $out] ne $before}]
    } -result {1 1 1 1}
}

test layout-damage-missized-read {the mis-sized copy reads back with M2 at half width, same L} -body {
    set rd [::noble::layout::read_gds [tdir damage missized.gds] spine [tdir damage read]]
    set s [dict get [spine_layout] sizes]
    list [::noble::match::close [dict get $rd mos spine_M2 w] [expr {[dict get $s M2 w] / 2}] 1e-9] \
        [::noble::match::close [dict get $rd mos spine_M2 l] [dict get $s M2 l] 1e-9] \
        [llength [::noble::layout::compare_sizes $rd spine $s]]
} -result {1 1 1}

test layout-damage-mim-shape {the mim script refuses a shape it does not know} -body {
    ::damage::fault mim [dict get [spine_layout] gds] [tdir damage mim-x.gds] shape bend
} -returnCodes error -match glob -result {*unknown shape bend*}

test layout-damage-unknown {an unknown damage kind is an error} -body {
    ::damage::fault bend [dict get [spine_layout] gds] [tdir damage bend.gds]
} -returnCodes error -match glob -result {*no damage script for 'bend'*}

test layout-damage-in-place {damage never writes over its input} -body {
    set g [dict get [spine_layout] gds]
    ::damage::fault open $g $g
} -returnCodes error -match glob -result {*writes a copy*}

test layout-damage-missing-input {damage of a missing layout is an error} -body {
    ::damage::fault short [tdir none.gds] [tdir damage x.gds]
} -returnCodes error -match glob -result {*not found*}

test layout-damage-open-twice {the open script refuses a layout without exactly one TopVia1} -body {
    ::damage::fault open [tdir damage open.gds] [tdir damage open2.gds]
} -returnCodes error -match glob -result {*expected one TopVia1 shape in the top cell, found 0*}

# ---------------------------------------------------------------- a block drawn in KLayout: units, nets

# compare_sizes on a read-back made up here: M1 split into two units of 23 fingers (113.62 um
# each) against the schematic's 227.24 um in 46 fingers; one unit short, one unit of another
# length, a device placed whole and as units.
proc units_r {w2 l2} {
    return [dict create insts {{fcota_M1_u1 0 0} {fcota_M1_u2 0 5}} mim {} \
        mos [dict create fcota_M1_u1 {ng 23 w 113.62e-6 l 1e-6} fcota_M1_u2 [list ng 23 w $w2 l $l2]]]
}
test layout-units-sum "a device drawn as units: their widths and fingers add up to the schematic's" -body {
    set sizes {M1 {pcell nmosHV w 227.24e-6 l 1e-6 ng 46 m 1}}
    list [::noble::layout::compare_sizes [units_r 113.62e-6 1e-6] fcota $sizes] \
        [llength [::noble::layout::compare_sizes [units_r 113.60e-6 1e-6] fcota $sizes]] \
        [llength [::noble::layout::compare_sizes [units_r 113.62e-6 2e-6] fcota $sizes]] \
        [::noble::layout::compare_sizes [dict replace [units_r 113.62e-6 1e-6] insts {{fcota_M1_u1 0 0} {fcota_M1 0 9}}] fcota $sizes]
} -result {{} 1 1 {{M1: placed whole and as units} {M1: units' w 0.00011362, schematic 227.24e-6} {M1: units' ng 23, schematic 46}}}

test layout-net-lines "the device list of a KLayout-drawn block: sizes from the schematic, nets from its LVS netlist, the pins last" -body {
    set nl [tdir netlines.cdl]
    file mkdir [tdir]
    ::noble::env::spit $nl ".subckt b VDD VSS A\nMM1 A A VSS VSS sg13_hv_nmos w=2u l=1u ng=2 m=1\nCC1 A VSS cap_cmim w=5u l=5u m=1\n.ends\n"
    set sizes {M1 {pcell nmosHV w 2e-6 l 1e-6 ng 2 m 1} C1 {pcell cmim w 5e-6 l 5e-6 m 1}}
    list [::noble::layout::net_lines $sizes $nl {VDD VSS A}] \
        [catch {::noble::layout::net_lines [dict remove $sizes C1] $nl {VDD VSS A}}] \
        [catch {::noble::layout::net_lines [dict replace $sizes M9 {pcell nmosHV w 1e-6 l 1e-6 ng 1 m 1}] $nl {VDD VSS A}}]
} -result {{M1 nmos w=2e-06 l=1e-06 ng=2 d=A g=A s=VSS
C1 cmim w=5e-06 l=5e-06 top=A bottom=VSS
pins VDD VSS A
} 1 1}

# ---------------------------------------------------------------- the layout's rows of the verdict

# A made-up build of block fcota (its spec declares rings): reports written here.
proc rows_in {files} {
    set b [tdir rows]
    file delete -force $b
    dict for {path text} $files {
        file mkdir [file dirname [file join $b fcota $path]]
        ::noble::env::spit [file join $b fcota $path] $text
    }
    set saved [array get ::env NOBLE_BUILD]
    set ::env(NOBLE_BUILD) $b
    set spec [::noble::spec::load [::noble::spec::file_of fcota]]
    set rc [catch {::noble::layout::verdict_rows fcota $spec} r]
    if {[llength $saved]} { set ::env(NOBLE_BUILD) [lindex $saved 1] } else { unset ::env(NOBLE_BUILD) }
    if {$rc} { error $r }
    return [lmap v $r {list [dict get $v row] [dict get $v verdict] [dict get $v value]}]
}
set ::good_reports {
    layout/layout.txt "layout fcota: 1 x 1 um\narea_m2 1.0393e-08\n"
    drc/drc.txt "total 0\nverdict clean\n"
    lvs/lvs.txt "verdict   pass\n"
    rings/report.txt "ring sub\nverdict pass\n"
}
test layout-rows-pass "every layout report passing: four rows of view layout pass" -body {
    rows_in $::good_reports
} -result {{layout_drc pass clean} {layout_lvs pass pass} {ring_check pass pass} {area_layout pass 1.0393e-08}}

test layout-rows-each-fails "each report failing alone fails its own row alone" -body {
    set out {}
    foreach {path text} {drc/drc.txt "M3.b 2\ntotal 2\nverdict violations\n" lvs/lvs.txt "verdict   fail\n" rings/report.txt "verdict FAIL 1\n"} {
        set r [rows_in [dict replace $::good_reports $path $text]]
        lappend out [lmap x $r {expr {[lindex $x 1] eq "pass" ? [continue] : [lrange $x 0 1]}}]
    }
    set out
} -result {{{layout_drc FAIL}} {{layout_lvs FAIL}} {{ring_check FAIL}}}

test layout-rows-missing "a report missing or without its verdict line is MISSING; no layout in the build, no rows" -body {
    set a [rows_in [dict remove $::good_reports rings/report.txt]]
    set b [rows_in [dict replace $::good_reports drc/drc.txt "total 0\n"]]
    set c [rows_in [dict remove $::good_reports layout/layout.txt]]
    list [lindex $a 2 1] [lindex $b 0 1] $c
} -result {MISSING MISSING {}}

test layout-rows-area "the area row just past 0.04 mm2 fails, at it passes; a garbled area is MISSING; the row is a stretch row" -body {
    set out {}
    foreach a {4.00001e-08 4e-08 3.99999e-08 x} {
        set r [rows_in [dict replace $::good_reports layout/layout.txt "area_m2 $a\n"]]
        lappend out [lindex $r 3 1]
    }
    lappend out [string match "*stretch*" [::noble::layout::row_text area_layout]]
} -result {FAIL pass pass MISSING 1}

cleanupTests
