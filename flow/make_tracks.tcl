# Routing tracks for harx_ctrl on ihp-sg13g2 (MAKE_TRACKS of flow/config.mk). The platform's own
# file swaps the pitches (Metal2 and Metal4 at 0.42, Metal1, 3 and 5 at 0.48 in both directions)
# against the LEF's 0.48 vertical and 0.42 horizontal; these follow the cells' grid: x pitch 0.48,
# y pitch 0.42 on Metal1 to Metal5, offsets 0. TopMetal1 and TopMetal2 as the platform has them.
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
