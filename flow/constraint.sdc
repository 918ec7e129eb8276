current_design pll_controller

# CLOCKS
# ASAP7 units: ps and fF
# reference, 250 MHz
create_clock -name clk -period 4000 [get_ports clk]
# divider output at its fastest: the ring's top frequency at ff (8.75 GHz) over N = 16
create_clock -name div_out -period 1800 [get_ports div_out]
set_clock_uncertainty 20 [all_clocks]

# CROSSINGS
set gray_first [get_pins {lock_monitor.gray_meta*/D}]
set flag_first [get_pins {band_search.flag_meta*/D}]
set still_first [get_pins {still_meta*/D}]
set reference_first [get_pins {divider_counter.reference_meta*/D}]
set watch_first [get_pins {divider_counter.watch_meta*/D}]
set divider_clears [get_pins {divider_counter.*/RESETN}]
set search_ends [get_pins {divider_counter.search_flag*/D}]
set reference_set [get_pins {reference_lost*/SETN}]
# Gray counts and flags into the first stage of each two-flop synchroniser, both ways: the divider
# count, the search flag and the reference watchdog's flag into clk, the reference count and the
# watchdogs' arming into div_out. Bound each bit to one div_out period at its fastest, so that a
# sample reads one of two neighbouring codes; OpenSTA has no bus skew check, and this bound stands
# in for it
set_max_delay 1800 -ignore_clock_latency -from [get_clocks div_out] -to [concat $gray_first $flag_first $still_first]
set_max_delay 1800 -ignore_clock_latency -from [get_clocks clk] -to [concat $reference_first $watch_first]
# edges of unrelated clocks: no hold relation
set_false_path -hold -from [get_clocks div_out] -to [concat $gray_first $flag_first $still_first]
set_false_path -hold -from [get_clocks clk] -to [concat $reference_first $watch_first]
# synchronised reset and search clear into the divider counters' asynchronous clears, and the
# decision's edge count into the search flag, which changes only at a load while the clear holds
# the counter. The clear ends at the falling reference edge, 2 ns before the first divider edge
# after a reload: a quarter of a reference period keeps the release well ahead of it
set_max_delay 1000 -ignore_clock_latency -from [get_clocks clk] -to [concat $divider_clears $search_ends]
set_false_path -hold -from [get_clocks clk] -to [concat $divider_clears $search_ends]
# reference loss: set asynchronously from div_out while clk is stopped, so no clk edge bounds it;
# the set ends before the release can change D, so it has no recovery or removal relation, and
# what it clears at once (the lock monitor, locked) is asynchronous assertion
set_false_path -through $reference_set

# INPUTS
set host_inputs [get_ports {reg_write reg_address[*] reg_write_data[*]}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports {rst_n reg_write reg_address[*] reg_write_data[*]}]
# register bus from the host on the reference clock: 40% of the period outside, and at least the
# host register's clock-to-output
set_input_delay -clock clk -max 1600 $host_inputs
set_input_delay -clock clk -min 50 $host_inputs
# asynchronous assertion; the release is retimed by the two-flop reset synchroniser
set_input_delay -clock clk 0 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
# the detector's lock window, asynchronous, into two flops on the falling edge of clk: timed as an
# input with no delay outside, so that its route stays well inside half a period
set window_inputs [get_ports {lock_window lock_window_wide}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $window_inputs
set_input_delay -clock clk 0 $window_inputs
# the post-divider's held, from the ring domain, into two flops on the rising edge of clk: as the
# window, an input with no delay outside
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports held]
set_input_delay -clock clk 0 [get_ports held]

# OUTPUTS
set host_outputs [get_ports {reg_read_data[*] locked cal_fail}]
set analog_outputs [get_ports {band[*] icp[*] m[*] a[*] preset div_load post[*] bypass hold pd}]
# read by the host on the next reference edge: 40% of the period outside
set_output_delay -clock clk -max 1600 $host_outputs
set_output_delay -clock clk -min 0 $host_outputs
set_load 2 $host_outputs
# into the transistor blocks: half a period for the route and the divider's retiming of div_load
set_output_delay -clock clk -max 2000 $analog_outputs
set_output_delay -clock clk -min 0 $analog_outputs
# route into the blocks and their first gate
set_load 4 $analog_outputs
