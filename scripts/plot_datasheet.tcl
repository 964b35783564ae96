# Datasheet plots
#
# Usage: tclsh scripts/plot_datasheet.tcl ?RUN? ?-model DIR? ?-output DIR?

source [file join [file dirname [file normalize [info script]]] run_data.tcl]

set root $::run_data::root
set corners $::run_data::corners
set started [clock milliseconds]

proc fail {message} {
    puts stderr "plot_datasheet: $message"
    exit 1
}

proc say {message} {
    puts "plot_datasheet: $message"
    flush stdout
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# read the arguments
set run [file join $root build signoff betuwa]
set model [file join $root model]
set output [file join $root doc plots]
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments argument]
    switch -- $argument {
        -model - -output {
            if {![llength $arguments]} { fail "$argument needs a value" }
            set arguments [lassign $arguments value]
            set [string range $argument 1 end] [file normalize $value]
        }
        default {
            if {[string match -* $argument]} { fail "unknown option $argument (use -model or -output)" }
            set run [file normalize $argument]
        }
    }
}
if {![file isdirectory $run]} {
    fail "no sign-off run in $run (run signoff run signoff/betuwa.toml first)"
}
set work [file join $root build datasheet]
file mkdir $work $output
if {[catch {::run_data::label $run} label]} { fail $label }
set extracted "squarer schematic, extracted pulse_core"
say "reading $label from $run"

# read the pulse at each corner, one edge each
# Take the last rising edge with half a period of record after it, because the
# record ends on the next edge.
set pulse_files {}
foreach corner $corners {
    set path [file join $run spec pulse $corner record.raw]
    if {[catch {::run_data::record $path} record]} { fail $record }
    set end [lindex [dict get $record time] end]
    set edge ""
    foreach candidate [::run_data::rising_edges $record] {
        if {$candidate + 5e-9 <= $end} { set edge $candidate }
    }
    if {$edge eq ""} { fail "$path has no rising clk_in edge with half a period after it" }
    set lines {}
    foreach time [dict get $record time] value [dict get $record signal] {
        set after [expr {($time - $edge) * 1e9}]
        if {$after >= 0.5 && $after <= 3.0} {
            lappend lines [format "%.5f %.4f" $after [expr {$value * 1e3}]]
        }
    }
    if {[llength $lines] < 100} { fail "$path holds only [llength $lines] points in the pulse window" }
    set data [file join $work pulse_$corner.txt]
    write_file $data [join $lines \n]\n
    lappend pulse_files $corner $data
    say [format "pulse at %s: edge at %.3f ns, %d points" $corner [expr {$edge * 1e9}] [llength $lines]]
}

# read the trim search at each corner
set trim_files {}
foreach corner $corners {
    set path [file join $run spec trim $corner command.log]
    if {[catch {::run_data::read_text $path} text]} { fail $text }
    set lines {}
    foreach {- code mean} [regexp -all -inline -line {^code (\d+): steps .*?, mean ([0-9.]+) ps} $text] {
        lappend lines "$code $mean"
    }
    if {[llength $lines] != 8} { fail "$path holds [llength $lines] code lines, not 8" }
    if {![regexp -line {^code = (\d+)$} $text -> chosen]} { fail "$path names no chosen code" }
    set data [file join $work trim_$corner.txt]
    write_file $data [join $lines \n]\n
    lappend trim_files $corner $data $chosen
    say "trim at $corner: 8 codes, code $chosen chosen"
}

