# ------------------------------------------------------------------------------------------------
# make_tracks.tcl: routing tracks of the ebret row template
# ------------------------------------------------------------------------------------------------
# Horizontal tracks every 0.42 um from the row edge, so that Metal1 meets the cells' own tracks
# and rails. Vertical tracks every 0.48 um from 0.24, on site centres, where the cells' Metal2
# pins stand. The core's corner must lie on a multiple of the site and the row height.
make_tracks Metal1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42
make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42
make_tracks Metal3 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42
make_tracks Metal4 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42
make_tracks Metal5 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.00 -y_pitch 0.42
