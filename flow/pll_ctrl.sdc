# pll_ctrl constraints, in ps and fF as the asap7 libraries
current_design pll_ctrl

# clocks
# div4 is 1 GHz in lock. The band search at ff first tries code 16, which runs at 6.3 GHz at mid, and
# the divider is verified up to 8 GHz at ff, so we time div4 at 8 GHz / 4. ORFS gives ABC the first
# period of this file, so div4 comes first.
create_clock -name div4 -period 500 [get_ports div4]
create_clock -name clk_ref -period 4000 [get_ports clk_ref]
set div4_period [get_property [get_clocks div4] period]
set ref_period [get_property [get_clocks clk_ref] period]

# derate on cells and nets, at both corners
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ports
set inputs [get_ports {phase_ok bus_en bus_we bus_addr[*] bus_wdata[*]}]
set outputs [all_outputs]
set port_budget [expr {0.5 * $ref_period}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 $outputs
set_input_delay -clock clk_ref -max $port_budget $inputs
set_input_delay -clock clk_ref -min 50 $inputs
set_output_delay -clock clk_ref -max $port_budget $outputs
set_output_delay -clock clk_ref -min 0 $outputs

# Crossings keep a datapath bound and lose their hold check. The counter's gate and direction and the
# watchdog's marker enter div4 through two-flop synchronizers, and the counter's clear releases only
# while the gate is low, so one fastest div4 period is enough for them.
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div4] $div4_period
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div4]

# The count bus (gain counts and the signed loop-gain count alike) is captured in clk_ref after it has
# been still for several div4 cycles, so it is a handover of a still value and not a false path. The
# watchdog's fault toggle enters a two-flop synchronizer, ref_lost enters a reset synchronizer, and the
# status read of loss samples ref_lost as it is. A quarter reference period keeps them well inside the
# count's still time. OpenSTA here has no -datapath_only, and -ignore_clock_latency gives the same bound.
set return_bound [expr {0.25 * $ref_period}]
set_max_delay -ignore_clock_latency -from [get_clocks div4] -to [get_clocks clk_ref] $return_bound
set_false_path -hold -from [get_clocks div4] -to [get_clocks clk_ref]

# ref_lost also reaches the loss port directly. OpenSTA takes the port's output delay off a bound to a
# port, so we add it back.
set_max_delay -ignore_clock_latency -from [get_clocks div4] -to [get_ports loss] \
    [expr {$port_budget + $return_bound}]

# rst_n is asynchronous and enters only reset synchronizers and their asynchronous pins
set_max_delay -ignore_clock_latency -from [get_ports rst_n] $return_bound
set_false_path -hold -from [get_ports rst_n]
