# the p half of the circuit lies left of x = 0 and the n half mirrors it
# metal2 runs down the device columns, metal3 along the tracks and metal4 between rows
set here [file dirname [file normalize [info script]]]
file delete -force $here/ota1.mag
load ota1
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

# via n joins metal n to metal n+1; pads of 0.4 um keep the metal area rule on lone stacks
proc cut {n x y} {
    if {$n == 5} {
        square m5 $x $y 0.5
        square m6 $x $y 0.82
        square via5 $x $y 0.31
        return
    }
    square m$n $x $y [expr {$n == 1 ? 0.15 : 0.2}]
    square m[expr {$n + 1}] $x $y 0.2
    square via$n $x $y 0.1
}

proc stack {x y from to} {
    for {set n $from} {$n < $to} {incr n} {cut $n $x $y}
}

proc tap {kind x0 y0 x1 y1} {
    rect ${kind}sd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect m1 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect ${kind}sc $x0 $y0 $x1 $y1
}

proc name {net layer x y {port 0}} {
    at [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $net c $layer
    if {$port} {port make}
}

# the generators draw at the origin, so each device is moved 1 mm away until all are placed
proc place {kind params x y {turn 0}} {
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] {doports 0} $params]
    box values -400um -400um 400um 400um
    select area
    if {$turn} {
        rotate 90
        lassign [select bbox] x0 y0 x1 y1
        move e [format %.4fum [expr {$x + 1000 - ($x0 + $x1)/2.0}]]
        move n [format %.4fum [expr {$y + 1000 - ($y0 + $y1)/2.0}]]
    } else {
        move e [format %.4fum [expr {$x + 1000}]]
        move n [format %.4fum [expr {$y + 1000}]]
    }
    select clear
}

proc mos {name kind x y w l nf {params {}}} {
    global dev
    set dev($name) [list $x $y $w $l $nf]
    place $kind [dict merge [list w $w l $l nf $nf guard 0 conn_gates 1 viagate 0] $params] $x $y
}

# source and drain columns, numbered from the left
proc colx {name k} {
    global dev
    lassign $dev($name) x y w l nf
    expr {$x + ($k - $nf/2.0)*($l + 0.38)}
}

proc evens {nf} {set r {}; for {set k 0} {$k <= $nf} {incr k 2} {lappend r $k}; return $r}
proc odds {nf} {set r {}; for {set k 1} {$k <= $nf} {incr k 2} {lappend r $k}; return $r}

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

# gate strap taken past the outer column to a via and a metal2 stub to a metal3 track
proc gate {name side end ytrack} {
    global dev
    lassign $dev($name) x y w l nf
    set ys [expr {$y + ($side eq "top" ? 1 : -1)*($w/2.0 + 0.22)}]
    set c [colx $name [expr {$end eq "left" ? 0 : $nf}]]
    set xv [expr {$c + ($end eq "left" ? -0.75 : 0.75)}]
    rect m1 [expr {min($c, $xv)}] [expr {$ys - 0.08}] [expr {max($c, $xv)}] [expr {$ys + 0.08}]
    cut 1 $xv $ys
    vwire m2 $xv $ys $ytrack
    cut 2 $xv $ytrack
}

# row centres from the bottom: miller capacitors, nulling resistors, nmos, input pair, pmos, cmfb switches, cmfb capacitors
set y(cc) 0.0
set y(rlow) 14.5
set y(rhigh) 17.5
set y(nmos) 23.2
set y(pair) 38.8
set y(pmos) 54.5
set y(pswitch) 59.3
set y(nswitch) 71.0
set y(caps) 79.5

# tracks
set t(vss) 20.5
set t(d1p) 25.0
set t(d1n) 26.0
set t(out_nmos) 27.0
set t(inn) 28.05
set t(d1n_pair) [expr {$y(pair) - 6.5}]
set t(d1p_pair) [expr {$y(pair) - 3.0}]
set t(tail_pair) [expr {$y(pair) + 6.5}]
set t(inp) [expr {$y(pair) + 10.75}]
set t(pmos) 51.9
set t(vdd) 56.9
set t(sa) 61.4
set t(out) 62.2
set t(vcmo) 63.0
set t(tail) 63.8
set t(ph1b) 64.6
set t(ph2b) 65.4
set t(ph1) 66.2
set t(ph2) 67.0
set t(vctl) 67.8
set t(vcmn) 68.6
set t(sb) 69.4
set t(vss_top) 72.8

