source [file join [file dirname [info script]] common.tcl]

# The independent approximations the exact quantiles are held against (test helpers only).
# Standard normal quantile (Acklam's rational approximation, relative error about 1e-9).
proc normal_quantile {p} {
    ::noble::stats::_prob $p
    set a {-3.969683028665376e+01 2.209460984245205e+02 -2.759285104469687e+02 1.383577518672690e+02 -3.066479806614716e+01 2.506628277459239e+00}
    set b {-5.447609879822406e+01 1.615858368580409e+02 -1.556989798598866e+02 6.680131188771972e+01 -1.328068155288572e+01}
    set c {-7.784894002430293e-03 -3.223964580411365e-01 -2.400758277161838e+00 -2.549732539343734e+00 4.374664141464968e+00 2.938163982698783e+00}
    set d {7.784695709041462e-03 3.224671290700398e-01 2.445134137142996e+00 3.754408661907416e+00}
    lassign $a a1 a2 a3 a4 a5 a6
    lassign $b b1 b2 b3 b4 b5
    lassign $c c1 c2 c3 c4 c5 c6
    lassign $d d1 d2 d3 d4
    set pl 0.02425
    if {$p < $pl} {
        set q [expr {sqrt(-2.0 * log($p))}]
        return [expr {((((($c1*$q+$c2)*$q+$c3)*$q+$c4)*$q+$c5)*$q+$c6) / (((($d1*$q+$d2)*$q+$d3)*$q+$d4)*$q+1.0)}]
    }
    if {$p > 1.0 - $pl} {
        set q [expr {sqrt(-2.0 * log(1.0 - $p))}]
        return [expr {-((((($c1*$q+$c2)*$q+$c3)*$q+$c4)*$q+$c5)*$q+$c6) / (((($d1*$q+$d2)*$q+$d3)*$q+$d4)*$q+1.0)}]
    }
    set q [expr {$p - 0.5}]
    set r [expr {$q * $q}]
    return [expr {((((($a1*$r+$a2)*$r+$a3)*$r+$a4)*$r+$a5)*$r+$a6)*$q / ((((($b1*$r+$b2)*$r+$b3)*$r+$b4)*$r+$b5)*$r+1.0)}]
}

# Wilson and Hilferty's approximation of the chi-square quantile: an independent estimate that
# the exact quantile is held against.
proc chi2_wh {p k} {
    ::noble::stats::_prob $p
    ::noble::stats::_dof $k
    set z [normal_quantile $p]
    set h [expr {2.0 / (9.0 * $k)}]
    return [expr {$k * (1.0 - $h + $z * sqrt($h)) ** 3}]
}


# Chi-square quantiles and the confidence interval of sigma (lib/noble/stats.tcl) against
# table values, and the exact quantile against Wilson and Hilferty's approximation.

test stats-chi2-table "chi-square quantiles against the table: 19 dof 8.907 and 32.852, 59 dof 39.662 and 82.117 (within 1 %; the table's 4 digits)" -body {
    list [::noble::stats::chi2_quantile 0.025 19] [::noble::stats::chi2_quantile 0.975 19] \
         [::noble::stats::chi2_quantile 0.025 59] [::noble::stats::chi2_quantile 0.975 59]
} -match float -result {8.907 32.852 39.662 82.117 rel 1e-4}

test stats-chi2-table-1pc "the same to the brief's 1 %: a swapped tail (0.975 for 0.025) is far outside" -body {
    set q [::noble::stats::chi2_quantile 0.025 19]
    list [::noble::match::close $q 8.907 0.01] [::noble::match::close [::noble::stats::chi2_quantile 0.975 19] 8.907 0.01]
} -result {1 0}

test stats-chi2-small "small degrees of freedom, where closed forms exist: 1 dof (3.841 at 0.95, 0.4549 median), 2 dof (-2 ln(1-p))" -body {
    list [::noble::stats::chi2_quantile 0.95 1] [::noble::stats::chi2_quantile 0.5 1] \
         [::noble::stats::chi2_quantile 0.05 2] [expr {-2.0 * log(0.95)}] [::noble::stats::chi2_quantile 0.9 2] [expr {-2.0 * log(0.1)}]
} -match float -result {3.841459 0.454936 0.102587 0.102587 4.605170 4.605170 rel 1e-5}

test stats-chi2-cdf "the distribution function at the quantile gives the probability back" -body {
    set out {}
    foreach {p k} {0.025 19 0.975 19 0.025 59 0.975 59 0.3 7} {
        lappend out [::noble::stats::chi2_cdf [::noble::stats::chi2_quantile $p $k] $k]
    }
    set out
} -match float -result {0.025 0.975 0.025 0.975 0.3 rel 1e-9}

test stats-chi2-wh "Wilson and Hilferty's approximation (z = 1.959964) lies within 0.5 % of the exact quantile at 19 and 59 dof" -body {
    set out {}
    foreach {p k} {0.025 19 0.975 19 0.025 59 0.975 59} {
        lappend out [::noble::match::close [chi2_wh $p $k] [::noble::stats::chi2_quantile $p $k] 0.005]
    }
    lappend out [normal_quantile 0.975]
} -match float -result {1 1 1 1 1.959964 rel 1e-6}

test stats-sigma-interval "95 % interval of sigma: s sqrt(19/32.852) .. s sqrt(19/8.907) for 20 runs, s sqrt(59/82.117) .. s sqrt(59/39.662) for 60" -body {
    concat [::noble::stats::sigma_interval 2e-3 20] [::noble::stats::sigma_interval 1.0 60]
} -match float -result [list [expr {2e-3*sqrt(19/32.852)}] [expr {2e-3*sqrt(19/8.907)}] [expr {sqrt(59/82.117)}] [expr {sqrt(59/39.662)}] rel 1e-4]

test stats-sigma-interval-order "the interval holds sigma, the lower end below, the upper above, and narrows with more runs" -body {
    lassign [::noble::stats::sigma_interval 1.0 20] l20 h20
    lassign [::noble::stats::sigma_interval 1.0 60] l60 h60
    list [expr {$l20 < 1.0 && 1.0 < $h20}] [expr {$l60 > $l20 && $h60 < $h20}]
} -result {1 1}

test stats-bad "bad input is an error, never a value" -body {
    list [catch {::noble::stats::chi2_quantile 0 19}] [catch {::noble::stats::chi2_quantile 1 19}] \
         [catch {::noble::stats::chi2_quantile 0.5 0}] [catch {::noble::stats::chi2_quantile 0.5 2.5}] \
         [catch {::noble::stats::chi2_quantile x 19}] [catch {::noble::stats::sigma_interval 1.0 1}] \
         [catch {::noble::stats::sigma_interval -1 20}] [catch {::noble::stats::sigma_interval nan 20}]
} -result {1 1 1 1 1 1 1 1}

cleanupTests
