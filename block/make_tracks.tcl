# Routing tracks at the tech LEF's pitches: 0.48 um across the vertical layers and 0.42 um across the
# horizontal ones. The platform's make_tracks.tcl swaps them (0.42 um for Metal2 and Metal4), so the
# Metal2 tracks drift against the 0.48 um site grid and a cell's pin lands on a track at some
# placements only; psc4_x1 then had no valid pin access pattern in some rows (DRT-0087).
make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
