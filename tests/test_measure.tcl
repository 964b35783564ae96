# Pulse measurement tests

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set script [file join $root measure pulse.tcl]
source $script
source [file join $root tests helpers.tcl]
file mkdir $cases
cd $cases

# The ideal pulse is the fifth-derivative Gaussian of Qin, Chen, Wang, Wang
# and Hao, "An Ultra Low-Power FCC-Compliant 5th-Derivative Gaussian Pulse
# Generator for IR-UWB Transceiver", Chinese Journal of Electronics, Vol. 18,
# No. 4, 2009, Section II: G5(t) from Eq. 3, its PSD from Eq. 4 and
# fopt = sqrt(5)/(2 pi sigma) from Eq. 5.
set sigma 89e-12
set amplitude 0.01
set bump 0.5
set period 10e-9
set latency 1.5e-9
set pi [expr {acos(-1)}]

set passed 0
set failed 0

# Closed forms in u = t/sigma
proc g5 {u} {
    expr {(-15.0 * $u + 10.0 * $u**3 - $u**5) * exp(-$u * $u / 2.0)}
}

proc g0 {u} {
    expr {exp(-$u * $u / 2.0)}
}

# PSD of a*G5 + b*G0, up to a constant factor
proc psd {f a b} {
    set x [expr {2 * $::pi * $f * $::sigma}]
    expr {exp(-$x * $x) * ($a * $a * $x**10 + $b * $b)}
}

# Sample a*G5 + b*G0 on a fine grid of u
proc samples {a b} {
    set values {}
    for {set i -12000} {$i <= 12000} {incr i} {
        set u [expr {$i * 0.001}]
        lappend values [expr {$a * [g5 $u] + $b * [g0 $u]}]
    }
    return $values
}

# Integrate the central 99.9% energy width of the closed form
proc expected_width {a b} {
    set energy {0.0}
    set previous ""
    set total 0.0
    foreach value [samples $a $b] {
        if {$previous ne ""} {
            set total [expr {$total + 0.0005 * ($previous * $previous + $value * $value)}]
            lappend energy $total
        }
        set previous $value
    }
    set bounds {}
    foreach fraction {0.0005 0.9995} {
        set target [expr {$fraction * $total}]
        set index 0
        foreach e $energy {
            if {$e >= $target} {
                break
            }
            incr index
        }
        set below [lindex $energy $index-1]
        set above [lindex $energy $index]
        set u [expr {-12.0 + 0.001 * ($index - 1 + ($target - $below) / ($above - $below))}]
        lappend bounds $u
    }
    expr {([lindex $bounds 1] - [lindex $bounds 0]) * $::sigma}
}

# Find the peak-to-peak, the first-lobe polarity and the net charge
proc expected_shape {a b} {
    set values [samples $a $b]
    set largest 0.0
    set net 0.0
    set absolute 0.0
    foreach value $values {
        set largest [expr {max($largest, abs($value))}]
        set net [expr {$net + $value}]
        set absolute [expr {$absolute + abs($value)}]
    }
    foreach value $values {
        if {abs($value) >= 0.5 * $largest} {
            set polarity [expr {$value > 0 ? 1 : -1}]
            break
        }
    }
    dict create \
        vpp_mv [expr {1e3 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values])}] \
        polarity $polarity \
        net_charge_pct [expr {100.0 * $net / ($absolute / 2.0)}]
}

# Scan the closed-form PSD for its peak and the 1 GHz rejection
proc expected_spectrum {a b} {
    set best 0.0
    set fpeak 0.0
    for {set i 0} {$i <= 15000} {incr i} {
        set f [expr {$i * 1e6}]
        set level [psd $f $a $b]
        if {$level > $best} {
            set best $level
            set fpeak $f
        }
    }
    dict create peak_ghz [expr {$fpeak / 1e9}] \
        lf_rejection_db [expr {10.0 * log10($best / [psd 1e9 $a $b])}]
}

