# the p side's switches lie left of x = 0 and the n side's mirror them, with the two shorts at the centre and
# the x1 sampling pairs at the ends; caps2's nets run on metal3 tracks above the row, the clock, reference and input nets on tracks below it
set here [file dirname [file normalize [info script]]]
file delete -force $here/sw2.mag
load sw2
units microns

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

proc cut {n x y} {
    square m$n $x $y [expr {$n == 1 ? 0.15 : 0.2}]
    square m[expr {$n + 1}] $x $y 0.2
    square via$n $x $y 0.1
}

proc tap {kind x0 y0 x1 y1} {
    rect ${kind}sd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect m1 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect ${kind}sc $x0 $y0 $x1 $y1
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

proc colx {name k} {
    global dev
    lassign $dev($name) x y w l nf
    expr {$x + ($k - $nf/2.0)*($l + 0.38)}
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

# tracks above the row, one level for each pair of nets, the p net on the left and the n net on the right
set index 0
foreach net {dp tp gp ap an op on} {
    set t($net) [expr {7.5 + 0.8*$index}]
    incr index
}
foreach {p n} {dp dn tp tn gp gn} {set t($n) $t($p)}

# tracks below the row
set index 0
foreach net {vcm refp refn x1p p1 p1d p1db p2 p2d p2db selp seln rst rstb vdd} {
    set t($net) [expr {-5.0 - 0.8*$index}]
    incr index
}
set t(x1n) $t(x1p)

# p switches from the centre out, each with its left and right diffusion nets, gate net and width;
# the n switch at the mirrored place takes the n nets the other way round
set row {
    rst  {vcm gp}  rst  0.5
    tr   {tp gp}   p2   1
    top  {vcm tp}  p1   0.5
    dcm  {vcm dp}  p1d  1
    refx {refn dp} seln 1
    refs {refp dp} selp 1
    sa   {x1p ap}  p1d  2
}
set other {gp gn tp tn dp dn ap an x1p x1n vcm vcm refp refn refn refp rst rst p2 p2 p1 p1 seln seln selp selp p1d p1d}

# switches, then the wells and the substrate tap
set i 0
foreach {kind nets clock w} $row {
    set x [expr {11.0 + 3.0*$i}]
    mos ${kind}p sg13_lv_nmos -$x $w
    mos ${kind}n sg13_lv_nmos $x $w
    incr i
}

# pmos halves of the x1 sampling pairs beyond the nmos halves, in wells of their own
mos sapp sg13_lv_pmos -34.0 8
mos sanp sg13_lv_pmos 34.0 8

# the c1 plate short and the output short as pairs, the nmos left of the axis and the pmos in one well right of it
mos shan sg13_lv_nmos -4.5 2
mos shn sg13_lv_nmos -1.5 2
mos shp sg13_lv_pmos 3.0 8
mos shap sg13_lv_pmos 6.0 8

box values 500um 500um 1500um 1500um
select area
move w 1000um
move s 1000um
select clear

foreach {x0 x1 xt} {1.8 8.6 7.8 -36.9 -32.0 -35.8 32.0 36.9 35.8} {
    rect nwell $x0 -2.6 $x1 7.0
    tap n [expr {$xt - 0.15}] -1.0 [expr {$xt + 0.15}] 6.0
    cut 1 $xt -1.0
    vwire m2 $xt -1.0 $t(vdd)
    cut 2 $xt $t(vdd)
}
tap p -31.0 -3.65 31.0 -3.35

# diffusions and gates down or up to their tracks
foreach {kind nets clock w} $row {
    lassign $nets outer inner
    col ${kind}p 0 $t($outer)
    col ${kind}p 1 $t($inner)
    gate ${kind}p left $t($clock)
    col ${kind}n 0 $t([dict get $other $inner])
    col ${kind}n 1 $t([dict get $other $outer])
    gate ${kind}n right $t([dict get $other $clock])
    pad ${kind}p
    pad ${kind}n
}
col sapp 0 $t(x1p)
col sapp 1 $t(ap)
gate sapp left $t(p1db)
col sanp 0 $t(an)
col sanp 1 $t(x1n)
gate sanp right $t(p1db)
foreach {name a b g} {shan ap an p2d shn op on rst shp op on rstb shap ap an p2db} {
    col $name 0 $t($a)
    col $name 1 $t($b)
    gate $name left $t($g)
}
foreach name {sapp sanp shan shn shp shap} {pad $name}

# tracks
set left -37.0
set right 37.0
foreach net {dp tp gp} {
    hwire m3 $t($net) -31.0 -10.0
}
foreach net {dn tn gn} {
    hwire m3 $t($net) 10.0 31.0
}
hwire m3 $t(ap) -34.5 6.5
hwire m3 $t(an) -4.5 34.5
hwire m3 $t(op) -2.2 3.2
hwire m3 $t(on) -1.7 3.7
hwire m3 $t(x1p) $left -28.0
hwire m3 $t(x1n) 28.0 $right
foreach net {vcm refp refn p1 p1d p1db p2 p2d p2db selp seln rst rstb vdd} {
    hwire m3 $t($net) $left $right
}

# ports in the order of the schematic
set index 1
foreach {net x} {x1p -36.5 x1n 36.5 refp -36.5 refn -36.5 vcm -36.5 ap -34.0 dp -30.5 tp -30.5 gp -30.5 op -2.0
                 an 34.0 dn 30.5 tn 30.5 gn 30.5 on 3.5 p1 -36.5 p1d -36.5 p1db -36.5 p2 -36.5 p2d -36.5 p2db -36.5
                 selp -36.5 seln -36.5 rst -36.5 rstb -36.5 vdd -36.5} {
    name $net m3 $x $t($net) $index
    incr index
}
name vss m1 -30.5 -3.5 $index

property FIXED_BBOX {}
property generator "layout/sw2.tcl with the kit's sg13g2 device generators"
save $here/sw2
quit -noprompt
