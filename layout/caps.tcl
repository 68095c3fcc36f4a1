# common-centroid capacitor array of caps1 and caps2, in a ring of dummy units on vss: the caller sets the cell,
# the unit's plate and pitch, the array of units and their nets, the bottom-plate tracks, the buses and the ports
# every column holds one side's units, so a top-plate strap over its column crosses no plate of the other side;
# top plates leave north on TopMetal2 and bottom plates south on metal5 in the column gaps
set here [file dirname [file normalize [info script]]]
file delete -force $here/$cell.mag
load $cell

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc square {layer x y h} {
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc pin {name layer x y index} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    select area label
    port make $index
}

# metal1 up to metal5 on 0.2 um cuts
proc stack {x y} {
    for {set n 1} {$n < 5} {incr n} {
        square m$n $x $y [expr {$n == 1 ? 0.15 : 0.2}]
        square m[expr {$n + 1}] $x $y 0.2
        square via$n $x $y 0.1
    }
}

# centre of the unit in column c and row r, from -1 for the dummy ring
proc X {c} { global pitch_x; expr {($c + 1) * $pitch_x} }
proc Y {r} { global pitch_y; expr {($r + 1) * $pitch_y} }

# one unit from the kit's generator, copied to every site
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $plate l $plate doports 0]]
property FIXED_BBOX {}
for {set r -1} {$r <= $rows} {incr r} {
    for {set c -1} {$c <= $columns} {incr c} {
        if {$r == -1 && $c == -1} continue
        box values -${half}um -${half}um ${half}um ${half}um
        select area
        copy to [format %.3fum [expr {[X $c] - $half}]] [format %.3fum [expr {[Y $r] - $half}]]
    }
}
select clear

# vss frame of metal5 and TopMetal1 joined by TopVia1, touching every dummy
set left [expr {[X -1] - $half}]
set right [expr {[X $columns] + $half}]
set bottom [expr {[Y -1] - $half}]
set top [expr {[Y $rows] + $half}]
foreach layer {metal5 metal6} {
    rect $layer [expr {$left - 3}] [expr {$bottom - 3}] [expr {$right + 3}] $bottom
    rect $layer [expr {$left - 3}] $top [expr {$right + 3}] [expr {$top + 3}]
    rect $layer [expr {$left - 3}] $bottom $left $top
    rect $layer $right $bottom [expr {$right + 3}] $top
}
rect via5 [expr {$left - 2}] [expr {$bottom - 2}] [expr {$right + 2}] [expr {$bottom - 1}]
rect via5 [expr {$left - 2}] [expr {$top + 1}] [expr {$right + 2}] [expr {$top + 2}]
rect via5 [expr {$left - 2}] [expr {$bottom - 1}] [expr {$left - 1}] [expr {$top + 1}]
rect via5 [expr {$right + 1}] [expr {$bottom - 1}] [expr {$right + 2}] [expr {$top + 1}]

# dummy top plates out to the frame
set inner $top_half
for {set c -1} {$c <= $columns} {incr c} {
    rect metal6 [expr {[X $c] - $inner}] $bottom [expr {[X $c] + $inner}] [expr {[Y -1] - $top_half}]
    rect metal6 [expr {[X $c] - $inner}] [expr {[Y $rows] + $top_half}] [expr {[X $c] + $inner}] $top
}
for {set r -1} {$r <= $rows} {incr r} {
    rect metal6 $left [expr {[Y $r] - $inner}] [expr {[X -1] - $top_half}] [expr {[Y $r] + $inner}]
    rect metal6 [expr {[X $columns] + $top_half}] [expr {[Y $r] - $inner}] $right [expr {[Y $r] + $inner}]
}
foreach {x0 x1} [list $left [expr {[X -1] - $top_half}] [expr {[X $columns] + $top_half}] $right] {
    rect metal6 $x0 $bottom $x1 [expr {[Y -1] - $top_half}]
    rect metal6 $x0 [expr {[Y $rows] + $top_half}] $x1 $top
}

# substrate tap ring under the frame, tied to it on the three sides that no bottom-plate track crosses
set ring_left [expr {$left - 1.65}]
set ring_right [expr {$right + 1.35}]
set ring_bottom [expr {$bottom - 1.65}]
set ring_top [expr {$top + 1.35}]
foreach {x0 y0 x1 y1} [list $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.3}] \
                            $ring_left $ring_top $ring_right [expr {$ring_top + 0.3}] \
                            $ring_left $ring_bottom [expr {$ring_left + 0.3}] [expr {$ring_top + 0.3}] \
                            $ring_right $ring_bottom [expr {$ring_right + 0.3}] [expr {$ring_top + 0.3}]] {
    rect psd [expr {$x0 - 0.07}] [expr {$y0 - 0.07}] [expr {$x1 + 0.07}] [expr {$y1 + 0.07}]
    rect m1 [expr {$x0 - 0.05}] [expr {$y0 - 0.05}] [expr {$x1 + 0.05}] [expr {$y1 + 0.05}]
    rect psc $x0 $y0 $x1 $y1
}
for {set ys [expr {$bottom + 4}]} {$ys < $top} {set ys [expr {$ys + 10}]} {
    stack [expr {$ring_left + 0.15}] $ys
    stack [expr {$ring_right + 0.15}] $ys
}
for {set xs [expr {$left + 4}]} {$xs < $right} {set xs [expr {$xs + 10}]} {
    stack $xs [expr {$ring_top + 0.15}]
}

