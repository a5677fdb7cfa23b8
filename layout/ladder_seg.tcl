# ladder_seg: layout of one reference ladder segment and its tap's decoupling
# MIM. Only the strip at the left edge uses the layers below Metal5, so the
# slice can lay the capacitor over other blocks.

namespace eval ladder_seg {}

proc ladder_seg::rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc ladder_seg::pin {name layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# one Metal2 to Metal3 cut on a 0.3 um contact bar
proc ladder_seg::via2 {x y} {
    ladder_seg::rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    ladder_seg::rect m3 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
}

# via stack between two metals, 2 x 2 cuts
proc ladder_seg::stack {x y bottom top} {
    for {set level $bottom} {$level < $top} {incr level} {
        ladder_seg::rect via$level [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        foreach metal [list m$level m[expr {$level + 1}]] {
            ladder_seg::rect $metal [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
        }
    }
}

proc draw_ladder_seg {} {
    # units: microns, origin at the lower left corner
    set gds [file normalize resistors.gds]
    if {[lsearch [cellname list allcells] ladder_res] < 0} {
        gds readonly true
        gds read $gds
    }
    load ladder_seg -silent
    units microns

    # MIM 18.2 x 18.2 on a 19.4 um Metal5 plate
    set plate 19.4
    box values 0um 0um 0um 0um
    magic::gencell sg13g2::cap_cmim xc1 w 18.2 l 18.2 doports 0

    # substrate tie and vss rail
    set strip 6.6
    ladder_seg::rect m1 0 0 $strip 0.8
    ladder_seg::rect psd 0.2 0.15 [expr {$strip - 0.2}] 0.65
    ladder_seg::rect psc 0.35 0.32 [expr {$strip - 0.35}] 0.48

    # four rppd 5.9 x 2 bars in parallel, each with lo below and hi above; lo
    # contacts joined on a Metal3 bus at x 2.6, hi contacts at x 4.7. The gap
    # between the second and third bar leaves room for the slice's vss riser,
    # which reaches into the strip near y 11.
    set x 0.35
    set bars {1.6 5.2 12.0 15.6}
    foreach y $bars {
        box values ${x}um ${y}um ${x}um ${y}um
        getcell ladder_res child 0 0
        set lo_contact [expr {$y - 0.43}]
        set hi_contact [expr {$y + 2.13}]
        foreach contact [list $lo_contact $hi_contact] {
            ladder_seg::rect m2 [expr {$x + 0.02}] $contact [expr {$x + 5.88}] [expr {$contact + 0.3}]
            ladder_seg::rect via1 [expr {$x + 0.1}] [expr {$contact + 0.05}] [expr {$x + 5.8}] [expr {$contact + 0.25}]
        }
        ladder_seg::via2 2.6 [expr {$lo_contact + 0.15}]
        ladder_seg::via2 4.7 [expr {$hi_contact + 0.15}]
    }
    set lo_first [expr {[lindex $bars 0] - 0.43}]
    set lo_last [expr {[lindex $bars end] - 0.43}]
    set hi_first [expr {[lindex $bars 0] + 2.13}]
    set hi_last [expr {[lindex $bars end] + 2.13}]
    ladder_seg::rect m3 2.3 $lo_first 2.9 [expr {$lo_last + 0.3}]
    ladder_seg::rect m3 4.4 $hi_first 5.0 [expr {$hi_last + 0.3}]

    # lo to the bottom edge from the first bar, hi to the top edge from the last
    set top [expr {$plate + 0.6 + 1.64}]
    set column1 0.8
    set column2 1.8
    ladder_seg::rect m2 $column1 0 $column2 [expr {$lo_first + 0.3}]
    ladder_seg::rect m2 $column1 $hi_last $column2 $top

    # top plate to hi through a Metal5 island
    set island [expr {$top - 0.82}]
    ladder_seg::rect m6 $column1 [expr {$plate - 2.0}] [expr {$column1 + 1.64}] $top
    ladder_seg::rect via5 [expr {$column1 + 0.51}] [expr {$island - 0.31}] [expr {$column1 + 1.13}] [expr {$island + 0.31}]
    ladder_seg::rect m5 $column1 [expr {$top - 1.64}] [expr {$column1 + 1.64}] $top
    ladder_seg::stack [expr {($column1 + $column2) / 2.0}] $island 2 5

    # bottom plate to vss
    ladder_seg::stack 4.0 0.4 1 5

    # ports in the schematic's order
    ladder_seg::pin lo m2 $column1 0 $column2 0.5
    ladder_seg::pin hi m2 $column1 [expr {$top - 0.5}] $column2 $top
    ladder_seg::pin vss m1 0 0 $strip 0.8

    writeall force ladder_seg {*}[cellname list children ladder_seg]
}

# run alone, from build/layout: magic -dnull -noconsole -rcfile ... ladder_seg.tcl
if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    draw_ladder_seg
    quit -noprompt
}
