# strongarm core above the vss strap, buffers and sr latch below it, the a side left of x = 0 and the b side
# mirroring it; input pair and cross-coupled pair in abba rows of single fingers
# each nmos of the latch sits under the pmos of its side at the same x, so gates join on a metal1 line and
# drains on a metal2 line; metal4 joins the channels at the ends
set here [file dirname [file normalize [info script]]]
file delete -force $here/cmp.mag
load cmp
units microns
source $here/draw.tcl

# via n joins metal n to metal n+1; vias up to metal3 and metal4 are recorded so that each track reaches
# only its own vias
proc cut {n x y} {
    global reach
    if {$n >= 2} {lappend reach([format %.3f $y]) $x}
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
proc mos {name kind x y w l nf} {
    global dev
    set dev($name) [list $x $y $w $l $nf]
    box values 0 0 0 0
    sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] \
        [list w $w l $l nf $nf guard 0 conn_gates 0 viagate 0 doports 0]]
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

proc gatey {name side} {
    global dev
    lassign $dev($name) x y w l nf
    expr {$y + ($side eq "top" ? 1 : -1)*($w/2.0 + 0.22)}
}

# column continued on metal2 to a track, with a via to metal3 unless the track is a metal2 strap
proc col {name k ytrack {via 1}} {
    global dev
    lassign $dev($name) x y w l nf
    set edge [expr {$ytrack > $y ? $y + $w/2.0 - 0.1 : $y - $w/2.0 + 0.1}]
    set end [expr {$ytrack > $y ? $ytrack + 0.15 : $ytrack - 0.15}]
    vwire m2 [colx $name $k] $edge $end 0.2
    if {$via} {cut 2 [colx $name $k] $ytrack}
}

# track on metal3 from its first via to its last, on one side of x = 0 or both, or on to an edge for a port
proc track {y side {edge ""}} {
    global reach left right
    set xs {}
    foreach x $reach([format %.3f $y]) {
        if {$side eq "both" || ($side eq "left" && $x < 0) || ($side eq "right" && $x > 0)} {lappend xs $x}
    }
    if {$edge eq "left"} {lappend xs [expr {$left + 0.2}]}
    if {$edge eq "right"} {lappend xs [expr {$right - 0.2}]}
    set xs [lsort -real $xs]
    hwire m3 $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}]
}

# gate of the outer finger on side k (0 left, else right) taken past the outer column on metal1, then on metal2 to a track
proc gatepin {name k side ytrack} {
    global dev
    lassign $dev($name) x y w l nf
    set ys [gatey $name $side]
    set xv [expr {$k == 0 ? [colx $name 0] - 0.75 : [colx $name $nf] + 0.75}]
    rect m1 [fingerx $name [expr {min($k, $nf - 1)}]] [expr {$ys - 0.08}] $xv [expr {$ys + 0.08}]
    cut 1 $xv $ys
    vwire m2 $xv $ys [expr {$ytrack + ($ytrack > $ys ? 0.15 : -0.15)}]
    cut 2 $xv $ytrack
}

# unwired gate pads brought to the metal1 area rule, widened on a single finger and lengthened outwards
# between fingers, so that they reach no further towards the tracks than they must
proc padfill {name side} {
    global dev
    lassign $dev($name) x y w l nf
    set ys [gatey $name $side]
    if {$nf == 1} {
        rect m1 [expr {$x - 0.31}] [expr {$ys - 0.08}] [expr {$x + 0.31}] [expr {$ys + 0.08}]
        return
    }
    set s [expr {$side eq "top" ? 1 : -1}]
    for {set k 0} {$k < $nf} {incr k} {
        set fx [fingerx $name $k]
        rect m1 [expr {$fx - 0.13}] [expr {$ys - $s*0.08}] [expr {$fx + 0.13}] [expr {$ys + $s*0.28}]
    }
}

# rows and tracks, from the logic's vdd strap up to the core's
set y(vddl) -13.4
set y(lp) -10.6
set y(ln) -2.5
set y(vss) 0.0
set y(tail) 2.5
set y(pair) 8.2
set y(nlatch) 12.0
set y(plat) 18.4
set y(vdd) 21.0

