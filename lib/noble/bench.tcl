# Benches of a block: netlist each xschem bench blocks/<block>/<block>_tb-<analysis>.sch with the
# kit's xschemrc, write one deck per corner (and per Monte Carlo seed, in each Monte Carlo set)
# into its own run folder with a corner.lib beside it, run them all in parallel with ngspice,
# and collect the figures that each deck prints as "noble: NAME VALUE" lines.
#
# The Monte Carlo benches run at the spec's seeds (the deck's one literal "setseed N" line takes
# each seed) and once at a mismatch-free nominal corner: in the spec's one-set form (the spine)
# at corner name mc with the statistics of `rows`; in its sets form (amp4) at every seed of
# every set, with the rows and statistics of `set_rows`, each set's rows under its name.
#
# View pre simulates the schematic's subcircuit; view post replaces the block's
# ".subckt <block> ... .ends" in every netlist by an .include of the extracted netlist
# (build/<block>/extract/<block>.spice: same subcircuit name and pin order). A view that the
# block's spec declares (`view NAME {sub SUB}`, the amplifier around its extracted OTA) replaces
# the sub-block's ".subckt SUB ... .ends" in every netlist by an .include of the sub-block's
# extraction (build/SUB/extract/SUB.spice, its pins in the order of SUB's spec), named after
# the schematic (named_after: each schematic device's drawn units merged into one device of its
# name, so that a bench that addresses the sub-block's devices by name finds them); the block's
# own subcircuit stays the schematic's.
#
# Benches that name a probe ("* noble-probe INST XNET XGNET" in their netlist) get a probe copy
# of the block's subcircuit, <block>_probe, in which the gate of every device whose gate is on
# net X moves to a new net XG; X and XG become two extra pins after the declared ones, and the
# instance INST is rewritten to the probe copy with XNET and XGNET on those pins. The same
# rewrite runs on the schematic's subcircuit and on the extracted one.
#
# Any failed netlist, run, missing or unparsed figure is an error. The collected figures file
# (and failed.txt) is removed first; a run that ends without its figures does not hide the
# others': the figures of the runs that ended are written, the failed runs are listed in
# failed.txt beside them (the spec check fails each), and the step then ends in an error.
namespace eval ::noble::bench {
    # Time steps a clock period of the benches that read tb_steps, per form.
    variable steps {short 2500 long 10000}
    # MOS models whose gate is the second node of a device line "NAME D G S B MODEL ...".
    variable mos_models {^sg13_(hv|lv)_(nmos|pmos)$}
}

# Analyses of a block's spec: the corner benches (run at every corner pair) and the Monte
# Carlo benches (run at the seeds and at the nominal corner), each with the figures its deck
# must print. Returns {corner_benches mc_benches required}.
proc ::noble::bench::analyses {spec} {
    set cb [dict get $spec benches]
    set mb [expr {[dict exists $spec mc_benches] ? [dict get $spec mc_benches] : {}}]
    return [list [dict keys $cb] [dict keys $mb] [dict merge $cb $mb]]
}

# ------------------------------------------------------------------ spec

# The block's spec as a dict (pins, corners, mc): the one place that reads the spec file.
proc ::noble::bench::spec {block} {
    return [::noble::spec::load [::noble::spec::file_of $block]]
}

# The corner pair that carries no mismatch and matches the Monte Carlo sections
# (mos_tt_mismatch -> mos_tt, cap_typ_mismatch -> cap_typ). Returns the corner's name.
proc ::noble::bench::nominal_corner {spec} {
    set mc [dict get $spec mc]
    set mos [regsub {_mismatch$} [dict get $mc mos] {}]
    set cap [regsub {_mismatch$} [dict get $mc cap] {}]
    dict for {c pair} [dict get $spec corners] {
        if {[dict get $pair mos] eq $mos && [dict get $pair cap] eq $cap} { return $c }
    }
    error "noble: no corner pair $mos/$cap in the spec for the Monte Carlo reference run"
}

# Text of corner.lib: the two library sections a run uses, and tb_steps: the time steps a clock
# period that the benches which read it take at the most (FORM short: CI's; long: `--long`).
proc ::noble::bench::corner_lib {name mos cap {form short}} {
    variable steps
    return "* corner $name, written by noble-settle bench\n.lib cornerMOShv.lib $mos\n.lib cornerCAP.lib $cap\n.param tb_steps=[dict get $steps $form]\n"
}

# ------------------------------------------------------------------ netlist text

# Lines of a SPICE text with continuation lines ("+ ...") joined to the line before.
proc ::noble::bench::joined_lines {text} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $out]} {
            lset out end "[lindex $out end] [string trim $rest]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# Line indices {first last} of ".subckt NAME ... .ends" in a list of lines; an error when the
# subcircuit is missing, defined twice or not closed.
proc ::noble::bench::subckt_span {lines name} {
    set found {}
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set toks [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[string equal -nocase [lindex $toks 0] .subckt] && [string equal -nocase [lindex $toks 1] $name]} {
            lappend found $i
        }
    }
    if {[llength $found] == 0} { error "noble: no .subckt $name in the netlist" }
    if {[llength $found] > 1} { error "noble: .subckt $name is defined [llength $found] times in the netlist" }
    set first [lindex $found 0]
    for {set j [expr {$first + 1}]} {$j < $n} {incr j} {
        set t [lindex [regexp -all -inline {\S+} [lindex $lines $j]] 0]
        if {[string equal -nocase $t .ends]} { return [list $first $j] }
        if {[string equal -nocase $t .subckt]} { break }
    }
    error "noble: .subckt $name is not closed by .ends"
}

# The ".subckt NAME ... .ends" text of a netlist (continuation lines joined).
proc ::noble::bench::subckt_text {text name} {
    set lines [joined_lines $text]
    lassign [subckt_span $lines $name] a b
    return [join [lrange $lines $a $b] \n]\n
}

# Pins of ".subckt NAME" in a netlist, in their order (parameters name=value excluded).
proc ::noble::bench::subckt_pins {text name} {
    set lines [joined_lines $text]
    lassign [subckt_span $lines $name] a b
    set pins {}
    foreach t [lrange [regexp -all -inline {\S+} [lindex $lines $a]] 2 end] {
        if {[string first = $t] >= 0} break
        lappend pins $t
    }
    return $pins
}

# An error unless PINS equal the declared pin order WANT (names compared without case, as
# ngspice does).
proc ::noble::bench::check_pins {pins want what} {
    if {[string tolower $pins] ne [string tolower $want]} {
        error "noble: $what: subcircuit pins are {$pins}, the declared order is {$want}"
    }
}

