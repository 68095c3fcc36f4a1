# common-centroid array of 24 cap_cmim units in a ring of dummy units on vss
# top plates leave north on TopMetal2 over their own column and bottom plates south on Metal5 in the
# column gaps, so the two wirings never run over one another
load caps1

proc rect {layer x0 y0 x1 y1} {
    box values [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc pin {name layer x y index} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    select area label
    port make $index
}

# unit pitch: 19.4 um metal5 plates, a 3.8 um gap for two tracks between columns, 0.6 um between rows
proc X {c} { expr {($c + 1) * 23.2} }
proc Y {r} { expr {($r + 1) * 20.0} }

# top and bottom plate of each kind of unit, a and b of Cs1, c and d of Ci1
set nets {a {tp bp} b {tn bn} c {gp op} d {gn on}}

# units from row 0 up, each with the side its bottom plate leaves by
# the right half mirrors the left half with p and n exchanged
set array {
    {c< d< a< b> c> d>}
    {d> c> b> a< d< c<}
    {c< d< a< b> c> d>}
    {d> c> b> a< d< c<}
}

# bottom-plate tracks left and right of each column
set tracks {{op on} {on op} {bp bn} {bp bn} {on op} {op on}}

# one unit from the kit's generator, copied to every site
box values 0 0 0 0
sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] {w 18.2 l 18.2 doports 0}]
property FIXED_BBOX {}
for {set r -1} {$r <= 4} {incr r} {
    for {set c -1} {$c <= 6} {incr c} {
        if {$r == -1 && $c == -1} continue
        box values -9.7um -9.7um 9.7um 9.7um
        select area
        copy to [format %.3fum [expr {[X $c] - 9.7}]] [format %.3fum [expr {[Y $r] - 9.7}]]
    }
}
select clear

# vss frame of metal5 and TopMetal1 joined by TopVia1, touching every dummy
set left [expr {[X -1] - 9.7}]
set right [expr {[X 6] + 9.7}]
set bottom [expr {[Y -1] - 9.7}]
set top [expr {[Y 4] + 9.7}]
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
for {set c -1} {$c <= 6} {incr c} {
    rect metal6 [expr {[X $c] - 8.9}] $bottom [expr {[X $c] + 8.9}] [expr {[Y -1] - 8.9}]
    rect metal6 [expr {[X $c] - 8.9}] [expr {[Y 4] + 8.9}] [expr {[X $c] + 8.9}] $top
}
for {set r -1} {$r <= 4} {incr r} {
    rect metal6 $left [expr {[Y $r] - 8.9}] [expr {[X -1] - 8.9}] [expr {[Y $r] + 8.9}]
    rect metal6 [expr {[X 6] + 8.9}] [expr {[Y $r] - 8.9}] $right [expr {[Y $r] + 8.9}]
}
rect metal6 $left $bottom [expr {[X -1] - 8.9}] [expr {[Y -1] - 8.9}]
rect metal6 [expr {[X 6] + 8.9}] $bottom $right [expr {[Y -1] - 8.9}]
rect metal6 $left [expr {[Y 4] + 8.9}] [expr {[X -1] - 8.9}] $top
rect metal6 [expr {[X 6] + 8.9}] [expr {[Y 4] + 8.9}] $right $top

# buses: bottom plates on metal5 below the frame, top plates on TopMetal1 above it
set bus_left [expr {[X 0] - 12.3}]
set bus_right [expr {[X 5] + 12.3}]
set index 0
foreach net {bp op on bn} {
    set y($net) [expr {$bottom - 6 - 3 * $index}]
    rect metal5 $bus_left [expr {$y($net) - 2}] $bus_right $y($net)
    incr index
}
set index 0
foreach net {tp gp gn tn} {
    set y($net) [expr {$top + 5 + 5 * $index}]
    rect metal6 $bus_left $y($net) $bus_right [expr {$y($net) + 3}]
    incr index
}

# vss beyond the outer buses, so that p and n buses both have vss on one side
set shield [expr {$bottom - 20}]
rect metal5 [expr {$left - 3}] [expr {$shield - 2}] [expr {$right + 3}] $shield
rect metal5 [expr {$left - 3}] $shield $left $bottom
rect metal5 $right $shield [expr {$right + 3}] $bottom
set shield [expr {$top + 25}]
rect metal6 [expr {$left - 3}] $shield [expr {$right + 3}] [expr {$shield + 3}]
rect metal6 [expr {$left - 3}] $top $left $shield
rect metal6 $right $top [expr {$right + 3}] $shield

for {set c 0} {$c <= 5} {incr c} {
    set x [X $c]

    # bottom plates: the track down to a via4 beside the bottom dummy, then metal4 under the frame
    # to its bus, and a tab from each unit to the track on its side
    foreach net [lindex $tracks $c] x0 [list [expr {$x - 11.3}] [expr {$x + 10.3}]] {
        set x1 [expr {$x0 + 1.0}]
        rect metal5 $x0 [expr {[Y -1] - 9.1}] $x1 [expr {[Y 3] + 9.7}]
        rect via4 $x0 [expr {[Y -1] - 9.1}] $x1 [expr {[Y -1] - 8.1}]
        rect metal4 $x0 [expr {$y($net) - 1.5}] $x1 [expr {[Y -1] - 8.1}]
        rect via4 $x0 [expr {$y($net) - 1.5}] $x1 [expr {$y($net) - 0.5}]
    }
    set column {}
    for {set r 0} {$r <= 3} {incr r} {
        set unit [lindex $array $r $c]
        lappend column [string index $unit 0]
        if {[string index $unit 1] eq "<"} {
            rect metal5 [expr {$x - 11.3}] [expr {[Y $r] - 9.7}] [expr {$x - 9.7}] [expr {[Y $r] + 9.7}]
        } else {
            rect metal5 [expr {$x + 9.7}] [expr {[Y $r] - 9.7}] [expr {$x + 11.3}] [expr {[Y $r] + 9.7}]
        }
    }

    # top plates: a TopMetal2 strap for each side over the column, TopVia2 to its own units and bus
    foreach kind [lsort -unique $column] {
        set net [lindex [dict get $nets $kind] 0]
        set x0 [expr {[string index $net 1] eq "n" ? $x + 5.4 : $x - 7.4}]
        set x1 [expr {$x0 + 2.0}]
        rect metal7 $x0 [expr {[Y 0] - 8.9}] $x1 [expr {$y($net) + 3}]
        foreach here $column r {0 1 2 3} {
            if {$here eq $kind} {
                rect via6 $x0 [expr {[Y $r] - 7.9}] $x1 [expr {[Y $r] + 7.9}]
            }
        }
        rect via6 $x0 $y($net) $x1 [expr {$y($net) + 3}]
    }
}

# ports in the order of the schematic
set index 1
foreach net {bp tp gp op bn tn gn on} {
    if {[string index $net 0] in {t g}} {
        pin $net metal6 [expr {$bus_left + 1}] [expr {$y($net) + 1.5}] $index
    } else {
        pin $net metal5 [expr {$bus_left + 1}] [expr {$y($net) - 1}] $index
    }
    incr index
}
pin vss metal5 [expr {$left - 2.5}] [expr {$bottom - 2.5}] 9

property generator "layout/caps1.tcl with sg13g2::cap_cmim_draw"
select top cell
save [file join [file dirname [info script]] caps1]
quit -noprompt
