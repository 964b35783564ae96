# Emission measurement

source [file join [file dirname [file normalize [info script]]] pulse.tcl]

# Limits of 47 CFR 15.517 for indoor UWB devices, as EIRP
# The average limits of (c) are in 1 MHz, each from the lower edge of its band in Hz
# up to the next. The GPS bands of (d) are held in 1 kHz and the peak limit of (e)
# in 50 MHz about the strongest emission.
namespace eval ::emission {
    variable average {
        0.96e9 -75.3
        1.61e9 -53.3
        1.99e9 -51.3
        3.1e9  -41.3
        10.6e9 -51.3
    }
    variable average_band 1e6
    variable gps {
        gps_low  {1.164e9 1.240e9}
        gps_high {1.559e9 1.610e9}
    }
    variable gps_limit -85.3
    variable gps_band 1e3
    variable peak_limit 0.0
    variable peak_band 50e6
    variable names {average gps_low gps_high peak}
    variable unjudged "lines below 0.96 GHz fall under the general limits of 15.209 and are not judged"
}

proc ::emission::fail {message} {
    return -code error -errorcode {EMISSION} $message
}

proc ::emission::dbm {watts} {
    # A line of no power is set at -300 dBm so that it can be printed and compared.
    if {$watts <= 1e-33} { return -300.0 }
    expr {10.0 * log10($watts / 1e-3)}
}

# Read time, clock and signal from an ASCII or binary raw record
proc ::emission::read_record {path clock signal} {
    if {![file exists $path]} { fail "record $path does not exist" }
    if {![file isfile $path] || ![file readable $path]} { fail "record $path is not a readable file" }
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    if {$text eq ""} { fail "record $path is empty" }

    set binary [string first "\nBinary:\n" $text]
    set ascii [string first "\nValues:\n" $text]
    if {$binary >= 0 && ($ascii < 0 || $binary < $ascii)} {
        return [read_binary $path $text $binary $clock $signal]
    }

    # check every point with the pulse measurement's own reader first
    set info [::pulse::check_record $path $clock $signal]
    set text [string map {\r\n \n} $text]
    set start [expr {[string first "\nValues:\n" $text] + 9}]
    set variables [header_variables $path [string range $text 0 $start]]
    set width [expr {[llength $variables] + 1}]
    set clock_slot [expr {[lsearch -exact $variables [dict get $info clock]] + 1}]
    set signal_slot [expr {[lsearch -exact $variables [dict get $info signal]] + 1}]
    set data [string range $text $start end]
    set times {}
    set clocks {}
    set signals {}
    set total [llength $data]
    for {set slot 0} {$slot < $total} {incr slot $width} {
        lappend times [lindex $data $slot+1]
        lappend clocks [lindex $data $slot+$clock_slot]
        lappend signals [lindex $data $slot+$signal_slot]
    }
    dict create path $path time $times clock $clocks signal $signals
}

# Names of the variables in a raw header, in their order
proc ::emission::header_variables {path header} {
    if {![regexp {No\. Variables:[ \t]*(\d+)} $header -> count] || $count < 2} {
        fail "record $path has no usable variable count"
    }
    if {![regexp {\nVariables:[ \t]*\n(.*)$} $header -> block]} {
        fail "record $path has no variable list"
    }
    set variables {}
    set lines [split $block \n]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        if {[catch {llength $line} length] || $length < 3 || [lindex $line 0] ne $index} {
            fail "record $path: bad variable entry \"$line\""
        }
        lappend variables [lindex $line 1]
    }
    return $variables
}