# Line indices {first last} of ".subckt NAME ... .ends" in the raw lines of a netlist (a
# continuation line belongs to the span it follows); an error when the subcircuit is missing,
# defined more than once or not closed.
proc ::noble::bench::subckt_raw_span {lines name} {
    set n [llength $lines]
    set first -1
    set last -1
    for {set i 0} {$i < $n} {incr i} {
        set toks [regexp -all -inline {\S+} [lindex $lines $i]]
        if {[string equal -nocase [lindex $toks 0] .subckt] && [string equal -nocase [lindex $toks 1] $name]} {
            if {$first >= 0} { error "noble: .subckt $name is defined more than once in the netlist" }
            set first $i
            for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                if {[string equal -nocase [lindex [regexp -all -inline {\S+} [lindex $lines $j]] 0] .ends]} {
                    set last $j
                    break
                }
            }
            if {$last < 0} { error "noble: .subckt $name is not closed by .ends" }
        }
    }
    if {$first < 0} { error "noble: no .subckt $name in the netlist to replace" }
    return [list $first $last]
}

# Replace ".subckt NAME ... .ends" in a netlist by ".include PATH" (view VIEW: post, the block's
# own extraction; a declared view, a sub-block's).
proc ::noble::bench::replace_subckt {text name path {view post}} {
    set lines [split $text \n]
    lassign [subckt_raw_span $lines $name] first last
    set inc [list "* .subckt $name replaced by the extracted netlist (view $view)" ".include $path"]
    return [join [lreplace $lines $first $last {*}$inc] \n]
}

# The probe copy of a subcircuit: SUBTEXT is ".subckt NAME pins ... .ends"; returns the text of
# ".subckt NAME_probe pins X XG ... .ends" with the gate of every MOS device on net X moved to XG.
# An error when no gate is on X, or when a net XG already exists.
proc ::noble::bench::probe_subckt {subtext name {x X} {xg XG}} {
    variable mos_models
    set lines [joined_lines $subtext]
    lassign [subckt_span $lines $name] a b
    set out {}
    set moved 0
    foreach line [lrange $lines $a $b] {
        set toks [regexp -all -inline {\S+} $line]
        if {[llength $toks] == 0 || [string match {[*$;]*} [lindex $toks 0]]} { lappend out $line; continue }
        foreach t $toks {
            if {[string equal -nocase $t $xg]} { error "noble: net $xg already exists in .subckt $name; cannot add the probe" }
        }
        set head [string tolower [lindex $toks 0]]
        if {$head eq ".subckt"} {
            set pins {}
            set params {}
            foreach t [lrange $toks 2 end] {
                if {[string first = $t] >= 0 || [llength $params]} { lappend params $t } else { lappend pins $t }
            }
            set hasx 0
            foreach p $pins { if {[string equal -nocase $p $x]} { set hasx 1 } }
            if {$hasx} { error "noble: net $x is a pin of .subckt $name; the probe needs it internal" }
            lappend out [join [concat [list .subckt ${name}_probe] $pins [list $x $xg] $params] " "]
            continue
        }
        if {[string index $head 0] in {x m} && [llength $toks] >= 6
            && [regexp -nocase $mos_models [lindex $toks 5]]} {
            if {[string equal -nocase [lindex $toks 2] $x]} {
                lset toks 2 $xg
                incr moved
                lappend out [join $toks " "]
                continue
            }
        }
        lappend out $line
    }
    if {$moved == 0} { error "noble: no device in .subckt $name has its gate on net $x; the probe has nothing to move" }
    return [join $out \n]\n
}

# Directive lines "* KEYWORD word ..." of a netlist, each with exactly the words USAGE names:
# a list of word lists. A line with another count of words is an error quoting USAGE.
proc ::noble::bench::directives {text keyword usage} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\*\\s*$keyword\\y(.*)\$" $line -> rest]} {
            set w [regexp -all -inline {\S+} $rest]
            if {[llength $w] != [llength $usage]} { error "noble: bad [string range $keyword 6 end] line (want: * $keyword $usage): $line" }
            lappend out $w
        }
    }
    return $out
}

# Probe directives of a netlist: list of {instance xnet xgnet} from "* noble-probe ..." lines.
proc ::noble::bench::probes {text} {
    return [directives $text noble-probe {INSTANCE XNET XGNET}]
}

# Apply the probe directives of a netlist: rewrite each named instance of subcircuit NAME to
# NAME_probe with its two extra nets, and add the probe copy made from SUBTEXT (the block's
# subcircuit, from the netlist itself or from the extracted file) before the final .end.
# A netlist without directives comes back unchanged.
proc ::noble::bench::apply_probes {text name subtext} {
    set dirs [probes $text]
    if {![llength $dirs]} { return $text }
    set lines [joined_lines $text]
    foreach d $dirs {
        lassign $d inst xnet xgnet
        set hit 0
        set n [llength $lines]
        for {set i 0} {$i < $n} {incr i} {
            set toks [regexp -all -inline {\S+} [lindex $lines $i]]
            if {![string equal -nocase [lindex $toks 0] $inst]} continue
            if {![string equal -nocase [lindex $toks end] $name]} {
                error "noble: probe instance $inst is not an instance of $name: [lindex $lines $i]"
            }
            lset lines $i [join [concat [lrange $toks 0 end-1] [list $xnet $xgnet ${name}_probe]] " "]
            incr hit
        }
        if {$hit != 1} { error "noble: probe instance $inst found $hit times in the netlist (want once)" }
    }
    set probe [probe_subckt $subtext $name]
    return [before_end $lines "* probe copy of $name (gate of the devices on X moved to XG)" $probe]
}

# The lines of a netlist with a comment line and TEXT inserted before its final .end, joined.
proc ::noble::bench::before_end {lines comment text} {
    set end -1
    for {set i [expr {[llength $lines] - 1}]} {$i >= 0} {incr i -1} {
        if {[string equal -nocase [string trim [lindex $lines $i]] .end]} { set end $i; break }
    }
    if {$end < 0} { error "noble: netlist has no .end line" }
    return [join [linsert $lines $end $comment {*}[split [string trimright $text \n] \n]] \n]
}

# Break directives of a netlist: list of {instance subinstance net newnet} from
# "* noble-break INST SUBINST NET NEWNET" lines. Each moves the connection of SUBINST (an
# instance inside the block's subcircuit) from net NET to a new net NEWNET, in a copy of the
# subcircuit named <block>_brk; NET (unless it is a pin already) and NEWNET become extra pins
# of the copy, in the order of the lines (a net named again adds no second pin: several lines may
# move devices onto one new net), and INST is rewritten to the copy with the nets of the same
# names (lower case) appended. A loop can so be opened at a port of a subcircuit instance
# (a probe at an OTA's output or input), with the break loaded as the loop loads it.
proc ::noble::bench::breaks {text} {
    return [directives $text noble-break {INSTANCE SUBINSTANCE NET NEWNET}]
}

