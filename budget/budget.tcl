# Betuwa error budget
#
# The pulse is the sum of four step-wide lobes of alternating sign, each a
# window from the arrival of the edge at tap k to its arrival at tap k+1,
# rounded by a Gaussian edge of sigma_edge (the former's load charging).
# The lobe current flows into the joined drains and reaches the pad through
# the output network: drain capacitance and mid-rail bias, MIM DC block,
# pad capacitance and 50 ohm.
#
#   i(t) = I_inner * sum_k w_k s_k [Phi((t - t_k)/sigma) - Phi((t - t_k+1)/sigma)]
#   I_k(f) = w_k s_k (exp(-j2pi f t_k) - exp(-j2pi f t_k+1)) / (j2pi f) * exp(-(2pi f sigma)^2/2)
#   V_out(f) = I(f) Z_d(f) Z_load(f) / (Z_dc(f) + Z_load(f))
#
# Usage: tclsh budget/budget.tcl ?RUN?

namespace eval budget {
    variable pi [expr {acos(-1.0)}]

    # nominal design point
    variable nominal [dict create \
        step       100e-12 \
        sigma_edge 25e-12 \
        outer      0.4 \
        charge     1.0 \
        i_inner    1.3e-3 \
        c_drain    60e-15 \
        r_mid      10e3 \
        c_block    1.0e-12 \
        c_pad      250e-15 \
        r_load     50.0]

    # drain capacitance: 20 fF of wire, about 25 fF of branch drain junctions,
    # and the MIM top plate's share (its bottom plate hangs on the pad)

    # lobe weight sigma, from the branch charge sigma the NMOS finger was sized for
    variable weight_sigma 0.02

    # corners after trim, as in the corner shift section
    variable trimmed {
        tt_1v80_27c  {}
        ss_1v70_m20c {step 107.2e-12 sigma_edge 33e-12 i_inner 1.0e-3}
        ff_1v90_85c  {step 92.8e-12 sigma_edge 20e-12 i_inner 1.6e-3}
    }
    variable draws 240
    variable group 12
    variable seed 20261224
}

source [file join [file dirname [file normalize [info script]]] .. scripts run_data.tcl]

# complex arithmetic on {re im} pairs
proc budget::cadd {a b} { list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}] }
proc budget::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc budget::cinv {a} {
    lassign $a ar ai
    set d [expr {$ar*$ar + $ai*$ai}]
    list [expr {$ar/$d}] [expr {-$ai/$d}]
}
proc budget::cexp_j {phase} { list [expr {cos($phase)}] [expr {sin($phase)}] }
proc budget::cabs {a} { expr {hypot([lindex $a 0], [lindex $a 1])} }

# erf after Abramowitz and Stegun 7.1.26, error below 1.5e-7
proc budget::erf {x} {
    set sign [expr {$x < 0 ? -1.0 : 1.0}]
    set x [expr {abs($x)}]
    set t [expr {1.0 / (1.0 + 0.3275911*$x)}]
    set poly [expr {$t*(0.254829592 + $t*(-0.284496736 + $t*(1.421413741 + $t*(-1.453152027 + $t*1.061405429))))}]
    expr {$sign * (1.0 - $poly*exp(-$x*$x))}
}
proc budget::phi {x} { expr {0.5 * (1.0 + [erf [expr {$x / sqrt(2.0)}]])} }

# tap arrival times, weights and signs of the four lobes
proc budget::lobes {design} {
    set steps [dict get $design step]
    if {[dict exists $design steps]} { set steps [dict get $design steps] } else { set steps [lrepeat 4 $steps] }
    set outer [dict get $design outer]
    set charge [dict get $design charge]
    set taps [list 0.0]
    set t 0.0
    foreach step $steps {
        set t [expr {$t + $step}]
        lappend taps $t
    }
    set weights [list [expr {$outer*$charge}] -1.0 $charge [expr {-$outer}]]
    if {[dict exists $design weights]} { set weights [dict get $design weights] }
    set lobes {}
    foreach k {0 1 2 3} {
        lappend lobes [list [lindex $taps $k] [lindex $taps [expr {$k+1}]] [lindex $weights $k]]
    }
    return $lobes
}