# Read a binary raw record, checking its header, its length and every value
proc ::emission::read_binary {path text binary clock signal} {
    set header [string range $text 0 $binary]
    foreach line [split [string trim $header] \n] {
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string match -nocase *complex* $flags]} {
            fail "record $path holds complex data, not a transient"
        }
    }
    if {![regexp {No\. Points:[ \t]*(\S+)} $header -> points] || ![string is digit -strict $points] || $points < 2} {
        fail "record $path has no usable point count"
    }
    set variables [header_variables $path $header]
    if {[string tolower [lindex $variables 0]] ne "time"} {
        fail "record $path is not a transient: its scale is [lindex $variables 0]"
    }
    set clock_index [lsearch -exact $variables [::pulse::find_vector $variables $clock]]
    set signal_index [lsearch -exact $variables [::pulse::find_vector $variables $signal]]
    foreach {name index} [list $clock $clock_index $signal $signal_index] {
        if {$index <= 0} {
            fail "record $path has no vector $name (it holds [join [lrange $variables 1 end] {, }])"
        }
    }

    # check the length against the header, then every value
    set count [llength $variables]
    set start [expr {$binary + 9}]
    set bytes [expr {[string length $text] - $start}]
    set wanted [expr {$points * $count * 8}]
    if {$bytes < $wanted} {
        set whole [expr {$bytes / ($count * 8)}]
        fail "record $path is truncated: $whole complete points of $points"
    }
    if {$bytes > $wanted} {
        fail "record $path holds [expr {$bytes - $wanted}] bytes more than the $points points its header declares"
    }
    binary scan [string range $text $start end] q* values
    set times {}
    set clocks {}
    set signals {}
    set last -Inf
    for {set point 0} {$point < $points} {incr point} {
        set row [lrange $values [expr {$point * $count}] [expr {$point * $count + $count - 1}]]
        foreach value $row {
            if {![::pulse::is_number $value]} {
                fail "record $path point $point: value $value is not a number"
            }
        }
        set time [lindex $row 0]
        if {$time < $last} { fail "record $path point $point: time runs backwards" }
        set last $time
        lappend times $time
        lappend clocks [lindex $row $clock_index]
        lappend signals [lindex $row $signal_index]
    }
    if {[lindex $times end] <= [lindex $times 0]} { fail "record $path spans no time" }
    dict create path $path time $times clock $clocks signal $signals
}

# Take the last whole period after a rising mid-level crossing of the clock
proc ::emission::last_period {record period} {
    set path [dict get $record path]
    set times [dict get $record time]
    set clocks [dict get $record clock]
    set signals [dict get $record signal]
    set middle [expr {([tcl::mathfunc::max {*}$clocks] + [tcl::mathfunc::min {*}$clocks]) / 2.0}]

    # find the rising crossings
    set edges {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set before [lindex $clocks $index-1]
        set after [lindex $clocks $index]
        if {$before < $middle && $after >= $middle} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            lappend edges [expr {$t0 + ($t1 - $t0) * ($middle - $before) / ($after - $before)}]
        }
    }
    if {[llength $edges] < 2} {
        fail "record $path has fewer than two rising clock crossings, too few to check its period"
    }
    set spacing [expr {[lindex $edges end] - [lindex $edges end-1]}]
    if {abs($spacing - $period) > 0.05 * $period} {
        fail [format "record %s has clock edges %.3f ns apart, not one %.3f ns period" \
            $path [expr {$spacing * 1e9}] [expr {$period * 1e9}]]
    }

    # keep the last edge with a whole period after it
    set end [lindex $times end]
    set edge ""
    foreach candidate $edges {
        if {$candidate + $period <= $end + 1e-6 * $period} { set edge $candidate }
    }
    if {$edge eq ""} { fail "record $path has no rising clock crossing followed by a whole period" }
    set stop [expr {min($edge + $period, $end)}]

    # cut the window, with both ends interpolated
    set window_times {}
    set window_values {}
    set largest 0.0
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times $index-1]
        set t1 [lindex $times $index]
        if {$t1 <= $edge || $t0 >= $stop} continue
        set v0 [lindex $signals $index-1]
        set v1 [lindex $signals $index]
        if {![llength $window_times]} {
            lappend window_times $edge
            lappend window_values [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($edge - $t0) / ($t1 - $t0) : $v1}]
        }
        set largest [expr {max($largest, $t1 - $t0)}]
        if {$t1 >= $stop} {
            lappend window_times $stop
            lappend window_values [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($stop - $t0) / ($t1 - $t0) : $v1}]
            break
        }
        lappend window_times $t1
        lappend window_values $v1
    }
    dict create edge $edge time $window_times value $window_values step $largest
}

