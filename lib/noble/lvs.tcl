# LVS: the kit's KLayout LVS deck (run_lvs.py, deep mode) on a block's layout against
# xschem's LVS netlist of its schematic, and the project's own checks on top of the deck's
# verdict. The deck matches top-level pins by name only and does not look at the pin order of
# the subcircuit line, so this file adds:
#   (a) the subcircuit line's pin order equals the block's declared pin order (spec file);
#   (b) the layout has a pin text for every declared pin, the extracted top circuit has those
#       pins, and the layout netlist holds the same number of devices of each class as the
#       schematic (an empty or device-short layout fails);
#   (c) every circuit, device, pin and net pair of the deck's cross-reference matched and no
#       circuit is a black box. A device pair that the deck matched "with warning" is a
#       parameter mismatch (W or L past the tolerance, MIM area): a property error, a fail.
# The verdict comes from the deck's report (its log line and the .lvsdb cross-reference,
# read through the klayout Python module), never from its exit code; the two must agree.
# A missing tool, input, log or report, a line that does not parse, or disagreeing reports
# is an error, never a pass.
#
# Also here: the netlist reader shared with extract.tcl. The damaged copies that LVS alone
# must fail are made by the tests' own helpers (tests/damage.tcl), not here.
namespace eval ::noble::lvs {
    # Device models that the spine's flow knows. Any other device in a schematic netlist is
    # an error (it would be a black box or an unknown class to the deck).
    variable models {sg13_hv_nmos sg13_hv_pmos cap_cmim}
    # Text layers (layer/datatype) that the kit's LVS deck reads as pin labels:
    # Metal1..Metal5, TopMetal1, TopMetal2 on datatype 25.
    variable pin_layers {8/25 10/25 30/25 50/25 67/25 126/25 134/25}
}

# ---------------------------------------------------------------- numbers and netlists

# A SPICE number with an optional scale suffix (f p n u m k meg g t, any case, trailing
# unit letters ignored as SPICE does) as a double. An error when it is not a number.
proc ::noble::lvs::spice_number {s} {
    set t [string tolower [string trim $s]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $t -> m suf]} {
        error "noble: '$s' is not a SPICE number"
    }
    set scale 1.0
    if {[string match meg* $suf]} {
        set scale 1e6
    } elseif {$suf ne ""} {
        switch -- [string index $suf 0] {
            f { set scale 1e-15 } p { set scale 1e-12 } n { set scale 1e-9 }
            u { set scale 1e-6 } m { set scale 1e-3 } k { set scale 1e3 }
            g { set scale 1e9 } t { set scale 1e12 }
            default { error "noble: '$s' has an unknown scale suffix" }
        }
    }
    return [expr {double($m) * $scale}]
}

