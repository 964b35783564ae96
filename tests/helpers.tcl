# Test helpers

# Compare figures
# The checks add to the faults of the case that runs them.
proc within {name value expected tolerance unit} {
    upvar faults faults
    if {abs($value - $expected) > $tolerance} {
        lappend faults [format "%s = %g, expected %g within %g %s" $name $value $expected $tolerance $unit]
    }
}

proc same {name value expected} {
    upvar faults faults
    if {$value != $expected} {
        lappend faults "$name = $value, expected $expected"
    }
}

proc holds {name text pattern} {
    upvar faults faults
    if {![regexp -nocase -- $pattern $text]} {
        lappend faults "$name does not match \"$pattern\": [string map {\n { | }} $text]"
    }
}

# Run one case and report it
# The body runs at the global level, where the checks collect their faults.
proc run_case {name body} {
    global faults
    puts "running $name"
    set faults {}
    if {[catch {uplevel 1 $body} message]} {
        lappend faults "crashed: [lindex [split $message \n] 0]"
    }
    if {[llength $faults]} {
        puts "case $name FAIL [join $faults {; }]"
        incr ::failed
    } else {
        puts "case $name PASS"
        incr ::passed
    }
}

# Find where the line of a point starts
proc point_start {text point} {
    regexp -indices -line "^ *$point\t" $text match
    lindex $match 0
}
