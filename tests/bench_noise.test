# The noise bench's output read as the runner reads it (::noble::spice::figures with the
# figures amp4.spec names for amp4_tb-noise): a real run's output parses; a figure missing, a
# value that is not a number, and an ngspice error line (the transient's "timestep too small")
# fail, never give a figure.
source [file join [file dirname [info script]] common.tcl]

set amp [::noble::spec::load [file join $::root_dir blocks amp4 amp4.spec]]
set want [dict get $amp benches noise]
set out [::noble::env::slurp [case_path bench amp4_tb-noise.out]]

test bench-noise-parse "a real run's output gives every figure the spec names for the noise bench" -body {
    set f [::noble::spice::figures $out $want]
    list [llength [dict keys $f]] [llength $want] [dict get $f noise_n] [expr {[dict get $f noise_ac] > 0}] \
         [llength [::noble::spice::error_lines $out]]
} -result {21 21 31 1 0}

test bench-noise-missing "the line of noise_ac removed: an error naming it" -body {
    set t [regsub -line {^noble: noise_ac .*$} $out {}]
    list [catch {::noble::spice::figures $t $want} e] [string match *noise_ac* $e]
} -result {1 1}

test bench-noise-garbled "tr1 not a number, or cut short: an error" -body {
    set a [regsub -line {^(noble: tr1) .*$} $out {\1 nan}]
    set b [regsub -line {^(noble: tr1) .*$} $out {\1}]
    list [catch {::noble::spice::figures $a $want}] [catch {::noble::spice::figures $b $want}]
} -result {1 1}

test bench-noise-timestep "a transient that stopped on 'timestep too small' is a failed run" -body {
    llength [::noble::spice::error_lines "$out\ndoAnalyses: TRAN:  Timestep too small; time = 3.57e-05, timestep = 1.25e-20: trouble with node xdut.xp\n"]
} -result 1

test bench-noise-empty "no output at all: every figure missing" -body {
    catch {::noble::spice::figures "" $want}
} -result 1


# The transient noise generators under a fixed seed. ngspice's trrandom (Gaussian) follows
# `setseed N` and `reset`: the same deck gives the same waveform in two processes, another seed
# another one. ngspice 45's trnoise does not: its Gaussian pool is filled at start-up from a
# seed of its own (the process id), which setseed does not reach; two processes differ. The
# noise bench uses trrandom for that reason; this case shows the behaviour it rests on, and
# fails when a new ngspice changes it.
proc rng_run {name source seed} {
    set dir [file join [::noble::env::build tests rng] $name]
    file delete -force $dir
    file mkdir $dir
    ::noble::env::spit [file join $dir r.spice] "* generator under a fixed seed\nInz 0 nz dc 0 $source\nRnz nz 0 1\n.control\nsetseed $seed\nreset\ntran 1n 2u\nlet m = mean(v(nz)^2)\necho noble: m \$&m\n.endc\n.end\n"
    return [dict get [::noble::spice::figures [::noble::spice::run $dir r.spice] m] m]
}
test bench-noise-seed-trrandom "trrandom: one seed, two processes, the same waveform; another seed, another waveform" -body {
    set a [rng_run a {trrandom(2 1n 0 1 0)} 7]
    set b [rng_run b {trrandom(2 1n 0 1 0)} 7]
    set c [rng_run c {trrandom(2 1n 0 1 0)} 8]
    list [expr {$a == $b}] [expr {$a != $c}]
} -result {1 1}
test bench-noise-seed-trnoise "trnoise (ngspice 45): one seed, two processes, two different waveforms" -body {
    set a [rng_run d {trnoise(1 1n 0 0)} 7]
    set b [rng_run e {trnoise(1 1n 0 0)} 7]
    expr {$a != $b}
} -result 1

cleanupTests
