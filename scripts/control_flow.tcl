# tx_control flow and routed netlist

# Fall back to this machine's PDK
if {![info exists ::env(PDK_ROOT)]} {
    set ::env(PDK_ROOT) /opt/pdk
}

set root [file dirname [file dirname [file normalize [info script]]]]
set flow_dir $root/flow/tx_control
set work_home $root/build/control
set spice_file $root/build/spice/tx_control.spice
set design_path sky130hd/tx_control/base
set results_dir $work_home/results/$design_path
set reports_dir $work_home/reports/$design_path
set logs_dir $work_home/logs/$design_path
set cores 2
set kit_spice $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
array set corner_libs [list \
    slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib \
    fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib]

# Name the subcircuit's ports in order
set spice_ports {vdd vss clk_sq rst_n tx_en trim_in2 trim_in1 trim_in0 fire_n trim2 trim1 trim0}

proc fail {message} {
    puts stderr "control_flow: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run the stock flow

proc run_flow {} {
    global flow_dir work_home cores
    if {![info exists ::env(FLOW_HOME)]} {
        fail "set FLOW_HOME to the flow folder of OpenROAD-flow-scripts"
    }
    file delete -force $work_home
    file mkdir $work_home
    set log $work_home/flow.log
    puts "flow: running OpenROAD-flow-scripts on $cores cores, log in build/control/flow.log"
    set start [clock seconds]
    set command [list env WORK_HOME=$work_home FLOW_VARIANT=base NUM_CORES=$cores \
        make -C $work_home -f $::env(FLOW_HOME)/Makefile DESIGN_CONFIG=$flow_dir/config.mk]
    if {[catch {exec {*}$command >& $log}]} {
        puts stderr [exec tail -n 30 $log]
        fail "the flow failed, see $log"
    }
    set seconds [expr {[clock seconds] - $start}]
    puts [format "flow: done in %d min %02d s" [expr {$seconds / 60}] [expr {$seconds % 60}]]
}

# Time each corner on its own

proc run_corner_timing {} {
    global flow_dir results_dir reports_dir corner_libs
    foreach corner {slow fast} {
        set report $reports_dir/6_corner_$corner.rpt
        puts "timing: $corner corner into [file tail $report]"
        set command [list env CORNER=$corner LIB_FILE=$corner_libs($corner) RESULTS_DIR=$results_dir \
            SDC=$flow_dir/constraint.sdc REPORT=$report \
            openroad -no_init -threads 1 -exit $flow_dir/corner_sta.tcl]
        if {[catch {exec {*}$command >& $reports_dir/6_corner_$corner.log}]} {
            fail "timing at the $corner corner failed, see $reports_dir/6_corner_$corner.log"
        }
    }
}

# Turn a Verilog or SPEF net name into a SPICE node name

proc node_name {net} {
    global node_of used_nodes
    if {[info exists node_of($net)]} {
        return $node_of($net)
    }
    if {[regexp {^(trim_in|trim)\[([0-2])\]$} $net -> base bit]} {
        set node $base$bit
    } else {
        set node [string map {[ _ ] {}} $net]
        regsub -all {[^A-Za-z0-9_]} $node _ node
        if {![regexp {^[A-Za-z]} $node]} {
            set node n_$node
        }
        set stem $node
        set count 1
        while {[info exists used_nodes($node)]} {
            set node ${stem}_[incr count]
        }
    }
    set used_nodes($node) $net
    set node_of($net) $node
    return $node
}

# Read the ports and instances of the final netlist

proc read_netlist {path} {
    set text [read_text $path]
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    set instances {}
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {$statement eq "" || [regexp {^(module|endmodule|input|output|inout|wire)\M} $statement]} {
            continue
        }
        regsub {^endmodule\s*} $statement {} statement
        if {[regexp {^assign\M} $statement]} {
            fail "the netlist holds an assign, which this converter does not merge: $statement"
        }
        if {![regexp {^(\S+)\s+(\\\S+|\S+)\s*\((.*)\)$} $statement -> cell name body]} {
            fail "cannot read netlist statement: $statement"
        }
        set pins {}
        foreach {all pin net} [regexp -all -inline {\.(\w+)\s*\(\s*(\\\S+|[^\s)]*)\s*\)} $body] {
            dict set pins $pin [string trimleft $net \\]
        }
        lappend instances [list $cell [string trimleft $name \\] $pins]
    }
    return $instances
}

# Read each net's total capacitance from the SPEF, in farads

proc read_spef {path} {
    set units {F 1 PF 1e-12 FF 1e-15}
    set scale 1e-12
    array set names {}
    set totals {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^\*C_UNIT\s+(\S+)\s+(\S+)} $line -> factor unit]} {
            set scale [expr {$factor * [dict get $units [string toupper $unit]]}]
        } elseif {[regexp {^(\*\d+)\s+(\S+)$} $line -> key net]} {
            set names($key) $net
        } elseif {[regexp {^\*D_NET\s+(\S+)\s+(\S+)} $line -> key total]} {
            if {[info exists names($key)]} {
                set key $names($key)
            }
            dict set totals [string map {\\ {}} $key] [expr {$total * $scale}]
        }
    }
    if {![dict size $totals]} {
        fail "no *D_NET in $path"
    }
    return $totals
}

# Copy the kit's definition of each cell used

