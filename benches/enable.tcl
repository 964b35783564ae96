# Enable bench

set root [file normalize [file join [file dirname [info script]] ..]]
set bench enable
source [file join $root benches common.tcl]

# Piecewise-linear source from a list of times and levels, 100 ps edges
proc pwl {changes} {
    set points {}
    set level [lindex $changes 1]
    lappend points 0 $level
    foreach {time next} [lrange $changes 2 end] {
        lappend points [format %.4gn $time] $level [format %.4gn [expr {$time + 0.1}]] $next
        set level $next
    }
    return "pwl([join $points { }])"
}

proc bits {code vdd} {
    lmap bit {2 1 0} {expr {($code >> $bit) & 1 ? $vdd : 0}}
}

# Check the settings from signoff
foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)
set half [expr {$vdd / 2.0}]
set period 10.0

# Sequence, in ns
# The sine starts at its crest, so clk_in rises at 7.5 ns plus whole periods and
# clk_sq at about 3 ns plus whole periods. The trim request moves from the reset
# code to code 3 while firing is off, and a burst of five periods follows once
# the new code has settled. A second burst is cut by a reset asserted 2.5 ns
# after a firing edge and released 8 ns later, and fires again after the
# reset's hold until it ends.
set reset_code 5
set new_code 3
set rst_n_changes [list 0 0 1 $vdd 180 0 188 $vdd]
set tx_en_changes [list 0 0 80 $vdd 130 0 150 $vdd 260 0]
set trim_changes [list 0 $reset_code 20 $new_code]
set stop 295.0

set trim_sources ""
foreach bit {2 1 0} {
    set changes {}
    foreach {time code} $trim_changes {
        lappend changes $time [expr {($code >> $bit) & 1 ? $vdd : 0}]
    }
    append trim_sources "vtrim$bit trim_in${bit}_source 0 [pwl $changes]\nrtrim$bit trim_in${bit}_source trim_in$bit 100\n"
}

# Measure every rising clk_in edge
# Each edge gets the fire_n level that the core sees when it rises and the
# output's peak-to-peak in the first and in the second half period.
set control ""
for {set edge 7.5} {$edge + $period <= $stop} {set edge [expr {$edge + $period}]} {
    set middle [expr {$edge + $period / 2}]
    set end [expr {$edge + $period}]
    append control "
meas tran fire_level find v(xtop.fire_n) at=${edge}n
meas tran first_max max v(out) from=${edge}n to=${middle}n
meas tran first_min min v(out) from=${edge}n to=${middle}n
meas tran second_max max v(out) from=${middle}n to=${end}n
meas tran second_min min v(out) from=${middle}n to=${end}n
let first_mv = (first_max - first_min) * 1e3
let second_mv = (second_max - second_min) * 1e3
echo enable edge $edge \$&fire_level \$&first_mv \$&second_mv
"
}

set deck "* betuwa enable sequence at $corner
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
[read_file [file join $root spice betuwa.spice]]
[read_file [file join $root spice wire_loads.spice]]

* supply and clock through 50 ohm
vsupply vdd 0 $vdd
vclock clock_source 0 sin(0 0.3 100meg 0 0 90)
rclock clock_source clk_in 50

* control inputs from logic, through 100 ohm
vrst rst_n_source 0 [pwl $rst_n_changes]
rrst rst_n_source rst_n 100
ven tx_en_source 0 [pwl $tx_en_changes]
ren tx_en_source tx_en 100
$trim_sources
xtop vdd 0 clk_in out tx_en trim_in2 trim_in1 trim_in0 rst_n betuwa

* antenna port
rload out 0 50
cpad out 0 250f