# miller capacitors, four 0.5 pF units a side
foreach x {-71 -51 -31 -11 11 31 51 71} {
    place cap_cmim {w 18.2 l 18.2} $x $y(cc)
}

# nulling resistors, each two straight 75 um segments in series
foreach x {-41 41} {
    place rppd {w 2 l 75 bar 0 guard 0} $x $y(rlow) 1
    place rppd {w 2 l 75 bar 0 guard 0} $x $y(rhigh) 1
}

# first-stage loads in abba pairs of fingers between two dummy fingers, and the second-stage drivers
mos loads sg13_lv_nmos 0 $y(nmos) 1.5 4 26 {conn_gates 0}
mos drvp sg13_lv_nmos -62 $y(nmos) 1.5 1 4
mos drvn sg13_lv_nmos 62 $y(nmos) 1.5 1 4

# input pair in abba pairs of fingers between two dummy fingers
mos pair sg13_lv_pmos 0 $y(pair) 20 1.6 18 {conn_gates 0 viagate 100}

# second-stage sources and the tail
mos srcp sg13_lv_pmos -49.5 $y(pmos) 2 1 32
mos tail sg13_lv_pmos 0 $y(pmos) 2 1 36
mos srcn sg13_lv_pmos 49.5 $y(pmos) 2 1 32

# cmfb mirror over the tail, and the pmos halves of the switches
mos tailcm sg13_lv_pmos -9.5 $y(pswitch) 2 1 12
mos cmdio sg13_lv_pmos 6 $y(pswitch) 2 1 8
foreach {name x} {soutpp -48 srefpp -43 srefnp 43 soutnp 48} {
    mos $name sg13_lv_pmos $x $y(pswitch) 1 0.13 4
}

# cmfb control and the nmos switches
mos cmctl sg13_lv_nmos 18 $y(nswitch) 1 2 4
foreach {name x} {soutpn -38 srefpn -34 sctlp -30 snomp -26 snomn 26 sctln 30 srefnn 34 soutnn 38} {
    mos $name sg13_lv_nmos $x $y(nswitch) 0.5 0.13 4
}

# cmfb capacitors, switched units outside and sense units inside
for {set i 0} {$i < 16} {incr i} {
    place cap_cmim {w 7 l 7} [expr {($i - 7.5)*8.8}] $y(caps)
}

box values 500um 500um 1500um 1500um
select area
move w 1000um
move s 1000um
select clear

# miller plates joined, bottoms out to the output trunks, tops to the resistors
foreach s {-1 1} {
    rect m5 [expr {$s*1.3}] -9.7 [expr {$s*80.7}] 9.7
    foreach x {21 41 61} {
        rect m6 [expr {$s*$x - 1.1}] -8.9 [expr {$s*$x + 1.1}] 8.9
    }
    set xc [expr {$s*3.26}]
    rect m6 [expr {$xc - 0.82}] 8.0 [expr {$xc + 0.82}] 12.2
    stack $xc 11.4 4 6
    vwire m4 $xc 11.25 $y(rlow)
    stack $xc $y(rlow) 2 4
    rect m5 [expr {$s*80.7}] -1 [expr {$s*84.3}] 1
    cut 4 [expr {$s*84}] 0
    vwire m4 [expr {$s*84}] -0.15 [expr {$t(out) + 0.2}] 0.5
}

# resistor segments joined at their outer ends, inner ends to d1 and to the miller tops
foreach s {-1 1} {
    rect m2 [expr {$s*78.74 - 0.185}] $y(rlow) [expr {$s*78.74 + 0.185}] $y(rhigh)
    stack [expr {$s*3.26}] $y(rhigh) 2 4
}
vwire m4 -3.26 [expr {$y(rhigh) - 0.15}] [expr {$t(d1p_pair) + 0.15}]
vwire m4 3.26 [expr {$y(rhigh) - 0.15}] [expr {$t(d1n_pair) + 0.15}]
foreach {x net} {-3.26 d1p 3.26 d1n} {
    cut 3 $x $t($net)
    cut 3 $x $t(${net}_pair)
}

