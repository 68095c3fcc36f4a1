# the kit's make_tracks.tcl gives each layer the pitch of the other direction (0.42 um across the vertical
# metal2 and metal4, whose pitch in the kit's lef and the cells' pin pitch are 0.48 um), which took
# detailed routing from 121 to 371 cpu-seconds. These are the lef's pitches
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