# buses: bottom plates on metal5 below the frame, top plates on TopMetal1 above it, with a vss lane
# between the p and n buses of each group
set bus_left [expr {[X 0] - $half - 2.6}]
set bus_right [expr {[X [expr {$columns - 1}]] + $half + 2.6}]
set index 0
foreach net $bottom_buses {
    set y($net) [expr {$bottom - 6 - 3 * $index}]
    if {$net eq "vss"} {
        rect metal5 [expr {$left - 3}] [expr {$y($net) - 2}] [expr {$right + 3}] $y($net)
    } else {
        rect metal5 $bus_left [expr {$y($net) - 2}] $bus_right $y($net)
    }
    incr index
}
set index 0
foreach net {tp gp vss gn tn} {
    set y($net) [expr {$top + 5 + 5 * $index}]
    if {$net eq "vss"} {
        rect metal6 [expr {$left - 3}] $y($net) [expr {$right + 3}] [expr {$y($net) + 3}]
    } else {
        rect metal6 $bus_left $y($net) $bus_right [expr {$y($net) + 3}]
    }
    incr index
}

# vss beyond the outer buses, joined to the frame and the lanes at both ends
set shield_bottom [expr {$y([lindex $bottom_buses end]) - 5}]
rect metal5 [expr {$left - 3}] [expr {$shield_bottom - 2}] [expr {$right + 3}] $shield_bottom
rect metal5 [expr {$left - 3}] $shield_bottom $left $bottom
rect metal5 $right $shield_bottom [expr {$right + 3}] $bottom
set shield_top [expr {$y(tn) + 5}]
rect metal6 [expr {$left - 3}] $shield_top [expr {$right + 3}] [expr {$shield_top + 3}]
rect metal6 [expr {$left - 3}] $top $left $shield_top
rect metal6 $right $top [expr {$right + 3}] $shield_top

for {set c 0} {$c < $columns} {incr c} {
    set x [X $c]

    # bottom plates: the track down to a via4 beside the bottom dummy, then metal4 under the frame
    # to its bus, and a tab from each unit to the track on its side
    foreach net [lindex $tracks $c] x0 [list [expr {$x - $half - 1.6}] [expr {$x + $half + 0.6}]] {
        set x1 [expr {$x0 + 1.0}]
        rect metal5 $x0 [expr {[Y -1] - $half + 0.6}] $x1 [expr {[Y [expr {$rows - 1}]] + $half}]
        rect via4 $x0 [expr {[Y -1] - $half + 0.6}] $x1 [expr {[Y -1] - $half + 1.6}]
        rect metal4 $x0 [expr {$y($net) - 1.5}] $x1 [expr {[Y -1] - $half + 1.6}]
        rect via4 $x0 [expr {$y($net) - 1.5}] $x1 [expr {$y($net) - 0.5}]
    }
    set column {}
    for {set r 0} {$r < $rows} {incr r} {
        set unit [lindex $array $c $r]
        lappend column [string index $unit 0]
        if {[string index $unit 1] eq "<"} {
            rect metal5 [expr {$x - $half - 1.6}] [expr {[Y $r] - $half}] [expr {$x - $half}] [expr {[Y $r] + $half}]
        } else {
            rect metal5 [expr {$x + $half}] [expr {[Y $r] - $half}] [expr {$x + $half + 1.6}] [expr {[Y $r] + $half}]
        }
    }

    # top plates: a TopMetal2 strap for each net of the column, TopVia2 to its own units and bus;
    # the summing-node strap runs left of the column's centre and the other right of it
    foreach kind [lsort -unique $column] {
        set net [lindex [dict get $nets $kind] 0]
        set x0 [expr {$x + ([string index $net 0] eq "g" ? [lindex $straps 0] : [lindex $straps 1])}]
        set x1 [expr {$x0 + 2.0}]
        set first [lsearch $column $kind]
        rect metal7 $x0 [expr {[Y $first] - $top_half + 0.8}] $x1 [expr {$y($net) + 3}]
        for {set r 0} {$r < $rows} {incr r} {
            if {[lindex $column $r] eq $kind} {
                rect via6 $x0 [expr {[Y $r] - $top_half + 0.8}] $x1 [expr {[Y $r] + $top_half - 0.8}]
            }
        }
        rect via6 $x0 $y($net) $x1 [expr {$y($net) + 3}]
    }
}

# ports in the order of the schematic
set index 1
foreach net $ports {
    if {[string index $net 0] in {t g}} {
        pin $net metal6 [expr {$bus_left + 1}] [expr {$y($net) + 1.5}] $index
    } else {
        pin $net metal5 [expr {$bus_left + 1}] [expr {$y($net) - 1}] $index
    }
    incr index
}
pin vss metal5 [expr {$left - 2.5}] [expr {$bottom - 2.5}] $index

property generator "layout/$cell.tcl through layout/caps.tcl with sg13g2::cap_cmim_draw"
select top cell
save $here/$cell
quit -noprompt
