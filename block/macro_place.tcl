# The platform's stripes of opposite supplies lie 37.8 um apart, wider than a psc12_array, and a
# macro grid reaches only the stripes over its own macro. Each macro is therefore placed where a
# TopMetal1 stripe of one supply crosses a TopMetal2 stripe of the other, and the core holds
# exactly four such crossings (stripes at 13.6 um and every 37.8 um from the core origin, 25.44
# 26.46). The TopMetal2 stripe lies 4.94 to 7.14 um above the macro's lower edge, between its
# Metal5 stripes, and the TopMetal1 stripe passes between the macro's two pairs of Metal4 supplies,
# at least the TopMetal1 spacing (1.64 um) from the pads of the stacked vias on them.

# VDD TopMetal1 at x 76.84, VSS TopMetal2 at y 40.06 and 115.66
place_macro -macro_name sense0 -location {65.28 34.02} -orientation R0 -exact
place_macro -macro_name sense1 -location {65.28 109.62} -orientation R0 -exact

# VSS TopMetal1 at x 39.04 and 114.64, VDD TopMetal2 at y 77.86; the macro at x 114.64 is mirrored,
# which puts its X pin on its left side, towards sense2 and the OR gate that joins the two, and keeps
# the TopMetal1 pads of the stacks on its VDD supplies 3.68 um or more from that stripe's centre
place_macro -macro_name sense2 -location {25.44 71.82} -orientation R0 -exact
place_macro -macro_name sense3 -location {100.32 71.82} -orientation MY -exact
