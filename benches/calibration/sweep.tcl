# SEEDED HEADER
# A corner's header with the kit's mismatch sections and a fixed seed. A row's sample N is run with
# seed N, so a bench that simulates seeds 1 to 20 itself sees the draws of a row's 20 samples.
proc seeded_header {text seed} {
    if {![string is integer -strict $seed] || $seed < 1} { error "seed $seed is no sample number" }
    set sections 0
    set seeds 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.lib\s+(\S+)\s+((?:mos|res|cap|hbt)_[a-z]+)\s*$} $line -> path section]} {
            set line ".lib $path ${section}_mismatch"
            incr sections
        } elseif {[regexp {^\.lib\s+\S+\s+\S+_mismatch\s*$} $line]} {
            error "the header draws mismatch already: $line"
        } elseif {[regexp {^\.option\s+seed=\S*\s*$} $line]} {
            set line ".option seed=$seed"
            incr seeds
        }
        lappend lines $line
    }
    if {$sections != 5 || $seeds != 1} {
        error "the header holds $sections model sections and $seeds seed lines, not 5 and 1"
    }
    join $lines \n
}

# RUN CODE
# The code in RUN is {TRIM[4:0], not HALF}. Returns the deck parameters b0 to b4 and hb.
proc code_params {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} { error "RUN code $code is no code" }
    set trim [expr {$code >> 1}]
    set params {}
    for {set bit 0} {$bit < 5} {incr bit} { lappend params b$bit [expr {($trim >> $bit) & 1}] }
    lappend params hb [expr {!($code & 1)}]
}

# LONGEST STEP
# steps is a dict of draw and step in V. Returns the draw with the largest step and that step;
# the first of equal steps wins.
proc longest_step {steps} {
    set best {}
    set longest 0.0
    dict for {draw step} $steps {
        if {![finite $step]} { error "step $step V of draw $draw is no number" }
        if {$best eq {} || abs($step) > $longest} {
            set best $draw
            set longest [expr {abs($step)}]
        }
    }
    if {$best eq {}} { error "no draws" }
    list $best $longest
}

# DECISION WALK
# trial is a command prefix that takes a grid index k, calibrates at a zero-shift offset of k grid
# steps and returns the kept trim code. A higher zero-shift offset keeps a higher code, so the walk
# goes down from k = 0 while the code is 16 or more, and up while it is 15 or less, until the
# mid-scale bit changes. It then fills reach grid steps beyond the change on both sides.
# Returns the codes as a dict of k in rising order, and the indices either side of the change.
proc decision_walk {trial reach limit} {
    set codes [dict create 0 [kept_code $trial 0]]
    set upper [expr {[dict get $codes 0] >= 16}]
    set direction [expr {$upper ? -1 : 1}]
    set k 0
    while 1 {
        incr k $direction
        if {abs($k) > $limit} { error "the mid-scale bit did not change within $limit grid steps" }
        dict set codes $k [kept_code $trial $k]
        if {([dict get $codes $k] >= 16) != $upper} break
    }
    set low [expr {min($k, $k - $direction)}]
    set high [expr {$low + 1}]
    for {set j [expr {$low - $reach}]} {$j <= $high + $reach} {incr j} {
        if {![dict exists $codes $j]} { dict set codes $j [kept_code $trial $j] }
    }
    set sorted [dict create]
    foreach j [lsort -integer [dict keys $codes]] { dict set sorted $j [dict get $codes $j] }
    list $sorted $low $high
}

proc kept_code {trial k} {
    set code [{*}$trial $k]
    if {![string is integer -strict $code] || $code < 0 || $code > 31} {
        error "trim code $code at grid step $k is no code"
    }
    return $code
}

# FIGURES
# points is a list of {k zero_v code offset_v}: the zero-shift offset, the kept trim code and the
# offset after trim at grid step k, in rising k. low and high are the steps either side of the
# change. Returns the decision's zero-shift offset (halfway between low and high), the worst offset
# after trim with its code, and the grid's largest spacing and reach below and above the decision,
# all in V.
proc decision_figures {points low high} {
    set previous {}
    set spacing 0.0
    set worst {}
    foreach point $points {
        if {[llength $point] != 4} { error "point $point is not {k zero code offset}" }
        lassign $point k zero code offset
        foreach value [list $zero $offset] {
            if {![finite $value]} { error "$value V at grid step $k is no number" }
        }
        if {$previous ne {}} {
            lassign $previous k0 zero0
            if {$k != $k0 + 1} { error "grid step $k follows $k0" }
            if {$zero <= $zero0} { error "the zero-shift offset does not rise from step $k0 to $k" }
            set spacing [expr {max($spacing, $zero - $zero0)}]
        }
        dict set zeros $k $zero
        if {$worst eq {} || abs($offset) > abs([lindex $worst 0])} { set worst [list $offset $code] }
        set previous $point
    }
    foreach k [list $low $high] {
        if {![info exists zeros] || ![dict exists $zeros $k]} { error "no point at grid step $k" }
    }
    if {$high != $low + 1} { error "steps $low and $high are not neighbours" }
    set decision [expr {([dict get $zeros $low] + [dict get $zeros $high]) / 2.0}]
    set first [lindex $points 0 1]
    set last [lindex $points end 1]
    dict create decision $decision worst [lindex $worst 0] worst_code [lindex $worst 1] \
        spacing $spacing below [expr {$decision - $first}] above [expr {$last - $decision}]
}
