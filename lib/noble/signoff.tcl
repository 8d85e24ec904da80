# Sign-off of a block: layout, DRC, LVS, the ring-and-dummy check (a block whose spec declares
# its rings), extraction, the benches on the extracted netlist, and the verdict table over
# the views. Every step runs that can (a step whose input is
# missing fails on its own); the summary names each step's outcome, and any failed step
# or missed row makes the whole sign-off an error.
namespace eval ::noble::signoff {}

proc ::noble::signoff::steps {block} {
    set s [list \
        layout  [list ::noble::cli::layout $block] \
        drc     [list ::noble::cli::drc $block] \
        lvs     [list ::noble::cli::lvs $block]]
    # the ring-and-dummy check, for a block whose spec declares its rings; the benches on the
    # extracted netlist, for a block with a view post (the OTA fcota has none: its extraction
    # is benched inside the amplifier, `noble-settle bench amp4 --view ota`)
    set spec {}
    catch {::noble::spec::load [::noble::spec::file_of $block]} spec
    if {[dict exists $spec rings]} {
        lappend s rings [list ::noble::cli::rings $block]
    }
    lappend s extract [list ::noble::cli::extract $block]
    if {![dict exists $spec views] || "post" in [dict get $spec views]} {
        lappend s bench-post [list ::noble::cli::bench $block --view post]
    }
    lappend s check [list ::noble::cli::check $block]
    return $s
}

