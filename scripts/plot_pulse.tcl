# Pulse plot
#
# Usage: tclsh scripts/plot_pulse.tcl RECORD PNG TITLE
# Plots the pulse after the last rising clock edge of a pulse-bench record
# and its PSD, from ngspice's own vectors, with gnuplot.

lassign $argv record png title
if {$png eq "" || ![file readable $record]} {
    puts stderr "usage: plot_pulse.tcl RECORD PNG TITLE (record must exist)"
    exit 2
}
set folder [file dirname [file normalize $png]]
set work [file join [file dirname [file normalize $record]] plot]
file mkdir $work

# cut the last window and take its spectrum in ngspice
set control [file join $work plot.sp]
set handle [open $control w]
puts $handle "* pulse plot
r1 plot_node 0 1
.control
set num_threads=1
load [file normalize $record]
set raw = \$curplot
let mid = (vecmax(v(clk_in)) + vecmin(v(clk_in)))/2
meas tran edge when v(clk_in)=mid rise=last
let tc = edge - 10e-9
setplot new
let tc = \{\$raw\}.tc
let t = tc + vector(10001) * 1e-11
setscale t
settype time t
let gate = (t ge tc) * (t le tc + 5e-9)
let y = interpolate(\{\$raw\}.v(out)) * gate
let t_ns = (t - tc) * 1e9
let y_mv = y * 1e3
wrdata [file join $work pulse.txt] y_mv
spec 0 12e9 10e6 y
let psd_db = db(mag(y)) - vecmax(db(mag(y)))
wrdata [file join $work psd.txt] psd_db
quit 0
.endc
.end
"
close $handle
if {[catch {exec ngspice -b $control 2>@1} log] && ![file exists [file join $work psd.txt]]} {
    puts stderr "plot: ngspice failed: [lindex [split $log \n] end]"
    exit 1
}

# draw both panels
set script [file join $work plot.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo noenhanced size 900,360 font ',10'
set output '[file normalize $png]'
set multiplot layout 1,2 title '$title'
set xlabel 'time after the rising clock edge (ns)'
set ylabel 'pad voltage (mV)'
set grid
stats '[file join $work pulse.txt]' using 1 nooutput
first = STATS_min*1e9
set xrange \[0:3\]
plot '[file join $work pulse.txt]' using (\$1*1e9 - first):2 with lines lw 2 notitle
set xlabel 'frequency (GHz)'
set ylabel 'PSD (dB from peak)'
set xrange \[0:12\]
set yrange \[-50:3\]
set arrow from 1,-50 to 1,3 nohead dt 2
plot '[file join $work psd.txt]' using (\$1/1e9):2 with lines lw 2 notitle
unset multiplot
"
close $handle
exec gnuplot $script
puts "wrote $png"
