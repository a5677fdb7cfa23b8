# The switch is drawn b a b in two fingers; the dummy shares its last b contact.

namespace eval tgate_fb {}

proc tgate_fb::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# device from the kit's generator, diffusion centred at x y, without vias or
# labels, flattened into the block; the generator centres its bounding box, so
# a poly contact on one side only moves the diffusion by 0.095 um
proc tgate_fb::mos {type x y w l nf args} {
    set params [dict merge [sg13g2::${type}_defaults] \
        [list w $w l $l nf $nf doports 0 viasrc 0 viadrn 0 viagate 0] $args]
    set shift [expr {0.095 * ([dict get $params topc] - [dict get $params botc])}]
    cellname create tgate_fb_device
    magic::pushstack tgate_fb_device
    sg13g2::${type}_draw $params
    magic::popstack
    box values $x [expr {$y + $shift}] $x [expr {$y + $shift}]
    flatten -doinplace [getcell tgate_fb_device child 0 0]
    cellname delete tgate_fb_device
}

proc tgate_fb::via1 {x y} {
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc tgate_fb::pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc draw_tgate_fb {} {
    # coordinates in um
    units microns
    cellname create tgate_fb
    load tgate_fb

    set width 2.7
    set top 3.07
    set y 1.55
    set pitch 0.51
    set c0 0.585
    set c1 [expr {$c0 + $pitch}]
    set c2 [expr {$c0 + 2 * $pitch}]
    set c3 [expr {$c0 + 3 * $pitch}]

    # switch b a b, then the dummy on b b sharing the last contact
    tgate_fb::mos sg13_lv_pmos $c1 $y 1 0.13 2 topc 1 botc 0
    tgate_fb::mos sg13_lv_pmos [expr {($c2 + $c3) / 2}] $y 1 0.13 1 topc 0 botc 1

    # a to the left, b to the right, on Metal2 across the diffusion
    tgate_fb::via1 $c1 [expr {$y + 0.24}]
    tgate_fb::rect m2 0 [expr {$y + 0.11}] [expr {$c1 + 0.15}] [expr {$y + 0.37}]
    foreach x [list $c0 $c2 $c3] {
        tgate_fb::via1 $x [expr {$y - 0.24}]
    }
    tgate_fb::rect m2 [expr {$c0 - 0.15}] [expr {$y - 0.37}] $width [expr {$y - 0.11}]

    # gate bars: enb on top, en on the dummy below
    tgate_fb::rect m1 0 [expr {$y + 0.64}] [expr {$c1 + 0.385}] [expr {$y + 0.8}]
    tgate_fb::rect m1 0 [expr {$y - 0.8}] [expr {$c2 + 0.385}] [expr {$y - 0.64}]

    # rails and taps
    tgate_fb::rect m1 0 0 $width 0.5
    tgate_fb::rect psd 0.2 0.1 [expr {$width - 0.2}] 0.4
    tgate_fb::rect psc 0.27 0.17 [expr {$width - 0.27}] 0.33
    tgate_fb::rect nwell [expr {$c0 - 0.46}] [expr {$y - 0.81}] [expr {$c3 + 0.46}] $top
    tgate_fb::rect m1 0 [expr {$top - 0.5}] $width $top
    tgate_fb::rect nsd 0.4 [expr {$top - 0.54}] [expr {$width - 0.4}] [expr {$top - 0.24}]
    tgate_fb::rect nsc 0.47 [expr {$top - 0.47}] [expr {$width - 0.47}] [expr {$top - 0.31}]

    # ports
    tgate_fb::pin a m2 0 [expr {$y + 0.11}] 0.3 [expr {$y + 0.37}]
    tgate_fb::pin b m2 [expr {$width - 0.3}] [expr {$y - 0.37}] $width [expr {$y - 0.11}]
    tgate_fb::pin en m1 0 [expr {$y - 0.8}] 0.3 [expr {$y - 0.64}]
    tgate_fb::pin enb m1 0 [expr {$y + 0.64}] 0.3 [expr {$y + 0.8}]
    tgate_fb::pin vdd m1 0 [expr {$top - 0.5}] $width $top
    tgate_fb::pin vss m1 0 0 $width 0.5

    select clear
    save tgate_fb
}

if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    draw_tgate_fb
    quit -noprompt
}
