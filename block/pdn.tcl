source $::env(PLATFORM_DIR)/pdn.tcl

# metal5 stripes from the macro's Metal4 supplies to the platform's TopMetal1 stripe over it
define_pdn_grid -name psc12_array -macro -cells psc12_array -grid_over_boundary \
  -halo $::env(MACRO_PLACE_HALO) -voltage_domains {CORE}
add_pdn_stripe -grid psc12_array -layer Metal5 -width 1.2 -spacing 0.4 -pitch 7.4 -offset 1.5
add_pdn_connect -grid psc12_array -layers {Metal4 Metal5}
add_pdn_connect -grid psc12_array -layers {Metal5 TopMetal1}
pdngen

# The other supply reaches the platform's TopMetal2 stripe through vias stacked on the Metal4
# supplies. A macro grid whose vias pass through TopMetal1 blocks TopMetal1 over its macro for
# every grid built in the same pdngen run, which cuts the platform's stripe there, so the stacks
# are left to the flow's own pdngen after this script, once the platform grid is in the database.
pdngen -reset
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name psc12_array_stack -macro -cells psc12_array -grid_over_boundary \
  -halo $::env(MACRO_PLACE_HALO) -voltage_domains {CORE}
add_pdn_connect -grid psc12_array_stack -layers {Metal4 TopMetal2}
