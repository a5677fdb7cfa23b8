# preamp: layout of the slice's preamplifier, mirror-symmetric for outp and
# outn. Shapes are drawn about the symmetry axis; the cell's origin is its
# lower left corner.

namespace eval preamp {
    variable axis 21.3
}

proc preamp::rect {layer x1 y1 x2 y2} {
    variable axis
    box values [expr {$x1 + $axis}]um ${y1}um [expr {$x2 + $axis}]um ${y2}um
    paint $layer
}

proc preamp::pin {name layer x1 y1 x2 y2} {
    variable axis
    box values [expr {$x1 + $axis}]um ${y1}um [expr {$x2 + $axis}]um ${y2}um
    label $name c $layer
    select area label
    port make
    select clear
}

# Via1 with both landings
proc preamp::via {x y} {
    preamp::rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    preamp::rect m1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    preamp::rect m2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

# via stack from Metal1 up, 2 x 2 cuts
proc preamp::stack {x y top} {
    for {set level 1} {$level < $top} {incr level} {
        preamp::rect via$level [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
        foreach metal [list m$level m[expr {$level + 1}]] {
            preamp::rect $metal [expr {$x - 0.36}] [expr {$y - 0.36}] [expr {$x + 0.36}] [expr {$y + 0.36}]
        }
    }
}

# generated device centred on x y
proc preamp::device {type x y args} {
    variable axis
    set parameters [magic::gencell_defaults $type sg13g2 [dict create {*}$args doports 0]]
    set parameters [sg13g2::${type}_check $parameters]
    set name ${type}_[magic::get_gencell_hash $parameters]
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        sg13g2::${type}_draw $parameters
        property library sg13g2
        property gencell $type
        property parameters $parameters
        popstack
    }
    box values [expr {$x + $axis}]um ${y}um [expr {$x + $axis}]um ${y}um
    getcell $name child 0 0
}

# PCell resistor bar along x
proc preamp::resistor {cell x y} {
    variable axis
    box values [expr {$x + $axis}]um ${y}um [expr {$x + $axis}]um ${y}um
    getcell $cell 90 child 0 0
}

# contact strip stretched in y
proc preamp::strip {x y1 y2} {
    preamp::rect m1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc draw_preamp {} {
    # units: microns
    set half $preamp::axis
    set gds [file normalize resistors.gds]
    if {[lsearch [cellname list allcells] preamp_load] < 0} {
        gds readonly true
        gds read $gds
    }
    load preamp -silent
    units microns

    # row heights, bottom up
    set tail_row 1.3
    set lower 4.3
    set upper [expr {$lower + 4.6}]
    set run [expr {$upper + 3.85}]
    set bias_bar [expr {$run + 1.0}]
    set outp_bar [expr {$bias_bar + 1.25}]
    set outn_bar [expr {$outp_bar + 1.3}]
    set bleed [expr {$outn_bar + 1.0}]
    set rail [expr {$bleed + 2.5}]
    set top [expr {$bleed + 3.91}]

    # vss and vdd rails over their taps
    preamp::rect m1 -$half 0 $half 0.8
    preamp::rect psd -21.1 0.15 21.1 0.65
    preamp::rect psc -20.95 0.32 20.95 0.48
    preamp::rect nwell -20.98 [expr {$bleed - 0.5}] 20.98 $top
    preamp::rect m1 -$half $rail $half [expr {$rail + 1.2}]
    preamp::rect nsd -20.6 [expr {$rail + 0.1}] 20.6 [expr {$rail + 1.1}]
    preamp::rect nsc -20.45 [expr {$rail + 0.52}] 20.45 [expr {$rail + 0.68}]

    # tail M3, drains up to the tail bar
    set low_bar [expr {$tail_row + 2.58}]
    set low_bar_top [expr {$low_bar + 0.3}]
    preamp::device sg13_lv_nmos 0 [expr {$tail_row + 1.095}] w 2 l 0.5 nf 8 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    for {set k 0} {$k <= 8} {incr k} {
        set x [expr {($k - 4) * 0.88}]
        if {$k % 2 == 0} {
            preamp::strip $x 0.8 [expr {$tail_row + 0.07}]
        } else {
            preamp::via $x [expr {$tail_row + 1.0}]
            preamp::rect m2 [expr {$x - 0.15}] [expr {$tail_row + 0.85}] [expr {$x + 0.15}] $low_bar_top
            preamp::via $x [expr {$low_bar + 0.15}]
        }
    }

    # g3 from M3 to R3 and C1
    set g3 [expr {$tail_row + 2.14}]
    preamp::rect m1 -3.31 $g3 18.43 [expr {$g3 + 0.26}]
    preamp::rect m1 18.13 $g3 18.43 [expr {$bias_bar - 0.02}]

    # bias diode M4 and ib
    preamp::device sg13_lv_nmos -6.0 [expr {$tail_row + 0.595}] w 1 l 0.5 nf 1 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0
    set ib [expr {$tail_row + 1.4}]
    preamp::strip -6.44 0.8 [expr {$tail_row + 0.07}]
    preamp::strip -5.56 [expr {$tail_row + 0.93}] [expr {$tail_row + 1.14}]
    preamp::rect m1 -6.23 [expr {$tail_row + 1.14}] -5.43 [expr {$ib + 0.3}]
    preamp::rect m1 -$half $ib -5.43 [expr {$ib + 0.3}]
    preamp::rect m1 -18.43 $ib -18.13 [expr {$bias_bar - 0.02}]

    # input pair quad with end dummies
    foreach x {-0.68 0.68} {
        preamp::device sg13_lv_nmos $x [expr {$lower + 1.595}] w 3 l 0.3 nf 2 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0
        preamp::device sg13_lv_nmos $x [expr {$upper + 1.405}] w 3 l 0.3 nf 2 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0
    }
    foreach x {-1.7 1.7} {
        preamp::device sg13_lv_nmos $x [expr {$lower + 1.5}] w 3 l 0.3 nf 1 topc 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0
        preamp::device sg13_lv_nmos $x [expr {$upper + 1.5}] w 3 l 0.3 nf 1 topc 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0
    }

    # pair gate pads
    set lower_pads [expr {$lower + 3.14}]
    set upper_pads [expr {$upper - 0.30}]
    foreach x1 {-1.15 0.21} {
        preamp::rect m1 $x1 $lower_pads [expr {$x1 + 0.94}] [expr {$lower_pads + 0.16}]
        preamp::rect m1 $x1 $upper_pads [expr {$x1 + 0.94}] [expr {$upper_pads + 0.16}]
    }

    # gate crossover and input exits
    set cross [expr {$lower + 3.62}]
    preamp::rect m1 -0.83 [expr {$upper_pads - 0.14}] -0.53 [expr {$upper_pads + 0.16}]
    preamp::rect m1 0.53 $lower_pads 0.83 [expr {$lower_pads + 0.3}]
    preamp::via -0.68 [expr {$upper_pads + 0.01}]
    preamp::via 0.68 [expr {$lower_pads + 0.15}]
    preamp::rect m2 -0.83 [expr {$cross + 0.03}] -0.53 [expr {$upper_pads + 0.16}]
    preamp::rect m2 -0.83 [expr {$cross + 0.03}] 0.83 [expr {$cross + 0.33}]
    preamp::rect m2 0.53 $lower_pads 0.83 [expr {$cross + 0.33}]
    preamp::rect m1 0.53 $cross 0.83 [expr {$upper_pads + 0.16}]
    preamp::rect m1 -0.83 $cross 0.83 [expr {$cross + 0.36}]
    preamp::rect m1 -0.83 $lower_pads -0.53 [expr {$cross + 0.36}]
    foreach side {1 -1} {
        set x1 [expr {$side * 1.15}]
        set x2 [expr {$side * 4.70}]
        preamp::rect m1 [expr {min($x1, $x2)}] $lower_pads [expr {max($x1, $x2)}] [expr {$lower_pads + 0.3}]
        preamp::via [expr {$side * 4.5}] [expr {$lower_pads + 0.15}]
        preamp::rect m2 [expr {$side * 4.5 - 0.15}] 0 [expr {$side * 4.5 + 0.15}] [expr {$lower_pads + 0.3}]
    }

    # pair drains
    foreach side {1 -1} {
        preamp::via [expr {$side * 0.68}] [expr {$lower + 1.5}]
        preamp::rect m2 [expr {min($side * 0.53, $side * 2.95)}] [expr {$lower + 1.25}] \
            [expr {max($side * 0.53, $side * 2.95)}] [expr {$lower + 1.75}]
        preamp::rect m2 [expr {$side * 2.8 - 0.15}] [expr {$lower + 1.25}] \
            [expr {$side * 2.8 + 0.15}] [expr {$run + 0.4}]
    }
    preamp::via -0.68 [expr {$upper + 0.8}]
    preamp::rect m2 -0.83 [expr {$upper + 0.55}] 2.95 [expr {$upper + 1.05}]
    preamp::via 0.68 [expr {$upper + 2.2}]
    preamp::rect m2 -2.95 [expr {$upper + 1.95}] 0.83 [expr {$upper + 2.45}]

    # tail bars around the pair
    set high_bar [expr {$upper + 3.11}]
    set high_bar_top [expr {$high_bar + 0.3}]
    foreach x {-2.04 -1.36 0 1.36 2.04} {
        preamp::strip $x $low_bar [expr {$lower + 0.07}]
        preamp::strip $x [expr {$upper + 2.93}] $high_bar_top
    }
    preamp::rect m1 -3.75 $low_bar 3.75 $low_bar_top
    preamp::rect m1 -3.75 $high_bar 6.96 $high_bar_top
    foreach x {-3.6 3.6} {
        preamp::via $x [expr {$low_bar + 0.15}]
        preamp::via $x [expr {$high_bar + 0.15}]
        preamp::rect m2 [expr {$x - 0.15}] $low_bar [expr {$x + 0.15}] $high_bar_top
    }

    # Tie the dummies' gates to the tail as well: netgen keeps a dummy whose
    # gate is on another net than its source and drain.
    foreach x {-1.7 1.7} {
        preamp::rect poly [expr {$x - 0.15}] [expr {$lower + 2.9}] [expr {$x + 0.15}] [expr {$upper + 0.1}]
        preamp::rect poly [expr {$x - 0.15}] $low_bar [expr {$x + 0.15}] [expr {$lower - 0.1}]
        preamp::rect pc [expr {$x - 0.08}] [expr {$low_bar + 0.07}] [expr {$x + 0.08}] [expr {$low_bar_top - 0.07}]
    }

    # C1: tail plate and g3 island
    # Its two via stacks are the block's only Metal3 and Metal4.
    set tail_stack [expr {$high_bar + 0.15}]
    preamp::device cap_cmim 11.7 [expr {$tail_stack + 0.36 - 4.7}] w 8.2 l 8.2
    preamp::rect m5 6.24 [expr {$tail_stack - 0.36}] 7.0 [expr {$tail_stack + 0.36}]
    preamp::stack 6.6 $tail_stack 5
    set g3_centre [expr {$g3 + 0.13}]
    preamp::rect m6 14.0 [expr {$g3_centre - 0.82}] 18.64 [expr {$g3_centre + 2.83}]
    preamp::rect m5 17.0 [expr {$g3_centre - 0.82}] 18.64 [expr {$g3_centre + 0.82}]
    preamp::rect via5 17.51 [expr {$g3_centre - 0.31}] 18.13 [expr {$g3_centre + 0.31}]
    preamp::stack 17.82 $g3_centre 5

    # R3 ib to g3, R2 outp to vdd, R1 vdd to outn
    preamp::resistor preamp_bias -18.0 $bias_bar
    preamp::resistor preamp_load -19.4 $outp_bar
    preamp::resistor preamp_load -20.0 $outn_bar

    # bleed row centred on M5, end contacts of the 13-finger cells at 0.95
    # and 12.39; the rest of the old 2u/1u row's length is left empty
    set pitch 0.88
    set end 12.39
    foreach x {-6.67 6.67} {
        preamp::device sg13_lv_pmos $x [expr {$bleed + 0.405}] w 1 l 0.5 nf 13 topc 0 botc 1 \
            viasrc 0 viadrn 0 viagate 0
    }
    preamp::device sg13_lv_pmos 0 [expr {$bleed + 0.405}] w 1 l 0.5 nf 1 topc 0 botc 1 \
        viasrc 0 viadrn 0 viagate 0
    foreach x {-12.83 12.83} {
        preamp::device sg13_lv_pmos $x [expr {$bleed + 0.595}] w 1 l 0.5 nf 1 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0
    }

    # bleed drains: A is M6, B is M7; the right half mirrors the left with
    # A and B exchanged. Drains on B rise above the 1 um fingers to their track.
    set track_a [expr {$bleed + 0.25}]
    set shield [expr {$bleed + 1.0}]
    set track_b [expr {$bleed + 1.75}]
    set drain_top [expr {$bleed + 0.93}]
    foreach {k device} {1 B 3 A 5 B 7 A 9 A 11 B 13 A} {
        foreach side {-1 1} {
            set x [expr {$side * ($end - $k * $pitch)}]
            set net $device
            if {$side > 0} {set net [expr {$device eq "A" ? "B" : "A"}]}
            if {$net eq "A"} {
                preamp::via $x $track_a
            } else {
                preamp::strip $x $drain_top $track_b
                preamp::via $x $track_b
            }
        }
    }
    preamp::rect m2 -15.15 [expr {$track_a - 0.15}] 17.91 [expr {$track_a + 0.15}]
    preamp::rect m2 -17.91 [expr {$track_b - 0.15}] 15.15 [expr {$track_b + 0.15}]

    # vdd shield between the drain tracks
    preamp::rect m2 -16.6 [expr {$shield - 0.15}] 16.6 [expr {$shield + 0.15}]
    for {set k 2} {$k <= 12} {incr k 2} {
        foreach side {-1 1} {
            preamp::via [expr {$side * ($end - $k * $pitch)}] $shield
        }
    }
    preamp::via -0.44 $shield

    # sources and dummies to vdd
    for {set k 0} {$k <= 12} {incr k 2} {
        foreach side {-1 1} {
            preamp::strip [expr {$side * ($end - $k * $pitch)}] $drain_top $rail
        }
    }
    preamp::strip -0.44 $drain_top $rail
    preamp::rect m1 -13.40 $drain_top -12.26 $rail
    preamp::rect m1 12.26 $drain_top 13.40 $rail

    # ibl gate bar
    preamp::rect m1 -$half [expr {$bleed - 0.44}] 18.93 [expr {$bleed - 0.14}]
    preamp::strip 0.44 [expr {$bleed - 0.14}] [expr {$bleed + 0.07}]

    # load ends and output runs
    set outn_end [expr {$outn_bar - 0.25}]
    set outp_end [expr {$outp_bar - 0.25}]
    preamp::rect m2 2.65 $run $half [expr {$run + 0.4}]
    preamp::rect m2 17.61 $run 17.91 [expr {$track_a + 0.15}]
    preamp::rect m2 17.61 [expr {$outn_end - 0.15}] 20.43 [expr {$outn_end + 0.15}]
    preamp::via 20.28 $outn_end
    preamp::rect m2 -$half $run -2.65 [expr {$run + 0.4}]
    preamp::rect m2 -17.91 $run -17.61 [expr {$track_b + 0.15}]
    preamp::rect m2 -19.83 [expr {$outp_end - 0.15}] -17.61 [expr {$outp_end + 0.15}]
    preamp::via -19.68 $outp_end
    preamp::rect m1 20.73 [expr {$outp_bar - 0.48}] 21.03 $rail
    preamp::via -20.28 $outn_end
    preamp::rect m2 -20.43 [expr {$outn_end - 0.15}] -20.13 [expr {$rail + 0.75}]
    preamp::via -20.28 [expr {$rail + 0.6}]

    # ports in the schematic's order
    preamp::pin inp m2 4.35 0 4.65 0.5
    preamp::pin inn m2 -4.65 0 -4.35 0.5
    preamp::pin outp m2 -$half $run [expr {0.5 - $half}] [expr {$run + 0.4}]
    preamp::pin outn m2 [expr {$half - 0.5}] $run $half [expr {$run + 0.4}]
    preamp::pin ib m1 -$half $ib [expr {0.5 - $half}] [expr {$ib + 0.3}]
    preamp::pin ibl m1 -$half [expr {$bleed - 0.44}] [expr {0.5 - $half}] [expr {$bleed - 0.14}]
    preamp::pin vdd m1 -$half $rail $half [expr {$rail + 1.2}]
    preamp::pin vss m1 -$half 0 $half 0.8

    writeall force preamp {*}[cellname list children preamp]
}

# run alone, from build/layout: magic -dnull -noconsole -rcfile ... preamp.tcl
if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    draw_preamp
    quit -noprompt
}