# nmos row, sources down to the vss strap over the substrate tap, drains up to the d1 and output tracks
tap p -66 20.35 66 20.65
rect m2 -87.3 20.0 66 21.0
for {set x -64} {$x <= 64} {incr x 4} {cut 1 $x 20.5}
col loads [concat 0 26 [odds 26]] $t(vss) 0
foreach u {0 1 2 3 4 5 6 7 8 9 10 11} side {p n n p p n n p p n n p} {
    col loads [expr {2*$u + 2}] $t(d1$side)
}
foreach name {drvp drvn} {
    col $name [evens 4] $t(vss) 0
    col $name [odds 4] $t(out_nmos)
}
hwire m3 $t(d1p) -65.9 48.5
hwire m3 $t(d1n) -48.5 65.9
hwire m3 $t(out_nmos) -84.3 -60.4
hwire m3 $t(out_nmos) 60.4 84.3
gate drvp top left $t(d1p)
gate drvn top right $t(d1n)
cut 3 -84 $t(out_nmos)
cut 3 84 $t(out_nmos)

# load gates strapped on metal1, dummy gates tied to their outer vss columns
set yg [expr {$y(nmos) + 0.97}]
rect m1 [expr {[colx loads 1] + 0.21}] [expr {$yg - 0.08}] [expr {[colx loads 25] - 0.21}] [expr {$yg + 0.08}]
foreach {k d} {0 1 26 -1} {
    set c [colx loads $k]
    rect m1 [expr {$c - $d*0.15}] [expr {$y(nmos) + 0.5}] [expr {$c + $d*1.0}] [expr {$yg + 0.08}]
}

# input pair, sources and drains on metal3 straps across the fingers
set pairunits {p n n p p n n p}
foreach k [concat 0 18 [odds 18]] {
    vwire via2 [colx pair $k] [expr {$t(tail_pair) - 0.5}] [expr {$t(tail_pair) + 0.5}] 0.2
}
foreach u {0 1 2 3 4 5 6 7} side $pairunits {
    set yt $t(d1${side}_pair)
    vwire via2 [colx pair [expr {2*$u + 2}]] [expr {$yt - 0.5}] [expr {$yt + 0.5}] 0.2
}
hwire m3 $t(tail_pair) -19.45 19.45 1.2
hwire m3 $t(d1p_pair) -18.0 18.0 1.2
hwire m3 $t(d1n_pair) -18.0 18.0 1.2

# summing-node gates, inp on a short metal2 line over the top pads and inn under the bottom pads
set ytop [expr {$y(pair) + 10.0}]
set ybot [expr {$y(pair) - 10.0}]
foreach u {0 1 2 3 4 5 6 7} side $pairunits {
    foreach f [list [expr {2*$u + 1}] [expr {2*$u + 2}]] {
        set fx [expr {([colx pair $f] + [colx pair [expr {$f + 1}]])/2.0}]
        if {$side eq "p"} {
            rect m2 [expr {$fx - 0.69}] [expr {$ytop + 0.2}] [expr {$fx + 0.69}] [expr {$t(inp) - 0.1}]
        } else {
            rect m2 [expr {$fx - 0.69}] [expr {$t(inn) + 0.1}] [expr {$fx + 0.69}] [expr {$ybot - 0.2}]
        }
    }
}
hwire m2 $t(inp) -15.54 15.54 0.3
hwire m2 $t(inn) -11.58 11.58 0.3
foreach {k d} {0 1 18 -1} {
    set c [colx pair $k]
    rect m2 [expr {$c - $d*0.1}] [expr {$ytop - 0.5}] [expr {$c + $d*1.0}] [expr {$ytop + 0.365}]
}

