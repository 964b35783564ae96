# Step mismatch contributions
#
# Usage: tclsh scripts/contributions.tcl ?-jobs N? ?-code C?
#
# Shifts the threshold of each delay-line device in turn by 10 mV with the
# kit's own delvto instance parameter, runs the delay bench at tt_1v80_27c and
# reports, for each device group, the change of each step scaled to that
# group's threshold sigma from the kit's mismatch model. Groups are device
# names without their cell number and half letter.

set root [file normalize [file join [file dirname [info script]] ..]]
set jobs 4
set code ""
foreach {option value} $argv {
    switch -- $option {
        -jobs { set jobs $value }
        -code { set code $value }
        default { puts stderr "usage: contributions.tcl ?-jobs N? ?-code C?"; exit 2 }
    }
}
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set vdd 1.8
set shift 0.01
set folder [file join $root build runs contributions]
file mkdir $folder
foreach old [glob -nocomplain -directory $folder part*] { file delete $old }

proc fail {message} {
    puts stderr "contributions: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} channel]} { fail "cannot read $path" }
    set text [read $channel]
    close $channel
    return $text
}

# Threshold sigma in volts, as models_fet.spice draws it
proc sigma {kind width length} {
    set area [expr {$width*$length}]
    if {$kind eq "nfet"} {
        set factor [expr {(0.064/$length + 0.992)*(0.245/$width + 0.965)*(0.056/$area + 0.999)}]
        return [expr {3.356e-3/sqrt($area)*$factor}]
    }
    return [expr {5.856e-3/sqrt($area)}]
}

proc group_of {name} {
    regsub {([0-9])[AB]$} $name {\1} name
    regsub {[0-9]+$} $name {} name
    return $name
}

# list the delay-line transistors
set devices {}
foreach line [split [read_text [file join $root build xschem delay_line.spice]] \n] {
    if {![regexp {^X(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__([np]fet)_01v8\s} $line -> name kind]} { continue }
    if {![regexp {\sW=([0-9.]+)} $line -> width] || ![regexp {\sL=([0-9.]+)} $line -> length]} {
        fail "no W or L on device $name"
    }
    lappend devices [list $name $kind $width $length]
}
if {[llength $devices] == 0} { fail "no transistors in build/xschem/delay_line.spice (run make netlists)" }

# take the stimulus and the tap crossings from the delay bench
set body [read_text [file join $root benches delay.sp]]
regsub {^[^\n]*\n} $body {} body
set crossings {}
set stop ""
set stimulus {}
foreach line [split $body \n] {
    if {[regexp -nocase {^\.tran\s+\S+\s+(\S+)} $line -> stop]} { continue }
    if {[regexp -nocase {^\.meas\s+tran\s+cross_sw(\d)\s+when\s+(v\([^)]+\))=\{vdd/2\}\s+(rise|fall)=1\s+from=(\S+)} $line -> tap node edge from]} {
        lappend crossings [list $tap $node $edge $from]
        continue
    }
    if {[regexp -nocase {^\.(meas|save|end)} $line]} { continue }
    if {$code ne "" && [regexp {^\.param code=} $line]} { set line ".param code=$code" }
    lappend stimulus [string map [list {$ROOT} $root] $line]
}
if {[llength $crossings] != 5 || $stop eq ""} { fail "benches/delay.sp has no .tran or not five tap crossings" }

