# Step drift over supply and temperature

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set jobs [expr {[llength $argv] > 0 ? [lindex $argv 0] : 2}]
set out [file join build drift]
set supplies {1.7 1.8 1.9}
set temperatures {-20 27 85}
set processes {tt_1v80_27c ss_1v70_m20c ff_1v90_85c}

set bench drift
source [file join $root benches common.tcl]

# Read each corner's code from the trim table
set codes [dict create]
foreach line [split [read_file trim/codes.csv] \n] {
    set fields [split $line ,]
    if {[lindex $fields 0] in $processes} { dict set codes [lindex $fields 0] [lindex $fields 1] }
}
foreach corner $processes {
    if {![dict exists $codes $corner]} { fail "trim/codes.csv has no code for $corner" }
}

# Run the drift bench over the supply and temperature grid of each process
set figures {mean_step_ps ref_ua swing_mv ramp_ps fixed_ps}
set results [dict create]
file mkdir $out
foreach corner $processes {
    set code [dict get $codes $corner]
    puts "drift: $corner with code $code at [llength $supplies] supplies and [llength $temperatures] temperatures"
    set command [list signoff sim signoff/betuwa.toml drift --corner $corner --samples 0 -j $jobs \
        --at code=$code --at vdd=[join $supplies ,] --at temp=[join $temperatures ,] \
        --out [file join $out $corner]]
    if {[catch {exec {*}$command 2>@1} log]} { fail "signoff sim failed at $corner:\n$log" }
    write_file [file join $out $corner.log] $log\n
    foreach line [split $log \n] {
        if {![regexp {^drift (\S+) (.*?): (.*)$} $line -> name settings values]} { continue }
        if {![regexp {temp=(\S+)} $settings -> temp] || ![regexp {vdd=(\S+)} $settings -> vdd]} {
            fail "cannot read the settings of \"$line\""
        }
        set point [dict create]
        foreach item [split $values ,] {
            if {[regexp {^\s*(\w+)=(\S+)\s*$} $item -> key value] && [string is double -strict $value]} {
                dict set point $key $value
            }
        }
        foreach figure $figures {
            if {![dict exists $point $figure]} { fail "$corner vdd=$vdd temp=$temp: no $figure in \"$line\"" }
        }
        dict set results [list $corner [expr {double($vdd)}] [expr {double($temp)}]] $point
    }
}

# Split each step's change from the nominal point into its causes
# The ramp is the swing of the starved node down to where the restoring inverter's
# output crosses mid-rail, over its mean slope. The swing share is the change of
# swing at the nominal slope, the current share the rest of the ramp's change,
# and the fixed share the change of the part before the ramp begins.
set rows {}
foreach corner $processes {
    set key [list $corner 1.8 27.0]
    if {![dict exists $results $key]} { fail "$corner: no result at 1.8 V and 27 C" }
    set nominal [dict get $results $key]
    set step0 [dict get $nominal mean_step_ps]
    set swing0 [dict get $nominal swing_mv]
    set ramp0 [dict get $nominal ramp_ps]
    set fixed0 [dict get $nominal fixed_ps]
    set slope0 [expr {$swing0 / $ramp0}]
    set low 1e9
    set high 0
    foreach vdd $supplies {
        foreach temp $temperatures {
            set key [list $corner [expr {double($vdd)}] [expr {double($temp)}]]
            if {![dict exists $results $key]} { fail "$corner: no result at $vdd V and $temp C" }
            set point [dict get $results $key]
            set step [dict get $point mean_step_ps]
            set swing_share [expr {([dict get $point swing_mv] - $swing0) / $slope0}]
            set current_share [expr {[dict get $point ramp_ps] - $ramp0 - $swing_share}]
            set fixed_share [expr {[dict get $point fixed_ps] - $fixed0}]
            set low [expr {min($low, $step)}]
            set high [expr {max($high, $step)}]
            lappend rows [list $corner [dict get $codes $corner] $vdd $temp \
                [format %.1f $step] [format %+.1f [expr {($step / $step0 - 1) * 100}]] \
                [format %.1f [dict get $point ref_ua]] \
                [format %.0f [dict get $point swing_mv]] \
                [format %+.1f [expr {$current_share / $step0 * 100}]] \
                [format %+.1f [expr {$swing_share / $step0 * 100}]] \
                [format %+.1f [expr {$fixed_share / $step0 * 100}]]]
        }
    }
    dict set spans $corner [format "%.1f to %.1f ps (%.1f%% of the nominal step)" $low $high \
        [expr {($high - $low) / $step0 * 100}]]
}

# Write the table as a simple reStructuredText table
set header {Corner Code Supply Temp Step Change Reference Swing Current Swing Fixed}
set units {"" "" V C ps % uA mV % % %}
set widths {}
foreach column [lsearch -all $header *] {
    set width 0
    foreach row [concat [list $header $units] $rows] {
        set width [expr {max($width, [string length [lindex $row $column]])}]
    }
    lappend widths $width
}
proc table_line {cells widths} {
    set parts {}
    foreach cell $cells width $widths { lappend parts [format "%-*s" $width $cell] }
    return [string trimright [join $parts "  "]]
}
set rule [table_line [lmap width $widths {string repeat = $width}] $widths]
set text "$rule\n[table_line $header $widths]\n[table_line $units $widths]\n$rule\n"
foreach row $rows { append text [table_line $row $widths] \n }
append text "$rule\n\n"
foreach corner $processes {
    append text "$corner: [dict get $spans $corner]\n"
}
write_file [file join $out drift.rst] $text
puts $text
puts "drift: table in [file join $out drift.rst]"