# The break copy of a subcircuit: SUBTEXT holds ".subckt NAME pins ... .ends"; DIRS the break
# directives of one instance. Returns {text extra}: the copy ".subckt NAME_brk pins extra ...
# .ends" and the list of extra pins. An error when a sub-instance is missing or does not
# connect to its net, or when a new net already exists.
proc ::noble::bench::break_subckt {subtext name dirs} {
    set lines [joined_lines $subtext]
    lassign [subckt_span $lines $name] a b
    set head [regexp -all -inline {\S+} [lindex $lines $a]]
    set pins {}
    set params {}
    foreach t [lrange $head 2 end] {
        if {[string first = $t] >= 0 || [llength $params]} { lappend params $t } else { lappend pins $t }
    }
    set extra {}
    foreach d $dirs {
        lassign $d - sub net new
        foreach l [lrange $lines $a $b] {
            foreach t [regexp -all -inline {\S+} $l] {
                if {[string equal -nocase $t $new]} { error "noble: net $new already exists in .subckt $name; cannot break there" }
            }
        }
        set ispin 0
        foreach p $pins { if {[string equal -nocase $p $net]} { set ispin 1 } }
        if {!$ispin && [lsearch -exact -nocase $extra $net] < 0} { lappend extra $net }
        # Several lines may move devices onto the same new net (two switches in parallel).
        if {[lsearch -exact -nocase $extra $new] < 0} { lappend extra $new }
    }
    set out [list [join [concat [list .subckt ${name}_brk] $pins $extra $params] " "]]
    foreach l [lrange $lines [expr {$a + 1}] $b] {
        set toks [regexp -all -inline {\S+} $l]
        set hit 0
        foreach d $dirs {
            lassign $d - sub net new
            if {[string equal -nocase [lindex $toks 0] $sub]} {
                # The nodes of an instance line: every token between the name and the first
                # parameter or the model, the last token before them.
                set n [llength $toks]
                set last [expr {$n - 1}]
                for {set i 1} {$i < $n} {incr i} { if {[string first = [lindex $toks $i]] >= 0} { set last [expr {$i - 1}]; break } }
                set moved 0
                for {set i 1} {$i < $last} {incr i} {
                    if {[string equal -nocase [lindex $toks $i] $net]} { lset toks $i $new; incr moved }
                }
                if {!$moved} { error "noble: instance $sub in .subckt $name does not connect to net $net" }
                set hit 1
            }
        }
        if {$hit} { lappend out [join $toks " "] } else { lappend out $l }
    }
    foreach d $dirs {
        lassign $d - sub
        set found 0
        foreach l [lrange $lines $a $b] {
            if {[string equal -nocase [lindex [regexp -all -inline {\S+} $l] 0] $sub]} { set found 1 }
        }
        if {!$found} { error "noble: no instance $sub in .subckt $name to break" }
    }
    lset out end [regsub -nocase {^\s*\.ends.*$} [lindex $out end] ".ends ${name}_brk"]
    return [list [join $out \n]\n $extra]
}

# Apply the break directives of a netlist (see `breaks`). A netlist without them comes back
# unchanged. Every directive must name the same bench instance.
proc ::noble::bench::apply_breaks {text name subtext} {
    set dirs [breaks $text]
    if {![llength $dirs]} { return $text }
    set insts [lsort -unique [lmap d $dirs {string tolower [lindex $d 0]}]]
    if {[llength $insts] != 1} { error "noble: break lines name more than one instance: $insts" }
    set inst [lindex $dirs 0 0]
    lassign [break_subckt $subtext $name $dirs] copy extra
    set lines [joined_lines $text]
    set hit 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set toks [regexp -all -inline {\S+} [lindex $lines $i]]
        if {![string equal -nocase [lindex $toks 0] $inst]} continue
        if {![string equal -nocase [lindex $toks end] $name]} {
            error "noble: break instance $inst is not an instance of $name: [lindex $lines $i]"
        }
        lset lines $i [join [concat [lrange $toks 0 end-1] [string tolower $extra] [list ${name}_brk]] " "]
        incr hit
    }
    if {$hit != 1} { error "noble: break instance $inst found $hit times in the netlist (want once)" }
    return [before_end $lines "* break copy of $name" $copy]
}

# Replace the one literal "setseed N" line of a deck by "setseed SEED".
proc ::noble::bench::set_seed {text seed} {
    if {![string is integer -strict $seed]} { error "noble: seed must be an integer: $seed" }
    set n [regsub -all -line {^(\s*)setseed\s+\d+\s*$} $text "\\1setseed $seed" out]
    if {$n != 1} { error "noble: the deck must hold exactly one literal 'setseed N' line, found $n" }
    return $out
}

# ------------------------------------------------------------------ runs

# Bench schematic of an analysis; an error when it is missing.
proc ::noble::bench::schematic {block analysis} {
    set sch [file join [::noble::env::root] blocks $block ${block}_tb-$analysis.sch]
    if {![file isfile $sch]} { error "noble: bench $sch not found" }
    return $sch
}

# Where the extraction step writes BLOCK's extracted netlist (build/BLOCK/extract/BLOCK.spice).
proc ::noble::bench::extracted_path {block} {
    return [::noble::env::build $block extract $block.spice]
}

# The extracted netlist of view post; an error when it is missing.
proc ::noble::bench::extracted {block} {
    set p [extracted_path $block]
    if {![file isfile $p]} { error "noble: view post needs the extracted netlist $p (run the extraction first)" }
    return $p
}

# A sub-block's extracted netlist for a declared view: an error when the file is missing, when
# it holds no ".subckt SUB" (or more than one subcircuit, or devices outside it), or when its
# pins are not in the order SUB's spec declares. Returns {path text subtext}: SUBTEXT is the
# ".subckt SUB ... .ends" text (continuation lines joined).
proc ::noble::bench::sub_extracted {sub} {
    set p [extracted_path $sub]
    if {![file isfile $p]} { error "noble: the view needs the extracted netlist of $sub, $p (noble-settle extract $sub writes it)" }
    set text [::noble::env::slurp $p]
    if {[catch {::noble::lvs::the_subckt [::noble::lvs::parse_netlist $text] $sub} m]} {
        error "noble: extracted netlist $p: $m (it must hold one .subckt $sub)"
    }
    check_pins [subckt_pins $text $sub] [dict get [spec $sub] pins] "extracted netlist $p"
    return [dict create path $p text $text subtext [subckt_text $text $sub]]
}

