# Parasitic extraction: Magic flat extraction of a block's layout with coupling and
# bottom-plate caps, written as one subcircuit in the block's declared pin order that the
# post-layout benches include. What is run (see the toolchain facts, section "Layout",
# on extraction):
#   magic -dnull -noconsole -rcfile <kit magicrc>; gds readonly true; gds read GDS (or load
#   the .mag files); flatten into a new cell (the hierarchical output holds correction caps,
#   some negative); extract all; ext2spice cthresh 0 rthresh 0 (no extresist: it adds every
#   coupling cap again to substrate and crashes on a dantenna).
# The netlist is then rewritten: the .subckt line takes the declared pin order (a declared
# pin that is not a net of the extraction is an error), every sg13_hv_nmos / sg13_hv_pmos
# line gets pre_layout=0 (the models' pre_layout=1 default adds a fringe and overlap
# allowance that the extracted caps already hold), the parasitics stay plain C elements.
# Checks on the result (each miss is a reason; the CLI fails on any):
#   - devices per model, their sizes (parallel devices and fingers merged) and their
#     terminals on the declared pins and named internal nets equal the schematic's;
#   - named internal nets (X for the spine) are present under their names, with the same
#     devices on each of them (so M2's gate is on X);
#   - each MIM's value from the kit model in ngspice against w*l*density plus
#     perimeter*sidewall read from the kit's model files, and against the schematic's drawn
#     value; a lone MIM of the same size, extracted the same way, has a bottom-plate cap to
#     the substrate within 15 % of an estimate that does not come from Magic (plate_check);
#   - each MIM's shape on the layout itself (mim_shapes): Magic writes a cap_cmim's w and l
#     whatever the drawn shape (a MIM cut to an L shape of 59 % of its area still came out
#     as the whole square, w=l=25.77u), so the MIM layer (36/0) of the top cell is
#     measured with KLayout (the klayout Python module): flattened and merged, each polygon
#     one drawn MIM, with its area, perimeter, bounding box, the cells that draw it and the
#     Vmim (129/0) cuts inside it. The GDS measured is the extraction's input, or with a
#     folder of .mag files the GDS that Magic writes of the cell it extracts. Each
#     extracted cap_cmim (m counted) is paired with a drawn polygon as a multiset, not by
#     position (the netlist carries none): largest w*l first, each with the unpaired
#     polygon nearest in relative area plus relative perimeter. A pair fails when w*l is
#     off the polygon's area, or 2(w+l) off its perimeter, by more than 1e-4 relative
#     (gates mim_area, mim_perim). A polygon that is not a rectangle fails (w and l cannot
#     describe it), so does a count of extracted caps other than the count of polygons, and
#     a layout without the MIM layer when the schematic or the extraction holds a cap_cmim
#     (a block with no MIM anywhere has nothing to measure; its summary says so). The Vmim
#     count of each MIM is reported, not judged (a top plate left unconnected is a net
#     difference, which the device comparison above fails);
#   - the extracted netlist runs an .op in ngspice with the kit models, and its operating
#     point agrees with the schematic netlist's under the same bias (the block's own, from its
#     spec file's `extract` entry: settings).
namespace eval ::noble::extract {
    variable mos_models {sg13_hv_nmos sg13_hv_pmos}
    variable cap_models {cap_cmim}
    # The gates of the checks: NAME -> {rel abs}, applied by ::noble::extract::gate.
    #   cap    MIM value: ngspice against the model constants, and against the drawn value
    #   plate  MIM bottom plate to substrate: Magic against the estimate
    #   mim_area, mim_perim  an extracted MIM's w*l and 2(w+l) against the area and
    #          perimeter of the MIM polygon drawn on the layout. Magic writes w and l exactly
    #          on the 5 nm grid (a side of 25.515 um came out as w=25.515u) and the polygon is
    #          measured in the GDS's 1 nm units, so the two agree but for float rounding;
    #          1e-4 is one 5 nm step on a 50 um side (in the area) and a 1 % change of one
    #          side is 100 times past it (area) and 50 times (perimeter of a square)
    #   op_v   operating point: node voltages (V), extracted against schematic
    #   op_i   operating point: supply current (A), extracted against schematic
    variable gates {
        cap   {0.02 0}
        plate {0.15 0}
        mim_area  {1e-4 0}
        mim_perim {1e-4 0}
        op_v  {0 2e-3}
        op_i  {0.01 1e-9}
    }
}

# 1 when A and B agree within gate NAME's tolerances, else 0 (non-numbers never agree).
proc ::noble::extract::gate {name a b} {
    variable gates
    if {![dict exists $gates $name]} { error "noble: no extraction gate $name" }
    lassign [dict get $gates $name] rel abs
    return [::noble::match::close $a $b $rel $abs]
}

# ---------------------------------------------------------------- Magic

# The Magic script that extracts TOP from SOURCE (a .gds file, or a folder holding TOP.mag;
# from a folder it also writes the GDS of TOP as Magic read it, OUTGDS, which the MIM shape
# check measures).
proc ::noble::extract::magic_script {source top outspice {outgds ""}} {
    set s "drc off\n"
    if {[file isdirectory $source]} {
        append s "addpath [list [file normalize $source]]\n"
        append s "load [list $top]\n"
        if {$outgds ne ""} {
            append s "if {\[cellname list self\] eq {$top}} { gds write [list [file normalize $outgds]] }\n"
        }
    } else {
        append s "gds readonly true\n"
        append s "gds read [list [file normalize $source]]\n"
        append s "load [list $top]\n"
    }
    append s "if {\[cellname list self\] ne {$top}} { puts \"noble: no cell $top\"; quit -noprompt }\n"
    append s "select top cell\n"
    append s "flatten [list ${top}_flat]\n"
    append s "load [list ${top}_flat]\n"
    append s "select top cell\n"
    append s "extract do capacitance\n"
    append s "extract do coupling\n"
    append s "extract all\n"
    append s "ext2spice format ngspice\n"
    append s "ext2spice cthresh 0\n"
    append s "ext2spice rthresh 0\n"
    append s "ext2spice subcircuit top on\n"
    append s "ext2spice -o [list [file normalize $outspice]]\n"
    append s "puts \"noble: extraction done\"\n"
    append s "quit -noprompt\n"
    return $s
}

# The GDS that the MIM shape check measures for an extraction of TOP from SOURCE in
# WORKDIR: SOURCE itself when it is a GDS, else the GDS that run_magic had Magic write.
proc ::noble::extract::measured_gds {source top workdir} {
    if {[file isdirectory $source]} { return [file join $workdir ${top}_magic.gds] }
    return $source
}

