# ota1 and ota2 from one drawing: the caller sets the cell name and k, the scale of its finger counts,
# capacitor units and currents against ota1, with every length kept and the nulling resistors at k times the width
# the p half of the circuit lies left of x = 0 and the n half mirrors it
# metal2 runs down the device columns, metal3 along the tracks and metal4 between rows
set here [file dirname [file normalize [info script]]]
file delete -force $here/$cell.mag
load $cell
units microns
source $here/draw.tcl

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

# half the width of a row of fingers, to the outer edge of its diffusion or well
proc half {kind l nf} {
    expr {$nf*($l + 0.38)/2.0 + ($kind eq "sg13_lv_pmos" ? 0.46 : 0.15)}
}

# centre of finger f, which lies between columns f and f + 1
proc fingerx {name f} {
    expr {([colx $name $f] + [colx $name [expr {$f + 1}]])/2.0}
}

proc evens {nf} {set r {}; for {set k 0} {$k <= $nf} {incr k 2} {lappend r $k}; return $r}
proc odds {nf} {set r {}; for {set k 1} {$k <= $nf} {incr k 2} {lappend r $k}; return $r}

# the points that each track joins, drawn as one metal3 wire a net once every column is in
proc link {track net x} {
    global reach
    lappend reach($track,$net) $x
}

proc tracks {} {
    global reach t
    foreach key [array names reach] {
        lassign [split $key ,] track net
        set xs [lsort -real $reach($key)]
        hwire m3 $t($track) [expr {[lindex $xs 0] - 0.3}] [expr {[lindex $xs end] + 0.3}]
    }
}

# columns continued on metal2 to a track, with a via to metal3 unless the track is a metal2 strap
proc col {name ks track {net ""} {via 1}} {
    global dev t
    lassign $dev($name) x y w l nf
    set ytrack $t($track)
    set edge [expr {$ytrack > $y ? $y + $w/2.0 - 0.1 : $y - $w/2.0 + 0.1}]
    set end [expr {$ytrack > $y ? $ytrack + 0.15 : $ytrack - 0.15}]
    foreach k $ks {
        vwire m2 [colx $name $k] $edge $end 0.2
        if {$via} {
            cut 2 [colx $name $k] $ytrack
            link $track $net [colx $name $k]
        }
    }
}

# gate strap taken past the outer column to a via and a metal2 stub to a metal3 track
# a single finger's other gate contact gets a short strap too, for the metal1 area rule
proc gate {name side end track net} {
    global dev t
    lassign $dev($name) x y w l nf
    set ys [expr {$y + ($side eq "top" ? 1 : -1)*($w/2.0 + 0.22)}]
    set c [colx $name [expr {$end eq "left" ? 0 : $nf}]]
    set xv [expr {$c + ($end eq "left" ? -0.75 : 0.75)}]
    rect m1 [expr {min($c, $xv)}] [expr {$ys - 0.08}] [expr {max($c, $xv)}] [expr {$ys + 0.08}]
    cut 1 $xv $ys
    vwire m2 $xv $ys $t($track)
    cut 2 $xv $t($track)
    link $track $net $xv
    if {$nf == 1} {
        set yo [expr {2*$y - $ys}]
        rect m1 [expr {[colx $name 0] - 0.2}] [expr {$yo - 0.08}] [expr {[colx $name 1] + 0.2}] [expr {$yo + 0.08}]
    }
}

# nets of the columns under a row of fingers of devices p and n on a shared source s, and d for a dummy,
# from the first column as a source, or else as the first finger's drain
proc columns {fingers} {
    foreach first [list s [lindex $fingers 0]] {
        set c $first
        set nets [list $c]
        foreach f $fingers {
            if {$f eq "d"} {
                if {$c ne "s"} break
                set c s
            } elseif {$c eq "s"} {
                set c $f
            } elseif {$c eq $f} {
                set c s
            } else {
                break
            }
            lappend nets $c
        }
        if {[llength $nets] == [llength $fingers] + 1} {return $nets}
    }
    error "no source and drain columns for $fingers"
}

# fingers of two matched devices of n fingers each: units of two fingers round a shared drain when each device
# has an even number of them, in abba-baab order where the count allows it and otherwise abba, or else single
# fingers in abba order
proc matched {n} {
    set r {}
    if {$n % 4 == 0} {
        set order [expr {$n % 8 == 0 ? {p n n p n p p n} : {p n n p}}]
        for {set u 0} {$u < $n} {incr u} {
            set side [lindex $order [expr {$u % [llength $order]}]]
            lappend r $side $side
        }
    } else {
        set order {p n n p}
        for {set f 0} {$f < 2*$n} {incr f} {lappend r [lindex $order [expr {$f % 4}]]}
    }
    return $r
}

