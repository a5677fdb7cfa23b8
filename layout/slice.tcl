# 21.64 um tall, the ladder pitch, so that slices stack tap to tap into the
# converter's column. Horizontal wiring on Metal3, vertical on Metal4; Metal5
# and TopMetal1 belong to the MIMs.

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
    set x_preamp 39.2
    set x_arm [expr {$x_preamp + 44.6}]
    set x_latch [expr {$x_arm + 9.8}]
    set width [expr {$x_latch + 4.8}]

    # vertical lines through the column
    set line(az) 8.4
    set line(az_b) 9.3
    set line(cmp) 12.2
    set line(vdd_left) 13.1
    set line(cmp_b) 14.0
    set line(vgate) 17.2
    set line(vin) 18.1
    set line(vss_mid) 34.2
    set line(vdd_mid) 35.1
    set line(aze) 36.5
    set line(aze_b) 37.2
    set line(vdd_shield) 37.9
    set line(lat) [expr {$x_arm + 3.9}]
    set line(vdd_arm) [expr {$x_arm + 6.0}]
    set line(vss_arm) [expr {$x_arm + 7.0}]
    set line(vdd_latch) [expr {$x_latch + 1.7}]
    foreach name [array names line] {
        lib::rect m4 [expr {$line($name) - 0.15}] 0 [expr {$line($name) + 0.15}] $top
    }

    # supply rails along the edges, kept 0.29 um inside the top edge so that
    # the next slice's vss rail clears this one's vdd rail
    lib::rect m1 0 0 $width 0.5
    lib::rect m1 0 20.85 $width 21.35
    foreach name {vdd_left vdd_mid vdd_shield vdd_arm vdd_latch} {
        lib::stack $line($name) 21.1 1 4
    }
    foreach name {vss_mid vss_arm} {
        lib::stack $line($name) 0.25 1 4
    }

    # blocks
    lib::place ladder_seg Xseg 0 0
    set x_tap(Xtna) 7.6
    set x_tap(Xtnc) 11.6
    set x_tap(Xtp) 15.6
    foreach switch {Xtna Xtnc Xtp} {
        lib::place tgate $switch $x_tap($switch) 0
    }
    set x_feedback 33.3
    set y_feedback(Xfp) 1.31
    set y_feedback(Xfn) 11.71
    foreach switch {Xfp Xfn} {
        lib::place tgate_fb $switch $x_feedback $y_feedback($switch) 2.7
    }
    lib::place preamp Xpa $x_preamp 0
    lib::place strongarm Xsa $x_arm 0
    lib::place srlatch Xsr $x_latch 0

    # input capacitors, C+ below C-, each with its bottom plate tab on the left
    # and its top plate led out on TopMetal1 at its lower right corner
    set x_cap 21.2
    set y_cap(XCp) 1.0
    set y_cap(XCn) 11.4
    foreach cap {XCp XCn} {
        set y $y_cap($cap)
        box values $x_cap $y $x_cap $y
        magic::gencell sg13g2::cap_cmim $cap w 8.2 l 8.2 doports 0
        lib::rect m5 19.9 $y [expr {$x_cap + 0.3}] [expr {$y + 1.4}]
        lib::wide_stack 20.5 [expr {$y + 0.55}] 3 5
        set lead [expr {$y + 1.62}]
        lib::rect m6 [expr {$x_cap + 7.0}] [expr {$lead - 0.82}] 32.4 [expr {$lead + 0.82}]
        lib::rect m5 30.9 [expr {$lead - 0.82}] 32.4 [expr {$lead + 0.82}]
        lib::square via5 31.65 $lead 0.62
        lib::wide_stack 31.65 $lead 3 5
    }
    set y_xp [expr {$y_cap(XCp) + 0.55}]
    set y_xn [expr {$y_cap(XCn) + 0.55}]
    set y_inp [expr {$y_cap(XCp) + 1.62}]
    set y_inn [expr {$y_cap(XCn) + 1.62}]

    # tap and VIN switch gates: en and enb rows on Metal3
    foreach switch {Xtna Xtnc Xtp} {
        set x [expr {$x_tap($switch) - 0.45}]
        foreach y {0.83 4.92} {
            lib::rect m1 [expr {$x - 0.1}] [expr {$y - 0.08}] $x_tap($switch) [expr {$y + 0.08}]
            lib::via1 $x $y
            lib::stack $x $y 2 3
        }
    }
    lib::rect m3 [expr {$x_tap(Xtna) - 0.65}] 0.63 [expr {$line(az) + 0.2}] 1.03
    lib::rect m3 [expr {$x_tap(Xtna) - 0.65}] 4.72 [expr {$line(az_b) + 0.2}] 5.12
    lib::rect m3 [expr {$x_tap(Xtnc) - 0.65}] 0.63 [expr {$x_tap(Xtp) - 0.25}] 1.03
    lib::rect m3 [expr {$x_tap(Xtnc) - 0.65}] 4.72 [expr {$x_tap(Xtp) - 0.25}] 5.12
    lib::stack $line(az) 0.83 3 4
    lib::stack $line(az_b) 4.92 3 4
    lib::stack $line(cmp) 0.83 3 4
    lib::stack $line(cmp_b) 4.92 3 4

    # switch supplies: the three vdd rails joined and taken to the vdd line
    lib::rect m1 $x_tap(Xtna) 5.25 [expr {$x_tap(Xtp) + 3.2}] 6.0
    lib::stack $line(vdd_left) 5.75 1 4

    # tap: from the ladder's hi bar to the three switches
    lib::rect m3 5.7 3.5 [expr {$x_tap(Xtp) + 3.3}] 4.05
    lib::stack 5.9 3.88 2 3
    foreach switch {Xtna Xtnc Xtp} {
        lib::stack [expr {$x_tap($switch) + 2.9}] 3.7 2 3
    }

    # VIN switch and its dummy, above the tap switches
    set y_device 7.5
    set x_dummy 10.2
    set x_vin 17.2
    lib::mos sg13_lv_nmos $x_vin $y_device 1 0.13 1 topc 1 botc 0
    lib::mos sg13_lv_nmos $x_dummy $y_device 1.25 0.13 1 topc 1 botc 0
    foreach {x w} [list $x_vin 1 $x_dummy 1.25] {
        set gate [expr {$y_device + $w / 2.0 + 0.14}]
        lib::rect m1 [expr {$x - 0.15}] $gate [expr {$x + 0.15}] 8.8
        lib::stack $x 8.6 1 3
    }
    lib::rect m3 [expr {$x_dummy - 0.2}] 8.45 [expr {$x_vin + 0.2}] 8.75
    lib::stack $x_vin 8.6 3 4

    # dummy: source and drain both on xn
    lib::via1 [expr {$x_dummy - 0.255}] $y_device
    lib::via1 [expr {$x_dummy + 0.255}] $y_device
    lib::rect m2 [expr {$x_dummy - 0.355}] [expr {$y_device - 0.15}] [expr {$x_dummy + 0.355}] [expr {$y_device + 0.15}]
    lib::stack $x_dummy $y_device 2 4

    # VIN switch: drain to xp on the left, source to vin on the right
    set x_xp 16.3
    lib::via1 [expr {$x_vin - 0.255}] $y_device
    lib::via1 [expr {$x_vin + 0.255}] $y_device
    lib::rect m2 [expr {$x_xp - 0.2}] [expr {$y_device - 0.15}] [expr {$x_vin - 0.155}] [expr {$y_device + 0.15}]
    lib::rect m2 [expr {$x_vin + 0.155}] [expr {$y_device - 0.15}] [expr {$line(vin) + 0.2}] [expr {$y_device + 0.15}]
    lib::stack $x_xp $y_device 2 4
    lib::stack $line(vin) $y_device 2 4

    # xn: tap switches, dummy, C- bottom plate
    foreach switch {Xtna Xtnc Xtp} {
        lib::stack [expr {$x_tap($switch) + 0.3}] 1.55 2 3
    }
    lib::rect m3 [expr {$x_tap(Xtna) + 0.1}] 1.4 [expr {$x_tap(Xtnc) + 0.5}] 1.7
    lib::stack $x_dummy 1.55 3 4
    lib::rect m4 [expr {$x_dummy - 0.15}] 1.55 [expr {$x_dummy + 0.15}] $y_xn
    lib::stack $x_dummy $y_xn 3 4
    lib::rect m3 [expr {$x_dummy - 0.2}] [expr {$y_xn - 0.15}] 20.5 [expr {$y_xn + 0.15}]

    # xp: C+ switch, VIN switch, C+ bottom plate
    lib::rect m3 [expr {$x_tap(Xtp) + 0.1}] [expr {$y_xp - 0.15}] 20.5 [expr {$y_xp + 0.15}]
    lib::stack $x_xp $y_xp 3 4
    lib::rect m4 [expr {$x_xp - 0.15}] $y_xp [expr {$x_xp + 0.15}] $y_device

    # inp: C+ top plate, feedback switch, preamplifier on Metal3
    set x_b [expr {$x_feedback + 0.15}]
    set x_inp_pin [expr {$x_preamp + 25.8}]
    lib::stack $x_b $y_inp 2 3
    lib::rect m3 31.29 [expr {$y_inp - 0.15}] [expr {$x_inp_pin + 0.15}] [expr {$y_inp + 0.15}]
    lib::stack $x_inp_pin $y_inp 2 3

    # inn: C- top plate, feedback switch, then down on Metal4 and along the
    # bottom to the preamplifier; about as long as inp
    set x_inn 32.7
    set y_inn_run 1.15
    set x_inn_pin [expr {$x_preamp + 16.8}]
    lib::stack $x_b $y_inn 2 3
    lib::rect m3 31.29 [expr {$y_inn - 0.15}] [expr {$x_b + 0.2}] [expr {$y_inn + 0.15}]
    lib::rect m4 31.29 [expr {$y_inn - 0.15}] [expr {$x_inn + 0.15}] [expr {$y_inn + 0.15}]
    lib::rect m4 [expr {$x_inn - 0.15}] $y_inn_run [expr {$x_inn + 0.15}] [expr {$y_inn + 0.15}]
    lib::stack $x_inn $y_inn_run 3 4
    lib::rect m3 [expr {$x_inn - 0.2}] [expr {$y_inn_run - 0.15}] [expr {$x_inn_pin + 0.15}] [expr {$y_inn_run + 0.15}]
    lib::stack $x_inn_pin $y_inn_run 2 3

    # feedback switch gates, mirrored blocks: en and enb on their right edge
    set x_right [expr {$x_feedback + 2.7}]
    foreach switch {Xfp Xfn} {
        set y0 $y_feedback($switch)
        set y_en [expr {$y0 + 0.69}]
        lib::rect m1 $x_right [expr {$y0 + 0.75}] [expr {$line(aze) + 0.1}] [expr {$y0 + 0.91}]
        lib::via1 $line(aze) $y_en
        lib::stack $line(aze) $y_en 2 4
        set y_enb [expr {$y0 + 2.49}]
        lib::rect m1 $x_right [expr {$y0 + 2.19}] [expr {$line(aze_b) + 0.145}] [expr {$y0 + 2.35}]
        lib::rect m1 [expr {$line(aze_b) - 0.145}] [expr {$y0 + 2.19}] [expr {$line(aze_b) + 0.145}] $y_enb
        lib::via1 $line(aze_b) $y_enb
        lib::stack $line(aze_b) $y_enb 2 4

        lib::stack $line(vdd_mid) [expr {$y0 + 2.82}] 1 4
    }

    # feedback switch grounds: Xfp straight down to the rail (a stack would
    # crowd the inn run), Xfn to the vss line
    lib::rect m1 $x_feedback 0.5 $x_right $y_feedback(Xfp)
    lib::stack $line(vss_mid) [expr {$y_feedback(Xfn) + 0.25}] 1 4

    # outn: preamplifier's right edge, StrongARM, and back over the
    # preamplifier to Xfp; a vdd line keeps aze_b off its riser, and its run
    # lies over the vdd rail, 0.85 um from outp's
    set x_outn 38.6
    set y_outn_run 21.0
    set y_fp_a [expr {$y_feedback(Xfp) + 1.79}]
    lib::rect m2 $x_right [expr {$y_fp_a - 0.13}] [expr {$x_outn + 0.2}] [expr {$y_fp_a + 0.13}]
    lib::stack $x_outn [expr {$y_fp_a + 0.11}] 2 4
    lib::rect m4 [expr {$x_outn - 0.15}] [expr {$y_fp_a + 0.11}] [expr {$x_outn + 0.15}] [expr {$y_outn_run + 0.15}]
    lib::stack $x_outn $y_outn_run 3 4
    set x_outn_arm [expr {$x_arm - 0.6}]
    lib::rect m3 [expr {$x_outn - 0.2}] [expr {$y_outn_run - 0.15}] [expr {$x_outn_arm + 0.2}] [expr {$y_outn_run + 0.15}]
    lib::stack $x_outn_arm $y_outn_run 3 4
    lib::rect m2 [expr {$x_preamp + 42.6}] 12.75 [expr {$x_outn_arm + 0.2}] 13.15
    lib::stack $x_outn_arm 12.95 2 4
    set y_arm_inp 6.23
    lib::rect m4 [expr {$x_outn_arm - 0.15}] $y_arm_inp [expr {$x_outn_arm + 0.15}] $y_outn_run
    lib::rect m1 $x_outn_arm 6.15 [expr {$x_arm + 0.3}] 6.31
    lib::via1 $x_outn_arm $y_arm_inp
    lib::stack $x_outn_arm $y_arm_inp 2 4

    # outp: preamplifier's left edge to Xfn on Metal2, and over the
    # preamplifier to the StrongARM's far side
    set y_fn_a [expr {$y_feedback(Xfn) + 1.79}]
    set x_outp [expr {$x_preamp + 0.25}]
    set y_outp_run 19.85
    lib::rect m2 $x_right [expr {$y_fn_a - 0.13}] [expr {$x_preamp + 0.3}] [expr {$y_fn_a + 0.13}]
    lib::rect m2 $x_preamp 12.75 [expr {$x_preamp + 0.3}] [expr {$y_fn_a + 0.13}]
    lib::stack $x_outp 12.95 2 4
    lib::rect m4 [expr {$x_outp - 0.15}] 12.95 [expr {$x_outp + 0.15}] [expr {$y_outp_run + 0.15}]
    lib::stack $x_outp $y_outp_run 3 4
    set x_outp_arm [expr {$x_arm + 8.4}]
    set y_arm_inn 3.79
    lib::rect m3 [expr {$x_outp - 0.2}] [expr {$y_outp_run - 0.15}] [expr {$x_outp_arm + 0.2}] [expr {$y_outp_run + 0.15}]
    lib::stack $x_outp_arm $y_outp_run 3 4
    lib::rect m4 [expr {$x_outp_arm - 0.15}] $y_arm_inn [expr {$x_outp_arm + 0.15}] $y_outp_run
    lib::rect m1 [expr {$x_arm + 7.5}] 3.71 $x_outp_arm 3.87
    lib::via1 $x_outp_arm $y_arm_inn
    lib::stack $x_outp_arm $y_arm_inn 2 4

    # bias currents out at the right edge: ib from the preamplifier's bias
    # riser over its vdd shield, ibl along its own gate bar
    set x_ib [expr {$x_preamp + 3.02}]
    set y_ib 18.3
    lib::stack $x_ib 5.0 1 4
    lib::rect m4 [expr {$x_ib - 0.15}] 5.0 [expr {$x_ib + 0.15}] $y_ib
    lib::stack $x_ib $y_ib 3 4
    lib::rect m3 [expr {$x_ib - 0.2}] [expr {$y_ib - 0.15}] $width [expr {$y_ib + 0.15}]
    set x_ibl [expr {$x_preamp + 2.3}]
    set y_ibl 17.01
    lib::rect m1 [expr {$x_ibl - 0.15}] 16.86 [expr {$x_ibl + 0.15}] 17.16
    lib::stack $x_ibl $y_ibl 1 3 0
    lib::rect m3 [expr {$x_ibl - 0.2}] [expr {$y_ibl - 0.15}] $width [expr {$y_ibl + 0.15}]

    # lat: on the StrongARM's axis, as far from outn's riser as from outp's
    set x_clk [expr {$x_arm + 0.25}]
    lib::stack $x_clk 1.5 2 3
    lib::rect m3 [expr {$x_clk - 0.2}] 1.35 [expr {$line(lat) + 0.2}] 1.65
    lib::stack $line(lat) 1.5 3 4

    # StrongARM supplies
    lib::stack $line(vdd_arm) 11.95 1 4

    # sa_n to the latch's s_n, over the top of the StrongARM
    set x_sa_n [expr {$x_arm + 2.96}]
    set x_s_n [expr {$x_latch - 0.6}]
    set y_sa_n 11.0
    lib::stack $x_sa_n 10.2 2 3
    lib::rect m3 [expr {$x_sa_n - 0.15}] 10.2 [expr {$x_sa_n + 0.15}] [expr {$y_sa_n + 0.15}]
    lib::rect m3 [expr {$x_sa_n - 0.15}] [expr {$y_sa_n - 0.15}] [expr {$x_s_n + 0.2}] [expr {$y_sa_n + 0.15}]
    lib::stack $x_s_n $y_sa_n 3 4
    lib::rect m4 [expr {$x_s_n - 0.15}] 1.42 [expr {$x_s_n + 0.15}] $y_sa_n
    lib::rect m1 $x_s_n 1.31 [expr {$x_latch + 0.3}] 1.53
    lib::via1 $x_s_n 1.42
    lib::stack $x_s_n 1.42 2 4

    # sa_p to the latch's r_n, round its right side
    set x_sa_p [expr {$x_arm + 4.84}]
    set x_r_n [expr {$x_latch + 4.07}]
    set y_sa_p 10.1
    lib::stack $x_sa_p $y_sa_p 2 3
    lib::rect m3 [expr {$x_sa_p - 0.2}] [expr {$y_sa_p - 0.15}] [expr {$x_r_n + 0.2}] [expr {$y_sa_p + 0.15}]
    lib::stack $x_r_n $y_sa_p 3 4
    lib::rect m4 [expr {$x_r_n - 0.15}] 1.82 [expr {$x_r_n + 0.15}] $y_sa_p
    lib::rect m1 [expr {$x_latch + 3.17}] 1.71 $x_r_n 1.93
    lib::via1 $x_r_n 1.82
    lib::stack $x_r_n 1.82 2 4

    # latch supply and q out at the right edge
    lib::stack $line(vdd_latch) 3.2 1 4
    set x_q [expr {$x_latch + 0.97}]
    # via2 straight on the q column: a landing pad would leave a notch
    lib::square via2 $x_q 2.25 0.2
    lib::square m3 $x_q 2.25 0.4
    lib::rect m3 [expr {$x_q - 0.2}] 2.25 [expr {$x_q + 0.2}] 2.75
    lib::rect m3 [expr {$x_q - 0.2}] 2.45 $width 2.75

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
    lib::pin q m3 [expr {$width - 0.4}] 2.45 $width 2.75
    lib::pin vdd m1 0 20.85 $width 21.35
    lib::pin vss m1 0 0 $width 0.5

    # inner nodes the benches probe
    lib::name xp m3 [expr {$x_tap(Xtp) + 1.0}] [expr {$y_xp - 0.15}] [expr {$x_tap(Xtp) + 1.4}] [expr {$y_xp + 0.15}]
    lib::name xn m3 12.6 [expr {$y_xn - 0.15}] 13.0 [expr {$y_xn + 0.15}]
    lib::name inp m3 40.0 [expr {$y_inp - 0.15}] 40.4 [expr {$y_inp + 0.15}]
    lib::name inn m3 40.0 [expr {$y_inn_run - 0.15}] 40.4 [expr {$y_inn_run + 0.15}]
    lib::name outp m3 50.0 [expr {$y_outp_run - 0.15}] 50.4 [expr {$y_outp_run + 0.15}]
    lib::name outn m3 50.0 [expr {$y_outn_run - 0.15}] 50.4 [expr {$y_outn_run + 0.15}]
    lib::name sa_p m3 [expr {$x_latch + 1.0}] [expr {$y_sa_p - 0.15}] [expr {$x_latch + 1.4}] [expr {$y_sa_p + 0.15}]
    lib::name sa_n m3 [expr {$x_latch - 1.4}] [expr {$y_sa_n - 0.15}] [expr {$x_latch - 1.0}] [expr {$y_sa_n + 0.15}]
    lib::name qb m2 [expr {$x_latch + 2.37}] 1.95 [expr {$x_latch + 2.63}] 2.44

    select clear
    writeall force slice {*}[cellname list children slice]
}

# run from build/layout: magic -dnull -noconsole -rcfile ... ../../layout/slice.tcl
if {[file tail [lindex $argv end]] eq [file tail [info script]]} {
    draw_slice
    puts "layout: slice written"
    quit -noprompt
}
