# Model bench

set root [file normalize [file join [file dirname [info script]] ..]]
set bench model
source [file join $root benches common.tcl]
source [file join $root measure pulse.tcl]
source [file join $root benches trim_code.tcl]
source [file join $root measure lobes.tcl]

# Read the columns of a wrdata file written with one scale
proc read_columns {path columns} {
    set rows {}
    foreach line [split [read_file $path] \n] {
        if {[string trim $line] eq "" || ![string is double -strict [lindex $line 0]]} { continue }
        if {[llength $line] != $columns} { fail "$path: unreadable line \"$line\"" }
        lappend rows $line
    }
    if {[llength $rows] < 100} { fail "$path holds [llength $rows] points" }
    return $rows
}

# Check the settings from signoff
foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)
if {[catch {trim_code $root $corner} found]} { fail $found }
lassign $found code source
puts "corner $corner, trim code $code from $source"
set half [expr {$vdd / 2.0}]
set codes {0 1 2 3 4 5 6 7}
set taps {sw1 rise sw2 fall sw3 rise sw4 fall sw5 rise}

# Core alone at every code, drain held at mid-rail
# The voltage source on drain takes the branch currents, so each lobe is read
# as the current of its branch. sq falls once, at 1 ns, from the operating point.
set sq_fall 1e-9
set stop 4.5e-9
set control ""
foreach each $codes {
    append control "
alterparam code=$each
reset
tran 1p $stop 0.5n
meas tran cross_sq when v(sq)=$half fall=1
"
    set names {"\$&offset_sq"}
    append control "let offset_sq = cross_sq * 1e12\n"
    foreach {tap direction} $taps {
        append control "meas tran cross_$tap when v(xcore.$tap)=$half $direction=1 from=$sq_fall\n"
        append control "let offset_$tap = cross_$tap * 1e12\n"
        lappend names "\$&offset_$tap"
    }
    append control "echo model taps $each [join $names { }]
linearize i(vclamp)
wrdata [file join $folder clamp_$each.txt] i(vclamp)
destroy all
"
}
set deck "* core alone at $corner, drain held
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
.param code=0

