# rows stop one halo short of each macro, where its macro grid in block/pdn.tcl ends
lassign $::env(MACRO_PLACE_HALO) halo_x halo_y
cut_rows -halo_width_x $halo_x -halo_width_y $halo_y
