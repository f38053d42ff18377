# Routing tracks of the ucslice template: 0.48 in x on the vertical layers,
# with Metal2 and Metal4 on the cells' pin tracks (offset 0.24), and 0.42 in y
# on the horizontal layers, on the cells' Metal1 tracks.
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