# dummy fingers a side, two where both ends of the row belong to one device, so that the two devices see
# the same ends
proc dummies {fingers} {
    expr {[lindex $fingers 0] eq [lindex $fingers end] ? 2 : 1}
}

# a matched row with its dummy fingers: in the row where its end columns are sources, or else as devices of
# their own beside it
proc matchedrow {name kind x y w l n params} {
    global row
    set fingers [matched $n]
    set nets [columns $fingers]
    set m [dummies $fingers]
    if {[lindex $nets 0] eq "s" && [lindex $nets end] eq "s"} {
        set ends [lrepeat $m d]
        set fingers [concat $ends $fingers $ends]
        set nets [concat [lrepeat $m s] $nets [lrepeat $m s]]
        mos $name $kind $x $y $w $l [llength $fingers] $params
        set row($name) [list $fingers $nets {}]
    } else {
        mos $name $kind $x $y $w $l [llength $fingers] $params
        set edge [half $kind $l [llength $fingers]]
        set dummies {}
        foreach s {-1 1} end {left right} {
            set xd [expr {$x + $s*($edge + 0.4 + [half $kind $l $m])}]
            mos ${name}_$end $kind $xd $y $w $l $m $params
            lappend dummies ${name}_$end
        }
        set row($name) [list $fingers $nets $dummies]
    }
}

# dummy gates tied to their source columns, one tie a side from the outer column to the innermost dummy's
# column: the row's own dummies, or else each dummy device
proc ties {name} {
    global row dev
    lassign $row($name) fingers nets dummies
    set n [llength $fingers]
    set m [dummies [lsearch -all -inline -not $fingers d]]
    if {[lindex $fingers 0] eq "d"} {
        return [list $name 0 [expr {$m - 1}] 1 $name $n [expr {$n - $m + 1}] -1]
    }
    set r {}
    foreach d $dummies {lappend r $d 0 [expr {[lindex $dev($d) 4] - 1}] 1}
    return $r
}

# half the width of a matched row with its dummies
proc matchedhalf {kind l n} {
    set fingers [matched $n]
    set nets [columns $fingers]
    set m [dummies $fingers]
    if {[lindex $nets 0] eq "s" && [lindex $nets end] eq "s"} {
        return [half $kind $l [expr {2*$n + 2*$m}]]
    }
    expr {[half $kind $l [expr {2*$n}]] + 0.4 + 2*[half $kind $l $m]}
}

# columns of a matched row that carry net, counting in-row dummies as sources
proc colsof {name net} {
    global row
    set r {}
    set k 0
    foreach c [lindex $row($name) 1] {
        if {$c eq $net} {lappend r $k}
        incr k
    }
    return $r
}

# scaled sizes
set rz_l 165.0
set rz_w [expr {2.0*$k}]
set units_cc [expr {round(4*$k)}]
set units_cm [expr {round(4*$k)}]
foreach {part n} {load 12 pair 8 drv 4 src 32 tail 36 tailcm 12 cmdio 8 cmctl 4 switch 4} {
    set nf($part) [expr {round($n*$k)}]
}

# x places, the n half mirroring the p half
set half_drv [half sg13_lv_nmos 1 $nf(drv)]
set half_src [half sg13_lv_pmos 1 $nf(src)]
set half_tail [half sg13_lv_pmos 1 $nf(tail)]
set half_tailcm [half sg13_lv_pmos 1 $nf(tailcm)]
set half_cmdio [half sg13_lv_pmos 1 $nf(cmdio)]
set half_cmctl [half sg13_lv_nmos 2 $nf(cmctl)]
set half_sw [half sg13_lv_nmos 0.13 $nf(switch)]
set x_drv [expr {[matchedhalf sg13_lv_nmos 4 $nf(load)] + 2.0 + $half_drv}]
set x_src [expr {$half_tail + 1.66 + $half_src}]
set x_tailcm [expr {-(0.8 + $half_tailcm)}]
set x_cmdio $half_cmdio
set x_cmctl [expr {2*$half_cmdio + 1.1 + $half_cmctl}]
set pitch_n [expr {$nf(switch)*0.51 + 2.0}]
set pitch_p [expr {$nf(switch)*0.51 + 3.0}]
set x_nsw [expr {max(-$x_tailcm + $half_tailcm, $x_cmctl + $half_cmctl) + 3.1}]
set x_psw [expr {$x_nsw + 4*$pitch_n + 1.0}]
set units_caps [expr {4*$units_cm}]
proc capx {i} {global units_caps; expr {($i - ($units_caps - 1)/2.0)*8.8}}

