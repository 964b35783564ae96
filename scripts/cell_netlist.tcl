# Cell netlist writer
#
# Usage: tclsh scripts/cell_netlist.tcl OUT TOP NAME FILE...
# Joins the leaf netlists and the hand-written level above into one file
# for signoff, and renames the top subcircuit TOP to NAME.

lassign $argv out top name
set files [lrange $argv 3 end]
if {$out eq "" || $top eq "" || $name eq "" || [llength $files] == 0} {
    puts stderr "usage: cell_netlist.tcl OUT TOP NAME FILE..."
    exit 2
}

set text "* $name: written by scripts/cell_netlist.tcl from [join $files {, }]\n"
foreach file $files {
    if {![file readable $file]} {
        puts stderr "cell_netlist: cannot read $file"
        exit 1
    }
    set handle [open $file]
    set body [read $handle]
    close $handle

    # drop xschem's top-level .end, which would cut the joined file short
    regsub -all -line {^\.end\s*$} $body {} body
    append text "\n$body"
}

# rename the top subcircuit and its closing line
if {$name ne $top} {
    set count [regsub -all -line "^(\\.subckt\\s+)${top}(\\s)" $text "\\1${name}\\2" text]
    regsub -all -line "^(\\.ends\\s+)${top}\\s*$" $text "\\1${name}" text
    if {$count != 1} {
        puts stderr "cell_netlist: expected one .subckt $top, found $count"
        exit 1
    }
}
if {![regexp -line "^\\.subckt\\s+${name}\\s" $text]} {
    puts stderr "cell_netlist: no .subckt $name in [join $files {, }]"
    exit 1
}

set handle [open $out w]
puts -nonewline $handle $text
close $handle
