# The ring-and-dummy check of a block's layout: the guard rings and matched groups that the
# block's spec declares (rings, ring_contact_gap, matched, centroid_grid; their form in
# ::noble::spec::layout_rules) judged on the GDS by lib/noble/rings.py, run with the Python
# that has the klayout module (::noble::env::python). The script extracts the MOS devices and
# nets itself and checks each ring (found on its net, closed, contacted all along with Metal1
# over the contacts, holding what it must) and each matched group (equal units, rows with a
# dummy at both ends tied off, centroids within the grid, the 2-D or row form); its header
# gives every rule. DRC and LVS judge none of it: a tie-ring side removed with its contacts
# passed both on the spine's layout.
#   ::noble::rings::check GDS TOP SPEC ?WORKDIR?  -> dict {pass 0|1 reasons LIST report TEXT}
#   noble-settle rings BLOCK ?--gds G? ?--top T? ?--outdir D?
#       writes build/BLOCK/rings/report.txt (or D/report.txt) and fails on any reason.
# The check has run only when the script printed its last line "verdict pass" or
# "verdict FAIL N" with as many reasons; a missing layout, spec keys that do not parse, a
# script that could not read the layout or stopped early is an error, never a pass. A layer
# the checks need with nothing drawn on it, and a matched device with no unit, are reasons.
namespace eval ::noble::rings {
    variable timeout 300
}

# The check file rings.py reads (its header gives the form), from the validated spec keys.
proc ::noble::rings::check_lines {rules} {
    set t "# written by ::noble::rings::check_lines from the block's spec\n"
    if {[dict get $rules contact_gap] ne ""} { append t "contact_gap [dict get $rules contact_gap]\n" }
    if {[dict get $rules centroid_grid] ne ""} { append t "centroid_grid [dict get $rules centroid_grid]\n" }
    dict for {name r} [dict get $rules rings] {
        append t "ring $name tie [dict get $r tie] net [dict get $r net] others [dict get $r others]" \
            " holds [join [dict get $r holds] { }]\n"
    }
    dict for {name g} [dict get $rules matched] {
        append t "group $name tie [dict get $g tie] form [dict get $g form]\n"
        dict for {dev sel} [dict get $g devices] {
            append t "device $name $dev [join $sel { }]\n"
        }
    }
    return $t
}

# Run the check on GDS (top cell TOP) against SPEC (a spec dict as ::noble::spec::load
# returns it, or any dict with its keys rings, ring_contact_gap, matched, centroid_grid).
# WORKDIR keeps the check file (without it, a temp folder under the build folder, removed
# after the run).
proc ::noble::rings::check {gds top spec {workdir ""}} {
    variable timeout
    set rules [::noble::spec::layout_rules $spec]
    if {![file exists $gds]} { error "noble: layout $gds not found" }
    set py [::noble::env::python]
    set to [::noble::env::need timeout]
    set script [file join $::noble::libdir rings.py]
    if {![file exists $script]} { error "noble: the ring-and-dummy script $script is missing" }
    set temp [expr {$workdir eq ""}]
    if {$temp} { set workdir [::noble::env::build tmp rings-[pid]] }
    file mkdir $workdir
    set cf [file join $workdir checks.txt]
    ::noble::env::spit $cf [check_lines $rules]
    set rc [catch {exec $to $timeout $py $script [file normalize $gds] $top $cf </dev/null 2>@1} out opts]
    if {$temp} { file delete -force $workdir }
    if {$rc} {
        set code [dict get $opts -errorcode]
        set st [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        if {[regexp -line {^error (.*)$} $out -> why]} { error "noble: the ring-and-dummy check could not run: $why" }
        if {$st == 124} { error "noble: the ring-and-dummy check timed out after $timeout s" }
        error "noble: the ring-and-dummy check failed to run (exit $st):\n[string range $out end-2000 end]"
    }
    return [parse $out]
}

# The script's output -> {pass 0|1 reasons LIST report TEXT}. An error unless the last line
# is the verdict and agrees with the reasons printed.
proc ::noble::rings::parse {out} {
    set lines [split [string trimright $out] \n]
    set last [lindex $lines end]
    set reasons {}
    foreach l $lines {
        if {[regexp {^reason: (.*)$} $l -> r]} { lappend reasons $r }
    }
    if {$last eq "verdict pass"} {
        if {[llength $reasons]} { error "noble: the ring-and-dummy check says pass with [llength $reasons] reasons" }
        set ok 1
    } elseif {[regexp {^verdict FAIL (\d+)$} $last -> n]} {
        if {$n != [llength $reasons] || $n == 0} {
            error "noble: the ring-and-dummy check says FAIL $n and printed [llength $reasons] reasons"
        }
        set ok 0
    } else {
        error "noble: the ring-and-dummy check ended without its verdict line:\n[string range $out end-2000 end]"
    }
    return [dict create pass $ok reasons $reasons report "[string trimright $out]\n"]
}

# The check of BLOCK: layout build/BLOCK/layout/BLOCK.gds (or GDS), top cell BLOCK (or TOP),
# the block's spec; the report in build/BLOCK/rings/report.txt (or DIR). Returns the check's
# dict with the report's path (file).
proc ::noble::rings::block {block {gds ""} {top ""} {dir ""}} {
    if {$gds eq ""} { set gds [::noble::env::build $block layout $block.gds] }
    if {$top eq ""} { set top $block }
    if {$dir eq ""} { set dir [::noble::env::build $block rings] }
    set sf [::noble::spec::file_of $block]
    set spec [::noble::spec::load $sf]
    file mkdir $dir
    file delete -force [file join $dir report.txt] [file join $dir checks.txt]
    set j [check $gds $top $spec $dir]
    set head "# noble-settle rings $block: the spec's rings and matched groups ([string map [list [::noble::env::root]/ {}] $sf])\n"
    set f [::noble::env::spit [file join $dir report.txt] "$head[dict get $j report]"]
    dict set j file $f
    return $j
}

# noble-settle rings BLOCK ?--gds FILE? ?--top CELL? ?--outdir DIR?
proc ::noble::cli::rings {args} {
    set usage "usage: noble-settle rings BLOCK ?--gds FILE? ?--top CELL? ?--outdir DIR?"
    if {![llength $args] || [llength $args] % 2 != 1} { error $usage }
    set block [lindex $args 0]
    set o [dict create --gds "" --top "" --outdir ""]
    foreach {k v} [lrange $args 1 end] {
        if {![dict exists $o $k]} { error "noble-settle rings: unknown option $k\n$usage" }
        dict set o $k $v
    }
    set j [::noble::rings::block $block [dict get $o --gds] [dict get $o --top] [dict get $o --outdir]]
    puts -nonewline [::noble::env::slurp [dict get $j file]]
    if {![dict get $j pass]} {
        set r [dict get $j reasons]
        set n [llength $r]
        error "the ring-and-dummy check of $block fails ($n reason[expr {$n == 1 ? {} : {s}}]; [dict get $j file]):\n  [join $r "\n  "]"
    }
    return
}