# the summing-node lane between the two halves: vss, inp, vss, inn, vss on metal4
set x_lane 3.0
set x_pin 1.2
set x_shield 2.4
set x_cc [expr {11 + $x_lane + 20*($units_cc - 1) + 9.7}]

# output trunks outside every row, and the vss trunk outside them
set x_out [expr {max($x_cc + 3.3, $x_drv + $half_drv + 2.75, $x_src + $half_src + 2.0, [capx [expr {$units_caps - 1}]] + 6.1,
                     $x_psw + $pitch_p + $half_sw + 2.75)}]
set x_vss [expr {$x_out + 3.0}]

# nulling resistors folded into an even number of segments that fit between the centre and the trunk
set segments 2
while {$rz_l/$segments > $x_out - 5.3 - $x_lane} {incr segments 2}
set seg_l [expr {$rz_l/$segments}]
set rz_pitch [expr {$rz_w + 1.0}]

# row centres from the bottom: miller capacitors, nulling resistors, nmos, input pair, pmos, cmfb switches, cmfb capacitors
set y(cc) 0.0
for {set j 0} {$j < $segments} {incr j} {set y(r$j) [expr {14.5 + $j*$rz_pitch}]}
set y(rtop) $y(r[expr {$segments - 1}])
set y(nmos) [expr {$y(rtop) + $rz_w/2.0 + 4.7}]
set y(pair) [expr {$y(nmos) + 18.5}]
set y(pmos) [expr {$y(pair) + 17.5}]
set y(pswitch) [expr {$y(pmos) + 4.8}]
set y(nswitch) [expr {$y(pmos) + 16.5}]
set y(caps) [expr {$y(pmos) + 25.0}]

# tracks
set t(vss) [expr {$y(nmos) - 2.7}]
set t(d1p) [expr {$y(nmos) + 1.8}]
set t(d1n) [expr {$y(nmos) + 2.8}]
set t(out_nmos) [expr {$y(nmos) + 3.8}]
set t(inn) [expr {$y(pair) - 11.0}]
set t(d1n_pair) [expr {$y(pair) - 6.5}]
set t(d1p_pair) [expr {$y(pair) - 3.0}]
set t(tail_pair) [expr {$y(pair) + 6.5}]
set t(inp) [expr {$y(pair) + 11.0}]
set t(pmos) [expr {$y(pmos) - 2.6}]
set t(vdd) [expr {$y(pmos) + 2.4}]
# vctl lies two quiet tracks away from the nearest clock
foreach {track dy} {sa 6.9 out 7.7 vcmo 8.5 ph1b 9.3 ph2b 10.1 ph1 10.9 ph2 11.7 vcmn 12.5 tail 13.3 vctl 14.1 sb 14.9} {
    set t($track) [expr {$y(pmos) + $dy}]
}
set t(vss_top) [expr {$y(pmos) + 18.3}]

# miller capacitors, 0.5 pF units
for {set i 0} {$i < $units_cc} {incr i} {
    foreach s {-1 1} {place cap_cmim {w 18.2 l 18.2} [expr {$s*(11 + $x_lane + 20*$i)}] $y(cc)}
}

# nulling resistors, each a series of straight segments
set x_seg [expr {3.5 + $x_lane + $seg_l/2.0}]
for {set j 0} {$j < $segments} {incr j} {
    foreach s {-1 1} {place rppd [list w $rz_w l $seg_l bar 0 guard 0] [expr {$s*$x_seg}] $y(r$j) 1}
}

# first-stage loads in abba pairs of fingers between two dummy fingers, and the second-stage drivers
matchedrow loads sg13_lv_nmos 0 $y(nmos) 1.5 4 $nf(load) {conn_gates 0}
mos drvp sg13_lv_nmos -$x_drv $y(nmos) 1.5 1 $nf(drv)
mos drvn sg13_lv_nmos $x_drv $y(nmos) 1.5 1 $nf(drv)

