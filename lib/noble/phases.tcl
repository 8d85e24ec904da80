# The structural check of a block's switches: every switch is driven by the clock phase its
# topology names. A block's spec file names its switches and its clock nets:
#   clocks   {PHI1 PHI1B ...}            the nets that carry clock phases
#   switches {NAME {between {A B} nmos PHASE ?pmos PHASE?} ...}
# The devices of switch NAME are the MOS devices whose channel joins nets A and B (drain and
# source, either way round). The switch is met when it has at least one device of each type
# it names, every nmos one has its gate on the nmos phase and every pmos one on the pmos phase,
# and no device of a type it does not name joins A and B. Besides the named switches, every
# MOS device whose gate is on a clock net must belong to one of them ("unlisted": a switch
# the topology does not name, or a named one moved onto other nets).
#
# The netlist is read with its hierarchy: an instance of a subcircuit defined in the same
# netlist is expanded in place, its internal nets named INSTANCE.NET (lower case instance, as
# ngspice names them), its pins on the instance's nets. A sub-block with a spec file of its
# own (the amplifier's OTA) brings its switches along: they are checked at the instance, its
# pin nets mapped onto the parent's nets. Net names compare without case, as ngspice does. A
# flat netlist (an extraction) has no instances: there the block's own spec must name every
# switch, a sub-block's included, by the nets the extraction gives them (the amplifier has no
# layout yet; the spine has no sub-block).
#
# Pre-layout the netlist is xschem's LVS netlist of the block's schematic; post-layout the
# extracted netlist (flat: its nets carry the layout's labels); in a view with a sub-block's
# extraction (the amplifier around its extracted OTA), the schematic's netlist with the
# sub-block's extracted subcircuit in place of its own. Each switch is one row of
# the verdict (row switch_phases, its name in the corner column): pass, FAIL (a wrong gate,
# a missing or foreign device) or MISSING (no netlist, or one that does not parse).
namespace eval ::noble::phases {
    # MOS models and their type.
    variable mos {^sg13_(hv|lv)_(nmos|pmos)$}
}

# The switches and clocks of a spec (empty lists when it names none). An error when a switch
# is malformed: it needs between with two nets and a phase for nmos, pmos or both, each a
# clock net of the spec.
proc ::noble::phases::of_spec {spec} {
    set sw [expr {[dict exists $spec switches] ? [dict get $spec switches] : {}}]
    set clocks [expr {[dict exists $spec clocks] ? [dict get $spec clocks] : {}}]
    set path [expr {[dict exists $spec file] ? [dict get $spec file] : "spec"}]
    if {[catch {dict size $sw}]} { error "noble: $path: switches must be NAME {between {A B} nmos PHASE pmos PHASE} pairs" }
    if {[dict size $sw] && ![llength $clocks]} { error "noble: $path: switches without clocks" }
    dict for {name s} $sw {
        if {[catch {dict size $s}]} { error "noble: $path: switch $name is not key/value pairs" }
        foreach k [dict keys $s] {
            if {$k ni {between nmos pmos}} { error "noble: $path: switch $name: unknown key '$k'" }
        }
        if {![dict exists $s between] || [llength [dict get $s between]] != 2} {
            error "noble: $path: switch $name needs between {A B}"
        }
        if {![dict exists $s nmos] && ![dict exists $s pmos]} { error "noble: $path: switch $name names no nmos or pmos phase" }
        foreach t {nmos pmos} {
            if {[dict exists $s $t] && [lsearch -exact -nocase $clocks [dict get $s $t]] < 0} {
                error "noble: $path: switch $name: $t phase [dict get $s $t] is not one of the clocks ($clocks)"
            }
        }
    }
    return [list $sw $clocks]
}

