# Sign-off run readers

namespace eval ::run_data {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable corners {tt_1v80_27c ss_1v70_m20c ff_1v90_85c}
}

source [file join $::run_data::root measure pulse.tcl]
source [file join $::run_data::root measure emission.tcl]

proc ::run_data::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Split one CSV line, honouring double quotes
proc ::run_data::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$i + 1}]] eq "\""} {
                append field "\""
                incr i
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    lappend fields $field
}

# Rows of spec/values.csv as dicts of row, where, value and unit
proc ::run_data::values {run} {
    set path [file join $run spec values.csv]
    set lines [split [string trim [read_text $path]] \n]
    if {[csv_fields [lindex $lines 0]] ne {row where value unit netlist}} {
        error "$path does not begin with the header row,where,value,unit,netlist"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        lassign [csv_fields [string trimright $line \r]] row where value unit
        if {$row eq "" || ![::pulse::is_number $value]} {
            error "$path line $number is not a row with a number: $line"
        }
        lappend rows [dict create row $row where $where value $value unit $unit]
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

# Values of one row, optionally at one corner, as a list of numbers
proc ::run_data::pick {rows row {corner ""} {samples 0}} {
    set picked {}
    foreach entry $rows {
        if {[dict get $entry row] ne $row} continue
        set where [dict get $entry where]
        if {$corner ne "" && ![string match "$corner*" $where]} continue
        set sample [string match "* sample *" $where]
        if {$sample != $samples} continue
        lappend picked [dict get $entry value]
    }
    return $picked
}

# Rows of spec/table.md as dicts of about, limit, worst, unit and status
proc ::run_data::table {run} {
    set path [file join $run spec table.md]
    set rows {}
    foreach line [split [read_text $path] \n] {
        if {![string match "|*|" [string trim $line]]} continue
        set cells [lmap cell [lrange [split [string trim $line] |] 1 end-1] {string trim $cell}]
        if {[lindex $cells 0] in {Row ---}} continue
        if {[llength $cells] != 8} {
            error "$path: row \"$line\" does not have eight columns"
        }
        lassign $cells about limit worst unit where least greatest status
        lappend rows [dict create about $about limit $limit worst $worst unit $unit status $status]
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }
    return $rows
}

# Figures a bench printed as "name = value", each name with a list of values as printed
proc ::run_data::figures {path} {
    set figures [dict create]
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    return $figures
}

proc ::run_data::figure {path name} {
    set figures [figures $path]
    if {![dict exists $figures $name]} {
        error "$path has no figure $name"
    }
    set value [lindex [dict get $figures $name] 0]
    if {![::pulse::is_number $value]} {
        error "$path gives $name = $value, which is not a number"
    }
    return $value
}

# Time, clock and signal of an ASCII raw record
# The record is first checked point by point by the pulse measurement's own
# reader, because a cut record would otherwise plot as a short pulse.
proc ::run_data::record {path {clock clk_in} {signal out}} {
    if {[catch {::pulse::check_record $path $clock $signal} info]} {
        error $info
    }
    set text [read_text $path]
    set start [string first "\nValues:\n" $text]
    regexp {No\. Variables:\s*(\d+)} $text -> count
    set variables {}
    regexp {Variables:\n(.*?)\nValues:} $text -> block
    foreach line [split $block \n] {
        lappend variables [string tolower [lindex $line 1]]
    }
    set clock_index [lsearch -exact $variables [string tolower [dict get $info clock]]]
    set signal_index [lsearch -exact $variables [string tolower [dict get $info signal]]]
    set data [string range $text [expr {$start + 9}] end]
    set times {}
    set clocks {}
    set signals {}
    set width [expr {$count + 1}]
    set total [llength $data]
    for {set point 0} {$point < $total} {incr point $width} {
        lappend times [lindex $data [expr {$point + 1}]]
        lappend clocks [lindex $data [expr {$point + 1 + $clock_index}]]
        lappend signals [lindex $data [expr {$point + 1 + $signal_index}]]
    }
    dict create time $times clock $clocks signal $signals
}

# Rising mid-level crossings of the clock
proc ::run_data::rising_edges {record} {
    set clocks [dict get $record clock]
    set times [dict get $record time]
    set middle [expr {([tcl::mathfunc::max {*}$clocks] + [tcl::mathfunc::min {*}$clocks]) / 2.0}]
    set edges {}
    set previous [lindex $clocks 0]
    set index 0
    foreach value $clocks {
        if {$index > 0 && $previous < $middle && $value >= $middle} {
            set t0 [lindex $times [expr {$index - 1}]]
            set t1 [lindex $times $index]
            lappend edges [expr {$t0 + ($t1 - $t0) * ($middle - $previous) / ($value - $previous)}]
        }
        set previous $value
        incr index
    }
    return $edges
}

# Name and date of a run, from its report
proc ::run_data::label {run} {
    set path [file join $run report.json]
    set text [read_text $path]
    if {![regexp {"name":\s*"([^"]+)"} $text -> name]} {
        error "$path names no run"
    }
    format "signoff run %s of %s" $name [clock format [file mtime $path] -format {%Y-%m-%d %H:%M}]
}

# Name and date of a folder of signoff sim, which writes no report
proc ::run_data::sim_label {run} {
    set path [file join $run spec values.csv]
    read_text $path
    set benches [lsort [lmap folder [glob -nocomplain -type d -directory [file join $run spec] *] {file tail $folder}]]
    if {![llength $benches]} {
        error "[file join $run spec] holds no bench folder"
    }
    format "signoff sim %s of %s" [join $benches ", "] [clock format [file mtime $path] -format {%Y-%m-%d %H:%M}]
}

# Trim code, core and control pins of one pulse bench run, from its log
proc ::run_data::bench_run {folder} {
    set path [file join $folder command.log]
    set text [read_text $path]
    if {![regexp -line {^corner (\S+), trim code (\d) from .*, core (\S+)$} $text -> corner code core]} {
        error "$path names no corner, trim code and core"
    }
    set netlists {pulse_core "extracted core" pulse_core_schematic schematic}
    if {![dict exists $netlists $core]} {
        error "$path names core $core, which is neither pulse_core nor pulse_core_schematic"
    }
    if {[regexp -line {^control from the routed tx_control$} $text]} {
        set control "routed tx_control"
    } elseif {[regexp -line {^control pins static$} $text]} {
        set control static
    } else {
        error "$path does not say how the control pins were driven"
    }
    dict create corner $corner code $code core $core netlist [dict get $netlists $core] control $control
}

# Bench of every spec row, from the configuration and the files it includes
proc ::run_data::benches {config} {
    variable root
    set rows [dict create]
    set pending [list $config]
    set seen {}
    while {[llength $pending]} {
        set pending [lassign $pending path]
        if {$path in $seen} continue
        lappend seen $path
        set name ""
        set in_spec 0
        foreach line [split [read_text [file join $root $path]] \n] {
            if {[regexp {^\s*include\s*=\s*"([^"]+)"} $line -> included]} {
                lappend pending $included
            } elseif {[regexp {^\s*\[\[(\w+)\]\]} $line -> block]} {
                set name ""
                set in_spec [expr {$block eq "spec"}]
            } elseif {$in_spec && [regexp {^\s*(name|about|figure)\s*=\s*"([^"]*)"} $line -> key value]} {
                if {$key eq "name"} {
                    set name $value
                } elseif {$name ne ""} {
                    dict set rows $name $key $value
                }
            }
        }
    }
    return $rows
}

# Read a table script's arguments
# Returns the runs given, the output file (default unless -output is given) and
# whether -sim was given.
proc ::run_data::arguments {arguments output} {
    set runs {}
    set sim 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        switch -- $argument {
            -output {
                if {![llength $arguments]} { error "$argument needs a value" }
                set arguments [lassign $arguments output]
            }
            -sim { set sim 1 }
            default {
                if {[string match -* $argument]} { error "unknown option $argument (use -sim or -output)" }
                lappend runs [file normalize $argument]
            }
        }
    }
    list $runs $output $sim
}