# input pair, common centroid between dummy fingers
matchedrow pair sg13_lv_pmos 0 $y(pair) 20 1.6 $nf(pair) {conn_gates 0 viagate 100}

# second-stage sources and the tail
mos srcp sg13_lv_pmos -$x_src $y(pmos) 2 1 $nf(src)
mos tail sg13_lv_pmos 0 $y(pmos) 2 1 $nf(tail)
mos srcn sg13_lv_pmos $x_src $y(pmos) 2 1 $nf(src)

# cmfb mirror over the tail, and the pmos halves of the switches
mos tailcm sg13_lv_pmos $x_tailcm $y(pswitch) 2 1 $nf(tailcm)
mos cmdio sg13_lv_pmos $x_cmdio $y(pswitch) 2 1 $nf(cmdio)
foreach {name x} [list soutpp [expr {-$x_psw - $pitch_p}] srefpp -$x_psw srefnp $x_psw soutnp [expr {$x_psw + $pitch_p}]] {
    mos $name sg13_lv_pmos $x $y(pswitch) 1 0.13 $nf(switch)
}

# cmfb control and the nmos switches
mos cmctl sg13_lv_nmos $x_cmctl $y(nswitch) 1 2 $nf(cmctl)
set i 0
foreach {left right} {snomp snomn sctlp sctln srefpn srefnn soutpn soutnn} {
    set x [expr {$x_nsw + $i*$pitch_n}]
    mos $left sg13_lv_nmos -$x $y(nswitch) 0.5 0.13 $nf(switch)
    mos $right sg13_lv_nmos $x $y(nswitch) 0.5 0.13 $nf(switch)
    incr i
}

# cmfb capacitors, switched units outside and sense units inside
for {set i 0} {$i < $units_caps} {incr i} {
    place cap_cmim {w 7 l 7} [capx $i] $y(caps)
}

box values 500um 500um 1500um 1500um
select area
move w 1000um
move s 1000um
select clear

# miller plates joined, bottoms out to the output trunks, tops to the resistors
foreach s {-1 1} net {outp outn} {
    rect m5 [expr {$s*(1.3 + $x_lane)}] -9.7 [expr {$s*$x_cc}] 9.7
    for {set i 0} {$i < $units_cc - 1} {incr i} {
        set x [expr {$s*(21 + $x_lane + 20*$i)}]
        rect m6 [expr {$x - 1.1}] -8.9 [expr {$x + 1.1}] 8.9
    }
    set xc [expr {$s*(3.26 + $x_lane)}]
    rect m6 [expr {$xc - 0.82}] 8.0 [expr {$xc + 0.82}] 12.2
    stack $xc 11.4 4 6
    vwire m4 $xc 11.25 $y(r0)
    stack $xc $y(r0) 2 4
    rect m5 [expr {$s*$x_cc}] -1 [expr {$s*($x_out + 0.3)}] 1
    cut 4 [expr {$s*$x_out}] 0
    vwire m4 [expr {$s*$x_out}] -0.15 [expr {$t(out) + 0.2}] 0.5
}

# resistor segments joined in turn at their outer and inner ends, the first inner end to the miller tops and
# the last to d1
set x_in [expr {3.26 + $x_lane}]
set x_outer [expr {3.5 + $x_lane + $seg_l + 0.24}]
foreach s {-1 1} {
    for {set j 0} {$j < $segments - 1} {incr j} {
        set x [expr {$s*($j % 2 ? $x_in : $x_outer)}]
        rect m2 [expr {$x - 0.185}] $y(r$j) [expr {$x + 0.185}] $y(r[expr {$j + 1}])
    }
    stack [expr {$s*$x_in}] $y(rtop) 2 4
}
vwire m4 -$x_in [expr {$y(rtop) - 0.15}] [expr {$t(d1p_pair) + 0.15}]
vwire m4 $x_in [expr {$y(rtop) - 0.15}] [expr {$t(d1n_pair) + 0.15}]
foreach {x net} [list -$x_in d1p $x_in d1n] {
    cut 3 $x $t($net)
    link $net $net $x
    cut 3 $x $t(${net}_pair)
    link ${net}_pair $net $x
}

