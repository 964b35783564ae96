# Block bench runner
#
# Usage: tclsh scripts/run_deck.tcl DECK CORNER NETLIST...
# Runs a block deck outside signoff, with the kit's models at one of the
# specification's corners, in build/runs/bench/DECK-CORNER/.

lassign $argv deck corner
set netlists [lrange $argv 2 end]
set corners {
    tt_1v80_27c  {tt 1.8 27 typical}
    ss_1v70_m20c {ss 1.7 -20 high}
    ff_1v90_85c  {ff 1.9 85 low}
}
if {![dict exists $corners $corner] || ![file readable $deck]} {
    puts stderr "usage: run_deck.tcl DECK CORNER NETLIST... (corner one of [dict keys $corners])"
    exit 2
}
lassign [dict get $corners $corner] process vdd temp rescap
set root [file normalize [file dirname [info script]]/..]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set folder [file join $root build runs bench "[file rootname [file tail $deck]]-$corner"]
file mkdir $folder

# write the header, the netlists and the deck
set text "* [file tail $deck] at $corner\n"
append text ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $process\n"
append text ".temp $temp\n.param vdd=$vdd\n"
foreach netlist $netlists {
    append text ".include [file normalize $netlist]\n"
}
set handle [open $deck]
set body [read $handle]
close $handle
regsub {^[^\n]*\n} $body {} body
append text [string map [list {$ROOT} $root] $body]
set run [file join $folder run.sp]
set handle [open $run w]
puts -nonewline $handle $text
close $handle

# run ngspice and pass its figures through
puts "running [file tail $deck] at $corner in $folder"
cd $folder
if {[catch {exec ngspice -b $run 2>@1} log]} {
    set handle [open [file join $folder run.log] w]
    puts $handle $log
    close $handle
    if {![regexp -line {^\S+ = } $log]} {
        puts stderr "ngspice failed on $run (log in $folder/run.log)"
        exit 1
    }
}
set handle [open [file join $folder run.log] w]
puts $handle $log
close $handle
foreach line [split $log \n] {
    if {[regexp {^(\w+) = (\S+)$} $line]} { puts $line }
}
