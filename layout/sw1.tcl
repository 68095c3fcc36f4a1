# the p side's switches lie left of x = 0 and the n side's mirror them, with the output short at the centre
# caps1's nets run on metal3 tracks above the row, the clock, reference and input nets on tracks below it
set here [file dirname [file normalize [info script]]]
file delete -force $here/sw1.mag
load sw1
units microns
source $here/draw.tcl
source $here/sw.tcl

# tracks above the row, one level for each pair of nets, the p net on the left and the n net on the right
set t(bp) 7.5
set t(tp) 8.3
set t(gp) 9.1
set t(op) 9.9
set t(on) 10.7
foreach {p n} {bp bn tp tn gp gn} {set t($n) $t($p)}

# tracks below the row
set index 0
foreach net {vcm refp refn inp p1 p1d p2 selp seln rst rstb vdd} {
    set t($net) [expr {-5.0 - 0.8*$index}]
    incr index
}
set t(inn) $t(inp)

# p switches from the centre out, each with its left and right diffusion nets, gate net and width;
# the n switch at the mirrored place takes the n nets the other way round
set row {
    rst  {vcm gp}  rst  1
    tr   {tp gp}   p2   2
    top  {vcm tp}  p1   1
    refx {refn bp} seln 3
    refs {refp bp} selp 3
    in   {inp bp}  p1d  1
}
set other {gp gn tp tn bp bn inp inn vcm vcm refp refn refn refp rst rst p2 p2 p1 p1 seln seln selp selp p1d p1d}

# switches, then the well and the substrate tap
set i 0
foreach {kind nets clock w} $row {
    set x [expr {8.0 + 3.0*$i}]
    mos ${kind}p sg13_lv_nmos -$x $w
    mos ${kind}n sg13_lv_nmos $x $w
    incr i
}

# output short on rst as a pair, the nmos left of the axis and the pmos in its well right of it
mos shn sg13_lv_nmos -1.5 2
mos shp sg13_lv_pmos 3.0 8

box values 500um 500um 1500um 1500um
select area
move w 1000um
move s 1000um
select clear

rect nwell 1.8 -2.6 6.0 7.0
tap n 4.8 -1.0 5.1 6.0
cut 1 4.95 -1.0
vwire m2 4.95 -1.0 $t(vdd)
cut 2 4.95 $t(vdd)
tap p -25.0 -3.65 25.0 -3.35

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
pad shn
pad shp
col shn 0 $t(op)
col shn 1 $t(on)
gate shn left $t(rst)
col shp 0 $t(op)
col shp 1 $t(on)
gate shp left $t(rstb)

# tracks
set left -25.0
set right 25.0
foreach net {bp tp gp} {
    hwire m3 $t($net) $left -7.0
}
foreach net {bn tn gn} {
    hwire m3 $t($net) 7.0 $right
}
hwire m3 $t(op) -2.2 3.2
hwire m3 $t(on) -1.7 3.7
hwire m3 $t(inp) $left -21.0
hwire m3 $t(inn) 21.0 $right
foreach net {vcm refp refn p1 p1d p2 selp seln rst rstb} {
    hwire m3 $t($net) $left $right
}
hwire m3 $t(vdd) 4.0 6.0

# ports in the order of the schematic
set index 1
foreach {net x} {inp -24.5 inn 24.5 refp -24.5 refn -24.5 vcm -24.5 bp -24.5 tp -24.5 gp -24.5 op -2.0 bn 24.5 tn 24.5
                 gn 24.5 on 3.5 p1 -24.5 p1d -24.5 p2 -24.5 selp -24.5 seln -24.5 rst -24.5 rstb -24.5 vdd 5.5} {
    name $net m3 $x $t($net) $index
    incr index
}
name vss m1 -24.5 -3.5 $index

property FIXED_BBOX {}
property generator "layout/sw1.tcl with the kit's sg13g2 device generators"
save $here/sw1
quit -noprompt