# pad voltage per ampere of inner lobe current, at frequency f
proc budget::spectrum {design f} {
    variable pi
    set w [expr {2*$pi*$f}]
    set sigma [dict get $design sigma_edge]
    set sum {0.0 0.0}
    foreach lobe [lobes $design] {
        lassign $lobe start stop weight
        set edge [cadd [cexp_j [expr {-$w*$start}]] [cmul {-1.0 0.0} [cexp_j [expr {-$w*$stop}]]]]
        set term [cmul $edge [list 0.0 [expr {-1.0/$w}]]]
        set sum [cadd $sum [cmul $term [list [expr {$weight*exp(-0.5*($w*$sigma)**2)}] 0.0]]]
    }
    set y_drain [list [expr {1.0/[dict get $design r_mid]}] [expr {$w*[dict get $design c_drain]}]]
    set z_load [cinv [list [expr {1.0/[dict get $design r_load]}] [expr {$w*[dict get $design c_pad]}]]]
    set z_block [list 0.0 [expr {-1.0/($w*[dict get $design c_block])}]]
    set z_branch [cadd $z_block $z_load]
    set z_drain [cinv [cadd $y_drain [cinv $z_branch]]]
    set transfer [cmul $z_drain [cmul $z_load [cinv $z_branch]]]
    return [cmul $sum $transfer]
}

# PSD peak and 1 GHz rejection, 10 MHz grid
proc budget::psd {design} {
    set best 0.0
    set peak 0.0
    for {set i 1} {$i <= 1500} {incr i} {
        set f [expr {$i * 10e6}]
        set level [cabs [spectrum $design $f]]
        if {$level > $best} { set best $level; set peak $f }
    }
    set low [cabs [spectrum $design 1e9]]
    list $peak [expr {20*log10($best/$low)}]
}

# pad voltage in time, RK4 through the output network
proc budget::waveform {design {dt 0.5e-12} {span 4e-9} {lead 0.5e-9}} {
    set sigma [dict get $design sigma_edge]
    set current [dict get $design i_inner]
    set cd [dict get $design c_drain]
    set cb [dict get $design c_block]
    set cp [dict get $design c_pad]
    set rm [dict get $design r_mid]
    set rl [dict get $design r_load]
    set det [expr {$cd*($cb + $cp) + $cb*$cp}]

    # sample the lobe current on the half-step grid
    set n [expr {int($span/$dt)}]
    set drive {}
    for {set k 0} {$k <= 2*$n} {incr k} {
        set t [expr {$k*$dt/2 - $lead}]
        set i 0.0
        foreach lobe [lobes $design] {
            lassign $lobe start stop weight
            set i [expr {$i + $weight*([phi [expr {($t-$start)/$sigma}]] - [phi [expr {($t-$stop)/$sigma}]])}]
        }
        lappend drive [expr {$i*$current}]
    }

    # state: drain voltage vd and block voltage vx, pad at vd - vx
    set vd 0.0
    set vx 0.0
    set samples {}
    for {set k 0} {$k < $n} {incr k} {
        lappend samples [expr {$vd - $vx}]
        set i0 [lindex $drive [expr {2*$k}]]
        set i1 [lindex $drive [expr {2*$k+1}]]
        set i2 [lindex $drive [expr {2*$k+2}]]
        set stages {}
        set d 0.0
        set x 0.0
        foreach {i h} [list $i0 0.0 $i1 0.5 $i1 0.5 $i2 1.0] {
            if {[llength $stages]} { lassign [lindex $stages end] d x }
            set v [expr {$vd + $h*$dt*$d}]
            set w [expr {$vx + $h*$dt*$x}]
            set rhs1 [expr {$i - $v/$rm}]
            set rhs2 [expr {($v - $w)/$rl}]
            lappend stages [list [expr {($rhs1*($cb + $cp) - $cb*$rhs2)/$det}] [expr {($cd*$rhs2 + $cp*$rhs1)/$det}]]
        }
        lassign $stages s1 s2 s3 s4
        set vd [expr {$vd + $dt*([lindex $s1 0] + 2*[lindex $s2 0] + 2*[lindex $s3 0] + [lindex $s4 0])/6}]
        set vx [expr {$vx + $dt*([lindex $s1 1] + 2*[lindex $s2 1] + 2*[lindex $s3 1] + [lindex $s4 1])/6}]
    }
    list $dt $samples
}

