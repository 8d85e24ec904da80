source [file join [file dirname [info script]] common.tcl]

# The Makefile: `make signoff BLOCK=X` (and `make check`) build what they need first through
# Make prerequisites: the tables, the sizing, the pre-layout benches. A dry run (make -n) with
# the step files moved to paths that do not exist lists every step in order.
proc dry {args} {
    set gone [file join [makeDirectory makedry] none]
    return [exec make -n -C $::root_dir {*}$args \
        TABLES_DONE=$gone/tables PREDICTED=$gone/predicted.txt FIGURES_PRE=$gone/figures.txt 2>@1]
}
proc order {out words} {
    set at {}
    foreach w $words { lappend at [string first $w $out] }
    set ok [expr {[lindex $at 0] >= 0}]
    for {set i 1} {$i < [llength $at]} {incr i} {
        if {[lindex $at $i] <= [lindex $at [expr {$i - 1}]]} { set ok 0 }
    }
    return $ok
}
foreach block {spine amp4} {
    test make-signoff-$block "make signoff BLOCK=$block on a fresh build: tables, sizing, pre-layout benches, then the sign-off" -body {
        order [dry signoff BLOCK=$block] [list "tables --grid short" "size requests/$block.req" "bench $block --view pre" "signoff $block"]
    } -cleanup { removeDirectory makedry } -result 1
    test make-check-$block "make check BLOCK=$block builds the pre-layout figures first" -body {
        order [dry check BLOCK=$block] [list "tables --grid short" "size requests/$block.req" "bench $block --view pre" "check $block"]
    } -cleanup { removeDirectory makedry } -result 1
}
test make-default "the default request of make is the amplifier's; the spine keeps its own" -body {
    set out [dry all]
    list [string match "*size requests/amp4.req*" $out] [file exists [file join $::root_dir requests spine.req]]
} -cleanup { removeDirectory makedry } -result {1 1}
test make-all-once "make on a fresh build runs the tables, the sizing and the benches once each, in order" -body {
    set out [dry all]
    list [order $out {"tables --grid short" "size requests/amp4.req" "bench amp4 --view pre"}] \
         [regexp -all {noble-settle tables --grid} $out] [regexp -all {noble-settle size } $out] [regexp -all {noble-settle bench } $out]
} -cleanup { removeDirectory makedry } -result {1 1 1 1}
test make-help "make help lists every target with its text" -body {
    set out [exec make -s -C $::root_dir help]
    set miss {}
    foreach t {tables size bench check signoff unmet test agree mc-long} {
        if {![regexp -line "^\\s+$t\\s" $out]} { lappend miss $t }
    }
    set miss
} -result {}
test make-mc-long "make mc-long runs the Monte Carlo alone in its long form (seeds_long), after the sizing" -body {
    set out [dry mc-long]
    list [order $out {"size requests/amp4.req" "bench amp4 --view pre --long --mc-only"}] [regexp -all {noble-settle bench } $out]
} -cleanup { removeDirectory makedry } -result {1 1}
test make-bench-view "make bench runs view pre; VIEW=ota the amplifier around the extracted OTA; make extract BLOCK=fcota the OTA's extraction" -body {
    list [regexp -line {bench amp4 --view pre$} [dry bench]] [regexp -line {bench amp4 --view ota$} [dry bench VIEW=ota]] \
         [regexp -line {extract fcota$} [dry extract BLOCK=fcota]]
} -cleanup { removeDirectory makedry } -result {1 1 1}
cleanupTests
