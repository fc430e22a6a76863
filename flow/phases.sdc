# ------------------------------------------------------------------------------
# phases.sdc   clock, derate and port constraints of the phase logic
# ------------------------------------------------------------------------------

current_design phases

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

create_clock -name clk_g -period 1000 [get_ports clk_g]
set_clock_uncertainty 0.1 [get_clocks clk_g]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [all_inputs]
set_load 0.03 [get_ports fast]
set_load 0.01 [get_ports {sel1 sel2 sel3 sel4}]

# ------------------------------------------------------------------------------
# Asynchronous and static inputs
# ------------------------------------------------------------------------------

# en and ready clear the release flip-flop at any moment and the test pins
# are static, so none is timed against clk_g. A path delay bounds each of
# their paths instead.
set_max_delay 50 -from [get_ports {en ready test_en test_sel0 test_sel1}]

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------

# fast must settle within the cycle in which it changes
set_output_delay 0 -clock clk_g [get_ports fast]
set_max_delay 50 -to [get_ports {sel1 sel2 sel3 sel4}]
