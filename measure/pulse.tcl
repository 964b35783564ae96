# Pulse measurement

namespace eval ::pulse {
    variable template [file join [file dirname [file normalize [info script]]] pulse.control]
    variable names {
        pulses_per_edge late_pulses peak_ghz_min peak_ghz_max lf_rejection_db
        width_ns vpp_mv polarity net_charge_pct edges
    }
    variable formats {
        pulses_per_edge %d late_pulses %d peak_ghz_min %.4f peak_ghz_max %.4f
        lf_rejection_db %.2f width_ns %.4f vpp_mv %.2f polarity %d
        net_charge_pct %.3f edges %d
    }
}

proc ::pulse::fail {message} {
    return -code error -errorcode {PULSE} $message
}

proc ::pulse::is_number {text} {
    expr {[string is double -strict $text] && ![string match -nocase {*[in]*} $text]}
}

# Find a vector by its own name or as v(name)
proc ::pulse::find_vector {variables name} {
    foreach variable $variables {
        set lower [string tolower $variable]
        if {$lower eq [string tolower $name] || $lower eq "v([string tolower $name])"} {
            return $variable
        }
    }
    return ""
}

# Check an ngspice ASCII raw file
# ngspice can load a short or garbled raw file without a word, so every
# point is checked here before the file is handed to it.
proc ::pulse::check_record {path clock signal} {
    if {![file exists $path]} {
        fail "record $path does not exist"
    }
    if {![file isfile $path] || ![file readable $path]} {
        fail "record $path is not a readable file"
    }
    set channel [open $path r]
    fconfigure $channel -translation auto
    set text [read $channel]
    close $channel
    if {$text eq ""} {
        fail "record $path is empty"
    }
    set lines [split $text \n]

    # read the header
    set header [dict create]
    set variables {}
    set lineno 0
    set values -1
    set count [llength $lines]
    while {$lineno < $count} {
        set line [lindex $lines $lineno]
        incr lineno
        if {$line eq "Values:"} {
            set values $lineno
            break
        }
        if {$line eq "Binary:"} {
            fail "record $path is a binary raw file (write it after set filetype=ascii)"
        }
        if {$line eq "Variables:"} {
            if {![dict exists $header nvars]} {
                fail "record $path line $lineno: Variables before No. Variables"
            }
            for {set index 0} {$index < [dict get $header nvars]} {incr index} {
                set line [lindex $lines $lineno]
                incr lineno
                if {[catch {llength $line} length] || $length < 3
                        || [lindex $line 0] ne $index} {
                    fail "record $path line $lineno: bad variable entry \"$line\""
                }
                lappend variables [lindex $line 1]
            }
            continue
        }
        if {[regexp {^No\. Variables:\s*(\S+)\s*$} $line -> value]} {
            if {![string is digit -strict $value] || $value < 2} {
                fail "record $path line $lineno: bad variable count \"$value\""
            }
            dict set header nvars $value
        } elseif {[regexp {^No\. Points:\s*(\S+)\s*$} $line -> value]} {
            if {![string is digit -strict $value] || $value < 2} {
                fail "record $path line $lineno: bad point count \"$value\""
            }
            dict set header npoints $value
        } elseif {[regexp {^Flags:\s*(.*)$} $line -> value]} {
            if {[string match -nocase *complex* $value]} {
                fail "record $path holds complex data, not a transient"
            }
        } elseif {![regexp {^[A-Za-z][A-Za-z. ]*:} $line]} {
            fail "record $path line $lineno: not an ngspice ASCII raw header line"
        }
    }
    if {$values < 0 || ![dict exists $header npoints] || [llength $variables] == 0} {
        fail "record $path has no complete ASCII raw header"
    }
    set nvars [dict get $header nvars]
    set npoints [dict get $header npoints]
    if {[string tolower [lindex $variables 0]] ne "time"} {
        fail "record $path is not a transient: its scale is [lindex $variables 0]"
    }
    set clockvec [find_vector $variables $clock]
    set signalvec [find_vector $variables $signal]
    foreach {name vector} [list $clock $clockvec $signal $signalvec] {
        if {$vector eq ""} {
            fail "record $path has no vector $name (it holds [join [lrange $variables 1 end] {, }])"
        }
    }

    # check every point
    # The data section is first read as one list, which is quick. Only a
    # record that fails is scanned again line by line to say where.
    set data [join [lrange $lines $lineno end] \n]
    set times [quick_points $data $nvars $npoints]
    if {$times eq ""} {
        scan_points $path $lines $lineno $nvars $npoints
        fail "record $path is damaged"
    }
    lassign $times tbegin last
    if {[string index $text end] ne "\n"} {
        fail "record $path is truncated: its last value is cut"
    }
    if {$last <= $tbegin} {
        fail "record $path spans no time"
    }
    dict create clock $clockvec signal $signalvec points $npoints tbegin $tbegin tend $last
}

