# pulse_core layout

# Stop with an error status when the build fails
# Magic prints an error in a script and then carries on with exit status 0, which make
# would take as success, so the script runs itself inside a catch.
if {![info exists pulse_core_running]} {
    set pulse_core_running 1
    if {[catch {uplevel #0 [list source [info script]]}]} {
        puts stderr "pulse_core: $errorInfo"
        exit 1
    }
}

# Set up the output folder
# It is the argument after the script's name, else $LAYOUT_DIR, else build/layout in the
# folder Magic was started from.
set build build/layout
if {[info exists env(LAYOUT_DIR)] && $env(LAYOUT_DIR) ne ""} {set build $env(LAYOUT_DIR)}
set at [lsearch -exact $argv [info script]]
if {$at >= 0 && $at + 1 < [llength $argv]} {set build [lindex $argv [expr {$at + 1}]]}
set build [file normalize $build]
file mkdir $build
cd $build
file delete {*}[glob -nocomplain pulse_core*.mag pulse_core.gds sky130_fd_pr__*.mag]
puts "pulse_core: building in $build"

# Set up Magic
drc off
snap internal

# Create the top cell
cellname create pulse_core
load pulse_core
box values 0 0 0 0

# Size the delay half cells
# Columns are name, type, W, L and fingers, in um. All ten halves (1A to 4B and the two
# dummies on t4) are painted from this table. MP and MW share a gate line, and so do MRP
# and MRN, so each pair must keep one length. MC and MRN must keep one width.
set half_cell {
    MP   p  0.42  0.15  1
    MW   n  1.5   0.15  1
    MS   n  10    0.5   4
    MC   n  0.5   0.5   1
    MRN  n  0.5   0.15  1
    MRP  p  4     0.15  1
}

# Size the bias column
# The legs are painted six fingers to a strip, and MDEC as two stacked halves.
set bias_cell {
    MD0   n  2.5   0.5   1
    MDL0  n  5     0.5   2
    MDL1  n  15    0.5   6
    MDL2  n  30    0.5   12
    MDS   n  2     0.15  1
    MTN   n  0.5   0.15  1
    MTP   p  1     0.15  1
    MDEC  n  10    10    1
}

# Size the enable stage, the tap buffers and the combiner
# Columns are name, type, drain, gate, source, total W, L, fingers per part and parts, in um.
# Bodies are on vss (n) and vdd (p). The tap buffers and MERN and MERP are painted in the
# band as one part each, and the rest come from the kit's generators.
set transistors {
    MSQN   n  sqb     sq      vss    1     0.15  1  1
    MSQP   p  sqb     sq      vdd    2     0.15  1  1
    MFN    n  fire    fire_n  vss    0.5   0.15  1  1
    MFP    p  fire    fire_n  vdd    1     0.15  1  1
    MEP1   p  x0      sqb     vdd    0.42  0.15  1  1
    MEP2   p  x0      fire    vdd    0.42  0.15  1  1
    MEW1   n  x0      sqb     me     4     0.15  1  2
    MEW2   n  me      fire    m0     4     0.15  1  2
    MES    n  m0      vbn     vss    10    0.5   4  1
    MEC    n  vss     x0      vss    0.5   0.5   1  1
    MERN   n  t0      x0      vss    1     0.15  2  1
    MERP   p  t0      x0      vdd    8     0.15  2  1

    MBAN1  n  ba1     t0      vss    2     0.15  1  1
    MBAP1  p  ba1     t0      vdd    1     0.15  1  1
    MBDN1  n  bd1     ba1     vss    1.28  0.15  1  1
    MBDP1  p  bd1     ba1     vdd    2.56  0.15  1  1
    MBBN1  n  sw1     ba1     vss    2.4   0.15  3  1
    MBBP1  p  sw1     ba1     vdd    10.5  0.15  3  1
    MBAN2  n  ba2     t1      vss    2     0.15  1  1
    MBAP2  p  ba2     t1      vdd    1     0.15  1  1
    MBCN2  n  bc2     ba2     vss    1     0.15  1  1
    MBCP2  p  bc2     ba2     vdd    2.9   0.15  1  1
    MBBN2  n  sw2     bc2     vss    3.2   0.15  2  1
    MBBP2  p  sw2     bc2     vdd    2.3   0.15  2  1
    MBAN3  n  ba3     t2      vss    2     0.15  1  1
    MBAP3  p  ba3     t2      vdd    1     0.15  1  1
    MBDN3  n  bd3     ba3     vss    2.5   0.15  1  1
    MBDP3  p  bd3     ba3     vdd    5     0.15  1  1
    MBBN3  n  sw3     ba3     vss    2.4   0.15  3  1
    MBBP3  p  sw3     ba3     vdd    10.5  0.15  3  1
    MBAN4  n  ba4     t3      vss    2     0.15  1  1
    MBAP4  p  ba4     t3      vdd    1     0.15  1  1
    MBCN4  n  bc4     ba4     vss    1     0.15  1  1
    MBCP4  p  bc4     ba4     vdd    2.9   0.15  1  1
    MBBN4  n  sw4     bc4     vss    3.2   0.15  2  1
    MBBP4  p  sw4     bc4     vdd    2.3   0.15  2  1
    MBAN5  n  ba5     t4      vss    2     0.15  1  1
    MBAP5  p  ba5     t4      vdd    1     0.15  1  1
    MBDN5  n  bd5     ba5     vss    2.7   0.15  1  1
    MBDP5  p  bd5     ba5     vdd    5.4   0.15  1  1
    MBBN5  n  sw5     ba5     vss    2.4   0.15  3  1
    MBBP5  p  sw5     ba5     vdd    10.5  0.15  3  1
    MDUM1P p  vdd     sw1     vdd    24    0.15  4  1
    MDUM1N n  vss     sw1     vss    4     0.15  1  1
    MDUM5P p  vdd     sw5     vdd    0.42  0.15  1  1
    MDUM5N n  vss     sw5     vss    0.42  0.15  1  1

    MP1A   p  drain   p1      vdd    3.5   0.15  1  1
    MP1B   p  drain   p1      vdd    3.5   0.15  1  1
    MP1C   p  vdd     p1      vdd    3.5   0.15  1  1
    MP1D   p  vdd     p1      vdd    3.5   0.15  1  1
    MP1E   p  vdd     p1      vdd    3.5   0.15  1  1
    MP3A   p  drain   p3      vdd    3.5   0.15  1  1
    MP3B   p  drain   p3      vdd    3.5   0.15  1  1
    MP3C   p  drain   p3      vdd    3.5   0.15  1  1
    MP3D   p  drain   p3      vdd    3.5   0.15  1  1
    MP3E   p  drain   p3      vdd    3.5   0.15  1  1
    MN2A   n  drain   n2      vss    1.3   0.28  1  1
    MN2B   n  drain   n2      vss    1.3   0.28  1  1
    MN2C   n  drain   n2      vss    1.3   0.28  1  1
    MN2D   n  drain   n2      vss    1.3   0.28  1  1
    MN2E   n  drain   n2      vss    1.3   0.28  1  1
    MN4A   n  drain   n4      vss    1.3   0.28  1  1
    MN4B   n  drain   n4      vss    1.3   0.28  1  1
    MN4C   n  vss     n4      vss    1.3   0.28  1  1
    MN4D   n  vss     n4      vss    1.3   0.28  1  1
    MN4E   n  vss     n4      vss    1.3   0.28  1  1
}

# Size the pulse formers
# Nets a, b, out and stack are the former's own.
set former_nand {
    M3     p  out     a       vdd    1.5   0.15  1  1
    M4     p  out     b       vdd    3.3   0.15  1  1
    M1     n  out     a       stack  4     0.15  1  1
    M2     n  stack   b       vss    4     0.15  1  1
}
set former_nor {
    M3     p  stack   b       vdd    24    0.15  4  1
    M4     p  out     a       stack  24    0.15  4  1
    M1     n  out     a       vss    0.8   0.15  1  1
    M2     n  out     b       vss    2     0.15  1  1
}
set formers {
    F1  former_nand  sw1  sw2  p1
    F2  former_nor   sw2  sw3  n2
    F3  former_nand  sw3  sw4  p3
    F4  former_nor   sw4  sw5  n4
}

# Size the passives
# A resistor is name, model, ends, total L and series segments. The MIM is name, top plate,
# bottom plate, W and L.
set resistors {
    RREF   sky130_fd_pr__res_high_po_0p69  vbn    vdd  12.7  2
    R1     sky130_fd_pr__res_high_po_0p35  drain  vdd  18.6  2
    R2     sky130_fd_pr__res_high_po_0p35  drain  vss  18.6  2
}
set mim {C1 drain out 23 23}

# Round to the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Set the frame for painting in local coordinates
# u runs from the frame's origin, leftward when mirrored, and v runs upward.
set frame {0 0 1}
proc frame {x y {mirror 0}} {
    global frame
    set frame [list $x $y [expr {$mirror ? -1 : 1}]]
}
proc lx {u} {
    global frame
    lassign $frame ox oy sx
    return [expr {$ox + $sx * $u}]
}
proc lrect {layer u1 v1 u2 v2} {
    global frame
    lassign $frame ox oy sx
    set x1 [expr {$ox + $sx * $u1}]
    set x2 [expr {$ox + $sx * $u2}]
    rect $layer [expr {min($x1, $x2)}] [expr {$oy + min($v1, $v2)}] [expr {max($x1, $x2)}] [expr {$oy + max($v1, $v2)}]
}

# Paint a diffusion strip with its gates
# Returns the contact column centres and the gate spans along u.
proc strip {type u v w lengths} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set width [expr {0.29 * ([llength $lengths] + 1) + [tcl::mathop::+ {*}$lengths]}]
    lrect $diff $u $v [expr {$u + $width}] [expr {$v + $w}]
    set at $u
    set contacts {}
    set gates {}
    foreach l [concat $lengths 0] {
        lrect $cont [expr {$at + 0.06}] [expr {$v + 0.06}] [expr {$at + 0.23}] [expr {$v + $w - 0.06}]
        lrect li [expr {$at + 0.06}] [expr {$v - 0.02}] [expr {$at + 0.23}] [expr {$v + $w + 0.02}]
        lappend contacts [expr {$at + 0.145}]
        if {$l > 0} {
            lrect poly [expr {$at + 0.29}] [expr {$v - 0.13}] [expr {$at + 0.29 + $l}] [expr {$v + $w + 0.13}]
            lappend gates [list [expr {$at + 0.29}] [expr {$at + 0.29 + $l}]]
        }
        set at [expr {$at + 0.29 + $l}]
    }
    return [list $contacts $gates]
}

# Paint a vertical li, metal or via column centred on u
proc lcol {layer u v1 v2 {width 0.17}} {
    lrect $layer [expr {$u - $width / 2}] $v1 [expr {$u + $width / 2}] $v2
}

# Paint a contact stack from li up to a given metal at one point
proc stack {u v top} {
    lrect mcon [expr {$u - 0.085}] [expr {$v - 0.085}] [expr {$u + 0.085}] [expr {$v + 0.085}]
    lrect m1 [expr {$u - 0.145}] [expr {$v - 0.16}] [expr {$u + 0.145}] [expr {$v + 0.16}]
    if {$top ne "m1"} {vias $u $v m1 $top}
}

# Paint a via stack between two metals at one point
# Sizes are Magic's drawn sizes, which include the cut's enclosure.
proc vias {u v from to} {
    set levels {m1 m2 m3 m4}
    for {set k [lsearch $levels $from]} {$k < [lsearch $levels $to]} {incr k} {
        switch [lindex $levels $k] {
            m1 {
                lrect via1 [expr {$u - 0.13}] [expr {$v - 0.13}] [expr {$u + 0.13}] [expr {$v + 0.13}]
                lrect m1 [expr {$u - 0.145}] [expr {$v - 0.16}] [expr {$u + 0.145}] [expr {$v + 0.16}]
                lrect m2 [expr {$u - 0.145}] [expr {$v - 0.185}] [expr {$u + 0.145}] [expr {$v + 0.185}]
            }
            m2 {
                lrect via2 [expr {$u - 0.14}] [expr {$v - 0.14}] [expr {$u + 0.14}] [expr {$v + 0.14}]
                lrect m2 [expr {$u - 0.145}] [expr {$v - 0.185}] [expr {$u + 0.145}] [expr {$v + 0.185}]
                lrect m3 [expr {$u - 0.17}] [expr {$v - 0.17}] [expr {$u + 0.17}] [expr {$v + 0.17}]
            }
            m3 {
                lrect via3 [expr {$u - 0.16}] [expr {$v - 0.16}] [expr {$u + 0.16}] [expr {$v + 0.16}]
                lrect m3 [expr {$u - 0.17}] [expr {$v - 0.2}] [expr {$u + 0.17}] [expr {$v + 0.2}]
                lrect m4 [expr {$u - 0.2}] [expr {$v - 0.2}] [expr {$u + 0.2}] [expr {$v + 0.2}]
            }
        }
    }
}

# Paint a tap rail with its metal1 strap
proc rail {type u1 u2 v} {
    lrect [expr {$type eq "n" ? "nsd" : "psd"}] [expr {$u1 + 0.2}] [expr {$v - 0.205}] [expr {$u2 - 0.2}] [expr {$v + 0.205}]
    lrect [expr {$type eq "n" ? "nsc" : "psc"}] [expr {$u1 + 0.32}] [expr {$v - 0.085}] [expr {$u2 - 0.32}] [expr {$v + 0.085}]
    lrect li [expr {$u1 + 0.24}] [expr {$v - 0.085}] [expr {$u2 - 0.24}] [expr {$v + 0.085}]
    lrect mcon [expr {$u1 + 0.32}] [expr {$v - 0.085}] [expr {$u2 - 0.32}] [expr {$v + 0.085}]
    lrect m1 $u1 [expr {$v - 0.25}] $u2 [expr {$v + 0.25}]
}

# Read a size from a painted cell's table
proc size {table name} {
    foreach {device type w l nf} $table {
        if {$device eq $name} {return [list $w $l $nf]}
    }
    error "no size for $name"
}

# Derive the half cell's geometry
# u runs from the cell's input edge, where MS shares a vss stripe with the neighbour, and
# v from the bottom of the row. The x and m nodes stay on li inside their own half.
lassign [size $half_cell MP] half(wp) half(lp)
lassign [size $half_cell MW] half(ww) half(lw)
lassign [size $half_cell MS] ms_w half(ls) half(nfs)
lassign [size $half_cell MC] half(wc) half(lc)
lassign [size $half_cell MRN] half(wrn) half(lrn)
lassign [size $half_cell MRP] half(wrp) half(lrp)
if {$half(lp) != $half(lw) || $half(lrp) != $half(lrn) || $half(wc) != $half(wrn)} {
    error "MP and MW, MRP and MRN must share their lengths, and MC and MRN their widths"
}
set half(ws) [expr {double($ms_w) / $half(nfs)}]
set half(pitch) [expr {$half(nfs) * ($half(ls) + 0.29)}]
set half(c0) [expr {$half(ls) + 0.29}]
set half(u1) [expr {$half(c0) - 0.145}]
set half(g1a) [expr {$half(u1) + 0.29}]
set half(g1b) [expr {$half(g1a) + $half(lw)}]
set half(c2) [expr {$half(g1b) + 0.145}]
set half(u2) [expr {$half(g1b) + 0.56}]
set half(c3a) [expr {$half(u2) + 0.145}]
set half(gca) [expr {$half(u2) + 0.29}]
set half(gcb) [expr {$half(gca) + $half(lc)}]
set half(c3b) [expr {$half(gcb) + 0.145}]
set half(g4a) [expr {$half(gcb) + 0.29}]
set half(g4b) [expr {$half(g4a) + $half(lrn)}]
set half(c5) [expr {$half(g4b) + 0.145}]
if {$half(g4b) + 0.29 + 0.27 > $half(pitch) + $half(u1) + 1e-6} {
    error "the half cell does not fit in the pitch of MS"
}
set half(land) [expr {($half(c5) - $half(pitch) + $half(c0)) / 2}]
set half(vp) 0.9
set half(ptop) [expr {$half(vp) + max($half(wp), $half(wrp))}]
set half(vn) [expr {$half(ptop) + 1.2}]
set half(ntop) [expr {$half(vn) + max($half(ww), $half(wrn))}]
set half(vj) [expr {$half(vn) + $half(wrn) + 0.25}]
set half(vs) [expr {$half(ntop) + 0.6}]
set half(stop) [expr {$half(vs) + $half(ws)}]
set half(vtin) [expr {$half(ptop) - $half(wp) - 0.35}]
set half(vbn) [expr {$half(stop) + 0.275}]
set half(vss) [expr {$half(stop) + 0.9}]
set half(vdd) 0.4
set half(top) [expr {$half(stop) + 1.15}]
set half(well) [expr {$half(ptop) + 0.5}]
if {$half(vtin) - 0.085 < $half(ptop) - $half(wrp)} {
    error "MRP must reach 0.435 um below MP, where the input lands"
}

# Paint the gate pads of a strip of fingers onto the vbn line
proc vbn_pads {u0 nf l stop} {
    for {set k 0} {$k < $nf} {incr k} {
        set centre [expr {$u0 + 0.29 + $l / 2 + $k * ($l + 0.29)}]
        lrect poly [expr {$centre - $l / 2}] $stop [expr {$centre + $l / 2}] [expr {$stop + 0.44}]
        lrect polycont [expr {$centre - 0.085}] [expr {$stop + 0.19}] [expr {$centre + 0.085}] [expr {$stop + 0.36}]
        lrect li [expr {$centre - 0.085}] [expr {$stop + 0.11}] [expr {$centre + 0.085}] [expr {$stop + 0.44}]
        lrect mcon [expr {$centre - 0.085}] [expr {$stop + 0.19}] [expr {$centre + 0.085}] [expr {$stop + 0.36}]
    }
}

# Paint a half cell's output path on li, shifted along u
# In the gap it runs clear of the x node's gates.
proc output_li {shift} {
    global half
    set top [expr {$half(ptop) + 0.02}]
    set bottom [expr {$half(vn) - 0.02}]
    set column [expr {$half(c5) + $shift}]
    set out [expr {$column + 0.3}]
    lrect li [expr {$column - 0.085}] [expr {$top - 0.17}] [expr {$out + 0.085}] $top
    lcol li $out [expr {$top - 0.17}] [expr {$bottom + 0.17}]
    lrect li [expr {$column - 0.085}] $bottom [expr {$out + 0.085}] [expr {$bottom + 0.17}]
}

# Paint one half cell in the current frame
# MP and MRP hang from the top of the P side, so the x node crosses the gap straight from MP
# to MW. The input pad, below MP, is joined to the output of the cell before, and the bus
# lands between.
proc half_cell {name full} {
    global half
    strip p $half(u1) [expr {$half(ptop) - $half(wp)}] $half(wp) [list $half(lp)]
    strip n $half(u1) $half(vn) $half(ww) [list $half(lw)]
    strip n -0.145 $half(vs) $half(ws) [lrepeat $half(nfs) $half(ls)]
    vbn_pads -0.145 $half(nfs) $half(ls) $half(stop)

    # Join the input gates and land the input
    # In the gap the input line runs over c0, away from the x node.
    set low [expr {$half(vn) - 0.28}]
    set bottom [expr {$half(ptop) - $half(wp)}]
    lrect poly $half(g1a) [expr {$half(vtin) - 0.075}] $half(g1b) $bottom
    lrect poly [expr {$half(c0) - 0.075}] [expr {$half(vtin) - 0.075}] $half(g1b) [expr {$half(vtin) + 0.075}]
    lrect poly [expr {$half(c0) - 0.075}] [expr {$half(ptop) + 0.1}] $half(g1b) [expr {$half(ptop) + 0.25}]
    lrect poly [expr {$half(c0) - 0.075}] [expr {$half(ptop) + 0.1}] [expr {$half(c0) + 0.075}] [expr {$low + 0.15}]
    lrect poly [expr {$half(c0) - 0.075}] $low $half(g1b) [expr {$low + 0.15}]
    lrect poly $half(g1a) $low $half(g1b) [expr {$half(vn) + $half(ww) + 0.13}]
    lrect poly [expr {$half(c0) - 0.165}] [expr {$half(vtin) - 0.165}] [expr {$half(c0) + 0.165}] [expr {$half(vtin) + 0.165}]
    lrect polycont [expr {$half(c0) - 0.085}] [expr {$half(vtin) - 0.085}] [expr {$half(c0) + 0.085}] [expr {$half(vtin) + 0.085}]
    lrect li [expr {$half(c5) - $half(pitch) - 0.085}] [expr {$half(vtin) - 0.085}] [expr {$half(c0) + 0.165}] [expr {$half(vtin) + 0.085}]
    stack $half(land) $half(vtin) m3

    # Join the x node
    lcol li $half(c2) $half(ptop) $half(vn)
    lrect li [expr {$half(c2) - 0.05}] [expr {$half(ptop) + 0.3}] [expr {$half(c2) + 0.05}] [expr {$half(ptop) + 0.4}]
    label x$name c li

    # Take MP's source down to the vdd rail on metal1, over the input
    set middle [expr {$half(ptop) - $half(wp) / 2}]
    lrect mcon [expr {$half(c0) - 0.085}] [expr {$middle - 0.085}] [expr {$half(c0) + 0.085}] [expr {$middle + 0.085}]
    lrect m1 [expr {$half(c0) - 0.115}] $half(vdd) [expr {$half(c0) + 0.115}] [expr {$middle + 0.145}]

    # Join the m node and the supplies of MP and MS
    set last [expr {($half(nfs) - 1) * $half(c0)}]
    lcol li $half(c0) $half(vn) [expr {$half(ntop) + 0.36}]
    lrect li [expr {$half(c0) - 0.05}] [expr {$half(ntop) + 0.22}] [expr {$half(c0) + 0.05}] [expr {$half(ntop) + 0.32}]
    label m$name c li
    lrect li [expr {$half(c0) - 0.085}] [expr {$half(ntop) + 0.19}] [expr {$last + 0.085}] [expr {$half(ntop) + 0.36}]
    for {set k 0} {$k <= $half(nfs)} {incr k} {
        if {$k % 2} {
            lcol li [expr {$k * $half(c0)}] [expr {$half(ntop) + 0.19}] [expr {$half(vs) + 0.1}]
        } else {
            lcol li [expr {$k * $half(c0)}] $half(vs) [expr {$half(vss) + 0.085}]
        }
    }
    if {!$full} return

    # Paint the output stage and the MOS capacitor
    strip p [expr {$half(c3b) - 0.145}] [expr {$half(ptop) - $half(wrp)}] $half(wrp) [list $half(lrp)]
    strip n $half(u2) $half(vn) $half(wrn) [list $half(lc) $half(lrn)]
    lrect poly $half(g4a) [expr {$half(ptop) - $half(wrp) - 0.13}] $half(g4b) [expr {$half(vn) + $half(wrn) + 0.13}]

    # Join the x node to the gates of MC, MRN and MRP
    set middle [expr {($half(gca) + $half(gcb)) / 2}]
    lrect poly $half(gca) [expr {$half(vn) - 0.65}] $half(gcb) $half(vn)
    lrect poly $half(gca) [expr {$half(vn) - 0.65}] $half(g4b) [expr {$half(vn) - 0.25}]
    lrect polycont [expr {$middle - 0.085}] [expr {$half(vn) - 0.5}] [expr {$middle + 0.085}] [expr {$half(vn) - 0.33}]
    lrect li [expr {$half(c2) - 0.085}] [expr {$half(vn) - 0.5}] [expr {$middle + 0.165}] [expr {$half(vn) - 0.33}]

    # Join the output and the supplies of MRP, MC and MRN
    lcol li $half(c3b) $half(vdd) $half(ptop)
    output_li 0
    lcol li $half(c3a) $half(vn) [expr {$half(vj) + 0.17}]
    lcol li $half(c3b) $half(vn) [expr {$half(vj) + 0.17}]
    lrect li [expr {$half(c3a) - 0.085}] $half(vj) [expr {$half(pitch) + 0.085}] [expr {$half(vj) + 0.17}]
    lcol li $half(pitch) $half(vj) [expr {$half(vs) + 0.1}]
}

# Derive the bias column's geometry
# Within the row the column holds the trim inverters and MD0 with MDL0. The switches, the
# other legs and MDEC are stacked above the row.
lassign [size $bias_cell MTP] bias(wtp) bias(ltp)
lassign [size $bias_cell MTN] bias(wtn) bias(ltn)
lassign [size $bias_cell MDS] bias(wds) bias(lds)
lassign [size $bias_cell MD0] md0_w bias(ll) md0_nf
lassign [size $bias_cell MDL0] mdl0_w mdl0_l bias(nf0)
lassign [size $bias_cell MDL1] mdl1_w mdl1_l bias(nf1)
lassign [size $bias_cell MDL2] mdl2_w mdl2_l bias(nf2)
lassign [size $bias_cell MDEC] bias(wdec) bias(ldec)
set bias(wl) [expr {double($md0_w) / $md0_nf}]
set bias(leg_strip) 6
set bias(legs) [list 1 $bias(nf1) 2 $bias(nf2)]
# Keep the column as wide as four in-row fingers, which the trim inverters above need.
set bias(in_row) [expr {max($md0_nf + $bias(nf0), 4)}]
set bias(strip0) [expr {0.29 * ($bias(in_row) + 1) + $bias(ll) * $bias(in_row)}]
set bias(width) [expr {0.415 + $bias(strip0) + 0.415}]
set bias(centre) [expr {$bias(width) / 2}]
set bias(trim_pitch) [expr {0.58 + $bias(ltn) + 0.27}]
set bias(vtrim) [expr {($half(vp) + $bias(wtp) + $half(vn)) / 2}]
set bias(vdd_u) $bias(centre)
set bias(vbn_u) [expr {$bias(centre) + 0.86}]
set bias(leg_u) [list 0 [expr {$bias(centre) + 1.36}] 1 [expr {$bias(centre) + 1.86}] 2 [expr {$bias(centre) + 2.36}]]
set bias(vss_u) -0.75

# Paint the bias column within the row
proc bias_row {} {
    global half bias
    for {set k 0} {$k < 3} {incr k} {
        set u [expr {0.415 + $k * $bias(trim_pitch)}]
        set drain [expr {$u + 0.145}]
        set supply [expr {$u + 0.435 + $bias(ltn)}]
        strip p $u $half(vp) $bias(wtp) [list $bias(ltp)]
        strip n $u $half(vn) $bias(wtn) [list $bias(ltn)]
        lrect poly [expr {$u + 0.29}] [expr {$half(vp) - 0.13}] [expr {$u + 0.29 + $bias(ltn)}] [expr {$half(vn) + $bias(wtn) + 0.13}]
        lcol li $drain $half(vp) [expr {$half(vn) + $bias(wtn)}]
        lcol li $supply $half(vdd) [expr {$half(vp) + $bias(wtp)}]
        lcol li $supply $half(vn) [expr {$half(vj) + 0.17}]

        # Land the trim input on a labelled metal2 pad
        lrect poly [expr {$u + 0.29}] [expr {$bias(vtrim) - 0.135}] [expr {$supply + 0.165}] [expr {$bias(vtrim) + 0.135}]
        lrect polycont [expr {$supply - 0.085}] [expr {$bias(vtrim) - 0.085}] [expr {$supply + 0.085}] [expr {$bias(vtrim) + 0.085}]
        lrect li [expr {$supply - 0.085}] [expr {$bias(vtrim) - 0.165}] [expr {$supply + 0.085}] [expr {$bias(vtrim) + 0.165}]
        stack $supply $bias(vtrim) m2
        lrect m2 [expr {$supply - 0.145}] [expr {$bias(vtrim) - 0.185}] [expr {$supply + 0.145}] [expr {$bias(vtrim) + 0.3}]
        dict set bias(trim_pads) trim$k [list [lx $supply] [expr {[lindex $::frame 1] + $bias(vtrim) + 0.1}]]

        # Carry the inverted trim up to its switch
        stack $drain $bias(vtrim) m2
        lcol m2 $drain $bias(vtrim) [expr {$half(top) + 0.35 + $bias(wds) + 0.275}] 0.26
    }
    lrect li -0.085 $half(vj) [expr {0.935 + 2 * $bias(trim_pitch) + $bias(ltn)}] [expr {$half(vj) + 0.17}]
    lcol li 0 $half(vj) [expr {$half(vs) + 0.1}]

    # Paint MD0 and MDL0 in line with the MS strips
    # Contacts alternate from vbn at the right end, so an odd finger count starts on vss.
    set fingers [expr {[lindex [size $::bias_cell MD0] 2] + $bias(nf0)}]
    lassign [strip n 0.415 $half(vs) $bias(wl) [lrepeat $fingers $bias(ll)]] contacts
    vbn_pads 0.415 $fingers $bias(ll) $half(stop)
    set leg_v [expr {$half(vs) + $bias(wl) / 2}]
    for {set k 0} {$k < [llength $contacts]} {incr k} {
        set u [lindex $contacts $k]
        if {$k == [llength $contacts] - 1} {
            lcol li $u $half(stop) [expr {$half(stop) + 0.36}]
            lrect mcon [expr {$u - 0.085}] [expr {$half(vbn) - 0.085}] [expr {$u + 0.085}] [expr {$half(vbn) + 0.085}]
        } elseif {($k + $fingers) % 2} {
            lcol li $u $half(stop) [expr {$half(vss) + 0.085}]
        } else {
            stack $u $leg_v m1
        }
    }
    set leg0 [dict get $bias(leg_u) 0]
    lrect m1 [expr {[lindex $contacts 0] - 0.145}] [expr {$leg_v - 0.13}] [expr {$leg0 + 0.145}] [expr {$leg_v + 0.13}]
    vias $leg0 $leg_v m1 m2
    lcol m2 $leg0 $leg_v [expr {$half(top) + 0.85}] 0.26

    # Tie the column's own supply and bias risers into the row
    vias $bias(vdd_u) $half(vdd) m1 m3
    vias $bias(vbn_u) $half(vbn) m1 m3
}

# Paint a strip of legs between two tap rails
# Returns the v of the next rail.
proc leg_unit {rail nf net} {
    global half bias
    set bottom [expr {$rail + 0.5}]
    set top [expr {$bottom + $bias(wl)}]
    set u0 [expr {$bias(centre) - (0.29 * ($nf + 1) + $bias(ll) * $nf) / 2}]
    lassign [strip n $u0 $bottom $bias(wl) [lrepeat $nf $bias(ll)]] contacts
    vbn_pads $u0 $nf $bias(ll) $top
    set mid [expr {$bottom + $bias(wl) / 2}]
    set leg [dict get $bias(leg_u) $net]
    for {set k 0} {$k < [llength $contacts]} {incr k} {
        set u [lindex $contacts $k]
        if {$k % 2} {
            stack $u $mid m1
        } else {
            lcol li $u [expr {$rail - 0.085}] $bottom
        }
    }
    lrect m1 [expr {[lindex $contacts 1] - 0.145}] [expr {$mid - 0.13}] [expr {$leg + 0.145}] [expr {$mid + 0.13}]
    vias $leg $mid m1 m2
    lrect m1 [expr {$u0 - 0.1}] [expr {$top + 0.125}] [expr {$u0 + 0.29 * ($nf + 1) + $bias(ll) * $nf + 0.1}] [expr {$top + 0.425}]
    vias $bias(vbn_u) [expr {$top + 0.275}] m1 m3
    return [expr {$top + 0.9}]
}

# Paint the bias column above the row
proc bias_head {} {
    global half bias
    set left -1.2
    set right [expr {$bias(width) + 1.0}]

    # Paint the trim switches, each with its gate pad over its leg column
    set bottom [expr {$half(top) + 0.35}]
    set top [expr {$bottom + $bias(wds)}]
    for {set k 0} {$k < 3} {incr k} {
        set u [expr {0.415 + $k * $bias(trim_pitch)}]
        set leg [expr {$u + 0.145}]
        set drain [expr {$u + 0.435 + $bias(lds)}]
        strip n $u $bottom $bias(wds) [list $bias(lds)]
        lrect poly [expr {$u + 0.01}] [expr {$top + 0.1}] [expr {$u + 0.29 + $bias(lds)}] [expr {$top + 0.44}]
        lrect polycont [expr {$leg - 0.085}] [expr {$top + 0.19}] [expr {$leg + 0.085}] [expr {$top + 0.36}]
        lrect li [expr {$leg - 0.165}] [expr {$top + 0.19}] [expr {$leg + 0.165}] [expr {$top + 0.36}]
        stack $leg [expr {$top + 0.275}] m2
        lcol li $drain $top [expr {$top + 0.9}]
        lrect mcon [expr {$drain - 0.085}] [expr {$top + 0.665}] [expr {$drain + 0.085}] [expr {$top + 0.835}]
        set mid [expr {$bottom + 0.4 + 0.5 * $k}]
        set riser [dict get $bias(leg_u) $k]
        stack $leg $mid m1
        lrect m1 [expr {$leg - 0.145}] [expr {$mid - 0.13}] [expr {$riser + 0.145}] [expr {$mid + 0.13}]
        vias $riser $mid m1 m2
    }
    lrect m1 0.5 [expr {$top + 0.6}] [expr {$bias(vbn_u) + 0.17}] [expr {$top + 0.9}]
    vias $bias(vbn_u) [expr {$top + 0.75}] m1 m3
    set rail [expr {$top + 1.34}]

    # Paint the legs, each strip between two tap rails
    set rails [list $half(vss) $rail]
    set spans [dict create]
    foreach {net nf} $bias(legs) {
        for {set done 0} {$done < $nf} {incr done $bias(leg_strip)} {
            set count [expr {min($bias(leg_strip), $nf - $done)}]
            set mid [expr {$rail + 0.5 + $bias(wl) / 2}]
            dict lappend spans $net $mid
            set rail [leg_unit $rail $count $net]
            lappend rails $rail
        }
    }
    dict set spans 1 [concat [expr {$bottom + 0.9}] [dict get $spans 1]]
    dict set spans 2 [concat [expr {$bottom + 1.4}] [dict get $spans 2]]
    dict for {net mids} $spans {
        lcol m2 [dict get $bias(leg_u) $net] [tcl::mathfunc::min {*}$mids] [tcl::mathfunc::max {*}$mids] 0.26
    }

    # Paint MDEC as two stacked halves with upright length
    set w [expr {$bias(wdec) / 2.0}]
    set d0 [expr {$bias(centre) - $w / 2}]
    set gate [expr {$d0 + $w + 0.275}]
    set base [expr {$rail + 0.55}]
    foreach part {1 2} {
        set top [expr {$base + $bias(ldec) + 0.58}]
        lrect ndiff $d0 $base [expr {$d0 + $w}] $top
        lrect poly [expr {$d0 - 0.13}] [expr {$base + 0.29}] [expr {$gate + 0.165}] [expr {$top - 0.29}]
        lrect polycont [expr {$gate - 0.085}] [expr {$base + 0.5}] [expr {$gate + 0.085}] [expr {$top - 0.5}]
        lrect li [expr {$gate - 0.085}] [expr {$base + 0.42}] [expr {$gate + 0.085}] [expr {$top - 0.42}]
        lrect mcon [expr {$gate - 0.085}] [expr {$base + 0.5}] [expr {$gate + 0.085}] [expr {$top - 0.5}]
        lrect m1 [expr {$gate - 0.145}] [expr {$base + 0.44}] [expr {$gate + 0.145}] [expr {$top - 0.44}]
        foreach edge [list [expr {$base + 0.145}] [expr {$top - 0.145}]] {
            lrect ndiffc [expr {$d0 + 0.06}] [expr {$edge - 0.085}] [expr {$d0 + $w - 0.06}] [expr {$edge + 0.085}]
            lrect li [expr {$d0 - 0.02}] [expr {$edge - 0.085}] [expr {$d0 + $w + 0.02}] [expr {$edge + 0.085}]
            lrect mcon [expr {$d0 + 0.06}] [expr {$edge - 0.085}] [expr {$d0 + $w - 0.2}] [expr {$edge + 0.085}]
            lrect m1 [expr {$bias(vss_u) - 0.145}] [expr {$edge - 0.145}] [expr {$d0 + $w - 0.14}] [expr {$edge + 0.145}]
            vias $bias(vss_u) $edge m1 m2
        }
        if {$part == 1} {set first $base}
        set base [expr {$top + 0.4}]
    }
    lrect m1 [expr {$gate - 0.145}] [expr {$first + 0.44}] [expr {$gate + 0.145}] [expr {$base - 0.84}]
    set head [expr {$base + 0.1}]
    rail p $left $right $head
    lappend rails $head

    # Tie the tap rails together at the column's left edge
    foreach v [lrange $rails 1 end-1] {rail p $left $right $v}
    foreach v $rails {vias $bias(vss_u) $v m1 m2}
    lcol m2 $bias(vss_u) $half(vss) $head 0.26

    # Paint RREF beside the lower half of MDEC
    lassign [kit_cell sky130_fd_pr__res_high_po_0p69 [list l [expr {double([lindex $::resistors 4]) / [lindex $::resistors 5]}] guard 0]] cell rects bbox
    lassign [bounds [dict get $rects metal1]] mx1 my1 mx2 my2
    set ends [lsort -real -index 1 [dict get $rects metal1]]
    set middle [expr {$first + ($bias(ldec) + 0.58) / 2}]
    set pads {}
    foreach {segment u} [list 1 [expr {$bias(vss_u) - 2.0}] 2 [expr {$bias(vss_u) - 0.9}]] {
        box values 0 0 0 0
        getcell $cell child 0 0 parent [um [lx $u]] [um [expr {[lindex $::frame 1] + $middle}]]
        identify RREF_$segment
        dict set pads $segment [list $u [expr {$middle + $my1 + 0.3}] [expr {$middle + $my2 - 1.7}]]
    }
    lassign [dict get $pads 1] u1 low1 high1
    lassign [dict get $pads 2] u2 low2 high2
    lrect m1 [expr {$u1 - 0.2}] [expr {$low1 - 0.15}] [expr {$u2 + 0.2}] [expr {$low1 + 0.15}]
    vias $u1 $high1 m1 m3
    lrect m3 [expr {$u1 - 0.17}] [expr {$high1 - 0.17}] [expr {$bias(vdd_u) + 0.17}] [expr {$high1 + 0.17}]
    lrect m1 [expr {$u2 - 0.2}] [expr {$high2 - 0.15}] [expr {$gate + 0.145}] [expr {$high2 + 0.15}]
    vias $bias(vbn_u) $high2 m1 m3

    # Run the supply and bias risers up the column
    lcol m3 $bias(vdd_u) $half(vdd) [expr {$high1 + 0.17}] 0.34
    lcol m3 $bias(vbn_u) $half(vbn) [expr {$high2 + 0.2}] 0.34
}

# Lay out the enable stage
# It sits left of the formers. Its output inverter is painted beside buffer 1.
set buffer_pitch 5.0
set enable_columns {
    {P {tap MSQP MFP MEP1 MEP2 tap} N {tap MES MEC MSQN MFN tap}}
    {right 1 P {tap} N {tap MEW1/1 MEW1/2 MEW2/1 MEW2/2 tap}}
}

# Lay out the combiner
# Each row shares one centroid between its branches, and dummies on the rail close both ends.
set combiner_columns {{
    P {tap dummy MP1C MP3A MP1A MP3B MP1D MP3C MP1E MP3D MP1B MP3E dummy dummy tap}
    N {tap dummy MN4C MN2A MN4A MN2B MN4D MN2C MN4E MN2D MN4B MN2E dummy dummy tap}
    R {tap R1/1 R1/2 R2/1 R2/2 tap}
}}

# Stack the rows
# Each row names its block, its key in the columns, its type and whether it is flipped
# (gates on top), from the top of the lower block down.
set rows {
    formers  P  p  1
    formers  N  n  1
    combiner P  p  0
    combiner N  n  1
    combiner R  n  0
}
set row_count [expr {[llength $rows] / 4}]

# Set the routing grid
# Stubs are metal1, tracks metal2 and risers metal3. The combiner's vdd and vss tracks are
# wide, for its 1 mA pulses.
set track_width 0.28
set track_pitch 0.42
set track_end 0.2
set track_space 0.3
set stub_width 0.26
set riser_width 0.34
set riser_pitch 0.7
set power_riser_step 8.0
set cluster_gap 6.0
set item_gap 0.34
set resistor_keepout 0.3
set power_width [dict create combiner 1.2]

# Expand the formers into the transistor table
foreach {former template a b out} $formers {
    set nets [dict create a $a b $b out $out stack [string tolower $former]_stack vdd vdd vss vss]
    foreach {name type drain gate source w l nf parts} [set $template] {
        lappend transistors $former.$name $type [dict get $nets $drain] [dict get $nets $gate] \
            [dict get $nets $source] $w $l $nf $parts
    }
}
set device [dict create]
foreach {name type drain gate source w l nf parts} $transistors {
    dict set device $name [list $type $drain $gate $source $w $l $nf $parts]
}

# Read a saved cell's rectangles by layer
# Magic writes these cells at 5 nm per unit.
proc cell_rects {cell} {
    set rects [dict create]
    set layer ""
    set file [open $cell.mag]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend rects $layer [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * 0.005}}]
        }
    }
    close $file
    dict unset rects checkpaint
    return $rects
}

