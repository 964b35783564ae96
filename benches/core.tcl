# Core-alone bench
#
# Usage: tclsh benches/core.tcl
# Runs benches/core.sp with the trim code of this corner from trim/codes.csv.

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches trim_code.tcl]

proc fail {message} {
    puts stderr "core: $message"
    exit 1
}

# check the settings from signoff
foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set folder $env(SIGNOFF_DIR)
if {[catch {trim_code $root $env(SIGNOFF_CORNER)} found]} { fail $found }
lassign $found code source
puts "corner $env(SIGNOFF_CORNER), trim code $code from $source"

# write the deck from the template with this code
if {[catch {open [file join $root benches core.sp]} handle]} { fail "cannot read benches/core.sp" }
set template [read $handle]
close $handle
regsub {^[^\n]*\n} $template {} body
if {[regsub -line {^\.param code=.*$} $body ".param code=$code" body] != 1} {
    fail "benches/core.sp has no .param code line"
}
set deck "* core alone at $env(SIGNOFF_CORNER), code $code\n.include $env(SIGNOFF_HEADER)\n.include $env(SIGNOFF_NETLIST)\n$body"
set path [file join $folder core.sp]
set handle [open $path w]
puts -nonewline $handle $deck
close $handle

# simulate and pass the figures on; a failed measure fails the bench
set status [catch {exec ngspice -b $path 2>@1} log]
set handle [open [file join $folder core.log] w]
puts $handle $log
close $handle
if {[regexp -nocase -line {^.*(failed|error).*$} $log line]} { fail "ngspice: $line (log in $folder/core.log)" }
if {$status} { fail "ngspice failed (log in $folder/core.log)" }
set printed 0
foreach name {step1_ps step2_ps step3_ps step4_ps mean_step_ps step_spread_pct vpp_mv} {
    if {![regexp -line "^$name\\s+=\\s+(\\S+)" $log -> value] || ![string is double -strict $value]} {
        fail "no $name in $folder/core.log"
    }
    puts "$name = $value"
}
