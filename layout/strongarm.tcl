# Mirror-symmetric about the vertical axis but for the input pair, which is
# interdigitated A B A B so that the mirror maps it onto itself with inp and
# inn exchanged.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

namespace eval strongarm {
    variable axis 0
}

# Metal1 pad under a via, for vias that land on a gate bar
proc strongarm::via1pad {x y} {
    lib::rect m1 [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.105}]
    lib::cut $x $y
}

# the left-half shape and its mirror image about the vertical axis
proc strongarm::both {layer x1 y1 x2 y2} {
    variable axis
    lib::rect $layer $x1 $y1 $x2 $y2
    lib::rect $layer [expr {2 * $axis - $x2}] $y1 [expr {2 * $axis - $x1}] $y2
}

proc strongarm::both_via1 {x y} {
    variable axis
    lib::cut $x $y
    lib::cut [expr {2 * $axis - $x}] $y
}

proc strongarm::both_mos {type x y w l nf args} {
    variable axis
    lib::mos $type $x $y $w $l $nf {*}$args
    lib::mos $type [expr {2 * $axis - $x}] $y $w $l $nf {*}$args
}

proc draw_strongarm {} {
    # coordinates in um
    units microns
    cellname create strongarm
    load strongarm

    set width 7.8
    set x0 [expr {$width / 2}]
    set strongarm::axis $x0
    set ytail 2.04
    set ypair 5.01
    set yn3 [expr {$ypair + 2.75}]
    set n3top [expr {$yn3 + 1.0}]
    set pbot [expr {$n3top + 1.07}]
    set top [expr {$pbot + 2.37}]

    # tail: vss tail vss, clk contacts below it, away from the pair's gates;
    # the vss contacts reach the rail over the clk bar on Metal2
    lib::mos sg13_lv_nmos $x0 $ytail 2 0.13 2 topc 0 botc 1
    set yclk [expr {$ytail - 1.22}]
    lib::rect m1 0 [expr {$yclk - 0.08}] $width [expr {$yclk + 0.08}]
    foreach x [list [expr {$x0 - 0.51}] [expr {$x0 + 0.51}]] {
        lib::cut $x [expr {$ytail - 0.7}]
        lib::cut $x 0.25
        lib::rect m2 [expr {$x - 0.1}] 0.1 [expr {$x + 0.1}] [expr {$ytail - 0.55}]
    }
    lib::cut $x0 $ytail

    # input pair, one row of ten fingers: dummy, A A B B A A B B, dummy;
    # A (inp) drains xn at contacts 2 and 6, B (inn) drains xp at 4 and 8
    lib::mos sg13_lv_nmos $x0 $ypair 2 0.25 10 topc 0 botc 0
    for {set k 0} {$k <= 10} {incr k} {
        set c($k) [expr {$x0 + ($k - 5) * 0.63}]
    }
    for {set k 0} {$k <= 9} {incr k} {
        set f($k) [expr {$x0 + ($k - 4.5) * 0.63}]
    }
    set yinp [expr {$ypair + 1.22}]
    set yinn [expr {$ypair - 1.22}]
    foreach k {1 2 5 6 9} {
        lib::gatecont $f($k) $yinp 0.08
    }
    foreach k {0 3 4 7 8} {
        lib::gatecont $f($k) $yinn 0.08
    }
    lib::rect m1 0 [expr {$yinp - 0.08}] [expr {$f(6) + 0.13}] [expr {$yinp + 0.08}]
    lib::rect m1 [expr {$f(3) - 0.13}] [expr {$yinn - 0.08}] $width [expr {$yinn + 0.08}]

    # dummies: gate, source and drain all on tail, which LVS drops; a dummy
    # gate on any other net would be an extra device
    lib::rect m1 [expr {$c(0) - 0.13}] [expr {$yinn - 0.08}] [expr {$c(1) + 0.13}] [expr {$ypair - 0.9}]
    lib::rect m1 [expr {$c(9) - 0.13}] [expr {$ypair + 0.9}] [expr {$c(10) + 0.13}] [expr {$yinp + 0.08}]

    # tail, xn and xp bars across the pair
    set ybar_tail [expr {$ypair - 0.785}]
    set ybar_xn [expr {$ypair + 0.25}]
    set ybar_xp [expr {$ypair + 0.785}]
    foreach k {0 1 3 5 7 9 10} {
        lib::cut $c($k) $ybar_tail
    }
    lib::rect m2 [expr {$c(0) - 0.15}] [expr {$ybar_tail - 0.13}] [expr {$c(10) + 0.15}] [expr {$ybar_tail + 0.13}]
    lib::rect m2 [expr {$x0 - 0.1}] [expr {$ytail - 0.15}] [expr {$x0 + 0.1}] $ybar_tail
    lib::cut $c(2) $ybar_xn
    lib::cut $c(6) $ybar_xn
    lib::cut $c(4) $ybar_xp
    lib::cut $c(8) $ybar_xp
    set xside [expr {$x0 - 2.47}]
    lib::rect m2 [expr {$xside - 0.1}] [expr {$ybar_xn - 0.13}] [expr {$c(6) + 0.15}] [expr {$ybar_xn + 0.13}]
    lib::rect m2 [expr {$c(4) - 0.15}] [expr {$ybar_xp - 0.13}] [expr {2 * $x0 - $xside + 0.1}] [expr {$ybar_xp + 0.13}]

    # xn and xp risers to the reset devices, both from the xn bar's height so
    # that they couple alike; jogs across to the cross-coupled NMOS
    set yjog [expr {$ypair + 1.69}]
    set xinner [expr {$x0 - 0.26}]
    set ypm9 [expr {$pbot + 0.4}]
    lib::rect m2 [expr {$xside - 0.1}] [expr {$ybar_xn - 0.13}] [expr {$xside + 0.1}] [expr {$ypm9 + 0.15}]
    lib::rect m2 [expr {2 * $x0 - $xside - 0.1}] [expr {$ybar_xn - 0.13}] [expr {2 * $x0 - $xside + 0.1}] [expr {$ypm9 + 0.15}]
    strongarm::both m2 [expr {$xside - 0.1}] [expr {$yjog - 0.13}] [expr {$xinner + 0.1}] [expr {$yjog + 0.13}]
    strongarm::both m2 [expr {$xinner - 0.1}] [expr {$yjog - 0.13}] [expr {$xinner + 0.1}] [expr {$yn3 + 0.15}]
    strongarm::both_via1 $xinner $yn3

    # cross-coupled NMOS: outn outside, xn inside, gate contact on top
    set xg3 [expr {$x0 - 0.6}]
    set xout [expr {$x0 - 0.94}]
    strongarm::both_mos sg13_lv_nmos $xg3 $yn3 2 0.3 1 topc 1 botc 0
    strongarm::both_via1 $xout $yn3

    # PMOS: XM9 (xn) and XM7 (outn) reset devices, XM5 (outn) cross-coupled
    set ypm5 [expr {$pbot + 0.75}]
    set ypm7 [expr {$pbot + 0.5}]
    set xg5 [expr {$x0 - 0.685}]
    set xg7 [expr {$x0 - 1.705}]
    set xg9 [expr {$x0 - 2.725}]
    strongarm::both_mos sg13_lv_pmos $xg5 $ypm5 1.5 0.13 1 topc 0 botc 1
    strongarm::both_mos sg13_lv_pmos $xg7 $ypm7 1 0.13 1 topc 0 botc 1
    strongarm::both_mos sg13_lv_pmos $xg9 $ypm9 0.8 0.13 1 topc 0 botc 1
    strongarm::both_via1 $xside $ypm9
    strongarm::both_via1 $xout $ypm5
    strongarm::both m1 [expr {$xg7 + 0.125}] [expr {$pbot + 0.07}] [expr {$xout + 0.13}] [expr {$pbot + 0.45}]
    foreach x [list [expr {$xg9 - 0.255}] [expr {$xg7 - 0.255}] [expr {$xg5 + 0.255}]] {
        strongarm::both m1 [expr {$x - 0.13}] [expr {$pbot + 0.5}] [expr {$x + 0.13}] $top
    }

    # outn and outp, drain to drain on Metal2, each crossing to the other
    # side's gates at its own height
    strongarm::both m2 [expr {$xout - 0.1}] [expr {$yn3 - 0.15}] [expr {$xout + 0.1}] [expr {$ypm5 + 0.15}]
    set yg3 [expr {$n3top + 0.22}]
    set yg5 [expr {$pbot - 0.22}]
    strongarm::both m1 [expr {$x0 - 0.73}] [expr {$yg3 - 0.08}] [expr {$x0 - 0.25}] [expr {$yg5 + 0.08}]
    set youtp [expr {$n3top + 0.3}]
    set youtn [expr {$n3top + 0.77}]
    lib::cut [expr {$x0 - 0.4}] $youtp
    lib::rect m2 [expr {$x0 - 0.55}] [expr {$youtp - 0.13}] [expr {2 * $x0 - $xout + 0.1}] [expr {$youtp + 0.13}]
    lib::cut [expr {$x0 + 0.4}] $youtn
    lib::rect m2 [expr {$xout - 0.1}] [expr {$youtn - 0.13}] [expr {$x0 + 0.55}] [expr {$youtn + 0.13}]

    # clk: from under the tail device up both sides to the reset gates
    strongarm::both m1 0 [expr {$yg5 - 0.08}] [expr {$xg7 + 0.13}] [expr {$yg5 + 0.08}]
    strongarm::both m2 0.15 [expr {$yclk - 0.15}] 0.35 [expr {$yg5 + 0.15}]
    foreach y [list $yclk $yg5] {
        strongarm::via1pad 0.25 $y
        strongarm::via1pad [expr {$width - 0.25}] $y
    }

    # rails and taps
    lib::rect m1 0 0 $width 0.5
    lib::rect psd 0.3 0.05 [expr {$width - 0.3}] 0.35
    lib::rect psc 0.37 0.12 [expr {$width - 0.37}] 0.28
    lib::rect nwell 0 [expr {$n3top + 0.5}] $width $top
    lib::rect m1 0 [expr {$top - 0.5}] $width $top
    lib::rect nsd 0.4 [expr {$top - 0.54}] [expr {$width - 0.4}] [expr {$top - 0.24}]
    lib::rect nsc 0.47 [expr {$top - 0.47}] [expr {$width - 0.47}] [expr {$top - 0.31}]

    # ports
    lib::label_port inp m1 0 [expr {$yinp - 0.08}] 0.3 [expr {$yinp + 0.08}]
    lib::label_port inn m1 [expr {$width - 0.3}] [expr {$yinn - 0.08}] $width [expr {$yinn + 0.08}]
    lib::label_port clk m2 0.15 [expr {$yclk + 0.15}] 0.35 [expr {$ytail}]
    lib::label_port outp m2 [expr {2 * $x0 - $xout - 0.1}] [expr {$youtn + 0.13}] [expr {2 * $x0 - $xout + 0.1}] [expr {$ypm5 - 0.15}]
    lib::label_port outn m2 [expr {$xout - 0.1}] [expr {$youtn + 0.13}] [expr {$xout + 0.1}] [expr {$ypm5 - 0.15}]
    lib::label_port vdd m1 0 [expr {$top - 0.5}] $width $top
    lib::label_port vss m1 0 0 $width 0.5

    select clear
    save strongarm
}

if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    draw_strongarm
    quit -noprompt
}
