# COMPENSATION SIZES
# cap_cmim stops at 30 um a side, so Cm is an array whose side cm_count * cm_side must equal
# the w and l of XCM in the schematic. LVS compares the total area.
set cc_side 20.0       ;# Cc, one cap_cmim, um
set cm_side 25.0       ;# Cm unit, um
set cm_count 3         ;# Cm is cm_count by cm_count units
set rm_width 0.5
set rm_length 40.0

# DRAWING HELPERS
random seed 1          ;# repeatable names of the generated cells
# Every pin gets a Metal2 stub straight up into the channel above its row, where each net
# has one Metal3 track. Nets that leave a channel run on Metal4 trunks left of the rows.
set pitch 0.6
set pins {}
set tracks {}
set straps {}
set row_y 0.0
set row_x 0.0
set row_top 0.0

proc rect {type x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $type
}

proc place {name cell overlap args} {
    global row_x row_y row_top
    box values 0 0 0 0
    magic::gencell sg13g2::$cell $name {*}$args
    select cell $name
    move to [expr {$row_x - $overlap}] $row_y
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set row_x $x2
    set row_top [expr {max($row_top, $y2)}]
    return [list $x1 $y1 $x2 $y2]
}

proc pin {name term net {kind sd}} {
    global pins
    findlabel $name/$term
    lassign [box values] x y
    lappend pins [list $x $y $net $kind]
}

# The kit's guard ring carries its label under the gate, so the ring is tapped at its top left corner.
proc ring {name bbox net} {
    global pins
    findlabel $name/B
    set inset [expr {[lindex [box values] 1] - [lindex $bbox 1]}]
    lappend pins [list [expr {[lindex $bbox 0] + $inset}] [expr {[lindex $bbox 3] - $inset}] $net ring]
}

# PMOS abut with their wells and thick-oxide markers merged; NMOS with their markers merged.
# The rings are moved 0.2 um further out than the generator's default, which leaves the
# pSD around an hv gate short of 0.4 um on the side without a gate contact.
proc mos {name type gap w l d g s b} {
    global row_x
    set row_x [expr {$row_x + $gap}]
    set overlap [expr {$type eq "pmos" ? 0.8 : 0.3}]
    if {$gap > 0} {set overlap 0}
    set bbox [place $name sg13_hv_$type $overlap w $w l $l nf 1 m 1 guard 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 full_metal 1 set_y_to_guard 0.45]
    pin $name D $d
    pin $name G $g gate
    pin $name S $s
    ring $name $bbox $b
}

proc channel {} {
    global pins tracks pitch row_y row_x row_top
    set nets [lsort -unique [lmap p $pins {lindex $p 2}]]
    set base [expr {$row_top + 0.8}]
    # Small contact pads get a Metal1 patch that holds a via and the minimum area: S and D
    # patches grow down, away from the gate pad, and gate patches grow up from the pad.
    foreach {x y net kind} [concat {*}$pins] {
        set ty [expr {$base + $pitch * [lsearch $nets $net]}]
        switch $kind {
            sd {rect metal1 [expr {$x - 0.12}] [expr {$y - 0.3}] [expr {$x + 0.12}] [expr {$y + 0.1}]
                set y [expr {$y - 0.1}]}
            gate {rect metal1 [expr {$x - 0.205}] [expr {$y - 0.08}] [expr {$x + 0.205}] [expr {$y + 0.15}]
                set y [expr {$y + 0.035}]}
            ring {rect metal1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]}
        }
        rect metal2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$ty + 0.15}]
        rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
        dict lappend spans $net $x
    }
    foreach net $nets {
        set ty [expr {$base + $pitch * [lsearch $nets $net]}]
        lappend tracks [list $net $ty [tcl::mathfunc::min {*}[dict get $spans $net]] [tcl::mathfunc::max {*}[dict get $spans $net]]]
    }
    set pins {}
    set row_y [expr {$base + $pitch * [llength $nets] + 1.0}]
    set row_top $row_y
    set row_x 0.0
}