# Run Magic's flat extraction of TOP in WORKDIR (made fresh). Returns the raw netlist path.
proc ::noble::extract::run_magic {source top workdir} {
    ::noble::env::setup
    set magic [::noble::env::need magic]
    if {![file exists $source]} { error "noble: extraction input $source not found" }
    if {[file isdirectory $source] && ![file exists [file join $source $top.mag]]} {
        error "noble: extraction input [file join $source $top.mag] not found"
    }
    set rc [::noble::env::kit_dir libs.tech magic ihp-sg13g2.magicrc]
    if {![file exists $rc]} { error "noble: the kit's magicrc $rc is missing" }
    ::noble::env::fresh_dir $workdir
    set raw [file join $workdir ${top}_flat.spice]
    set script [file join $workdir extract.tcl]
    set outgds [measured_gds $source $top $workdir]
    ::noble::env::spit $script [magic_script $source $top $raw [expr {$outgds eq $source ? {} : $outgds}]]
    set cmd [list sh -c {cd "$1" && exec "$2" -dnull -noconsole -rcfile "$3" "$4" </dev/null 2>&1} sh \
        [file normalize $workdir] $magic $rc [file normalize $script]]
    set status 0
    if {[catch {exec {*}$cmd} out opts]} {
        set status 1
    }
    ::noble::env::spit [file join $workdir magic.log] $out
    if {$status} { error "noble: Magic exited non-zero extracting $top:\n[string range $out end-800 end]" }
    if {[regexp {noble: no cell} $out]} { error "noble: Magic found no cell $top in $source" }
    if {![regexp {noble: extraction done} $out]} { error "noble: Magic did not finish the extraction of $top:\n[string range $out end-800 end]" }
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*error|couldn't|can't|not found|segmentation} $line]} {
            error "noble: Magic reports: [string trim $line]"
        }
    }
    if {![file exists $raw] || [file size $raw] == 0} { error "noble: Magic wrote no netlist for $top" }
    if {![file exists $outgds]} { error "noble: Magic wrote no GDS $outgds of $top" }
    return $raw
}

# ---------------------------------------------------------------- rewrite

# Rewrite Magic's raw netlist: one .subckt BLOCK with PINS in the declared order, MOS lines
# with pre_layout=0, MIM and parasitic caps kept, everything else an error. Returns the text.
proc ::noble::extract::rewrite {rawtext block pins} {
    variable mos_models
    variable cap_models
    set sub [::noble::lvs::the_subckt [::noble::lvs::parse_netlist $rawtext]]
    set nets [dict create]
    set out {}
    set nmos 0
    foreach dev [dict get $sub devices] {
        set f [::noble::lvs::device_form $dev]
        set model [dict get $f model]
        foreach n [dict get $f nets] { dict set nets $n 1 }
        set name [dict get $dev name]
        # subcircuit calls keep Magic's X name; others get an X in front
        set xname [expr {[dict get $dev kind] eq "X" ? $name : "X$name"}]
        if {$model in $mos_models} {
            set p [dict get $f params]
            foreach k {w l} {
                if {![dict exists $p $k]} { error "noble: extracted $name has no $k" }
            }
            dict set p pre_layout 0
            set ps {}
            dict for {k v} $p { lappend ps "$k=$v" }
            lappend out "$xname [join [dict get $f nets] { }] $model [join $ps { }]"
            incr nmos
        } elseif {$model in $cap_models} {
            set ps {}
            dict for {k v} [dict get $f params] { lappend ps "$k=$v" }
            lappend out "$xname [join [dict get $f nets] { }] $model [join $ps { }]"
        } elseif {$model eq "C"} {
            if {[::noble::lvs::spice_number [dict get $f params c]] < 0} {
                error "noble: extracted cap $name is negative ([dict get $f params c]): a hierarchical correction cap, the layout was not flattened"
            }
            lappend out "$name [join [dict get $f nets] { }] [dict get $f params c]"
        } else {
            error "noble: extracted device $name has model $model, which this flow does not know"
        }
    }
    foreach p $pins {
        if {![dict exists $nets $p]} {
            error "noble: declared pin $p is not a net of the extracted netlist of $block (nets: [join [lsort [dict keys $nets]] { }])"
        }
    }
    set t "* $block: Magic flat extraction (extract all; ext2spice cthresh 0 rthresh 0) of its layout,\n"
    append t "* pins in the declared order, pre_layout=0 on every MOS, parasitics as C elements.\n"
    append t ".subckt $block [join $pins { }]\n"
    append t [join $out \n]\n
    append t ".ends $block\n"
    return $t
}

# ---------------------------------------------------------------- reading a netlist

# Devices of a subcircuit in normal form (::noble::lvs::device_form), each with SI values
# w l (MOS and MIM) and m.
proc ::noble::extract::devices {sub} {
    set out {}
    foreach dev [dict get $sub devices] {
        set f [::noble::lvs::device_form $dev]
        set p [dict get $f params]
        foreach k {w l} {
            if {[dict exists $p $k]} { dict set f $k [::noble::lvs::spice_number [dict get $p $k]] }
        }
        dict set f m [expr {[dict exists $p m] ? [::noble::lvs::spice_number [dict get $p m]] : 1.0}]
        lappend out $f
    }
    return $out
}

# Total parasitic capacitance (plain C elements) on each net of NETS: dict NET -> farads.
# A coupling cap between two listed nets counts in both.
proc ::noble::extract::net_caps {sub nets} {
    set tot [dict create]
    foreach n $nets { dict set tot $n 0.0 }
    foreach f [devices $sub] {
        if {[dict get $f model] ne "C"} continue
        set c [::noble::lvs::spice_number [dict get $f params c]]
        foreach n [lsort -unique [dict get $f nets]] {
            if {[dict exists $tot $n]} { dict set tot $n [expr {[dict get $tot $n] + $c}] }
        }
    }
    return $tot
}

# The parasitic cap of NET split by the net at its other end: a list of {OTHER farads},
# largest first.
proc ::noble::extract::net_breakdown {sub net} {
    set d [dict create]
    foreach f [devices $sub] {
        if {[dict get $f model] ne "C"} continue
        lassign [dict get $f nets] a b
        if {$a eq $net} { set other $b } elseif {$b eq $net} { set other $a } else continue
        dict set d $other [expr {([dict exists $d $other] ? [dict get $d $other] : 0.0) + [::noble::lvs::spice_number [dict get $f params c]]}]
    }
    set out {}
    dict for {k v} $d { lappend out [list $k $v] }
    return [lsort -real -decreasing -index 1 $out]
}

