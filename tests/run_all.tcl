set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# LISTED MISSES
set misses {}
set handle [open tests/misses.txt]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    dict set misses [lindex $line 0] [lrange $line 1 end]
}
close $handle

set passed 0
set failed 0
set listed 0
proc report {name ok detail} {
    global passed failed listed misses
    if {$ok} {
        incr passed
        puts "PASS $name: $detail"
        if {[dict exists $misses $name]} { puts "     $name passes but is still listed in tests/misses.txt" }
    } elseif {[dict exists $misses $name]} {
        incr listed
        puts "MISS $name (listed: [dict get $misses $name]): $detail"
    } else {
        incr failed
        puts "FAIL $name: $detail"
    }
}

# SEARCH TEST
if {[catch {exec tclsh tests/search/run.tcl 2>@1} output]} {
    report search 0 [lindex [split [string trim $output] \n] end-1]
} else {
    report search 1 [lindex [split [string trim $output] \n] end]
}

puts "listed misses: $listed"
puts "$passed passed, [expr {$failed + $listed}] failed"
exit [expr {$failed > 0}]