# The sub-block's extracted subcircuit of a declared view, named after its schematic. EXTTEXT
# holds ".subckt NAME ... .ends" as the extraction step writes it (Magic's device names; each
# drawn unit of a device, a finger or a part of a common-centroid group, a device line of its
# own); SCHTEXT the schematic's ".subckt NAME ... .ends" (from the bench's netlist). The MOS
# units of the extraction are grouped by model, L, drain/source pair, gate and bulk (nets
# compared without case), and each group becomes one device line: W summed (W times m of each
# unit), NG the count of fingers (each unit's ng times m, 1 when a unit gives none), AS AD PS PD
# summed when every unit gives them (drain and source taken as the first unit's, or the
# schematic device's; a unit drawn the other way round adds its AS to AD), L and pre_layout as
# extracted (every unit of a group alike). A group on the nets of a schematic device (same
# model, L and net names: so every net of a schematic MOS device must carry its schematic name
# in the layout) takes that device's name and its nets as the schematic writes them; another
# group (dummies, gate tied off) keeps its first unit's name. Parallel devices on the same four nets are the same
# circuit; the benches that address the sub-block's devices by their schematic names (the noise
# bench: each device's sid and .noise entries) find them, and the simulator evaluates one
# device a group. Schematic devices in parallel (the same model, L and nets: dummies drawn as
# devices of their own) are one device: their units go into the line of the first, and a
# comment line names the others. MIMs and parasitic C elements are kept as they are. An error
# when a schematic MOS device has no unit in the extraction (a net label missing or moved), when
# a unit gives a parameter this merge does not know or gives AS..PD where another of its group
# does not, or when a kept name is a schematic device's name. Returns the text.
proc ::noble::bench::named_after {exttext schtext name} {
    variable mos_models
    set sch [::noble::lvs::the_subckt [::noble::lvs::parse_netlist $schtext] $name]
    set ext [::noble::lvs::the_subckt [::noble::lvs::parse_netlist $exttext] $name]
    # Schematic MOS devices by key {model L {d s} g b}.
    set schkey [dict create]
    set schnames {}
    foreach dev [dict get $sch devices] {
        lappend schnames [string tolower [dict get $dev name]]
        set f [::noble::lvs::device_form $dev]
        if {![regexp $mos_models [dict get $f model]]} continue
        set key [_unit_key $f]
        if {[dict exists $schkey $key]} {
            # in parallel with an earlier schematic device: one device with it
            dict set schkey $key also [concat [dict get $schkey $key also] [list [dict get $dev name]]]
            continue
        }
        dict set schkey $key [dict create name [dict get $dev name] nets [dict get $f nets] also {}]
    }
    # Extracted MOS units grouped by the same key, in the order met.
    set known {w l ng m as ad ps pd pre_layout}
    set groups [dict create]
    set kept {}
    set nunits 0
    foreach dev [dict get $ext devices] {
        set f [::noble::lvs::device_form $dev]
        if {![regexp $mos_models [dict get $f model]]} {
            lappend kept [dict get $dev line]
            continue
        }
        foreach k [dict keys [dict get $f params]] {
            if {$k ni $known} { error "noble: extracted device [dict get $dev name] of $name gives $k=[dict get $f params $k], which the merge of its drawn units does not know" }
        }
        dict lappend groups [_unit_key $f] $f
        incr nunits
    }
    dict for {key d} $schkey {
        if {![dict exists $groups $key]} {
            lassign [dict get $d nets] sd sg ss sb
            error "noble: the extraction of $name has no device for [dict get $d name] ([lindex $key 0] L=[lindex $key 1] between $sd and $ss, gate $sg, bulk $sb): its nets must carry their schematic names in the layout"
        }
    }
    set out {}
    set nsch 0
    dict for {key units} $groups {
        if {[dict exists $schkey $key]} {
            set dname [dict get $schkey $key name]
            set nets [dict get $schkey $key nets]
            incr nsch
            if {[llength [dict get $schkey $key also]]} {
                lappend out "* [join [dict get $schkey $key also] {, }]: in parallel with $dname in the schematic (same model, L and nets), their units in its line"
            }
        } else {
            set dname [dict get [lindex $units 0] name]
            set nets [dict get [lindex $units 0] nets]
            if {[string tolower $dname] in $schnames} {
                error "noble: extracted device $dname of $name matches no schematic device and has a schematic device's name"
            }
        }
        lappend out [_merged $dname $nets [lindex $key 0] $units]
    }
    foreach line $kept {
        if {[string tolower [lindex $line 0]] in $schnames} {
            error "noble: extracted device [lindex $line 0] of $name is not a MOS unit and has a schematic device's name"
        }
        lappend out $line
    }
    set t "* $name: its extracted netlist named after the schematic: $nunits drawn MOS units in [dict size $groups] devices\n"
    append t "* ($nsch of them the schematic's, W summed over each one's units), [llength $kept] lines kept as extracted (MIMs, parasitic caps)\n"
    append t ".subckt $name [join [dict get $ext pins] { }]\n"
    append t [join $out \n]\n
    append t ".ends $name\n"
    return $t
}

# One device line NAME on NETS {d g s b} of MODEL for the parallel UNITS (device forms), see
# named_after.
proc ::noble::bench::_merged {dname nets model units} {
    set sd [lindex $nets 0]
    set w 0.0
    set ng 0.0
    set geo [dict create as 0.0 ad 0.0 ps 0.0 pd 0.0]
    set ngeo 0
    foreach f $units {
        set p [dict get $f params]
        foreach k {w l} { if {![dict exists $p $k]} { error "noble: extracted unit [dict get $f name] of $dname has no $k" } }
        set m [expr {[dict exists $p m] ? [::noble::lvs::spice_number [dict get $p m]] : 1.0}]
        set w [expr {$w + $m * [::noble::lvs::spice_number [dict get $p w]]}]
        set ng [expr {$ng + $m * ([dict exists $p ng] ? [::noble::lvs::spice_number [dict get $p ng]] : 1.0)}]
        set has [lmap k {as ad ps pd} {dict exists $p $k}]
        if {$has eq {1 1 1 1}} {
            incr ngeo
            # a unit drawn with drain and source the other way round
            set flip [expr {![string equal -nocase [lindex [dict get $f nets] 0] $sd]}]
            foreach {k kf} {as ad ad as ps pd pd ps} {
                set to [expr {$flip ? $kf : $k}]
                dict set geo $to [expr {[dict get $geo $to] + $m * [::noble::lvs::spice_number [dict get $p $k]]}]
            }
        } elseif {$has ne {0 0 0 0}} {
            error "noble: extracted unit [dict get $f name] of $dname gives only some of as, ad, ps, pd"
        }
    }
    if {$ngeo && $ngeo != [llength $units]} { error "noble: the units of $dname give as, ad, ps, pd on some units only" }
    set pl [lsort -unique [lmap f $units {expr {[dict exists $f params pre_layout] ? [dict get $f params pre_layout] : "-"}}]]
    if {[llength $pl] != 1} { error "noble: the units of $dname give pre_layout differently ([join $pl {, }]; - is none)" }
    set line "$dname [join $nets { }] $model w=[format %.6g $w] l=[dict get [lindex $units 0] params l] ng=[format %.0f $ng] m=1"
    if {$ngeo} { foreach k {as ad ps pd} { append line " $k=[format %.6g [dict get $geo $k]]" } }
    if {$pl ne "-"} { append line " pre_layout=$pl" }
    return $line
}

# The key that matches an extracted unit to its schematic device: {model L {drain source} gate
# bulk}, nets in lower case, drain and source sorted.
proc ::noble::bench::_unit_key {f} {
    lassign [string tolower [dict get $f nets]] d g s b
    if {![dict exists $f params l]} { error "noble: device [dict get $f name] has no l" }
    return [list [dict get $f model] [format %.6g [::noble::lvs::spice_number [dict get $f params l]]] [lsort [list $d $s]] $g $b]
}