# read the 1 GHz rejection of the mismatch samples
if {[catch {::run_data::values $run} values]} { fail $values }
set lines {}
set nominal_lines {}
set position 0
foreach corner $corners {
    incr position
    set samples [::run_data::pick $values lf_rejection $corner 1]
    if {![llength $samples]} { fail "[file join $run spec values.csv] has no lf_rejection samples at $corner" }
    set count [llength $samples]
    set index 0
    foreach value $samples {
        set x [expr {$count > 1 ? $position - 0.25 + 0.5 * $index / ($count - 1) : $position}]
        lappend lines [format "%.4f %s" $x $value]
        incr index
    }
    set log [file join $run spec pulse $corner command.log]
    if {[catch {::run_data::figure $log lf_rejection_db} nominal]} { fail $nominal }
    lappend nominal_lines "$position $nominal"
    say [format "rejection at %s: %d samples, lowest %.1f dB, nominal %.1f dB" \
        $corner $count [tcl::mathfunc::min {*}$samples] $nominal]
}
set rejection_file [file join $work rejection.txt]
set nominal_file [file join $work rejection_nominal.txt]
write_file $rejection_file [join $lines \n]\n
write_file $nominal_file [join $nominal_lines \n]\n

# run the model at typical
set runner [file join $model run_model.tcl]
set params [file join $model params tt_1v80_27c.params]
foreach path [list $runner $params] {
    if {![file readable $path]} { fail "cannot read $path (the model and its parameter files)" }
}
set codes [file join $root trim codes.csv]
if {[catch {::run_data::read_text $codes} text]} { fail $text }
if {![regexp -line {^tt_1v80_27c,(\d),} $text -> code]} { fail "$codes has no code for tt_1v80_27c" }
set model_record [file join $work model_tt_1v80_27c.raw]
say "running the model at tt_1v80_27c, code $code"
if {[catch {exec tclsh $runner -params $params -record $model_record -code $code -periods 4 \
        -work [file join $work model] 2>@1} log]} {
    regsub {\nchild process exited abnormally$} [string trim $log] {} log
    fail "model run failed: [lindex [split $log \n] end]"
}

# take the line spectrum of the last whole period
if {[catch {::emission::spectrum $model_record} spectrum]} { fail $spectrum }
set lines {}
foreach line [dict get $spectrum lines] {
    lassign $line frequency watts
    lappend lines [format "%.2f %.3f" [expr {$frequency / 1e9}] [::emission::dbm $watts]]
}
set psd_file [file join $work psd_model.txt]
write_file $psd_file [join $lines \n]\n

# draw the average limits of 15.517(c) as steps up to 12 GHz
# Below 960 MHz the general limits of 15.209 apply, which are not drawn.
set mask_lines {}
foreach {from level} $::emission::average {
    lappend mask_lines "[expr {$from / 1e9}] $level"
}
lappend mask_lines "12.0 [lindex $::emission::average end]"
set mask_file [file join $work fcc_indoor_mask.txt]
write_file $mask_file [join $mask_lines \n]\n
set worst [dict get $spectrum margins average]
set margin [dict get $worst margin_db]
set at [expr {[dict get $worst frequency] / 1e9}]
set level [dict get $worst level_dbm]
set limit [dict get $worst limit_dbm]
set params_name [file tail $params]
if {$margin < 0} {
    set verdict [format "exceeds the mask by up to %.1f dB (%.1f GHz)" [expr {-$margin}] $at]
} else {
    set verdict [format "least margin to the mask %.1f dB (%.1f GHz)" $margin $at]
}
say [format "model spectrum: %s, %.1f dBm against %.1f dBm" $verdict $level $limit]

# gnuplot settings shared by every plot
proc quoted {text} { string map [list "\"" "\\\"" "\n" "\\n"] $text }
set common "set terminal pngcairo noenhanced size 640,400 font ',9'
set grid
set key top right
"

