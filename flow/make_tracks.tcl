# routing tracks on the cell grid

# Put Metal1 to Metal5 on the site pitch in x and the row grid in y. The
# platform's own tracks miss the cell pins, which slows detailed routing.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
    make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# take the top metals from the technology LEF
make_tracks TopMetal1
make_tracks TopMetal2
