# 21.64 um tall, the ladder pitch, so that slices stack tap to tap into the
# converter's column. Horizontal wiring mostly on Metal3, vertical on Metal4;
# Metal5 and TopMetal1 belong to the MIMs. C+ and C- sit over the
# preamplifier's input pair and the feedback switches beside its input pins,
# so that inp and inn have no wiring of their own outside the preamplifier.

set layout_dir [file dirname [file normalize [info script]]]
source [file join $layout_dir lib.tcl]
foreach block {tgate tgate_fb ladder_seg preamp strongarm srlatch} {
    source [file join $layout_dir $block.tcl]
}

proc draw_slice {} {
    foreach block {tgate tgate_fb ladder_seg preamp strongarm srlatch} {
        draw_$block
    }

    # coordinates in um
    cellname create slice
    load slice
    units microns

    set top 21.64
    set x_preamp 21.6
    set axis [expr {$x_preamp + 21.3}]
    set x_fn [expr {$axis - 8.0}]
    set x_fp [expr {$axis + 5.3}]
    set y_fb 6.3
    set x_arm [expr {$x_preamp + 47.0}]
    set x_latch [expr {$x_arm + 10.8}]
    set width [expr {$x_latch + 4.8}]

    # vertical lines through the column
    set line(az) 8.4
    set line(az_b) 9.3
    set line(cmp) 12.2
    set line(vdd_left) 13.1
    set line(cmp_b) 14.0
    set line(vgate) 17.2
    set line(vin) 18.1
    set line(aze) [expr {$x_preamp - 2.2}]
    set line(aze_b) [expr {$x_preamp - 1.5}]
    set line(lat) [expr {$x_arm + 3.9}]
    set line(vdd_arm) [expr {$x_arm + 6.0}]
    set line(vss_arm) [expr {$x_arm + 4.95}]
    set line(vdd_latch) [expr {$x_latch + 1.7}]
    foreach name [array names line] {
        lib::rect m4 [expr {$line($name) - 0.15}] 0 [expr {$line($name) + 0.15}] $top
    }

    # supply rails along the edges, kept 0.29 um inside the top edge so that
    # the next slice's vss rail clears this one's vdd rail
    lib::rect m1 0 0 $width 0.5
    lib::rect m1 0 20.85 $width 21.35
    foreach name {vdd_left vdd_arm vdd_latch} {
        lib::stack $line($name) 21.1 1 4
    }
    lib::stack $line(vss_arm) 0.25 1 4

    # blocks; the feedback switches sit in the preamplifier's empty lower half,
    # each beside its input pin and below its output run
    lib::place ladder_seg Xseg 0 0
    # tap switches: each is two tgates, one in the lower row and one above it,
    # flipped, so that the two rows share the n-well and their vdd rails
    # overlap; a column holds one switch, so each plate's halves lie one over
    # the other
    set x_tap(Xtna) 7.6
    set x_tap(Xtnc) 11.6
    set x_tap(Xtp) 15.6
    set tgate_top 5.75
    # the upper row's vdd rail overlaps the lower row's, 0.23 um up, where its
    # n-tap clears the lower row's by the Activ space (one tap with both rows'
    # contact rows would break the contact space)
    set y_row2 [expr {$tgate_top - 0.5 + 0.23}]
    foreach switch {Xtna Xtnc Xtp} {
        lib::place tgate $switch $x_tap($switch) 0
        lib::place_flipped tgate ${switch}2 $x_tap($switch) $y_row2 $tgate_top
    }
    # the upper row's rows of the cell, as the cell's own (en 0.83, a 1.55,
    # b 3.7, enb 4.92, vss rail 0 to 0.5) seen flipped
    set row2_top [expr {$y_row2 + $tgate_top}]
    foreach {name y} {en 0.83 a 1.55 b 3.7 enb 4.92 vss 0.25} {
        set y2($name) [expr {$row2_top - $y}]
    }
    lib::place tgate_fb Xfn $x_fn $y_fb
    lib::place tgate_fb Xfp $x_fp $y_fb 2.7
    lib::place preamp Xpa $x_preamp 0
    lib::place strongarm Xsa $x_arm 0 7.8
    lib::place srlatch Xsr $x_latch 0

    # input capacitors over the preamplifier's left half, C- left of C+, top
    # plates led down on TopMetal1 to islands below the plates, straight over
    # the input pins
    set y_cap 2.5
    set x_cap(XCn) [expr {$axis - 16.7}]
    set x_cap(XCp) [expr {$axis - 5.2}]
    foreach cap {XCn XCp} {
        box values $x_cap($cap) $y_cap $x_cap($cap) $y_cap
        magic::gencell sg13g2::cap_cmim $cap w 8.2 l 8.2 doports 0
    }
    set y_in 1.85
    set x_inp_pin [expr {$axis + 4.5}]
    set x_inn_pin [expr {$axis - 4.5}]
    # C-'s island sits 2.4 um left of the inn pin, where its TopMetal1 clears
    # C+'s; each lead reaches 1.64 um into its plate's TopMetal1 (TM1.a)
    set x_island(XCp) $x_inp_pin
    set x_island(XCn) [expr {$x_inn_pin - 2.4}]
    foreach cap {XCn XCp} {
        set x $x_island($cap)
        lib::square m5 $x $y_in 0.82
        lib::square via5 $x $y_in 0.62
        lib::wide_stack $x $y_in 3 5
        set plate_edge [expr {$x_cap($cap) + 8.6}]
        lib::rect m6 [expr {$plate_edge - 1.64}] [expr {$y_in - 0.82}] [expr {$x + 0.82}] [expr {$y_cap + 0.8}]
    }

    # inp and inn: input pin, feedback switch beside it, top plate island
    # below the plate
    lib::stack $x_inn_pin $y_in 2 3
    lib::stack $x_inp_pin $y_in 2 3
    lib::rect m3 $x_island(XCn) [expr {$y_in - 0.15}] $x_inn_pin [expr {$y_in + 0.15}]
    set y_b [expr {$y_fb + 1.18}]
    lib::rect m2 [expr {$x_fn + 2.6}] $y_b [expr {$x_inn_pin + 0.15}] [expr {$y_b + 0.26}]
    lib::rect m2 [expr {$x_inp_pin - 0.15}] $y_b [expr {$x_fp + 0.1}] [expr {$y_b + 0.26}]

    # C+'s dummy of C-'s az switches: half a tgate beside C+'s switch in the
    # lower row, its gates picked up on its right
    set x_dum [expr {$x_tap(Xtp) + 4.0}]
    set x_dum_pick [expr {$x_dum + 1.1}]
    set x_dum_right [expr {$x_dum + 1.2}]

    # tap switch gates: each row's en on Metal3 rows to the az and cmp lines;
    # the lower row's enb on Metal3 rows to the az_b and cmp_b lines, the
    # upper row's joined to it on Metal2 past the shared vdd rail
    foreach switch {Xtna Xtnc Xtp} {
        set x [expr {$x_tap($switch) - 0.45}]
        foreach y [list 0.83 4.92 $y2(en) $y2(enb)] {
            lib::rect m1 [expr {$x - 0.1}] [expr {$y - 0.08}] $x_tap($switch) [expr {$y + 0.08}]
            lib::via1 $x $y
        }
        foreach y [list 0.83 4.92 $y2(en)] {
            lib::stack $x $y 2 3
        }
        lib::square m2 $x $y2(enb) 0.4
        lib::rect m2 [expr {$x - 0.15}] 4.92 [expr {$x + 0.15}] $y2(enb)
    }
    foreach y [list 0.83 $y2(en)] {
        lib::rect m3 [expr {$x_tap(Xtna) - 0.65}] [expr {$y - 0.2}] [expr {$line(az) + 0.2}] [expr {$y + 0.2}]
        lib::rect m3 [expr {$x_tap(Xtnc) - 0.65}] [expr {$y - 0.2}] [expr {$x_tap(Xtp) - 0.25}] [expr {$y + 0.2}]
        lib::stack $line(az) $y 3 4
        lib::stack $line(cmp) $y 3 4
    }
    lib::rect m3 [expr {$x_tap(Xtna) - 0.65}] 4.72 [expr {$line(az_b) + 0.2}] 5.12
    lib::rect m3 [expr {$x_tap(Xtnc) - 0.65}] 4.72 [expr {$x_tap(Xtp) - 0.25}] 5.12
    lib::stack $line(az_b) 4.92 3 4
    lib::stack $line(cmp_b) 4.92 3 4

    # switch supplies: the shared vdd rails joined, on to the dummy, and taken
    # to the vdd line below the upper row's enb bar; the upper row's vss rails
    # joined and taken down to the vss rail on a Metal4 riser left of the
    # switches, clear of the ladder's resistor
    lib::rect m1 $x_tap(Xtna) 5.25 $x_dum_right 5.75
    lib::stack $line(vdd_left) 5.55 1 4
    set x_vss2 6.4
    lib::rect m1 [expr {$x_vss2 - 0.2}] [expr {$y2(vss) - 0.25}] [expr {$x_tap(Xtp) + 3.2}] [expr {$y2(vss) + 0.25}]
    lib::stack $x_vss2 $y2(vss) 1 4
    lib::rect m4 [expr {$x_vss2 - 0.15}] 0.25 [expr {$x_vss2 + 0.15}] $y2(vss)
    lib::stack $x_vss2 0.25 1 4

    # tap: from the ladder's hi bar to the lower row's switches, and from each
    # of those to the one above it on Metal2 along the cells' right edges
    lib::rect m3 5.7 3.5 [expr {$x_tap(Xtp) + 3.3}] 4.05
    lib::stack 5.9 3.88 2 3
    foreach switch {Xtna Xtnc Xtp} {
        set x [expr {$x_tap($switch) + 2.9}]
        lib::stack $x 3.7 2 3
        lib::rect m2 [expr {$x - 0.15}] 3.7 [expr {$x + 0.15}] $y2(b)
    }

    # VIN switches and their dummies in one row above the xn row, mirrored
    # about the midpoint of the xn and xp leads: the NMOS outside with their
    # inner columns on the leads, the PMOS inside in one n-well, the dummies
    # on the xn side
    set x_lead(xn) 10.8
    set x_lead(xp) [expr {$x_tap(Xtp) + 0.3}]
    set x_pair [expr {($x_lead(xn) + $x_lead(xp)) / 2.0}]
    set x_nd [expr {$x_lead(xn) - 0.255}]
    set x_ns [expr {$x_lead(xp) + 0.255}]
    set x_pd [expr {$x_pair - 1.0}]
    set x_ps [expr {$x_pair + 1.0}]
    set y_row 12.0
    lib::mos sg13_lv_nmos $x_ns [expr {$y_row + 2.0}] 4 0.13 1 topc 1 botc 0
    lib::mos sg13_lv_nmos $x_nd [expr {$y_row + 2.0}] 4 0.13 1 topc 1 botc 0
    lib::mos sg13_lv_pmos $x_ps [expr {$y_row + 2.5}] 5 0.13 2 topc 1 botc 0
    lib::mos sg13_lv_pmos $x_pd [expr {$y_row + 2.5}] 5 0.13 1 topc 1 botc 0

    # n-well tied to the vdd rail through an ntap under it
    set well_left [expr {$x_pd - 0.715}]
    set well_right [expr {$x_ps + 0.97}]
    lib::rect nwell $well_left [expr {$y_row - 0.31}] $well_right 21.39
    lib::rect nsd [expr {$well_left + 0.25}] 20.85 [expr {$well_right - 0.25}] 21.15
    lib::rect nsc [expr {$well_left + 0.32}] 20.92 [expr {$well_right - 0.32}] 21.08

    # gates up to a vgate row and an az_b row on Metal3 above the devices
    set y_vgate [expr {$y_row + 6.0}]
    set y_az_b [expr {$y_row + 6.8}]
    lib::rect m1 [expr {$x_ps - 0.385}] [expr {$y_row + 5.14}] [expr {$x_ps + 0.385}] [expr {$y_row + 5.3}]
    foreach {x y_pad y_line} [list $x_nd 4 $y_vgate $x_ns 4 $y_vgate $x_pd 5 $y_az_b $x_ps 5 $y_az_b] {
        lib::rect m1 [expr {$x - 0.13}] [expr {$y_row + $y_pad + 0.14}] [expr {$x + 0.13}] $y_line
        lib::stack $x $y_line 1 3
    }
    lib::rect m3 [expr {$x_nd - 0.2}] [expr {$y_vgate - 0.15}] [expr {$line(vgate) + 0.2}] [expr {$y_vgate + 0.15}]
    lib::stack $line(vgate) $y_vgate 3 4
    lib::rect m3 [expr {$line(az_b) - 0.2}] [expr {$y_az_b - 0.15}] [expr {$x_ps + 0.2}] [expr {$y_az_b + 0.15}]
    lib::stack $line(az_b) $y_az_b 3 4

    # drains along the bottom on Metal2 to the leads
    set y_drain [expr {$y_row + 0.35}]
    foreach x [list [expr {$x_nd - 0.255}] $x_lead(xn) [expr {$x_pd - 0.255}] [expr {$x_pd + 0.255}] $x_ps $x_lead(xp)] {
        lib::cut $x $y_drain
    }
    lib::rect m2 [expr {$x_nd - 0.405}] [expr {$y_drain - 0.15}] [expr {$x_pd + 0.405}] [expr {$y_drain + 0.15}]
    lib::rect m2 [expr {$x_ps - 0.15}] [expr {$y_drain - 0.15}] [expr {$x_lead(xp) + 0.15}] [expr {$y_drain + 0.15}]

    # vin: the switches' sources on a Metal3 row to the vin line
    set y_source [expr {$y_row + 1.1}]
    foreach x [list [expr {$x_ps - 0.51}] [expr {$x_ps + 0.51}] [expr {$x_ns + 0.255}]] {
        lib::stack $x $y_source 1 3 0
    }
    lib::rect m3 [expr {$x_ps - 0.71}] [expr {$y_source - 0.15}] [expr {$line(vin) + 0.2}] [expr {$y_source + 0.15}]
    lib::stack $line(vin) $y_source 3 4

    # bottom plates: each taken down through a via stack at its own plate and
    # out to the left on Metal3; xp passes below Xfn so that it does not cross
    # outp's riser; xn's run lies between the upper tap row and the VIN row,
    # 0.85 um clear of that row's cmp bar (0.48 um gave xn 0.14 fF more on cmp)
    set y_xn [expr {$row2_top + 0.37}]
    set y_xp 5.2
    set x_plate(XCn) [expr {$x_cap(XCn) + 0.5}]
    set x_plate(XCp) [expr {$x_cap(XCp) - 0.1}]
    lib::wide_stack $x_plate(XCn) $y_xn 3 5
    lib::wide_stack $x_plate(XCp) $y_xp 3 5

    # xn: tap switches, dummies, C- bottom plate. In each tap row the a bars
    # of the two C- switches are joined on Metal2, and xn rises on Metal2
    # through C-'s cmp switches as xp does through C+'s (the same column of
    # the cell) to the VIN row's drain bar. A Metal4 riser between the az_b
    # and cmp lines, with Metal3 bars beside the en rows, gave xn 0.5
    # to 0.75 fF more of each of az, az_b and cmp in extraction (failures,
    # item 32).
    set x_riser(xn) [expr {$x_tap(Xtnc) + 0.3}]
    foreach y [list 1.55 $y2(a)] {
        lib::rect m2 [expr {$x_tap(Xtna) + 2.6}] [expr {$y - 0.13}] [expr {$x_tap(Xtnc) + 0.2}] [expr {$y + 0.13}]
    }
    lib::rect m2 [expr {$x_riser(xn) - 0.15}] 1.42 [expr {$x_riser(xn) + 0.15}] $y_drain
    lib::stack $x_riser(xn) $y_xn 2 3
    lib::rect m3 [expr {$x_riser(xn) - 0.2}] [expr {$y_xn - 0.15}] $x_plate(XCn) [expr {$y_xn + 0.15}]

    # xp: C+ switch, VIN switches, C+ bottom plate, up from the C+ switch's a
    # through the upper row's a bar
    lib::rect m2 [expr {$x_lead(xp) - 0.15}] 1.42 [expr {$x_lead(xp) + 0.15}] $y_drain
    lib::stack $x_lead(xp) $y_xp 2 3
    lib::rect m3 [expr {$x_lead(xp) - 0.2}] [expr {$y_xp - 0.15}] $x_plate(XCp) [expr {$y_xp + 0.15}]

    # xp's dummy of C-'s az switches (XMtpdn 2u, XMtpdp 4u): two fingers a
    # device in the tgate's rows, every column on xp, joined to the C+
    # switch's a bar on Metal2; az and az_b from their lines on Metal3 rows
    # across the lower row, between xn's a bar and the tap bar
    lib::mos sg13_lv_nmos $x_dum 1.55 1 0.13 2 topc 0 botc 1
    lib::mos sg13_lv_pmos $x_dum 3.7 2 0.13 2 topc 1 botc 0
    for {set k -1} {$k <= 1} {incr k} {
        set x [expr {$x_dum + $k * 0.51}]
        lib::rect m1 [expr {$x - 0.13}] 1.12 [expr {$x + 0.13}] 4.63
        lib::cut $x 1.55
    }
    lib::rect m2 [expr {$x_tap(Xtp) + 2.6}] 1.42 [expr {$x_dum + 0.66}] 1.68
    lib::rect nwell [expr {$x_tap(Xtp) + 3.0}] 2.39 $x_dum_right 5.75
    lib::rect nsd [expr {$x_dum - 0.6}] 5.21 [expr {$x_dum + 0.6}] 5.51
    lib::rect nsc [expr {$x_dum - 0.53}] 5.28 [expr {$x_dum + 0.53}] 5.44
    lib::rect psd [expr {$x_tap(Xtp) + 3.0}] 0.1 [expr {$x_dum + 0.9}] 0.4
    lib::rect psc [expr {$x_tap(Xtp) + 3.07}] 0.17 [expr {$x_dum + 0.83}] 0.33
    foreach {y y_run name} {0.83 2.2 az 4.92 2.95 az_b} {
        lib::rect m1 [expr {$x_dum - 0.385}] [expr {$y - 0.08}] [expr {$x_dum_pick + 0.1}] [expr {$y + 0.08}]
        lib::via1 $x_dum_pick $y
        lib::square m2 $x_dum_pick $y 0.4
        lib::rect m2 [expr {$x_dum_pick - 0.15}] [expr {min($y, $y_run)}] [expr {$x_dum_pick + 0.15}] [expr {max($y, $y_run)}]
        lib::stack $x_dum_pick $y_run 2 3
        lib::rect m3 [expr {$line($name) - 0.2}] [expr {$y_run - 0.15}] [expr {$x_dum_pick + 0.2}] [expr {$y_run + 0.15}]
        lib::stack $line($name) $y_run 3 4
    }

    # feedback switches: vss down to the preamplifier's rail, vdd, aze and
    # aze_b in on Metal3 from lines beside the preamplifier; the right-hand
    # switch's aze and aze_b come along the bottom, aze on Metal3 and aze_b
    # on Metal4
    set line_fp(aze) [expr {2 * $axis - $line(aze)}]
    set line_fp(aze_b) [expr {2 * $axis - $line(aze_b)}]
    set y_clock 0.2
    lib::rect m3 [expr {$line(aze) - 0.15}] [expr {$y_clock - 0.15}] [expr {$line_fp(aze) + 0.15}] [expr {$y_clock + 0.15}]
    lib::square via3 $line(aze) $y_clock 0.2
    lib::square via3 $line_fp(aze) $y_clock 0.2
    lib::rect m4 $line(aze_b) [expr {$y_clock - 0.15}] [expr {$line_fp(aze_b) + 0.15}] [expr {$y_clock + 0.15}]
    set y_en [expr {$y_fb + 0.83}]
    set y_enb [expr {$y_fb + 2.27}]
    set y_vdd [expr {$y_fb + 2.9}]

    # vdd for the feedback switches: short lines from the top rail, mirrored
    # about the preamplifier's axis, clear of the clocks along the bottom
    set x_vdd(Xfn) [expr {$x_preamp - 0.8}]
    set x_vdd(Xfp) [expr {2 * $axis - $x_vdd(Xfn)}]
    foreach switch {Xfn Xfp} {
        set x $x_vdd($switch)
        lib::rect m4 [expr {$x - 0.15}] [expr {$y_vdd - 0.2}] [expr {$x + 0.15}] 21.3
        lib::stack $x 21.1 1 4
    }
    lib::rect m4 [expr {$line_fp(aze) - 0.15}] [expr {$y_clock - 0.15}] [expr {$line_fp(aze) + 0.15}] $y_en
    lib::rect m4 [expr {$line_fp(aze_b) - 0.15}] [expr {$y_clock - 0.15}] [expr {$line_fp(aze_b) + 0.15}] $y_enb
    foreach {switch side x_aze x_aze_b} [list Xfn 1 $line(aze) $line(aze_b) \
            Xfp -1 $line_fp(aze) $line_fp(aze_b)] {
        set x_line_vdd $x_vdd($switch)
        set x [expr {$side > 0 ? $x_fn : $x_fp + 2.7}]
        set x_ground [expr {$x + $side * 1.35}]
        lib::stack $x_ground [expr {$y_fb + 0.25}] 1 2
        lib::rect m2 [expr {$x_ground - 0.15}] 0.4 [expr {$x_ground + 0.15}] [expr {$y_fb + 0.25}]
        lib::stack $x_ground 0.4 1 2

        set x_gate [expr {$x - $side * 0.45}]
        foreach {y x_line} [list $y_en $x_aze $y_enb $x_aze_b] {
            lib::rect m1 [expr {min($x_gate, $x) - 0.145}] [expr {$y - 0.08}] [expr {max($x_gate, $x) + 0.145}] [expr {$y + 0.08}]
            lib::via1 $x_gate $y
            lib::stack $x_gate $y 2 3
            lib::rect m3 [expr {min($x_gate, $x_line)}] [expr {$y - 0.15}] [expr {max($x_gate, $x_line)}] [expr {$y + 0.15}]
            lib::stack $x_line $y 3 4
        }

        set x_supply [expr {$x - $side * 1.2}]
        lib::rect m1 [expr {min($x_supply, $x) - 0.2}] [expr {$y_fb + 2.57}] [expr {max($x_supply, $x) + 0.2}] [expr {$y_fb + 3.07}]
        lib::stack $x_supply $y_vdd 1 3
        lib::rect m3 [expr {min($x_supply, $x_line_vdd)}] [expr {$y_vdd - 0.15}] [expr {max($x_supply, $x_line_vdd)}] [expr {$y_vdd + 0.15}]
        lib::stack $x_line_vdd $y_vdd 3 4
    }

    # outputs to their feedback switches: Metal2 risers from each switch's a
    # to the preamplifier's output run above it
    set y_out_pin 12.95
    set x_riser(Xfn) [expr {$x_fn + 0.55}]
    set x_riser(Xfp) [expr {2 * $axis - $x_riser(Xfn)}]
    foreach switch {Xfn Xfp} {
        set x $x_riser($switch)
        lib::rect m2 [expr {$x - 0.15}] [expr {$y_fb + 1.66}] [expr {$x + 0.15}] [expr {$y_out_pin + 0.2}]
    }

    # The StrongARM is mirrored so that its outp input faces the preamplifier:
    # outp, which leaves the preamplifier further from it, takes the near
    # input and outn the far one.

    # outp from the right-hand end of the preamplifier's outp drain track,
    # over its vdd rail and down beside the StrongARM
    set x_outp [expr {$axis + 15.0}]
    set y_outp_track 19.05
    set y_outp_run 20.3
    set x_outp_arm [expr {$x_arm - 0.6}]
    set y_arm_inn 3.79
    set x_outp_via [expr {$x_preamp + 42.8}]
    lib::stack $x_outp $y_outp_track 2 4
    lib::rect m4 [expr {$x_outp - 0.15}] $y_outp_track [expr {$x_outp + 0.15}] $y_outp_run
    lib::rect m4 [expr {$x_outp - 0.15}] [expr {$y_outp_run - 0.15}] [expr {$x_outp_via + 0.2}] [expr {$y_outp_run + 0.15}]
    lib::stack $x_outp_via $y_outp_run 3 4
    lib::rect m3 [expr {$x_outp_via - 0.2}] [expr {$y_outp_run - 0.15}] [expr {$x_outp_arm + 0.2}] [expr {$y_outp_run + 0.15}]
    lib::stack $x_outp_arm $y_outp_run 3 4
    lib::rect m4 [expr {$x_outp_arm - 0.15}] $y_arm_inn [expr {$x_outp_arm + 0.15}] $y_outp_run
    lib::rect m1 $x_outp_arm 3.71 [expr {$x_arm + 0.3}] 3.87
    lib::via1 $x_outp_arm $y_arm_inn
    lib::stack $x_outp_arm $y_arm_inn 2 4

    # outn from the preamplifier's right edge over the StrongARM to its far input
    set x_outn_arm [expr {$x_arm + 8.4}]
    set y_arm_inp 6.23
    lib::rect m2 [expr {$x_preamp + 42.1}] [expr {$y_out_pin - 0.2}] [expr {$x_outn_arm + 0.15}] [expr {$y_out_pin + 0.2}]
    lib::rect m2 [expr {$x_outn_arm - 0.15}] [expr {$y_arm_inp - 0.1}] [expr {$x_outn_arm + 0.15}] [expr {$y_out_pin + 0.2}]
    lib::rect m1 [expr {$x_arm + 7.5}] 6.15 $x_outn_arm 6.31
    lib::via1 $x_outn_arm $y_arm_inp

    # bias currents out at the right edge: ib from the preamplifier's bias
    # riser over its vdd shield, ibl from the right-hand end of its gate bar
    set x_ib [expr {$x_preamp + 3.02}]
    set y_ib 18.3
    lib::stack $x_ib 4.0 1 4
    lib::rect m4 [expr {$x_ib - 0.15}] 4.0 [expr {$x_ib + 0.15}] $y_ib
    lib::stack $x_ib $y_ib 3 4
    lib::rect m3 [expr {$x_ib - 0.2}] [expr {$y_ib - 0.15}] $width [expr {$y_ib + 0.15}]
    set x_ibl [expr {$axis + 18.5}]
    set y_ibl 17.01
    lib::stack $x_ibl $y_ibl 1 3 0
    lib::rect m3 [expr {$x_ibl - 0.2}] [expr {$y_ibl - 0.15}] $width [expr {$y_ibl + 0.15}]

    # lat: on the StrongARM's axis, between the outp and outn risers
    set x_clk [expr {$x_arm + 7.55}]
    lib::stack $x_clk 1.5 2 3
    lib::rect m3 [expr {$x_clk - 0.2}] 1.35 [expr {$line(lat) + 0.2}] 1.65
    lib::stack $line(lat) 1.5 3 4

    # StrongARM supplies
    lib::stack $line(vdd_arm) 11.95 1 4

    # the latch's rows, from layout/srlatch.tcl
    foreach name {yqb yq yp top} {
        set sr($name) [set ::srlatch::$name]
    }

    # sa_n to the latch's s_n, over the top of the StrongARM
    set x_sa_n [expr {$x_arm + 4.84}]
    set x_s_n [expr {$x_latch - 0.6}]
    set y_sa_n 11.0
    lib::stack $x_sa_n 10.2 2 3
    lib::rect m3 [expr {$x_sa_n - 0.15}] 10.2 [expr {$x_sa_n + 0.15}] [expr {$y_sa_n + 0.15}]
    lib::rect m3 [expr {$x_sa_n - 0.15}] [expr {$y_sa_n - 0.15}] [expr {$x_s_n + 0.2}] [expr {$y_sa_n + 0.15}]
    lib::stack $x_s_n $y_sa_n 3 4
    lib::rect m4 [expr {$x_s_n - 0.15}] $sr(yqb) [expr {$x_s_n + 0.15}] $y_sa_n
    lib::rect m1 $x_s_n [expr {$sr(yqb) - 0.11}] [expr {$x_latch + 0.3}] [expr {$sr(yqb) + 0.11}]
    lib::via1 $x_s_n $sr(yqb)
    lib::stack $x_s_n $sr(yqb) 2 4

    # sa_p to the latch's r_n, round its right side and under sa_n's run
    set x_sa_p [expr {$x_arm + 2.96}]
    set x_r_n [expr {$x_latch + 4.07}]
    set y_sa_p 9.0
    lib::stack $x_sa_p $y_sa_p 2 3
    lib::rect m3 [expr {$x_sa_p - 0.2}] [expr {$y_sa_p - 0.15}] [expr {$x_r_n + 0.2}] [expr {$y_sa_p + 0.15}]
    lib::stack $x_r_n $y_sa_p 3 4
    lib::rect m4 [expr {$x_r_n - 0.15}] $sr(yq) [expr {$x_r_n + 0.15}] $y_sa_p
    lib::rect m1 [expr {$x_latch + 3.17}] [expr {$sr(yq) - 0.11}] $x_r_n [expr {$sr(yq) + 0.11}]
    lib::via1 $x_r_n $sr(yq)
    lib::stack $x_r_n $sr(yq) 2 4

    # latch supply on its vdd rail, and q out at the right edge above r_n's
    # via stack
    lib::stack $line(vdd_latch) [expr {$sr(top) - 0.22}] 1 4
    set x_q [expr {$x_latch + 0.97}]
    set y_q_via [expr {$sr(yq) + 0.43}]
    set y_q [expr {$sr(yq) + 0.78}]
    # via2 straight on the q column: a landing pad would leave a notch
    lib::square via2 $x_q $y_q_via 0.2
    lib::square m3 $x_q $y_q_via 0.4
    lib::rect m3 [expr {$x_q - 0.2}] $y_q_via [expr {$x_q + 0.2}] [expr {$y_q + 0.15}]
    lib::rect m3 [expr {$x_q - 0.2}] [expr {$y_q - 0.15}] $width [expr {$y_q + 0.15}]

    # ports in the schematic's order
    foreach name {vin vgate} {
        lib::pin $name m4 [expr {$line($name) - 0.15}] 0 [expr {$line($name) + 0.15}] $top
    }
    lib::pin tap_lo m2 0.8 0 1.8 0.5
    lib::pin tap m2 0.8 [expr {$top - 0.5}] 1.8 $top
    foreach name {az az_b aze aze_b cmp cmp_b lat} {
        lib::pin $name m4 [expr {$line($name) - 0.15}] 0 [expr {$line($name) + 0.15}] $top
    }
    lib::pin ib m3 [expr {$width - 0.4}] [expr {$y_ib - 0.15}] $width [expr {$y_ib + 0.15}]
    lib::pin ibl m3 [expr {$width - 0.4}] [expr {$y_ibl - 0.15}] $width [expr {$y_ibl + 0.15}]
    lib::pin q m3 [expr {$width - 0.4}] [expr {$y_q - 0.15}] $width [expr {$y_q + 0.15}]
    lib::pin vdd m1 0 20.85 $width 21.35
    lib::pin vss m1 0 0 $width 0.5

    # inner nodes the benches probe
    lib::name xp m3 [expr {$x_tap(Xtp) + 1.0}] [expr {$y_xp - 0.15}] [expr {$x_tap(Xtp) + 1.4}] [expr {$y_xp + 0.15}]
    lib::name xn m3 12.6 [expr {$y_xn - 0.15}] 13.0 [expr {$y_xn + 0.15}]
    lib::name inp m2 [expr {$axis + 4.7}] $y_b [expr {$axis + 5.0}] [expr {$y_b + 0.26}]
    lib::name inn m2 [expr {$axis - 5.0}] $y_b [expr {$axis - 4.7}] [expr {$y_b + 0.26}]
    lib::name outp m4 [expr {$axis + 17.0}] [expr {$y_outp_run - 0.15}] [expr {$axis + 17.4}] [expr {$y_outp_run + 0.15}]
    lib::name outn m2 [expr {$x_outn_arm - 3.6}] [expr {$y_out_pin - 0.2}] [expr {$x_outn_arm - 3.2}] [expr {$y_out_pin + 0.2}]
    lib::name sa_p m3 [expr {$x_latch + 1.0}] [expr {$y_sa_p - 0.15}] [expr {$x_latch + 1.4}] [expr {$y_sa_p + 0.15}]
    lib::name sa_n m3 [expr {$x_latch - 1.4}] [expr {$y_sa_n - 0.15}] [expr {$x_latch - 1.0}] [expr {$y_sa_n + 0.15}]
    lib::name qb m2 [expr {$x_latch + 2.37}] [expr {$sr(yq) + 0.13}] [expr {$x_latch + 2.63}] [expr {$sr(yp) + 0.15}]

    select clear
    writeall force slice {*}[cellname list children slice]
}

# run from build/layout: magic -dnull -noconsole -rcfile ... ../../layout/slice.tcl
if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    draw_slice
    puts "layout: slice written"
    quit -noprompt
}