# 99.9% energy width (0.05% to 99.95%) and peak-to-peak of a waveform
proc budget::shape {wave} {
    lassign $wave dt samples
    set total 0.0
    foreach v $samples { set total [expr {$total + $v*$v}] }
    set running 0.0
    set first -1
    set last -1
    set index 0
    foreach v $samples {
        set running [expr {$running + $v*$v}]
        if {$first < 0 && $running >= 0.0005*$total} { set first $index }
        if {$last < 0 && $running >= 0.9995*$total} { set last $index }
        incr index
    }
    set high [tcl::mathfunc::max {*}$samples]
    set low [tcl::mathfunc::min {*}$samples]
    list [expr {($last - $first)*$dt}] [expr {$high - $low}]
}

# one row of figures for a design
proc budget::figures {design} {
    variable pi
    lassign [psd $design] peak rejection
    lassign [shape [waveform $design]] width vpp
    set sigma_eq [expr {sqrt(5.0)/(2*$pi*$peak)}]
    list $peak $rejection $width $vpp $sigma_eq
}

proc budget::row {label design {reference {}}} {
    lassign [figures $design] peak rejection width vpp sigma_eq
    set line [format "  %-34s %6.2f GHz %6.1f dB %6.3f ns %6.1f mV %5.1f ps" \
        $label [expr {$peak/1e9}] $rejection [expr {$width*1e9}] [expr {$vpp*1e3}] [expr {$sigma_eq*1e12}]]
    if {$reference ne ""} {
        lassign $reference peak0 rejection0 width0 vpp0
        append line [format "   dpeak %+5.1f%%  drej %+5.1f dB  dwidth %+5.1f%%" \
            [expr {100*($peak/$peak0 - 1)}] [expr {$rejection - $rejection0}] [expr {100*($width/$width0 - 1)}]]
    }
    puts $line
    return [list $peak $rejection $width $vpp]
}

proc budget::with {design args} {
    foreach {key value} $args { dict set design $key $value }
    return $design
}

proc budget::header {title} {
    puts ""
    puts $title
    puts [format "  %-34s %10s %9s %9s %9s %8s" case peak "1 GHz" width vpp sigma_eq]
}