# draw the pulses
set plot {}
set colors {tt_1v80_27c #1f77b4 ss_1v70_m20c #d62728 ff_1v90_85c #2ca02c}
foreach {corner data} $pulse_files {
    lappend plot "'$data' using 1:2 with lines lw 2 lc rgb '[dict get $colors $corner]' title '$corner'"
}
set script [file join $work pulse_corners.gp]
write_file $script "$common
set output '[file join $output pulse_corners.png]'
set title \"[quoted "Output pulse at three corners, one edge each\n$label, $extracted"]\"
set xlabel 'time after the rising clk_in edge (ns)'
set ylabel 'pad voltage into 50 ohm (mV)'
set xrange \[0.5:3\]
plot [join $plot {, }]
"
lappend scripts $script

# draw the spectrum against the mask
set script [file join $work psd_mask.gp]
write_file $script "$common
set output '[file join $output psd_mask.png]'
set title \"[quoted "Model PSD at tt_1v80_27c, code $code, 100 MHz PRF, 0 dBi antenna\n$label, betuwa_model with $params_name"]\"
set xlabel 'frequency (GHz)'
set ylabel 'EIRP (dBm/MHz)'
set xrange \[0:12\]
set yrange \[-110:-15\]
set key below
set label 1 \"[quoted "P_k = 2 |PRF V(f_k)|^2 / 50 ohm, each line in one 1 MHz band"]\" at graph 0.02, graph 0.94
set label 2 \"[quoted $verdict]\" at graph 0.02, graph 0.88
plot '$psd_file' using 1:(-110):(0):(\$2+110) with vectors nohead lw 2 lc rgb '#1f77b4' title 'line power, 100 MHz apart', \\
     '$mask_file' using 1:2 with steps lw 2 dt 2 lc rgb '#d62728' title 'FCC indoor UWB mask, 47 CFR 15.517(c)'
"
lappend scripts $script

# draw the trim search
set plot {}
set chosen_lines {}
foreach {corner data chosen} $trim_files {
    set color [dict get $colors $corner]
    lappend plot "'$data' using 1:2 with linespoints lw 2 pt 7 ps 0.8 lc rgb '$color' title '$corner'"
    lappend plot "'$data' using 1:(\$1 == $chosen ? \$2 : 1/0) with points pt 6 ps 2.5 lw 2 lc rgb '$color' notitle"
}
set script [file join $work step_trim.gp]
write_file $script "$common
set output '[file join $output step_trim.png]'
set title \"[quoted "Mean delay step against trim code, chosen code circled\n$label, $extracted"]\"
set xlabel 'trim code'
set ylabel 'mean of the four steps (ps)'
set xrange \[-0.5:7.5\]
set xtics 1
set yrange \[0:*\]
set arrow 1 from -0.5,100 to 7.5,100 nohead dt 2 lw 2 lc rgb 'black'
set label 1 'target 100 ps' at 2.2,112
plot [join $plot {, }]
"
lappend scripts $script

# draw the rejection spread
set script [file join $work lf_rejection_spread.gp]
set tics [join [lmap corner $corners {format "'%s' %d" $corner [expr {[lsearch $corners $corner] + 1}]}] {, }]
write_file $script "$common
set output '[file join $output lf_rejection_spread.png]'
set title \"[quoted "PSD at 1 GHz below the peak, every mismatch sample\n$label, $extracted"]\"
set ylabel 'rejection at 1 GHz (dB)'
set xrange \[0.4:3.6\]
set xtics ($tics)
set yrange \[0:45\]
set arrow 1 from 0.4,12 to 3.6,12 nohead dt 2 lw 2 lc rgb '#d62728'
set label 1 'limit 12 dB' at 0.5,14 tc rgb '#d62728'
plot '$rejection_file' using 1:2 with points pt 7 ps 1.0 lc rgb '#1f77b4' title 'mismatch sample', \\
     '$nominal_file' using (\$1-0.3):2:(0.6):(0) with vectors nohead lw 3 lc rgb 'black' title 'nominal'
"
lappend scripts $script

# run gnuplot
foreach script $scripts {
    if {[catch {exec gnuplot $script 2>@1} message]} {
        fail "gnuplot failed on $script: $message"
    }
    set png [file join $output [file rootname [file tail $script]].png]
    if {![file exists $png] || [file size $png] == 0} { fail "gnuplot wrote no $png" }
    say "wrote $png ([expr {[file size $png] / 1024}] kB)"
}
say [format "done in %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