# Netlist every bench of ANALYSES and make it ready for VIEW: returns a dict analysis -> deck
# text (still with the schematic's literal seed). Checks the subcircuit's pin order (the block's
# in every bench; the extraction's against the declared order of the block, or of the sub-block
# in a declared view). In a declared view every bench must hold the same schematic subcircuit
# of the sub-block (the one the extracted units are named after); the named-after netlist is
# written beside the bench netlists (build/BLOCK/VIEW/netlist/SUB.spice) and each deck includes it.
proc ::noble::bench::decks {block view analyses pins} {
    set sub [::noble::spec::view_sub [spec $block] $view]
    set dir [::noble::env::fresh_dir [::noble::env::build $block $view netlist]]
    if {$view eq "post"} {
        set ext [extracted $block]
        set exttext [::noble::env::slurp $ext]
        check_pins [subckt_pins $exttext $block] $pins "extracted netlist $ext"
        set dutsub [subckt_text $exttext $block]
    } elseif {$sub ne ""} {
        set sx [sub_extracted $sub]
        set schsub ""
        set named [file join $dir $sub.spice]
    }
    set out [dict create]
    foreach a $analyses {
        set nl [::noble::xschem::netlist [schematic $block $a] $dir]
        set text [::noble::env::slurp $nl]
        check_pins [subckt_pins $text $block] $pins "netlist of ${block}_tb-$a"
        if {$view eq "pre"} {
            set blocksub [subckt_text $text $block]
        } elseif {$view eq "post"} {
            set text [replace_subckt $text $block $ext]
            set blocksub $dutsub
        } else {
            set s [subckt_text $text $sub]
            if {$schsub eq ""} {
                set schsub $s
                ::noble::env::spit $named [named_after [dict get $sx subtext] $schsub $sub]
            } elseif {$s ne $schsub} {
                error "noble: the netlist of ${block}_tb-$a holds another schematic of $sub than the benches before it"
            }
            set text [replace_subckt $text $sub $named $view]
            set blocksub [subckt_text $text $block]
        }
        set text [apply_probes $text $block $blocksub]
        set text [apply_breaks $text $block $blocksub]
        dict set out $a $text
    }
    return $out
}

# Parse the figures of one run, write them into its folder, return them as a dict.
proc ::noble::bench::run_figures {dir output required} {
    if {[catch {::noble::spice::figures $output $required} figs]} {
        error "noble: run $dir: $figs"
    }
    set t ""
    foreach name $required { append t "$name [dict get $figs $name]\n" }
    ::noble::env::spit [file join $dir figures.txt] $t
    return $figs
}

# The reason a run is left out by CI's short form of VIEW, whose list for the bench (or, with
# WHAT sets, for the Monte Carlo) is KEEP: the pairs (or sets) it runs, or none.
proc ::noble::bench::ci_reason {view keep {what pairs}} {
    set form [expr {$view eq "pre" ? "CI's short form" : "CI's short form of view $view"}]
    if {![llength $keep]} { return "$form leaves it out (`noble-settle bench` without --ci runs it)" }
    return "$form runs it at [join $keep {, }] only"
}

# The whole step. Returns a dict: runs (list of {analysis label seed dir figures set}: label is
# the corner, or for a Monte Carlo run mc-SEED (one-set form), SET-SEED or SET-nom (sets form)),
# rows (the collected "corner figure value" rows), file (the collected figures file), mc
# (statistics). FORM short or long: the time steps (tb_steps) and, in the sets form, the seed
# list. MC_ONLY: the Monte Carlo benches alone (with the one-set form, the corner benches still
# run at the nominal corner, whose figures its offset prediction needs). BENCHES: only these
# corner benches (analysis names; all when empty; the Monte Carlo runs as MC says). CI: CI's
# short form of VIEW (::noble::spec::ci_pairs): the benches it names run at its pairs only, and
# the Monte Carlo sets its mc_sets names only; each run so left out is listed in notrun.txt
# beside the figures (the spec check prints its rows NOT RUN).
proc ::noble::bench::run {block view {corners {}} {mc 1} {form short} {mc_only 0} {benches {}} {ci 0}} {
    set spec [spec $block]
    lassign [analyses $spec] corner_benches mc_benches required
    if {$form ni {short long}} { error "noble: form must be short or long, not $form" }
    if {[llength $benches]} {
        foreach b $benches {
            if {$b ni $corner_benches} { error "noble: $block has no corner bench $b (has: $corner_benches)" }
        }
        set corner_benches [lmap b $corner_benches {expr {$b in $benches ? $b : [continue]}}]
    }
    if {$mc_only && (!$mc || ![llength $mc_benches])} { error "noble: $block: --mc-only, and no Monte Carlo to run" }
    if {$mc_only && [llength $corners]} { error "noble: --mc-only runs no corners; drop --corners" }
    if {![llength $mc_benches]} { set mc 0 }
    set sets [expr {$mc && [::noble::spec::mc_has_sets $spec]}]
    set pins [dict get $spec pins]
    set all [dict get $spec corners]
    if {$mc_only} {
        set corners {}
    } elseif {![llength $corners]} {
        set corners [dict keys $all]
    }
    set uniq {}
    foreach c $corners { if {$c ni $uniq} { lappend uniq $c } }
    set corners $uniq
    foreach c $corners {
        if {![dict exists $all $c]} { error "noble: corner $c is not in the spec of $block (has: [dict keys $all])" }
    }
    set collected [::noble::env::build $block $view figures.txt]
    set failedf [::noble::env::build $block $view failed.txt]
    set notrunf [::noble::env::build $block $view notrun.txt]
    file delete -force $collected $failedf $notrunf
    set analyses {}
    if {!$mc_only || !$sets} { lappend analyses {*}$corner_benches }
    if {$mc} { lappend analyses {*}$mc_benches }
    set decks [decks $block $view $analyses $pins]

    # Run list: {analysis label seed mos cap set}. The one-set form's offset cross-check needs
    # the static loop gain of the tau bench at the nominal corner: the corner benches run there
    # even when that corner was not asked for (no rows then).
    set runcorners $corners
    if {$mc && !$sets} {
        set nom [nominal_corner $spec]
        if {$nom ni $runcorners} { lappend runcorners $nom }
    }
    set plan {}
    set notrun {}
    set cipairs [expr {$ci ? [::noble::spec::ci_pairs $spec $view] : {}}]
    foreach a $corner_benches {
        foreach c $runcorners {
            if {[dict exists $cipairs $a] && $c ni [dict get $cipairs $a]} {
                lappend notrun [list $a $c [ci_reason $view [dict get $cipairs $a]]]
                continue
            }
            lappend plan [list $a $c "" [dict get $all $c mos] [dict get $all $c cap] ""]
        }
    }
    # CI's short form may leave Monte Carlo sets out (mc_sets): each mc bench of such a set is
    # listed in notrun.txt under the set's name (the one-set form's: mc).
    if {$mc && [dict exists $cipairs mc_sets]} {
        set keep [dict get $cipairs mc_sets]
        foreach set [::noble::spec::mc_set_names $spec] {
            if {$set in $keep} continue
            foreach a $mc_benches { lappend notrun [list $a $set [ci_reason $view $keep sets]] }
        }
        if {!$sets && "mc" ni $keep} { set mc 0 }
    }
    if {$mc && !$sets} {
        set m [dict get $spec mc]
        foreach a $mc_benches {
            lappend plan [list $a $nom "" [dict get $all $nom mos] [dict get $all $nom cap] ""]
            foreach s [dict get $m seeds] {
                lappend plan [list $a mc-$s $s [dict get $m mos] [dict get $m cap] ""]
            }
        }
    } elseif {$mc} {
        set seeds [::noble::spec::mc_seeds $spec $form]
        dict for {set def} [dict get $spec mc sets] {
            if {[dict exists $cipairs mc_sets] && $set ni [dict get $cipairs mc_sets]} continue
            set nom [dict get $def nominal]
            foreach a $mc_benches {
                lappend plan [list $a $set-nom "" [dict get $all $nom mos] [dict get $all $nom cap] $set]
                foreach s $seeds {
                    lappend plan [list $a $set-$s $s [dict get $def mos] [dict get $def cap] $set]
                }
            }
        }
    }
    set runs {}
    set jobs {}
    foreach p $plan {
        lassign $p a c seed mos cap set
        set dir [::noble::env::fresh_dir [::noble::env::build $block $view $c ${block}_tb-$a]]
        set text [dict get $decks $a]
        if {$seed ne ""} { set text [set_seed $text $seed] }
        set cname $c
        if {$set ne "" && $seed eq ""} { set cname "[dict get $spec mc sets $set nominal] (nominal of $set)" }
        ::noble::env::spit [file join $dir ${block}_tb-$a.spice] $text
        ::noble::env::spit [file join $dir corner.lib] [corner_lib $cname $mos $cap $form]
        lappend jobs [list $dir ${block}_tb-$a.spice]
        lappend runs [list $a $c $seed $dir $set]
    }
    # A run that fails (ngspice's error, or a figure missing from its output) leaves the
    # others' figures standing: it is listed in failed.txt beside the collected figures, the
    # rows it would have fed are missing (so the spec check cannot pass), and the step ends
    # in an error once everything is written.
    set results [::noble::spice::run_many $jobs "" 1]
    set done {}
    set failed {}
    foreach r $runs res $results {
        lassign $r a c seed dir set
        set why [dict get $res failed]
        if {$why eq "" && [catch {run_figures $dir [dict get $res output] [dict get $required $a]} f]} { set why $f }
        if {$why ne ""} {
            lappend failed [list $a $c [string map {\n " "} $why]]
            continue
        }
        lappend done [list $a $c $seed $dir $f $set]
    }
    if {$sets} {
        set rows [rows $done $corners 0 $corner_benches $required]
        set srows [set_rows $spec $done $mc_benches $required $form]
        dict set rows rows [concat [dict get $rows rows] [dict get $srows rows]]
        dict set rows mc [dict get $srows mc]
    } else {
        set rows [rows $done $corners $mc $corner_benches $required]
    }
    set t "# figures of $block, view $view, $form form: corner figure value (noble-settle bench)\n"
    if {[llength $failed]} { append t "# [llength $failed] of [llength $runs] runs failed: their figures are missing (failed.txt)\n" }
    foreach row [dict get $rows rows] { append t [join $row " "]\n }
    ::noble::env::spit $collected $t
    if {[llength $failed]} {
        set ft "# runs of noble-settle bench $block --view $view that ended without their figures: analysis label reason\n"
        foreach f $failed { append ft [join $f " "]\n }
        ::noble::env::spit $failedf $ft
    }
    if {[llength $notrun]} {
        set ft "# runs that noble-settle bench $block --view $view --ci left out (CI's short form): analysis label reason\n"
        foreach f $notrun { append ft [join $f " "]\n }
        ::noble::env::spit $notrunf $ft
    }
    return [dict create runs $done rows [dict get $rows rows] mc [dict get $rows mc] file $collected failed $failed notrun $notrun]
}