.control
set num_threads=1
save v(clk_in) v(out) v(xtop.fire_n)
tran 25p ${stop}n
$control
.endc
.end
"
set path [file join $folder enable.sp]
write_file $path $deck
puts "corner $corner: burst of five periods after a trim change, burst cut by a reset"
set started [clock milliseconds]
set log [run_deck $path [file join $folder enable.log]]
puts [format "simulated in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

# Count the pulses
# A pulse is an output swing over 30 mV, against 177 mV for a whole pulse and a
# few mV of baseline.
set threshold 30.0
set enabled 0
set fired 0
set outside 0
set late 0
set edges 0
foreach line [split $log \n] {
    if {![regexp {^enable edge (\S+) (\S+) (\S+) (\S+)$} $line -> edge level first second]} { continue }
    foreach value [list $level $first $second] {
        if {![string is double -strict $value]} { fail "edge $edge: unreadable \"$line\"" }
    }
    incr edges
    set pulse [expr {$first > $threshold}]
    if {$second > $threshold} { incr late }
    if {$level < $half} {
        incr enabled
        incr fired $pulse
        set state "enabled"
    } else {
        incr outside $pulse
        set state "disabled"
    }
    puts [format "edge %6.1f ns: %-8s fire_n %.2f V, %6.1f mV, second half %5.1f mV" $edge $state $level $first $second]
}
if {$edges < int(($stop - 7.5) / $period)} { fail "$edges edges read of [expr {int(($stop - 7.5) / $period)}] (log in $folder/enable.log)" }
if {$enabled == 0} { fail "no edge was enabled" }
puts "$enabled enabled edges, $fired pulses on them, $outside pulses on disabled edges, $late in second half periods"

# Trim settling on the core alone
# The code moves between 0 and 7, the largest change of the bias, in both
# directions, twice each: once 0.5 ns and once 5.5 ns before a firing edge, so
# that the step is read 0.5, 5.5, 10.5 ns and so on after a change. The step
# settles within a sampled delay when every later reading is within 1% of the
# step before the next change.
set changes {20.5 7 50.5 0 85.5 7 115.5 0}
set settle_stop 151.0
set levels [dict create]
foreach bit {2 1 0} {
    set list [list 0 0]
    foreach {time code} $changes { lappend list $time [expr {($code >> $bit) & 1 ? $vdd : 0}] }
    dict set levels $bit $list
}
set sources ""
foreach bit {2 1 0} { append sources "vtrim$bit trim$bit 0 [pwl [dict get $levels $bit]]\n" }
set control ""
for {set edge 1.0} {$edge + $period <= $settle_stop} {set edge [expr {$edge + $period}]} {
    append control "
meas tran tap_first when v(xcore.sw1)=$half rise=1 from=${edge}n to=[expr {$edge + $period / 2}]n
meas tran tap_last when v(xcore.sw5)=$half rise=1 from=${edge}n to=[expr {$edge + $period / 2}]n
let step_ps = (tap_last - tap_first) * 0.25e12
echo settle edge $edge \$&step_ps
"
}
set deck "* trim settling at $corner
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
vdd vdd 0 $vdd
vfire fire_n 0 0
$sources
vsq sq_source 0 pulse($vdd 0 1n 80p 80p 4.92n 10n)
rsq sq_source sq 100
xcore vdd 0 sq fire_n trim2 trim1 trim0 out pulse_core
rload out 0 50
cpad out 0 250f
.control
set num_threads=1
save v(xcore.sw1) v(xcore.sw5)
tran 2p ${settle_stop}n
$control
.endc
.end
"
set path [file join $folder settle.sp]
write_file $path $deck
set started [clock milliseconds]
set log [run_deck $path [file join $folder settle.log]]
puts [format "settling run simulated in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
set readings {}
foreach line [split $log \n] {
    if {[regexp {^settle edge (\S+) (\S+)$} $line -> edge step]} {
        if {![string is double -strict $step] || $step <= 0} { fail "settling edge $edge: unreadable \"$line\"" }
        lappend readings $edge $step
    }
}
if {[llength $readings] != 2 * int(($settle_stop - 1.0) / $period)} { fail "settling run: [expr {[llength $readings] / 2}] edges read (log in $folder/settle.log)" }

# Read each change's errors against its settled step
set errors [dict create 7 {} 0 {}]
set ends [concat [lmap {time code} $changes {set time}] $settle_stop]
foreach {start code} $changes end [lrange $ends 1 end] {
    set final ""
    foreach {edge step} $readings { if {$edge < $end} { set final $step } }
    foreach {edge step} $readings {
        if {$edge <= $start || $edge >= $end} { continue }
        dict lappend errors $code [expr {$edge - $start}] [expr {abs($step - $final) / $final * 100}]
    }
    puts [format "trim to code %d at %.1f ns: step settles to %.1f ps" $code $start $final]
}
set settle 0.0
dict for {code list} $errors {
    set within ""
    foreach {delay error} [lsort -real -stride 2 -index 0 $list] {
        puts [format "  code %d, %4.1f ns after the change: %.2f%%" $code $delay $error]
        if {$error > 1.0} { set within "" } elseif {$within eq ""} { set within $delay }
    }
    if {$within eq ""} { fail "the step at code $code is not within 1% by the end of its window" }
    if {$within > $settle} { set settle $within }
}

# Figures
puts "pulses_per_enabled_edge = [format %.3f [expr {double($fired) / $enabled}]]"
puts "pulses_outside = [expr {$outside + $late}]"
puts [format "settle_ns = %.1f" $settle]
