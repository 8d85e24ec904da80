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

cleanupTests