# Parse a SPICE/CDL netlist text. Continuation lines (+) are joined, comment lines (*) and
# blank lines dropped, inline comments after ';' or '$ ' removed. Returns a dict:
#   subckts: NAME -> {pins LIST devices LIST}  (in file order: order NAME-LIST)
#   order:   subcircuit names in file order
#   top:     devices outside any subcircuit
# Each device is a dict {name kind pos params line}: KIND the upper-case first letter,
# POS the positional tokens after the name (nets, then model or value), PARAMS a dict with
# lower-case keys. Dot lines other than .subckt/.ends/.end/.global/.param/.include/.lib/
# .option are an error, so is a device outside the known syntax.
proc ::noble::lvs::parse_netlist {text} {
    set lines {}
    foreach raw [split $text \n] {
        set l [string trimright $raw "\r"]
        if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} continue
        regsub {\s;.*$} $l "" l
        regsub {\s\$\s.*$} $l "" l
        if {[regexp {^\s*\+(.*)$} $l -> rest]} {
            if {![llength $lines]} { error "noble: netlist starts with a continuation line" }
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines [string trim $l]
        }
    }
    set d [dict create subckts {} order {} top {}]
    set cur ""
    foreach l $lines {
        # tokens: spaces around '=' removed first
        regsub -all {\s*=\s*} $l = l
        set tok [regexp -all -inline {\S+} $l]
        set first [string tolower [lindex $tok 0]]
        if {[string index $first 0] eq "."} {
            switch -- $first {
                .subckt {
                    if {$cur ne ""} { error "noble: nested .subckt in netlist: $l" }
                    set cur [lindex $tok 1]
                    if {$cur eq ""} { error "noble: .subckt without a name" }
                    if {[dict exists $d subckts $cur]} { error "noble: subcircuit $cur defined twice" }
                    set pins {}
                    foreach t [lrange $tok 2 end] {
                        if {[string first = $t] >= 0} break
                        lappend pins $t
                    }
                    dict set d subckts $cur [dict create pins $pins devices {}]
                    dict lappend d order $cur
                }
                .ends {
                    if {$cur eq ""} { error "noble: .ends without .subckt" }
                    set cur ""
                }
                .end - .global - .param - .include - .lib - .option - .options - .temp {}
                default { error "noble: netlist line not understood: $l" }
            }
            continue
        }
        set name [lindex $tok 0]
        set kind [string toupper [string index $name 0]]
        if {![regexp {^[A-Za-z]} $name]} { error "noble: netlist line not understood: $l" }
        set pos {}
        set params [dict create]
        foreach t [lrange $tok 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $t -> k v]} {
                if {$v eq ""} { error "noble: parameter $k without a value in: $l" }
                dict set params [string tolower $k] $v
            } else {
                if {[dict size $params]} { error "noble: positional token '$t' after parameters in: $l" }
                lappend pos $t
            }
        }
        set dev [dict create name $name kind $kind pos $pos params $params line $l]
        if {$cur eq ""} {
            dict lappend d top $dev
        } else {
            set sub [dict get $d subckts $cur]
            dict lappend sub devices $dev
            dict set d subckts $cur $sub
        }
    }
    if {$cur ne ""} { error "noble: subcircuit $cur has no .ends" }
    return $d
}

# The one subcircuit of a netlist (an error unless there is exactly one, and, when NAME is
# given, unless it has that name, case-insensitively). Returns {name pins devices}.
proc ::noble::lvs::the_subckt {parsed {name ""}} {
    set order [dict get $parsed order]
    if {[llength $order] != 1} {
        error "noble: the netlist must hold exactly one subcircuit, it holds [llength $order] ([join $order {, }])"
    }
    set n [lindex $order 0]
    if {$name ne "" && ![string equal -nocase $n $name]} {
        error "noble: the netlist's subcircuit is $n, not $name"
    }
    if {[llength [dict get $parsed top]]} {
        error "noble: the netlist has devices outside its subcircuit"
    }
    set s [dict get $parsed subckts $n]
    return [dict create name $n pins [dict get $s pins] devices [dict get $s devices]]
}

# A device of a schematic (CDL) or extracted netlist in one normal form: {name model nets
# params}. MOS: M or X line "d g s b MODEL"; MIM: C or X line "top bottom MODEL". Plain
# capacitors "C n1 n2 VALUE" come back with model C and params {c VALUE}. Anything else is
# an error.
proc ::noble::lvs::device_form {dev} {
    set kind [dict get $dev kind]
    set pos [dict get $dev pos]
    set p [dict get $dev params]
    set name [dict get $dev name]
    if {$kind in {M X} && [llength $pos] == 5} {
        return [dict create name $name model [string tolower [lindex $pos 4]] nets [lrange $pos 0 3] params $p]
    }
    if {$kind in {C X} && [llength $pos] == 3 && ![catch {spice_number [lindex $pos 2]}] && $kind eq "C"} {
        return [dict create name $name model C nets [lrange $pos 0 1] params [dict create c [lindex $pos 2]]]
    }
    if {$kind in {C X} && [llength $pos] == 3} {
        return [dict create name $name model [string tolower [lindex $pos 2]] nets [lrange $pos 0 1] params $p]
    }
    error "noble: device line not understood: [dict get $dev line]"
}

# Devices per model of a subcircuit dict (from the_subckt): dict MODEL -> count.
proc ::noble::lvs::count_models {sub} {
    set c [dict create]
    foreach dev [dict get $sub devices] {
        dict incr c [dict get [device_form $dev] model]
    }
    return $c
}

# ---------------------------------------------------------------- pins

