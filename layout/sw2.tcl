# the p side's switches lie left of x = 0 and the n side's mirror them, with the two shorts at the centre and
# the x1 sampling pairs at the ends; caps2's nets run on metal3 tracks above the row, the clock, reference and input nets on tracks below it
set here [file dirname [file normalize [info script]]]
file delete -force $here/sw2.mag
load sw2
units microns
source $here/draw.tcl
source $here/sw.tcl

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
