# Model pulse runner
#
# Usage: tclsh model/run_model.tcl -params FILE -record RAW -code N ?-periods P? ?-work DIR? ?-rtl FILE?

set root [file normalize [file join [file dirname [info script]] ..]]
set started [clock milliseconds]

proc fail {message} {
    puts stderr "run_model: $message"
    exit 1
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# read the options
set params ""
set record ""
set code ""
set periods 8
set work [file join $root build model_run]
set rtl [file join $root rtl tx_control.sv]
if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
foreach {option value} $argv {
    if {$option ni {-params -record -code -periods -work -rtl}} {
        fail "unknown option $option (use -params, -record, -code, -periods, -work or -rtl)"
    }
    set [string range $option 1 end] $value
}
foreach name {params record code} {
    if {[set $name] eq ""} { fail "-$name is missing" }
}
if {![string is digit -strict $code] || $code > 7} { fail "code \"$code\" is not 0 to 7" }
if {![string is digit -strict $periods] || $periods < 1} { fail "periods \"$periods\" is not a positive whole number" }
set params [file normalize $params]
set record [file normalize $record]
set work [file normalize $work]
set rtl [file normalize $rtl]
if {![file readable $params]} { fail "cannot read parameter file $params" }
if {![file readable $rtl]} { fail "cannot read the control logic $rtl" }
file mkdir $work [file dirname $record]
file delete $record

# compile
set image [file join $work pulse_top.vvp]
set sources [list [file join $root model betuwa_model.sv] $rtl [file join $root model pulse_top.sv]]
puts "run_model: compiling [join [lmap source $sources {file tail $source}] {, }]"
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    puts stderr $message
    fail "iverilog failed"
}

# simulate
set values [file join $work values.txt]
file delete $values
puts "run_model: simulating code $code for $periods periods with [file tail $params]"
set status [catch {exec vvp -n $image +betuwa_params=$params +record=$values +code=$code +periods=$periods 2>@1} log]
write_file [file join $work run.log] $log
foreach line [split $log \n] {
    if {[regexp {^(betuwa_model|pulse_top): } $line]} { puts "  $line" }
}
if {[regexp -line {^(FATAL|ERROR|VVP ERROR)[^\n]*} $log fault]} {
    fail "simulation stopped: $fault (log in $work/run.log)"
}
if {$status} { fail "vvp failed (log in $work/run.log)" }
set warnings [regexp -all -line {^WARNING: } $log]
if {$warnings} { puts "run_model: $warnings model warnings, see $work/run.log" }
if {![regexp -line {^pulse_top: record (\d+) points} $log -> points] || $points < 2} {
    fail "the simulation wrote no record"
}
if {![file exists $values] || [file size $values] == 0} { fail "the record values are empty" }

# write the ASCII raw file
puts "run_model: writing $record ($points points)"
set header "Title: betuwa_model pulse, code $code, [file tail $params]
Date: [clock format [clock seconds] -format {%a %b %d %H:%M:%S %Y}]
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: $points
Variables:
\t0\ttime\ttime
\t1\tv(clk_in)\tvoltage
\t2\tv(out)\tvoltage
Values:
"
set output [open $record w]
puts -nonewline $output $header
set input [open $values r]
fcopy $input $output
close $input
close $output
file delete $values
if {[file size $record] <= [string length $header]} { fail "record $record holds no values" }

puts [format "run_model: done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