# The block's declared pin order, from its spec file.
proc ::noble::lvs::declared_pins {block} {
    set spec [::noble::spec::load [::noble::spec::file_of $block]]
    set pins [dict get $spec pins]
    if {![llength $pins]} { error "noble: block $block declares no pins" }
    return $pins
}

# Check (a): the subcircuit line's pins against the declared order. Returns a list of
# reasons (empty when they agree).
proc ::noble::lvs::pin_order_reasons {declared actual} {
    if {$declared eq $actual} { return {} }
    set r {}
    if {[lsort $declared] ne [lsort $actual]} {
        foreach p $declared { if {$p ni $actual} { lappend r "declared pin $p is not on the subcircuit line" } }
        foreach p $actual { if {$p ni $declared} { lappend r "subcircuit pin $p is not declared" } }
    }
    lappend r "subcircuit pin order {$actual} differs from the declared order {$declared}"
    return $r
}

# ---------------------------------------------------------------- schematic netlist

# xschem's LVS netlist of SCH, checked for what the kit's deck reads: one .subckt named
# BLOCK, only M and C devices of the known models (no X lines: a subcircuit call would be a
# black box), every MOS with w and l, every MIM with w and l. xschem's CDL already has the
# form the deck's reader wants (M/C prefixes; the reader multiplies a MOS's W by m; ng is
# not compared), so nothing is rewritten. Returns the netlist's path.
proc ::noble::lvs::schematic_netlist {sch outdir block} {
    if {![file exists $sch]} { error "noble: schematic $sch not found" }
    set path [::noble::xschem::netlist $sch $outdir 1]
    check_schematic_netlist $path $block
    return $path
}

proc ::noble::lvs::check_schematic_netlist {path block} {
    variable models
    if {![file exists $path]} { error "noble: schematic netlist $path not found" }
    set sub [the_subckt [parse_netlist [::noble::env::slurp $path]] $block]
    if {![llength [dict get $sub devices]]} { error "noble: schematic netlist $path holds no devices" }
    foreach dev [dict get $sub devices] {
        set k [dict get $dev kind]
        if {$k ni {M C}} {
            error "noble: schematic netlist $path: [dict get $dev name] is not an M or C device (the deck would see a black box or an unknown device)"
        }
        set f [device_form $dev]
        if {[dict get $f model] ni $models} {
            error "noble: schematic netlist $path: [dict get $dev name] has model [dict get $f model], not one of $models"
        }
        foreach k {w l} {
            if {![dict exists $f params $k]} { error "noble: schematic netlist $path: [dict get $dev name] has no $k" }
            spice_number [dict get $f params $k]
        }
    }
    return $sub
}

# ---------------------------------------------------------------- the deck