# Rows and statistics of a sets-form Monte Carlo (see ::noble::spec::load). Every set writes
# (corner column: the set's name)
#   mc_long         0 for the short form's seeds, 1 for seeds_long
#   offset_nom      vos_out of the nominal (mismatch-free) run; vos_op_nom, cm_nom likewise
#   offset_inj      inj = offset_nom - vos_op_nom: the step that the switches' charge adds in
#                   the amplification phase when nothing is mismatched
# then one group a run, in seed order:
#   offset_seed     the run's seed
#   offset          vos_out of the run
#   offset_pred     vos_op + inj: the output offset this topology predicts from the same draw's
#                   operating point (in the sampling phase the outputs sit at the OTA's offset,
#                   in unity gain through S2; C2 holds no charge then, so the amplification phase
#                   passes that offset to the output unamplified, and adds only the switches'
#                   charge step)
#   and every other figure of the Monte Carlo benches by its name (cm_out, vos_op, ...)
# and last the statistics of the offsets: offset_mean, offset_sigma (n - 1), offset_3sigma,
# offset_m3s (|mean| + 3 sigma), offset_sigma_lo and offset_sigma_hi (the 95 % interval of
# sigma from chi-square with n - 1 degrees of freedom), offset_pred_err (the largest
# |offset - offset_pred|), cm_worst (cm_out of the greatest magnitude) and cm_worst_seed.
# Returns {rows ROWS mc {SET {mean sigma sigma_lo sigma_hi three_sigma mean_3sigma n inj
# cm_worst cm_worst_seed pred_err form} ...}}.
proc ::noble::bench::set_rows {spec done mc_benches required form} {
    set rows {}
    set stats [dict create]
    set need {vos_out cm_out vos_op}
    set have {}
    foreach a $mc_benches { lappend have {*}[dict get $required $a] }
    foreach f $need {
        if {$f ni $have} { error "noble: the Monte Carlo benches must print $need (they print: $have)" }
    }
    dict for {set def} [dict get $spec mc sets] {
        # The figures of each run of the set: label -> merged dict over the mc benches.
        set byrun [dict create]
        set seeds {}
        foreach d $done {
            lassign $d a c seed dir f s
            if {$s ne $set} continue
            if {$seed ne "" && $seed ni $seeds} { lappend seeds $seed }
            dict set byrun $c [dict merge [expr {[dict exists $byrun $c] ? [dict get $byrun $c] : {}}] $f]
        }
        # A failed run leaves its label out of BYRUN, or a figure short: the set's rows keep the
        # runs that ended; its statistics need them all.
        set need_all [concat {*}[lmap a $mc_benches {dict get $required $a}]]
        set whole {}
        dict for {k f} $byrun {
            set ok 1
            foreach n $need_all { if {![dict exists $f $n]} { set ok 0 } }
            if {$ok} { lappend whole $k }
        }
        if {"$set-nom" ni $whole} continue
        set fn [dict get $byrun $set-nom]
        set inj [expr {[dict get $fn vos_out] - [dict get $fn vos_op]}]
        lappend rows [list $set mc_long [expr {$form eq "long" ? 1 : 0}]] \
            [list $set offset_nom [dict get $fn vos_out]] [list $set vos_op_nom [dict get $fn vos_op]] \
            [list $set cm_nom [dict get $fn cm_out]] [list $set offset_inj $inj]
        set offs {}
        set cms {}
        set errs {}
        set ran {}
        foreach s $seeds {
            if {"$set-$s" ni $whole} continue
            lappend ran $s
            set f [dict get $byrun $set-$s]
            set o [dict get $f vos_out]
            set p [expr {[dict get $f vos_op] + $inj}]
            lappend offs $o
            lappend cms [dict get $f cm_out]
            lappend errs [expr {abs($o - $p)}]
            lappend rows [list $set offset_seed $s] [list $set offset $o] [list $set offset_pred $p]
            dict for {k v} $f {
                if {$k ne "vos_out"} { lappend rows [list $set $k $v] }
            }
        }
        if {[llength $ran] != [llength [::noble::spec::mc_seeds $spec $form]]} continue
        set st [dict merge [mc_stats $offs $errs $cms $ran] [dict create inj $inj form $form]]
        dict set stats $set $st
        lappend rows [list $set offset_mean [dict get $st mean]] [list $set offset_sigma [dict get $st sigma]] \
            [list $set offset_3sigma [dict get $st three_sigma]] [list $set offset_m3s [dict get $st mean_3sigma]] \
            [list $set offset_sigma_lo [dict get $st sigma_lo]] [list $set offset_sigma_hi [dict get $st sigma_hi]] \
            [list $set offset_pred_err [dict get $st pred_err]] \
            [list $set cm_worst [dict get $st cm_worst]] [list $set cm_worst_seed [dict get $st cm_worst_seed]]
    }
    return [dict create rows $rows mc $stats]
}

