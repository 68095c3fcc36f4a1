# pmos mirror row below the tracks, nmos diodes and switches above them
# pmos columns reach the tracks on metal2 and nmos columns on metal4, so the two never cross
set here [file dirname [file normalize [info script]]]
file delete -force $here/bias.mag
load bias
units microns
source $here/draw.tcl

# via n joins metal n to metal n+1
proc cut {n x y} {
    square m$n $x $y [expr {$n == 1 ? 0.15 : 0.2}]
    square m[expr {$n + 1}] $x $y 0.2
    square via$n $x $y 0.1
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {cut $n $x $y}
}

proc name {net layer x y {port 0}} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    if {$port} {port make}
}

# the generators draw at the origin, so each device is moved 1 mm away until all are placed
proc mos {name kind x y w l nf {params {}}} {
    global dev
    set dev($name) [list $x $y $w $l $nf]
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] \
        [list w $w l $l nf $nf guard 0 conn_gates 0 viagate 0 doports 0] $params]
    box values -400um -400um 400um 400um
    select area
    move e [format %.4fum [expr {$x + 1000}]]
    move n [format %.4fum [expr {$y + 1000}]]
    select clear
}

# centre of finger k, which lies between columns k and k + 1
proc fingerx {name k} {
    expr {([colx $name $k] + [colx $name [expr {$k + 1}]])/2.0}
}

# gate contact row above or below the device
proc gatey {name side} {
    global dev
    lassign $dev($name) x y w l nf
    expr {$y + ($side eq "top" ? 1 : -1)*($w/2.0 + 0.22)}
}

# columns continued on metal2 to a track, with a via to metal3 unless the track is a metal2 strap
proc col {name ks ytrack {via 1}} {
    global dev
    lassign $dev($name) x y w l nf
    set edge [expr {$ytrack > $y ? $y + $w/2.0 - 0.1 : $y - $w/2.0 + 0.1}]
    set end [expr {$ytrack > $y ? $ytrack + 0.15 : $ytrack - 0.15}]
    foreach k $ks {
        vwire m2 [colx $name $k] $edge $end 0.2
        if {$via} {cut 2 [colx $name $k] $ytrack}
    }
}

# nmos columns down on metal2 to a staggered via point, then on metal4 to a track
proc drop {name ks ytrack ybend} {
    global dev
    lassign $dev($name) x y w l nf
    foreach k $ks {
        set xc [colx $name $k]
        vwire m2 $xc [expr {$y - $w/2.0 + 0.1}] [expr {$ybend - 0.15}] 0.2
        stack $xc $ybend 2 4
        vwire m4 $xc $ybend $ytrack 0.2
        cut 3 $xc $ytrack
    }
}

# fingers' gate pads joined on metal1 and brought to a metal2 pad over the first of them
proc gates {name first last side} {
    set ys [gatey $name $side]
    rect m1 [fingerx $name $first] [expr {$ys - 0.08}] [fingerx $name $last] [expr {$ys + 0.08}]
    cut 1 [fingerx $name $first] $ys
}

# single-finger gate taken past an outer column to a via
proc gatepin {name side end} {
    global dev
    lassign $dev($name) x y w l nf
    set ys [gatey $name $side]
    set c [colx $name [expr {$end eq "left" ? 0 : $nf}]]
    set xv [expr {$c + ($end eq "left" ? -0.75 : 0.75)}]
    rect m1 [expr {min($x, $xv)}] [expr {$ys - 0.08}] [expr {max($x, $xv)}] [expr {$ys + 0.08}]
    cut 1 $xv $ys
    return $xv
}

# unwired gate pad of a single finger widened to the metal1 area rule
proc padfill {name side} {
    global dev
    lassign $dev($name) x y w l nf
    set ys [gatey $name $side]
    rect m1 [expr {$x - 0.31}] [expr {$ys - 0.08}] [expr {$x + 0.31}] [expr {$ys + 0.08}]
}

# dummy finger's gate tied to the outer column beside it
proc tiedummy {name k side} {
    global dev
    lassign $dev($name) x y w l nf
    set c [colx $name [expr {$k == 0 ? 0 : $nf}]]
    set ys [gatey $name $side]
    set s [expr {$side eq "top" ? 1 : -1}]
    set xc [expr {$k == 0 ? $c - 0.15 : $c + 0.15}]
    rect m1 $xc [expr {$y + $s*($w/2.0 - 0.2)}] [fingerx $name $k] [expr {$ys + $s*0.08}]
}

proc evens {nf} {set r {}; for {set k 0} {$k <= $nf} {incr k 2} {lappend r $k}; return $r}
proc odds {nf} {set r {}; for {set k 1} {$k <= $nf} {incr k 2} {lappend r $k}; return $r}

set y(pmos) 0.0
set y(nmos) 9.5
set y(vdd) -2.6
set y(vss) 12.6
set t(ibias) 2.6
set t(vbp) 3.4
set t(vbn) 4.2
set t(vcmn) 5.0
set t(ens) 5.8
set t(ensb) 6.6

# mirror row: the diode r and the mirrors b (vbn) and c (vcmn) in units of two fingers about a shared drain,
# in the common-centroid order b r c r b b r c r b, between a dummy finger at each end
set units {b r c r b b r c r b}
mos mirror sg13_lv_pmos 0 $y(pmos) 2 1 22
mos passp sg13_lv_pmos 20 $y(pmos) 2 0.13 1
mos offp sg13_lv_pmos 23.5 $y(pmos) 1 0.13 1

