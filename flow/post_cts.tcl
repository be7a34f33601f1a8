# PLACEMENT PARASITICS
estimate_parasitics -placement

# LONGEST HIGH TIME
# The therm capture on the falling edge sits behind the tree's insertion delay, so at
# 60 % high time it can take the next hit's therm and needs hold delay on therm. Delay
# cells are kept out because one of them costs the setup margin at 40 %.
set ::env(HIT_HIGH_PCT) 60
read_sdc $::env(TURNIP_SDC)
set_propagated_clock [all_clocks]
repair_timing_helper -setup
set_dont_use [get_lib_cells */sg13g2_dlygate*]
repair_timing_helper -hold
unset_dont_use [get_lib_cells */sg13g2_dlygate*]

# SHORTEST HIGH TIME
# Repaired last, because its constraints are the ones written out for routing
set ::env(HIT_HIGH_PCT) 40
read_sdc $::env(TURNIP_SDC)
set_propagated_clock [all_clocks]
repair_timing_helper

detailed_placement
check_placement -verbose