# MOS devices merged in parallel (same model, L, drain/source pair, gate, bulk), with the
# total W (w*m summed); MIM caps as they are. Each comes back as a tuple
#   MOS: {model L Wtotal {drain/source nets, sorted} gate bulk}
#   MIM: {model L W m top bottom}
# with every net not in KEEP written as "?" (so that a schematic's and an extraction's
# unnamed internal nets compare equal, and named ones must agree). With NET, only the
# devices with a terminal on NET. Returns the sorted list.
proc ::noble::extract::size_list {sub keep {net ""}} {
    variable mos_models
    set mos [dict create]
    set out {}
    foreach f [devices $sub] {
        set model [dict get $f model]
        if {$model eq "C"} continue
        set nets [dict get $f nets]
        if {$net ne "" && $net ni $nets} continue
        set mapped {}
        foreach n $nets { lappend mapped [expr {$n in $keep ? $n : "?"}] }
        if {$model in $mos_models} {
            lassign $nets d g s b
            set key [list $model [format %.6g [dict get $f l]] [lsort [list $d $s]] $g $b]
            set w [expr {[dict get $f w] * [dict get $f m]}]
            if {[dict exists $mos $key]} {
                dict set mos $key [list [expr {$w + [lindex [dict get $mos $key] 0]}] $mapped]
            } else {
                dict set mos $key [list $w $mapped]
            }
        } else {
            lappend out [list $model [format %.6g [dict get $f l]] [format %.6g [dict get $f w]] \
                [format %.6g [dict get $f m]] {*}$mapped]
        }
    }
    dict for {key v} $mos {
        lassign $v w mapped
        lassign $mapped d g s b
        lappend out [list [lindex $key 0] [lindex $key 1] [format %.6g $w] [lsort [list $d $s]] $g $b]
    }
    return [lsort $out]
}

# ---------------------------------------------------------------- checks

# Elements of list A not matched one-for-one in B, and of B not in A.
proc ::noble::extract::multiset_diff {a b} {
    set rest $b
    set only_a {}
    foreach x $a {
        set i [lsearch -exact $rest $x]
        if {$i < 0} { lappend only_a $x } else { set rest [lreplace $rest $i $i] }
    }
    return [list $only_a $rest]
}

# Compare the extracted subcircuit with the schematic's (both as the_subckt dicts). NETS
# are internal nets that must exist in the extraction under their schematic names, each
# with the same devices on it. Returns a list of reasons.
proc ::noble::extract::compare {ext sch nets} {
    set r {}
    set keep [concat [dict get $sch pins] $nets]
    set a [size_list $sch $keep]
    set b [size_list $ext $keep]
    if {$a ne $b} {
        lassign [multiset_diff $a $b] only_a only_b
        lappend r "devices differ (model L W, then nets; ? is an unnamed internal net): only in the schematic {$only_a}, only in the extraction {$only_b}"
    }
    set enets [dict create]
    foreach f [devices $ext] { foreach n [dict get $f nets] { dict set enets $n 1 } }
    foreach n $nets {
        if {![dict exists $enets $n]} {
            lappend r "net $n is not in the extracted netlist (its label is missing or lost)"
            continue
        }
        set a [size_list $sch $keep $n]
        set b [size_list $ext $keep $n]
        if {$a ne $b} {
            lassign [multiset_diff $a $b] only_a only_b
            lappend r "devices on net $n differ: only in the schematic {$only_a}, only in the extraction {$only_b}"
        }
    }
    return $r
}

# Kit model constants of cap_cmim at a capacitor corner: {area F/um^2, sidewall F/um},
# read from the model files (cornerCAP.lib: cap_carea of the corner; capacitors_mod.lib:
# CJSW of cmim_core). An error when either is not found.
proc ::noble::extract::cmim_constants {{corner cap_typ}} {
    set dir [::noble::env::kit_dir libs.tech ngspice models]
    set lib [::noble::env::slurp [file join $dir cornerCAP.lib]]
    if {![regexp -nocase "\\.LIB\\s+$corner\\s*\\n(.*?)\\.ENDL" $lib -> body]} {
        error "noble: cornerCAP.lib has no section $corner"
    }
    if {![regexp -nocase {cap_carea\s*=\s*(\S+)} $body -> expr]} { error "noble: no cap_carea in $corner" }
    # a number or a product of numbers (the corners scale the typical value: 1.1*1.5E-15)
    set area 1.0
    foreach f [split $expr *] { set area [expr {$area * [::noble::lvs::spice_number $f]}] }
    set mod [::noble::env::slurp [file join $dir capacitors_mod.lib]]
    if {![regexp -nocase {\.model\s+cmim_core\s+C\s*\(([^)]*)\)} $mod -> mp]} { error "noble: no cmim_core model" }
    if {![regexp -nocase {CJSW\s*=\s*(\S+)} $mp -> cjsw]} { error "noble: cmim_core has no CJSW" }
    return [list $area [::noble::lvs::spice_number $cjsw]]
}

# The value of a cap_cmim of W x L (m) at a corner from the model constants.
proc ::noble::extract::cmim_formula {w l {corner cap_typ}} {
    lassign [cmim_constants $corner] ca cj
    set wu [expr {$w * 1e6}]
    set lu [expr {$l * 1e6}]
    return [expr {$ca * $wu * $lu + $cj * 2.0 * ($wu + $lu)}]
}

# The value of each cap_cmim of an extracted subcircuit as ngspice computes it from the
# kit model (cap_typ): an AC run at 1 MHz on each device alone, C = Im(I)/(2 pi f).
# Returns a list of {name w l farads}.
proc ::noble::extract::cmim_ngspice {sub dir} {
    variable cap_models
    set lines {}
    set names {}
    set i 0
    foreach f [devices $sub] {
        if {[dict get $f model] ni $cap_models} continue
        incr i
        lappend lines "V$i a$i 0 dc 0 ac 1"
        lappend lines "X$i a$i 0 [dict get $f model] w=[dict get $f w] l=[dict get $f l] m=[format %g [dict get $f m]]"
        lappend names [list [dict get $f name] [dict get $f w] [dict get $f l]]
    }
    if {!$i} { return {} }
    set deck "* noble-settle: cap_cmim values from the kit model, AC at 1 MHz\n"
    append deck ".lib cornerCAP.lib cap_typ\n"
    append deck [join $lines \n]\n
    append deck ".control\nac lin 1 1meg 1meg\n"
    for {set k 1} {$k <= $i} {incr k} {
        append deck "let c$k = -imag(i(V$k))/(2*pi*1e6)\necho noble: c$k \$&c$k\n"
    }
    append deck ".endc\n.end\n"
    file mkdir $dir
    ::noble::env::spit [file join $dir cmim.cir] $deck
    set out [::noble::spice::run $dir cmim.cir]
    set names_k {}
    for {set k 1} {$k <= $i} {incr k} { lappend names_k c$k }
    set fig [::noble::spice::figures $out $names_k]
    set res {}
    set k 0
    foreach n $names {
        incr k
        lappend res [list {*}$n [dict get $fig c$k]]
    }
    return $res
}

