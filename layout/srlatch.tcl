# The outputs cross over on Metal2, which leaves the Metal1 between the rows to
# the gate contacts.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

# The rows, the gate-contact rows and the cell's height follow from the device
# widths, which are the schematic's. layout/slice.tcl reads these values to
# wire the latch. Coordinates in um from the cell's lower left corner.
namespace eval srlatch {
    variable wn 1.0
    variable wp 1.5
    variable width 3.47
    # NMOS diffusion 0.35 um above the ptap's pSD
    variable yn [expr {0.7 + $wn / 2}]
    # s_n and qb contacts 0.07 um of poly above the NMOS diffusion, their
    # Metal1 0.18 um above the drains' Metal1
    variable yqb [expr {$yn + $wn / 2 + 0.22}]
    # q and r_n contacts 0.18 um of Metal1 above those
    variable yq [expr {$yqb + 0.4}]
    # PMOS diffusion 0.07 um above those contacts' poly, its drains' Metal1
    # 0.18 um above their Metal1
    variable yp [expr {$yq + 0.22 + $wp / 2}]
    # PMOS diffusion 0.34 um below the ntap's nSD, under the vdd rail
    variable top [expr {$yp + $wp / 2 + 0.88}]
    # n-well 0.31 um round the PMOS diffusion
    variable well [expr {$yp - $wp / 2 - 0.31}]
}

proc draw_srlatch {} {
    # coordinates in um
    units microns
    cellname create srlatch
    load srlatch

    foreach name {wn wp width yn yqb yq yp top well} {
        set $name [set ::srlatch::$name]
    }
    set pitch 0.51
    for {set k 0} {$k <= 5} {incr k} {
        set c($k) [expr {0.46 + $k * $pitch}]
    }
    set gsn [expr {$c(0) + $pitch / 2}]
    set gqb [expr {$c(1) + $pitch / 2}]
    set gq [expr {$c(3) + $pitch / 2}]
    set grn [expr {$c(4) + $pitch / 2}]

    # NAND for q on the left (gates s_n, qb), NAND for qb on the right (q, r_n)
    foreach x [list $c(1) $c(4)] {
        lib::mos sg13_lv_pmos $x $yp $wp 0.13 2 topc 0 botc 0
        lib::mos sg13_lv_nmos $x $yn $wn 0.13 2 topc 0 botc 0
    }

    # gates: poly through, contacts between the rows
    foreach x [list $gsn $gqb $gq $grn] {
        lib::rect poly [expr {$x - 0.065}] [expr {$yn + $wn / 2}] [expr {$x + 0.065}] [expr {$yp - $wp / 2}]
    }
    lib::gatecont $gsn $yqb 0.11
    lib::gatecont $gqb $yqb 0.11
    lib::gatecont $gq $yq 0.11
    lib::gatecont $grn $yq 0.11

    # q: PMOS drain, NMOS drain, gate of the right NAND
    lib::cut $c(1) $yp
    lib::cut $c(2) $yn
    lib::cut $c(2) $yq
    lib::rect m2 [expr {$c(1) - 0.13}] [expr {$yq - 0.13}] [expr {$c(1) + 0.13}] [expr {$yp + 0.15}]
    lib::rect m2 [expr {$c(1) - 0.13}] [expr {$yq - 0.13}] [expr {$c(2) + 0.15}] [expr {$yq + 0.13}]
    lib::rect m2 [expr {$c(2) - 0.13}] [expr {$yn - 0.15}] [expr {$c(2) + 0.13}] [expr {$yq + 0.13}]
    lib::rect m1 [expr {$c(2) - 0.15}] [expr {$yq - 0.11}] [expr {$gq + 0.13}] [expr {$yq + 0.11}]

    # qb, mirrored
    lib::cut $c(4) $yp
    lib::cut $c(3) $yn
    lib::cut $c(3) $yqb
    lib::rect m2 [expr {$c(4) - 0.13}] [expr {$yq - 0.13}] [expr {$c(4) + 0.13}] [expr {$yp + 0.15}]
    lib::rect m2 [expr {$c(3) - 0.13}] [expr {$yq - 0.13}] [expr {$c(4) + 0.13}] [expr {$yq + 0.13}]
    lib::rect m2 [expr {$c(3) - 0.13}] [expr {$yn - 0.15}] [expr {$c(3) + 0.13}] [expr {$yq + 0.13}]
    lib::rect m1 [expr {$gqb - 0.13}] [expr {$yqb - 0.11}] [expr {$c(3) + 0.15}] [expr {$yqb + 0.11}]

    # inputs out to the sides
    lib::rect m1 0 [expr {$yqb - 0.11}] $gsn [expr {$yqb + 0.11}]
    lib::rect m1 $grn [expr {$yq - 0.11}] $width [expr {$yq + 0.11}]

    # supplies
    foreach k {0 2 3 5} {
        lib::rect m1 [expr {$c($k) - 0.13}] $yp [expr {$c($k) + 0.13}] $top
    }
    foreach k {0 5} {
        lib::rect m1 [expr {$c($k) - 0.13}] 0 [expr {$c($k) + 0.13}] $yn
    }

    # rails and taps
    lib::rect m1 0 0 $width 0.5
    lib::rect psd 0.2 0.05 [expr {$width - 0.2}] 0.35
    lib::rect psc 0.27 0.12 [expr {$width - 0.27}] 0.28
    lib::rect nwell 0 $well $width $top
    lib::rect m1 0 [expr {$top - 0.5}] $width $top
    lib::rect nsd 0.4 [expr {$top - 0.54}] [expr {$width - 0.4}] [expr {$top - 0.24}]
    lib::rect nsc 0.47 [expr {$top - 0.47}] [expr {$width - 0.47}] [expr {$top - 0.31}]

    # ports
    lib::label_port s_n m1 0 [expr {$yqb - 0.11}] 0.3 [expr {$yqb + 0.11}]
    lib::label_port r_n m1 [expr {$width - 0.3}] [expr {$yq - 0.11}] $width [expr {$yq + 0.11}]
    lib::label_port q m2 [expr {$c(1) - 0.13}] [expr {$yq + 0.13}] [expr {$c(1) + 0.13}] [expr {$yp + 0.15}]
    lib::label_port qb m2 [expr {$c(4) - 0.13}] [expr {$yq + 0.13}] [expr {$c(4) + 0.13}] [expr {$yp + 0.15}]
    lib::label_port vdd m1 0 [expr {$top - 0.5}] $width $top
    lib::label_port vss m1 0 0 $width 0.5

    select clear
    save srlatch
}

if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    draw_srlatch
    quit -noprompt
}
