# The switch is drawn b a b in two fingers; the dummy shares its last b contact.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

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
    lib::mos sg13_lv_pmos $c1 $y 1 0.13 2 topc 1 botc 0
    lib::mos sg13_lv_pmos [expr {($c2 + $c3) / 2}] $y 1 0.13 1 topc 0 botc 1

    # a to the left, b to the right, on Metal2 across the diffusion
    lib::cut $c1 [expr {$y + 0.24}]
    lib::rect m2 0 [expr {$y + 0.11}] [expr {$c1 + 0.15}] [expr {$y + 0.37}]
    foreach x [list $c0 $c2 $c3] {
        lib::cut $x [expr {$y - 0.24}]
    }
    lib::rect m2 [expr {$c0 - 0.15}] [expr {$y - 0.37}] $width [expr {$y - 0.11}]

    # gate bars: enb on top, en on the dummy below
    lib::rect m1 0 [expr {$y + 0.64}] [expr {$c1 + 0.385}] [expr {$y + 0.8}]
    lib::rect m1 0 [expr {$y - 0.8}] [expr {$c2 + 0.385}] [expr {$y - 0.64}]

    # rails and taps
    lib::rect m1 0 0 $width 0.5
    lib::rect psd 0.2 0.1 [expr {$width - 0.2}] 0.4
    lib::rect psc 0.27 0.17 [expr {$width - 0.27}] 0.33
    lib::rect nwell [expr {$c0 - 0.46}] [expr {$y - 0.81}] [expr {$c3 + 0.46}] $top
    lib::rect m1 0 [expr {$top - 0.5}] $width $top
    lib::rect nsd 0.4 [expr {$top - 0.54}] [expr {$width - 0.4}] [expr {$top - 0.24}]
    lib::rect nsc 0.47 [expr {$top - 0.47}] [expr {$width - 0.47}] [expr {$top - 0.31}]

    # ports
    lib::label_port a m2 0 [expr {$y + 0.11}] 0.3 [expr {$y + 0.37}]
    lib::label_port b m2 [expr {$width - 0.3}] [expr {$y - 0.37}] $width [expr {$y - 0.11}]
    lib::label_port en m1 0 [expr {$y - 0.8}] 0.3 [expr {$y - 0.64}]
    lib::label_port enb m1 0 [expr {$y + 0.64}] 0.3 [expr {$y + 0.8}]
    lib::label_port vdd m1 0 [expr {$top - 0.5}] $width $top
    lib::label_port vss m1 0 0 $width 0.5

    select clear
    save tgate_fb
}

if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    draw_tgate_fb
    quit -noprompt
}