set t(clk1) 4.2
set t(tail) 5.0
set t(inp) 5.8
set t(inn) 6.6
set t(dia2) 9.6
set t(dib2) 10.4
set t(dia) 13.6
set t(outa) 14.4
set t(clk) 15.2
set t(outb) 16.0
set t(dib) 16.8
# the a and b sides of the logic share tracks, each on its own side of x = 0
foreach net {outa na1 seta v vb rst net2} ty {-4.0 -4.8 -5.6 -6.4 -7.2 -8.0 -8.8} {
    set t(l$net) $ty
}
foreach net {outb nb1 setb} {set t(l$net) $t(l[string map {b a} $net])}
set left -15.5
set right 15.5

# tail in two fingers about the tail column
mos tail sg13_lv_nmos 0 $y(tail) 1 0.13 2

# input pair, a b b a; each finger's drain column lines up with the source column of the latch nmos above
foreach {name xc} {ia1 -4.5 ib1 -1.5 ib2 1.5 ia2 4.5} {
    set s [expr {$xc < 0 ? 1 : -1}]
    mos $name sg13_lv_nmos [expr {$xc + $s*0.185}] $y(pair) 0.5 0.5 1
}

# cross-coupled pair, a b b a, nmos under pmos; precharge devices outside the pmos
foreach {side xc} {a1 -4.5 b1 -1.5 b2 1.5 a2 4.5} {
    mos n$side sg13_lv_nmos $xc $y(nlatch) 0.5 0.13 1
    mos p$side sg13_lv_pmos $xc $y(plat) 0.5 0.13 1
}
foreach {name xc} {rda -10.5 ra -7.5 rb 7.5 rdb 10.5} {
    mos $name sg13_lv_pmos $xc $y(plat) 0.5 0.13 1
}

# logic nmos: buffers a and b, a21oi and nand2 of the sr latch
mos n1a sg13_lv_nmos -12 $y(ln) 0.74 0.13 1
mos n0a sg13_lv_nmos -9 $y(ln) 0.55 0.13 1
mos an0 sg13_lv_nmos -6 $y(ln) 0.74 0.13 1
mos an12 sg13_lv_nmos -2.5 $y(ln) 0.74 0.13 2
mos nn sg13_lv_nmos 2.5 $y(ln) 0.74 0.13 2
mos n0b sg13_lv_nmos 9 $y(ln) 0.55 0.13 1
mos n1b sg13_lv_nmos 12 $y(ln) 0.74 0.13 1

# logic pmos under their nmos
mos p1a sg13_lv_pmos -12 $y(lp) 1.12 0.13 1
mos p0a sg13_lv_pmos -9 $y(lp) 0.84 0.13 1
mos ap2 sg13_lv_pmos -6 $y(lp) 1.12 0.13 1
mos ap01 sg13_lv_pmos -2.5 $y(lp) 1.12 0.13 2
mos np sg13_lv_pmos 2.5 $y(lp) 1.12 0.13 2
mos p0b sg13_lv_pmos 9 $y(lp) 0.84 0.13 1
mos p1b sg13_lv_pmos 12 $y(lp) 1.12 0.13 1

box values 500um 500um 1500um 1500um
select area
move w 1000um
move s 1000um
select clear

# tail: sources down to vss, the shared drain up to the tail track, gates up to clk at both ends
col tail 0 $y(vss) 0
col tail 2 $y(vss) 0
col tail 1 $t(tail)
set ys [gatey tail top]
rect m1 [expr {[colx tail 0] - 0.75}] [expr {$ys - 0.08}] [expr {[colx tail 2] + 0.75}] [expr {$ys + 0.08}]
foreach xv [list [expr {[colx tail 0] - 0.75}] [expr {[colx tail 2] + 0.75}]] {
    cut 1 $xv $ys
    vwire m2 $xv $ys [expr {$t(clk1) + 0.15}]
    cut 2 $xv $t(clk1)
}
padfill tail bottom