# Fourier coefficients of one period at the first count multiples of 1/period
# The record is taken as piecewise linear and each segment is integrated exactly
# against the exponential, so that uneven simulator steps cost no accuracy. Each
# coefficient is PRF V(f_k), with V the spectrum of one period, as a pair re im.
proc ::emission::coefficients {window period count} {
    set pi [expr {acos(-1.0)}]
    set edge [dict get $window edge]
    set times [dict get $window time]
    set values [dict get $window value]
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        set omega [expr {2.0 * $pi * $k / $period}]
        set re 0.0
        set im 0.0
        set t0 [lindex $times 0]
        set v0 [lindex $values 0]
        foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
            set h [expr {$t1 - $t0}]
            set a [expr {$omega * $h}]

            # weights of both ends, by series where the closed form cancels
            if {$a < 1e-2} {
                set a2 [expr {$a * $a}]
                set first_re [expr {0.5 - $a2 / 24.0}]
                set first_im [expr {-$a / 6.0 + $a * $a2 / 120.0}]
                set second_re [expr {0.5 - $a2 / 8.0}]
                set second_im [expr {-$a / 3.0 + $a * $a2 / 30.0}]
            } else {
                set c [expr {cos($a)}]
                set s [expr {sin($a)}]
                set a2 [expr {$a * $a}]
                set first_re [expr {(1.0 - $c) / $a2}]
                set first_im [expr {$s / $a2 - 1.0 / $a}]
                set second_re [expr {$s / $a + ($c - 1.0) / $a2}]
                set second_im [expr {$c / $a - $s / $a2}]
            }
            set phase [expr {$omega * ($t0 - $edge)}]
            set segment_re [expr {$h * ($v0 * $first_re + $v1 * $second_re)}]
            set segment_im [expr {$h * ($v0 * $first_im + $v1 * $second_im)}]
            set c [expr {cos($phase)}]
            set s [expr {sin($phase)}]
            set re [expr {$re + $segment_re * $c + $segment_im * $s}]
            set im [expr {$im + $segment_im * $c - $segment_re * $s}]
            set t0 $t1
            set v0 $v1
        }
        lappend result [list [expr {$re / $period}] [expr {$im / $period}]]
    }
    return $result
}

# Line spectrum of the strictly periodic train, as frequency and power into the load
# A line of coefficient c carries 2 |c|^2 / R, which is its EIRP through a 0 dBi antenna.
proc ::emission::periodic_lines {window period fmax {load 50.0}} {
    set count [expr {int(floor($fmax * $period + 1e-9))}]
    set lines {}
    set k 0
    foreach coefficient [coefficients $window $period $count] {
        incr k
        lassign $coefficient re im
        lappend lines [list [expr {$k / $period}] [expr {2.0 * ($re * $re + $im * $im) / $load}]]
    }
    return $lines
}

# Average limit of 15.517(c) for a line, or nothing below 0.96 GHz
# A line whose 1 MHz band reaches across a band edge is held to the lower limit.
proc ::emission::average_limit {frequency} {
    variable average
    variable average_band
    set low [expr {$frequency - $average_band / 2.0}]
    set high [expr {$frequency + $average_band / 2.0}]
    set edges [lmap {from level} $average {set from}]
    lappend edges Inf
    set limit ""
    foreach {from level} $average to [lrange $edges 1 end] {
        if {$high > $from && $low < $to && ($limit eq "" || $level < $limit)} { set limit $level }
    }
    return $limit
}

# Keep the lower of two margins to one limit
proc ::emission::keep {worst_name name frequency level limit} {
    upvar $worst_name worst
    set margin [expr {$limit - $level}]
    if {![dict exists $worst $name] || $margin < [dict get $worst $name margin_db]} {
        dict set worst $name [dict create margin_db $margin frequency $frequency level_dbm $level limit_dbm $limit]
    }
}

