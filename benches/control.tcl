# Control logic bench
#
# Usage: tclsh benches/control.tcl ?-params FILE? ?-work DIR? ?-rtl FILE?

set root [file normalize [file join [file dirname [info script]] ..]]
set started [clock milliseconds]

proc fail {message} {
    puts stderr "control: $message"
    exit 1
}

# read the options
set params [file join $root model params tt_1v80_27c.params]
set work [file join $root build control_bench]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} { set work $env(SIGNOFF_DIR) }
set rtl [file join $root rtl tx_control.sv]
if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
foreach {option value} $argv {
    if {$option ni {-params -work -rtl}} { fail "unknown option $option (use -params, -work or -rtl)" }
    set [string range $option 1 end] $value
}
set params [file normalize $params]
set work [file normalize $work]
set rtl [file normalize $rtl]
if {![file readable $params]} { fail "cannot read parameter file $params" }
if {![file readable $rtl]} { fail "cannot read the control logic $rtl" }
file mkdir $work

# compile
set image [file join $work control_tb.vvp]
set sources [list [file join $root model betuwa_model.sv] $rtl [file join $root benches control_tb.sv]]
puts "control: compiling [join [lmap source $sources {file tail $source}] {, }]"
if {[catch {exec iverilog -g2012 -o $image {*}$sources 2>@1} message]} {
    puts stderr $message
    fail "iverilog failed"
}

# Run the bench and pass its progress through
# The quiet step is raised to the longest the model allows, because the output voltage
# is not judged here.
puts "control: running with [file tail $params]"
set log [open [file join $work control.log] w]
set pipe [open |[list vvp -n $image +betuwa_params=$params +betuwa_quiet_ps=1000 2>@1] r]
set summary ""
set fatal ""
set warnings 0
while {[gets $pipe line] >= 0} {
    puts $log $line
    if {[regexp {^control_tb: summary failures (\d+) unknown_outputs (\d+)$} $line -> failures unknown]} {
        set summary [list $failures $unknown]
    } elseif {[regexp {^(control_tb|betuwa_model): } $line]} {
        puts "  $line"
    } elseif {[regexp {^(FAIL|UNKNOWN) } $line]} {
        puts "  $line"
    } elseif {[regexp {^WARNING: } $line]} {
        incr warnings
    } elseif {[regexp {^(FATAL|ERROR|VVP ERROR)} $line] && $fatal eq ""} {
        set fatal $line
    }
}
set status [catch {close $pipe}]
close $log
if {$warnings} { puts "control: $warnings model warnings, see $work/control.log" }
if {$fatal ne ""} { fail "simulation stopped: $fatal (log in $work/control.log)" }
if {$status} { fail "vvp failed (log in $work/control.log)" }
if {$summary eq ""} { fail "the bench ended without its summary (log in $work/control.log)" }

puts [format "control: done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
puts "failures = [lindex $summary 0]"
puts "unknown_outputs = [lindex $summary 1]"
