# device and wiring procs that the two switch networks' scripts share, sourced by sw1.tcl and sw2.tcl after
# draw.tcl

proc cut {n x y} {
    square m$n $x $y [expr {$n == 1 ? 0.15 : 0.2}]
    square m[expr {$n + 1}] $x $y 0.2
    square via$n $x $y 0.1
}

proc name {net layer x y index} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    port make $index
}

# the generators draw at the origin, so each device is moved 1 mm away until all are placed
proc place {kind params x y} {
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] {doports 0} $params]
    box values -400um -400um 400um 400um
    select area
    move e [format %.4fum [expr {$x + 1000}]]
    move n [format %.4fum [expr {$y + 1000}]]
    select clear
}

# every device has its lower diffusion edge on y = -1.5, so all gate contacts below the row line up
proc mos {name kind x w} {
    global dev
    set y [expr {-1.5 + $w/2.0}]
    set dev($name) [list $x $y $w 0.13 1]
    place $kind [list w $w l 0.13 nf 1 guard 0 conn_gates 1 viagate 0] $x $y
}

proc col {name k ytrack} {
    global dev
    lassign $dev($name) x y w l nf
    set edge [expr {$ytrack > $y ? $y + $w/2.0 - 0.1 : $y - $w/2.0 + 0.1}]
    set end [expr {$ytrack > $y ? $ytrack + 0.15 : $ytrack - 0.15}]
    vwire m2 [colx $name $k] $edge $end 0.2
    cut 2 [colx $name $k] $ytrack
}

# the unused gate contact above a device is too small a piece of metal1 alone, so it is padded upwards
proc pad {name} {
    global dev
    lassign $dev($name) x y w l nf
    set yt [expr {$y + $w/2.0 + 0.22}]
    rect m1 [expr {$x - 0.255}] [expr {$yt - 0.085}] [expr {$x + 0.255}] [expr {$yt + 0.12}]
}

proc gate {name end ytrack} {
    global dev
    lassign $dev($name) x y w l nf
    set ys [expr {$y - ($w/2.0 + 0.22)}]
    set c [colx $name [expr {$end eq "left" ? 0 : $nf}]]
    set xv [expr {$c + ($end eq "left" ? -0.75 : 0.75)}]
    rect m1 [expr {min($c, $xv)}] [expr {$ys - 0.08}] [expr {max($c, $xv)}] [expr {$ys + 0.08}]
    cut 1 $xv $ys
    vwire m2 $xv $ys $ytrack
    cut 2 $xv $ytrack
}