# nmos row, sources down to the vss strap over the substrate tap, drains up to the d1 and output tracks
set x_tap [expr {$x_drv + $half_drv + 1.1}]
tap p -$x_tap [expr {$t(vss) - 0.15}] $x_tap [expr {$t(vss) + 0.15}]
rect m2 [expr {-$x_vss - 0.3}] [expr {$t(vss) - 0.5}] $x_tap [expr {$t(vss) + 0.5}]
for {set x [expr {-$x_tap + 2}]} {$x <= $x_tap - 2} {set x [expr {$x + 4}]} {cut 1 $x $t(vss)}
lassign $row(loads) fingers nets dummies
col loads [colsof loads s] vss vss 0
col loads [colsof loads p] d1p d1p
col loads [colsof loads n] d1n d1n
foreach name $dummies {
    set n [lindex $dev($name) 4]
    col $name [lsort -integer [concat [evens $n] [odds $n]]] vss vss 0
}
foreach name {drvp drvn} net {outp outn} {
    col $name [evens $nf(drv)] vss vss 0
    col $name [odds $nf(drv)] out_nmos $net
}
gate drvp top left d1p d1p
gate drvn top right d1n d1n
foreach s {-1 1} net {outp outn} {
    cut 3 [expr {$s*$x_out}] $t(out_nmos)
    link out_nmos $net [expr {$s*$x_out}]
}

# load gates strapped on metal1, dummy gates tied to their outer vss columns
set yg [expr {$y(nmos) + 0.97}]
set first [lsearch -not $fingers d]
set last [expr {[llength $fingers] - 1 - [lsearch -not [lreverse $fingers] d]}]
rect m1 [expr {[colx loads $first] + 0.21}] [expr {$yg - 0.08}] [expr {[colx loads [expr {$last + 1}]] - 0.21}] [expr {$yg + 0.08}]
foreach {name k0 k1 d} [ties loads] {
    rect m1 [expr {[colx $name $k0] - $d*0.15}] [expr {$y(nmos) + 0.5}] [expr {[colx $name $k1] + $d*1.0}] [expr {$yg + 0.08}]
}

# input pair, sources and drains on metal3 straps across the fingers
lassign $row(pair) fingers nets dummies
set x_well [expr {[matchedhalf sg13_lv_pmos 1.6 $nf(pair)] + 2.0}]
set y_well 12.4
foreach k [colsof pair s] {
    vwire via2 [colx pair $k] [expr {$t(tail_pair) - 0.5}] [expr {$t(tail_pair) + 0.5}] 0.2
}
foreach name $dummies {
    for {set k 0} {$k <= [lindex $dev($name) 4]} {incr k} {
        vwire via2 [colx $name $k] [expr {$t(tail_pair) - 0.5}] [expr {$t(tail_pair) + 0.5}] 0.2
    }
}
foreach side {p n} {
    foreach k [colsof pair $side] {
        set yt $t(d1${side}_pair)
        vwire via2 [colx pair $k] [expr {$yt - 0.5}] [expr {$yt + 0.5}] 0.2
        link d1${side}_pair d1$side [colx pair $k]
    }
}
hwire m3 $t(tail_pair) [expr {-$x_well + 0.45}] [expr {$x_well - 0.45}] 1.2

# summing-node gates, inp on a short metal2 line over the top pads and inn under the bottom pads
set ytop [expr {$y(pair) + 10.0}]
set ybot [expr {$y(pair) - 10.0}]
set reach_inp {}
set reach_inn {}
set f 0
foreach side $fingers {
    set fx [fingerx pair $f]
    if {$side eq "p"} {
        rect m2 [expr {$fx - 0.69}] [expr {$ytop + 0.2}] [expr {$fx + 0.69}] [expr {$t(inp) - 0.1}]
        lappend reach_inp [expr {$fx - 0.69}] [expr {$fx + 0.69}]
    } elseif {$side eq "n"} {
        rect m2 [expr {$fx - 0.69}] [expr {$t(inn) + 0.1}] [expr {$fx + 0.69}] [expr {$ybot - 0.2}]
        lappend reach_inn [expr {$fx - 0.69}] [expr {$fx + 0.69}]
    }
    incr f
}
hwire m2 $t(inp) [tcl::mathfunc::min {*}$reach_inp] [tcl::mathfunc::max {*}$reach_inp] 0.3
hwire m2 $t(inn) [tcl::mathfunc::min {*}$reach_inn] [tcl::mathfunc::max {*}$reach_inn] 0.3
foreach {name k0 k1 d} [ties pair] {
    rect m2 [expr {[colx $name $k0] - $d*0.1}] [expr {$ytop - 0.5}] [expr {[colx $name $k1] + $d*1.0}] [expr {$ytop + 0.365}]
}