# Height (um above the silicon surface) and thickness (um) of Metal5 from the kit's 2.5D
# stack description (klayout tech d25 file, the z(Metal5, ...) line).
proc ::noble::extract::metal5_stack {} {
    set f [::noble::env::kit_dir libs.tech klayout tech d25 sg13g2_beol.lyd25]
    if {![file exists $f]} { error "noble: the kit's 2.5D stack file $f is missing" }
    if {![regexp {z\(Metal5,[^)]*zstart:\s*([0-9.]+),\s*height:\s*([0-9.]+)} [::noble::env::slurp $f] -> z t]} {
        error "noble: no Metal5 line in $f"
    }
    return [list $z $t]
}

# An estimate of a Metal5 plate's capacitance to the substrate that does not come from
# Magic: the parallel plate eps*A/h (silicon oxide, eps_r 4.1 assumed, h from the kit's
# stack) plus the edge fringe of a line over a ground plane after Sakurai and Tamaru
# (IEEE Trans. Electron Devices, 1983): per edge 1.40*eps*(T/h)^0.222 per unit length.
# AREA in um^2, PERIM in um; returns farads.
proc ::noble::extract::plate_estimate {area perim} {
    lassign [metal5_stack] h t
    set eps [expr {8.854e-12 * 4.1}]
    set ca [expr {$eps / ($h * 1e-6) * $area * 1e-12}]
    set cf [expr {1.40 * $eps * pow($t / $h, 0.222) * $perim * 1e-6}]
    return [expr {$ca + $cf}]
}

# The bottom-plate check: one cmim PCell of W x L (m) alone, drawn from the kit's SG13_dev
# library with klayout, extracted by Magic as the block is (run_magic); its bottom plate's
# cap to the substrate against plate_estimate of the PCell's Metal5 area and perimeter
# (measured on the drawn cell). Returns a dict {extracted estimate area perim}.
proc ::noble::extract::plate_check {w l dir} {
    ::noble::env::setup
    set kl [::noble::env::need klayout]
    ::noble::env::fresh_dir $dir
    set gds [file join $dir mimcheck.gds]
    set script [file join $dir mimcheck.py]
    ::noble::env::spit $script {import pya
ly = pya.Layout()
ly.technology_name = "sg13g2"
top = ly.create_cell("mimcheck")
c = ly.create_cell("cmim", "SG13_dev", {"w": w, "l": l})
if c is None:
    print("error no cmim PCell"); raise SystemExit(1)
top.insert(pya.CellInstArray(c.cell_index(), pya.Trans()))
m5 = pya.Region(top.begin_shapes_rec(ly.layer(67, 0))).merged()
print("m5 %.6f %.6f" % (m5.area() * ly.dbu * ly.dbu, m5.perimeter() * ly.dbu))
ly.write(out)
}
    # The kit's PCell library writes preprocessed modules to the temporary folder under
    # fixed names; concurrent KLayout runs sharing one folder collide, so this run gets its own.
    set saved [array get ::env KLAYOUT_PATH]
    set savedtmp [array get ::env TMPDIR]
    set ::env(KLAYOUT_PATH) [::noble::env::kit_dir libs.tech klayout]
    set ::env(TMPDIR) [file normalize [file join $dir tmp]]
    file mkdir $::env(TMPDIR)
    set rc [catch {exec $kl -zz -r $script -rd w=[format %.6gu [expr {$w * 1e6}]] \
        -rd l=[format %.6gu [expr {$l * 1e6}]] -rd out=$gds 2>@1} msg]
    if {[llength $saved]} { set ::env(KLAYOUT_PATH) [lindex $saved 1] } else { unset ::env(KLAYOUT_PATH) }
    if {[llength $savedtmp]} { set ::env(TMPDIR) [lindex $savedtmp 1] } else { unset ::env(TMPDIR) }
    if {$rc || ![regexp -line {^m5 ([0-9.]+) ([0-9.]+)$} $msg -> area perim] || ![file exists $gds]} {
        error "noble: drawing the lone cmim failed: $msg"
    }
    set raw [run_magic $gds mimcheck [file join $dir magic]]
    set sub [::noble::lvs::the_subckt [::noble::lvs::parse_netlist [::noble::env::slurp $raw]]]
    set mim ""
    foreach f [devices $sub] { if {[dict get $f model] eq "cap_cmim"} { set mim $f } }
    if {$mim eq ""} { error "noble: Magic extracted no cap_cmim from the lone cmim" }
    lassign [dict get $mim nets] top bot
    set c 0.0
    set n 0
    foreach x [net_breakdown $sub $bot] {
        if {[lindex $x 0] ne $top} { set c [expr {$c + [lindex $x 1]}]; incr n }
    }
    if {!$n} { error "noble: Magic extracted no cap from the bottom plate to the substrate (bottom-plate caps missing)" }
    return [dict create extracted $c estimate [plate_estimate $area $perim] area $area perim $perim]
}

# ---------------------------------------------------------------- MIM shapes on the layout

# The Python (klayout module) that measures the MIMs drawn in a GDS: the MIM layer (36/0)
# of cell TOP and its subcells, flattened and merged, each polygon one MIM. Prints
#   layer 0|1                  1 when the layout has the MIM layer 36/0
#   mim X1 Y1 X2 Y2 AREA PERIM BOX VERTICES VIAS {CELLS}
#                              per polygon, left to right: bounding box (um), area (um2),
#                              perimeter (um), BOX 1 for a rectangle, its vertex count, the
#                              Vmim (129/0) cuts inside it, the cells whose own shapes draw it
#   end
proc ::noble::extract::mim_script {} {
    return {import sys
import klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
t = ly.cell(sys.argv[2])
if t is None:
    print("error no cell " + sys.argv[2]); sys.exit(1)
um = ly.dbu
mim, via = ly.find_layer(36, 0), ly.find_layer(129, 0)
print("layer %d" % (mim is not None))
if mim is not None:
    region = db.Region(t.begin_shapes_rec(mim)).merged()
    vias = db.Region(t.begin_shapes_rec(via)) if via is not None else db.Region()
    owners = []
    it = t.begin_shapes_rec(mim)
    while not it.at_end():
        s = it.shape()
        if s.is_polygon() or s.is_box() or s.is_path():
            owners.append((it.cell().name, db.Region(s.polygon.transformed(it.trans()))))
        it.next()
    for p in sorted(region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom)):
        pr = db.Region(p)
        cells = sorted(set(n for n, r in owners if not (r & pr).is_empty()))
        b = p.bbox()
        print("mim %.4f %.4f %.4f %.4f %.6f %.4f %d %d %d {%s}" % (b.left * um, b.bottom * um,
              b.right * um, b.top * um, p.area() * um * um, p.perimeter() * um,
              1 if p.is_box() else 0, p.num_points(), vias.inside(pr).count(), " ".join(cells)))
print("end")
}
}

