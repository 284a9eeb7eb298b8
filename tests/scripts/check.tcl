set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set scratch [file join $root build tests]

# Runs one test case at global level. The case passes when its body ends without an error, and
# its result is printed as the detail.
proc test {name body} {
    set code [catch {uplevel #0 $body} detail]
    set detail [string map {\n " | "} $detail]
    # a body may end with return
    if {$code == 0 || $code == 2} {
        puts "PASS $name: $detail"
    } else {
        puts "FAIL $name: $detail"
    }
}

proc expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} { error $message }
}

proc near {value expected tolerance} {
    expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}
}

# The script must stop with an error whose message matches pattern. Returns the message.
proc expect_error {script pattern} {
    if {![catch {uplevel 1 $script} message]} { error "no error, gave \"$message\"" }
    if {![string match $pattern $message]} { error "wrong error: $message" }
    return $message
}

proc slurp {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}
