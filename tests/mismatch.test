# The kit's mismatch parameters (lib/noble/mismatch.tcl) and the drain-current sigma of one
# device against hand values.
source [file join [file dirname [info script]] common.tcl]

test mismatch-kit "the kit's thick-oxide parameters are read from its own file" -body {
    set p [::noble::mismatch::params]
    list [dict get $p nmos avt] [dict get $p nmos au] [dict get $p nmos sw] [dict get $p nmos sl] \
         [dict get $p pmos avt] [dict get $p pmos au] [dict get $p pmos sw] [dict get $p pmos sl]
} -result {0.007 0.005 3e-9 3e-9 0.0045 0.004 3e-9 3e-9}

test mismatch-case "a made-up file in the kit's form" -body {
    set p [::noble::mismatch::params [case_path mismatch good.lib]]
    list [dict get $p nmos avt] [dict get $p nmos sl] [dict get $p pmos au] [dict get $p pmos sw]
} -result {0.01 5e-9 0.001 2e-9}

test mismatch-bad "a parameter missing, given twice or not a number, and a missing file, are errors" -body {
    list [catch {::noble::mismatch::params [case_path mismatch missing.lib]} e1] [string match *pmos_dl_mm*0\ times* $e1] \
         [catch {::noble::mismatch::params [case_path mismatch twice.lib]} e2] [string match *2\ times* $e2] \
         [catch {::noble::mismatch::params [case_path mismatch garbled.lib]} e3] [string match *not\ a\ number* $e3] \
         [catch {::noble::mismatch::params [case_path mismatch nofile.lib]} e4] [string match *not\ found* $e4]
} -result {1 1 1 1 1 1 1 1}

set ::p {avt 0.007 au 0.005 sw 3e-9 sl 3e-9}
test mismatch-area "threshold term alone: gm/ID 10, W L = 4 um^2: 10 x 7 mV / 2 = 3.5 %" -body {
    ::noble::mismatch::di_rel {avt 0.007 au 0 sw 0 sl 0} 4e-6 1e-6 10 0
} -match float -result {0.035 rel 1e-12}

test mismatch-length "length term alone: dlnI/dL -2e7 /m times 3 nm = 6 %, whatever the width" -body {
    set a [::noble::mismatch::di_rel {avt 0 au 0 sw 0 sl 3e-9} 1e-6 0.45e-6 28 -2e7]
    set b [::noble::mismatch::di_rel {avt 0 au 0 sw 0 sl 3e-9} 100e-6 0.45e-6 28 -2e7]
    list [::noble::match::close $a 0.06 1e-12 0] [::noble::match::close $b 0.06 1e-12 0]
} -result {1 1}

test mismatch-sum "the four terms add in power: W 2 um, L 2 um, gm/ID 10, dlnI/dL 1e6" -body {
    # area 4 um^2: vt 3.5 mV -> 3.5 %; u 0.5 %/2 = 0.25 %; L 1e6 x 3e-9 = 0.3 %; W 3e-9/2e-6 = 0.15 %
    # sqrt(1.225e-3 + 6.25e-6 + 9e-6 + 2.25e-6) = sqrt(1.2425e-3) = 0.0352491
    ::noble::mismatch::di_rel $::p 2e-6 2e-6 10 1e6
} -match float -result {0.0352491 rel 1e-5}

test mismatch-order "a larger device has the smaller sigma, in both orders of the call" -body {
    set a [::noble::mismatch::di_rel $::p 10e-6 1e-6 20 -1e6]
    set b [::noble::mismatch::di_rel $::p 40e-6 1e-6 20 -1e6]
    list [expr {$b < $a}] [expr {[::noble::pick::least [list $a $b]] == $b}] [expr {[::noble::pick::least [list $b $a]] == $b}]
} -result {1 1 1}

test mismatch-refuses "a zero width, a negative length and a non-number are errors" -body {
    list [catch {::noble::mismatch::di_rel $::p 0 1e-6 10 0}] [catch {::noble::mismatch::di_rel $::p 1e-6 -1e-6 10 0}] \
         [catch {::noble::mismatch::di_rel $::p 1e-6 1e-6 x 0}]
} -result {1 1 1}

cleanupTests