# Find the bounding box of rectangles
proc bounds {rects} {
    lassign [lindex $rects 0] left bottom right top
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set left [expr {min($left, $x1)}]
        set bottom [expr {min($bottom, $y1)}]
        set right [expr {max($right, $x2)}]
        set top [expr {max($top, $y2)}]
    }
    return [list $left $bottom $right $top]
}

# Find the centre of a rectangle
proc centre {r} {
    lassign $r x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Generate each kit device cell once
# The bounding box leaves out a pfet's own nwell, so that neighbouring pfets share one well.
set made [dict create]
proc kit_cell {kind params} {
    global made
    set key "$kind $params"
    if {![dict exists $made $key]} {
        set cell [magic::gencell_makecell sky130::$kind {*}$params]
        writeall force $cell
        set rects [cell_rects $cell]
        dict set made $key [list $cell $rects [bounds [concat {*}[dict values [dict remove $rects nwell]]]]]
    }
    return [dict get $made $key]
}

# Paint a multi-finger device cell once
# The kit's generator staggers the gate contacts of fingers shorter than 0.26 um, half of
# them on the far side, where the source and drain stubs would cross them. Such devices are
# painted here instead, with one gate bar and a contact over every other stripe on the side
# that faces the gate channel. Returns the same {cell rects bbox} as kit_cell.
proc finger_cell {type w l nf top} {
    global made frame
    set key "fingers $type $w $l $nf $top"
    if {![dict exists $made $key]} {
        set cell [format "pulse_core_%sfet_%d" $type [dict size $made]]
        cellname create $cell
        load $cell
        set saved $frame
        frame 0 0
        lassign [strip $type 0 0 $w [lrepeat $nf $l]] contacts gates
        foreach u $contacts {
            lrect mcon [expr {$u - 0.085}] 0.06 [expr {$u + 0.085}] [expr {$w - 0.06}]
            lrect m1 [expr {$u - 0.115}] 0 [expr {$u + 0.115}] $w
        }
        set bar [expr {$top ? $w + 0.32 : -0.32}]
        lrect poly [lindex $gates 0 0] [expr {$bar - 0.19}] [lindex $gates end 1] [expr {$bar + 0.19}]
        for {set k 1} {$k < $nf} {incr k 2} {
            set u [lindex $contacts $k]
            lrect polycont [expr {$u - 0.085}] [expr {$bar - 0.085}] [expr {$u + 0.085}] [expr {$bar + 0.085}]
            lrect li [expr {$u - 0.165}] [expr {$bar - 0.085}] [expr {$u + 0.165}] [expr {$bar + 0.085}]
            stack $u $bar m1
        }
        if {$type eq "p"} {
            lrect nwell -0.18 [expr {min(-0.18, $bar - 0.37)}] [expr {[lindex $contacts end] + 0.325}] [expr {max($w + 0.18, $bar + 0.37)}]
        }
        set frame $saved
        writeall force $cell
        load pulse_core
        set rects [cell_rects $cell]
        dict set made $key [list $cell $rects [bounds [concat {*}[dict values [dict remove $rects nwell]]]]]
    }
    return [dict get $made $key]
}

# Describe one item of a row as {cell pins bbox}
# A pin is {side x y net}. Side g faces the row's gate channel and s its source and drain
# channel, and y is where the pin's metal1 stub starts. R1/2 is segment 2 of R1, and a
# dummy takes the size of the row's first finger.
proc item {name type flip unit} {
    global device resistors resistor_keepout
    set rail [expr {$type eq "p" ? "vdd" : "vss"}]
    if {$name eq "tap"} {
        return [list tap [list [list s 0 0 $rail]] {-0.25 -0.6 0.25 0.6}]
    }
    lassign [split $name /] base part
    foreach {resistor kind end1 end2 length segments} $resistors {
        if {$resistor ne $base} continue
        # Segment k runs from node k-1 to node k, and odd segments have the lower node on top.
        set nodes [list $end1]
        for {set k 1} {$k < $segments} {incr k} {lappend nodes [string tolower $resistor]_$k}
        lappend nodes $end2
        set upper [lindex $nodes [expr {$part % 2 ? $part - 1 : $part}]]
        set lower [lindex $nodes [expr {$part % 2 ? $part : $part - 1}]]
        lassign [kit_cell $kind [list l [expr {double($length) / $segments}] guard 0]] cell rects bbox
        set ends [lsort -real -index 1 [dict get $rects xpolycontact]]
        lassign [centre [lindex $ends 0]] x0 y0
        lassign [centre [lindex $ends 1]] x1 y1
        lassign $bbox left bottom right top
        set bbox [list [expr {$left - $resistor_keepout}] $bottom [expr {$right + $resistor_keepout}] $top]
        return [list $cell [list [list g $x0 $y0 $lower] [list s $x1 $y1 $upper]] $bbox]
    }
    if {$name eq "dummy"} {
        lassign [dict get $device $unit] kind drain gate source w l
        set spec [list $kind $rail $rail $rail $w $l 1 1]
    } else {
        set spec [dict get $device $base]
    }
    lassign $spec kind drain gate source w l nf parts
    set model [expr {$kind eq "p" ? "sky130_fd_pr__pfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    set finger [expr {round(double($w) / $nf / $parts * 200) / 200.0}]
    if {$nf > 1 && $l < 0.26} {
        lassign [finger_cell $kind $finger $l $nf $flip] cell rects bbox
    } else {
        set params [list w $finger l $l nf $nf guard 0 topc $flip botc [expr {!$flip}]]
        lassign [kit_cell $model $params] cell rects bbox
    }
    set pins {}
    # Put the drain on the inner stripes of an even number of fingers
    set stripe [expr {$nf % 2 == 0 && $nf > 1}]
    foreach r [lsort -real -index 0 [dict get $rects [expr {$kind eq "p" ? "pdiffc" : "ndiffc"}]]] {
        lassign [centre $r] x y
        lappend pins [list s $x $y [expr {$stripe % 2 ? $source : $drain}]]
        incr stripe
    }
    foreach r [dict get $rects polycont] {
        lassign [centre $r] x y
        lappend pins [list g $x $y $gate]
    }
    return [list $cell $pins $bbox]
}

# Split a device into its parts
# A device of several parts becomes one item per part, named NAME/1, NAME/2 and so on.
proc parts {name} {
    global device
    set count [lindex [dict get $device $name] 7]
    if {$count == 1} {return [list $name]}
    set names {}
    for {set part 1} {$part <= $count} {incr part} {lappend names $name/$part}
    return $names
}

# Lay out the formers
# Each former sits halfway between the two buffers that feed it, so every sw net splits
# left and right by the same amount. The dummies on sw1 and sw5 stand in for the missing
# neighbours.
proc former_column {former} {
    global buffer_pitch
    set column [list width $buffer_pitch centre 1]
    foreach {row names} {P {M3 M4} N {M1 M2}} {
        set list tap
        foreach name $names {lappend list {*}[parts $former.$name]}
        lappend column $row $list
    }
    return $column
}
set former_columns [concat $enable_columns [list [list width $buffer_pitch centre 1 \
    P [concat tap [parts MDUM1P]] N [concat tap [parts MDUM1N]]]]]
foreach former {F1 F2 F3 F4} {lappend former_columns [former_column $former]}
lappend former_columns [list width $buffer_pitch centre 1 \
    P [concat [parts MDUM5P] tap] N [concat [parts MDUM5N] tap]]
set blocks [dict create formers $former_columns combiner $combiner_columns]

# Generate the devices and pack the columns
# A block's rows share column widths. Columns that ask for a width all take the widest
# of them, which sets the pitch of the formers and so of the tap buffers.
puts "pulse_core: generating devices"
set placed [dict create]
set block_width [dict create]
set column_left [dict create]
dict for {block columns} $blocks {
    set widths [lrepeat [llength $columns] 0]
    set built [dict create]
    foreach {row_block key type flip} $rows {
        if {$row_block ne $block} continue
        for {set c 0} {$c < [llength $columns]} {incr c} {
            set column [lindex $columns $c]
            set names [expr {[dict exists $column $key] ? [dict get $column $key] : {}}]
            set unit [lindex [lsearch -all -inline -not -regexp $names {^(tap|dummy)$}] 0]
            set list {}
            set width 0
            foreach name $names {
                lassign [item $name $type $flip $unit] cell pins bbox
                lappend list [list $name $cell $pins $bbox $width 0]
                set width [expr {$width + [lindex $bbox 2] - [lindex $bbox 0] + $item_gap}]
            }
            dict set built $key $c [list $width $list]
            lset widths $c [expr {max([lindex $widths $c], $width)}]
        }
    }
    set pitch 0
    for {set c 0} {$c < [llength $columns]} {incr c} {
        set column [lindex $columns $c]
        if {[dict exists $column width]} {
            set pitch [expr {max($pitch, [lindex $widths $c], [dict get $column width])}]
        }
    }
    for {set c 0} {$c < [llength $columns]} {incr c} {
        if {[dict exists [lindex $columns $c] width]} {lset widths $c $pitch}
    }
    if {$block eq "formers"} {set buffer_pitch $pitch}
    foreach {row_block key type flip} $rows {
        if {$row_block ne $block} continue
        set x0 0
        set items {}
        for {set c 0} {$c < [llength $columns]} {incr c} {
            lassign [dict get $built $key $c] used list
            set width [lindex $widths $c]
            set column [lindex $columns $c]
            set shift 0
            if {[dict exists $column centre]} {set shift [expr {($width - $used + $item_gap) / 2}]}
            if {[dict exists $column right]} {set shift [expr {$width - $used}]}
            foreach entry $list {
                lassign $entry name cell pins bbox offset mirror
                lappend items [list $name $cell $pins $bbox [expr {$x0 + $shift + $offset - [lindex $bbox 0]}] $mirror]
            }
            dict set column_left $block $c $x0
            set x0 [expr {$x0 + $width}]
        }
        dict set placed $block $key $items
    }
    dict set block_width $block [expr {$x0 - $item_gap}]
}

# Align the blocks
# The combiner is flush with the formers' right edge, which leaves room on its left for
# the MIM.
set first_former [llength $enable_columns]
set block_x [dict create formers 0]
dict set block_x combiner [expr {[dict get $block_width formers] - [dict get $block_width combiner]}]
set total_width 0
dict for {block x} $block_x {
    set total_width [expr {max($total_width, $x + [dict get $block_width $block])}]
}

# Collect the pins by channel
# Row r has its gate channel 2r and its source and drain channel 2r+1.
set channel_pins [dict create]
set channel_span [dict create]
set channel_block [dict create]
for {set row 0} {$row < $row_count} {incr row} {
    lassign [lrange $rows [expr {4 * $row}] [expr {4 * $row + 3}]] block key type flip
    set block_left [dict get $block_x $block]
    foreach channel [list [expr {2 * $row}] [expr {2 * $row + 1}]] {
        dict set channel_span $channel [list $block_left [expr {$block_left + [dict get $block_width $block]}]]
        dict set channel_block $channel $block
    }
    foreach entry [dict get $placed $block $key] {
        lassign $entry name cell pins bbox x
        foreach pin $pins {
            lassign $pin side pin_x pin_y net
            dict lappend channel_pins [expr {2 * $row + ($side eq "s")}] [list [expr {($block_left + $x) + $pin_x}] $net]
        }
    }
}

# Find where a placed item's gate pins lie
proc gate_x {block key name} {
    global placed block_x
    foreach entry [dict get $placed $block $key] {
        lassign $entry item cell pins bbox x
        if {$item ne $name} continue
        set xs [lmap pin [lsearch -all -inline -index 0 $pins g] {lindex $pin 1}]
        return [expr {[dict get $block_x $block] + $x + [tcl::mathop::+ {*}$xs] / [llength $xs]}]
    }
    error "no item $name in $block $key"
}

# Read a band device's finger width, length and fingers
proc band_size {name} {
    global device
    lassign [dict get $device $name] type drain gate source w l nf parts
    if {$parts != 1} {error "$name must be one part"}
    return [list [expr {double($w) / $nf}] $l $nf]
}

# Find the width of a band inverter
proc inverter_width {name} {
    lassign [band_size $name] w l fingers
    return [expr {0.29 * ($fingers + 1) + $fingers * $l}]
}

# Derive the tap buffer band's geometry
# Each buffer is three inverters, N above P. The chain net lands on a pad just above the
# first one's N side, so it leaves the bus after a short drop.
set band(pmax) 0
set band(nmax) 0
foreach name [dict keys $device] {
    if {[regexp {^(MB[ABCD][NP][1-5]|MER[NP])$} $name]} {
        set side [expr {[lindex [dict get $device $name] 0] eq "p" ? "pmax" : "nmax"}]
        set band($side) [expr {max($band($side), [lindex [band_size $name] 0])}]
    }
}
set band(step) [expr {0.58 + [lindex [band_size MBAN1] 1] + 0.27}]
set band(vdd) 0.4
set band(ptop) [expr {0.9 + $band(pmax)}]
set band(vgap) [expr {$band(ptop) + 0.6}]
set band(ntop) [expr {$band(ptop) + 1.2 + $band(nmax)}]
set band(pad) [expr {$band(ntop) + 0.275}]
set band(vss) [expr {$band(pad) + 0.7}]
set band(top) [expr {$band(vss) + 0.45}]
set band(well) [expr {$band(ptop) + 0.3}]

# Paint one inverter of the band
# Stripes alternate supply and output from the left, reversed when flipped, and the output
# stripes are joined in the gap. The input pad sits in the gap over the first supply stripe,
# or above the N side for a chain net. Returns the first output stripe's x.
proc band_inverter {u pname nname input {flipped 0}} {
    global band frame
    lassign [band_size $pname] wp lp fingers
    lassign [band_size $nname] wn ln nfingers
    if {$lp != $ln || $fingers != $nfingers} {error "$pname and $nname must share their length and fingers"}
    set saved $frame
    if {$flipped} {
        lassign $frame ox oy sx
        set frame [list [expr {$ox + $sx * ($u + [inverter_width $pname])}] $oy [expr {-$sx}]]
        set u 0
    }
    lassign [strip p $u [expr {$band(ptop) - $wp}] $wp [lrepeat $fingers $lp]] stripes gates
    strip n $u [expr {$band(ntop) - $wn}] $wn [lrepeat $fingers $ln]
    foreach gate $gates {
        lrect poly [lindex $gate 0] [expr {$band(ptop) - $wp - 0.13}] [lindex $gate 1] [expr {$band(ntop) + 0.13}]
    }
    for {set k 0} {$k <= $fingers} {incr k} {
        set stripe [lindex $stripes $k]
        if {$k % 2} {
            lcol li $stripe [expr {$band(ptop) - $wp}] $band(ntop)
        } else {
            lcol li $stripe $band(vdd) [expr {$band(ptop) - $wp}]
            lcol li $stripe $band(ntop) $band(vss)
        }
    }
    set supply [lindex $stripes 0]
    set out [lindex $stripes 1]
    set last [lindex $stripes [expr {$fingers - 1 + $fingers % 2}]]
    if {$last != $out} {
        lrect li [expr {$out - 0.085}] [expr {$band(vgap) - 0.085}] [expr {$last + 0.085}] [expr {$band(vgap) + 0.085}]
    }
    if {$input eq "top"} {
        if {$fingers > 1} {error "$pname takes a chain net, so it must be one finger"}
        set top $band(ntop)
        lrect poly [lindex $gates 0 0] [expr {$top + 0.1}] [expr {$out + 0.165}] [expr {$top + 0.44}]
        lrect polycont [expr {$out - 0.085}] [expr {$top + 0.19}] [expr {$out + 0.085}] [expr {$top + 0.36}]
        lrect li [expr {$out - 0.165}] [expr {$top + 0.19}] [expr {$out + 0.165}] [expr {$top + 0.36}]
    } else {
        lrect poly [expr {$supply - 0.165}] [expr {$band(vgap) - 0.135}] [lindex $gates end 1] [expr {$band(vgap) + 0.135}]
        lrect polycont [expr {$supply - 0.085}] [expr {$band(vgap) - 0.085}] [expr {$supply + 0.085}] [expr {$band(vgap) + 0.085}]
        lrect li [expr {$supply - 0.085}] [expr {$band(vgap) - 0.165}] [expr {$supply + 0.085}] [expr {$band(vgap) + 0.165}]
    }
    set world [lx $out]
    set frame $saved
    return $world
}

# Paint one tap buffer in the current frame
# In an odd buffer MBD is flipped to the left of MBA, so one li line reaches both gates
# that ba drives. Returns the x of its input pad and of its sw output.
proc tap_buffer {k} {
    global band frame
    set step $band(step)
    set y [lindex $frame 1]
    if {$k % 2} {
        band_inverter 0 MBDP$k MBDN$k gap 1
        set pad [band_inverter $step MBAP$k MBAN$k top]
        set sw [band_inverter [expr {2 * $step}] MBBP$k MBBN$k gap]
        lrect li [expr {$step - 0.5}] [expr {$band(vgap) - 0.085}] [expr {2 * $step + 0.23}] [expr {$band(vgap) + 0.085}]
    } else {
        set pad [band_inverter 0 MBAP$k MBAN$k top]
        band_inverter $step MBCP$k MBCN$k gap
        set sw [band_inverter [expr {2 * $step}] MBBP$k MBBN$k gap]
        lrect li [expr {$step - 0.5}] [expr {$band(vgap) - 0.085}] [expr {$step + 0.23}] [expr {$band(vgap) + 0.085}]
        lrect li [expr {2 * $step - 0.5}] [expr {$band(vgap) - 0.085}] [expr {2 * $step + 0.23}] [expr {$band(vgap) + 0.085}]
    }
    frame 0 0
    stack $sw [expr {$y + $band(vgap)}] m3
    return [list $pad $sw]
}

# Find where a buffer's input pad and sw output lie, relative to its left edge
proc buffer_pins {k} {
    global band
    set out [expr {$band(step) - 0.415}]
    return [list [expr {($k % 2 ? $band(step) : 0) + $out}] [expr {2 * $band(step) + $out}]]
}
# Place the tap buffers over the formers
# Buffer k stands over the gap between formers k-1 and k, and the delay row over buffer 3.
set centre [expr {[dict get $column_left formers $first_former] + 3 * $buffer_pitch}]
set delay_left [expr {$centre - 5 * $half(pitch) - $bias(centre)}]
set delay_right [expr {$centre + 5 * $half(pitch) + $bias(centre)}]
set landing_x {}
for {set k 0} {$k < 5} {incr k} {
    lappend landing_x [expr {$delay_left + $k * $half(pitch) + $half(land)}] [expr {$delay_right - $k * $half(pitch) - $half(land)}]
}

# Shift the band to centre each sw drop over the gap between its formers
# The nearest shift is taken that keeps every buffer input 0.7 um from the drops from the row,
# which leaves room between two risers.
set centred [expr {round(((3 * $band(step) - 0.27) / 2 - [lindex [buffer_pins 1] 1]) * 20) / 20.0}]
set band_shift ""
for {set k 0} {$k <= 40 && $band_shift eq ""} {incr k} {
    foreach shift [list [expr {$centred + $k * 0.05}] [expr {$centred - $k * 0.05}]] {
        set clearance 1e9
        for {set buffer 1} {$buffer <= 5} {incr buffer} {
            set middle [expr {[dict get $column_left formers $first_former] + $buffer * $buffer_pitch}]
            set pad [expr {$middle - (3 * $band(step) - 0.27) / 2 + $shift + [lindex [buffer_pins $buffer] 0]}]
            foreach x $landing_x {set clearance [expr {min($clearance, abs($x - $pad))}]}
        }
        if {$clearance >= 0.7} {
            set band_shift $shift
            break
        }
    }
}
if {$band_shift eq ""} {
    error "no shift of the band clears the drops from the row"
}

set buffer_left [dict create]
for {set k 1} {$k <= 5} {incr k} {
    set middle [expr {[dict get $column_left formers $first_former] + $k * $buffer_pitch}]
    dict set buffer_left $k [expr {$middle - (3 * $band(step) - 0.27) / 2 + $band_shift}]
}
set driver_left [expr {[dict get $buffer_left 1] - 0.27 - [inverter_width MERP]}]

# Add the pins that the band and the delay row feed from above
# sw1 to sw5, x0 and vbn get a pin in the top channel where they come down.
set top_channel [expr {[lindex $rows 3] ? 0 : 1}]
set feeds [dict create]
for {set k 1} {$k <= 5} {incr k} {
    dict set feeds sw$k [expr {[dict get $buffer_left $k] + [lindex [buffer_pins $k] 1]}]
}
dict set feeds x0 [expr {$driver_left + 0.145}]
dict set feeds vbn [gate_x formers N MES]
dict for {net x} $feeds {
    dict lappend channel_pins $top_channel [list $x $net]
}

set net_channels [dict create]
dict for {channel pins} $channel_pins {
    foreach pin $pins {
        set net [lindex $pin 1]
        if {![dict exists $net_channels $net] || $channel ni [dict get $net_channels $net]} {
            dict lappend net_channels $net $channel
        }
    }
}

# Rank a channel by its place from the top
# A row's source and drain channel lies above it and its gate channel below, unless flipped.
proc channel_rank {channel} {
    global rows
    set flip [lindex $rows [expr {4 * ($channel / 2) + 3}]]
    set gate [expr {$channel % 2 == 0}]
    return [expr {$channel - $channel % 2 + ($gate ? !$flip : $flip)}]
}

# Claim the free metal3 column nearest to x over a range of channel ranks
set taken [dict create]
proc free_column {x low high} {
    global taken riser_pitch
    set start [expr {round($x / $riser_pitch)}]
    for {set step 0} {$step < 1000} {incr step} {
        foreach column [list [expr {$start + $step}] [expr {$start - $step}]] {
            set clear 1
            foreach range [expr {[dict exists $taken $column] ? [dict get $taken $column] : {}}] {
                lassign $range a b
                if {$low <= $b && $high >= $a} {set clear 0}
            }
            if {$clear} {
                dict lappend taken $column [list $low $high]
                return [expr {$column * $riser_pitch}]
            }
        }
    }
    error "no free riser column near $x"
}

# Cluster each net's pins
# Pins further apart than cluster_gap form separate clusters. A cluster has tracks of its own
# and one riser through the channels it uses, and every riser of the net also reaches its
# spine, the channel with most of its pins, whose single track joins the clusters.
set pin_track [dict create]
set spine_of [dict create]
set demands {}
dict for {net channels} $net_channels {
    if {$net in {vdd vss}} continue
    set pins {}
    set counts [dict create]
    foreach channel $channels {
        foreach pin [dict get $channel_pins $channel] {
            lassign $pin x name
            if {$name eq $net} {
                lappend pins [list $x $channel]
                dict incr counts $channel
            }
        }
    }
    set spine [lindex [lsort -stride 2 -index 1 -integer -decreasing $counts] 0]
    dict set spine_of $net $spine
    set clusters {}
    set cluster {}
    foreach pin [lsort -real -index 0 $pins] {
        if {[llength $cluster] && [lindex $pin 0] - [lindex $cluster end 0] > $cluster_gap} {
            lappend clusters $cluster
            set cluster {}
        }
        lappend cluster $pin
    }
    lappend clusters $cluster
    set k 0
    foreach cluster $clusters {
        incr k
        set lands [dict create]
        foreach pin $cluster {
            lassign $pin x channel
            set track [expr {$channel == $spine || [llength $clusters] == 1 ? $net : "$net:$k"}]
            dict set pin_track [format "%d %s %.3f" $channel $net $x] $track
            dict set lands $channel $track
        }
        set top [lindex [dict keys $lands] 0]
        foreach channel [dict keys $lands] {
            if {[channel_rank $channel] < [channel_rank $top]} {set top $channel}
        }
        set xs {}
        foreach pin $cluster {
            lassign $pin x channel
            if {$channel == $top} {lappend xs $x}
        }
        if {[llength $clusters] > 1} {dict set lands $spine $net}
        if {[dict size $lands] > 1} {
            lappend demands [list $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}] $lands]
        }
    }
}

# Add the power risers
# Power nets get a riser every few microns, joining the tracks that reach it.
foreach net {vdd vss} {
    for {set x 1.0} {$x < $total_width} {set x [expr {$x + $power_riser_step}]} {
        set lands [dict create]
        foreach channel [dict get $net_channels $net] {
            lassign [dict get $channel_span $channel] x1 x2
            if {$x > $x1 + 1 && $x < $x2 - 1} {dict set lands $channel $net}
        }
        if {[dict size $lands] > 1} {lappend demands [list $net $x $lands]}
    }
}

# Keep the drops from the band clear of the lower block's risers
foreach net [dict keys $feeds] {
    if {$net eq "vbn"} continue
    set x [dict get $feeds $net]
    for {set column [expr {round($x / $riser_pitch) - 1}]} {$column <= round($x / $riser_pitch) + 1} {incr column} {
        if {abs($column * $riser_pitch - $x) < 0.7} {dict lappend taken $column {0 0}}
    }
}

# Assign the risers to metal3 columns
# A riser is {net x lands}, where lands maps each channel it joins to its track there.
# Risers that span the most channels choose first.
set order {}
foreach demand $demands {
    set ranks [lmap channel [dict keys [lindex $demand 2]] {channel_rank $channel}]
    lappend order [list [expr {[tcl::mathfunc::max {*}$ranks] - [tcl::mathfunc::min {*}$ranks]}] $demand $ranks]
}
set risers {}
foreach entry [lsort -integer -decreasing -index 0 $order] {
    lassign $entry span demand ranks
    lassign $demand net x lands
    lappend risers [list $net [free_column $x [tcl::mathfunc::min {*}$ranks] [tcl::mathfunc::max {*}$ranks]] $lands]
}

# Find the track that a pin lands on
proc pin_track {channel net x} {
    global pin_track
    set key [format "%d %s %.3f" $channel $net $x]
    return [expr {[dict exists $pin_track $key] ? [dict get $pin_track $key] : $net}]
}

# Span the tracks
# A track covers its pins and the risers that land on it. Power tracks cover their block.
set spans [dict create]
dict for {channel pins} $channel_pins {
    foreach pin $pins {
        lassign $pin x net
        set track [pin_track $channel $net $x]
        dict set spans $channel $track [concat [expr {[dict exists $spans $channel $track] ? [dict get $spans $channel $track] : {}}] $x]
    }
}
foreach riser $risers {
    lassign $riser net x lands
    dict for {channel track} $lands {
        dict set spans $channel $track [concat [dict get $spans $channel $track] $x]
    }
}
set tracks [dict create]
dict for {channel nets} $spans {
    dict for {track xs} $nets {
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]
        if {$track in {vdd vss}} {
            lassign [dict get $channel_span $channel] left right
            set x1 [expr {min($x1, $left)}]
            set x2 [expr {max($x2, $right)}]
        }
        dict set tracks $channel $track [list $x1 $x2]
    }
}