# The MIMs drawn in GDS under cell TOP (mim_script), measured in WORKDIR. Returns a dict
# {layer 0|1 mims {{x1 y1 x2 y2 area perim box vertices vias cells} ...}} (um, um2). A
# missing or unreadable GDS, a missing cell TOP or an unparsed line is an error.
proc ::noble::extract::drawn_mims {gds top workdir} {
    if {![file exists $gds]} { error "noble: layout $gds not found (MIM shape check)" }
    set py [::noble::env::python]
    file mkdir $workdir
    set script [::noble::env::spit [file join $workdir mim_shapes.py] [mim_script]]
    if {[catch {exec $py $script [file normalize $gds] $top 2>@1} out]} {
        error "noble: measuring the MIMs of $gds failed: [string range $out 0 600]"
    }
    set layer ""
    set mims {}
    set ended 0
    foreach line [split $out \n] {
        if {[string trim $line] eq ""} continue
        if {[catch {lindex $line 0} kind]} { error "noble: MIM reader line does not parse: $line" }
        switch -- $kind {
            layer {
                if {[lindex $line 1] ni {0 1}} { error "noble: MIM reader line does not parse: $line" }
                set layer [lindex $line 1]
            }
            mim {
                if {[llength $line] != 11} { error "noble: MIM reader line does not parse: $line" }
                foreach v [lrange $line 1 9] {
                    if {![string is double -strict $v]} { error "noble: MIM reader line does not parse: $line" }
                }
                lappend mims [lrange $line 1 10]
            }
            end { set ended 1 }
            default { error "noble: MIM reader line does not parse: $line" }
        }
    }
    if {!$ended || $layer eq ""} { error "noble: MIM reader ended early on $gds:\n$out" }
    return [dict create layer $layer mims $mims]
}

# A drawn MIM for a reason: "the MIM drawn in cell C at (x1, y1)-(x2, y2) um".
proc ::noble::extract::mim_where {d} {
    lassign $d x1 y1 x2 y2 area perim box vertices vias cells
    return [format "the MIM drawn in cell %s at (%.3f, %.3f)-(%.3f, %.3f) um" \
        [expr {[llength $cells] ? [join $cells {, }] : {(none)}}] $x1 $y1 $x2 $y2]
}

# The MIM shape check. EXT: the extracted cap_cmim devices (devices' dicts: name w l m
# nets, SI); DRAWN: the dict of drawn_mims; NSCH: the schematic's cap_cmim count. Pairs
# the extracted caps (each m times) with the drawn polygons as a multiset (largest w*l
# first, each with the unpaired polygon nearest in relative area plus relative perimeter)
# and judges each pair with the gates mim_area and mim_perim. Returns a dict
#   {pairs {{name nets w l index} ...} reasons LIST}
# (w, l in um; index the drawn polygon's place in DRAWN's mims).
proc ::noble::extract::mim_shapes {ext drawn nsch} {
    set reasons {}
    set caps {}
    foreach f $ext {
        set m [dict get $f m]
        if {$m < 1 || $m != round($m)} {
            lappend reasons "MIM [dict get $f name]: m=$m is not a whole count"
            continue
        }
        for {set k 0} {$k < round($m)} {incr k} {
            set w [expr {[dict get $f w] * 1e6}]
            set l [expr {[dict get $f l] * 1e6}]
            lappend caps [list [dict get $f name] [join [dict get $f nets] -] $w $l [expr {$w * $l}]]
        }
    }
    if {![dict get $drawn layer]} {
        if {[llength $caps] || $nsch} {
            lappend reasons "the layout has no MIM layer (36/0): [llength $caps] cap_cmim extracted, $nsch in the schematic, none drawn"
        }
        return [dict create pairs {} reasons $reasons]
    }
    set mims [dict get $drawn mims]
    foreach d $mims {
        lassign $d x1 y1 x2 y2 area perim box vertices
        if {!$box} {
            lappend reasons [format "%s is not a rectangle (%d vertices, %.4g um2 of its bounding box's %.4g um2): no w and l describe it" \
                [mim_where $d] $vertices $area [expr {($x2 - $x1) * ($y2 - $y1)}]]
        }
    }
    set free {}
    for {set i 0} {$i < [llength $mims]} {incr i} { lappend free $i }
    set pairs {}
    set unpaired {}
    foreach c [lsort -real -decreasing -index 4 $caps] {
        lassign $c name nets w l a
        set p [expr {2.0 * ($w + $l)}]
        set best -1
        set bestd 0
        foreach i $free {
            lassign [lindex $mims $i] - - - - da dp
            set dist [expr {abs($da - $a) / max($a, $da) + abs($dp - $p) / max($p, $dp)}]
            if {$best < 0 || $dist < $bestd} { set best $i; set bestd $dist }
        }
        if {$best < 0} { lappend unpaired "$name ($nets) w=[format %.6g $w]u l=[format %.6g $l]u"; continue }
        set free [lsearch -all -inline -not -exact $free $best]
        lappend pairs [list $name $nets $w $l $best]
        set d [lindex $mims $best]
        lassign $d - - - - da dp
        if {![gate mim_area $a $da]} {
            lappend reasons [format "MIM %s (%s) extracted w=%.6gu l=%.6gu: w*l %.6g um2 against the area %.6g um2 of %s" \
                $name $nets $w $l $a $da [mim_where $d]]
        }
        if {![gate mim_perim $p $dp]} {
            lappend reasons [format "MIM %s (%s) extracted w=%.6gu l=%.6gu: 2(w+l) %.6g um against the perimeter %.6g um of %s" \
                $name $nets $w $l $p $dp [mim_where $d]]
        }
    }
    if {[llength $caps] != [llength $mims]} {
        set left $unpaired
        foreach i $free { lappend left [mim_where [lindex $mims $i]] }
        lappend reasons "MIM count: [llength $caps] cap_cmim extracted (m counted), [llength $mims] MIM polygons drawn; unpaired: [join $left {; }]"
    }
    return [dict create pairs $pairs reasons $reasons]
}

# The schematic CDL (xschem's LVS netlist) as a simulation subcircuit: M/C device lines of
# the kit's subcircuit models become X lines. Returns the text.
proc ::noble::extract::cdl_to_sim {cdltext} {
    set sub [::noble::lvs::the_subckt [::noble::lvs::parse_netlist $cdltext]]
    set t ".subckt [dict get $sub name] [join [dict get $sub pins] { }]\n"
    foreach dev [dict get $sub devices] {
        set f [::noble::lvs::device_form $dev]
        set ps {}
        dict for {k v} [dict get $f params] { lappend ps "$k=$v" }
        append t "X[dict get $dev name] [join [dict get $f nets] { }] [dict get $f model] [join $ps { }]\n"
    }
    append t ".ends [dict get $sub name]\n"
    return $t
}