# Statistics of one Monte Carlo set from its runs (lists in run order): OFFS the offsets, ERRS
# each run's |offset - offset_pred|, CMS the common modes, SEEDS the seeds. Returns a dict: n,
# mean, sigma (n - 1), sigma_lo, sigma_hi (95 % interval), three_sigma, mean_3sigma, cm_worst
# (the greatest magnitude, with its sign) and cm_worst_seed, pred_err (the largest error) and
# pred_err_seed. The one place both the collected rows and the summary take them from.
proc ::noble::bench::mc_stats {offs errs cms seeds} {
    set n [llength $offs]
    set sig [::noble::pick::sigma $offs]
    lassign [::noble::stats::sigma_interval $sig $n] lo hi
    set cw [::noble::pick::worst_magnitude $cms]
    set ew [::noble::pick::greatest $errs]
    return [dict create n $n mean [::noble::pick::mean $offs] sigma $sig sigma_lo $lo sigma_hi $hi \
        three_sigma [expr {3.0 * $sig}] mean_3sigma [::noble::pick::mean_3sigma $offs] \
        cm_worst $cw cm_worst_seed [lindex $seeds [lsearch -exact $cms $cw]] \
        pred_err $ew pred_err_seed [lindex $seeds [lsearch -exact $errs $ew]]]
}

# Figures of one run: dict for analysis A at corner C (seed "" for corner runs).
proc ::noble::bench::_figs {done a c} {
    foreach d $done {
        if {[lindex $d 0] eq $a && [lindex $d 1] eq $c} { return [lindex $d 4] }
    }
    error "noble: no run of $a at $c"
}

# 1 when DONE holds a run of analysis A at label C (a failed run is not in DONE).
proc ::noble::bench::_has {done a c} {
    foreach d $done {
        if {[lindex $d 0] eq $a && [lindex $d 1] eq $c} { return 1 }
    }
    return 0
}

# Offset predicted for one mismatch draw, from "Exercise 2" (the unity-gain sampler with an
# op-amp of gain A and input offset Vos): at the end of phase 1 the output sits at
# vsamp = A/(A+1) Vos (A, Vos from the DC run of the same draw); phase 2 divides that by
# (A+1), giving Vo = A/(A+1)^2 Vos. Here the division uses 1 + T0, T0 = 10^(t0_tran/20) the
# static loop gain that the settled transient of the nominal run shows (its gain error is
# 1/(1 + T0)): the capacitance between X and VOUT (M2's gate-drain capacitance and, after
# extraction, the wiring between the two nets) adds Cxv/C_H to the 1/A of the exercise's ideal
# op-amp, and with A alone the spread over the draws came out half the measured one.
# INJ is the step that charge injection and clock feedthrough add, from the mismatch-free run:
#   offset_pred = inj + vsamp_pred / (1 + T0),  inj = offset_nom - vsamp_pred_nom / (1 + T0).
proc ::noble::bench::vsamp_pred {a vos} {
    return [expr {$a / ($a + 1.0) * $vos}]
}

proc ::noble::bench::offset_pred {vsamp t0 inj} {
    return [expr {$vsamp / (1.0 + $t0) + $inj}]
}

# The collected rows {corner figure value} and the Monte Carlo statistics.
proc ::noble::bench::rows {done corners mc corner_benches required} {
    set rows {}
    foreach c $corners {
        set all [dict create]
        foreach a $corner_benches {
            # A failed run gives no rows: its figures are missing.
            if {![_has $done $a $c]} continue
            set f [_figs $done $a $c]
            foreach name [dict get $required $a] {
                lappend rows [list $c $name [dict get $f $name]]
                dict set all $name [dict get $f $name]
            }
        }
        # The block supply current a row judges: the worse (greater) of the two measurements.
        if {[dict exists $all idd_op] && [dict exists $all idd_avg]} {
            lappend rows [list $c idd [::noble::pick::worst [list [dict get $all idd_op] [dict get $all idd_avg]] max]]
        }
    }
    set stats {}
    # The one-set Monte Carlo needs its nominal corner's mc, vos and tau runs and the mc and
    # vos runs of every seed: when one failed, none of its rows is written (its rows are
    # missing).
    if {$mc} {
        set nom ""
        foreach d $done { if {[lindex $d 0] eq "mc" && [lindex $d 2] eq ""} { set nom [lindex $d 1] } }
        set whole [expr {$nom ne "" && [_has $done vos $nom] && [_has $done tau $nom]}]
        foreach d $done {
            lassign $d a c seed
            if {$a eq "mc" && $seed ne "" && ![_has $done vos $c]} { set whole 0 }
        }
        if {!$whole} { set mc 0 }
    }
    if {$mc} {
        set fm [_figs $done mc $nom]
        set fv [_figs $done vos $nom]
        set t0 [expr {10.0 ** ([dict get [_figs $done tau $nom] t0_tran] / 20.0)}]
        set vpn [vsamp_pred [dict get $fv a_ol] [dict get $fv vos]]
        set inj [expr {[dict get $fm offset] - $vpn / (1.0 + $t0)}]
        lappend rows [list $nom offset_nom [dict get $fm offset]] [list $nom vsamp_nom [dict get $fm vsamp_op]] \
            [list $nom vos_nom [dict get $fv vos]] [list $nom a_ol_nom [dict get $fv a_ol]] \
            [list $nom vsamp_pred_nom $vpn] [list $nom offset_inj $inj] [list $nom offset_t0 $t0]
        set offs {}
        foreach d $done {
            lassign $d a c seed
            if {$a ne "mc" || $seed eq ""} continue
            set f [lindex $d 4]
            set v [_figs $done vos $c]
            set vp [vsamp_pred [dict get $v a_ol] [dict get $v vos]]
            lappend offs [dict get $f offset]
            lappend rows [list mc offset [dict get $f offset]] [list mc offset_seed $seed] \
                [list mc offset_pred [offset_pred $vp $t0 $inj]] \
                [list mc vsamp_op [dict get $f vsamp_op]] [list mc vsamp_pred $vp]
        }
        set stats [dict create mean [::noble::pick::mean $offs] sigma [::noble::pick::sigma $offs] \
            mean_3sigma [::noble::pick::mean_3sigma $offs] n [llength $offs]]
        lappend rows [list mc offset_mean [dict get $stats mean]] [list mc offset_sigma [dict get $stats sigma]] \
            [list mc offset_m3s [dict get $stats mean_3sigma]]
    }
    return [dict create rows $rows mc $stats]
}