# Find a track's width
proc track_width {channel net} {
    global power_width channel_block track_width
    set block [dict get $channel_block $channel]
    if {$net in {vdd vss} && [dict exists $power_width $block]} {return [dict get $power_width $block]}
    return $track_width
}

# Carry the combiner's power tracks out to the supply straps
set strap_gap 2.5
dict for {channel nets} $tracks {
    if {[dict get $channel_block $channel] ne "combiner"} continue
    foreach net {vdd vss} {
        if {![dict exists $nets $net]} continue
        lassign [dict get $nets $net] x1 x2
        dict set tracks $channel $net [list $x1 [expr {$x2 + $strap_gap}]]
    }
}

# Pack each channel's tracks by left edge
# Power tracks take the first slots of their channel and never share one.
set track_index [dict create]
set slot_offsets [dict create]
dict for {channel nets} $tracks {
    set entries [lsort -real -index 1 [lmap {net span} $nets {list $net {*}$span}]]
    set entries [concat [lsearch -all -inline -regexp -index 0 $entries {^(vdd|vss)$}] \
        [lsearch -all -inline -not -regexp -index 0 $entries {^(vdd|vss)$}]]
    set ends {}
    set widths {}
    foreach entry $entries {
        lassign $entry net x1 x2
        set slot [llength $ends]
        if {$net ni {vdd vss}} {
            for {set t 0} {$t < [llength $ends]} {incr t} {
                if {[lindex $widths $t] == $track_width && [lindex $ends $t] + $track_space <= $x1} {set slot $t; break}
            }
        }
        if {$slot == [llength $ends]} {
            lappend ends 0
            lappend widths [track_width $channel $net]
        }
        lset ends $slot $x2
        dict set track_index $channel $net $slot
    }
    set offset 0.21
    set offsets {}
    foreach width $widths {
        lappend offsets [expr {$offset + $width / 2}]
        set offset [expr {$offset + $width + $track_pitch - $track_width}]
    }
    dict set slot_offsets $channel [list $offsets [expr {$offset - $track_pitch + $track_width + 0.21}]]
}