# Least margin of the lines to every limit
proc ::emission::margins {lines} {
    variable names
    variable gps
    variable gps_limit
    variable gps_band
    variable peak_limit
    variable peak_band
    set worst [dict create]

    # average limits in 1 MHz and the GPS bands in 1 kHz, each line whole in its band
    set strongest ""
    foreach line $lines {
        lassign $line frequency watts
        set level [dbm $watts]
        set limit [average_limit $frequency]
        if {$limit ne ""} { keep worst average $frequency $level $limit }
        dict for {name band} $gps {
            lassign $band low high
            if {$frequency + $gps_band / 2.0 > $low && $frequency - $gps_band / 2.0 < $high} {
                keep worst $name $frequency $level $gps_limit
            }
        }
        if {$strongest eq "" || $watts > [lindex $strongest 1]} { set strongest $line }
    }

    # peak limit in 50 MHz about the strongest line
    lassign $strongest centre
    set total 0.0
    foreach line $lines {
        lassign $line frequency watts
        if {abs($frequency - $centre) <= $peak_band / 2.0} { set total [expr {$total + $watts}] }
    }
    keep worst peak $centre [dbm $total] $peak_limit

    foreach name $names {
        if {![dict exists $worst $name]} { fail "no line falls under the $name limit" }
    }
    return $worst
}

# Spectrum and margins of one record
proc ::emission::spectrum {path args} {
    set options [dict create -clock clk_in -signal out -period 10e-9 -fmax 12e9]
    if {[llength $args] % 2} { fail "options come in pairs: $args" }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            fail "unknown option $option (use -clock, -signal, -period or -fmax)"
        }
        dict set options $option $value
    }
    set period [dict get $options -period]
    set fmax [dict get $options -fmax]
    foreach {name value} [list period $period fmax $fmax] {
        if {![::pulse::is_number $value] || $value <= 0} { fail "$name \"$value\" is not a positive number" }
    }

    # Lines 50 MHz apart or closer share the peak band, which then needs a
    # measurement in time that this does not make.
    if {$period >= 1.0 / $::emission::peak_band} {
        fail [format "a PRF of %.4g MHz puts more than one line in the 50 MHz peak band" [expr {1e-6 / $period}]]
    }
    if {$fmax < 1.0 / $period} { fail "fmax $fmax lies below the first line" }

    set record [read_record $path [dict get $options -clock] [dict get $options -signal]]
    set window [last_period $record $period]
    if {[dict get $window step] > 1.0 / (8.0 * $fmax)} {
        fail [format "record %s takes steps of up to %.1f ps, too coarse for lines up to %.4g GHz" \
            $path [expr {[dict get $window step] * 1e12}] [expr {$fmax / 1e9}]]
    }
    set lines [periodic_lines $window $period $fmax]
    dict create path $path edge [dict get $window edge] lines $lines margins [margins $lines]
}

# Worst margin to every limit over one or more records
proc ::emission::measure {records args} {
    variable unjudged
    if {![llength $records]} { fail "no record given" }
    set worst [dict create]
    foreach path $records {
        set result [spectrum $path {*}$args]
        dict for {name entry} [dict get $result margins] {
            if {![dict exists $worst $name] || [dict get $entry margin_db] < [dict get $worst $name margin_db]} {
                dict set entry record $path
                dict set worst $name $entry
            }
        }
    }
    dict set worst note $unjudged
    return $worst
}

# Print the margins, then the note
proc ::emission::main {arguments} {
    variable names
    set records {}
    while {[llength $arguments] && ![string match -* [lindex $arguments 0]]} {
        set arguments [lassign $arguments path]
        lappend records $path
    }
    if {![llength $records]} {
        puts stderr "usage: tclsh emission.tcl RECORD ?RECORD ...? ?-clock clk_in? ?-signal out? ?-period 10e-9? ?-fmax 12e9?"
        return 2
    }
    if {[catch {measure $records {*}$arguments} results]} {
        puts stderr "error: [lindex [split $results \n] 0]"
        return 2
    }
    foreach name $names {
        set entry [dict get $results $name]
        puts [format "%s_margin_db = %.2f" $name [dict get $entry margin_db]]
        puts [format "%s_ghz = %.3f" $name [expr {[dict get $entry frequency] / 1e9}]]
        puts [format "%s_dbm = %.2f" $name [dict get $entry level_dbm]]
        puts [format "%s_limit_dbm = %.1f" $name [dict get $entry limit_dbm]]
        if {[llength $records] > 1} { puts "${name}_record = [dict get $entry record]" }
    }
    puts "note: [dict get $results note]"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::emission::main $::argv]
}
