# NELDER-MEAD
# Minimises the command prefix cost over a parameter list, from x0 with the given steps, for a
# fixed number of iterations.
proc nelder_mead {cost x0 steps iterations} {
    set n [llength $x0]
    set simplex [list $x0]
    for {set i 0} {$i < $n} {incr i} {
        set x $x0
        lset x $i [expr {[lindex $x $i] + [lindex $steps $i]}]
        lappend simplex $x
    }
    set values {}
    foreach x $simplex { lappend values [{*}$cost $x] }

    for {set k 0} {$k < $iterations} {incr k} {
        # order
        set order [lsort -real -indices $values]
        set simplex [lmap i $order {lindex $simplex $i}]
        set values [lmap i $order {lindex $values $i}]
        set best [lindex $simplex 0]
        set worst [lindex $simplex end]

        # centroid of all but the worst
        set centre {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            foreach x [lrange $simplex 0 end-1] { set sum [expr {$sum + [lindex $x $j]}] }
            lappend centre [expr {$sum / $n}]
        }

        set reflected [lmap c $centre w $worst {expr {2.0 * $c - $w}}]
        set fr [{*}$cost $reflected]
        if {$fr < [lindex $values 0]} {
            set expanded [lmap c $centre w $worst {expr {3.0 * $c - 2.0 * $w}}]
            set fe [{*}$cost $expanded]
            if {$fe < $fr} {
                lset simplex end $expanded; lset values end $fe
            } else {
                lset simplex end $reflected; lset values end $fr
            }
        } elseif {$fr < [lindex $values end-1]} {
            lset simplex end $reflected; lset values end $fr
        } else {
            set contracted [lmap c $centre w $worst {expr {0.5 * ($c + $w)}}]
            set fc [{*}$cost $contracted]
            if {$fc < [lindex $values end]} {
                lset simplex end $contracted; lset values end $fc
            } else {
                # shrink towards the best
                for {set i 1} {$i <= $n} {incr i} {
                    set x [lmap b $best y [lindex $simplex $i] {expr {0.5 * ($b + $y)}}]
                    lset simplex $i $x
                    lset values $i [{*}$cost $x]
                }
            }
        }
    }
    set order [lsort -real -indices $values]
    return [list [lindex $simplex [lindex $order 0]] [lindex $values [lindex $order 0]]]
}

# COMPLEX ARITHMETIC
# A complex number is a pair {re im}.
proc cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc carg {a} {
    lassign $a ar ai
    expr {atan2($ai, $ar)}
}
