# Whole-generator pulse bench
#
# Usage: tclsh benches/pulse.tcl CORE ?static?
# Run by signoff with SIGNOFF_* set. CORE is pulse_core or pulse_core_schematic,
# and static keeps the control pins static in the typical run too.

set root [file normalize [file join [file dirname [info script]] ..]]
set bench pulse
source [file join $root benches common.tcl]
source [file join $root measure pulse.tcl]
source [file join $root benches trim_code.tcl]

# settings from signoff
foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set core [lindex $argv 0]
set pins [lindex $argv 1]
if {$core ni {pulse_core pulse_core_schematic} || $pins ni {"" static}} {
    fail "usage: pulse.tcl pulse_core|pulse_core_schematic ?static?"
}
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)

# take the trim code from --at code=N, or else from the table row of this corner
if {[catch {trim_code $root $corner} found]} { fail $found }
lassign $found code source
set trim {}
foreach bit {2 1 0} { lappend trim [expr {($code >> $bit) & 1 ? $vdd : 0}] }
puts "corner $corner, trim code $code from $source, core $core"

# include the routed control logic in the typical run without mismatch
# The mismatch samples and the other corners hold fire_n and the trim code at the
# pins, which halves their run time. The typical run is the one that the power
# rows judge, so it carries tx_control clocked by clk_sq.
set header [read_file $env(SIGNOFF_HEADER)]
set with_control [expr {$corner eq "tt_1v80_27c" && $source eq "trim/codes.csv" && $pins ne "static"
    && ![regexp {MC_MM_SWITCH=1} $header]}]
puts [expr {$with_control ? "control from the routed tx_control" : "control pins static"}]

# timing: eight periods, the sine starting at its crest where sq sits low
# Under tx_control, firing starts four periods later: two clk_sq edges release
# the reset and two more pass tx_en through its synchroniser, while the hold
# after the reset runs out. The typical code is the reset code, so no trim
# change adds to that.
set period 10e-9
set lead [expr {$with_control ? 4 : 0}]
set stop [expr {(7.75 + $lead) * $period}]
set record_from [expr {(4 + $lead) * $period}]

# estimate the core's wiring only on its schematic copy, because the drawn core carries its own
set core_loads ""
if {$core eq "pulse_core_schematic"} {
    set core_loads [read_file [file join $root spice core_wire_loads.spice]]
}

# write the deck
# The 5 ps step limit moves the typical figures by 0.05% in peak, 0.3 dB in 1 GHz
# rejection and 0.1% in amplitude against 1 ps, at a quarter of the run time.
if {$with_control} {
    set top [read_file [file join $root spice betuwa.spice]]
    set pins "* supply, clock through 50 ohm, control inputs through 100 ohm, reset released at 1 ns
vsupply vdd 0 $vdd
vclock clock_source 0 sin(0 0.3 100meg 0 0 90)
rclock clock_source clk_in 50
vrst rst_n_source 0 pwl(0 0 1n 0 1.1n $vdd)
rrst rst_n_source rst_n 100
ven tx_en_source 0 $vdd
ren tx_en_source tx_en 100
vtrim2 trim_in2 0 [lindex $trim 0]
vtrim1 trim_in1 0 [lindex $trim 1]
vtrim0 trim_in0 0 [lindex $trim 2]
xtop vdd 0 clk_in out tx_en trim_in2 trim_in1 trim_in0 rst_n betuwa"
} else {
    set top [read_file [file join $root benches generator.spice]]
    set pins "* supply, clock through 50 ohm, static control pins
vsupply vdd 0 $vdd
vclock clock_source 0 sin(0 0.3 100meg 0 0 90)
rclock clock_source clk_in 50
vfire fire_n 0 0
vtrim2 trim2 0 [lindex $trim 0]
vtrim1 trim1 0 [lindex $trim 1]
vtrim0 trim0 0 [lindex $trim 2]
xtop vdd 0 clk_in out fire_n trim2 trim1 trim0 generator"
}
set top [string map [list pulse_core $core] $top]
set deck "* betuwa pulse at $corner
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$top
[read_file [file join $root spice wire_loads.spice]]
$core_loads
$pins

* antenna port
rload out 0 50
cpad out 0 250f

.control
set num_threads=1
save v(clk_in) v(out) v(xtop.sq) i(vsupply)
tran 5p $stop $record_from
meas tran clock_rise when v(clk_in)=0 rise=1 from=[expr {$stop - 2.25*$period}]
meas tran sq_fall when v(xtop.sq)=[expr {$vdd / 2.0}] fall=1 from=[expr {$stop - 2.25*$period}]
let squarer_ps = (sq_fall - clock_rise)*1e12
print squarer_ps
set filetype=ascii
write [file join $folder record.raw] v(clk_in) v(out)
let supply = -i(vsupply)
meas tran supply_avg avg supply from=[expr {$stop - 3*$period}] to=$stop
let power_mw = supply_avg*$vdd*1e3
print power_mw
.endc
.end
"
set handle [open [file join $folder pulse.sp] w]
puts -nonewline $handle $deck
close $handle

# simulate
set started [clock milliseconds]
if {[catch {exec ngspice -b [file join $folder pulse.sp] 2>@1} log]} {
    set handle [open [file join $folder pulse.log] w]
    puts $handle $log
    close $handle
    fail "ngspice failed (log in $folder/pulse.log)"
}
set handle [open [file join $folder pulse.log] w]
puts $handle $log
close $handle
if {![regexp -line {^power_mw = (\S+)} $log -> power] || ![string is double -strict $power]} {
    fail "no supply power in $folder/pulse.log"
}
if {![regexp -line {^squarer_ps = (\S+)} $log -> squarer_ps] || ![string is double -strict $squarer_ps]} {
    fail "no squarer delay in $folder/pulse.log"
}
puts [format "simulated in %.1f s" [expr {([clock milliseconds] - $started)/1000.0}]]

# measure the last three edges
if {[catch {::pulse::measure [file join $folder record.raw] -clock clk_in -signal out -period $period -edges 3} result]} {
    fail $result
}
# report misplaced pulses in words; the figures below carry the failure
foreach message [dict get $result errors] { puts "misfire: $message" }

# figures for signoff; the peak is printed twice so that both extremes are judged
puts "pulses_per_edge = [dict get $result pulses_per_edge]"
puts "late_pulses = [dict get $result late_pulses]"
if {[dict get $result pulses_per_edge] >= 1} {
    puts "peak_ghz = [dict get $result peak_ghz_min]"
    puts "peak_ghz = [dict get $result peak_ghz_max]"
    foreach name {lf_rejection_db width_ns vpp_mv net_charge_pct polarity} {
        puts "$name = [dict get $result $name]"
    }
}
puts "power_mw = $power"
puts [format "energy_pj = %.4f" [expr {$power * 1e-3 * $period * 1e12}]]
puts "squarer_ps = $squarer_ps"