# Write and simulate a record deck
# Each period k holds the pulse [lindex $shapes k%n] centred at the given
# delay after its rising clock edge. ngspice takes x**y as |x|**y, so the
# powers are written out as products.
proc write_record {name shapes delay} {
    set terms {}
    set count [llength $shapes]
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $shapes $index] a b
        lappend terms "(cycle(time) - $count*floor(cycle(time)/$count) == $index) * ($a*g5(local(time)) + $b*g0(local(time)))"
    }
    set centre [expr {2.5e-9 + $delay}]
    set deck [open $name.sp w]
    puts $deck "Pulse measurement test record $name"
    puts $deck "vclk clk_in 0 sin(0 0.3 100meg 0 0 -90)"
    puts $deck "bout out 0 v = '[join $terms { + }]'"
    puts $deck ".param s=$::sigma centre=$centre"
    puts $deck ".func u(x) = {x/s}"
    puts $deck ".func g5(x) = {u(x)*(-15 + 10*u(x)*u(x) - u(x)*u(x)*u(x)*u(x))*exp(-u(x)*u(x)/2)}"
    puts $deck ".func g0(x) = {exp(-u(x)*u(x)/2)}"
    puts $deck ".func cycle(t) = {floor((t - centre)/10n + 0.5)}"
    puts $deck ".func local(t) = {t - centre - 10n*cycle(t)}"
    puts $deck ".control"
    puts $deck "set num_threads=1"
    puts $deck "tran 1p 80n 0 1p"
    puts $deck "set filetype=ascii"
    puts $deck "write $name.raw v(clk_in) v(out)"
    puts $deck "quit 0"
    puts $deck ".endc"
    puts $deck ".end"
    close $deck
    file delete $name.raw
    if {[catch {exec ngspice -b $name.sp > $name.log 2>@1} message]} {
        error "ngspice failed on $name.sp: $message"
    }
    if {![file exists $name.raw]} {
        error "ngspice wrote no $name.raw (see $name.log)"
    }
    file join [pwd] $name.raw
}

