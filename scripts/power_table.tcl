# Datasheet power and energy table
#
# Usage: tclsh scripts/power_table.tcl ?RUN? ?CROSSINGS? ?-sim? ?-output FILE?
# RUN is a sign-off run of signoff/betuwa.toml, or with -sim a folder of
# signoff sim that holds the pulse bench at the three corners, and CROSSINGS
# is a sign-off run of signoff/crossings.toml.

source [file join [file dirname [file normalize [info script]]] run_data.tcl]

set root $::run_data::root
set corners $::run_data::corners

# pulse rate of every pulse bench run
set prf 100e6

proc fail {message} {
    puts stderr "power_table: $message"
    exit 1
}

proc say {message} {
    puts "power_table: $message"
    flush stdout
}

# read the arguments
set runs {}
set output [file join $root doc power_table.rst]
set sim 0
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        -output {
            if {![llength $arguments]} { fail "$argument needs a value" }
            set arguments [lassign $arguments output]
        }
        -sim { set sim 1 }
        default {
            if {[string match -* $argument]} { fail "unknown option $argument (use -sim or -output)" }
            lappend runs [file normalize $argument]
        }
    }
}
if {[llength $runs] > 2} { fail "give at most two runs, the corners and the crossings" }
set defaults [list [file join $root build signoff betuwa] [file join $root build signoff crossings]]
lassign [concat $runs [lrange $defaults [llength $runs] end]] run crossings
foreach {folder config} [list $run signoff/betuwa.toml $crossings signoff/crossings.toml] {
    if {![file isdirectory $folder]} { fail "no sign-off run in $folder (run signoff run $config first)" }
}

# read both runs
foreach step {
    {set label [expr {$sim ? [::run_data::sim_label $run] : [::run_data::label $run]}]}
    {set crossings_label [::run_data::label $crossings]}
    {set values [::run_data::values $run]}
    {set crossings_values [::run_data::values $crossings]}
    {set table [::run_data::table $run]}
    {set crossings_table [::run_data::table $crossings]}
    {set specs [::run_data::benches signoff/betuwa.toml]}
    {set crossings_specs [::run_data::benches signoff/crossings.toml]}
} {
    if {[catch $step message]} { fail $message }
}
say "reading $label from $run"
say "reading $crossings_label from $crossings"

# Limit of a row, from the run's own table
proc limit {table specs row} {
    set about [dict get $specs $row about]
    foreach entry $table {
        if {[dict get $entry about] eq $about} { return "[dict get $entry limit] [dict get $entry unit]" }
    }
    fail "the run's table.md has no row \"$about\" ($row)"
}

# Only value of a row at one corner, without mismatch
proc single {values row corner} {
    set found [::run_data::pick $values $row $corner 0]
    if {[llength $found] != 1} {
        fail "values.csv holds [llength $found] values of $row at $corner, not one"
    }
    lindex $found 0
}

# read the energy at the sign-off corners and the power at typical
# The power row and the energy come from one supply average, so they must agree.
set lines {}
set energy_limit [limit $table $specs energy_corners]
set run_name [expr {$sim ? "signoff sim" : [lindex $label 2]}]
foreach corner $corners {
    if {[catch {::run_data::bench_run [file join $run spec pulse $corner]} bench]} { fail $bench }
    set energy [single $values energy_corners $corner]
    set power [expr {$energy * 1e-12 * $prf * 1e3}]
    if {$corner eq "tt_1v80_27c"} {
        set measured [single $values power $corner]
        if {abs($measured - $power) > 1e-3 * $measured} {
            fail [format "power %.4g mW at %s is not its energy %.4g pJ at 100 MHz" $measured $corner $energy]
        }
        set power $measured
    }
    lappend lines [list $run_name "$corner, code [dict get $bench code]" [dict get $bench control] \
        [dict get $bench netlist] [format %.2f $energy] [format %.3f $power] $energy_limit]
    say [format "%s: %.2f pJ, %.3f mW, %s" $corner $energy $power [dict get $bench control]]
}

# read the energy at every crossing
set crossing_limit [limit $crossings_table $crossings_specs crossing_energy]
set crossing_name [lindex $crossings_label 2]
set seen 0
foreach entry $crossings_values {
    if {[dict get $entry row] ne "crossing_energy" || [string match "* sample *" [dict get $entry where]]} continue
    set corner [dict get $entry where]
    if {[catch {::run_data::bench_run [file join $crossings spec pulse $corner]} bench]} { fail $bench }
    set energy [dict get $entry value]
    set power [expr {$energy * 1e-12 * $prf * 1e3}]
    lappend lines [list $crossing_name "$corner, code [dict get $bench code]" [dict get $bench control] \
        [dict get $bench netlist] [format %.2f $energy] [format %.3f $power] $crossing_limit]
    say [format "%s: %.2f pJ, %.3f mW, %s" $corner $energy $power [dict get $bench control]]
    incr seen
}
if {!$seen} { fail "[file join $crossings spec values.csv] holds no crossing_energy row" }

# write the list-table
proc relative {path} {
    set root $::run_data::root
    expr {[string first $root/ $path] == 0 ? [string range $path [string length $root/] end] : $path}
}
set text ".. Generated by scripts/power_table.tcl from $label ([relative $run]) and $crossings_label ([relative $crossings]); do not edit.

.. list-table:: Supply energy per pulse and supply power at 100 MHz PRF (``pulse`` bench)
   :header-rows: 1
   :widths: 11 25 16 14 12 11 11

   * - Run
     - Corner or crossing
     - Control pins
     - Netlist
     - Energy per pulse (pJ)
     - Supply power (mW)
     - Energy limit
"
foreach line $lines {
    set first 1
    foreach cell $line {
        append text "[expr {$first ? {   * - } : {     - }}]$cell" \n
        set first 0
    }
}
set channel [open $output w]
puts -nonewline $channel $text
close $channel
say "wrote $output ([llength $lines] lines)"
