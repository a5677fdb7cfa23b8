# The outputs cross over on Metal2, which leaves the Metal1 between the rows to
# the gate contacts.

namespace eval srlatch {}

proc srlatch::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# device from the kit's generator, diffusion centred at x y, without vias or
# labels, flattened into the block; the generator centres its bounding box, so
# a poly contact on one side only moves the diffusion by 0.095 um
proc srlatch::mos {type x y w l nf args} {
    set params [dict merge [sg13g2::${type}_defaults] \
        [list w $w l $l nf $nf doports 0 viasrc 0 viadrn 0 viagate 0] $args]
    set shift [expr {0.095 * ([dict get $params topc] - [dict get $params botc])}]
    cellname create srlatch_device
    magic::pushstack srlatch_device
    sg13g2::${type}_draw $params
    magic::popstack
    box values $x [expr {$y + $shift}] $x [expr {$y + $shift}]
    flatten -doinplace [getcell srlatch_device child 0 0]
    cellname delete srlatch_device
}

proc srlatch::via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# poly contact with its Metal1 pad
proc srlatch::gatecont {x y} {
    rect poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.11}] [expr {$x + 0.13}] [expr {$y + 0.11}]
}

proc srlatch::pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc draw_srlatch {} {
    # coordinates in um
    units microns
    cellname create srlatch
    load srlatch

    set width 3.47
    set top 3.42
    set pitch 0.51
    set yn 0.95
    set yp 2.29
    set yqb 1.42
    set yq 1.82
    for {set k 0} {$k <= 5} {incr k} {
        set c($k) [expr {0.46 + $k * $pitch}]
    }
    set gsn [expr {$c(0) + $pitch / 2}]
    set gqb [expr {$c(1) + $pitch / 2}]
    set gq [expr {$c(3) + $pitch / 2}]
    set grn [expr {$c(4) + $pitch / 2}]

    # NAND for q on the left (gates s_n, qb), NAND for qb on the right (q, r_n)
    foreach x [list $c(1) $c(4)] {
        srlatch::mos sg13_lv_pmos $x $yp 0.5 0.13 2 topc 0 botc 0
        srlatch::mos sg13_lv_nmos $x $yn 0.5 0.13 2 topc 0 botc 0
    }

    # gates: poly through, contacts between the rows
    foreach x [list $gsn $gqb $gq $grn] {
        srlatch::rect poly [expr {$x - 0.065}] [expr {$yn + 0.25}] [expr {$x + 0.065}] [expr {$yp - 0.25}]
    }
    srlatch::gatecont $gsn $yqb
    srlatch::gatecont $gqb $yqb
    srlatch::gatecont $gq $yq
    srlatch::gatecont $grn $yq

    # q: PMOS drain, NMOS drain, gate of the right NAND
    srlatch::via1 $c(1) $yp
    srlatch::via1 $c(2) $yn
    srlatch::via1 $c(2) $yq
    srlatch::rect m2 [expr {$c(1) - 0.13}] [expr {$yq - 0.13}] [expr {$c(1) + 0.13}] [expr {$yp + 0.15}]
    srlatch::rect m2 [expr {$c(1) - 0.13}] [expr {$yq - 0.13}] [expr {$c(2) + 0.15}] [expr {$yq + 0.13}]
    srlatch::rect m2 [expr {$c(2) - 0.13}] [expr {$yn - 0.15}] [expr {$c(2) + 0.13}] [expr {$yq + 0.13}]
    srlatch::rect m1 [expr {$c(2) - 0.15}] [expr {$yq - 0.11}] [expr {$gq + 0.13}] [expr {$yq + 0.11}]

    # qb, mirrored
    srlatch::via1 $c(4) $yp
    srlatch::via1 $c(3) $yn
    srlatch::via1 $c(3) $yqb
    srlatch::rect m2 [expr {$c(4) - 0.13}] [expr {$yq - 0.13}] [expr {$c(4) + 0.13}] [expr {$yp + 0.15}]
    srlatch::rect m2 [expr {$c(3) - 0.13}] [expr {$yq - 0.13}] [expr {$c(4) + 0.13}] [expr {$yq + 0.13}]
    srlatch::rect m2 [expr {$c(3) - 0.13}] [expr {$yn - 0.15}] [expr {$c(3) + 0.13}] [expr {$yq + 0.13}]
    srlatch::rect m1 [expr {$gqb - 0.13}] [expr {$yqb - 0.11}] [expr {$c(3) + 0.15}] [expr {$yqb + 0.11}]

    # inputs out to the sides
    srlatch::rect m1 0 [expr {$yqb - 0.11}] $gsn [expr {$yqb + 0.11}]
    srlatch::rect m1 $grn [expr {$yq - 0.11}] $width [expr {$yq + 0.11}]

    # supplies
    foreach k {0 2 3 5} {
        srlatch::rect m1 [expr {$c($k) - 0.13}] $yp [expr {$c($k) + 0.13}] $top
    }
    foreach k {0 5} {
        srlatch::rect m1 [expr {$c($k) - 0.13}] 0 [expr {$c($k) + 0.13}] $yn
    }

    # rails and taps
    srlatch::rect m1 0 0 $width 0.5
    srlatch::rect psd 0.2 0.05 [expr {$width - 0.2}] 0.35
    srlatch::rect psc 0.27 0.12 [expr {$width - 0.27}] 0.28
    srlatch::rect nwell 0 [expr {$yp - 0.56}] $width $top
    srlatch::rect m1 0 [expr {$top - 0.5}] $width $top
    srlatch::rect nsd 0.4 [expr {$top - 0.54}] [expr {$width - 0.4}] [expr {$top - 0.24}]
    srlatch::rect nsc 0.47 [expr {$top - 0.47}] [expr {$width - 0.47}] [expr {$top - 0.31}]

    # ports
    srlatch::pin s_n m1 0 [expr {$yqb - 0.11}] 0.3 [expr {$yqb + 0.11}]
    srlatch::pin r_n m1 [expr {$width - 0.3}] [expr {$yq - 0.11}] $width [expr {$yq + 0.11}]
    srlatch::pin q m2 [expr {$c(1) - 0.13}] [expr {$yq + 0.13}] [expr {$c(1) + 0.13}] [expr {$yp + 0.15}]
    srlatch::pin qb m2 [expr {$c(4) - 0.13}] [expr {$yq + 0.13}] [expr {$c(4) + 0.13}] [expr {$yp + 0.15}]
    srlatch::pin vdd m1 0 [expr {$top - 0.5}] $width $top
    srlatch::pin vss m1 0 0 $width 0.5

    select clear
    save srlatch
}

if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    draw_srlatch
    quit -noprompt
}
