# DRAWING HELPERS
proc um {v} { return [format %.3fum [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hbar {layer x1 x2 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vbar {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via1 is drawn narrow in x so that it fits on a source or drain strip
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    square via1 $x $y 0.26
}

proc via2 {x y} {
    square metal2 $x $y 0.40
    square metal3 $x $y 0.40
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.40
    square metal4 $x $y 0.40
    square via3 $x $y 0.32
}

proc pin {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

# DEVICE GENERATORS
# Each device is generated once and placed by its origin with getcell. With one gate contact
# left out, the generator moves the strips off the origin (0.155 um down in an nfet, 0.18 um up
# in a pfet), so rows are laid out by strip centre and corrected when placed.
set tempCount 0
proc generate {kind args} {
    global tempCount
    set params [sky130::${kind}_defaults]
    foreach {key value} $args { dict set params $key $value }
    set temp gen[incr tempCount]
    box 0 0 0 0
    magic::gencell sky130::$kind $temp {*}$params
    set def [instance list celldef $temp]
    select cell $temp
    delete
    return $def
}

proc place {def name x y {orient 0}} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $def $orient child 0 0 parent [um $x] [um $y]
    identify $name
}
