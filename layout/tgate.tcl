# Four fingers on both devices, so that the a and b columns run straight from
# the NMOS to the PMOS.

namespace eval tgate {}

proc tgate::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# device from the kit's generator, diffusion centred at x y, without vias or
# labels, flattened into the block; the generator centres its bounding box, so
# a poly contact on one side only moves the diffusion by 0.095 um
proc tgate::mos {type x y w l nf args} {
    set params [dict merge [sg13g2::${type}_defaults] \
        [list w $w l $l nf $nf doports 0 viasrc 0 viadrn 0 viagate 0] $args]
    set shift [expr {0.095 * ([dict get $params topc] - [dict get $params botc])}]
    cellname create tgate_device
    magic::pushstack tgate_device
    sg13g2::${type}_draw $params
    magic::popstack
    box values $x [expr {$y + $shift}] $x [expr {$y + $shift}]
    flatten -doinplace [getcell tgate_device child 0 0]
    cellname delete tgate_device
}

proc tgate::via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc tgate::pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc draw_tgate {} {
    # coordinates in um
    units microns
    cellname create tgate
    load tgate

    set width 3.2
    set top 5.75
    set x0 1.6
    set yn 1.55
    set yp 3.7
    set pitch 0.51

    # devices
    tgate::mos sg13_lv_nmos $x0 $yn 1 0.13 4 topc 0 botc 1
    tgate::mos sg13_lv_pmos $x0 $yp 2 0.13 4 topc 1 botc 0

    # source and drain columns: a on 0 2 4, b on 1 3
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {$x0 + ($k - 2) * $pitch}]
        tgate::rect m1 [expr {$x - 0.13}] 1.12 [expr {$x + 0.13}] 4.63
        if {$k % 2 == 0} {
            tgate::via1 $x $yn
        } else {
            tgate::via1 $x $yp
        }
    }
    tgate::rect m2 0 [expr {$yn - 0.13}] [expr {$x0 + 1.17}] [expr {$yn + 0.13}]
    tgate::rect m2 [expr {$x0 - 0.66}] [expr {$yp - 0.13}] $width [expr {$yp + 0.13}]

    # gate bars
    tgate::rect m1 0 0.75 [expr {$x0 + 0.895}] 0.91
    tgate::rect m1 0 4.84 [expr {$x0 + 0.895}] 5.0

    # rails and taps
    tgate::rect m1 0 0 $width 0.5
    tgate::rect psd 0.2 0.1 [expr {$width - 0.2}] 0.4
    tgate::rect psc 0.27 0.17 [expr {$width - 0.27}] 0.33
    tgate::rect nwell [expr {$x0 - 1.48}] 2.39 [expr {$x0 + 1.48}] $top
    tgate::rect m1 0 [expr {$top - 0.5}] $width $top
    tgate::rect nsd 0.4 [expr {$top - 0.54}] [expr {$width - 0.4}] [expr {$top - 0.24}]
    tgate::rect nsc 0.47 [expr {$top - 0.47}] [expr {$width - 0.47}] [expr {$top - 0.31}]

    # ports
    tgate::pin a m2 0 [expr {$yn - 0.13}] 0.3 [expr {$yn + 0.13}]
    tgate::pin b m2 [expr {$width - 0.3}] [expr {$yp - 0.13}] $width [expr {$yp + 0.13}]
    tgate::pin en m1 0 0.75 0.3 0.91
    tgate::pin enb m1 0 4.84 0.3 5.0
    tgate::pin vdd m1 0 [expr {$top - 0.5}] $width $top
    tgate::pin vss m1 0 0 $width 0.5

    select clear
    save tgate
}

if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    draw_tgate
    quit -noprompt
}
