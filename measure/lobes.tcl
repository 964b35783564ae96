# Lobe and output-network fits for the model

namespace eval ::lobes {}

# A finite number, as Tcl reads nan and inf as doubles too
proc ::lobes::is_number {text} {
    expr {[string is double -strict $text] && ![string match -nocase {*[in]*} $text]}
}

# Normal distribution function, Abramowitz and Stegun 7.1.26 (error below 1.5e-7)
proc ::lobes::phi {x} {
    set z [expr {abs($x) / sqrt(2.0)}]
    set t [expr {1.0 / (1.0 + 0.3275911 * $z)}]
    set poly [expr {$t * (0.254829592 + $t * (-0.284496736 + $t * (1.421413741
        + $t * (-1.453152027 + $t * 1.061405429))))}]
    set erf [expr {1.0 - $poly * exp(-$z * $z)}]
    return [expr {$x >= 0 ? 0.5 * (1.0 + $erf) : 0.5 * (1.0 - $erf)}]
}

# Solve a small linear system by Gaussian elimination with partial pivoting
proc ::lobes::solve {matrix right} {
    set size [llength $right]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row $column} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} { set pivot $row }
        }
        if {[lindex $matrix $pivot $column] == 0} { error "singular system" }
        set swap [lindex $matrix $column]
        lset matrix $column [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set swap [lindex $right $column]
        lset right $column [lindex $right $pivot]
        lset right $pivot $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set index $column} {$index < $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index] - $factor * [lindex $matrix $column $index]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $column]}]
        }
    }
    set result [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $right $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $result $index]}]
        }
        lset result $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $result
}

# Four windows between five boundaries, each smoothed by a Gaussian edge
proc ::lobes::windows {time boundaries sigma} {
    set edges [lmap boundary $boundaries {phi [expr {($time - $boundary) / $sigma}]}]
    lmap earlier [lrange $edges 0 3] later [lrange $edges 1 4] {expr {$earlier - $later}}
}

# Amplitudes of the four windows by least squares, and the squared error left
proc ::lobes::amplitudes {samples boundaries sigma} {
    set normal [lrepeat 4 [lrepeat 4 0.0]]
    set right {0.0 0.0 0.0 0.0}
    set energy 0.0
    foreach {time current} $samples {
        set basis [windows $time $boundaries $sigma]
        for {set row 0} {$row < 4} {incr row} {
            set value [lindex $basis $row]
            lset right $row [expr {[lindex $right $row] + $value * $current}]
            for {set column 0} {$column < 4} {incr column} {
                lset normal $row $column [expr {[lindex $normal $row $column] + $value * [lindex $basis $column]}]
            }
        }
        set energy [expr {$energy + $current * $current}]
    }
    set amplitudes [solve $normal $right]
    set error $energy
    foreach amplitude $amplitudes value $right { set error [expr {$error - $amplitude * $value}] }
    return [list $amplitudes [expr {max($error, 0.0)}] $energy]
}

# Fit four lobes to a current record
# samples is a flat list of time and current, taps the five tap crossings, all
# in seconds. The lobes keep the tap steps. The edge sigma and the delay of the
# first lobe after the first tap are searched from a start of 25 ps and 60 ps
# down to 0.25 ps, and the amplitudes follow by least squares. Returns a dict
# of amplitudes (A), sigma and shift (s) and residual (share of the record's
# RMS left unfitted).
proc ::lobes::fit {samples taps} {
    if {[llength $taps] != 5} { error "five tap times are needed, got [llength $taps]" }
    if {[llength $samples] < 40 || [llength $samples] % 2} { error "too few or unpaired samples" }
    foreach value [concat $taps $samples] {
        if {![is_number $value]} { error "\"$value\" is not a number" }
    }
    set sigma 25e-12
    set shift 60e-12
    lassign [amplitudes $samples [lmap tap $taps {expr {$tap + $shift}}] $sigma] found best energy
    if {$energy == 0} { error "the record holds no current" }
    foreach size {8e-12 4e-12 2e-12 1e-12 0.5e-12 0.25e-12} {
        set moved 1
        while {$moved} {
            set moved 0
            foreach {dsigma dshift} [list $size 0 -$size 0 0 $size 0 -$size] {
                set trial_sigma [expr {$sigma + $dsigma}]
                set trial_shift [expr {$shift + $dshift}]
                if {$trial_sigma < 2e-12} { continue }
                lassign [amplitudes $samples [lmap tap $taps {expr {$tap + $trial_shift}}] $trial_sigma] trial error
                if {$error < $best} {
                    lassign [list $error $trial_sigma $trial_shift $trial] best sigma shift found
                    set moved 1
                }
            }
        }
    }
    dict create amplitudes $found sigma $sigma shift $shift residual [expr {sqrt($best / $energy)}]
}

# Output network from one AC point
# A unit current into drain gives the complex drain and pad voltages at the
# angular frequency omega, with the pad loaded by load_ohm and pad_f. The pad
# node gives the DC block Cb and the pad node's own capacitance Cx from
#   j w Cb (vd - vo) = vo / Rload + j w (Cpad + Cx) vo,
# and drain gives the mid-rail resistance and its capacitance from
#   1 - j w Cb (vd - vo) = vd (1 / Rmid + j w Cd).
# Returns a dict of mid_ohm, drain_f, block_f and out_f.
proc ::lobes::network {omega drain out load_ohm pad_f} {
    lassign $drain drain_real drain_imaginary
    lassign $out out_real out_imaginary
    foreach value [list $omega $drain_real $drain_imaginary $out_real $out_imaginary $load_ohm $pad_f] {
        if {![is_number $value]} { error "\"$value\" is not a number" }
    }
    set a11 [expr {-$omega * ($drain_imaginary - $out_imaginary)}]
    set a21 [expr {$omega * ($drain_real - $out_real)}]
    set a12 [expr {$omega * $out_imaginary}]
    set a22 [expr {-$omega * $out_real}]
    set b1 [expr {$out_real / $load_ohm - $omega * $pad_f * $out_imaginary}]
    set b2 [expr {$out_imaginary / $load_ohm + $omega * $pad_f * $out_real}]
    lassign [solve [list [list $a11 $a12] [list $a21 $a22]] [list $b1 $b2]] block_f out_f
    set magnitude [expr {$drain_real ** 2 + $drain_imaginary ** 2}]
    if {$magnitude == 0} { error "no drain voltage" }
    set left_real [expr {1.0 - $block_f * $a11}]
    set left_imaginary [expr {-$block_f * $a21}]
    set admittance_real [expr {($left_real * $drain_real + $left_imaginary * $drain_imaginary) / $magnitude}]
    set admittance_imaginary [expr {($left_imaginary * $drain_real - $left_real * $drain_imaginary) / $magnitude}]
    if {$admittance_real <= 0} { error "drain shows no resistance to mid-rail" }
    dict create mid_ohm [expr {1.0 / $admittance_real}] drain_f [expr {$admittance_imaginary / $omega}] \
        block_f $block_f out_f $out_f
}
