# caps1: Cs1 and Ci1 of both sides, 24 cap_cmim units in a common centroid, drawn by layout/caps.tcl
set cell caps1

# unit pitch: 19.4 um metal5 plates around 18.2 um MIM plates, a 3.8 um gap for two tracks between columns,
# 0.6 um between rows
set plate 18.2
set half 9.7
set top_half 8.9
set pitch_x 23.2
set pitch_y 20.0
set columns 8
set rows 3

# top and bottom plate of each kind of unit: a cs1 and c ci1 of the p side, b and d of the n side
set nets {a {tp bp} c {gp op} b {tn bn} d {gn on}}

# units of each column from row 0 up, each with the side its bottom plate leaves by
# columns p n n p n p p n put both sides' centroids at the array's centre, and the right half mirrors the
# left half with p and n exchanged
set array {
    {c< a> c<}
    {d< b> d<}
    {d< b> d<}
    {c< a> c<}
    {d> b< d>}
    {c> a< c>}
    {c> a< c>}
    {d> b< d>}
}

# bottom-plate tracks left and right of each column
set tracks {{op bp} {on bn} {on bn} {op bp} {bn on} {bp op} {bp op} {bn on}}

# bottom-plate buses from the frame down, with a vss lane between the p and n sides
set bottom_buses {bp op vss on bn}

# top-plate straps' offsets from the column's centre: the summing node's left, the other net's right
set straps {-7.4 5.4}

# ports in the order of the schematic, vss last
set ports {bp tp gp op bn tn gn on}

source [file join [file dirname [file normalize [info script]]] caps.tcl]
