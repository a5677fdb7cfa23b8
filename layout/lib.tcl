# Drawing helpers for the slice: coordinates in um after `units microns`.

namespace eval lib {}

proc lib::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

# square centred on x y
proc lib::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# single-cut via stack from metal `from` up to metal `to`, 0.4 um landings;
# a Metal1 landing is left to the caller where the space is tight
proc lib::stack {x y from to {metal1 1}} {
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y 0.2
        if {$level > 1 || $metal1} {
            square m$level $x $y 0.4
        }
        square m[expr {$level + 1}] $x $y 0.4
    }
}

# via1 on a 0.16 um Metal1 bar: its landing is 0.29 x 0.21
proc lib::via1 {x y} {
    square via1 $x $y 0.2
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
}

# 2 x 2 cut stack for the capacitor plates, 0.72 um landings
proc lib::wide_stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y 0.62
        square m$level $x $y 0.72
        square m[expr {$level + 1}] $x $y 0.72
    }
}

proc lib::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc lib::name {text layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $text c $layer
}

# block instance with its lower left corner at x y; a mirrored block (flipped
# about its vertical axis) needs its width
proc lib::place {cell instance x y {mirrored_width 0}} {
    if {$mirrored_width > 0} {
        set right [expr {$x + $mirrored_width}]
        box values $right $y $right $y
        getcell $cell 0h child 0 0
    } else {
        box values $x $y $x $y
        getcell $cell child 0 0
    }
    identify $instance
}

# block instance flipped about its horizontal axis, its lower left corner at
# x y; the block's own bottom edge then lies at y + height
proc lib::place_flipped {cell instance x y height} {
    set top [expr {$y + $height}]
    box values $x $top $x $top
    getcell $cell v child 0 0
    identify $instance
}

# device from the kit's generator, diffusion centred at x y, without vias,
# flattened into the edit cell; the generator centres its bounding box, so a
# poly contact on one side only moves the diffusion by 0.095 um
proc lib::mos {type x y w l nf args} {
    set params [dict merge [sg13g2::${type}_defaults] \
        [list w $w l $l nf $nf doports 0 viasrc 0 viadrn 0 viagate 0] $args]
    set shift [expr {0.095 * ([dict get $params topc] - [dict get $params botc])}]
    cellname create lib_device
    magic::pushstack lib_device
    sg13g2::${type}_draw $params
    magic::popstack
    box values $x [expr {$y + $shift}] $x [expr {$y + $shift}]
    flatten -doinplace [getcell lib_device child 0 0]
    cellname delete lib_device
}

# via1 cut alone, for blocks that draw their own landings
proc lib::cut {x y} {
    square via1 $x $y 0.2
}

# port label on a shape that is already drawn
proc lib::label_port {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# poly contact for a gate, with a Metal1 landing `half` tall each side of y
proc lib::gatecont {x y half} {
    square poly $x $y 0.3
    square pc $x $y 0.16
    rect m1 [expr {$x - 0.13}] [expr {$y - $half}] [expr {$x + 0.13}] [expr {$y + $half}]
}