# input pair: drains straight up to the latch, sources down to the tail track, gates down to the inputs
foreach {name outer inner net} {ia1 0 1 inp ib1 0 1 inn ib2 1 0 inn ia2 1 0 inp} {
    col $name $inner $t(tail)
    gatepin $name $outer bottom $t($net)
    padfill $name top
}
foreach {name outer net} {ia1 0 dia2 ib1 0 dib2 ib2 1 dib2 ia2 1 dia2} {
    set xd [colx $name $outer]
    vwire m2 $xd [expr {$y(pair) + 0.15}] [expr {$y(nlatch) - 0.15}] 0.2
    cut 2 $xd $t($net)
}

# latch: drains joined on metal2 with a via to their track, gates on a metal1 line with a jog to the other
# side's track; pmos sources up to vdd
foreach {side outer own other} {a1 0 outa outb b1 0 outb outa b2 1 outb outa a2 1 outa outb} {
    set inner [expr {1 - $outer}]
    set xd [colx n$side $inner]
    vwire m2 $xd [expr {$y(nlatch) + 0.15}] [expr {$y(plat) - 0.15}] 0.2
    cut 2 $xd $t($own)
    set xc [lindex $dev(n$side) 0]
    vwire m1 $xc [expr {[gatey n$side top] - 0.08}] [expr {[gatey p$side bottom] + 0.08}] 0.16
    set xj [expr {$xc + ($outer == 0 ? -0.75 : 0.75)}]
    rect m1 $xc [expr {$t($other) - 0.08}] $xj [expr {$t($other) + 0.08}]
    stack $xj $t($other) 1 3
    col p$side $outer $y(vdd) 0
    padfill n$side bottom
    padfill p$side top
}

# precharge: drains down to their tracks, gates down to clk, sources up to vdd
foreach {name outer net} {rda 0 dia ra 0 outa rb 1 outb rdb 1 dib} {
    set inner [expr {1 - $outer}]
    col $name $inner $t($net)
    col $name $outer $y(vdd) 0
    gatepin $name $outer bottom $t(clk)
    padfill $name top
}

# core tracks, joined between channels and down to the logic on metal4 at the ends
# in the upper channel clk lies between outa and outb, and each inner node beside its own output
# dib's lower track runs on as far as dia's, which must reach both outer fingers
# each metal4 pair spans the same heights on both sides, so a line runs on past its via where its twin
# has further to go
foreach {x from to} [list -12.6 $t(dia2) $t(dia) 12.6 $t(dib2) $t(dib) -13.4 $t(clk1) $t(clk) 13.4 $t(clk1) $t(clk) \
                          -14.2 $t(outa) $t(louta) 14.2 $t(outb) $t(loutb)] {
    cut 3 $x $from
    cut 3 $x $to
}
foreach {x low high} [list -12.6 $t(dia2) $t(dib) 12.6 $t(dia2) $t(dib) -13.4 $t(clk1) $t(clk) 13.4 $t(clk1) $t(clk) \
                           -14.2 $t(louta) $t(outb) 14.2 $t(louta) $t(outb)] {
    vwire m4 $x [expr {$low - 0.2}] [expr {$high + 0.2}]
}

# logic nmos: sources up to vss, drains and gates down to the channel
foreach {name drain src gate gnet} {n1a 0 1 0 lna1 n0a 0 1 0 louta an0 0 1 0 lrst n0b 1 0 1 loutb n1b 1 0 1 lnb1} {
    set net [dict get {n1a lseta n0a lna1 an0 lv n0b lnb1 n1b lsetb} $name]
    col $name $drain $t($net)
    col $name $src $y(vss) 0
    gatepin $name $gate bottom $t($gnet)
    padfill $name top
}
col an12 0 $t(lv)
col an12 2 $y(vss) 0
gatepin an12 0 bottom $t(lseta)
gatepin an12 1 bottom $t(lvb)
padfill an12 top
col nn 0 $t(lvb)
col nn 2 $y(vss) 0
gatepin nn 0 bottom $t(lsetb)
gatepin nn 1 bottom $t(lv)
padfill nn top

