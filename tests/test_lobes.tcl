# Lobe and network fit tests

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure lobes.tcl]

set passed 0
set failed 0

proc report {name problems} {
    global passed failed
    if {[llength $problems] == 0} {
        incr passed
        puts "case $name PASS"
    } else {
        incr failed
        puts "case $name FAIL [join $problems {; }]"
    }
}

proc near {problems_name what found wanted tolerance} {
    upvar $problems_name problems
    if {![string is double -strict $found] || abs($found - $wanted) > $tolerance} {
        lappend problems "$what $found, expected $wanted within $tolerance"
    }
}

# Sample four smoothed windows at 1 ps
proc record {taps shift sigma amplitudes} {
    set boundaries [lmap tap $taps {expr {$tap + $shift}}]
    set samples {}
    for {set time [expr {[lindex $taps 0] - 150e-12}]} {$time <= [lindex $taps 4] + 300e-12} {set time [expr {$time + 1e-12}]} {
        set current 0.0
        foreach amplitude $amplitudes window [::lobes::windows $time $boundaries $sigma] {
            set current [expr {$current + $amplitude * $window}]
        }
        lappend samples $time $current
    }
    return $samples
}

# Fit a known pulse, with unequal steps and lobes
# The taps, edge and branch currents are of the order the extracted core gives at
# typical. A swapped lobe order or sign, or a sigma off by 2, fails the checks.
set taps {1.0e-9 1.098e-9 1.2e-9 1.2995e-9 1.4e-9}
foreach {name amplitudes} {
    typical {0.9e-3 -2.2e-3 2.0e-3 -0.7e-3}
    reversed {-0.7e-3 2.0e-3 -2.2e-3 0.9e-3}
} {
    puts "fitting the $name lobes"
    set problems {}
    if {[catch {::lobes::fit [record $taps 62e-12 22e-12 $amplitudes] $taps} fit]} {
        lappend problems "fit failed: $fit"
    } else {
        near problems sigma [dict get $fit sigma] 22e-12 0.3e-12
        near problems shift [dict get $fit shift] 62e-12 0.3e-12
        foreach found [dict get $fit amplitudes] wanted $amplitudes lobe {1 2 3 4} {
            near problems "lobe $lobe" $found $wanted [expr {abs($wanted) * 0.01}]
        }
        near problems residual [dict get $fit residual] 0 0.01
    }
    report fit_$name $problems
}

# Reject a record that cannot be fitted
foreach {name samples taps pattern} [list \
    empty {} $taps "too few" \
    garbled [lreplace [record $taps 62e-12 22e-12 {1e-3 -1e-3 1e-3 -1e-3}] 101 101 nan] $taps "not a number" \
    silent [record $taps 62e-12 22e-12 {0 0 0 0}] $taps "no current" \
    short_taps [record $taps 62e-12 22e-12 {1e-3 -1e-3 1e-3 -1e-3}] [lrange $taps 0 3] "five tap times"] {
    puts "fitting a record that is $name"
    set problems {}
    if {![catch {::lobes::fit $samples $taps} message]} {
        lappend problems "fit returned $message"
    } elseif {![string match "*$pattern*" $message]} {
        lappend problems "message \"$message\" does not say \"$pattern\""
    }
    report reject_$name $problems
}

# Recover a known output network from its AC voltages
# The voltages come from the network's own equations, solved here in complex
# form with the values of the extracted core.
proc voltages {omega mid_ohm drain_f block_f out_f load_ohm pad_f} {
    # pad admittance and the branch through the DC block
    set yo_real [expr {1.0 / $load_ohm}]
    set yo_imaginary [expr {$omega * ($pad_f + $out_f)}]
    set yb_imaginary [expr {$omega * $block_f}]
    # series of the DC block and the pad: 1 / (1 / (j wCb) + 1 / Yo)
    set zo_magnitude [expr {$yo_real ** 2 + $yo_imaginary ** 2}]
    set z_real [expr {$yo_real / $zo_magnitude}]
    set z_imaginary [expr {-$yo_imaginary / $zo_magnitude - 1.0 / $yb_imaginary}]
    set z_magnitude [expr {$z_real ** 2 + $z_imaginary ** 2}]
    set y_real [expr {1.0 / $mid_ohm + $z_real / $z_magnitude}]
    set y_imaginary [expr {$omega * $drain_f - $z_imaginary / $z_magnitude}]
    set y_magnitude [expr {$y_real ** 2 + $y_imaginary ** 2}]
    set drain_real [expr {$y_real / $y_magnitude}]
    set drain_imaginary [expr {-$y_imaginary / $y_magnitude}]
    # the pad voltage divides the drain voltage by Z(block) : Z(pad)
    set num_real [expr {-$yb_imaginary * $drain_imaginary}]
    set num_imaginary [expr {$yb_imaginary * $drain_real}]
    set den_real $yo_real
    set den_imaginary [expr {$yo_imaginary + $yb_imaginary}]
    set den_magnitude [expr {$den_real ** 2 + $den_imaginary ** 2}]
    set out_real [expr {($num_real * $den_real + $num_imaginary * $den_imaginary) / $den_magnitude}]
    set out_imaginary [expr {($num_imaginary * $den_real - $num_real * $den_imaginary) / $den_magnitude}]
    list [list $drain_real $drain_imaginary] [list $out_real $out_imaginary]
}

set omega [expr {2 * acos(-1) * 4e9}]
foreach {name mid drain block out} {core 9500 47e-15 1119e-15 12e-15 heavy_drain 5000 300e-15 800e-15 40e-15} {
    puts "solving the $name network"
    set problems {}
    lassign [voltages $omega $mid $drain $block $out 50.0 250e-15] drain_voltage out_voltage
    if {[catch {::lobes::network $omega $drain_voltage $out_voltage 50.0 250e-15} network]} {
        lappend problems "solve failed: $network"
    } else {
        near problems mid_ohm [dict get $network mid_ohm] $mid [expr {$mid * 0.001}]
        near problems drain_f [dict get $network drain_f] $drain [expr {$drain * 0.001}]
        near problems block_f [dict get $network block_f] $block [expr {$block * 0.001}]
        near problems out_f [dict get $network out_f] $out [expr {$out * 0.001}]
    }
    report network_$name $problems
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
