# painting primitives that the transistor cells' scripts share (bias, cmp, ota, sw1, sw2), each sourced after
# the script loads its cell; coordinates in microns, boxes given by two opposite corners

proc at {x0 y0 x1 y1} {
    box values [format %.4fum [expr {min($x0, $x1)}]] [format %.4fum [expr {min($y0, $y1)}]] \
        [format %.4fum [expr {max($x0, $x1)}]] [format %.4fum [expr {max($y0, $y1)}]]
}

proc rect {layer x0 y0 x1 y1} {
    at $x0 $y0 $x1 $y1
    paint $layer
}

proc square {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc hwire {layer y x0 x1 {h 0.4}} {
    rect $layer $x0 [expr {$y - $h/2.0}] $x1 [expr {$y + $h/2.0}]
}

proc vwire {layer x y0 y1 {w 0.3}} {
    rect $layer [expr {$x - $w/2.0}] $y0 [expr {$x + $w/2.0}] $y1
}

proc tap {kind x0 y0 x1 y1} {
    rect ${kind}sd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect m1 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect ${kind}sc $x0 $y0 $x1 $y1
}

# x of source or drain column k of a placed device, its columns numbered from the left
proc colx {name k} {
    global dev
    lassign $dev($name) x y w l nf
    expr {$x + ($k - $nf/2.0)*($l + 0.38)}
}

