set root [file normalize [file join [file dirname [info script]] ../..]]
cd $root
set work build/tests/calibration
file mkdir $work

# AMPLIFIER WITH AN OFFSET SOURCE
set handle [open spice/ea.sp]
set text [read $handle]
close $handle
set gate "XM2 V1 REFI TAIL TAIL"
if {[string first $gate $text] < 0} { puts "error: input device line not found in spice/ea.sp"; exit 1 }
set text [string map [list $gate "VOS REFOS REFI \{vos\}\nXM2 V1 REFOS TAIL TAIL"] $text]
set handle [open $work/ea_offset.sp w]
puts -nonewline $handle $text
close $handle

# CONFIGURATION
set handle [open tests/thuvel_tests.toml]
set base [read $handle]
close $handle
regexp {\[library\].*?schematic = "spice/\{cell\}.sp"} $base library
set handle [open $work/calibration.toml w]
puts $handle "include = \"signoff/thuvel.limits.toml\"\nname = \"calibration\"\n\n$library\n"
puts $handle "\[\[cell\]\]\nname = \"ea\"\nschematic = \"$work/ea_offset.sp\"\n"
puts $handle "\[\[bench\]\]\nname = \"cal\"\ndeck = \"tests/calibration/cal.sp\""
close $handle

# CODES AT SEVERAL OFFSETS
# The runs go in parallel, each in its own output folder.
proc codes_at {offsets} {
    global work
    set pipes {}
    set index 0
    foreach offset $offsets {
        lappend pipes [open "|signoff sim $work/calibration.toml cal --corner tt --at vos=$offset --out $work/run$index 2>@1" r]
        incr index
    }
    set codes {}
    foreach pipe $pipes offset $offsets {
        set output [read $pipe]
        if {[catch {close $pipe}]} { error "signoff sim failed at $offset V: [lindex [split $output \n] 0]" }
        if {![regexp {trim_code=([0-9.]+)} $output -> code]} { error "no trim code at $offset V: $output" }
        lappend codes [expr {int($code)}]
    }
    return $codes
}

# LSB FROM THE TRIM SPAN
if {[catch {exec signoff sim signoff/thuvel.toml trimdac --corner tt 2>@1} output]
    || ![regexp {span_up_mv=([-0-9.e]+)} $output -> span]} {
    puts "error: trimdac gave no span: [lindex [split $output \n] 0]"
    exit 1
}
set lsb [expr {$span / 15.5 * 1e-3}]
puts [format "LSB %.4f mV" [expr {$lsb * 1e3}]]

# BOUNDARY
# Eight offsets from 0 to 1.5 LSB, then six more inside the step where the code changed, which
# places the boundary to 0.03 LSB; then 0.1 LSB either side of it.
if {[catch {
    set step [expr {1.5 * $lsb / 7}]
    set offsets {}
    for {set k 0} {$k < 8} {incr k} { lappend offsets [expr {$k * $step}] }
    set codes [codes_at $offsets]
    set first [lsearch -not -exact $codes [lindex $codes 0]]
    if {$first < 0} { error "no code boundary within 1.5 LSB (codes $codes)" }
    set low [lindex $offsets [expr {$first - 1}]]
    set code_low [lindex $codes 0]

    set fine [expr {$step / 7}]
    set offsets {}
    for {set k 1} {$k < 7} {incr k} { lappend offsets [expr {$low + $k * $fine}] }
    set high [expr {$low + $step}]
    foreach offset $offsets code [codes_at $offsets] {
        if {$code == $code_low} { set low $offset } elseif {$offset < $high} { set high $offset }
    }
    set boundary [expr {($low + $high) / 2}]
    lassign [codes_at [list [expr {$boundary - 0.1 * $lsb}] [expr {$boundary + 0.1 * $lsb}]]] below above
} message]} {
    puts "error: $message"
    exit 1
}
set line [format "boundary at %.3f LSB, code %d at -0.1 LSB and %d at +0.1 LSB" [expr {$boundary / $lsb}] $below $above]
if {abs($above - $below) == 1} {
    puts "flips: $line"
    exit 0
}
puts "no flip: $line"
exit 1