proc kit_cells {path cells} {
    set definitions {}
    set current ""
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
            set current [expr {$cell in $cells ? $cell : ""}]
            if {$current ne ""} {
                dict set definitions $cell pins [string trim $pins]
                dict set definitions $cell lines {}
            }
        }
        if {$current ne ""} {
            dict with definitions $current { lappend lines $line }
            if {[regexp -nocase {^\.ends} $line]} {
                set current ""
            }
        }
    }
    foreach cell $cells {
        if {![dict exists $definitions $cell]} {
            fail "$cell is not defined in $path"
        }
    }
    return $definitions
}

# Write the routed netlist as a SPICE subcircuit

proc write_spice {} {
    global results_dir spice_file spice_ports kit_spice
    set netlist $results_dir/6_final.v
    set spef $results_dir/6_final.spef
    foreach path [list $netlist $spef $kit_spice] {
        if {![file exists $path]} { fail "missing $path" }
    }
    set instances [read_netlist $netlist]
    set totals [read_spef $spef]

    # Keep every cell with a transistor view except taps and fill
    set kept {}
    set cells {}
    foreach instance $instances {
        set cell [lindex $instance 0]
        if {[regexp {__(tapvpwrvgnd|fill)_} $cell]} continue
        if {![regexp {^sky130_fd_sc_hd__} $cell]} {
            fail "instance [lindex $instance 1] is of $cell, which is not a kit cell"
        }
        lappend kept $instance
        if {$cell ni $cells} { lappend cells $cell }
    }
    set definitions [kit_cells $kit_spice [lsort $cells]]

    # Reserve the port names first
    foreach node $spice_ports {
        set ::used_nodes($node) $node
    }
    foreach net {clk_sq rst_n tx_en fire_n} {
        set ::node_of($net) $net
    }

    # Call the kit's subcircuit for each instance
    set lines {}
    foreach instance $kept {
        lassign $instance cell name pins
        set nodes {}
        foreach pin [dict get $definitions $cell pins] {
            switch -- $pin {
                VPWR - VPB { lappend nodes vdd }
                VGND - VNB { lappend nodes vss }
                default {
                    if {![dict exists $pins $pin] || [dict get $pins $pin] eq ""} {
                        lappend nodes [node_name "unconnected_${name}_$pin"]
                    } elseif {[dict get $pins $pin] in {1'b1 1'h1}} {
                        lappend nodes vdd
                    } elseif {[dict get $pins $pin] in {1'b0 1'h0}} {
                        lappend nodes vss
                    } else {
                        lappend nodes [node_name [dict get $pins $pin]]
                    }
                }
            }
        }
        regsub -all {[^A-Za-z0-9_]} [string map {[ _ ] {}} $name] _ instance_name
        lappend lines "X$instance_name [join $nodes] $cell"
    }

    # Lump each routed net's capacitance to vss
    set capacitors {}
    set index 0
    dict for {net farads} [lsort -stride 2 -index 0 $totals] {
        if {![info exists ::node_of($net)] || $farads <= 0} continue
        lappend capacitors [format "Cw%d %s vss %.4gf" [incr index] $::node_of($net) [expr {$farads * 1e15}]]
    }
    if {!$index} {
        fail "no SPEF net matched a netlist net"
    }

    file mkdir [file dirname $spice_file]
    set channel [open $spice_file w]
    puts $channel "* tx_control routed netlist, generated by scripts/control_flow.tcl from 6_final.v and 6_final.spef"
    puts $channel ""
    puts $channel ".subckt tx_control [join $spice_ports]"
    puts $channel [join $lines \n]
    puts $channel [join $capacitors \n]
    puts $channel ".ends tx_control"
    puts $channel ""
    puts $channel "* Cells copied from [file tail $kit_spice]"
    dict for {cell definition} $definitions {
        puts $channel ""
        puts $channel [join [dict get $definition lines] \n]
    }
    close $channel
    puts "spice: [llength $kept] cells, [llength $cells] kinds, $index wire capacitors into [file tail $spice_file]"
}

# Read a number from a report or metrics file

proc report_number {path pattern what} {
    if {![file exists $path]} {
        fail "missing $path, which gives $what"
    }
    if {![regexp -line $pattern [read_text $path] -> value]} {
        fail "no $what in $path"
    }
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        fail "$what in $path is '$value', not a number"
    }
    # OpenSTA gives a huge slack where no path is constrained
    if {abs($value) >= 1e20} {
        fail "$what in $path is $value, so nothing was timed"
    }
    return $value
}

proc metric {path key} {
    return [report_number $path "\"[string map {: \\:} $key]\"\\s*:\\s*(\[^,\\s\}\]+)" $key]
}

proc report {} {
    global reports_dir logs_dir
    foreach corner {slow fast} {
        set path $reports_dir/6_corner_$corner.rpt
        set setup [report_number $path {^setup_slack_ns (\S+)$} "setup slack at the $corner corner"]
        set hold [report_number $path {^hold_slack_ns (\S+)$} "hold slack at the $corner corner"]
        set slack($corner) [expr {min($setup, $hold)}]
    }

    # Count routing DRC and antenna violations after the last repair
    # Filling is the only step after routing and adds no wire.
    set route $logs_dir/5_2_route.json
    set drc [metric $route detailedroute__route__drc_errors]
    set antenna [metric $route detailedroute__antenna__violating__nets]

    puts [format "slack_slow_ns = %.4f" $slack(slow)]
    puts [format "slack_fast_ns = %.4f" $slack(fast)]
    puts "violations = [expr {int($drc) + int($antenna)}]"
}

switch -- [lindex $argv 0] {
    build {
        file delete $spice_file
        run_flow
        run_corner_timing
        write_spice
    }
    report {
        report
    }
    default {
        puts stderr "usage: tclsh scripts/control_flow.tcl build|report"
        exit 2
    }
}