# pair well, an n+ ring inside it on the tail and a p+ ring outside it on vss
set xr [expr {$x_well - 0.6}]
set yr [expr {$y_well - 0.6}]
foreach s {-1 1} {
    tap n [expr {$s*$xr - 0.15}] [expr {$y(pair) - $yr - 0.15}] [expr {$s*$xr + 0.15}] [expr {$y(pair) + $yr + 0.15}]
    tap n [expr {-$xr + 0.15}] [expr {$y(pair) + $s*$yr - 0.15}] [expr {$xr - 0.15}] [expr {$y(pair) + $s*$yr + 0.15}]
    stack [expr {$s*$xr}] $t(tail_pair) 1 3
}
rect nwell -$x_well [expr {$y(pair) - $y_well}] $x_well [expr {$y(pair) + $y_well}]
set xr [expr {$x_well + 1.0}]
set yr [expr {$y_well + 1.0}]
foreach s {-1 1} {
    tap p [expr {$s*$xr - 0.15}] [expr {$y(pair) - $yr - 0.15}] [expr {$s*$xr + 0.15}] [expr {$y(pair) + $yr + 0.15}]
    tap p [expr {-$xr + 0.15}] [expr {$y(pair) + $s*$yr - 0.15}] [expr {$xr - 0.15}] [expr {$y(pair) + $s*$yr + 0.15}]
}
set y_ring [expr {$y(pair) - $yr}]

# summing nodes down the lane to the bottom edge, which faces caps1, between vss shields tied to the strap
# and to the p+ ring
set y_edge -9.7
stack -$x_pin $t(inp) 2 4
vwire m4 -$x_pin $y_edge [expr {$t(inp) + 0.2}]
stack $x_pin $t(inn) 2 4
vwire m4 $x_pin $y_edge [expr {$t(inn) + 0.2}]
foreach x [list -$x_shield 0 $x_shield] {
    vwire m4 $x $y_edge [expr {$t(inp) + 0.4}]
    stack $x $t(vss) 2 4
    stack $x $y_ring 1 4
}

# pmos rows in one vdd well, sources to the vdd strap over the well tap
set x_pwell [expr {max($x_src + $half_src, $x_psw + $pitch_p + $half_sw) + 0.5}]
rect nwell -$x_pwell [expr {$y(pmos) - 1.5}] $x_pwell [expr {$y(pmos) + 6.5}]
tap n [expr {-$x_pwell + 0.7}] [expr {$t(vdd) - 0.15}] [expr {$x_pwell - 0.7}] [expr {$t(vdd) + 0.15}]
rect m2 [expr {-$x_pwell + 0.5}] [expr {$t(vdd) - 0.7}] [expr {$x_pwell - 0.5}] [expr {$t(vdd) + 0.7}]
for {set x [expr {-$x_pwell + 2.5}]} {$x <= $x_pwell - 2.5} {set x [expr {$x + 4}]} {cut 1 $x $t(vdd)}
foreach {name net} {srcp outp tail tail srcn outn} {
    set n [lindex $dev($name) 4]
    col $name [evens $n] vdd vdd 0
    col $name [odds $n] pmos $net
}
foreach s {-1 1} net {outp outn} {
    cut 3 [expr {$s*$x_out}] $t(pmos)
    link pmos $net [expr {$s*$x_out}]
}
vwire m3 0 $t(tail_pair) $t(pmos) 0.4
link pmos tail -0.2
link pmos tail 0.2
foreach yb [list [expr {$y(pmos) - 1.22}] [expr {$y(pmos) + 1.22}]] {
    rect m1 [colx srcp $nf(src)] [expr {$yb - 0.08}] [colx tail 0] [expr {$yb + 0.08}]
    rect m1 [colx tail $nf(tail)] [expr {$yb - 0.08}] [colx srcn 0] [expr {$yb + 0.08}]
}

