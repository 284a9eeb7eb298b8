# The extracted ea without its dummy transistors whose four terminals sit on one net: they carry
# no current and join no nets, but cost as much to simulate as any other device.
if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/shorted.tcl EXTRACTED OUTPUT"
    exit 1
}
lassign $argv source target

if {[catch {open $source} handle]} {
    puts stderr "shorted: cannot read $source"
    exit 1
}
set lines [split [read $handle] \n]
close $handle

# CONTINUATION LINES JOINED
set cards {}
foreach line $lines {
    if {[string index $line 0] eq "+" && [llength $cards]} {
        lset cards end "[lindex $cards end] [string range $line 1 end]"
    } else {
        lappend cards $line
    }
}

set kept {}
set dropped 0
set devices 0
foreach card $cards {
    if {[regexp -nocase {^x\S*\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_nmos|sg13_hv_pmos)\s} $card -> d g s b model]} {
        incr devices
        if {$d eq $g && $g eq $s && $s eq $b} {
            incr dropped
            continue
        }
    }
    lappend kept $card
}
if {$devices == 0 || ![regexp -line {^\.ends} [join $kept \n]]} {
    puts stderr "shorted: $source holds no transistors or no .ends"
    exit 1
}

set handle [open $target.tmp w]
puts -nonewline $handle [join $kept \n]
close $handle
file rename -force $target.tmp $target
puts "shorted: $dropped of $devices transistors dropped from $source"
