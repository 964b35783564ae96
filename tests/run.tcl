# Test runner

set tests [file dirname [file normalize [info script]]]

# read the listed misses
set misses [dict create]
set listing [file join $tests known_misses]
if {[file exists $listing]} {
    set channel [open $listing r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

set passed 0
set failed 0
set unlisted 0
set seen {}

# Record one case result
proc result {name verdict detail} {
    global passed failed unlisted misses seen
    lappend seen $name
    if {$verdict eq "PASS"} {
        incr passed
        puts "$name PASS"
    } elseif {[dict exists $misses $name]} {
        incr failed
        puts "$name MISS (listed: [dict get $misses $name]) $detail"
    } else {
        incr failed
        incr unlisted
        puts "$name FAIL $detail"
    }
}

# run each test file in its own interpreter
foreach file [lsort [glob -nocomplain -directory $tests test_*.tcl]] {
    set tail [file tail $file]
    puts "== $tail"
    set cases 0
    set faults 0
    set summary ""
    set pipe [open |[list [info nameofexecutable] $file 2>@1] r]
    while {[gets $pipe line] >= 0} {
        if {[regexp {^case (\S+) (PASS|FAIL) ?(.*)$} $line -> name verdict detail]} {
            result $name $verdict $detail
            incr cases
            if {$verdict eq "FAIL"} {
                incr faults
            }
        } elseif {[regexp {^(\d+) passed, (\d+) failed$} $line -> good bad]} {
            set summary [expr {$good + $bad}]
        } else {
            puts "  $line"
        }
    }
    set status [catch {close $pipe} message]
    if {$cases == 0 || $summary ne $cases} {
        set said [expr {$summary eq "" ? "no summary line" : "a summary of $summary cases"}]
        result $tail FAIL "reported $cases cases and $said"
    } elseif {$status && $faults == 0} {
        result $tail FAIL "exited with an error: [lindex [split $message \n] 0]"
    }
}

foreach name [dict keys $misses] {
    if {$name ni $seen} {
        puts "note: listed miss $name did not run"
    }
}
puts "$passed passed, $failed failed"
exit [expr {$unlisted > 0}]