# Check the points as one list, giving the first and last time or nothing
proc ::pulse::quick_points {data nvars npoints} {
    if {[catch {llength $data} length] || $length != $npoints * ($nvars + 1)} {
        return ""
    }
    foreach token $data {
        if {![string is double -strict $token] || [string match -nocase {*[in]*} $token]} {
            return ""
        }
    }
    set width [expr {$nvars + 1}]
    set point 0
    set last -Inf
    for {set slot 0} {$slot < $length} {incr slot $width} {
        set index [lindex $data $slot]
        set time [lindex $data [expr {$slot + 1}]]
        if {$index ne $point || $time < $last} {
            return ""
        }
        set last $time
        incr point
    }
    list [lindex $data 1] $last
}

# Scan the points line by line and fail at the first fault
proc ::pulse::scan_points {path lines lineno nvars npoints} {
    set count [llength $lines]
    set point 0
    set slot 0
    set last ""
    while {$lineno < $count} {
        set line [lindex $lines $lineno]
        incr lineno
        if {[catch {llength $line} length]} {
            fail "record $path line $lineno: garbled line \"$line\""
        }
        if {$length == 0} {
            if {$slot == 0 || $lineno == $count} {
                continue
            }
            fail "record $path line $lineno: blank line inside point $point"
        }
        if {$point >= $npoints} {
            fail "record $path line $lineno: more data than the $npoints points its header declares"
        }
        if {$slot == 0} {
            if {$length != 2 || [lindex $line 0] ne $point} {
                fail "record $path line $lineno: expected point $point, found \"$line\""
            }
            set value [lindex $line 1]
            if {![is_number $value]} {
                fail "record $path line $lineno: time \"$value\" is not a number"
            }
            if {$last ne "" && $value < $last} {
                fail "record $path line $lineno: time runs backwards at point $point"
            }
            set last $value
        } else {
            if {$length != 1 || ![is_number [lindex $line 0]]} {
                fail "record $path line $lineno: value \"[string trim $line]\" is not a number"
            }
        }
        incr slot
        if {$slot == $nvars} {
            set slot 0
            incr point
        }
    }
    if {$point < $npoints || $slot != 0} {
        set detail [expr {$slot != 0 ? ", the last one cut after $slot of $nvars values" : ""}]
        fail "record $path is truncated: $point complete points of $npoints$detail"
    }
}