# The MOS devices of subcircuit NAME of a parsed netlist (::noble::lvs::parse_netlist), with
# every instance of a subcircuit of the same netlist expanded. NETMAP maps the subcircuit's
# pins (lower case) to the caller's nets; PREFIX names its internal nets. Returns a list of
# {name type d g s b}, names and nets in lower case, and collects the expanded instances in
# the variable INSTS of the caller ({path block-name netmap}).
proc ::noble::phases::flatten {parsed name {prefix ""} {netmap {}} {instsVar ""}} {
    variable mos
    if {$instsVar ne ""} { upvar 1 $instsVar insts }
    set subs [dict create]
    foreach n [dict get $parsed order] { dict set subs [string tolower $n] $n }
    set key [string tolower $name]
    if {![dict exists $subs $key]} { error "noble: no .subckt $name in the netlist" }
    set sub [dict get $parsed subckts [dict get $subs $key]]
    set net [list apply {{prefix netmap n} {
        set n [string tolower $n]
        if {[dict exists $netmap $n]} { return [dict get $netmap $n] }
        if {$n in {0 gnd}} { return $n }
        return "$prefix$n"
    }} $prefix $netmap]
    set out {}
    foreach dev [dict get $sub devices] {
        set pos [dict get $dev pos]
        set model [string tolower [lindex $pos end]]
        set dname [string tolower [dict get $dev name]]
        if {[dict get $dev kind] in {M X} && [llength $pos] == 5 && [regexp $mos $model -> - type]} {
            lassign [lmap n [lrange $pos 0 3] {{*}$net $n}] d g s b
            lappend out [list "$prefix$dname" $type $d $g $s $b]
            continue
        }
        if {[dict get $dev kind] eq "X" && [dict exists $subs $model]} {
            set child [dict get $parsed subckts [dict get $subs $model]]
            set pins [dict get $child pins]
            set nets [lrange $pos 0 end-1]
            if {[llength $pins] != [llength $nets]} {
                error "noble: instance [dict get $dev name] of $model has [llength $nets] nets, the subcircuit [llength $pins] pins"
            }
            set map [dict create]
            foreach p $pins n $nets { dict set map [string tolower $p] [{*}$net $n] }
            lappend insts [list "$prefix$dname" [dict get $subs $model] $map]
            lappend out {*}[flatten $parsed $model "$prefix$dname." $map insts]
        }
    }
    return $out
}

# Judge the switches SW (dict NAME -> {between nmos pmos}, nets as in the block) over the flat
# device list DEVS; NET maps a block net to the flat netlist's name. Returns {rows used}: one
# dict a switch {name verdict value limit note} and the names of the devices that belong to
# some switch.
proc ::noble::phases::judge {sw devs net} {
    set rows {}
    set used {}
    dict for {name s} $sw {
        lassign [lmap n [dict get $s between] {{*}$net $n}] a b
        set want [dict create]
        foreach t {nmos pmos} { if {[dict exists $s $t]} { dict set want $t [{*}$net [dict get $s $t]] } }
        set limit {}
        foreach t {nmos pmos} { if {[dict exists $s $t]} { lappend limit "$t [dict get $s $t]" } }
        set limit [join $limit ", "]
        set got {}
        set bad {}
        set seen [dict create]
        foreach dv $devs {
            lassign $dv dn type d g src
            if {!(($d eq $a && $src eq $b) || ($d eq $b && $src eq $a))} continue
            lappend used $dn
            lappend got "$dn $type gate $g"
            dict set seen $type 1
            if {![dict exists $want $type]} {
                lappend bad "$dn is a $type between [dict get $s between], which the topology does not name"
            } elseif {$g ne [dict get $want $type]} {
                lappend bad "$dn ($type) has its gate on $g, the topology names [dict get $want $type]"
            }
        }
        dict for {t -} $want {
            if {![dict exists $seen $t]} { lappend bad "no $t device between [dict get $s between]" }
        }
        lappend rows [dict create name $name verdict [expr {[llength $bad] ? "FAIL" : "pass"}] \
            value [expr {[llength $got] ? [join $got ", "] : "none"}] limit $limit note [join $bad "; "]]
    }
    return [list $rows $used]
}