# logic pmos: sources down to vdd, drains and gates up to the channel
foreach {name drain src gate gnet} {p1a 0 1 0 lna1 p0a 0 1 0 louta p0b 1 0 1 loutb p1b 1 0 1 lnb1} {
    set net [dict get {p1a lseta p0a lna1 p0b lnb1 p1b lsetb} $name]
    col $name $drain $t($net)
    col $name $src $y(vddl) 0
    gatepin $name $gate top $t($gnet)
    padfill $name bottom
}
col ap2 0 $t(lv)
col ap2 1 $t(lnet2)
gatepin ap2 0 top $t(lrst)
padfill ap2 bottom
col ap01 0 $y(vddl) 0
col ap01 1 $t(lnet2)
col ap01 2 $y(vddl) 0
gatepin ap01 0 top $t(lseta)
gatepin ap01 1 top $t(lvb)
padfill ap01 bottom
col np 0 $t(lvb)
col np 1 $y(vddl) 0
col np 2 $t(lvb)
gatepin np 0 top $t(lsetb)
gatepin np 1 top $t(lv)
padfill np bottom

# the series node's column is wired to nothing, so its metal2 is widened to the area rule
foreach name {an12 nn} {vwire m2 [colx $name 1] [expr {$y(ln) - 0.4}] [expr {$y(ln) + 0.4}]}

# supply straps over their taps, the two vdd straps joined on metal4 at both ends, so that outa and outb
# see the same supply beside their metal4
rect nwell -12.2 17.3 12.2 21.7
tap n -11.5 20.85 11.5 21.15
rect m2 $left 20.6 $right 21.4
for {set x -11} {$x <= 11} {incr x 2} {cut 1 $x $y(vdd)}
tap p -14.5 -0.15 14.5 0.15
rect m2 $left -0.4 $right 0.4
for {set x -14} {$x <= 14} {incr x 2} {cut 1 $x $y(vss)}
rect nwell -14.0 -14.0 14.0 -9.4
tap n -13.3 -13.55 13.3 -13.25
rect m2 $left -13.8 $right -13.0
for {set x -13} {$x <= 13} {incr x 2} {cut 1 $x $y(vddl)}
foreach x {-15.2 15.2} {
    stack $x $y(vdd) 2 4
    stack $x $y(vddl) 2 4
    vwire m4 $x $y(vddl) $y(vdd)
}

# tracks
foreach net {inp inn clk1} {track $t($net) both left}
foreach net {tail dia2 dib2 outa outb clk} {track $t($net) both}
hwire m3 $t(dib2) [expr {-[colx ia2 1] - 0.2}] 0
track $t(dia) left
track $t(dib) right
foreach net {outa na1 seta} {
    track $t(l$net) left
    track $t(l$net) right
}
track $t(lrst) both left
foreach net {v vb} {track $t(l$net) both right}
track $t(lnet2) both

# ports in the order of the schematic
name inp m3 [expr {$left + 0.3}] $t(inp) 1
name inn m3 [expr {$left + 0.3}] $t(inn) 1
name clk m3 [expr {$left + 0.3}] $t(clk1) 1
name rst m3 [expr {$left + 0.3}] $t(lrst) 1
name v m3 [expr {$right - 0.3}] $t(lv) 1
name vb m3 [expr {$right - 0.3}] $t(lvb) 1
name vdd m2 [expr {$left + 0.3}] $y(vdd) 1
name vss m2 [expr {$left + 0.3}] $y(vss) 1

# inner nets under their schematic names, for the benches' probes
name tail m3 0 $t(tail)
name dia m3 -11.5 $t(dia)
name dib m3 11.5 $t(dib)
name outa m3 -9 $t(outa)
name outb m3 9 $t(outb)
name seta m3 -10 $t(lseta)
name setb m3 10 $t(lsetb)

property FIXED_BBOX {}
property generator "layout/cmp.tcl with the kit's sg13g2 device generators"
save $here/cmp
quit -noprompt
