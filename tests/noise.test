# The noise model of the gain-of-4 amplifier (lib/noble/noise.tcl) against hand values: each
# phase circuit in a limit where the integral has a closed form. kT at 300.15 K = 4.14405e-21 J.
source [file join [file dirname [info script]] common.tcl]

proc noise_p {args} {
    return [dict merge [dict create c1 2e-12 c2 0.5e-12 cp 0 co1 1e-12 co2 1e-12 gm 4e-4 go 0 \
        r1 1e3 r2 1e3 r3 1e3 s_io 0 t 300.15] $args]
}
set ::kT [expr {1.380649e-23 * 300.15}]

test noise-c-1 {complex solve of a 2x2 system} -body {
    # (1+j) x + 2 y = 3 + j ; x - j y = 1 - j  ->  x = 1, y = 1
    lassign [::noble::noise::csolve {{{1 1} {2 0}} {{1 0} {0 -1}}} {{3 1} {1 -1}}] x y
    list {*}[lmap v [concat $x $y] {format %.9f $v}]
} -result {1.000000000 0.000000000 1.000000000 0.000000000}

test noise-c-many {two right-hand sides, one elimination: each solution as a single solve gives it} -body {
    set y {{{1 1} {2 0}} {{1 0} {0 -1}}}
    lassign [::noble::noise::csolve_many $y {{{3 1} {1 -1}} {{2 0} {0 1}}}] a b
    list [lmap v [concat {*}$a] {format %.9f $v}] \
         [expr {[lmap v [concat {*}$b] {format %.9f $v}] eq [lmap v [concat {*}[::noble::noise::csolve $y {{2 0} {0 1}}]] {format %.9f $v}]}]
} -result {{1.000000000 0.000000000 1.000000000 0.000000000} 1}

test noise-c-2 {a singular matrix is an error} -body {
    ::noble::noise::csolve {{{1 0} {2 0}} {{2 0} {4 0}}} {{1 0} {2 0}}
} -returnCodes error -match glob -result {*singular*}

test noise-ph1-s1-series {sampling phase, S1 alone, no OTA (Gm tiny), S2 a short: kT Co / (C1 (C1 + Co))} -body {
    # C1 2 pF in series with Co 1 pF: kT 1p / (2p 3p) = 6.9068e-10 V^2
    dict get [::noble::noise::phase [noise_p gm 1e-15 r2 1e-3 c2 1e-18] 1] s1
} -match float -result [list [expr {$::kT * 1e-12 / (2e-12 * 3e-12)}] rel 0.005]

test noise-ph1-s1-held {sampling phase, S1 alone, X held by a large Gm: kT/C1} -body {
    # 4.14405e-21 / 2e-12 = 2.0720e-9 V^2
    dict get [::noble::noise::phase [noise_p gm 10.0 r2 1e-3 c2 1e-18] 1] s1
} -match float -result [list [expr {$::kT / 2e-12}] rel 0.005]

test noise-ph1-ota {sampling phase, OTA alone, S1 and S2 shorts: S_io/(4 Gm (Co + C1 + Cp)) ((C1 + Cp)/C1)^2} -body {
    # 1e-23 / (4 * 4e-4 * 3.2e-12) * (2.2/2)^2 = 2.3633e-9 V^2
    dict get [::noble::noise::phase [noise_p r1 1e-3 r2 1e-3 cp 0.2e-12 s_io 1e-23] 1] ota
} -match float -result {2.36328e-9 rel 0.005}

test noise-ph2-ota {amplification phase, OTA alone, S3 a short: S_io/(4 Gm beta C_out) (C2/C1)^2} -body {
    # beta = 0.5/2.5 = 0.2, C_out = 1p + 0.5p*2p/2.5p = 1.4 pF:
    # 1e-23 / (4 * 4e-4 * 0.2 * 1.4e-12) * 0.0625 = 1.39509e-9 V^2
    dict get [::noble::noise::phase [noise_p r3 1e-3 s_io 1e-23] 2] ota
} -match float -result {1.39509e-9 rel 0.005}

test noise-ph2-s3 {amplification phase, S3 alone, a large load (no feedthrough past the loop): 4kT R3 beta Gm / (4 C_out)} -body {
    # Below the loop bandwidth the output follows the switch's noise voltage at P with gain
    # -C1/C2 (input-referred: 1); the band is the loop's, beta Gm/(4 C_out). C_o = 20 pF makes
    # the feedthrough past the loop (through C1 and C2 up to R3's own pole) negligible:
    # beta 0.2, C_out = 20p + 0.4p = 20.4 pF: 4 kT 1e3 * 0.2 * 4e-4 / (4 * 20.4e-12) = 1.6251e-11 V^2
    dict get [::noble::noise::phase [noise_p co2 20e-12] 2] s3
} -match float -result [list [expr {4 * $::kT * 1e3 * 0.2 * 4e-4 / (4 * 20.4e-12)}] rel 0.01]

test noise-ph2-s3-feedthrough {amplification phase, S3 with a 1 pF load: the solver against a direct numerical integral (numpy, 2e5 points)} -body {
    # The feedthrough through C1 and C2 past the loop, up to R3's pole with the series caps, adds
    # 18 % to the loop-band value 2.368e-10; a separate numpy solve of the same 3-node circuit
    # on 200001 log points from 100 Hz to 1 THz gave 2.78896e-10 V^2.
    dict get [::noble::noise::phase [noise_p] 2] s3
} -match float -result {2.78896e-10 rel 0.002}

test noise-terms-diff {terms: every term and the total differential (twice one side's variance), the phases added} -body {
    set p [noise_p s_io 1e-23]
    set v1 [::noble::noise::phase $p 1]
    set v2 [::noble::noise::phase $p 2]
    set t [::noble::noise::terms $p]
    set sum 0.0
    dict for {k v} $v1 { set sum [expr {$sum + $v}] }
    dict for {k v} $v2 { set sum [expr {$sum + $v}] }
    list [expr {[dict get $t n1_s2] / sqrt(2.0 * [dict get $v1 s2])}] \
         [expr {[dict get $t noise] / sqrt(2.0 * $sum)}] \
         [expr {[dict get $t noise] ** 2 / ([dict get $t n1] ** 2 + [dict get $t n2] ** 2)}] \
         [lsort [dict keys $t]]
} -match glob -result {1.0 1.0 1.0* {n1 n1_ota n1_s1 n1_s2 n2 n2_ota n2_s3 noise}}

test noise-bad {a missing or non-numeric parameter, a zero resistance, a bad phase are errors} -body {
    list [catch {::noble::noise::phase [dict remove [noise_p] r2] 1}] \
         [catch {::noble::noise::phase [noise_p gm x] 1}] \
         [catch {::noble::noise::phase [noise_p r3 0] 2}] \
         [catch {::noble::noise::phase [noise_p] 3}]
} -result {1 1 1 1}

cleanupTests