# print the budget
proc budget::main {} {
    variable nominal

    puts "Betuwa error budget: four-tap sum through the output network"
    puts [format "step %.0f ps, edge sigma %.0f ps, outer weight %.2f, inner lobe %.2f mA" \
        [expr {[dict get $nominal step]*1e12}] [expr {[dict get $nominal sigma_edge]*1e12}] \
        [dict get $nominal outer] [expr {[dict get $nominal i_inner]*1e3}]]
    puts [format "network: drain %.0f fF, mid-rail %.0f kohm, DC block %.1f pF, pad %.0f fF, load %.0f ohm" \
        [expr {[dict get $nominal c_drain]*1e15}] [expr {[dict get $nominal r_mid]/1e3}] \
        [expr {[dict get $nominal c_block]*1e12}] [expr {[dict get $nominal c_pad]*1e15}] [dict get $nominal r_load]]

    header "Outer-to-inner weight (nominal step and edge)"
    foreach outer {0.333 0.4 0.414} {
        row "outer $outer" [with $nominal outer $outer]
    }

    header "Step and edge (the plan's choice against the first plan)"
    foreach {step sigma} {100e-12 25e-12 100e-12 33e-12 115e-12 25e-12 115e-12 50e-12} {
        row [format "step %.0f ps, edge %.0f ps" [expr {$step*1e12}] [expr {$sigma*1e12}]] \
            [with $nominal step $step sigma_edge $sigma]
    }

    header "Step mismatch, one step alone +4% (the limit as one sigma)"
    set reference [row "nominal" $nominal]
    foreach k {0 1 2 3} {
        set steps [lrepeat 4 [dict get $nominal step]]
        lset steps $k [expr {1.04*[dict get $nominal step]}]
        row "step [expr {$k+1}] +4%" [with $nominal steps $steps] $reference
    }
    foreach k {0 3} {
        set steps [lrepeat 4 [dict get $nominal step]]
        lset steps $k [expr {0.75*[dict get $nominal step]}]
        row "step [expr {$k+1}] -25% (undummied tap)" [with $nominal steps $steps] $reference
    }

    header "Weight mismatch"
    foreach {label outer charge} {
        "outer -5% against inner" 0.38 1.0
        "outer +5% against inner" 0.42 1.0
        "positive lobes +8%" 0.4 1.08
        "positive lobes -8%" 0.4 0.92
        "positive lobes -50% (equal area)" 0.4 0.5
    } {
        row $label [with $nominal outer $outer charge $charge] $reference
    }

    header "Corner shift of step and edge"
    foreach {label step sigma current} {
        "ss after trim: step +7.2%, edge 33" 107.2e-12 33e-12 1.0e-3
        "ss untrimmed: step x1.35, edge 33" 135e-12 33e-12 1.0e-3
        "ff after trim: step -7.2%, edge 20" 92.8e-12 20e-12 1.6e-3
    } {
        row $label [with $nominal step $step sigma_edge $sigma i_inner $current] $reference
    }

    puts ""
    puts "Trim table: I = I0 (1 + code/7), code 3 nominal"
    puts [format "  %4s %9s %9s %16s" code current step "current interval"]
    for {set code 0} {$code <= 7} {incr code} {
        set ratio [expr {(1.0 + 3/7.0) / (1.0 + $code/7.0)}]
        set step [expr {$ratio * [dict get $nominal step]}]
        set interval [expr {$code == 0 ? "" : [format "%.1f%%" [expr {100.0/(7 + $code - 1)}]]}]
        puts [format "  %4d %8.3fx %6.1f ps %16s" $code [expr {1.0 + $code/7.0}] [expr {$step*1e12}] $interval]
    }
    puts "  residual after trim: half the largest interval, 7.2% of the step"
    puts [format "  equivalent sigma at the nominal peak: %.1f ps" [expr {[lindex [figures $nominal] 4]*1e12}]]

    puts ""
    puts "Power at 100 MHz, typical"
    set total 0.0
    foreach {block mw} {
        squarer 0.30
        "delay line with bias and trim" 0.25
        "four formers with gate loads" 0.25
        "combiner pulses and mid-rail bias" 0.15
        "tx_control and clk_sq wire (0.2 pF at 1.8 V)" 0.065
    } {
        puts [format "  %-46s %6.3f mW" $block $mw]
        set total [expr {$total + $mw}]
    }
    puts [format "  %-46s %6.3f mW" total $total]
    puts [format "  %-46s %6.3f mW" "margin to 1.2 mW" [expr {1.2 - $total}]]
}

# Fixed-seed LCG (Numerical Recipes constants) and Box-Muller, so every run draws the same samples
proc budget::uniform {} {
    variable state
    set state [expr {($state * 1664525 + 1013904223) % 4294967296}]
    expr {($state + 0.5) / 4294967296.0}
}

proc budget::normal {} {
    variable pi
    expr {sqrt(-2.0 * log([uniform])) * cos(2 * $pi * [uniform])}
}

# 1 GHz rejection on a 100 MHz grid refined to 10 MHz around the peak
proc budget::quick_rejection {design} {
    set best 0.0
    set peak 0.0
    for {set i 10} {$i <= 100} {incr i} {
        set level [cabs [spectrum $design [expr {$i * 100e6}]]]
        if {$level > $best} { set best $level; set peak [expr {$i * 100e6}] }
    }
    set center $peak
    for {set i -10} {$i <= 10} {incr i} {
        set level [cabs [spectrum $design [expr {$center + $i * 10e6}]]]
        if {$level > $best} { set best $level }
    }
    expr {20 * log10($best / [cabs [spectrum $design 1e9]])}
}

