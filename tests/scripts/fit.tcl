source [file join [file dirname [info script]] check.tcl]
source model/fit.tcl

# COSTS WITH A KNOWN MINIMUM
# Every minimum sits at unequal coordinates, so swapped parameters show.
proc bowl {x} {
    lassign $x a b
    expr {($a - 1.5) ** 2 + 4 * ($b + 0.75) ** 2 + ($a - 1.5) * ($b + 0.75) + 0.25}
}

proc valley {x} {
    lassign $x a b
    expr {($a - 1.2) ** 2 + 100 * ($b - $a * $a) ** 2}
}

proc poles {x} {
    lassign $x a b c
    expr {($a - 3.2) ** 2 + 2 * ($b - 5.1) ** 2 + 3 * ($c - 6.9) ** 2}
}

proc minimise {cost x0 steps iterations expected tolerance} {
    lassign [nelder_mead $cost $x0 $steps $iterations] best value
    expect {[llength $best] == [llength $expected]} "gave $best"
    foreach x $best e $expected {
        expect {[near $x $e $tolerance]} "minimum at $best, not $expected"
    }
    expect {$value == [{*}$cost $best]} "value $value is not the cost at $best"
    format "minimum %s, cost %.3g" [lmap x $best {format %.7f $x}] $value
}

# NELDER-MEAD
test fit_bowl_from_below {
    minimise bowl {-2 -3} {0.5 0.5} 100 {1.5 -0.75} 1e-6
}

test fit_bowl_from_above {
    minimise bowl {4 3} {-0.5 -0.5} 100 {1.5 -0.75} 1e-6
}

test fit_bowl_value {
    lassign [nelder_mead bowl {4 3} {-0.5 -0.5} 100] best value
    expect {[near $value 0.25 1e-12]} "least cost $value, not 0.25"
    return $value
}

# After a few iterations the simplex is still wide, and the point returned must be the best one
# the minimiser has seen.
proc logged {cost x} {
    global seen
    set value [{*}$cost $x]
    lappend seen $value
    return $value
}

test fit_returns_best {
    set seen {}
    lassign [nelder_mead {logged bowl} {4 3} {-0.5 -0.5} 4] best value
    set least [tcl::mathfunc::min {*}$seen]
    expect {$value == $least} "returned cost $value, the least seen is $least"
    expect {$value == [bowl $best]} "value $value is not the cost at $best"
    format "cost %.4f at %s after %d evaluations" $value $best [llength $seen]
}

test fit_valley {
    minimise valley {-1.2 1} {0.1 0.1} 200 {1.2 1.44} 1e-6
}

# three parameters from the main path fit's start and steps
test fit_three_parameters {
    minimise poles {3.0 5.3 6.7} {0.3 0.3 0.3} 150 {3.2 5.1 6.9} 1e-6
}

# The minimiser must stop on a cost that is no number, never take it as a barrier.
proc broken {garbage x} {
    lassign $x a
    if {$a > 0.6} { return $garbage }
    expr {($a - 1) ** 2}
}

test fit_garbled_cost {
    foreach garbage {"no figure" NaN} {
        expect_error {nelder_mead [list broken $garbage] {0} {0.5} 20} "*"
    }
    return "stopped on both"
}

# COMPLEX ARITHMETIC
test fit_cmul {
    set product [cmul {1 2} {3 -4}]
    expect {[near [lindex $product 0] 11 1e-12] && [near [lindex $product 1] 2 1e-12]} "(1+2i)(3-4i) gave $product"
    set product [cmul {0 1} {0 1}]
    expect {[near [lindex $product 0] -1 1e-12] && [near [lindex $product 1] 0 1e-12]} "i*i gave $product"
    return $product
}

test fit_cdiv {
    set quotient [cdiv {11 2} {3 -4}]
    expect {[near [lindex $quotient 0] 1 1e-12] && [near [lindex $quotient 1] 2 1e-12]} "(11+2i)/(3-4i) gave $quotient"
    set quotient [cdiv {1.0 0.0} {0.0 2.0}]
    expect {[near [lindex $quotient 0] 0 1e-12] && [near [lindex $quotient 1] -0.5 1e-12]} "1/(2i) gave $quotient"
    return $quotient
}

# Measured points can come as integers, such as a phase of exactly 0.
test fit_cdiv_integers {
    set quotient [cdiv {1 0} {0 2}]
    expect {[near [lindex $quotient 0] 0 1e-12] && [near [lindex $quotient 1] -0.5 1e-12]} "1/(2i) gave $quotient"
    return $quotient
}

test fit_cdiv_zero {
    expect_error {cdiv {1 0} {0 0}} "*"
}

test fit_cabs {
    set magnitude [cabs {3 -4}]
    expect {[near $magnitude 5 1e-12]} "|3-4i| gave $magnitude"
    return $magnitude
}

# every quadrant, so a swapped atan2 shows
test fit_carg {
    set pi [expr {acos(-1)}]
    foreach {z angle} [list {1 1} [expr {$pi / 4}] {-1 1} [expr {3 * $pi / 4}] \
                           {-1 -1} [expr {-3 * $pi / 4}] {1 -1} [expr {-$pi / 4}]] {
        set result [carg $z]
        expect {[near $result $angle 1e-12]} "arg of $z gave $result, not $angle"
    }
    return "four quadrants"
}

puts DONE