# pair well tied to the tail
foreach s {-1 1} {
    set xt [expr {$s*19.3}]
    tap n [expr {$xt - 0.15}] [expr {$y(pair) - 9.5}] [expr {$xt + 0.15}] [expr {$y(pair) + 9.5}]
    stack $xt $t(tail_pair) 1 3
}
rect nwell -19.9 [expr {$y(pair) - 10.4}] 19.9 [expr {$y(pair) + 10.4}]

# pmos rows in one vdd well, sources to the vdd strap over the well tap
rect nwell -72.5 53.0 72.5 61.0
tap n -71.8 56.75 71.8 57.05
rect m2 -72.0 56.2 72.0 57.6
for {set x -70} {$x <= 70} {incr x 4} {cut 1 $x 56.9}
foreach {name nf} {srcp 32 tail 36 srcn 32} {
    col $name [evens $nf] $t(vdd) 0
    col $name [odds $nf] $t(pmos)
}
hwire m3 $t(pmos) -84.3 -28.5
hwire m3 $t(pmos) -23.7 23.7
hwire m3 $t(pmos) 28.5 84.3
cut 3 -84 $t(pmos)
cut 3 84 $t(pmos)
vwire m3 0 $t(tail_pair) $t(pmos) 0.4
foreach yb [list [expr {$y(pmos) - 1.22}] [expr {$y(pmos) + 1.22}]] {
    rect m1 [colx srcp 32] [expr {$yb - 0.08}] [colx tail 0] [expr {$yb + 0.08}]
    rect m1 [colx tail 36] [expr {$yb - 0.08}] [colx srcn 0] [expr {$yb + 0.08}]
}

# cmfb mirror, gates joined between the two devices and taken to the ncm track
col tailcm [evens 12] $t(vdd) 0
col cmdio [evens 8] $t(vdd) 0
col tailcm [odds 12] $t(tail)
col cmdio [odds 8] $t(tail)
set yb [expr {$y(pswitch) + 1.22}]
rect m1 [colx tailcm 12] [expr {$yb - 0.08}] [colx cmdio 0] [expr {$yb + 0.08}]
set xn [expr {([colx tailcm 12] + [colx cmdio 0])/2.0}]
cut 1 $xn $yb
vwire m2 $xn $yb $t(tail)
cut 2 $xn $t(tail)
hwire m3 $t(tail) -16.6 -2.4
hwire m3 $t(tail) [expr {$xn - 0.2}] 20.6
vwire m4 -9 $t(pmos) $t(tail)
cut 3 -9 $t(pmos)
cut 3 -9 $t(tail)

# switches, even columns to one side of the switch and odd columns to the other
foreach {name a b g end} {soutpp sa out ph1b left srefpp sa vcmo ph2b left srefnp sa vcmo ph2b right soutnp sa out ph1b right} {
    col $name [evens 4] $t($a)
    col $name [odds 4] $t($b)
    gate $name top $end $t($g)
}
foreach {name a b g end} {soutpn sa out ph1 left srefpn sa vcmo ph2 left sctlp sb vctl ph1 left snomp sb vcmn ph2 left
                          snomn sb vcmn ph2 right sctln sb vctl ph1 right srefnn sa vcmo ph2 right soutnn sa out ph1 right} {
    col $name [evens 4] $t($a)
    col $name [odds 4] $t($b)
    gate $name bottom $end $t($g)
}

# cmfb control, sources up to a vss strap over the substrate tap, which a metal4 trunk joins to the lower one
col cmctl [odds 4] $t(tail)
col cmctl [evens 4] $t(vss_top) 0
gate cmctl bottom left $t(vctl)
tap p -40 72.65 40 72.95
rect m2 -87.3 72.3 40 73.3
for {set x -38} {$x <= 38} {incr x 4} {cut 1 $x 72.8}
stack -87 $t(vss) 2 4
stack -87 $t(vss_top) 2 4
vwire m4 -87 $t(vss) $t(vss_top) 0.5

