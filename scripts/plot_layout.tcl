# Layout picture for the README
#
# Usage: magic -dnull -noconsole -rcfile RC scripts/plot_layout.tcl MAG PNG
# Flattens the drawn cell, writes it as CIF and draws its main layers with gnuplot.

set at [lsearch -exact $argv [info script]]
lassign [lrange $argv [expr {$at + 1}] end] mag png
if {$mag eq "" || $png eq ""} {
    puts stderr "usage: plot_layout.tcl MAG PNG"
    exit 1
}
set work [file normalize [file join [file dirname $mag] plot]]
set png [file normalize $png]

# Layers to draw, bottom first, with their colours
set layers {
    NWELL  #e8e8c8
    DIFF   #4caf50
    POLY   #d32f2f
    LI     #7e57c2
    MET1   #1e88e5
    MET2   #fb8c00
    MET3   #00897b
    MET4   #8d6e63
    CAPM   #424242
}

proc plot_cell {} {
    global mag work png layers
    file mkdir $work

    # Flatten the cell and write it as CIF
    load [file rootname $mag]
    select top cell
    flatten pulse_core_flat
    load pulse_core_flat
    cif write [file join $work pulse_core]

    # Read the boxes of each layer
    set handle [open [file join $work pulse_core.cif]]
    set text [read $handle]
    close $handle
    if {![regexp {DS \d+ (\d+) (\d+);} $text -> numerator denominator]} { error "no DS line in the CIF" }
    set unit [expr {0.01 * $numerator / double($denominator)}]
    set layer ""
    set data [dict create]
    foreach statement [split $text ";"] {
        set statement [string trim $statement]
        if {[regexp {^L\s+(\S+)$} $statement -> layer]} { continue }
        if {![regexp {^B\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $statement -> width height x y]} { continue }
        if {![dict exists $layers $layer]} { continue }
        dict append data $layer [format "%.4f %.4f %.4f %.4f\n" [expr {$x * $unit}] [expr {$y * $unit}] \
            [expr {$width * $unit / 2}] [expr {$height * $unit / 2}]]
    }
    if {[dict size $data] == 0} { error "no boxes of the drawn layers in the CIF" }

    # Draw them with gnuplot
    set plots {}
    foreach {name colour} $layers {
        if {![dict exists $data $name]} { continue }
        set path [file join $work $name.txt]
        set handle [open $path w]
        puts -nonewline $handle [dict get $data $name]
        close $handle
        lappend plots "'$path' using 1:2:3:4 with boxxyerror fs transparent solid 0.45 noborder lc rgb '$colour' title '[string tolower $name]'"
    }
    set script [file join $work plot.gp]
    set handle [open $script w]
    puts $handle "set terminal pngcairo noenhanced size 560,1100 font ',9'
set output '$png'
set size ratio -1
set xlabel 'x (um)'
set ylabel 'y (um)'
set key outside top horizontal
set title 'pulse_core as drawn by layout/pulse_core.tcl'
plot [join $plots {, }]"
    close $handle
    exec gnuplot $script
}

if {[catch plot_cell message]} {
    puts stderr "plot_layout: $message"
    exit 1
}
quit -noprompt