# net charge of the lobe currents in percent of one polarity
proc budget::net_charge {design} {
    set net 0.0
    set total 0.0
    foreach lobe [lobes $design] {
        lassign $lobe start stop weight
        set net [expr {$net + $weight * ($stop - $start)}]
        set total [expr {$total + abs($weight) * ($stop - $start)}]
    }
    expr {100 * $net / ($total / 2)}
}

proc budget::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} { return [lindex $sorted $middle] }
    expr {([lindex $sorted [expr {$middle - 1}]] + [lindex $sorted $middle]) / 2.0}
}

proc budget::sigma {values} {
    set count [llength $values]
    if {$count < 2} { return 0.0 }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values { set sum [expr {$sum + ($value - $mean) ** 2}] }
    expr {sqrt($sum / ($count - 1))}
}

# Draw mismatch samples of one corner
# Steps and weights are drawn together, so the steps-alone column sees the same
# step draws as the column with both.
proc budget::monte_carlo {design step_sigmas} {
    variable weight_sigma
    variable draws
    set base [dict get $design step]
    set outer [dict get $design outer]
    set charge [dict get $design charge]
    set weights [list [expr {$outer*$charge}] -1.0 $charge [expr {-$outer}]]
    set results {}
    for {set draw 0} {$draw < $draws} {incr draw} {
        set steps [lmap sigma $step_sigmas {expr {$base * (1.0 + $sigma * [normal])}}]
        set drawn [lmap weight $weights {expr {$weight * (1.0 + $weight_sigma * [normal])}}]
        set alone [with $design steps $steps]
        set both [with $design steps $steps weights $drawn]
        lappend results [list [quick_rejection $alone] [net_charge $alone] [quick_rejection $both] [net_charge $both]]
    }
    return $results
}

# Median over groups of 12 draws of the lowest, or of the range
proc budget::of_groups {values how} {
    variable group
    set figures {}
    for {set first 0} {$first + $group <= [llength $values]} {incr first $group} {
        set part [lrange $values $first [expr {$first + $group - 1}]]
        set low [tcl::mathfunc::min {*}$part]
        lappend figures [expr {$how eq "lowest" ? $low : [tcl::mathfunc::max {*}$part] - $low}]
    }
    median $figures
}

proc budget::spread_row {figure corner alone both measured} {
    puts [format "  %-32s %-13s %14s %14s   %s" $figure $corner $alone $both $measured]
}

