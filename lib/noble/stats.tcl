# Statistics of the Monte Carlo runs beyond mean and sigma (those are in pick.tcl): quantiles
# of the chi-square distribution and the confidence interval of a sample standard deviation.
#
# The chi-square quantile is found by bisection on its distribution function, the regularized
# lower incomplete gamma function P(k/2, x/2) (series below a + 1, Lentz's continued fraction
# above; ln Gamma by Lanczos' formula, g = 7, 9 terms): exact to about 1e-12, not an
# approximation such as Wilson and Hilferty's (tests/stats.test holds the two against each
# other).
#
# The interval of sigma: with n runs and sample sigma s (n - 1 in the denominator),
# (n - 1) s^2 / sigma^2 follows chi-square with n - 1 degrees of freedom, so the two-sided
# interval at confidence C is s sqrt((n-1)/chi2_{(1+C)/2}) .. s sqrt((n-1)/chi2_{(1-C)/2}).
namespace eval ::noble::stats {}

# ln Gamma(x), x > 0 (Lanczos, g = 7, n = 9; relative error about 1e-15).
proc ::noble::stats::ln_gamma {x} {
    if {![::noble::match::is_number $x] || $x <= 0} { error "noble: ln_gamma needs a positive number, not $x" }
    set c {0.99999999999980993 676.5203681218851 -1259.1392167224028 771.32342877765313
        -176.61502916214059 12.507343278686905 -0.13857109526572012 9.9843695780195716e-6
        1.5056327351493116e-7}
    if {$x < 0.5} {
        # reflection: Gamma(x) Gamma(1-x) = pi / sin(pi x)
        set pi [expr {acos(-1)}]
        return [expr {log($pi / abs(sin($pi * $x))) - [ln_gamma [expr {1.0 - $x}]]}]
    }
    set x [expr {double($x) - 1.0}]
    set a [lindex $c 0]
    set t [expr {$x + 7.5}]
    for {set i 1} {$i < 9} {incr i} { set a [expr {$a + [lindex $c $i] / ($x + $i)}] }
    return [expr {0.5 * log(2.0 * acos(-1)) + ($x + 0.5) * log($t) - $t + log($a)}]
}

# The regularized lower incomplete gamma function P(a, x), a > 0, x >= 0.
proc ::noble::stats::gamma_p {a x} {
    if {$a <= 0} { error "noble: gamma_p needs a > 0, not $a" }
    if {$x < 0} { error "noble: gamma_p needs x >= 0, not $x" }
    if {$x == 0} { return 0.0 }
    set lg [ln_gamma $a]
    if {$x < $a + 1.0} {
        # series: P = e^-x x^a / Gamma(a+1) * sum x^n / ((a+1)...(a+n))
        set ap [expr {double($a)}]
        set del [expr {1.0 / $a}]
        set sum $del
        for {set n 1} {$n < 1000} {incr n} {
            set ap [expr {$ap + 1.0}]
            set del [expr {$del * $x / $ap}]
            set sum [expr {$sum + $del}]
            if {abs($del) < abs($sum) * 1e-16} break
        }
        return [expr {$sum * exp(-$x + $a * log($x) - $lg)}]
    }
    # continued fraction for Q = 1 - P (modified Lentz)
    set tiny 1e-300
    set b [expr {$x + 1.0 - $a}]
    set c [expr {1.0 / $tiny}]
    set d [expr {1.0 / $b}]
    set h $d
    for {set i 1} {$i < 1000} {incr i} {
        set an [expr {-$i * ($i - $a)}]
        set b [expr {$b + 2.0}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < $tiny} { set d $tiny }
        set c [expr {$b + $an / $c}]
        if {abs($c) < $tiny} { set c $tiny }
        set d [expr {1.0 / $d}]
        set del [expr {$d * $c}]
        set h [expr {$h * $del}]
        if {abs($del - 1.0) < 1e-16} break
    }
    return [expr {1.0 - exp(-$x + $a * log($x) - $lg) * $h}]
}

# Distribution function of chi-square with K degrees of freedom at X.
proc ::noble::stats::chi2_cdf {x k} {
    _dof $k
    if {$x <= 0} { return 0.0 }
    return [gamma_p [expr {$k / 2.0}] [expr {$x / 2.0}]]
}

proc ::noble::stats::_dof {k} {
    if {![string is integer -strict $k] || $k < 1} { error "noble: degrees of freedom must be a positive integer, not $k" }
}
proc ::noble::stats::_prob {p} {
    if {![::noble::match::is_number $p] || $p <= 0 || $p >= 1} { error "noble: probability must lie strictly between 0 and 1, not $p" }
}

# The P-quantile of chi-square with K degrees of freedom: the X with chi2_cdf(X, K) = P
# (bisection to a relative width of 1e-13).
proc ::noble::stats::chi2_quantile {p k} {
    _prob $p
    _dof $k
    set lo 0.0
    set hi [expr {double($k) + 10.0 * sqrt(2.0 * $k) + 50.0}]
    while {[chi2_cdf $hi $k] < $p} { set hi [expr {2.0 * $hi}] }
    for {set i 0} {$i < 400 && ($hi - $lo) > 1e-13 * $hi} {incr i} {
        set mid [expr {0.5 * ($lo + $hi)}]
        if {[chi2_cdf $mid $k] < $p} { set lo $mid } else { set hi $mid }
    }
    return [expr {0.5 * ($lo + $hi)}]
}

# Confidence interval {lo hi} of the standard deviation of the population from the sample
# sigma S of N runs, at confidence CONF (0.95: the 2.5 % and 97.5 % quantiles).
proc ::noble::stats::sigma_interval {s n {conf 0.95}} {
    if {![::noble::match::is_number $s] || $s < 0} { error "noble: sigma must be a number >= 0, not $s" }
    if {![string is integer -strict $n] || $n < 2} { error "noble: the interval of sigma needs two or more runs, not $n" }
    _prob $conf
    set k [expr {$n - 1}]
    set a [expr {(1.0 - $conf) / 2.0}]
    set lo [expr {$s * sqrt($k / [chi2_quantile [expr {1.0 - $a}] $k])}]
    set hi [expr {$s * sqrt($k / [chi2_quantile $a $k])}]
    return [list $lo $hi]
}
