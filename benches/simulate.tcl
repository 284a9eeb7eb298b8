set root [pwd]
set work $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# PROJECT FILES INLINED
# ngspice does not expand $ROOT, so the parent netlists are copied in with their includes resolved.
proc inline {path} {
    return [expand [slurp $path]]
}

proc expand {text} {
    global root
    set lines {}
    foreach line [split [string map [list {$ROOT} $root] $text] \n] {
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> file] && [string match $root/* $file]} {
            lappend lines {*}[split [inline $file] \n]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# ONE SIMULATION
# Writes the deck, runs ngspice and returns the named figures; any ngspice error or missing
# figure stops the bench.
proc run_deck {name body {whole 0}} {
    global work header netlist root
    set lines [split $body \n]
    set deck [lindex $lines 0]\n
    append deck ".include \"$header\"\n.include \"$netlist\"\n"
    if {$whole} { append deck [inline $root/spice/thuvel.sp]\n }
    append deck [expand [join [lrange $lines 1 end] \n]]
    set file [file join $work $name.sp]
    set handle [open $file w]
    puts $handle $deck
    close $handle
    set log [file join $work $name.log]
    # wrdata files land in the run folder
    cd $work
    set failed [catch {exec ngspice -b $file >& $log}]
    cd $root
    if {$failed} { error "ngspice failed on $name, see $log" }
    set text [slurp $log]
    if {[regexp -line {^\s*(Error|ERROR|Fatal|error:).*|.*Timestep too small.*|.*simulation\(s\) aborted.*} $text line]} {
        error "$name: $line"
    }
    return $text
}

proc simulate {name body wanted {whole 0}} {
    return [read_figures $name [run_deck $name $body $whole] $wanted]
}

# Returns the wanted figures of a deck's log, each from a line "name = number".
proc read_figures {name text wanted} {
    set figures {}
    foreach key $wanted {
        if {![regexp -line "^$key\\s*=\\s*(\\S+)\\s*\$" $text -> value] || ![string is double -strict $value]} {
            error "$name gave no $key, see $name.log"
        }
        dict set figures $key $value
    }
    return $figures
}