# Find a channel's height
proc channel_height {channel} {
    global slot_offsets
    return [expr {[dict exists $slot_offsets $channel] ? [lindex [dict get $slot_offsets $channel] 1] : 0.6}]
}

# Stack rows and channels from the bottom up
set y 0
set row_base [dict create]
set channel_y [dict create]
for {set row [expr {$row_count - 1}]} {$row >= 0} {incr row -1} {
    lassign [lrange $rows [expr {4 * $row}] [expr {4 * $row + 3}]] block key type flip
    set lower [expr {2 * $row + $flip}]
    set upper [expr {2 * $row + !$flip}]
    dict set channel_y $lower $y
    set y [expr {$y + [channel_height $lower]}]
    set height 0
    foreach entry [dict get $placed $block $key] {
        lassign [lindex $entry 3] left bottom right top
        set height [expr {max($height, $top - $bottom)}]
    }
    dict set row_base $row [list $y $height]
    set y [expr {$y + $height}]
    dict set channel_y $upper $y
    set y [expr {$y + [channel_height $upper]}]
}
set lower_top $y

# Find a track's centre line
proc track_y {channel net} {
    global channel_y track_index slot_offsets
    return [expr {[dict get $channel_y $channel] + [lindex [dict get $slot_offsets $channel] 0 [dict get $track_index $channel $net]]}]
}