# DAC UNIT ARRAY
# 48 reference units (R), binary cells 4 to 0, the half-LSB cell (H), with a ring of dummies (-).
# Each unit mirrors its partner through the array centre; 0 and H share the centre.
set dac_rows {
    "------------"
    "-RRR4RR4RRR-"
    "-R4R3RR3R4R-"
    "-RR4R22R4RR-"
    "-R43R1HR34R-"
    "-R43R01R34R-"
    "-RR4R22R4RR-"
    "-R4R3RR3R4R-"
    "-RRR4RR4RRR-"
    "------------"
}
set dac_drain {R IUNIT 0 N0 1 N1 2 N2 3 N3 4 N4 H NH}
set r 0
foreach line $dac_rows {
    set c 0
    foreach unit [split $line ""] {
        set name [expr {$unit eq "-" ? "XDUM_DAC_${r}_$c" : "XU${unit}_${r}_$c"}]
        if {$unit eq "-"} {
            mos $name pmos 0 0.3 10 VIN VIN VIN VIN
        } else {
            mos $name pmos 0 0.3 10 [dict get $dac_drain $unit] IUNIT VIN VIN
        }
        incr c
    }
    channel
    incr r
}

# TAIL MIRROR AND V1 HOLD
# XMT is four 2 um units around the diode; XSHO shares the VIN well.
mos XDUM_T0 pmos 0 2 4 VIN VIN VIN VIN
mos XMT_0 pmos 0 2 4 TAIL ITAIL VIN VIN
mos XMT_1 pmos 0 2 4 TAIL ITAIL VIN VIN
mos XMTD pmos 0 2 4 ITAIL ITAIL VIN VIN
mos XMT_2 pmos 0 2 4 TAIL ITAIL VIN VIN
mos XMT_3 pmos 0 2 4 TAIL ITAIL VIN VIN
mos XDUM_T1 pmos 0 2 4 VIN VIN VIN VIN
mos XSHO pmos 0 0.5 0.45 V1 V1HOLDB VIN VIN
channel

# INPUT PAIR
# Fingers of XM1 (A) and XM2 (B) in ABBAABBA between dummies, all in the TAIL well.
mos XDUM_P0 pmos 0 30 3 TAIL TAIL TAIL TAIL
set finger 0
foreach side {A B B A A B B A} {
    if {$side eq "A"} {
        mos XM1_$finger pmos 0 30 3 VD INA TAIL TAIL
    } else {
        mos XM2_$finger pmos 0 30 3 V1 REFI TAIL TAIL
    }
    incr finger
}
mos XDUM_P1 pmos 0 30 3 TAIL TAIL TAIL TAIL
channel

# SPLIT-LENGTH LOADS AND NMOS SWITCHES
# Each device is two 4 um halves, placed so that all four share one centroid:
# bottom A, top B, top A, bottom B, mirrored.
mos XDUM_L0 nmos 0 4 6 VSS VSS VSS VSS
foreach {part half} {BA 0 TB 0 TA 0 BB 0 BB 1 TA 1 TB 1 BA 1} {
    switch $part {
        TA {mos XMLTA_$half nmos 0 4 2 VD VD XA VSS}
        BA {mos XMLBA_$half nmos 0 4 6 XA VD VSS VSS}
        TB {mos XMLTB_$half nmos 0 4 2 V1 VD VX VSS}
        BB {mos XMLBB_$half nmos 0 4 6 VX VD VSS VSS}
    }
}
mos XDUM_L1 nmos 0 4 6 VSS VSS VSS VSS
mos XSF nmos 3 1 0.45 INA CALB FB VSS
mos XSR nmos 0 1 0.45 INA CAL REFI VSS
mos XSRS nmos 0 0.6 0.45 V1 V1RST VR VSS
mos XSRD nmos 0 0.3 0.45 V1 V1RSTB V1 VSS
channel

# STEERING SWITCHES
# Each pair sits in the well of its own cell node.
foreach k {0 1 2 3 4} {
    mos XSA$k pmos 3 0.5 0.45 VD T${k}B N$k N$k
    mos XSB$k pmos 0 0.5 0.45 V1 T$k N$k N$k
}
mos XSHB pmos 3 0.5 0.45 V1 HALFB NH NH
mos XSHD pmos 0 0.5 0.45 VSS HALF NH NH