# tracks between the switch rows
foreach s {-1 1} {
    hwire m3 $t(sa) [expr {$s*49.3}] [expr {$s*32.8}]
    hwire m3 $t(out) [expr {$s*84.3}] [expr {$s*30.6}]
    hwire m3 $t(sb) [expr {$s*39.8}] [expr {$s*24.8}]
    cut 3 [expr {$s*84}] $t(out)
}
foreach {net x} {vcmo 43.7 ph1b 50.0 ph2b 45.0 ph1 40.0 ph2 36.0 vctl 30.7 vcmn 26.7} {
    hwire m3 $t($net) -$x $x
}

# cmfb plates joined in groups: switched tops, all sense tops, and each group of bottoms
foreach {i0 i1} {0 3 4 11 12 15} {
    for {set i $i0} {$i < $i1} {incr i} {
        set xg [expr {($i - 7.0)*8.8}]
        rect m6 [expr {$xg - 1.1}] [expr {$y(caps) - 3.3}] [expr {$xg + 1.1}] [expr {$y(caps) + 3.3}]
    }
}
foreach {i0 i1} {0 3 4 7 8 11 12 15} {
    rect m5 [expr {($i0 - 7.5)*8.8 - 4.1}] [expr {$y(caps) - 4.1}] [expr {($i1 - 7.5)*8.8 + 4.1}] [expr {$y(caps) + 4.1}]
}

# cmfb plates down to the tracks on metal4, bottoms through metal5 tabs, tops through TopMetal1 tabs
set ytab [expr {$y(caps) - 4.1}]
foreach {x net} {-45 sa -30.8 out 30.8 out 45 sa} {
    rect m5 [expr {$x - 0.3}] [expr {$ytab - 1.3}] [expr {$x + 0.3}] $ytab
    cut 4 $x [expr {$ytab - 1.0}]
    vwire m4 $x [expr {$ytab - 1.0}] $t($net)
    cut 3 $x $t($net)
}
foreach {x net} {-39.6 sb -4.4 vctl 39.6 sb} {
    rect m6 [expr {$x - 0.82}] 72.4 [expr {$x + 0.82}] [expr {$y(caps) - 3.2}]
    stack $x 73.1 4 6
    vwire m4 $x 73.1 $t($net)
    cut 3 $x $t($net)
}

# ports in the order of the schematic
name inp m2 0 $t(inp) 1
name inn m2 0 $t(inn) 1
name outp m4 -84 40 1
name outn m4 84 40 1
name vbp m1 -26.1 [expr {$y(pmos) - 1.22}] 1
name vbn m1 0 $yg 1
name vcmn m3 0 $t(vcmn) 1
name vcmo m3 0 $t(vcmo) 1
name ph1 m3 0 $t(ph1) 1
name ph1b m3 0 $t(ph1b) 1
name ph2 m3 0 $t(ph2) 1
name ph2b m3 0 $t(ph2b) 1
name vdd m2 0 $t(vdd) 1
name vss m2 0 $t(vss) 1

# inner nets under their schematic names, for the benches' probes
name tail m3 0 $t(pmos)
name d1p m3 0 $t(d1p)
name d1n m3 0 $t(d1n)
name ncm m3 10 $t(tail)
name vctl m3 -10 $t(vctl)
name czp m4 -3.26 12.5
name czn m4 3.26 12.5
name sap m3 -40 $t(sa)
name san m3 40 $t(sa)
name sbp m3 -28 $t(sb)
name sbn m3 28 $t(sb)

property FIXED_BBOX {}
property generator "layout/ota1.tcl with the kit's sg13g2 device generators"
save $here/ota1

# magic leaves the rppd implant block (EXTBlock) out of its gds and drops mask-hint values on save,
# so the hint over both resistors is written into the saved file, in its 5 nm units
set hint "string MASKHINTS_EXTBLOCK"
foreach v {-79.11 13.3 -2.89 18.7 2.89 13.3 79.11 18.7} {
    append hint " " [expr {round($v*200)}]
}
set f [open $here/ota1.mag]
set text [read $f]
close $f
regsub {(<< properties >>\n)} $text "\\1$hint\n" text
set f [open $here/ota1.mag w]
puts -nonewline $f $text
close $f
quit -noprompt