# nmos diodes with a dummy finger at each end, and the switches
mos dbn sg13_lv_nmos -6 $y(nmos) 1.5 4 6
mos dcm sg13_lv_nmos 13 $y(nmos) 1 2 4
mos offbn sg13_lv_nmos 21 $y(nmos) 1 0.13 1
mos offcm sg13_lv_nmos 24.5 $y(nmos) 1 0.13 1
mos passn sg13_lv_nmos 28 $y(nmos) 1 0.13 1

box values 500um 500um 1500um 1500um
select area
move w 1000um
move s 1000um
select clear

# mirror drains and gates up to their tracks, sources down to the vdd strap
set drain {r ibias b vbn c vcmn}
set gate {r ibias b vbp c vbp}
foreach u {0 1 2 3 4 5 6 7 8 9} side $units {
    set first [expr {2*$u + 1}]
    col mirror [expr {2*$u + 2}] $t([dict get $drain $side])
    gates mirror $first [expr {$first + 1}] top
    set xg [fingerx mirror $first]
    vwire m2 $xg [gatey mirror top] [expr {$t([dict get $gate $side]) + 0.15}] 0.3
    cut 2 $xg $t([dict get $gate $side])
}
col mirror [concat 0 22 [odds 22]] $y(vdd) 0
tiedummy mirror 0 top
tiedummy mirror 21 top

# pmos switches: passp between ibias and vbp on ensb, offp pulls vbp to vdd on ens
col passp 0 $t(ibias)
col passp 1 $t(vbp)
set xg [gatepin passp top left]
vwire m2 $xg [gatey passp top] [expr {$t(ensb) + 0.15}] 0.3
cut 2 $xg $t(ensb)
col offp 0 $t(vbp)
col offp 1 $y(vdd) 0
set xg [gatepin offp top right]
vwire m2 $xg [gatey offp top] [expr {$t(ens) + 0.15}] 0.3
cut 2 $xg $t(ens)

padfill passp bottom
padfill offp bottom

# vdd strap over the well tap
rect nwell -16.5 -3.5 25.0 1.4
tap n -15.8 -2.75 24.3 -2.45
rect m2 -21.0 -3.0 24.3 -2.2
for {set x -15.5} {$x <= 24.0} {set x [expr {$x + 3.5}]} {cut 1 $x $y(vdd)}

# nmos diodes, drains and gates down to their tracks, sources up to the vss strap
drop dbn {2 4} $t(vbn) 7.3
gates dbn 1 4 bottom
set xg [fingerx dbn 1]
vwire m2 $xg [gatey dbn bottom] 7.85 0.3
stack $xg 7.7 2 4
vwire m4 $xg 7.7 $t(vbn) 0.3
cut 3 $xg $t(vbn)
col dbn {0 1 3 5 6} $y(vss) 0
tiedummy dbn 0 top
tiedummy dbn 5 top

drop dcm 2 $t(vcmn) 7.3
gates dcm 1 2 bottom
set xg [fingerx dcm 1]
vwire m2 $xg [gatey dcm bottom] 7.85 0.3
stack $xg 7.7 2 4
vwire m4 $xg 7.7 $t(vcmn) 0.3
cut 3 $xg $t(vcmn)
col dcm {0 1 3 4} $y(vss) 0
tiedummy dcm 0 top
tiedummy dcm 3 top

# nmos switches, the lower via points staggered so that neighbouring columns keep their metal3 apart
foreach {name net gnet} {offbn vbn ensb offcm vcmn ensb} {
    drop $name 0 $t($net) 7.3
    col $name 1 $y(vss) 0
    set xg [gatepin $name bottom left]
    vwire m2 $xg [gatey $name bottom] 7.85 0.3
    stack $xg 7.7 2 4
    vwire m4 $xg 7.7 $t($gnet) 0.3
    cut 3 $xg $t($gnet)
}
drop passn 0 $t(ibias) 7.3
drop passn 1 $t(vbp) 8.1
set xg [gatepin passn bottom right]
vwire m2 $xg [gatey passn bottom] 7.85 0.3
stack $xg 7.7 2 4
vwire m4 $xg 7.7 $t(ens) 0.3
cut 3 $xg $t(ens)

foreach name {offbn offcm passn} {padfill $name top}

# vss strap over the substrate tap
tap p -19.5 12.45 28.5 12.75
rect m2 -21.0 12.2 28.5 13.0
for {set x -19.0} {$x <= 28.0} {set x [expr {$x + 3.5}]} {cut 1 $x $y(vss)}

# tracks
foreach net {ibias vbp vbn vcmn ens ensb} {
    hwire m3 $t($net) -21.0 29.3
}

# ports in the order of the schematic
foreach net {ibias vbp vbn vcmn ens ensb} {
    name $net m3 -20.5 $t($net) 1
}
name vdd m2 -20.5 $y(vdd) 1
name vss m2 -20.5 $y(vss) 1

property FIXED_BBOX {}
property generator "layout/bias.tcl with the kit's sg13g2 device generators"
save $here/bias
quit -noprompt
