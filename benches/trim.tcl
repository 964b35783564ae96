# Trim search bench

set root [file normalize [file join [file dirname [info script]] ..]]
set bench trim
source [file join $root benches common.tcl]
source [file join $root measure pulse.tcl]

# Check the settings from signoff
foreach name {SIGNOFF_CORNER SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} { fail "$name is not set" }
}
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set folder $env(SIGNOFF_DIR)
set codes {0 1 2 3 4 5 6 7}
set target_ghz 4.1

# Look up the committed code of this corner
# A corner missing from the table still gets its search, so that make trim can
# add it. It then prints no code_error, and the row on that figure fails.
set committed ""
set lineno 0
foreach line [split [read_file [file join $root trim codes.csv]] \n] {
    incr lineno
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} { continue }
    set fields [split $line ,]
    if {[lindex $fields 0] ne $corner} { continue }
    if {$committed ne ""} { fail "trim/codes.csv lists $corner twice" }
    set committed [lindex $fields 1]
    if {![string is integer -strict $committed] || $committed ni $codes} {
        fail "trim/codes.csv line $lineno: \"$committed\" is not a code from 0 to 7"
    }
}

# Set the timing
# The sine starts at its crest, so rising clk_in edges come at 7.5 ns plus
# whole periods. Taps and pulse are both taken at the third edge (27.5 ns),
# where the delay bench takes its taps. The DC block (10 ns) has by then made
# all but about 14% of its steady baseline shift, and that slow baseline
# hardly moves a peak near 4 GHz, so a longer run would buy little.
set period 10e-9
set edge [expr {2.75 * $period}]
set falling [expr {$edge + $period / 2}]
set stop [expr {$edge + $period}]
set record_from [expr {$edge - 0.5e-9}]
set window_from [expr {$edge - 0.1e-9}]
set half [expr {$vdd / 2.0}]

# Write the deck
set taps {sw1 rise sw2 fall sw3 rise sw4 fall sw5 rise}
set nodes [lmap {tap direction} $taps {string cat "v(xtop.xcore.$tap)"}]

# Echo prints six digits, so the crossings are printed in ps after the
# start of the record, to keep them to 0.01 ps.
set control ""
foreach code $codes {
    set record [file join $folder record_$code.raw]
    append control "
* code $code
alterparam trim_code=$code
reset
tran 5p $stop $record_from
"
    set names {}
    foreach {tap direction} $taps {
        append control "let cross_$tap = 0\n"
        append control "meas tran cross_$tap when v(xtop.xcore.$tap)=$half $direction=1 from=$window_from\n"
        append control "let offset_$tap = (cross_$tap - $record_from) * 1e12\n"
        lappend names "\$&offset_$tap"
    }
    append control "write $record v(clk_in) v(out)
echo trim result $code [join $names { }]
destroy all
"
}

set top [read_file [file join $root benches generator.spice]]
set loads [read_file [file join $root spice wire_loads.spice]]
set deck "* betuwa trim search at $corner
.include $env(SIGNOFF_HEADER)
.include $env(SIGNOFF_NETLIST)
$top
$loads
.param trim_code=0

* supply, clock through 50 ohm, firing on, trim code
vsupply vdd 0 $vdd
vclock clock_source 0 sin(0 0.3 100meg 0 0 90)
rclock clock_source clk_in 50
vfire fire_n 0 0
vtrim2 trim2 0 {$vdd*floor(trim_code/4)}
vtrim1 trim1 0 {$vdd*(floor(trim_code/2)-2*floor(trim_code/4))}
vtrim0 trim0 0 {$vdd*(trim_code-2*floor(trim_code/2))}
xtop vdd 0 clk_in out fire_n trim2 trim1 trim0 generator

* antenna port
rload out 0 50
cpad out 0 250f

.control
set num_threads=1
set filetype=ascii
save v(clk_in) v(out) [join $nodes { }]
$control
.endc
.end
"
set deck_path [file join $folder trim.sp]
write_file $deck_path $deck