# CAL SWITCH AND RM
mos XSM pmos 3 10 0.45 CMT CAL VOUT VOUT
set row_x [expr {$row_x + 3}]
set switch_top $row_top
set bbox [place XRM rppd 0 w $rm_width l $rm_length bar 0 guard 0 vias 0]
select cell XRM
rotate 90
select cell XRM
move to [lindex $bbox 0] [expr {[lindex $bbox 1] + 1.0}]
set row_top $switch_top
pin XRM R1 CMR
pin XRM R2 CMT
channel

# CM AND CC
# Left of the trunks. Top plates are joined by a TopMetal1 bar over the top edge of each cap,
# bottom plates by a Metal5 bar over its bottom edge, since the generator's plate tabs end
# at different heights. Both bars run right to their nets' trunks.
set ports {VIN VSS REFI FB VOUT V1 VD VR ITAIL IUNIT T0 T1 T2 T3 T4 T0B T1B T2B T3B T4B
           HALF HALFB CAL CALB V1RST V1RSTB V1HOLDB}
set trunk_nets {}
set seen {}
foreach track $tracks {
    set net [lindex $track 0]
    if {[dict exists $seen $net] || $net in {VOUT VX CMR V1}} {
        if {$net ni $trunk_nets} {lappend trunk_nets $net}
    }
    dict set seen $net 1
}
set trunk_left [expr {-2.0 - 0.7 * [llength $trunk_nets]}]
proc trunk_x {net} {
    global trunk_nets
    return [expr {-2.0 - 0.7 * [lsearch $trunk_nets $net]}]
}

set cm_span [expr {$cm_count * ($cm_side + 1.2) - 1.2}]
set row_x [expr {$trunk_left - 6.0 - $cm_span}]
set row_y 0.0
set cm [place XCM cap_cmim 0 w $cm_side l $cm_side nx $cm_count ny $cm_count]
set row_y [expr {[lindex $cm 3] + 6.0}]
set row_x [expr {$trunk_left - 6.0 - $cc_side}]
set cc [place XCC cap_cmim 0 w $cc_side l $cc_side]

proc plates {bbox top bottom} {
    global straps
    lassign $bbox x1 y1 x2 y2
    rect metal5 $x1 [expr {$y1 - 1.5}] [expr {[trunk_x $bottom] + 0.6}] [expr {$y1 + 1.5}]
    lappend straps [list $bottom [expr {$y1 - 0.75}] 0]
    rect metal6 $x1 [expr {$y2 - 1.5}] [expr {[trunk_x $top] + 1.8}] [expr {$y2 + 2.0}]
    lappend straps [list $top [expr {$y2 + 1.0}] 1]
}
plates $cm CMR V1
plates $cc VOUT VX

# TRUNKS AND TRACKS
foreach net $trunk_nets {
    set x [trunk_x $net]
    set ys {}
    foreach track $tracks {
        lassign $track name y
        if {$name ne $net} continue
        lappend ys $y
        rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    foreach strap $straps {
        lassign $strap name y top
        if {$name ne $net} continue
        lappend ys $y
        rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        if {$top} {
            rect metal5 [expr {$x - 0.3}] [expr {$y - 0.8}] [expr {$x + 1.8}] [expr {$y + 0.8}]
            rect via5 [expr {$x + 0.3}] [expr {$y - 0.7}] [expr {$x + 1.7}] [expr {$y + 0.7}]
        }
    }
    rect metal4 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}
foreach track $tracks {
    lassign $track net y x1 x2
    if {$net in $trunk_nets} {set x1 [trunk_x $net]}
    rect metal3 [expr {$x1 - 0.25}] [expr {$y - 0.15}] [expr {$x2 + 0.25}] [expr {$y + 0.15}]
}

# PORT LABELS
foreach net $ports {
    if {$net in $trunk_nets} {
        set x [trunk_x $net]
        set track [lsearch -inline -index 0 $tracks $net]
        set y [lindex $track 1]
        box values $x $y $x $y
        label $net c metal4
    } else {
        set track [lsearch -inline -index 0 $tracks $net]
        lassign $track net y x1
        box values $x1 $y $x1 $y
        label $net c metal3
    }
    port make
}

save ea
gds write ea.gds
quit -noprompt
