# Bench helpers

# Stop the bench with a message on stderr, which signoff reports
proc fail {message} {
    global bench
    puts stderr "$bench: $message"
    exit 1
}

proc read_file {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Run one deck, keep its log, and stop on any ngspice error
proc run_deck {path log_path} {
    set status [catch {exec ngspice -b $path 2>@1} log]
    write_file $log_path $log
    if {$status} { fail "ngspice failed on [file tail $path] (log in $log_path)" }
    set errors [lsearch -all -inline -regexp [split $log \n] {^Error|failed}]
    if {[llength $errors] > 0} { fail "ngspice: \"[lindex $errors 0]\" (log in $log_path)" }
    return $log
}
