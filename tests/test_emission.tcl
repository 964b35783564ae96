# Emission measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root measure emission.tcl]
source $script
source [file join $root tests helpers.tcl]
file mkdir $cases
cd $cases

set passed 0
set failed 0
set pi [expr {acos(-1)}]

# Limits that the cases reach, from 47 CFR 15.517: (c) in 1 MHz from 0.96 to
# 1.61 GHz, from 1.61 to 1.99 GHz, and from 1.99 to 3.1 GHz and from 3.1 to
# 10.6 GHz, (d) in 1 kHz in the GPS bands, (e) in 50 MHz.
set below_gps -75.3
set above_gps -53.3
set below_3g1 -51.3
set uwb -41.3
set gps -85.3
set peak 0.0

# Power of a sine of amplitude a into 50 ohm, in dBm
proc line_dbm {a} {
    expr {10.0 * log10($a * $a / (2 * 50.0) / 1e-3)}
}

# Write and simulate a record of sines on the output
# Each tone is a multiple of 100 MHz, so the train is periodic with the clock. The
# 5 ps step is the one that the pulse bench takes.
proc write_record {name tones {filetype ascii}} {
    set terms {}
    foreach {amplitude frequency phase} $tones {
        lappend terms "$amplitude*sin([expr {2 * $::pi * $frequency}]*time + $phase)"
    }
    set deck [open $name.sp w]
    puts $deck "Emission measurement test record $name"
    puts $deck "vclk clk_in 0 sin(0 0.3 100meg 0 0 -90)"
    puts $deck "bout out 0 v = '[join $terms { + }]'"
    puts $deck ".control"
    puts $deck "set num_threads=1"
    puts $deck "tran 5p 25n 0 5p"
    puts $deck "set filetype=$filetype"
    puts $deck "write $name.raw v(clk_in) v(out)"
    puts $deck "quit 0"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    file delete $name.raw
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        error "ngspice failed on $name.sp: $message"
    }
    if {![file exists $name.raw]} {
        error "ngspice wrote no $name.raw (see $name.log)"
    }
    file join [pwd] $name.raw
}

# Run the command line and return its exit code and output
proc run_command {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "command line did not run: $output"
        }
        set code [lindex $errorcode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $code $output
}

# Compare figures
proc at_least {name value least unit} {
    upvar faults faults
    if {$value < $least} {
        lappend faults [format "%s = %g, expected at least %g %s" $name $value $least $unit]
    }
}

# Show the margins of a measurement
proc show {results} {
    foreach name $::emission::names {
        set entry [dict get $results $name]
        puts [format "  %s: margin %.2f dB at %.2f GHz, %.2f dBm against %.1f dBm" $name \
            [dict get $entry margin_db] [expr {[dict get $entry frequency] / 1e9}] \
            [dict get $entry level_dbm] [dict get $entry limit_dbm]]
    }
}

# Check one limit's margin against the line that should set it
proc check_limit {results name frequency level limit} {
    upvar faults faults
    set entry [dict get $results $name]
    within "$name frequency" [expr {[dict get $entry frequency] / 1e9}] [expr {$frequency / 1e9}] 1e-6 GHz
    within "$name level" [dict get $entry level_dbm] $level 0.05 dB
    same "$name limit" [dict get $entry limit_dbm] $limit
    within "$name margin" [dict get $entry margin_db] [expr {$limit - $level}] 0.05 dB
}

# one sine between the GPS band and 1.99 GHz
run_case emission_sine {
    set amplitude 0.01
    set record [write_record emission_sine [list $amplitude 1.7e9 0.3]]
    set results [::emission::measure [list $record]]
    show $results
    set level [line_dbm $amplitude]
    puts [format "  expected: 1.7 GHz line %.2f dBm" $level]
    check_limit $results average 1.7e9 $level $above_gps
    check_limit $results peak 1.7e9 $level $peak
    set spectrum [::emission::spectrum $record]
    same "line count" [llength [dict get $spectrum lines]] 120
    foreach line [dict get $spectrum lines] {
        lassign $line frequency watts
        if {abs($frequency - 1.7e9) > 1e6} {
            at_least "line at [expr {$frequency / 1e9}] GHz below the sine" \
                [expr {$level - [::emission::dbm $watts]}] 60 dB
        }
    }
    lassign [run_command $record] code output
    same "exit code" $code 0
    holds output $output {average_margin_db = -23\.30}
    holds output $output {average_limit_dbm = -53\.3}
    holds output $output {note: lines below 0\.96 GHz .*15\.209.* not judged}
}

# a line on the 3.1 GHz edge, whose 1 MHz band reaches below it
run_case emission_band_edge {
    set amplitude 0.01
    set record [write_record emission_band_edge [list $amplitude 3.1e9 1.1]]
    set results [::emission::measure [list $record]]
    show $results
    check_limit $results average 3.1e9 [line_dbm $amplitude] $below_3g1
}

