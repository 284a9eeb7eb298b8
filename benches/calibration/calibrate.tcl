source [file join [pwd] benches/simulate.tcl]
source [file join [pwd] benches/calibration/boundary.tcl]

set gain_deck [slurp $root/benches/calibration/gain.sp]
set cal_deck [slurp $root/benches/calibration/cal.sp]
set runs 0

if {[catch {
    lassign [amplifier [simulate gain $gain_deck {gm lsb_current}]] gm lsb
    set boundary [find_boundary calibrate $lsb]
    lassign [codes_around calibrate $boundary $lsb] below above
} message]} {
    puts stderr "calibration: $message"
    exit 1
}

puts [join [calibration_figures $gm $lsb $boundary $below $above] \n]
puts "cal_runs = $runs"