# cmfb mirror, gates joined between the two devices and taken to the ncm track
col tailcm [evens $nf(tailcm)] vdd vdd 0
col cmdio [evens $nf(cmdio)] vdd vdd 0
col tailcm [odds $nf(tailcm)] tail tail
col cmdio [odds $nf(cmdio)] tail ncm
set yb [expr {$y(pswitch) + 1.22}]
rect m1 [colx tailcm $nf(tailcm)] [expr {$yb - 0.08}] [colx cmdio 0] [expr {$yb + 0.08}]
set xn [expr {([colx tailcm $nf(tailcm)] + [colx cmdio 0])/2.0}]
cut 1 $xn $yb
vwire m2 $xn $yb $t(tail)
cut 2 $xn $t(tail)
link tail ncm $xn
vwire m4 $x_tailcm $t(pmos) $t(tail)
cut 3 $x_tailcm $t(pmos)
cut 3 $x_tailcm $t(tail)
link tail tail $x_tailcm

# switches, even columns to one side of the switch and odd columns to the other
set even [evens $nf(switch)]
set odd [odds $nf(switch)]
foreach {name a b g end} {soutpp sap outp ph1b left srefpp sap vcmo ph2b left srefnp san vcmo ph2b right soutnp san outn ph1b right} {
    col $name $even [string range $a 0 1] $a
    col $name $odd [expr {$b eq "vcmo" ? "vcmo" : "out"}] $b
    gate $name top $end $g $g
}
foreach {name a b g end} {soutpn sap outp ph1 left srefpn sap vcmo ph2 left sctlp sbp vctl ph1 left snomp sbp vcmn ph2 left
                          snomn sbn vcmn ph2 right sctln sbn vctl ph1 right srefnn san vcmo ph2 right soutnn san outn ph1 right} {
    col $name $even [string range $a 0 1] $a
    col $name $odd [expr {[string match out* $b] ? "out" : $b}] $b
    gate $name bottom $end $g $g
}

# cmfb control, sources up to a vss strap over the substrate tap, which a metal4 trunk joins to the lower one
col cmctl [odds $nf(cmctl)] tail ncm
col cmctl [evens $nf(cmctl)] vss_top vss 0
gate cmctl bottom left vctl vctl
set x_toptap [expr {$x_psw - 3.0}]
tap p -$x_toptap [expr {$t(vss_top) - 0.15}] $x_toptap [expr {$t(vss_top) + 0.15}]
rect m2 [expr {-$x_vss - 0.3}] [expr {$t(vss_top) - 0.5}] $x_toptap [expr {$t(vss_top) + 0.5}]
for {set x [expr {-$x_toptap + 2}]} {$x <= $x_toptap - 2} {set x [expr {$x + 4}]} {cut 1 $x $t(vss_top)}
stack -$x_vss $t(vss) 2 4
stack -$x_vss $t(vss_top) 2 4
vwire m4 -$x_vss $t(vss) $t(vss_top) 0.5

# output tracks to the trunks
foreach s {-1 1} net {outp outn} {
    cut 3 [expr {$s*$x_out}] $t(out)
    link out $net [expr {$s*$x_out}]
}

# cmfb plates joined in groups: switched tops, all sense tops, and each group of bottoms
set q $units_cm
foreach {i0 i1} [list 0 [expr {$q - 1}] $q [expr {3*$q - 1}] [expr {3*$q}] [expr {4*$q - 1}]] {
    for {set i $i0} {$i < $i1} {incr i} {
        set xg [expr {[capx $i] + 4.4}]
        rect m6 [expr {$xg - 1.1}] [expr {$y(caps) - 3.3}] [expr {$xg + 1.1}] [expr {$y(caps) + 3.3}]
    }
}
foreach {i0 i1} [list 0 [expr {$q - 1}] $q [expr {2*$q - 1}] [expr {2*$q}] [expr {3*$q - 1}] [expr {3*$q}] [expr {4*$q - 1}]] {
    rect m5 [expr {[capx $i0] - 4.1}] [expr {$y(caps) - 4.1}] [expr {[capx $i1] + 4.1}] [expr {$y(caps) + 4.1}]
}

# cmfb plates down to the tracks on metal4, bottoms through metal5 tabs, tops through TopMetal1 tabs
set ytab [expr {$y(caps) - 4.1}]
set x_sa [expr {[capx [expr {$q - 1}]] - 1.5}]
set x_sb [expr {[capx [expr {$q - 1}]] + 1.5}]
set x_oc [expr {[capx $q] - 1.5}]
set x_vctl [expr {[capx [expr {2*$q - 1}]] + 1.5}]
foreach {x track net} [list $x_sa sa sap $x_oc out outp [expr {-$x_oc}] out outn [expr {-$x_sa}] sa san] {
    rect m5 [expr {$x - 0.3}] [expr {$ytab - 1.3}] [expr {$x + 0.3}] $ytab
    cut 4 $x [expr {$ytab - 1.0}]
    vwire m4 $x [expr {$ytab - 1.0}] $t($track)
    cut 3 $x $t($track)
    link $track $net $x
}
foreach {x track net} [list $x_sb sb sbp $x_vctl vctl vctl [expr {-$x_sb}] sb sbn] {
    rect m6 [expr {$x - 0.82}] [expr {$t(vss_top) - 0.4}] [expr {$x + 0.82}] [expr {$y(caps) - 3.2}]
    stack $x [expr {$t(vss_top) + 0.3}] 4 6
    vwire m4 $x [expr {$t(vss_top) + 0.3}] $t($track)
    cut 3 $x $t($track)
    link $track $net $x
}

