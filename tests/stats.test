source [file join [file dirname [info script]] common.tcl]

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
        lappend out [::noble::match::close [::noble::stats::chi2_wh $p $k] [::noble::stats::chi2_quantile $p $k] 0.005]
    }
    lappend out [::noble::stats::normal_quantile 0.975]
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