# print the budget against a sign-off run
proc budget::spread {run} {
    variable nominal
    variable trimmed
    variable draws
    variable group
    variable seed
    variable weight_sigma
    variable state $seed

    puts ""
    set values_file [file join $run spec values.csv]
    if {![file exists $values_file]} {
        puts "Budget against the measured spread: no sign-off figures in $run, so the measured columns need signoff run signoff/betuwa.toml"
        return
    }
    if {[catch {::run_data::values $run} values]} {
        puts "Budget against the measured spread: $values"
        return
    }
    if {[catch {::run_data::label $run} label]} { set label $run }

    # measured step sigmas, steps 1 to 4
    set step_sigmas {}
    set step_notes {}
    foreach row {step_mismatch_1 step_mismatch step_mismatch_3 step_mismatch_4} {
        set value [lindex [::run_data::pick $values $row] 0]
        if {$value eq ""} {
            lappend step_sigmas 0.04
            lappend step_notes "not measured"
        } else {
            lappend step_sigmas $value
            lappend step_notes [format "%.2f%%" [expr {100 * $value}]]
        }
    }

    puts "Budget against the measured spread, $label"
    puts [format "Monte Carlo of the four-tap sum: %d draws (medians over groups of %d), seed %d, the measured step sigmas," \
        $draws $group $seed]
    puts [format "and a lobe weight sigma of %.1f%% per lobe in the last column" [expr {100 * $weight_sigma}]]
    puts "The budget's net lobe charge is that of the lobe currents, which the pad's half-period charge exceeds by up to 30%."
    spread_row figure corner "budget, steps" "with weights" measured

    # step sigma
    foreach k {1 2 3 4} note $step_notes {
        set row [expr {$k == 2 ? "step_mismatch" : "step_mismatch_$k"}]
        spread_row "step $k sigma/mean" tt_1v80_27c 4.00% "" "$note (row $row)"
    }

    # draw and measure each corner
    set typical_peak ""
    foreach {corner change} $trimmed {
        set design [dict merge $nominal $change]
        set results [monte_carlo $design $step_sigmas]
        set rejection_alone [lmap result $results {lindex $result 0}]
        set charge_alone [lmap result $results {lindex $result 1}]
        set rejection_both [lmap result $results {lindex $result 2}]
        set charge_both [lmap result $results {lindex $result 3}]

        set charges {}
        for {set sample 1} {$sample <= 99} {incr sample} {
            set log [file join $run spec pulse ${corner}_sample_$sample command.log]
            if {![file exists $log]} break
            if {![catch {::run_data::figure $log net_charge_pct} value]} { lappend charges $value }
        }
        set log [file join $run spec pulse $corner command.log]
        if {[catch {::run_data::figure $log net_charge_pct} charge_nominal]} { set charge_nominal "" }
        if {[catch {::run_data::figure $log lf_rejection_db} rejection_nominal]} { set rejection_nominal "" }
        set samples [::run_data::pick $values lf_rejection $corner 1]

        if {[llength $charges] > 1} {
            set low [tcl::mathfunc::min {*}$charges]
            set high [tcl::mathfunc::max {*}$charges]
            set sigma_text [format "%.2f%% (%d samples)" [sigma $charges] [llength $charges]]
            set range_text [format "%.1f%% (%+.1f to %+.1f%%)" [expr {$high - $low}] $low $high]
        } else {
            set sigma_text "not measured"
            set range_text "not measured"
        }
        if {$charge_nominal ne ""} { append sigma_text [format ", nominal %+.1f%%" $charge_nominal] }
        spread_row "net lobe charge sigma" $corner [format "%.2f%%" [sigma $charge_alone]] \
            [format "%.2f%%" [sigma $charge_both]] $sigma_text
        spread_row "net lobe charge range of $group" $corner [format "%.1f%%" [of_groups $charge_alone range]] \
            [format "%.1f%%" [of_groups $charge_both range]] $range_text

        set nominal_text [expr {$rejection_nominal eq "" ? "not measured" : [format "%.1f dB (nominal)" $rejection_nominal]}]
        set lowest_text [expr {[llength $samples] ? [format "%.1f dB (of %d samples)" [tcl::mathfunc::min {*}$samples] [llength $samples]] : "not measured"}]
        spread_row "1 GHz rejection, median" $corner [format "%.1f dB" [median $rejection_alone]] \
            [format "%.1f dB" [median $rejection_both]] $nominal_text
        spread_row "1 GHz rejection, lowest of $group" $corner [format "%.1f dB" [of_groups $rejection_alone lowest]] \
            [format "%.1f dB" [of_groups $rejection_both lowest]] $lowest_text
    }

    # peak shift after trim
    set peaks [dict create]
    foreach corner [dict keys $trimmed] {
        set found [::run_data::pick $values psd_peak $corner]
        if {[llength $found]} { dict set peaks $corner [expr {[tcl::mathop::+ {*}$found] / [llength $found]}] }
    }
    set budget_typical [lindex [psd $nominal] 0]
    foreach corner {ss_1v70_m20c ff_1v90_85c} {
        set shift [expr {100 * ([lindex [psd [dict merge $nominal [dict get $trimmed $corner]]] 0] / $budget_typical - 1)}]
        if {[dict exists $peaks $corner] && [dict exists $peaks tt_1v80_27c]} {
            set here [dict get $peaks $corner]
            set there [dict get $peaks tt_1v80_27c]
            set text [format "%+.1f%% (%.2f against %.2f GHz)" [expr {100 * ($here / $there - 1)}] $here $there]
        } else {
            set text "not measured"
        }
        spread_row "PSD peak shift from typical" $corner [format "%+.1f%%" $shift] "" $text
    }
}

if {[info script] eq $::argv0} {
    budget::main
    set run [lindex $::argv 0]
    if {$run eq ""} { set run [file join $::run_data::root build signoff betuwa] }
    budget::spread $run
}