# Place the devices and taps
# Items sit on the row edge that faces the gate channel. Taps are painted here.
puts "pulse_core: placing the lower block"
set stubs {}
set dummies 0
for {set row 0} {$row < $row_count} {incr row} {
    lassign [lrange $rows [expr {4 * $row}] [expr {4 * $row + 3}]] block key type flip
    lassign [dict get $row_base $row] base height
    set row_left 1e9
    set row_right -1e9
    foreach entry [dict get $placed $block $key] {
        lassign $entry name cell pins bbox x mirror
        lassign $bbox left bottom right top
        set x [expr {[dict get $block_x $block] + $x}]
        set y [expr {$flip ? $base + $height - $top : $base - $bottom}]
        set row_left [expr {min($row_left, $x + $left)}]
        set row_right [expr {max($row_right, $x + $right)}]
        if {$cell eq "tap"} {
            rect [expr {$type eq "p" ? "nsd" : "psd"}] [expr {$x - 0.205}] [expr {$y - 0.5}] [expr {$x + 0.205}] [expr {$y + 0.5}]
            rect [expr {$type eq "p" ? "nsc" : "psc"}] [expr {$x - 0.085}] [expr {$y - 0.38}] [expr {$x + 0.085}] [expr {$y + 0.38}]
            rect li [expr {$x - 0.085}] [expr {$y - 0.46}] [expr {$x + 0.085}] [expr {$y + 0.46}]
            rect mcon [expr {$x - 0.085}] [expr {$y - 0.38}] [expr {$x + 0.085}] [expr {$y + 0.38}]
            rect m1 [expr {$x - 0.13}] [expr {$y - 0.44}] [expr {$x + 0.13}] [expr {$y + 0.44}]
        } else {
            box values 0 0 0 0
            getcell $cell child 0 0 parent [um $x] [um $y]
            identify [string map {. _ / _} [expr {$name eq "dummy" ? "dummy_${key}_[incr dummies]" : $name}]]
        }
        foreach pin $pins {
            lassign $pin side pin_x pin_y net
            set channel [expr {2 * $row + ($side eq "s")}]
            set track [pin_track $channel $net [expr {$x + $pin_x}]]
            lappend stubs [list $net [expr {$x + $pin_x}] [expr {$y + $pin_y}] [track_y $channel $track]]
        }
    }
    if {$type eq "p"} {
        rect nwell [expr {$row_left - 0.2}] [expr {$base - 0.2}] [expr {$row_right + 0.2}] [expr {$base + $height + 0.2}]
    }
}