# noble-settle bench BLOCK --view pre|post|VIEW ?--corners tt,ss,ff? ?--benches gain,noise? ?--no-mc? ?--mc-only? ?--long? ?--ci?
#   --view     pre (the schematic), post (the block's extraction) or a view the block's spec
#              declares (`view NAME {sub SUB}`: the block with SUB's extraction)
#   --long     the long form: 10000 time steps a clock period (short: 2500) and, when the spec
#              has them, the Monte Carlo's seeds_long
#   --benches  only these corner benches; the collected figures then hold their rows only
#   --mc-only  the Monte Carlo benches alone; the collected figures then hold their rows only
#   --ci       CI's short form: the benches the spec's `ci` (a declared view's own, when it has
#              one) names run at its pairs only, the Monte Carlo sets its mc_sets names only
#              (notrun.txt lists the runs left out; the check prints their rows NOT RUN)
proc ::noble::cli::bench {args} {
    set usage "usage: noble-settle bench BLOCK --view pre|post|VIEW ?--corners tt,ss,ff? ?--benches gain,noise? ?--no-mc? ?--mc-only? ?--long? ?--ci?"
    if {![llength $args]} { error $usage }
    set block [lindex $args 0]
    set view ""
    set corners {}
    set mc 1
    set mc_only 0
    set form short
    set benches {}
    set ci 0
    for {set i 1} {$i < [llength $args]} {incr i} {
        switch -- [lindex $args $i] {
            --view    { set view [lindex $args [incr i]] }
            --corners { set corners [split [lindex $args [incr i]] ,] }
            --benches { set benches [split [lindex $args [incr i]] ,] }
            --no-mc   { set mc 0 }
            --mc-only { set mc_only 1 }
            --long    { set form long }
            --ci      { set ci 1 }
            default   { error "unknown option [lindex $args $i]\n$usage" }
        }
    }
    if {$view eq ""} { error $usage }
    # pre, post or a view the spec declares (an error names the spec's views)
    ::noble::spec::view_sub [::noble::bench::spec $block] $view
    if {$mc_only && !$mc} { error "--mc-only and --no-mc exclude each other\n$usage" }
    if {$mc_only && [llength $benches]} { error "--mc-only runs no corner benches; drop --benches\n$usage" }
    if {$ci && $form eq "long"} { error "--ci is CI's short form; drop --long\n$usage" }
    set res [::noble::bench::run $block $view $corners $mc $form $mc_only $benches $ci]
    set spec [::noble::bench::spec $block]
    set failed [dict get $res failed]
    set sets {}
    if {[::noble::spec::mc_has_sets $spec] && [dict size [dict get $res mc]]} { set sets [dict keys [dict get $res mc]] }
    foreach row [dict get $res rows] {
        if {[lindex $row 0] eq "mc" && [lindex $row 1] ni {offset_mean offset_sigma offset_m3s}} continue
        if {[lindex $row 0] in $sets} continue
        puts [format "%-6s %-12s %s" {*}$row]
    }
    if {[llength $sets]} {
        foreach line [::noble::bench::mc_summary $spec [dict get $res rows]] { puts $line }
    }
    puts "figures: [dict get $res file]"
    if {[llength [dict get $res notrun]]} {
        puts "CI's short form left out [llength [dict get $res notrun]] runs (notrun.txt beside the figures): [join [lsort -unique [lmap n [dict get $res notrun] {lindex $n 0}]] {, }] at [join [lsort -unique [lmap n [dict get $res notrun] {lindex $n 1}]] {, }]"
    }
    if {[llength $failed]} {
        set lines [lmap f $failed {join $f " "}]
        error "[llength $failed] runs ended without their figures (the others' figures are in [dict get $res file]; the failed runs in failed.txt beside it):\n[join $lines \n]"
    }
}

# Lines that sum up each Monte Carlo set of a sets-form spec from the collected rows (the
# bench's output and the report): runs and form, the offset's mean, sigma with its 95 %
# interval, 3 sigma and |mean| + 3 sigma, the worst common-mode error with the run (seed)
# that gave it, and the offset prediction's largest miss. None for the one-set form.
proc ::noble::bench::mc_summary {spec rows} {
    if {![::noble::spec::mc_has_sets $spec]} { return {} }
    set out {}
    dict for {set def} [dict get $spec mc sets] {
        if {[catch {
            set v [::noble::spec::values $rows $set offset]
            set errs [lmap o $v p [::noble::spec::values $rows $set offset_pred] {expr {abs($o - $p)}}]
            set st [mc_stats $v $errs [::noble::spec::values $rows $set cm_out] [::noble::spec::values $rows $set offset_seed]]
            set long [::noble::spec::value $rows $set mc_long]
        } msg]} {
            lappend out "Monte Carlo $set: no figures ($msg)"
            continue
        }
        dict with st {}
        lappend out [format "Monte Carlo %s (%d runs, %s form; %s with %s, nominal %s): offset mean %s, sigma %s (95 %% interval %s .. %s), 3 sigma %s, |mean| + 3 sigma %s; worst cm %s at seed %s (run %s-%s); offset against offset_pred: largest miss %s at seed %s" \
            $set $n [expr {$long ? "long" : "short"}] [dict get $def mos] [dict get $def cap] [dict get $def nominal] \
            [_mv $mean] [_mv $sigma] [_mv $sigma_lo] [_mv $sigma_hi] [_mv $three_sigma] [_mv $mean_3sigma] \
            [_mv $cm_worst] $cm_worst_seed $set $cm_worst_seed [_mv $pred_err] $pred_err_seed]
    }
    return $out
}

# A voltage in mV with four significant digits.
proc ::noble::bench::_mv {v} { return "[format %.4g [expr {$v * 1e3}]] mV" }
