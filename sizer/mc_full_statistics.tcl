# Mean, sigma and the chi-square interval of sigma of the offset Monte Carlo

namespace eval mc_full {}

# CHI-SQUARE
# ln Gamma(x) for x > 0 by Lanczos' series, g = 7 and nine terms, good to about 1e-15
proc mc_full::ln_gamma {x} {
    if {![string is double -strict $x] || $x <= 0} {
        error "ln_gamma of '$x', which is not a positive number"
    }
    if {$x < 0.5} {
        # Reflection
        set pi [expr {acos(-1)}]
        return [expr {log($pi / abs(sin($pi * $x))) - [ln_gamma [expr {1.0 - $x}]]}]
    }
    set coefficients {0.99999999999980993 676.5203681218851 -1259.1392167224028 771.32342877765313
        -176.61502916214059 12.507343278686905 -0.13857109526572012 9.9843695780195716e-6 1.5056327351493116e-7}
    set x [expr {$x - 1.0}]
    set sum [lindex $coefficients 0]
    for {set index 1} {$index < 9} {incr index} {
        set sum [expr {$sum + [lindex $coefficients $index] / ($x + $index)}]
    }
    set t [expr {$x + 7.5}]
    return [expr {0.5 * log(2 * acos(-1)) + ($x + 0.5) * log($t) - $t + log($sum)}]
}

# Regularized lower incomplete gamma P(a, x), by its series below a + 1 and by the continued fraction of
# Q = 1 - P above (Lentz's method)
proc mc_full::gamma_p {a x} {
    if {$a <= 0} {
        error "gamma_p with a = $a, which is not positive"
    }
    if {$x <= 0} {
        return 0.0
    }
    set front [expr {exp(-$x + $a * log($x) - [ln_gamma $a])}]
    if {$x < $a + 1} {
        set term [expr {1.0 / $a}]
        set sum $term
        for {set n 1} {$n < 100000} {incr n} {
            set term [expr {$term * $x / ($a + $n)}]
            set sum [expr {$sum + $term}]
            if {abs($term) < abs($sum) * 1e-16} {
                return [expr {min(1.0, $sum * $front)}]
            }
        }
        error "the series of P($a, $x) did not converge"
    }
    set tiny 1e-300
    set b [expr {$x + 1.0 - $a}]
    set c [expr {1.0 / $tiny}]
    set d [expr {1.0 / $b}]
    set h $d
    for {set n 1} {$n < 100000} {incr n} {
        set an [expr {-$n * ($n - $a)}]
        set b [expr {$b + 2.0}]
        set d [expr {$an * $d + $b}]
        if {abs($d) < $tiny} {
            set d $tiny
        }
        set c [expr {$b + $an / $c}]
        if {abs($c) < $tiny} {
            set c $tiny
        }
        set d [expr {1.0 / $d}]
        set step [expr {$d * $c}]
        set h [expr {$h * $step}]
        if {abs($step - 1.0) < 1e-16} {
            return [expr {max(0.0, 1.0 - $front * $h)}]
        }
    }
    error "the continued fraction of Q($a, $x) did not converge"
}

# Quantile of the chi-square distribution with DEGREES degrees of freedom at probability P, by bisection of
# P(degrees / 2, x / 2)
proc mc_full::chi_square_quantile {probability degrees} {
    if {![string is double -strict $probability] || $probability <= 0 || $probability >= 1} {
        error "probability '$probability' is not between 0 and 1"
    }
    if {![string is integer -strict $degrees] || $degrees < 1} {
        error "degrees of freedom '$degrees' is not a positive whole number"
    }
    set a [expr {$degrees / 2.0}]
    set low 0.0
    set high [expr {double($degrees)}]
    while {[gamma_p $a [expr {$high / 2}]] < $probability} {
        set low $high
        set high [expr {2 * $high}]
    }
    for {set step 0} {$step < 200 && $high - $low > 1e-13 * $high} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[gamma_p $a [expr {$middle / 2}]] < $probability} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2}]
}

# 95 % confidence interval of a sigma S of COUNT samples, as {low high}
proc mc_full::interval {sigma count} {
    set degrees [expr {$count - 1}]
    return [list [expr {$sigma * sqrt($degrees / [chi_square_quantile 0.975 $degrees])}] \
        [expr {$sigma * sqrt($degrees / [chi_square_quantile 0.025 $degrees])}]]
}

# STATISTICS
# Count, mean, sigma (n - 1) and its interval over the samples with a value, and the samples without one by reason
proc mc_full::statistics {samples where} {
    set values [dict create]
    set reasons [dict create]
    foreach entry $samples {
        lassign $entry sample sample_seed value reason
        if {$value eq "none"} {
            dict incr reasons $reason
        } else {
            dict set values [expr {[dict size $values] + 1}] $value
        }
    }
    set count [dict size $values]
    if {$count < 2} {
        error "$where: $count samples with a value, a sigma needs at least 2"
    }
    set figures [montecarlo::figures $values $count $where]
    set sigma [dict get $figures sigma_mv]
    return [dict create count $count mean [dict get $figures mean_mv] sigma $sigma \
        interval [interval $sigma $count] without [expr {[llength $samples] - $count}] reasons $reasons \
        values [dict get $figures offsets_mv]]
}

# Least and greatest of a list of numbers
proc mc_full::range {values} {
    if {![llength $values]} {
        error "no values to take a range of"
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}