* supply, firing on, trim code
vdd vdd 0 $vdd
vfire fire_n 0 0
vtrim2 trim2 0 {$vdd*floor(code/4)}
vtrim1 trim1 0 {$vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0 0 {$vdd*(code-2*floor(code/2))}

* sq as the squarer drives it, 80 ps edges through 100 ohm
vsq sq_source 0 pulse($vdd 0 $sq_fall 80p 80p 5n 10n)
rsq sq_source sq 100

xcore vdd 0 sq fire_n trim2 trim1 trim0 out pulse_core
vclamp xcore.xcomb_drain 0 $half

* antenna port
rload out 0 50
cpad out 0 250f

.control
set num_threads=1
set wr_singlescale
save v(sq) v(xcore.sw1) v(xcore.sw2) v(xcore.sw3) v(xcore.sw4) v(xcore.sw5) i(vclamp)
$control
.endc
.end
"
set path [file join $folder core.sp]
write_file $path $deck
puts "core alone at codes 0 to 7, one ngspice run"
set started [clock milliseconds]
set log [run_deck $path [file join $folder core.log]]
puts [format "simulated in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

# Steps and lead of every code
set lead_to_tap [dict create]
set steps [dict create]
foreach line [split $log \n] {
    if {![regexp {^model taps (\d) (.*)$} $line -> each values]} { continue }
    if {[llength $values] != 6} { fail "code $each: unreadable taps \"$line\"" }
    foreach value $values {
        if {![::pulse::is_number $value]} { fail "code $each: \"$value\" is not a number" }
    }
    set crossings [lrange $values 1 end]
    dict set lead_to_tap $each [expr {[lindex $crossings 0] - [lindex $values 0]}]
    set list {}
    foreach earlier [lrange $crossings 0 3] later [lrange $crossings 1 4] {
        set step [expr {$later - $earlier}]
        if {$step <= 0} { fail "code $each: taps out of order ($values)" }
        lappend list $step
    }
    dict set steps $each $list
    puts [format "code %d: sw1 %.1f ps after sq, steps %s ps" $each [dict get $lead_to_tap $each] \
        [join [lmap step $list {format %.1f $step}] " "]]
}
foreach each $codes {
    if {![dict exists $steps $each]} { fail "no taps for code $each (log in $folder/core.log)" }
}

# Fit the lobes of this corner's code
# The windows keep the measured tap steps. The edge sigma and the delay of the
# first lobe after sw1 are searched, and the four branch amplitudes follow by
# least squares. The lobes overlap and cancel where they meet, so charges taken
# between zero crossings would read about 40% low.
set offsets ""
foreach line [split $log \n] {
    if {[regexp "^model taps $code (.*)\$" $line -> values]} { set offsets $values }
}
set taps_at [lmap value [lrange $offsets 1 end] {expr {$value * 1e-12}}]
set from [expr {[lindex $taps_at 0] - 150e-12}]
set to [expr {[lindex $taps_at 4] + 300e-12}]
set samples {}
foreach row [read_columns [file join $folder clamp_$code.txt] 2] {
    lassign $row time current
    if {$time >= $from && $time <= $to} { lappend samples $time $current }
}
if {[catch {::lobes::fit $samples $taps_at} lobes]} { fail "lobe fit: $lobes" }
set amplitudes [dict get $lobes amplitudes]
set sigma [dict get $lobes sigma]
set shift [dict get $lobes shift]
foreach amplitude $amplitudes lobe {1 2 3 4} sign {1 -1 1 -1} {
    if {$amplitude * $sign <= 0} { fail "lobe $lobe fits [format %.3g $amplitude] A, of the wrong sign" }
}
set residual [expr {[dict get $lobes residual] * 100}]
puts [format "lobes %s mA, edge sigma %.2f ps, first lobe %.2f ps after sw1, fit residual %.1f%%" \
    [join [lmap amplitude $amplitudes {format %+.4f [expr {$amplitude * 1e3}]}] " "] \
    [expr {$sigma * 1e12}] [expr {$shift * 1e12}] $residual]

# Output network seen from drain, at rest
# A unit AC current into drain gives the drain and pad voltages, from which the
# network's parts follow with the pad loaded as in every bench.
set frequency 4e9
set load_ohm 50.0
set pad_f 250e-15
set deck "* output network at $corner
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
vdd vdd 0 $vdd
vfire fire_n 0 0
vtrim2 trim2 0 [expr {$code & 4 ? $vdd : 0}]
vtrim1 trim1 0 [expr {$code & 2 ? $vdd : 0}]
vtrim0 trim0 0 [expr {$code & 1 ? $vdd : 0}]
vsq sq 0 $vdd
xcore vdd 0 sq fire_n trim2 trim1 trim0 out pulse_core
iprobe 0 xcore.xcomb_drain dc 0 ac 1
rload out 0 $load_ohm
cpad out 0 $pad_f
.control
set num_threads=1
ac lin 1 $frequency $frequency
let drain_real = real(v(xcore.xcomb_drain))
let drain_imaginary = imag(v(xcore.xcomb_drain))
let out_real = real(v(out))
let out_imaginary = imag(v(out))
echo network \$&drain_real \$&drain_imaginary \$&out_real \$&out_imaginary
.endc
.end
"
set path [file join $folder network.sp]
write_file $path $deck
set log [run_deck $path [file join $folder network.log]]
if {![regexp -line {^network (\S+) (\S+) (\S+) (\S+)$} $log -> drain_real drain_imaginary out_real out_imaginary]} {
    fail "no network voltages in $folder/network.log"
}
foreach value [list $drain_real $drain_imaginary $out_real $out_imaginary] {
    if {![::pulse::is_number $value]} { fail "network: \"$value\" is not a number" }
}
set omega [expr {2 * acos(-1) * $frequency}]
if {[catch {::lobes::network $omega [list $drain_real $drain_imaginary] [list $out_real $out_imaginary] $load_ohm $pad_f} network]} {
    fail "network: $network"
}
dict with network {}
foreach {name value} [list "DC block" $block_f "pad node" $out_f "drain" $drain_f "mid-rail resistance" $mid_ohm] {
    if {$value <= 0} { fail "network: $name of [format %.3g $value] is not positive" }
}
puts [format "network at %.0f GHz: mid-rail %.0f ohm, drain %.1f fF, DC block %.1f fF, pad node %.1f fF" \
    [expr {$frequency / 1e9}] $mid_ohm [expr {$drain_f * 1e15}] [expr {$block_f * 1e15}] [expr {$out_f * 1e15}]]

# Whole generator on the transistors, by the pulse bench
# The control pins stay static, as the model's pulse does not depend on how
# fire_n is driven, and the routed logic would make this run four times longer.
set generator [file join $folder generator]
file mkdir $generator
set env(SIGNOFF_DIR) $generator
set status [catch {exec tclsh [file join $root benches pulse.tcl] pulse_core static 2>@1} log]
set env(SIGNOFF_DIR) $folder
write_file [file join $generator bench.log] $log
if {$status} { fail "the pulse bench failed (log in $generator/bench.log)" }
set transistor_peaks [regexp -all -inline -line {^peak_ghz = (\S+)$} $log]
if {[llength $transistor_peaks] != 4 || ![regexp -line {^squarer_ps = (\S+)$} $log -> squarer_ps]} {
    fail "no peak or squarer delay from the pulse bench (log in $generator/bench.log)"
}
set transistor_peak [expr {([lindex $transistor_peaks 1] + [lindex $transistor_peaks 3]) / 2.0}]
puts [format "transistors: peak %.4f GHz, squarer %.1f ps" $transistor_peak $squarer_ps]

# Write the parameter file
set lines [list "# Betuwa model parameters at $corner, generated by benches/model.tcl (make model) from the extracted pulse_core" \
    "corner $corner" [format "squarer_ps %.2f" $squarer_ps]]
foreach each $codes {
    lappend lines [format "lead_ps %d %.2f" $each [expr {[dict get $lead_to_tap $each] + $shift * 1e12}]]
}
foreach each $codes {
    foreach step [dict get $steps $each] index {1 2 3 4} {
        lappend lines [format "step_ps %d %d %.2f" $each $index $step]
    }
}
lappend lines [format "edge_ps %.2f" [expr {$sigma * 1e12}]]
foreach amplitude $amplitudes lobe {1 2 3 4} {
    lappend lines [format "lobe_ma %d %.4f" $lobe [expr {$amplitude * 1e3}]]
}
lappend lines [format "mid_ohm %.0f" $mid_ohm] [format "drain_ff %.2f" [expr {$drain_f * 1e15}]] \
    [format "block_ff %.2f" [expr {$block_f * 1e15}]] [format "out_ff %.2f" [expr {$out_f * 1e15}]]
set params [file join $folder $corner.params]
write_file $params "[join $lines \n]\n"
puts "parameters in $params"

# Run the model at this corner and code, and measure it as the transistors are measured
set record [file join $folder model.raw]
set status [catch {exec tclsh [file join $root model run_model.tcl] -params $params -record $record \
    -code $code -work [file join $folder icarus] 2>@1} log]
write_file [file join $folder model.log] $log
if {$status} { fail "the model run failed (log in $folder/model.log)" }
if {[catch {::pulse::measure $record -clock clk_in -signal out -period 10e-9 -edges 3} result]} { fail $result }
foreach message [dict get $result errors] { puts "model misfire: $message" }
if {[dict get $result pulses_per_edge] < 1} { fail "the model fired [dict get $result pulses_per_edge] pulses per edge" }
set model_peak [expr {([dict get $result peak_ghz_min] + [dict get $result peak_ghz_max]) / 2.0}]
puts [format "model: peak %.4f GHz, 1 GHz %.1f dB below, width %.3f ns, %.1f mV" $model_peak \
    [dict get $result lf_rejection_db] [dict get $result width_ns] [dict get $result vpp_mv]]

# Compare the committed parameter file of this corner
# Every number of the file is compared, so a file left stale by a change of the
# core shows here.
set committed [file join $root model params $corner.params]
if {![file exists $committed]} {
    puts "no committed $committed, so no params_drift_pct"
} else {
    set old [dict create]
    set new [dict create]
    foreach {path table} [list $committed old $params new] {
        foreach line [split [read_file $path] \n] {
            if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
            set key [join [lrange $line 0 end-1] " "]
            dict set $table $key [lindex $line end]
        }
    }
    if {[lsort [dict keys $old]] ne [lsort [dict keys $new]]} { fail "$committed does not hold the same keys as $params" }
    set drift 0.0
    dict for {key value} $new {
        set before [dict get $old $key]
        if {$key eq "corner"} {
            if {$before ne $value} { fail "$committed is for corner $before" }
            continue
        }
        if {![::pulse::is_number $before]} { fail "$committed: \"$key $before\" is not a number" }
        set change [expr {abs($value - $before) / max(abs($before), 1e-12) * 100}]
        if {$change > $drift} { set drift $change; set worst $key }
    }
    puts [format "largest change against %s: %.3f%% (%s)" $committed $drift [expr {$drift > 0 ? $worst : "none"}]]
    puts [format "params_drift_pct = %.4f" $drift]
}

# Figures
puts [format "peak_ghz = %.4f" $model_peak]
puts [format "transistor_peak_ghz = %.4f" $transistor_peak]
puts [format "peak_error_pct = %.3f" [expr {abs($model_peak - $transistor_peak) / $transistor_peak * 100}]]