# Simulate every code in one run, which keeps one mismatch draw
foreach code $codes { file delete [file join $folder record_$code.raw] }
puts "corner $corner, codes [join $codes {, }], one ngspice run"
set started [clock milliseconds]
set status [catch {exec ngspice -b $deck_path 2>@1} log]
write_file [file join $folder trim.log] $log
if {$status} { fail "ngspice failed (log in $folder/trim.log)" }
set errors [lsearch -all -inline -regexp [split $log \n] {^Error}]
if {[llength $errors] > 0} { fail "ngspice reported \"[lindex $errors 0]\" (log in $folder/trim.log)" }
puts [format "simulated in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]

# Read the tap crossings of each code
set results [dict create]
foreach line [split $log \n] {
    if {![regexp {^trim result (\d) (.*)$} $line -> code values]} { continue }
    if {[dict exists $results $code]} { fail "code $code reported twice" }
    if {[llength $values] != 5} { fail "code $code: unreadable result \"$line\"" }
    foreach value $values {
        if {![::pulse::is_number $value]} { fail "code $code: \"$value\" is not a number" }
    }
    set crossings $values
    set before [expr {($window_from - $record_from) * 1e12}]
    set limit [expr {($falling - $record_from) * 1e12}]
    foreach crossing $crossings {tap direction} $taps {
        if {$crossing <= $before || $crossing >= $limit} {
            fail "code $code: $tap has no $direction between the previous tap and the falling clock edge"
        }
        set before $crossing
    }
    set steps {}
    foreach earlier [lrange $crossings 0 end-1] later [lrange $crossings 1 end] {
        lappend steps [expr {$later - $earlier}]
    }
    set mean [expr {([lindex $crossings end] - [lindex $crossings 0]) / 4.0}]
    dict set results $code [dict create steps $steps mean $mean]
}
foreach code $codes {
    if {![dict exists $results $code]} { fail "no result for code $code (log in $folder/trim.log)" }
}

# Measure the pulse of each code
foreach code $codes {
    set record [file join $folder record_$code.raw]
    if {[catch {::pulse::measure $record -clock clk_in -signal out -period $period -edges 1} pulse]} {
        fail "code $code: $pulse"
    }
    if {[dict get $pulse edges] != 1} { fail "code $code: the record holds no whole period after the edge" }
    dict set results $code pulse $pulse
    set steps [lmap step [dict get $results $code steps] {format %.1f $step}]
    puts [format "code %d: steps %s ps, mean %.1f ps, %d pulse(s), peak %.3f GHz" $code \
        [join $steps {, }] [dict get $results $code mean] \
        [dict get $pulse pulses_per_edge] [dict get $pulse peak_ghz_min]]
    foreach message [dict get $pulse errors] { puts "code $code misfire: $message" }
}

# Choose the code whose peak is nearest 4.1 GHz, the geometric centre of the PSD window
# A code that fires no pulse has no peak and is never chosen.
set chosen ""
foreach code $codes {
    set pulse [dict get $results $code pulse]
    if {[dict get $pulse pulses_per_edge] < 1} { continue }
    set distance [expr {abs(log([dict get $pulse peak_ghz_min] / $target_ghz))}]
    if {$chosen eq "" || $distance < $best} {
        set chosen $code
        set best $distance
    }
}
if {$chosen eq ""} { fail "no code fires a pulse" }

# Measure the law between neighbouring codes
# Each interval is the step change from one code to the next over the shorter of
# the two steps. A code whose step is not shorter than the one below it is a reversal.
set largest 0.0
set reversals 0
foreach lower [lrange $codes 0 end-1] higher [lrange $codes 1 end] {
    set long [dict get $results $lower mean]
    set short [dict get $results $higher mean]
    if {$short >= $long} { incr reversals }
    set interval [expr {abs($long - $short) / min($long, $short) * 100}]
    set largest [expr {max($largest, $interval)}]
}

# Print the figures
# A code that fires no pulse has no peak, so its peak figure is left out.
foreach code $codes {
    puts [format "mean_step_ps_code%d = %.3f" $code [dict get $results $code mean]]
    set pulse [dict get $results $code pulse]
    if {[dict get $pulse pulses_per_edge] >= 1} {
        puts [format "peak_ghz_code%d = %.4f" $code [dict get $pulse peak_ghz_min]]
    }
}
puts "code = $chosen"
puts [format "largest_interval_pct = %.2f" $largest]
puts "reversals = $reversals"
if {$committed eq ""} {
    puts "trim/codes.csv has no code for $corner, so code_error is not printed"
} else {
    puts "code_error = [expr {abs($chosen - $committed)}]"
}
