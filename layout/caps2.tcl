# caps2: c1, a2 and Ci2 of both sides, 12 cap_cmim units in a common centroid, drawn by layout/caps.tcl
set cell caps2

# unit pitch: 14.05 um metal5 plates around 12.85 um MIM plates, a 3.8 um gap for two tracks between columns,
# 0.6 um between rows
set plate 12.85
set half 7.025
set top_half 6.225
set pitch_x 17.85
set pitch_y 14.65
set columns 4
set rows 3

# top and bottom plate of each kind of unit: a c1, e a2 and c ci2 of the p side, b, f and d of the n side
set nets {a {tp ap} e {tp dp} c {gp op} b {tn an} f {tn dn} d {gn on}}

# units of each column from row 0 up, each with the side its bottom plate leaves by
# p columns outside and n columns inside put both sides' centroids at the array's centre
set array {
    {c< a> c<}
    {d> b< d>}
    {d< f> d<}
    {c> e< c>}
}

# bottom-plate tracks left and right of each column
set tracks {{op ap} {an on} {on dn} {dp op}}

# bottom-plate buses from the frame down, with a vss lane between the p and n sides
set bottom_buses {ap dp op vss on dn an}

# top-plate straps' offsets from the column's centre: the summing node's left, the other net's right
set straps {-4.8 2.8}

# ports in the order of the schematic, vss last
set ports {ap dp tp gp op an dn tn gn on}

source [file join [file dirname [file normalize [info script]]] caps.tcl]
