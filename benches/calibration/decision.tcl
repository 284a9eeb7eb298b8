source [file join [pwd] benches/simulate.tcl]
source [file join [pwd] benches/calibration/boundary.tcl]
source [file join [pwd] benches/calibration/sweep.tcl]

set draws 20
set spacing 0.029e-3   ;# grid step of the zero-shift offset, V
set reach 10           ;# grid steps beyond the change on either side
set limit 40           ;# grid steps the walk may take to find the change

set cal_deck [slurp $root/benches/calibration/cal.sp]
set code_deck [slurp $root/benches/calibration/code.sp]
set base_header [slurp $header]
set runs 0

# Offsets REFI - FB at the ea's gates for a list of {code current} points of one draw.
proc offsets {name points} {
    global code_deck
    set lines {}
    set wanted {}
    foreach point $points {
        lassign $point code current
        foreach {param value} [code_params $code] { lappend lines "alterparam $param=$value" }
        lappend lines "alterparam ios=$current" reset op
        set index [llength $wanted]
        lappend lines "let offset = v(vref)-v(xc.xea.ina)" "echo \"offset_${index}_v = \$&offset\""
        lappend wanted offset_${index}_v
    }
    set body [string map [list "* POINTS" [join $lines \n]] $code_deck]
    set figures [simulate $name $body $wanted]
    lmap key $wanted { dict get $figures $key }
}

# The header of the draw that a row's sample of this number gets, for every deck from here on.
proc use_draw {seed} {
    global header base_header work
    set header [file join $work header_$seed.spice]
    set handle [open $header w]
    puts $handle [seeded_header $base_header $seed]
    close $handle
}

proc grid_current {k} {
    global zero slope spacing
    expr {($k * $spacing - $zero) / $slope}
}

proc trial {k} { dict get [calibrate [grid_current $k]] trim_code }

if {[catch {
    if {[info exists env(SIGNOFF_SEED)] && $env(SIGNOFF_SEED) ne ""} {
        error "the bench draws its own samples, so its row must have none"
    }

    # LONGEST MID-SCALE STEP
    # RUN code 31 is TRIM 15 with HALF off, 32 is TRIM 16 with HALF on
    set steps {}
    for {set seed 1} {$seed <= $draws} {incr seed} {
        use_draw $seed
        lassign [offsets step$seed {{31 0} {32 0}}] below above
        dict set steps $seed [expr {$above - $below}]
    }
    lassign [longest_step $steps] seed step
    use_draw $seed

    # GRID
    # the zero-shift offset is linear in the current into V1 over a few mV
    set probe 20e-9
    lassign [offsets slope [list {32 0} [list 32 $probe]]] zero moved
    set slope [expr {($moved - $zero) / $probe}]
    if {![finite $slope] || abs($slope) < 1e3} { error "the current into V1 moves the offset by $slope V/A" }

    # WALK
    lassign [decision_walk trial $reach $limit] codes low high

    # OFFSET AFTER TRIM
    # the kept TRIM with HALF off is RUN code 2 TRIM + 1
    set points {}
    dict for {k code} $codes {
        set current [grid_current $k]
        lassign [offsets point$k [list [list 32 $current] [list [expr {2 * $code + 1}] $current]]] shifted trimmed
        lappend points [list $k $shifted $code $trimmed]
    }
    set figures [decision_figures $points $low $high]
} message]} {
    puts stderr "decision: $message"
    exit 1
}

puts "draw = $seed"
puts [format "step_mv = %.4f" [expr {$step * 1e3}]]
puts [format "decision_mv = %.4f" [expr {[dict get $figures decision] * 1e3}]]
puts [format "offset_mv = %.4f" [expr {abs([dict get $figures worst]) * 1e3}]]
puts [format "offset_code = %d" [dict get $figures worst_code]]
puts [format "spacing_mv = %.4f" [expr {[dict get $figures spacing] * 1e3}]]
puts [format "below_mv = %.4f" [expr {[dict get $figures below] * 1e3}]]
puts [format "above_mv = %.4f" [expr {[dict get $figures above] * 1e3}]]
puts "points = [llength $points]"
puts "cal_runs = $runs"