# the shared tracks reach across the middle
foreach net {vcmo ph1b ph2b ph1 ph2 vctl vcmn} {
    set xs $reach($net,$net)
    set r [tcl::mathfunc::max {*}[lmap x $xs {expr {abs($x)}}]]
    link $net $net -$r
    link $net $net $r
}
# references and phases out to the right edge, with vdd beside them
set x_edge [expr {$x_vss + 0.25}]
foreach net {vcmo ph1b ph2b ph1 ph2 vcmn} {link $net $net [expr {$x_edge - 0.3}]}
rect m2 [expr {$x_pwell - 0.5}] [expr {$t(vdd) - 0.7}] $x_edge [expr {$t(vdd) + 0.7}]
tracks

# ports in the order of the schematic
name inp m4 -$x_pin [expr {$y_edge + 0.3}] 1
name inn m4 $x_pin [expr {$y_edge + 0.3}] 1
name outp m4 -$x_out $y(pair) 1
name outn m4 $x_out $y(pair) 1
name vbp m1 [expr {([colx srcp $nf(src)] + [colx tail 0])/2.0}] [expr {$y(pmos) - 1.22}] 1
name vbn m1 0 $yg 1
name vcmn m3 [expr {$x_edge - 0.3}] $t(vcmn) 1
name vcmo m3 [expr {$x_edge - 0.3}] $t(vcmo) 1
name ph1 m3 [expr {$x_edge - 0.3}] $t(ph1) 1
name ph1b m3 [expr {$x_edge - 0.3}] $t(ph1b) 1
name ph2 m3 [expr {$x_edge - 0.3}] $t(ph2) 1
name ph2b m3 [expr {$x_edge - 0.3}] $t(ph2b) 1
name vdd m2 [expr {$x_edge - 0.3}] $t(vdd) 1
name vss m2 [expr {-$x_edge + 0.3}] $t(vss) 1

# inner nets under their schematic names, for the benches' probes, on a track between two of its vias
proc between {track net} {
    global reach
    set xs [lsort -real -unique $reach($track,$net)]
    expr {([lindex $xs 0] + [lindex $xs 1])/2.0}
}
name tail m3 0 $t(pmos)
name d1p m3 0 $t(d1p)
name d1n m3 0 $t(d1n)
name ncm m3 [between tail ncm] $t(tail)
name vctl m3 [between vctl vctl] $t(vctl)
name czp m4 -$x_in 12.5
name czn m4 $x_in 12.5
foreach {track net} {sa sap sa san sb sbp sb sbn} {name $net m3 [between $track $net] $t($track)}

property FIXED_BBOX {}
property generator "layout/$cell.tcl through layout/ota.tcl with the kit's sg13g2 device generators"
save $here/$cell

# magic leaves the rppd implant block (EXTBlock) out of its gds and drops mask-hint values on save,
# so the hint over the resistors is written into the saved file, in its 5 nm units
set hint "string MASKHINTS_EXTBLOCK"
set x_end [expr {3.5 + $x_lane + $seg_l + 0.43 + 0.18}]
set x_start [expr {2.89 + $x_lane}]
set y_low [expr {$y(r0) - $rz_w/2.0 - 0.2}]
set y_high [expr {$y(rtop) + $rz_w/2.0 + 0.2}]
foreach v [list -$x_end $y_low -$x_start $y_high $x_start $y_low $x_end $y_high] {
    append hint " " [expr {round($v*200)}]
}
set f [open $here/$cell.mag]
set text [read $f]
close $f
regsub {(<< properties >>\n)} $text "\\1$hint\n" text
set f [open $here/$cell.mag w]
puts -nonewline $f $text
close $f
quit -noprompt