# Run the kit's run_lvs.py in RUNDIR (made fresh). Returns RUNDIR. The exit code is kept in
# RUNDIR/exit_code for the record only; the verdict is read by judge.
proc ::noble::lvs::run_deck {gds netlist topcell rundir} {
    ::noble::env::setup
    foreach f [list $gds $netlist] {
        if {![file exists $f]} { error "noble: LVS input $f not found" }
    }
    if {[file extension $gds] ni {.gds .gds2 .oas}} { error "noble: layout $gds is not a .gds or .oas file" }
    ::noble::env::need klayout
    set py [::noble::env::python]
    set script [::noble::env::kit_dir libs.tech klayout tech lvs run_lvs.py]
    if {![file exists $script]} { error "noble: the kit's LVS script $script is missing" }
    ::noble::env::fresh_dir $rundir
    set cmd [list $py $script --layout=[file normalize $gds] --netlist=[file normalize $netlist] \
        --topcell=$topcell --run_dir=[file normalize $rundir] --run_mode=deep]
    set rc 0
    # Its own temporary folder: when KLAYOUT_PATH names the kit, KLayout loads the kit's
    # PCell library, which writes fixed-name files into the temporary folder; concurrent
    # runs sharing one folder collide.
    set savedtmp [array get ::env TMPDIR]
    set ::env(TMPDIR) [file normalize [file join $rundir tmp]]
    file mkdir $::env(TMPDIR)
    set failed [catch {exec {*}$cmd </dev/null >& [file join $rundir run_lvs.out]} msg opts]
    if {[llength $savedtmp]} { set ::env(TMPDIR) [lindex $savedtmp 1] } else { unset ::env(TMPDIR) }
    if {$failed} {
        set code [dict get $opts -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        if {$rc == -1} { error "noble: could not start the kit's LVS script: $msg" }
    }
    ::noble::env::spit [file join $rundir exit_code] "$rc\n"
    ::noble::env::spit [file join $rundir command] "[join $cmd { }]\n"
    return $rundir
}

# The single file of RUNDIR matching PATTERN; an error when there is none or several.
proc ::noble::lvs::_one {rundir pattern what} {
    set f [glob -nocomplain -directory $rundir $pattern]
    if {[llength $f] != 1} {
        error "noble: LVS run $rundir: expected one $what ($pattern), found [llength $f]"
    }
    return [lindex $f 0]
}

# The deck's verdict from its layout log (the log named after the layout, beside the
# .lvsdb): pass on "Congratulations! Netlists match.", fail on "ERROR : Netlists don't
# match"; neither, or both, is an error.
proc ::noble::lvs::log_verdict {log} {
    if {![file exists $log]} { error "noble: LVS log $log not found" }
    set t [::noble::env::slurp $log]
    set ok [regexp {INFO : Congratulations! Netlists match\.} $t]
    set bad [regexp {ERROR : Netlists don't match} $t]
    if {$ok && !$bad} { return pass }
    if {$bad && !$ok} { return fail }
    error "noble: LVS log $log holds [expr {$ok ? {both verdicts} : {no verdict}}]"
}

# The Python (klayout module) that reads an .lvsdb: netlists and the cross-reference, one
# record a line, ending with "end". Written beside the report at each use.
proc ::noble::lvs::_lvsdb_script {} {
    return {import sys
import klayout.db as db
lvs = db.LayoutVsSchematic()
lvs.read(sys.argv[1])
def q(s):
    s = "" if s is None else str(s)
    return "{" + s + "}"
for side, nl in (("layout", lvs.netlist()), ("reference", lvs.reference)):
    print("netlist", side, 1 if nl is not None else 0)
    if nl is None:
        continue
    for c in nl.each_circuit():
        print("circuit", side, q(c.name))
        for p in c.each_pin():
            print("pin", side, q(c.name), q(p.name()))
        for d in c.each_device():
            print("device", side, q(c.name), q(d.device_class().name), q(d.expanded_name()))
        for s in c.each_subcircuit():
            print("subcircuit", side, q(c.name), q(s.circuit_ref().name))
xr = lvs.xref()
print("xref", 1 if xr is not None else 0)
def nm(o, attr):
    if o is None:
        return q("")
    v = getattr(o, attr)
    return q(v() if callable(v) else v)
if xr is not None:
    for cp in xr.each_circuit_pair():
        a, b = cp.first(), cp.second()
        print("pair circuit", nm(a, "name"), nm(b, "name"), cp.status())
        for dp in xr.each_device_pair(cp):
            print("pair device", nm(dp.first(), "expanded_name"), nm(dp.second(), "expanded_name"), dp.status())
        for pp in xr.each_pin_pair(cp):
            print("pair pin", nm(pp.first(), "name"), nm(pp.second(), "name"), pp.status())
        for np in xr.each_net_pair(cp):
            print("pair net", nm(np.first(), "name"), nm(np.second(), "name"), np.status())
        for sp in xr.each_subcircuit_pair(cp):
            print("pair subcircuit", nm(sp.first(), "name"), nm(sp.second(), "name"), sp.status())
print("end")
}
}

# Read an .lvsdb. Returns a dict:
#   layout / reference: CIRCUIT -> {pins LIST devices {{CLASS NAME} ...} subcircuits LIST}
#   pairs: list of {what A B STATUS} (what: circuit device pin net subcircuit; A layout, B
#          schematic side; an empty name where one side has none)
# An error when the file is missing, klayout cannot read it, or a line does not parse.
proc ::noble::lvs::read_lvsdb {path} {
    if {![file exists $path]} { error "noble: LVS report $path not found" }
    set head [::noble::env::slurp $path]
    if {![string match "#%lvsdb-klayout*" $head]} { error "noble: $path is not a KLayout LVS report" }
    set py [::noble::env::python]
    set script [file join [file dirname $path] read_lvsdb.py]
    ::noble::env::spit $script [_lvsdb_script]
    if {[catch {exec $py $script $path 2>@1} out]} {
        error "noble: reading LVS report $path failed: [string range $out 0 400]"
    }
    set d [dict create layout {} reference {} pairs {} sides {} xref 0]
    set ended 0
    foreach line [split $out \n] {
        if {[string trim $line] eq ""} continue
        if {$ended} { error "noble: LVS report reader printed after its end: $line" }
        if {[catch {lindex $line 0} w]} { error "noble: LVS report reader line does not parse: $line" }
        switch -- $w {
            netlist {
                lassign $line - side has
                if {$side ni {layout reference} || $has ni {0 1}} { error "noble: bad line: $line" }
                if {$has} { dict lappend d sides $side }
            }
            circuit {
                lassign $line - side c
                dict set d $side $c [dict create pins {} devices {} subcircuits {}]
            }
            pin - device - subcircuit {
                set side [lindex $line 1]
                set c [lindex $line 2]
                if {![dict exists $d $side $c]} { error "noble: LVS report reader: $w of unknown circuit: $line" }
                set cd [dict get $d $side $c]
                switch -- $w {
                    pin { dict lappend cd pins [lindex $line 3] }
                    device { dict lappend cd devices [list [string tolower [lindex $line 3]] [lindex $line 4]] }
                    subcircuit { dict lappend cd subcircuits [lindex $line 3] }
                }
                dict set d $side $c $cd
            }
            xref {
                if {[llength $line] != 2 || [lindex $line 1] ni {0 1}} { error "noble: bad line: $line" }
                dict set d xref [lindex $line 1]
            }
            pair {
                if {[llength $line] != 5 || [lindex $line 1] ni {circuit device pin net subcircuit}} {
                    error "noble: LVS report reader line does not parse: $line"
                }
                dict lappend d pairs [lrange $line 1 4]
            }
            end { set ended 1 }
            default { error "noble: LVS report reader line does not parse: $line" }
        }
    }
    if {!$ended} { error "noble: LVS report reader ended early on $path" }
    return $d
}

# Pin texts of the top cell of GDS on the deck's pin text layers: a list of {LAYER/DT TEXT}.
# An error when the file does not read or the top cell is not TOPCELL.
proc ::noble::lvs::layout_pins {gds topcell workdir} {
    variable pin_layers
    if {![file exists $gds]} { error "noble: layout $gds not found" }
    set py [::noble::env::python]
    file mkdir $workdir
    set script [file join $workdir layout_pins.py]
    ::noble::env::spit $script {import sys
import klayout.db as db
ly = db.Layout()
ly.read(sys.argv[1])
tops = [c for c in ly.top_cells() if c.name == sys.argv[2]]
if len(tops) != 1:
    print("nocell {" + sys.argv[2] + "} {" + " ".join(c.name for c in ly.top_cells()) + "}")
else:
    top = tops[0]
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in top.shapes(li).each(db.Shapes.STexts):
            print("text %d/%d {%s}" % (info.layer, info.datatype, s.text.string))
print("end")
}
    if {[catch {exec $py $script [file normalize $gds] $topcell 2>@1} out]} {
        error "noble: reading layout $gds failed: [string range $out 0 400]"
    }
    set texts {}
    set ended 0
    foreach line [split $out \n] {
        if {[string trim $line] eq ""} continue
        switch -- [lindex $line 0] {
            nocell { error "noble: layout $gds has no top cell $topcell (top cells: [lindex $line 2])" }
            text {
                if {[lindex $line 1] in $pin_layers} { lappend texts [list [lindex $line 1] [lindex $line 2]] }
            }
            end { set ended 1 }
            default { error "noble: layout pin reader line does not parse: $line" }
        }
    }
    if {!$ended} { error "noble: layout pin reader ended early on $gds" }
    return $texts
}

# Judge one finished deck run in RUNDIR. DECLARED is the declared pin list, SUBCKT the
# schematic netlist's subcircuit (from check_schematic_netlist), GDS and TOPCELL the layout.
# Returns a dict {kit pass|fail verdict pass|fail reasons LIST counts {layout D schematic D}
# pins LIST}. Errors when a report is missing or garbled or the two reports disagree.
proc ::noble::lvs::judge {rundir declared subckt gds topcell} {
    set lvsdb [_one $rundir *.lvsdb "LVS report"]
    set log [file rootname $lvsdb].log
    set kit [log_verdict $log]
    set db [read_lvsdb $lvsdb]
    set reasons {}
    # The deck's verdict, from the log and from the cross-reference.
    set cpairs {}
    foreach p [dict get $db pairs] { if {[lindex $p 0] eq "circuit"} { lappend cpairs $p } }
    set xmatch [expr {[llength $cpairs] > 0}]
    foreach p $cpairs { if {[lindex $p 3] ni {Match MatchWithWarning}} { set xmatch 0 } }
    if {$kit eq "pass" && !$xmatch} {
        error "noble: LVS log $log says the netlists match but the report's cross-reference does not"
    }
    if {$kit eq "fail"} { lappend reasons "the kit's LVS deck: netlists don't match" }
    # (a) pin order
    lappend reasons {*}[pin_order_reasons $declared [dict get $subckt pins]]
    # (b) pins in the layout
    set texts [layout_pins $gds $topcell $rundir]
    set names {}
    foreach t $texts { lappend names [lindex $t 1] }
    foreach p $declared {
        set n [llength [lsearch -all -exact $names $p]]
        if {$n == 0} { lappend reasons "layout has no pin text $p on a pin text layer" }
    }
    set lay_top ""
    dict for {c v} [dict get $db layout] { if {[string equal -nocase $c $topcell]} { set lay_top $c } }
    set lay_counts [dict create]
    if {$lay_top eq ""} {
        lappend reasons "the layout netlist has no circuit $topcell (empty layout?)"
        set lay_pins {}
    } else {
        set lay_pins [dict get $db layout $lay_top pins]
        foreach dv [dict get $db layout $lay_top devices] { dict incr lay_counts [lindex $dv 0] }
        foreach s [dict get $db layout $lay_top subcircuits] {
            lappend reasons "the layout netlist's top circuit calls subcircuit $s (black box or unmatched cell)"
        }
        foreach p $declared {
            if {$p ni $lay_pins} { lappend reasons "the layout netlist's top circuit has no pin $p" }
        }
    }
    # (b) device counts per class: the schematic netlist against the layout netlist, both
    # after the deck's simplification (parallel devices of one size combined, as the
    # layout's units and dummies are); the schematic's own count as written when the
    # report holds no schematic circuit of that name.
    set sch_counts [count_models $subckt]
    dict for {c v} [dict get $db reference] {
        if {[string equal -nocase $c $topcell]} {
            set sch_counts [dict create]
            foreach dv [dict get $v devices] { dict incr sch_counts [lindex $dv 0] }
        }
    }
    foreach m [lsort -unique [concat [dict keys $sch_counts] [dict keys $lay_counts]]] {
        set s [expr {[dict exists $sch_counts $m] ? [dict get $sch_counts $m] : 0}]
        set l [expr {[dict exists $lay_counts $m] ? [dict get $lay_counts $m] : 0}]
        if {$s != $l} { lappend reasons "device count of $m: layout $l, schematic $s" }
    }
    # (c) every pair of the cross-reference matched; no black box. A device pair that
    # matched with a warning is a parameter (W, L, area, m) mismatch: a property error.
    # Nets and pins may match with a warning (an ambiguity the deck resolved by name).
    foreach p [dict get $db pairs] {
        lassign $p what a b st
        set an [expr {$a eq {} ? {(none)} : $a}]
        set bn [expr {$b eq {} ? {(none)} : $b}]
        if {$what eq "device" && $st eq "MatchWithWarning"} {
            lappend reasons "cross-reference: device $an / $bn: parameters differ (property error)"
        } elseif {$st ni {Match MatchWithWarning}} {
            lappend reasons "cross-reference: $what $an / $bn: $st"
        }
    }
    dict for {c v} [dict get $db reference] {
        if {![llength [dict get $v devices]] && ![llength [dict get $v subcircuits]]} {
            lappend reasons "schematic circuit $c holds no devices (black box)"
        }
        if {![string equal -nocase $c $topcell]} {
            lappend reasons "schematic netlist holds circuit $c besides the top $topcell"
        }
    }
    dict for {c v} [dict get $db layout] {
        if {![string equal -nocase $c $topcell]} {
            lappend reasons "layout netlist holds circuit $c besides the top $topcell (black box or unmatched cell)"
        }
    }
    set verdict [expr {[llength $reasons] ? "fail" : "pass"}]
    return [dict create kit $kit verdict $verdict reasons $reasons \
        counts [dict create layout $lay_counts schematic $sch_counts] \
        pins [dict get $subckt pins] layout_pins $names log $log lvsdb $lvsdb]
}

# LVS of one layout against one schematic netlist, with the project's checks. Options:
#   -gds G -netlist N -topcell T -pins {declared} -outdir D (run folder D/run, summary
#   D/lvs.txt). Returns the judge dict plus {summary PATH}.
proc ::noble::lvs::check {args} {
    set o [dict create -gds "" -netlist "" -topcell "" -pins "" -outdir ""]
    foreach {k v} $args {
        if {![dict exists $o $k]} { error "noble: lvs::check: unknown option $k" }
        dict set o $k $v
    }
    dict for {k v} $o { if {$v eq ""} { error "noble: lvs::check needs $k" } }
    set top [dict get $o -topcell]
    set subckt [check_schematic_netlist [dict get $o -netlist] $top]
    set rundir [file join [dict get $o -outdir] run]
    run_deck [dict get $o -gds] [dict get $o -netlist] $top $rundir
    set r [judge $rundir [dict get $o -pins] $subckt [dict get $o -gds] $top]
    set sum [file join [dict get $o -outdir] lvs.txt]
    ::noble::env::spit $sum [summary $r $o]
    dict set r summary $sum
    return $r
}

# The summary text written to lvs.txt.
proc ::noble::lvs::summary {r o} {
    set t "# LVS summary: the kit's KLayout LVS deck (run_lvs.py, deep mode) and the project's checks\n"
    append t "layout    [file tail [dict get $o -gds]] (top cell [dict get $o -topcell])\n"
    append t "netlist   [file tail [dict get $o -netlist]]\n"
    append t "kit       [dict get $r kit] (read from the deck's log and .lvsdb cross-reference)\n"
    append t "pins      declared {[dict get $o -pins]}\n"
    append t "subckt    {[dict get $r pins]}\n"
    foreach side {schematic layout} {
        set c [dict get $r counts $side]
        set s {}
        foreach k [lsort [dict keys $c]] { lappend s "$k=[dict get $c $k]" }
        append t [format "%-9s %s\n" $side [join $s { }]]
    }
    foreach x [dict get $r reasons] { append t "reason    $x\n" }
    append t "verdict   [dict get $r verdict]\n"
    return $t
}

# The block's LVS: xschem's LVS netlist of blocks/BLOCK/BLOCK.sch (or NETLIST), the layout
# at build/BLOCK/layout/BLOCK.gds (or GDS), summary at build/BLOCK/lvs/lvs.txt.
proc ::noble::lvs::block {block {gds ""} {netlist ""}} {
    set outdir [::noble::env::build $block lvs]
    file mkdir $outdir
    if {$gds eq ""} { set gds [::noble::env::build $block layout $block.gds] }
    if {$netlist eq ""} {
        set sch [file join [::noble::env::root] blocks $block $block.sch]
        set netlist [schematic_netlist $sch [file join $outdir schematic] $block]
    }
    return [check -gds $gds -netlist $netlist -topcell $block -pins [declared_pins $block] -outdir $outdir]
}

# noble-settle lvs BLOCK ?--gds G? ?--netlist N?
proc ::noble::cli::lvs {args} {
    if {![llength $args]} { error "usage: noble-settle lvs BLOCK ?--gds G? ?--netlist N?" }
    set block [lindex $args 0]
    set gds ""; set netlist ""
    foreach {k v} [lrange $args 1 end] {
        switch -- $k {
            --gds { set gds $v }
            --netlist { set netlist $v }
            default { error "noble-settle lvs: unknown option $k" }
        }
    }
    set r [::noble::lvs::block $block $gds $netlist]
    puts [::noble::env::slurp [dict get $r summary]]
    if {[dict get $r verdict] ne "pass"} {
        error "LVS of $block fails:\n  [join [dict get $r reasons] "\n  "]"
    }
    return
}