# Run the command line and return its exit code and output
proc run_command {record args} {
    set status [catch {exec [info nameofexecutable] $::script $record {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] ne "CHILDSTATUS"} {
            error "command line did not run: $output"
        }
        set code [lindex $errorcode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $code $output
}

# Compare figures
proc near {name value expected tolerance} {
    upvar faults faults
    if {abs($value - $expected) > $tolerance * abs($expected)} {
        lappend faults [format "%s = %g, expected %g within %g%%" $name $value $expected [expr {100 * $tolerance}]]
    }
}

# Show the figures of a measurement
proc show {results} {
    set figures {}
    foreach name $::pulse::names {
        lappend figures "$name=[dict get $results $name]"
    }
    puts "  [join $figures { }]"
    foreach message [dict get $results errors] {
        puts "  error: $message"
    }
}

# Check one clean pulse shape against its closed forms
proc check_clean {results a b} {
    upvar faults faults
    set shape [expected_shape $a $b]
    set spectrum [expected_spectrum $a $b]
    set width [expr {[expected_width $a $b] * 1e9}]
    set fopt [expr {sqrt(5.0) / (2 * $::pi * $::sigma) / 1e9}]
    puts [format "  expected: fopt %.4f GHz, width %.4f ns, vpp %.2f mV, rejection %.2f dB, polarity %+d" \
        $fopt $width [dict get $shape vpp_mv] [dict get $spectrum lf_rejection_db] [dict get $shape polarity]]
    if {$b == 0} {
        near peak_ghz_min [dict get $results peak_ghz_min] $fopt 0.01
        near peak_ghz_max [dict get $results peak_ghz_max] $fopt 0.01
    }
    near width_ns [dict get $results width_ns] $width 0.02
    near vpp_mv [dict get $results vpp_mv] [dict get $shape vpp_mv] 0.01
    within lf_rejection_db [dict get $results lf_rejection_db] [dict get $spectrum lf_rejection_db] 0.5 dB
    same polarity [dict get $results polarity] [dict get $shape polarity]
    same pulses_per_edge [dict get $results pulses_per_edge] 1
    same late_pulses [dict get $results late_pulses] 0
    same errors [llength [dict get $results errors]] 0
    return $shape
}

# ideal fifth derivative
run_case ideal {
    set record [write_record ideal [list [list $amplitude 0]] $latency]
    set results [::pulse::measure $record]
    show $results
    set shape [check_clean $results $amplitude 0]
    within net_charge_pct [dict get $results net_charge_pct] 0 0.5 %
    same edges [dict get $results edges] 3
    lassign [run_command $record] code output
    same "exit code" $code 0
    holds output $output {peak_ghz_min = 3\.99}
    holds output $output {pulses_per_edge = 1}
}

# inverted copy
run_case inverted {
    set record [write_record inverted [list [list -$amplitude 0]] $latency]
    set results [::pulse::measure $record]
    show $results
    check_clean $results -$amplitude 0
    set upright [dict get [expected_shape $amplitude 0] polarity]
    same "polarity against the upright pulse" [dict get $results polarity] [expr {-$upright}]
}

# two pulses of unequal 1 GHz content, in both orders
# The last two whole periods are periods 5 and 6, so period 5 takes the
# second shape of the list and period 6 the first.
set clean [list $amplitude 0]
set bumped [list $amplitude [expr {$bump * $amplitude}]]
foreach {name shapes} [list pair_clean_first [list $bumped $clean] pair_bumped_first [list $clean $bumped]] {
    run_case $name {
        set record [write_record $name $shapes $latency]
        set results [::pulse::measure $record -edges 2]
        show $results
        set worse [expected_spectrum {*}$bumped]
        set better [expected_spectrum {*}$clean]
        set shape [expected_shape {*}$bumped]
        puts [format "  expected: rejection %.2f dB (clean %.2f dB), net charge %.2f%%" \
            [dict get $worse lf_rejection_db] [dict get $better lf_rejection_db] [dict get $shape net_charge_pct]]
        within lf_rejection_db [dict get $results lf_rejection_db] [dict get $worse lf_rejection_db] 0.5 dB
        near net_charge_pct [dict get $results net_charge_pct] [dict get $shape net_charge_pct] 0.02
        same edges [dict get $results edges] 2
        same pulses_per_edge [dict get $results pulses_per_edge] 1
        same errors [llength [dict get $results errors]] 0
    }
}

# damaged and missing records
set whole [file join $cases ideal.raw]
proc damage {name edit} {
    set channel [open $::whole r]
    set text [read $channel]
    close $channel
    set text [apply [list {text} $edit] $text]
    set channel [open $name.raw w]
    puts -nonewline $channel $text
    close $channel
    file join [pwd] $name.raw
}

proc check_damaged {record pattern} {
    upvar faults faults
    lassign [run_command $record] code output
    puts "  [string trim $output]"
    same "exit code" $code 2
    holds "message" $output $pattern
    if {[llength [split [string trim $output] \n]] != 1} {
        lappend faults "message is not one line"
    }
    if {![catch {::pulse::measure $record} message]} {
        lappend faults "the Tcl interface returned figures"
    } else {
        holds "Tcl error" $message $pattern
    }
}

run_case missing {
    set record [file join $cases missing.raw]
    file delete $record
    check_damaged $record {missing\.raw does not exist}
}

run_case truncated_points {
    set record [damage truncated_points {
        string range $text 0 [point_start $text 40000]-1
    }]
    check_damaged $record {truncated: 40000 complete points of}
}

run_case truncated_mid_point {
    set record [damage truncated_mid_point {
        set start [point_start $text 40000]
        string range $text 0 [string first "\n" $text $start]
    }]
    check_damaged $record {truncated: 40000 complete points of .*cut after 1 of 3}
}

run_case truncated_mid_value {
    set record [damage truncated_mid_value {
        string range $text 0 end-6
    }]
    check_damaged $record {truncated: its last value is cut}
}

run_case garbled {
    set record [damage garbled {
        set start [point_start $text 30000]
        set line [string first "\n\t" $text $start]
        set end [string first "\n" $text $line+1]
        string replace $text $line+2 $end-1 "-1.2x34e-03"
    }]
    check_damaged $record {line [0-9]+: value "-1\.2x34e-03" is not a number}
}

# pulse half a period late, on the falling edge
run_case falling_edge {
    set record [write_record falling_edge [list [list $amplitude 0]] [expr {$latency + $period / 2}]]
    set results [::pulse::measure $record]
    show $results
    same pulses_per_edge [dict get $results pulses_per_edge] 0
    same late_pulses [dict get $results late_pulses] 3
    holds errors [join [dict get $results errors] \n] {falling edge}
    lassign [run_command $record] code output
    same "exit code" $code 1
    holds output $output {error: .*falling edge}
    holds output $output {pulses_per_edge = 0}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