# lines inside and outside the upper GPS band
run_case emission_gps_inside {
    set amplitude 0.001
    set record [write_record emission_gps_inside [list $amplitude 1.6e9 0.0]]
    set results [::emission::measure [list $record]]
    show $results
    set level [line_dbm $amplitude]
    check_limit $results gps_high 1.6e9 $level $gps
    check_limit $results average 1.6e9 $level $below_gps
    at_least "gps_low margin" [dict get $results gps_low margin_db] 40 dB
}

run_case emission_gps_outside {
    set amplitude 0.001
    set record [write_record emission_gps_outside [list $amplitude 1.5e9 0.0]]
    set results [::emission::measure [list $record]]
    show $results
    check_limit $results average 1.5e9 [line_dbm $amplitude] $below_gps
    foreach name {gps_low gps_high} {
        at_least "$name margin" [dict get $results $name margin_db] 40 dB
    }
}

# two records of unequal emission, in both orders
# The first is worse at 4.2 GHz and the second at 1.6 GHz, so each limit
# takes its margin from its own record.
foreach order {high_first gps_first} {
    run_case emission_pair_$order {
        set strong_high [write_record emission_strong_high {0.0001 1.6e9 0.0 0.02 4.2e9 0.5}]
        set strong_gps [write_record emission_strong_gps {0.0003 1.6e9 0.0 0.005 4.2e9 0.5}]
        set records [list $strong_high $strong_gps]
        if {$order eq "gps_first"} { set records [lreverse $records] }
        puts "  records: [join [lmap record $records {file tail $record}] {, }]"
        set results [::emission::measure $records]
        show $results
        check_limit $results average 4.2e9 [line_dbm 0.02] $uwb
        check_limit $results peak 4.2e9 [line_dbm 0.02] $peak
        check_limit $results gps_high 1.6e9 [line_dbm 0.0003] $gps
        same "average record" [file tail [dict get $results average record]] emission_strong_high.raw
        same "peak record" [file tail [dict get $results peak record]] emission_strong_high.raw
        same "gps_high record" [file tail [dict get $results gps_high record]] emission_strong_gps.raw
        lassign [run_command {*}$records] code output
        same "exit code" $code 0
        holds output $output {gps_high_record = .*strong_gps\.raw}
    }
}

# the same sine written as a binary record
run_case emission_binary {
    set ascii [::emission::measure [list [file join $cases emission_sine.raw]]]
    set record [write_record emission_sine_binary [list 0.01 1.7e9 0.3] binary]
    set results [::emission::measure [list $record]]
    show $results
    foreach name $::emission::names {
        within "$name margin against the ASCII record" [dict get $results $name margin_db] \
            [dict get $ascii $name margin_db] 0.01 dB
    }
}

# damaged and missing records
proc damage {name source edit} {
    set channel [open $source rb]
    set text [read $channel]
    close $channel
    set text [apply [list {text} $edit] $text]
    set channel [open $name.raw wb]
    puts -nonewline $channel $text
    close $channel
    file join [pwd] $name.raw
}

proc check_damaged {record pattern} {
    upvar faults faults
    lassign [run_command $record] code output
    puts "  [string trim $output]"
    same "exit code" $code 2
    holds "message" $output $pattern
    if {[llength [split [string trim $output] \n]] != 1} {
        lappend faults "message is not one line"
    }
    if {![catch {::emission::measure [list $record]} message]} {
        lappend faults "the Tcl interface returned margins"
    } else {
        holds "Tcl error" $message $pattern
    }
}

set ascii [file join $cases emission_sine.raw]
set binary [file join $cases emission_sine_binary.raw]

run_case emission_missing {
    set record [file join $cases emission_missing.raw]
    file delete $record
    check_damaged $record {missing\.raw does not exist}
}

run_case emission_truncated {
    set record [damage emission_truncated $ascii {
        string range $text 0 [point_start $text 3000]-1
    }]
    check_damaged $record {truncated: 3000 complete points of}
}

run_case emission_truncated_binary {
    set record [damage emission_truncated_binary $binary {
        string range $text 0 end-100
    }]
    check_damaged $record {truncated: [0-9]+ complete points of}
}

run_case emission_garbled {
    set record [damage emission_garbled $ascii {
        set start [point_start $text 2000]
        set line [string first "\n\t" $text $start]
        set end [string first "\n" $text $line+1]
        string replace $text $line+2 $end-1 "-1.2x34e-03"
    }]
    check_damaged $record {line [0-9]+: value "-1\.2x34e-03" is not a number}
}

run_case emission_garbled_binary {
    set record [damage emission_garbled_binary $binary {
        set start [expr {[string first "\nBinary:\n" $text] + 9 + 24 * 2000}]
        string replace $text $start $start+7 [binary format q NaN]
    }]
    check_damaged $record {point 2000: value .* is not a number}
}

# a record shorter than a clock period after its first rising crossing
run_case emission_no_whole_period {
    set record [damage emission_no_whole_period $ascii {
        set cut [point_start $text 2400]
        regsub {No\. Points:\s*\d+} [string range $text 0 $cut-1] "No. Points: 2400"
    }]
    check_damaged $record {too few to check its period|no rising clock crossing followed by a whole period}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
