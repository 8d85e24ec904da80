# Running ngspice: one run folder per run, the kit's .spiceinit copied beside each deck with
# one thread per run, PDK set to this project's kit, and a pool that runs several decks at
# once, limited by a count of workers (the pool also runs other command lines, such as the
# table builder's one-table workers). A run that exits non-zero, prints an error line or
# leaves no output is an error, never an empty result.
namespace eval ::noble::spice {}

# Make a run folder ready: the kit's .spiceinit, plus one thread per ngspice run.
proc ::noble::spice::prepare {dir} {
    ::noble::env::setup
    file mkdir $dir
    set init [::noble::env::slurp [::noble::env::kit_dir libs.tech ngspice .spiceinit]]
    append init "\n* noble-settle: one thread per ngspice run\nset num_threads=1\n"
    ::noble::env::spit [file join $dir .spiceinit] $init
    return $dir
}

# Lines of ngspice output that mean the run went wrong even when it exits 0.
proc ::noble::spice::error_lines {text} {
    set bad {}
    foreach line [split $text \n] {
        # \y is a word boundary in Tcl's regular expressions (\b would be a backspace).
        if {[regexp -nocase {^\s*(error|fatal)\y|simulation\(s\) aborted|doAnalyses:|no such vector|unknown subckt|could not find|singular matrix|timestep too small} $line]} {
            lappend bad [string trim $line]
        }
    }
    return $bad
}

# The command line of one run: ngspice in batch mode on DECK inside DIR.
proc ::noble::spice::cmdline {dir deck} {
    set ng [::noble::env::need ngspice]
    return [list sh -c {cd "$1" && exec "$2" -b "$3" </dev/null 2>&1} sh $dir $ng $deck]
}

# Run one deck in DIR (prepared first). Returns ngspice's output; an error when it fails.
proc ::noble::spice::run {dir deck} {
    set res [run_many [list [list $dir $deck]] 1]
    return [dict get [lindex $res 0] output]
}

# Run a list of {dir deck} pairs with at most JOBS at once (default: the worker count).
# Returns a list of dicts {dir deck rc output failed}, in the order given; FAILED is "" for a
# run that went right, else why it did not (exit status and its first error lines). Any
# failed run makes the whole call an error (after all have ended), naming each failed
# folder, unless KEEP is 1: then the caller judges each run's FAILED.
proc ::noble::spice::run_many {runs {jobs ""} {keep 0}} {
    ::noble::env::setup
    set cmds {}
    foreach r $runs {
        lassign $r dir deck
        prepare $dir
        lappend cmds [cmdline $dir $deck]
    }
    set res [pool $cmds $jobs]
    set results {}
    set failed {}
    foreach r $runs pr $res {
        lassign $r dir deck
        lassign $pr rc out
        set bad [error_lines $out]
        set why ""
        if {$rc != 0 || [llength $bad] || [string trim $out] eq ""} {
            set why "rc=$rc [lrange $bad 0 2]"
            if {[string trim $out] eq ""} { append why " (no output)" }
            lappend failed "$dir ($deck): $why"
        }
        ::noble::env::spit [file join $dir ngspice.log] $out
        lappend results [dict create dir $dir deck $deck rc $rc output $out failed $why]
    }
    if {[llength $failed] && !$keep} {
        error "noble: ngspice failed in [llength $failed] of [llength $runs] runs:\n[join $failed \n]"
    }
    return $results
}

# Run a list of command lines (each a list, stdout and stderr together) with at most JOBS
# at once (default: the worker count). Returns a list of {rc output}, in the order given;
# the caller judges them.
proc ::noble::spice::pool {cmds {jobs ""}} {
    if {$jobs eq ""} { set jobs [::noble::env::jobs] }
    variable pool
    set id [incr pool(seq)]
    set pool($id,queue) {}
    set i 0
    foreach c $cmds {
        lappend pool($id,queue) [list $i $c]
        set pool($id,out,$i) ""
        incr i
    }
    set pool($id,running) 0
    set pool($id,left) $i
    while {$pool($id,running) < $jobs && [llength $pool($id,queue)]} { _start $id }
    while {$pool($id,left) > 0} { vwait ::noble::spice::pool($id,left) }
    set results {}
    for {set k 0} {$k < $i} {incr k} {
        lappend results [list $pool($id,rc,$k) $pool($id,out,$k)]
    }
    array unset pool $id,*
    return $results
}

proc ::noble::spice::_start {id} {
    variable pool
    set pool($id,queue) [lassign $pool($id,queue) job]
    lassign $job k cmd
    set ch [open |[concat $cmd [list 2>@1]] r]
    fconfigure $ch -blocking 0 -translation auto
    incr pool($id,running)
    fileevent $ch readable [list ::noble::spice::_read $id $k $ch]
}

proc ::noble::spice::_read {id k ch} {
    variable pool
    append pool($id,out,$k) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} msg opts]} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} { set rc [lindex $code 2] } else { set rc 1 }
    }
    set pool($id,rc,$k) $rc
    incr pool($id,running) -1
    if {[llength $pool($id,queue)]} { _start $id }
    incr pool($id,left) -1
}

# Values that a deck prints as "noble: NAME VALUE" lines (from echo in a .control block).
# Returns a dict NAME -> VALUE. Every such line must parse and every value must be a
# number; a missing name from REQUIRED is an error.
proc ::noble::spice::figures {text {required {}}} {
    set d [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*noble:\s*(.*)$} $line -> rest]} continue
        set rest [string trim $rest]
        if {![regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s+(\S+)$} $rest -> name value]} {
            error "noble: unparsed figure line: $line"
        }
        if {![string is double -strict $value] || [string tolower $value] in {nan -nan inf -inf}} {
            error "noble: figure $name is not a number: $value"
        }
        dict set d $name $value
    }
    foreach name $required {
        if {![dict exists $d $name]} { error "noble: figure $name missing from the run's output" }
    }
    return $d
}
