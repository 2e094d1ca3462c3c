# Every routing layer on the site's 0.48 um and the row's 0.42 um (3.78 / 9), so each cell sees
# the same tracks in every row and pin access is worked out once a cell
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