# write one deck for each job
set count [llength $devices]
set per [expr {($count + $jobs - 1)/$jobs}]
set measures ""
foreach crossing $crossings {
    lassign $crossing tap node edge from
    append measures "meas tran c$tap when $node=[expr {$vdd/2}] $edge=1 from=$from\n"
}
set pipes {}
for {set job 0} {$job < $jobs} {incr job} {
    set chunk [lrange $devices [expr {$job*$per}] [expr {($job + 1)*$per - 1}]]
    if {[llength $chunk] == 0} { continue }
    set deck "* step contributions, part $job\n"
    append deck ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n.param vdd=$vdd\n"
    append deck ".include [file join $root build spice squarer.spice]\n.include [file join $root build spice pulse_core.spice]\n"
    append deck [join $stimulus \n]
    append deck "\n.control\nset num_threads=1\nsave [join [lmap c $crossings {lindex $c 1}]]\n"
    set runs [concat [list [list base "" ""]] $chunk]
    foreach run $runs {
        lassign $run name kind
        set path ""
        if {$name ne "base"} {
            set path "@m.xtop.xcore.xdelay.x[string tolower $name].msky130_fd_pr__${kind}_01v8\[delvto\]"
            append deck "alter $path=$shift\n"
        }
        append deck "tran 1p $stop\nunlet c1 c2 c3 c4 c5\n$measures"
        append deck "echo result $name \$&c1 \$&c2 \$&c3 \$&c4 \$&c5\n"
        if {$path ne ""} { append deck "alter $path=0\n" }
    }
    append deck ".endc\n.end\n"
    set path [file join $folder part$job.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    set logfile [file join $folder part$job.log]
    # Each job writes its own log, so that no job waits on a full pipe while
    # an earlier one is read; the pipe only signals the end of the job.
    set command [format {exec ngspice -b '%s' > '%s' 2>&1} $path $logfile]
    lappend pipes [list [open [list | sh -c $command] r] $logfile]
}
puts "running [llength $devices] devices in [llength $pipes] ngspice jobs at tt_1v80_27c in $folder"

# collect the crossing times
set results [dict create]
foreach job $pipes {
    lassign $job pipe logfile
    read $pipe
    catch {close $pipe}
    set log [read_text $logfile]
    foreach line [split $log \n] {
        if {[regexp {^result (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> name c1 c2 c3 c4 c5]} {
            foreach value [list $c1 $c2 $c3 $c4 $c5] {
                if {![string is double -strict $value]} { fail "unreadable crossing for $name: $line" }
            }
            dict set results $name [list $c1 $c2 $c3 $c4 $c5]
        }
    }
}
foreach device [concat [list [list base]] $devices] {
    if {![dict exists $results [lindex $device 0]]} { fail "no result for [lindex $device 0] (see $folder)" }
}

# scale each step change to one sigma and add the devices of a group
proc steps {crossings} {
    set steps {}
    for {set i 0} {$i < 4} {incr i} {
        lappend steps [expr {([lindex $crossings [expr {$i + 1}]] - [lindex $crossings $i])*1e12}]
    }
    return $steps
}
set base [steps [dict get $results base]]
set groups [dict create]
foreach device $devices {
    lassign $device name kind width length
    set deviation [sigma $kind $width $length]
    set changed [steps [dict get $results $name]]
    set group [group_of $name]
    if {![dict exists $groups $group]} {
        dict set groups $group [dict create count 0 size "$width/$length" sigma $deviation squares {0 0 0 0}]
    }
    set squares {}
    foreach old [dict get $groups $group squares] new $changed reference $base {
        lappend squares [expr {$old + pow(($new - $reference)*$deviation/$shift, 2)}]
    }
    dict set groups $group squares $squares
    dict set groups $group count [expr {[dict get $groups $group count] + 1}]
}

# print the table, largest contributions first
set rows {}
set totals {0 0 0 0}
dict for {group info} $groups {
    set ps [lmap square [dict get $info squares] {expr {sqrt($square)}}]
    set totals [lmap total $totals square [dict get $info squares] {expr {$total + $square}}]
    lappend rows [list $group [dict get $info count] [dict get $info size] [dict get $info sigma] $ps]
}
set rows [lsort -decreasing -command {apply {{a b} {
    expr {[tcl::mathfunc::max {*}[lindex $a 4]] < [tcl::mathfunc::max {*}[lindex $b 4]] ? -1 : 1}
}}} $rows]
puts ""
puts [format "Steps at tt_1v80_27c: %s ps" [join [lmap s $base {format %.1f $s}] ", "]]
puts "Contribution of each group to the step sigma, ps (one sigma of threshold on every device):"
puts ""
puts [format "%-10s %5s %-9s %8s %8s %8s %8s %8s" Group Count W/L "Vt sigma" Step1 Step2 Step3 Step4]
foreach row $rows {
    lassign $row group number size deviation ps
    puts [format "%-10s %5d %-9s %6.1f mV %8.2f %8.2f %8.2f %8.2f" $group $number $size [expr {$deviation*1e3}] {*}$ps]
}
set total [lmap square $totals {expr {sqrt($square)}}]
puts [format "%-10s %5s %-9s %9s %8.2f %8.2f %8.2f %8.2f" "All" "" "" "" {*}$total]
puts [format "%-10s %5s %-9s %9s %7.1f%% %7.1f%% %7.1f%% %7.1f%%" "Of step" "" "" "" \
    {*}[lmap t $total s $base {expr {100*$t/$s}}]]