# Find a row by block and key
proc row_of {block key} {
    global rows row_count
    for {set row 0} {$row < $row_count} {incr row} {
        if {[lrange $rows [expr {4 * $row}] [expr {4 * $row + 1}]] eq [list $block $key]} {return $row}
    }
    error "no row $block $key"
}

# Measure a net's wiring in the lower block along its centre lines
proc wire_length {net} {
    global stubs tracks risers track_end
    set length 0
    foreach stub $stubs {
        lassign $stub name x y track
        if {$name eq $net} {set length [expr {$length + abs($track - $y)}]}
    }
    dict for {channel spans} $tracks {
        dict for {track span} $spans {
            if {[lindex [split $track :] 0] eq $net} {
                set length [expr {$length + [lindex $span 1] - [lindex $span 0] - 2 * $track_end}]
            }
        }
    }
    foreach riser $risers {
        lassign $riser name x lands
        if {$name eq $net} {
            set ys [lmap {channel track} $lands {track_y $channel $track}]
            set length [expr {$length + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
        }
    }
    return $length
}

# Match the four gate wires
# The shorter wires get their combiner track extended to the left past the first finger,
# which is free because those channels hold only the gate nets and the dummies' rail.
set gate_channel [dict create p1 [expr {2 * [row_of combiner P]}] p3 [expr {2 * [row_of combiner P]}] \
    n2 [expr {2 * [row_of combiner N]}] n4 [expr {2 * [row_of combiner N]}]]
foreach net {p1 n2 p3 n4} {
    puts [format "pulse_core: gate wire %s is %.2f um before matching" $net [wire_length $net]]
}
set longest [tcl::mathfunc::max {*}[lmap net {p1 n2 p3 n4} {wire_length $net}]]
dict for {net channel} $gate_channel {
    lassign [dict get $tracks $channel $net] x1 x2
    dict set tracks $channel $net [list [expr {$x1 - $longest + [wire_length $net]}] $x2]
}

# Draw the stubs
puts "pulse_core: routing the lower block"
foreach stub $stubs {
    lassign $stub net x y track
    rect m1 [expr {$x - $stub_width / 2}] [expr {min($y, $track - 0.16)}] [expr {$x + $stub_width / 2}] [expr {max($y, $track + 0.16)}]
    rect via1 [expr {$x - 0.13}] [expr {$track - 0.13}] [expr {$x + 0.13}] [expr {$track + 0.13}]
}

# Draw the tracks
dict for {channel nets} $tracks {
    dict for {net span} $nets {
        lassign $span x1 x2
        set y [track_y $channel $net]
        set halfwidth [expr {[track_width $channel $net] / 2}]
        rect m2 $x1 [expr {$y - $halfwidth}] $x2 [expr {$y + $halfwidth}]
    }
}

# Draw the risers
foreach riser $risers {
    lassign $riser net x lands
    set ys [lmap {channel track} $lands {track_y $channel $track}]
    rect m3 [expr {$x - $riser_width / 2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + $riser_width / 2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    foreach y $ys {
        rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    }
}

# Stack the band, the bus and the delay row
# The chain nets run as metal2 trunks between the row and the tap buffers, t0 nearest the
# row. Each trunk has a neighbour or a rail at one pitch on both sides.
set bus_order {t0 t1 t2 t3 t4}
set bus_pitch 1.5
set bus_margin 1.5
set trunk_width 0.14
set band_y [expr {$lower_top + 1.0}]
set row_y [expr {$band_y + $band(top) + 2 * $bus_margin + ([llength $bus_order] - 1) * $bus_pitch}]
set trunk_y [dict create]
set k 0
foreach net $bus_order {
    dict set trunk_y $net [expr {$row_y - $bus_margin - $k * $bus_pitch}]
    incr k
}
puts [format "pulse_core: delay row from %.2f to %.2f at %.2f, band at %.2f shifted by %.2f" $delay_left $delay_right $row_y $band_y $band_shift]

# Paint the tap buffers and the enable stage's output inverter
puts "pulse_core: painting the tap buffers"
set pads [dict create]
set outputs [dict create]
for {set k 1} {$k <= 5} {incr k} {
    frame [dict get $buffer_left $k] $band_y
    lassign [tap_buffer $k] pad sw
    dict set pads t[expr {$k - 1}] $pad
    dict set outputs sw$k $sw
}
frame $driver_left $band_y
set driver [band_inverter 0 MERP MERN gap]
frame 0 0
stack [dict get $feeds x0] [expr {$band_y + $band(vgap)}] m3
set pad_y [expr {$band_y + $band(pad)}]
lcol li $driver [expr {$band_y + $band(ntop)}] [expr {$pad_y + 0.085}]
stack $driver $pad_y m1
rect m1 [expr {$driver - 0.145}] [expr {$pad_y - 0.13}] [dict get $pads t0] [expr {$pad_y + 0.13}]
set band_left [expr {$driver_left - 0.6}]
set band_right [expr {[dict get $buffer_left 5] + 2 * $band(step) + [inverter_width MBBP5] + 0.57}]
frame 0 $band_y
lrect nwell $band_left -0.05 $band_right $band(well)
rail n $band_left $band_right $band(vdd)
rail p $band_left $band_right $band(vss)

# Drop x0 and the sw nets to their tracks in the top channel
frame 0 0
foreach net [concat x0 [dict keys $outputs]] {
    set x [dict get $feeds $net]
    set y [track_y $top_channel [pin_track $top_channel $net $x]]
    lcol m3 $x [expr {$y - 0.2}] [expr {$band_y + $band(vgap)}] $riser_width
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Paint the half cells
# Each side runs 1 2 3 4 D toward the bias column, so t4 meets its dummy half like any
# other cell input.
puts "pulse_core: painting the delay row"
set landings {}
set k 0
foreach {name net full} {1 t0 1 2 t1 1 3 t2 1 4 t3 1 D t4 0} {
    frame [expr {$delay_left + $k * $half(pitch)}] $row_y
    half_cell [string tolower ${name}a] $full
    lappend landings [list $net [lx $half(land)]]
    frame [expr {$delay_right - $k * $half(pitch)}] $row_y 1
    half_cell [string tolower ${name}b] $full
    lappend landings [list $net [lx $half(land)]]
    incr k
}

# Give cells 1A and 1B a neighbour's output path
# Cells 2 to 4 see the output li of the cell before, which adds 0.035 fF between their
# x node and their input. A copy tied to t0 at each row end gives cell 1 the same.
foreach {x mirror} [list $delay_left 0 $delay_right 1] {
    frame $x $row_y $mirror
    output_li [expr {-$half(pitch)}]
    lcol li [expr {$half(c5) - $half(pitch)}] [expr {$half(vtin) - 0.085}] [expr {$half(ptop) + 0.02}]
}

# Paint the bias column
frame [expr {$delay_left + 5 * $half(pitch)}] $row_y
bias_row
bias_head

# Paint the rails and the vbn line along the row
# The vbn line reaches out to the riser that feeds MES in the enable stage.
foreach riser $risers {
    lassign $riser net x lands
    if {$net eq "vbn" && [dict exists $lands $top_channel]} {set bias_feed $x}
}
if {$bias_feed > min($delay_left, $band_left) - 1.0} {
    puts "pulse_core: warning, the vbn riser at $bias_feed is under the band or the row"
}
frame 0 $row_y
set rail_left [expr {$delay_left - 0.6}]
set rail_right [expr {$delay_right + 0.6}]
lrect nwell $rail_left -0.05 $rail_right $half(well)
rail n $rail_left $rail_right $half(vdd)
rail p $rail_left $rail_right $half(vss)
lrect m1 [expr {$bias_feed - 0.2}] [expr {$half(vbn) - 0.15}] $rail_right [expr {$half(vbn) + 0.15}]
frame 0 0
lcol m3 $bias_feed [expr {[track_y $top_channel [pin_track $top_channel vbn [dict get $feeds vbn]]] - 0.2}] [expr {$row_y + $half(vbn)}] $riser_width
vias $bias_feed [expr {$row_y + $half(vbn)}] m1 m3

# Measure each chain net as drawn
# t0 has the enable stage's output inverter and its link in place of one cell output. A
# trunk runs past the row's end when its buffer stands beyond it.
set trunk_left [tcl::mathfunc::min {*}[lmap landing $landings {lindex $landing 1}]]
set trunk_right [tcl::mathfunc::max {*}[lmap landing $landings {lindex $landing 1}]]
set output_li [expr {$half(vn) + $half(wrn) - $half(ptop) + $half(wrp) + 0.6}]
set driver_li [expr {$band(pad) - $band(ptop) + [lindex [band_size MERP] 0] + abs([dict get $pads t0] - $driver)}]
set drawn [dict create]
set trunk_span [dict create]
foreach net $bus_order {
    set y [dict get $trunk_y $net]
    set left [expr {min($trunk_left, [dict get $pads $net])}]
    set right [expr {max($trunk_right, [dict get $pads $net])}]
    dict set trunk_span $net [list $left $right]
    set length [expr {$right - $left + $y - $pad_y}]
    foreach landing $landings {
        if {[lindex $landing 0] eq $net} {set length [expr {$length + $row_y + $half(vtin) - $y}]}
    }
    set length [expr {$length + ($net eq "t0" ? $driver_li + $output_li : 2 * $output_li)}]
    dict set drawn $net $length
}

# Match the chain nets
# Each trunk is lengthened to the left until its net matches the longest one.
set longest [tcl::mathfunc::max {*}[dict values $drawn]]
foreach net $bus_order {
    set extra [expr {$longest - [dict get $drawn $net]}]
    lassign [dict get $trunk_span $net] left right
    dict set trunk_span $net [list [expr {$left - $extra}] $right]
    puts [format "pulse_core: chain net %s is %.2f um, its trunk gains %.2f um" $net [dict get $drawn $net] $extra]
}

# Draw the trunks, the drops from the row and the drops to the buffers
foreach net $bus_order {
    set y [dict get $trunk_y $net]
    lassign [dict get $trunk_span $net] left right
    rect m2 [expr {$left - 0.2}] [expr {$y - $trunk_width / 2}] [expr {$right + 0.2}] [expr {$y + $trunk_width / 2}]
    set x [dict get $pads $net]
    stack $x $pad_y m3
    lcol m3 $x [expr {$pad_y - 0.17}] [expr {$y + 0.2}] $riser_width
    vias $x $y m2 m3
}
foreach landing $landings {
    lassign $landing net x
    set y [dict get $trunk_y $net]
    lcol m3 $x [expr {$y - 0.2}] [expr {$row_y + $half(vtin)}] $riser_width
    vias $x $y m2 m3
}

# Run the supply straps up the right side
# Two metal4 straps join the combiner's wide tracks to the rails of the band and the row.
set strap_width 2.0
set lower_right [expr {[dict get $block_x combiner] + [dict get $block_width combiner] + $strap_gap}]
set strap_x [dict create vdd [expr {max($rail_right, $band_right, $lower_right) + 1.0 + $strap_width / 2}]]
dict set strap_x vss [expr {[dict get $strap_x vdd] + $strap_width + 1.0}]
proc via_block {x y from to width} {
    for {set dx [expr {-$width / 2 + 0.3}]} {$dx <= $width / 2 - 0.3 + 1e-6} {set dx [expr {$dx + 0.6}]} {
        vias [expr {$x + $dx}] $y $from $to
    }
    set levels {m1 m2 m3 m4}
    foreach layer [lrange $levels [lsearch $levels $from] [lsearch $levels $to]] {
        rect $layer [expr {$x - $width / 2}] [expr {$y - 0.25}] [expr {$x + $width / 2}] [expr {$y + 0.25}]
    }
}
foreach net {vdd vss} {
    set x [dict get $strap_x $net]
    set channel [lindex [lsort -integer [lmap {channel nets} $tracks {
        expr {[dict get $channel_block $channel] eq "combiner" && [dict exists $nets $net] ? $channel : 99}
    }]] 0]
    set low [track_y $channel $net]
    lassign [dict get $tracks $channel $net] x1 x2
    set feed [expr {$x2 - 1.0}]
    set halfwidth [expr {[track_width $channel $net] / 2}]
    via_block $feed $low m2 m3 1.8
    rect m3 [expr {$feed - 0.9}] [expr {$low - $halfwidth}] [expr {$x + $strap_width / 2}] [expr {$low + $halfwidth}]
    via_block $x $low m3 m4 $strap_width
    foreach {y from} [list [expr {$band_y + $band($net)}] $band_right [expr {$row_y + $half($net)}] $rail_right] {
        rect m1 $from [expr {$y - 0.25}] [expr {$x + $strap_width / 2}] [expr {$y + 0.25}]
        via_block $x $y m1 m4 $strap_width
    }
    rect m4 [expr {$x - $strap_width / 2}] [expr {$low - $halfwidth}] [expr {$x + $strap_width / 2}] [expr {$row_y + $half($net) + 0.25}]
}

# Place the DC block
# The MIM is turned half round, so its bottom-plate contact strip faces away from the metal4
# feed, which leaves the lowest point of the drain riser. It rests on the bottom edge of the
# cell, left of every track and riser at its height.
lassign $mim mim_name top_net bottom_net mim_w mim_l
lassign [kit_cell sky130_fd_pr__cap_mim_m3_1 [list w $mim_w l $mim_l]] mim_cell mim_rects
foreach riser $risers {
    lassign $riser net x lands
    if {$net eq $top_net} {
        set feed_x $x
        set feed_y [expr {[tcl::mathfunc::min {*}[lmap {channel track} $lands {track_y $channel $track}]] + 0.6}]
    }
}
lassign [bounds [dict get $mim_rects mimcapcontact]] tx1 ty1 tx2 ty2
lassign [bounds [dict get $mim_rects metal3]] mx1 my1 mx2 my2
set mim_y [expr {max($my2, $feed_y + 1.5 + $ty1)}]
set low [expr {$mim_y - $my2}]
set high [expr {$mim_y - $my1}]
set obstacles {}
foreach riser $risers {
    lassign $riser net x lands
    set ys [lmap {channel track} $lands {track_y $channel $track}]
    if {[tcl::mathfunc::min {*}$ys] - 0.2 < $high + 0.3 && [tcl::mathfunc::max {*}$ys] + 0.2 > $low - 0.3} {lappend obstacles $x}
}
dict for {channel nets} $tracks {
    set y [dict get $channel_y $channel]
    dict for {net span} $nets {
        set track [track_y $channel $net]
        if {$track - 0.6 < $high && $track + 0.6 > $low} {lappend obstacles [lindex $span 0]}
    }
}
set mim_x [expr {[tcl::mathfunc::min {*}$obstacles] - 1.5 + $mx1}]
box values 0 0 0 0
getcell $mim_cell 180 child 0 0 parent [um $mim_x] [um $mim_y]
identify $mim_name
set plate [list [expr {$mim_x - $mx2}] [expr {$mim_y - $my2}] [expr {$mim_x - $mx1}] [expr {$mim_y - $my1}]]
foreach riser $risers {
    lassign $riser net x lands
    set ys [lmap {channel track} $lands {track_y $channel $track}]
    if {$x + 0.5 > [lindex $plate 0] && $x - 0.5 < [lindex $plate 2] &&
            [tcl::mathfunc::min {*}$ys] - 0.5 < [lindex $plate 3] && [tcl::mathfunc::max {*}$ys] + 0.5 > [lindex $plate 1]} {
        error "riser $net at $x crosses the MIM"
    }
}
rect m3 [expr {$feed_x - 0.21}] [expr {$feed_y - 0.16}] [expr {$feed_x + 0.21}] [expr {$feed_y + 0.16}]
rect via3 [expr {$feed_x - 0.16}] [expr {$feed_y - 0.16}] [expr {$feed_x + 0.16}] [expr {$feed_y + 0.16}]
rect m4 [expr {$mim_x - $tx1 - 3}] [expr {$feed_y - 0.3}] [expr {$feed_x + 0.2}] [expr {$feed_y + 0.3}]

# Label the ports and the probed nets
# A track label sits on the left end of the net's first track, clear of any via.
proc label_at {net x y layer} {
    box values [um [expr {$x - 0.05}]] [um [expr {$y - 0.05}]] [um [expr {$x + 0.05}]] [um [expr {$y + 0.05}]]
    label $net c $layer
}
foreach net {sq fire_n sw1 sw2 sw3 sw4 sw5 drain} {
    foreach channel [lsort -integer [dict keys $tracks]] {
        if {[dict exists $tracks $channel $net]} {
            lassign [dict get $tracks $channel $net] x1 x2
            label_at $net [expr {$x1 + 0.03}] [track_y $channel $net] m2
            break
        }
    }
}
dict for {net pad} $bias(trim_pads) {label_at $net {*}$pad m2}
foreach net {vdd vss} {label_at $net [dict get $strap_x $net] [expr {$row_y - 1.0}] m4}
label_at $bottom_net [expr {[lindex $plate 0] + 0.3}] $mim_y m3

# Write the layout
select top cell
writeall force
gds write pulse_core.gds
lassign [select bbox] x1 y1 x2 y2
puts [format "pulse_core: cell is %.2f x %.2f um" [expr {($x2 - $x1) * 0.005}] [expr {($y2 - $y1) * 0.005}]]
foreach net {p1 n2 p3 n4} {
    puts [format "pulse_core: gate wire %s is %.2f um" $net [wire_length $net]]
}
foreach net {sw1 sw2 sw3 sw4 sw5} {
    puts [format "pulse_core: %s is %.2f um" $net [wire_length $net]]
}
puts "pulse_core: wrote $build/pulse_core.mag and $build/pulse_core.gds"
quit -noprompt