# An .op of a subcircuit file with the kit models (mos_tt, cap_typ). BIAS is a dict PIN ->
# {v VOLTS}, {r OHMS VOLTS} (a resistor to a source), {i AMPS} (a current into the pin), {to
# OTHER} (the pin on the node of pin OTHER, through a 0 V source: a feedback connection) or
# {open} (no element: a node the block drives, e.g. an output that another pin's `to` reads);
# every pin must be biased. HOLD is a dict NET -> EXPRESSION: an internal net of the
# subcircuit held by a voltage source at an ngspice expression of the pins' voltages, written
# v(PIN) (a node that no DC path reaches, such as the node of a switched-capacitor CMFB; the
# source reaches it as the hierarchical node xdut.NET, and adds nothing to the block). Returns a
# dict: v_PIN for each pin, v_NET for each internal net of NETS, and isupply (the current
# through the source of the pin SUPPLY, negative when it delivers).
proc ::noble::extract::op {subfile block pins bias supply dir {nets {}} {hold {}}} {
    set deck "* noble-settle: operating point of $block\n"
    append deck ".lib cornerMOShv.lib mos_tt\n.lib cornerCAP.lib cap_typ\n"
    append deck ".include [file tail $subfile]\n"
    set xline "Xdut"
    foreach p $pins {
        if {![dict exists $bias $p]} { error "noble: op of $block: pin $p has no bias" }
        set b [dict get $bias $p]
        append xline " n_$p"
        switch -- [lindex $b 0] {
            v { append deck "V_$p n_$p 0 dc [lindex $b 1]\n" }
            r { append deck "R_$p n_$p b_$p [lindex $b 1]\nV_$p b_$p 0 dc [lindex $b 2]\n" }
            i { append deck "I_$p 0 n_$p dc [lindex $b 1]\n" }
            to {
                if {[lindex $b 1] ni $pins} { error "noble: op of $block: $p is tied to [lindex $b 1], which is not a pin" }
                append deck "V_$p n_$p n_[lindex $b 1] dc 0\n"
            }
            open {}
            default { error "noble: op of $block: bias of $p is not {v V}, {r R V}, {i A}, {to PIN} or {open}" }
        }
    }
    append deck "$xline $block\n"
    dict for {n e} $hold {
        append deck "E_hold_$n xdut.[string tolower $n] 0 vol='[hold_expression $e $pins]'\n"
    }
    append deck ".control\nop\n"
    foreach p $pins { append deck "echo noble: v_$p \$&v(n_$p)\n" }
    foreach n $nets { append deck "echo noble: v_$n \$&v(xdut.[string tolower $n])\n" }
    if {[lindex [dict get $bias $supply] 0] ni {v r}} { error "noble: op of $block: the supply pin $supply needs a source ({v V} or {r R V})" }
    append deck "echo noble: isupply \$&i(V_$supply)\n"
    append deck ".endc\n.end\n"
    file mkdir $dir
    file copy -force $subfile [file join $dir [file tail $subfile]]
    ::noble::env::spit [file join $dir op.cir] $deck
    set out [::noble::spice::run $dir op.cir]
    set req {isupply}
    foreach p [concat $pins $nets] { lappend req v_$p }
    return [::noble::spice::figures $out $req]
}

# A hold expression with each v(PIN) written as the op deck's node v(n_PIN); an error when it
# reads a voltage that is not a pin's.
proc ::noble::extract::hold_expression {e pins} {
    set out ""
    set rest $e
    while {[regexp -nocase -indices {v\(\s*([A-Za-z0-9_]+)\s*\)} $rest all name]} {
        set n [string range $rest {*}$name]
        if {$n ni $pins} { error "noble: hold expression '$e' reads v($n); only the pins' voltages can be read" }
        append out [string range $rest 0 [expr {[lindex $all 0] - 1}]] "v(n_$n)"
        set rest [string range $rest [expr {[lindex $all 1] + 1}] end]
    }
    return $out$rest
}

# The extraction's settings of a block, from its spec file's `extract` entry:
#   nets     internal nets the layout labels with their schematic names: each must be a net of
#            the extraction, with the same devices on it; the .op compares their voltages
#   capnets  nets whose parasitic cap the summary reports (default: nets)
#   bias     the .op bias of every pin (see op: {v V} {r R V} {i A} {to PIN} {open}); with the
#            block's own pins only, so that no node floats
#   hold     (optional) internal nets held at an expression of the pins' voltages (see op);
#            each must be one of nets
# The bias is the block's own (read from its spec, not from code here): the spine's holds the
# sampling phase, the OTA's a closed loop. An error when a key is unknown or missing, a pin has
# no bias or a malformed one, or a held net is not kept by name. Returns {nets capnets bias hold}.
proc ::noble::extract::settings {spec} {
    set path [expr {[dict exists $spec file] ? [dict get $spec file] : "spec"}]
    if {![dict exists $spec extract]} { error "noble: $path: no extract entry (the extraction's nets and .op bias of [dict get $spec block])" }
    set x [dict get $spec extract]
    if {[catch {dict size $x}]} { error "noble: $path: extract is not key/value pairs" }
    foreach k [dict keys $x] {
        if {$k ni {nets capnets bias hold}} { error "noble: $path: extract: unknown key '$k' (has: nets capnets bias hold)" }
    }
    foreach k {nets bias} {
        if {![dict exists $x $k]} { error "noble: $path: extract: '$k' missing" }
    }
    if {![dict exists $x capnets]} { dict set x capnets [dict get $x nets] }
    if {![dict exists $x hold]} { dict set x hold {} }
    set pins [dict get $spec pins]
    foreach n [dict get $x nets] {
        if {$n in $pins} { error "noble: $path: extract: net $n is a pin; nets names internal nets" }
    }
    set bias [dict get $x bias]
    if {[catch {dict size $bias}]} { error "noble: $path: extract: bias is not PIN {FORM ...} pairs" }
    foreach p [dict keys $bias] {
        if {$p ni $pins} { error "noble: $path: extract: bias of $p, which is not a pin" }
    }
    foreach p $pins {
        if {![dict exists $bias $p]} { error "noble: $path: extract: pin $p has no bias" }
        set b [dict get $bias $p]
        set ok [switch -- [lindex $b 0] {
            v { expr {[llength $b] == 2 && [::noble::match::is_number [lindex $b 1]]} }
            r { expr {[llength $b] == 3 && [::noble::match::is_number [lindex $b 1]] && [lindex $b 1] > 0 && [::noble::match::is_number [lindex $b 2]]} }
            i { expr {[llength $b] == 2 && [::noble::match::is_number [lindex $b 1]]} }
            to { expr {[llength $b] == 2 && [lindex $b 1] in $pins && [lindex $b 1] ne $p} }
            open { expr {[llength $b] == 1} }
            default { expr 0 }
        }]
        if {!$ok} { error "noble: $path: extract: bias of $p is '$b', not {v V}, {r R V}, {i A}, {to PIN} or {open}" }
    }
    if {[lindex [dict get $bias [lindex $pins 0]] 0] ni {v r}} {
        error "noble: $path: extract: the first pin [lindex $pins 0] is the supply whose current the .op compares; it needs {v V} or {r R V}"
    }
    set hold [dict get $x hold]
    if {[catch {dict size $hold}]} { error "noble: $path: extract: hold is not NET EXPRESSION pairs" }
    dict for {n e} $hold {
        if {$n ni [dict get $x nets]} { error "noble: $path: extract: held net $n is not one of nets (the layout must label it)" }
        hold_expression $e $pins
    }
    return $x
}

