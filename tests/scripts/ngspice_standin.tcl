# NGSPICE_STANDIN holds the synthetic amplifier as a dict: gm, lsb, boundary_lsb, slope_v, and
# garble for a residual line with its unit attached.
set settings $env(NGSPICE_STANDIN)
set handle [open [lindex $argv end]]
set deck [read $handle]
close $handle

# GAIN DECK
if {[string match "*input transconductance*" [lindex [split $deck \n] 0]]} {
    puts "gm = [dict get $settings gm]"
    puts "lsb_current = [dict get $settings lsb]"
    exit 0
}

# CALIBRATION DECK
# Every offset current is noted in currents.txt of the run folder for the test to check.
if {![regexp -line {^\.param ios=(\S+)$} $deck -> current]} {
    puts "Error: no offset current in the deck"
    exit 1
}
set handle [open currents.txt a]
puts $handle $current
close $handle

set lsb [dict get $settings lsb]
set x [expr {$current / $lsb - [dict get $settings boundary_lsb]}]
set code [expr {min(max(17 + int(floor($x)), 0), 31)}]
set residual [expr {[dict get $settings slope_v] * $x}]
puts "trim_code = $code"
if {[dict get $settings garble]} {
    puts [format "residual_v = %.6eV" $residual]
} else {
    puts [format "residual_v = %.6e" $residual]
}
