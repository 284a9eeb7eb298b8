# Compiles a testbench with Icarus into the run folder (or build/NAME) and returns what vvp
# printed. Any failure stops the caller's bench with a non-zero exit.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

proc stop {message} {
    global bench_name
    puts stderr "$bench_name: $message"
    exit 1
}

proc icarus_run {name sources} {
    global env bench_name
    set bench_name $name
    set build [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "build/$name"}]
    set image [file join $build ${name}_tb.vvp]
    set log [file join $build ${name}_tb.log]

    # Icarus 13 or later: the benches use SystemVerilog that Debian's Icarus 12 rejects.
    if {[catch {exec iverilog -V 2>@1} version] ||
        ![regexp {Icarus Verilog version (\d+)} $version -> major] || $major < 13} {
        stop "Icarus Verilog 13 or later is needed: [lindex [split $version \n] 0]"
    }

    # the sources as they stand in the tree
    file mkdir $build
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $image {*}$sources 2>@1} output]} {
        puts $output
        stop "iverilog failed"
    }

    set status [catch {exec vvp -n $image > $log 2>@1} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        puts $text
        stop "vvp failed: $message"
    }
    return $text
}