# ---------------------------------------------------------------- the whole step

# Extract one layout and check the result. Options:
#   -source GDS-or-.mag-folder -block B -pins {declared} -outdir D -schematic CDL
#   -nets {internal nets kept by name} -capnets {nets whose parasitic cap is reported}
#   -bias DICT (the .op bias, see op; every pin, and no node left floating)
#   -hold DICT (internal nets held at an expression of the pins' voltages, see op)
# Writes D/B.spice (the extracted subcircuit) and D/extract.txt. Returns a dict {spice
# summary reasons caps {NET F} cmim {{name w l C_ngspice C_formula C_drawn}} op_ext op_sch
# drawn (drawn_mims) mimshape (mim_shapes) nsch}.
proc ::noble::extract::check {args} {
    set o [dict create -source "" -block "" -pins "" -outdir "" -schematic "" -nets {} -bias "" -capnets {} -hold {}]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "noble: extract::check: unknown option $k" }
        dict set o $k $v
    }
    foreach k {-source -block -pins -outdir -schematic -bias} {
        if {[dict get $o $k] eq ""} { error "noble: extract::check needs $k" }
    }
    set block [dict get $o -block]
    set pins [dict get $o -pins]
    set outdir [dict get $o -outdir]
    set schpath [dict get $o -schematic]
    if {![file exists $schpath]} { error "noble: schematic netlist $schpath not found" }
    set sch [::noble::lvs::check_schematic_netlist $schpath $block]
    file mkdir $outdir
    set raw [run_magic [dict get $o -source] $block [file join $outdir magic]]
    set text [rewrite [::noble::env::slurp $raw] $block $pins]
    set spice [::noble::env::spit [file join $outdir $block.spice] $text]
    set ext [::noble::lvs::the_subckt [::noble::lvs::parse_netlist $text] $block]
    if {[dict get $ext pins] ne $pins} { error "noble: extracted pin order is not the declared one" }
    set reasons [compare $ext $sch [dict get $o -nets]]
    # MIM caps: ngspice from the kit model, against the model constants and the drawn value
    set schcaps {}
    foreach f [devices $sch] {
        if {[dict get $f model] eq "cap_cmim"} { lappend schcaps $f }
    }
    set cm {}
    foreach c [cmim_ngspice $ext [file join $outdir cmim]] {
        lassign $c name w l cng
        set cf [cmim_formula $w $l]
        if {![gate cap $cng $cf]} {
            lappend reasons "MIM $name: ngspice [format %.4g $cng] F against w*l*density+perimeter*sidewall [format %.4g $cf] F"
        }
        # the drawn (schematic) value: the schematic MIM of the same w, l
        set drawn ""
        foreach s $schcaps {
            set cs [cmim_formula [dict get $s w] [dict get $s l]]
            if {$drawn eq "" || abs($cs - $cf) < abs($drawn - $cf)} { set drawn $cs }
        }
        if {$drawn eq "" || ![gate cap $cng $drawn]} {
            lappend reasons "MIM $name: ngspice [format %.4g $cng] F against the schematic's drawn value [expr {$drawn eq {} ? {(none)} : [format %.4g $drawn]}] F"
        }
        # parasitic caps between the MIM's own two nets add to its value
        set par 0.0
        foreach dv [devices $ext] { if {[dict get $dv name] eq $name} { set mnets [dict get $dv nets] } }
        foreach x [net_breakdown $ext [lindex $mnets 0]] {
            if {[lindex $x 0] eq [lindex $mnets 1]} { set par [lindex $x 1] }
        }
        lappend cm [list $name $w $l $cng $cf $drawn $mnets $par]
    }
    # bottom-plate caps: a lone MIM of each size, Magic against an estimate of its own
    set plates {}
    foreach c $cm {
        lassign $c name w l
        set key [format "%.6gu x %.6gu" [expr {$w * 1e6}] [expr {$l * 1e6}]]
        if {[dict exists $plates $key]} continue
        set pc [plate_check $w $l [file join $outdir plate-[llength [dict keys $plates]]]]
        dict set plates $key $pc
        if {![gate plate [dict get $pc extracted] [dict get $pc estimate]]} {
            lappend reasons [format "bottom plate of a lone %s MIM: Magic %.4g fF to substrate, estimate %.4g fF" \
                $key [expr {[dict get $pc extracted]*1e15}] [expr {[dict get $pc estimate]*1e15}]]
        }
    }
    if {[llength $cm] != [llength $schcaps]} {
        lappend reasons "MIM count: extracted [llength $cm], schematic [llength $schcaps]"
    }
    # MIM shapes: each extracted cap_cmim against the MIM polygon drawn on the layout
    set extcaps {}
    foreach f [devices $ext] { if {[dict get $f model] eq "cap_cmim"} { lappend extcaps $f } }
    set drawn [drawn_mims [measured_gds [dict get $o -source] $block [file join $outdir magic]] $block \
        [file join $outdir mimshape]]
    set ms [mim_shapes $extcaps $drawn [llength $schcaps]]
    lappend reasons {*}[dict get $ms reasons]
    # operating point: extracted against the schematic under the same bias
    set bias [dict get $o -bias]
    set simfile [::noble::env::spit [file join $outdir op_sch $block.sch.spice] [cdl_to_sim [::noble::env::slurp $schpath]]]
    # internal nets: those the extraction lost are a reason already (compare); the others
    # are compared here
    set nets {}
    set have [dict create]
    foreach f [devices $ext] { foreach n [dict get $f nets] { dict set have $n 1 } }
    foreach n [dict get $o -nets] { if {[dict exists $have $n]} { lappend nets $n } }
    # a held net that the extraction lost cannot be held: no .op then (the comparison above
    # already holds the lost net as a reason; an .op with the node floating would prove nothing)
    set hold [dict get $o -hold]
    foreach n [dict keys $hold] {
        if {$n ni $nets} { error "noble: the .op of $block holds net $n, which is not in the extracted netlist (its label is missing or lost)" }
    }
    set ope [op $spice $block $pins $bias [lindex $pins 0] [file join $outdir op_ext] $nets $hold]
    set ops [op $simfile $block [dict get $sch pins] $bias [lindex $pins 0] [file join $outdir op_sch] $nets $hold]
    foreach p [concat $pins $nets] {
        set a [dict get $ope v_$p]; set b [dict get $ops v_$p]
        if {![gate op_v $a $b]} {
            lappend reasons "operating point: v($p) extracted [format %.5g $a] V, schematic [format %.5g $b] V"
        }
    }
    if {![gate op_i [dict get $ope isupply] [dict get $ops isupply]]} {
        lappend reasons "operating point: supply current extracted [format %.4g [dict get $ope isupply]] A, schematic [format %.4g [dict get $ops isupply]] A"
    }
    set capnets [dict get $o -capnets]
    if {![llength $capnets]} { set capnets [dict get $o -nets] }
    set caps [net_caps $ext $capnets]
    set split [dict create]
    foreach n $capnets { dict set split $n [net_breakdown $ext $n] }
    set r [dict create spice $spice reasons $reasons caps $caps split $split cmim $cm plates $plates op_ext $ope op_sch $ops \
        drawn $drawn mimshape $ms nsch [llength $schcaps] summary [file join $outdir extract.txt]]
    ::noble::env::spit [dict get $r summary] [summary $r $o]
    return $r
}

