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

# MEASUREMENT SCRIPTS
# Each script prints a PASS or FAIL line a case and DONE at its end. A script that crashes, hangs
# or stops early fails as a whole, besides the cases it never printed.
foreach script {calibration decision fit flow offsets} {
    set status [catch {exec timeout 120 tclsh tests/scripts/$script.tcl 2>@1} output options]
    set cases 0
    set done 0
    set other {}
    foreach line [split $output \n] {
        if {[regexp {^(PASS|FAIL) ([a-z0-9_]+): ?(.*)$} $line -> verdict name detail]} {
            report $name [expr {$verdict eq "PASS"}] $detail
            incr cases
        } elseif {$line eq "DONE"} {
            set done 1
        } elseif {$line ne "" && $line ne "child process exited abnormally"} {
            lappend other $line
        }
    }
    if {$status || !$done || !$cases} {
        set reason [lindex $other 0]
        set error [dict get $options -errorcode]
        if {[lindex $error 0] eq "CHILDSTATUS" && [lindex $error 2] == 124} { set reason "timed out after 120 s" }
        report scripts_$script 0 "tests/scripts/$script.tcl stopped after $cases cases: $reason"
    }
}

puts "listed misses: $listed"
puts "$passed passed, [expr {$failed + $listed}] failed"
exit [expr {$failed > 0}]