proc ::noble::signoff::run {block} {
    set summary {}
    set failed {}
    foreach {name cmd} [steps $block] {
        puts "== signoff $block: $name"
        if {[info commands [lindex $cmd 0]] eq ""} {
            set res "FAIL: step not built ([lindex $cmd 0] missing)"
        } elseif {[catch {uplevel #0 $cmd} msg]} {
            set res "FAIL: [lindex [split $msg \n] 0]"
        } else {
            set res ok
        }
        if {$res ne "ok"} { lappend failed $name }
        lappend summary [format "%-11s %s" $name $res]
    }
    set text "signoff of $block\n[join $summary \n]\n"
    ::noble::env::spit [::noble::env::build $block signoff.txt] $text
    puts $text
    return $failed
}

# `noble-settle signoff BLOCK`
proc ::noble::cli::signoff {args} {
    if {[llength $args] != 1} { error "usage: noble-settle signoff BLOCK" }
    set failed [::noble::signoff::run [lindex $args 0]]
    if {[llength $failed]} { error "signoff of [lindex $args 0] failed in: [join $failed {, }]" }
}

# `noble-settle report BLOCK --run TEXT`: gather the short reports of the last build of BLOCK
# (sizing, verdict, sign-off steps, DRC, LVS, extraction) into blocks/BLOCK/reports/, under a
# header that names the run that made them (TEXT) and the commit. A missing report is an error.
# BLOCK `tables` gathers the tables' agreement report of the short grid into reports/.
proc ::noble::cli::report {args} {
    if {[llength $args] != 3 || [lindex $args 1] ne "--run"} { error "usage: noble-settle report BLOCK --run TEXT" }
    lassign $args block - run
    # The commit of the checkout whose build folder holds the reports (the build's parent
    # folder when it is a checkout, else this project).
    set src [file dirname [::noble::env::build]]
    if {[catch {exec git -C $src rev-parse --short HEAD} commit]} {
        set commit [exec git -C [::noble::env::root] rev-parse --short HEAD]
    }
    set commit [string trim $commit]
    # The Monte Carlo sets of the pre-layout run, printed (and written into the report below).
    if {$block ne "tables" && [::noble::spec::mc_has_sets [::noble::spec::load [::noble::spec::file_of $block]]]} {
        set spec [::noble::spec::load [::noble::spec::file_of $block]]
        set f [::noble::env::build $block pre figures.txt]
        if {![file exists $f]} { error "noble: figures $f not found (run the flow first)" }
        foreach line [::noble::bench::mc_summary $spec [::noble::spec::read_figures $f]] { puts $line }
    }
    lassign [::noble::signoff::report_parts $block] dir parts
    set dir [file join [::noble::env::root] {*}$dir]
    file mkdir $dir
    set head "Made by $run, at commit $commit; gathered by `noble-settle report $block`.\n"
    foreach {name title files} $parts {
        set t "# $title\n\n$head\n"
        foreach f $files {
            set p [::noble::env::build {*}[split $f /]]
            if {![file exists $p]} { error "noble: report $p not found (run the flow first)" }
            set body [::noble::env::slurp $p]
            # No machine paths in committed reports.
            set body [string map [list [::noble::env::build]/ build/ [::noble::env::root]/ {}] $body]
            if {[string match *.md $f]} {
                append t [regsub {^# [^\n]*\n} $body {}]\n
            } else {
                append t "## [join [lrange [split $f /] 1 end] /]\n\n```\n[string trimright $body]\n```\n\n"
            }
        }
        if {$name in {signoff.md verdict.md}} { append t [::noble::signoff::figure_tables $block] }
        ::noble::env::spit [file join $dir $name] $t
        puts "report: [file join [string map [list [::noble::env::root]/ {}] $dir] $name]"
    }
}

# Where the reports of BLOCK go (folder below the project, as a list) and what they gather:
# {name title sources ...}, the sources relative to the build folder.
proc ::noble::signoff::report_parts {block} {
    if {$block eq "tables"} {
        return [list reports [list tables-agreement.md "gm/ID tables: agreement with independent .op decks" {tables/short/agree/report.md}]]
    }
    set spec [::noble::spec::load [::noble::spec::file_of $block]]
    if {"post" ni [dict get $spec views]} {
        # A block without a layout yet: its sizing (a block sized by a request of its own) and
        # the pre-layout verdict.
        set parts {}
        if {[file exists [file join [::noble::env::root] requests $block.req]]} {
            lappend parts sizing.md "$block: sizing" [list $block/size/report.md]
        }
        if {[dict exists $spec rings]} {
            # laid out on its own (fcota): the verdict with the layout's rows, and the layout's
            # reports
            lappend parts verdict.md "$block: verdict (the layout's rows in view layout)" [list $block/verdict.txt]
            lappend parts layout.md "$block: layout (area, DRC, LVS, the ring-and-dummy check, extraction)" \
                [lmap f {layout/layout.txt drc/drc.txt lvs/lvs.txt rings/report.txt extract/extract.txt} {string cat $block/ $f}]
        } else {
            lappend parts verdict.md "$block: pre-layout verdict (no layout yet)" [list $block/verdict.txt]
        }
        return [list [list blocks $block reports] $parts]
    }
    set parts [list sizing.md "$block: sizing" [list $block/size/report.md] \
        signoff.md "$block: signoff" [lmap f {signoff.txt drc/drc.txt lvs/lvs.txt extract/extract.txt verdict.txt} {string cat $block/ $f}]]
    return [list [list blocks $block reports] $parts]
}

# The measured figures of each view as one table (figure by corner; a declared view that waits
# for its sub-block's extraction says so), the Monte Carlo as
# mean, sigma and |mean| + 3 sigma of the offset (one-set form), or per set the mean, sigma
# with its 95 % interval, 3 sigma, |mean| + 3 sigma, the worst common-mode error and the run
# that gave it (sets form: ::noble::bench::mc_summary).
proc ::noble::signoff::figure_tables {block} {
    set spec [::noble::spec::load [::noble::spec::file_of $block]]
    set corners [dict keys [dict get $spec corners]]
    set sets [::noble::spec::mc_set_names $spec]
    set t ""
    foreach view [dict get $spec views] {
        set nb [::noble::spec::view_not_built $spec $view]
        if {$nb ne ""} {
            append t "## measured figures, $view\n\nNot built: $nb.\n\n"
            continue
        }
        set f [::noble::env::build $block $view figures.txt]
        if {![file exists $f]} { error "noble: figures $f not found (run the flow first)" }
        set figs [::noble::spec::read_figures $f]
        set names {}
        foreach r $figs { if {[lindex $r 0] ne "mc" && [lindex $r 0] ni $sets && [lindex $r 1] ni $names} { lappend names [lindex $r 1] } }
        append t "## measured figures, $view\n\n| figure | [join $corners { | }] |\n|---|[string repeat ---| [llength $corners]]\n"
        foreach n $names {
            set row {}
            foreach c $corners {
                if {[catch {::noble::spec::value $figs $c $n} v]} { set v - } else { set v [format %.4g $v] }
                lappend row $v
            }
            append t "| $n | [join $row { | }] |\n"
        }
        if {[::noble::spec::mc_has_sets $spec]} {
            append t "\n"
            foreach line [::noble::bench::mc_summary $spec $figs] { append t "$line\n\n" }
        } elseif {[dict exists $spec mc]} {
            set off [::noble::spec::values $figs mc offset]
            append t "\nMonte Carlo ([llength $off] seeds): offset mean [format %.4g [::noble::pick::mean $off]] V, "
            append t "sigma [format %.4g [::noble::pick::sigma $off]] V, |mean| + 3 sigma [format %.4g [::noble::pick::mean_3sigma $off]] V\n\n"
        } else {
            append t "\n"
        }
    }
    return $t
}