proc ::noble::extract::summary {r o} {
    set t "# Extraction summary: Magic flat extraction (extract all; ext2spice cthresh 0 rthresh 0)\n"
    append t "block     [dict get $o -block]\n"
    append t "source    [file tail [dict get $o -source]]\n"
    append t "netlist   [file tail [dict get $r spice]]\n"
    append t "pins      [dict get $o -pins]\n"
    dict for {n c} [dict get $r caps] {
        append t [format "cap       %-6s %.4g fF (parasitic C elements on the net, coupling counted in full)\n" $n [expr {$c * 1e15}]]
        set parts {}
        foreach x [lrange [dict get $r split $n] 0 3] {
            lappend parts [format "%s %.3g" [lindex $x 0] [expr {[lindex $x 1] * 1e15}]]
        }
        append t "          to: [join $parts {, }] fF (largest four)\n"
    }
    foreach c [dict get $r cmim] {
        lassign $c name w l cng cf drawn mnets par
        append t [format "mim       %s (%s) w=%.4gu l=%.4gu ngspice %.5g fF, model constants %.5g fF, drawn %s fF; parasitic between its nets %.3g fF\n" \
            $name [join $mnets -] [expr {$w*1e6}] [expr {$l*1e6}] [expr {$cng*1e15}] [expr {$cf*1e15}] \
            [expr {$drawn eq {} ? {none} : [format %.5g [expr {$drawn*1e15}]]}] [expr {$par*1e15}]]
    }
    dict for {k pc} [dict get $r plates] {
        append t [format "plate     lone MIM %s: Metal5 %.1f um2, %.1f um edge; Magic %.4g fF to substrate, estimate %.4g fF (eps*A/h + Sakurai-Tamaru edge fringe)\n" \
            $k [dict get $pc area] [dict get $pc perim] [expr {[dict get $pc extracted]*1e15}] [expr {[dict get $pc estimate]*1e15}]]
    }
    set drawn [dict get $r drawn]
    if {![dict get $drawn layer]} {
        append t "mimdrawn  no MIM layer 36/0 in the layout\n"
    } elseif {![llength [dict get $drawn mims]]} {
        append t "mimdrawn  MIM layer 36/0 present, no MIM drawn in the top cell\n"
    }
    set k 0
    foreach d [dict get $drawn mims] {
        lassign $d x1 y1 x2 y2 area perim box vertices vias cells
        append t [format "mimdrawn  #%d cell %s at (%.3f, %.3f) um: %s %.4g x %.4g um, area %.6g um2, perimeter %.6g um, %d Vmim\n" \
            $k [join $cells ,] $x1 $y1 [expr {$box ? "rectangle" : "NOT A RECTANGLE ($vertices vertices), bounding box"}] \
            [expr {$x2 - $x1}] [expr {$y2 - $y1}] $area $perim $vias]
        incr k
    }
    foreach pr [dict get $r mimshape pairs] {
        lassign $pr name nets w l i
        lassign [lindex [dict get $drawn mims] $i] - - - - area perim
        append t [format "mimshape  %s (%s) w*l %.6g um2 against drawn #%d %.6g um2 (gate %s); 2(w+l) %.6g um against %.6g um (gate %s) (relative, absolute)\n" \
            $name $nets [expr {$w * $l}] $i $area [dict get $::noble::extract::gates mim_area] \
            [expr {2.0 * ($w + $l)}] $perim [dict get $::noble::extract::gates mim_perim]]
    }
    if {![dict get $drawn layer] && ![llength [dict get $r cmim]] && ![dict get $r nsch]} {
        append t "mimshape  no cap_cmim in the schematic or the extraction and no MIM layer: nothing to measure\n"
    }
    append t [format "op        supply current extracted %.5g uA, schematic %.5g uA\n" \
        [expr {-[dict get $r op_ext isupply]*1e6}] [expr {-[dict get $r op_sch isupply]*1e6}]]
    foreach x [dict get $r reasons] { append t "reason    $x\n" }
    append t "verdict   [expr {[llength [dict get $r reasons]] ? {fail} : {pass}}]\n"
    return $t
}

# The block's extraction: layout at build/BLOCK/layout/BLOCK.gds (or the .mag files in
# that folder with -mag), schematic from blocks/BLOCK/BLOCK.sch, output in build/BLOCK/extract.
# The internal nets kept by name, the nets whose caps the summary reports and the .op's bias
# come from the block's spec file (its `extract` entry, ::noble::extract::settings): the
# spine keeps X and reports X, P and VOUT; the OTA keeps the nets its benches address.
proc ::noble::extract::block {block {source ""}} {
    set spec [::noble::spec::load [::noble::spec::file_of $block]]
    set x [settings $spec]
    set pins [dict get $spec pins]
    set outdir [::noble::env::build $block extract]
    if {$source eq ""} { set source [::noble::env::build $block layout $block.gds] }
    set sch [file join [::noble::env::root] blocks $block $block.sch]
    set cdl [::noble::lvs::schematic_netlist $sch [file join $outdir schematic] $block]
    return [check -source $source -block $block -pins $pins -outdir $outdir -schematic $cdl \
        -nets [dict get $x nets] -capnets [dict get $x capnets] -bias [dict get $x bias] -hold [dict get $x hold]]
}

# noble-settle extract BLOCK ?--mag?  (--mag: load the .mag files beside the GDS)
proc ::noble::cli::extract {args} {
    if {![llength $args]} { error "usage: noble-settle extract BLOCK ?--mag?" }
    set block [lindex $args 0]
    set source ""
    foreach a [lrange $args 1 end] {
        switch -- $a {
            --mag { set source [::noble::env::build $block layout] }
            default { error "noble-settle extract: unknown option $a" }
        }
    }
    set r [::noble::extract::block $block $source]
    puts [::noble::env::slurp [dict get $r summary]]
    if {[llength [dict get $r reasons]]} {
        error "extraction of $block fails its checks:\n  [join [dict get $r reasons] "\n  "]"
    }
    return
}
