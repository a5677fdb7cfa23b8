# Four fingers on both devices, so that the a and b columns run straight from
# the NMOS to the PMOS.

source [file join [file dirname [file normalize [info script]]] lib.tcl]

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
    lib::mos sg13_lv_nmos $x0 $yn 1 0.13 4 topc 0 botc 1
    lib::mos sg13_lv_pmos $x0 $yp 2 0.13 4 topc 1 botc 0

    # source and drain columns: a on 0 2 4, b on 1 3
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {$x0 + ($k - 2) * $pitch}]
        lib::rect m1 [expr {$x - 0.13}] 1.12 [expr {$x + 0.13}] 4.63
        if {$k % 2 == 0} {
            lib::cut $x $yn
        } else {
            lib::cut $x $yp
        }
    }
    lib::rect m2 0 [expr {$yn - 0.13}] [expr {$x0 + 1.17}] [expr {$yn + 0.13}]
    lib::rect m2 [expr {$x0 - 0.66}] [expr {$yp - 0.13}] $width [expr {$yp + 0.13}]

    # gate bars
    lib::rect m1 0 0.75 [expr {$x0 + 0.895}] 0.91
    lib::rect m1 0 4.84 [expr {$x0 + 0.895}] 5.0

    # rails and taps
    lib::rect m1 0 0 $width 0.5
    lib::rect psd 0.2 0.1 [expr {$width - 0.2}] 0.4
    lib::rect psc 0.27 0.17 [expr {$width - 0.27}] 0.33
    lib::rect nwell [expr {$x0 - 1.48}] 2.39 [expr {$x0 + 1.48}] $top
    lib::rect m1 0 [expr {$top - 0.5}] $width $top
    lib::rect nsd 0.4 [expr {$top - 0.54}] [expr {$width - 0.4}] [expr {$top - 0.24}]
    lib::rect nsc 0.47 [expr {$top - 0.47}] [expr {$width - 0.47}] [expr {$top - 0.31}]

    # ports
    lib::label_port a m2 0 [expr {$yn - 0.13}] 0.3 [expr {$yn + 0.13}]
    lib::label_port b m2 [expr {$width - 0.3}] [expr {$yp - 0.13}] $width [expr {$yp + 0.13}]
    lib::label_port en m1 0 0.75 0.3 0.91
    lib::label_port enb m1 0 4.84 0.3 5.0
    lib::label_port vdd m1 0 [expr {$top - 0.5}] $width $top
    lib::label_port vss m1 0 0 $width 0.5

    select clear
    save tgate
}

if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    draw_tgate
    quit -noprompt
}