# The rows of the check on a netlist text: {name verdict value limit note} a switch of the
# block, of each sub-block instance (named INSTANCE/SWITCH), and one row "unlisted" for the
# devices gated by a clock that belong to no switch. An error when the netlist does not
# parse or lacks the block's subcircuit.
proc ::noble::phases::rows {spec text} {
    lassign [of_spec $spec] sw clocks
    set block [dict get $spec block]
    set parsed [::noble::lvs::parse_netlist $text]
    set insts {}
    set devs [flatten $parsed $block "" {} insts]
    set same [list apply {n {string tolower $n}}]
    lassign [judge $sw $devs $same] rows used
    foreach in $insts {
        lassign $in path sub map
        set f [::noble::spec::file_of $sub]
        if {![file exists $f]} continue
        lassign [of_spec [::noble::spec::load $f]] ssw -
        if {![dict size $ssw]} continue
        set net [list apply {{path map n} {
            set n [string tolower $n]
            if {[dict exists $map $n]} { return [dict get $map $n] }
            return "$path.$n"
        }} $path $map]
        lassign [judge $ssw $devs $net] r u
        foreach x $r { dict set x name "$path/[dict get $x name]"; lappend rows $x }
        lappend used {*}$u
    }
    set cl [lmap c $clocks {string tolower $c}]
    set stray {}
    foreach dv $devs {
        lassign $dv dn type d g
        if {$g in $cl && $dn ni $used} { lappend stray "$dn ($type, gate $g, between $d and [lindex $dv 4])" }
    }
    lappend rows [dict create name unlisted verdict [expr {[llength $stray] ? "FAIL" : "pass"}] \
        value [expr {[llength $stray] ? [join $stray ", "] : "none"}] limit "every clock-gated device in a named switch" \
        note [expr {[llength $stray] ? "gated by a clock and in no switch of the topology" : ""}]]
    return $rows
}

# The words of the check's row in the unmet list.
proc ::noble::phases::text {} {
    return "every switch driven by the clock phase its topology names, and no other device gated by a clock (the structural check of the netlist: the schematic's before layout, the extracted one after)"
}

# The netlist the check reads for VIEW of BLOCK: pre, xschem's LVS netlist of the block's
# schematic (written under build/BLOCK/pre/structure/); post, the extracted netlist; a declared
# view (`view NAME {sub SUB}` in the spec), the schematic's LVS netlist with the sub-block's
# subcircuit replaced by its extracted one (flat: the sub-block's switches are then read on the
# nets its layout labels), written under build/BLOCK/VIEW/structure/.
proc ::noble::phases::netlist {block view} {
    set sch [file join [::noble::env::root] blocks $block $block.sch]
    switch -- $view {
        pre {
            if {![file exists $sch]} { error "noble: schematic $sch not found" }
            return [::noble::xschem::netlist $sch [::noble::env::fresh_dir [::noble::env::build $block pre structure]] 1]
        }
        post { return [::noble::bench::extracted $block] }
    }
    set sub [::noble::spec::view_sub [::noble::spec::load [::noble::spec::file_of $block]] $view]
    if {![file exists $sch]} { error "noble: schematic $sch not found" }
    set dir [::noble::env::fresh_dir [::noble::env::build $block $view structure]]
    set text [::noble::env::slurp [::noble::xschem::netlist $sch $dir 1]]
    set ext [::noble::bench::sub_extracted $sub]
    set lines [split $text \n]
    lassign [::noble::bench::subckt_raw_span $lines $sub] a b
    set text [join [lreplace $lines $a $b {*}[split [string trimright [dict get $ext subtext] \n] \n]] \n]
    return [::noble::env::spit [file join $dir $block.$view.spice] $text]
}

# Verdict rows (the spec check's form) of the switch check of SPEC in VIEW, from the netlist
# at PATH (or, with FAILED, the reason why it could not be made: every row is then MISSING, or
# NOT BUILT with VERDICT "NOT BUILT" for a view that waits for an extraction). None when the
# spec and its sub-blocks name no switch.
proc ::noble::phases::verdict {spec view path {failed ""} {verdict MISSING}} {
    lassign [of_spec $spec] sw clocks
    if {![llength $clocks]} { return {} }
    set out {}
    set base [dict create row switch_phases view $view figure gate kind phase]
    if {$failed eq "" && [catch {rows $spec [::noble::env::slurp $path]} rows]} { set failed $rows }
    if {$failed ne ""} {
        foreach name [concat [dict keys $sw] unlisted] {
            set note [expr {$verdict eq "MISSING" ? "no netlist to read: $failed" : $failed}]
            lappend out [dict merge $base [dict create corner $name value "" limit "" verdict $verdict note $note]]
        }
        return $out
    }
    foreach r $rows {
        lappend out [dict merge $base [dict create corner [dict get $r name] value [dict get $r value] \
            limit [dict get $r limit] verdict [dict get $r verdict] note [dict get $r note]]]
    }
    return $out
}