# Fill the control script template
proc ::pulse::write_script {path record info period edges} {
    variable template
    set rises [expr {2 * int(ceil(([dict get $info tend] - [dict get $info tbegin]) / $period)) + 4}]
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set text [string map [list \
        @RECORD@ $record \
        @CLOCK@ [dict get $info clock] \
        @SIGNAL@ [dict get $info signal] \
        @PERIOD@ [format %.12g $period] \
        @EDGES@ $edges \
        @RISES@ $rises] $text]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run ngspice and collect the edge lines
proc ::pulse::run_ngspice {script record clock} {
    set status [catch {exec ngspice -b -n $script 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        fail "ngspice did not run: [lindex [split $output \n] 0]"
    }
    set edges {}
    set done 0
    foreach line [split $output \n] {
        if {![string match {pulse *} $line]} {
            continue
        }
        set words [lrange $line 1 end]
        switch -- [lindex $words 0] {
            edge {
                set edge [dict create tc [lindex $words 1]]
                foreach {key value} [lrange $words 2 end] {
                    dict set edge $key $value
                }
                dict for {key value} $edge {
                    if {![is_number $value]} {
                        fail "ngspice gave $key = \"$value\" for the edge at [dict get $edge tc] s"
                    }
                }
                foreach key {n1 n2 peak rejection width vpp polarity charge} {
                    if {![dict exists $edge $key]} {
                        fail "ngspice gave no $key for the edge at [dict get $edge tc] s"
                    }
                }
                lappend edges $edge
            }
            fault {
                switch -- [lindex $words 1] {
                    no_edge {
                        fail "record $record has no rising $clock crossing followed by a whole period"
                    }
                    too_many_edges {
                        fail "record $record has more rising $clock crossings than its length allows at this period"
                    }
                    default {
                        fail "ngspice reported \"$line\""
                    }
                }
            }
            done {
                set done 1
            }
        }
    }
    if {$status || !$done || [llength $edges] == 0} {
        # The crossing search always ends on one failed meas, which is no fault.
        set first [lsearch -inline -regexp [split $output \n] {^Error(?!: measure)}]
        if {$first eq ""} {
            set first "no error line"
        }
        fail "ngspice stopped before the measurement ended ($first)"
    }
    return $edges
}

# Reduce the edges to the worst figures
proc ::pulse::summarize {edges wanted period} {
    set errors {}
    set fired {}
    set late 0
    set peaks {}
    set rejections {}
    set widths {}
    set amplitudes {}
    set polarities {}
    set net 0.0
    foreach edge $edges {
        dict with edge {
            set at [format %.3f [expr {$tc * 1e9}]]
            set n1 [expr {int(round($n1))}]
            set n2 [expr {int(round($n2))}]
            if {$n2 > 0} {
                lappend errors "edge at $at ns: $n2 pulse(s) in the second half period, fired on the falling edge"
                lappend fired 0
            } else {
                lappend fired $n1
            }
            incr late $n2
            lappend peaks [expr {$peak / 1e9}]
            lappend rejections $rejection
            lappend widths [expr {$width * 1e9}]
            lappend amplitudes [expr {$vpp * 1e3}]
            lappend polarities [expr {int(round($polarity))}]
            if {abs($charge) > abs($net)} {
                set net $charge
            }
        }
    }

    # pulse count furthest from one, the lower on a tie
    set count [lindex $fired 0]
    foreach value $fired {
        if {abs($value - 1) > abs($count - 1)
                || (abs($value - 1) == abs($count - 1) && $value < $count)} {
            set count $value
        }
    }

    set polarity [lindex $polarities 0]
    if {[llength [lsort -unique $polarities]] > 1} {
        lappend errors "polarity differs between edges ([join $polarities { }])"
        set polarity 0
    }

    # edge spacing and count
    set times {}
    foreach edge $edges {
        lappend times [dict get $edge tc]
    }
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        set spacing [expr {$later - $earlier}]
        if {abs($spacing - $period) > 0.05 * $period} {
            lappend errors [format "rising edges at %.3f and %.3f ns are %.3f ns apart, not one %.3f ns period" \
                [expr {$earlier * 1e9}] [expr {$later * 1e9}] [expr {$spacing * 1e9}] [expr {$period * 1e9}]]
        }
    }
    if {[llength $edges] < $wanted} {
        lappend errors "only [llength $edges] rising edges have a whole period in the record, $wanted were asked for"
    }

    dict create \
        pulses_per_edge $count \
        late_pulses $late \
        peak_ghz_min [tcl::mathfunc::min {*}$peaks] \
        peak_ghz_max [tcl::mathfunc::max {*}$peaks] \
        lf_rejection_db [tcl::mathfunc::min {*}$rejections] \
        width_ns [tcl::mathfunc::max {*}$widths] \
        vpp_mv [tcl::mathfunc::min {*}$amplitudes] \
        polarity $polarity \
        net_charge_pct $net \
        edges [llength $edges] \
        errors $errors
}

proc ::pulse::measure {record args} {
    set options [dict create -clock clk_in -signal out -period 10e-9 -edges 3]
    if {[llength $args] % 2} {
        fail "options come in pairs: $args"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            fail "unknown option $option (use -clock, -signal, -period or -edges)"
        }
        dict set options $option $value
    }
    set period [dict get $options -period]
    set edges [dict get $options -edges]
    if {![is_number $period] || $period <= 0} {
        fail "period \"$period\" is not a positive number of seconds"
    }
    if {![string is digit -strict $edges] || $edges < 1} {
        fail "edges \"$edges\" is not a positive whole number"
    }
    foreach option {-clock -signal} {
        if {![regexp {^[A-Za-z0-9_.:#\[\]]+$} [dict get $options $option]]} {
            fail "vector name \"[dict get $options $option]\" is not a plain node name"
        }
    }

    # ngspice reads quotes, dollars, braces and angle brackets in its own way
    set path [file normalize $record]
    if {![regexp {^[-A-Za-z0-9_./+=,:@%~]+$} $path]} {
        fail "record path $path holds characters that ngspice cannot load"
    }
    set info [check_record $record [dict get $options -clock] [dict get $options -signal]]

    set channel [file tempfile script pulse_measure.sp]
    close $channel
    try {
        write_script $script $path $info $period $edges
        set results [run_ngspice $script $record [dict get $options -clock]]
    } finally {
        file delete $script
    }
    summarize $results $edges $period
}

# Print the figures, then the errors
proc ::pulse::main {arguments} {
    variable names
    variable formats
    if {[llength $arguments] < 1} {
        puts stderr "usage: tclsh pulse.tcl RECORD ?-clock clk_in? ?-signal out? ?-period 10e-9? ?-edges 3?"
        return 2
    }
    if {[catch {measure {*}$arguments} results]} {
        puts stderr "error: [lindex [split $results \n] 0]"
        return 2
    }
    foreach name $names {
        set value [format [dict get $formats $name] [dict get $results $name]]
        regsub {^-(0\.0*)$} $value {\1} value
        puts "$name = $value"
    }
    foreach message [dict get $results errors] {
        puts stderr "error: $message"
    }
    expr {[llength [dict get $results errors]] ? 1 : 0}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::pulse::main $::argv]
}
