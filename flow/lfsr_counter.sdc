# Counter constraints: 20 MHz on CLKL, 5 % derate. Times in ns, loads in pF.
# The flow reads this file at synthesis and again after the clock tree (post_cts.tcl).

set clk_period 50.0
create_clock -name CLKL -period $clk_period [get_ports CLKL]

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# CLOCK GATE
# The latch is open while CLKL is high and the gate passes enable while CLKL is low, so enable may
# change only once CLKL has risen, at the edge that opens the latch. OpenSTA holds the gate's check
# to the rising edge one cycle before that one; the multicycle moves it onto the opening edge.
set_multicycle_path -hold -1 -from [all_registers -level_sensitive]

# DRIVERS AND LOADS
# Every input is driven as by a buf_2: CLKL and DECL from the level shifter, the others from the
# array's wiring.
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# INPUTS
# DECL changes after CLKL's rising edge and is valid within 10 ns; the latch takes it until the
# falling edge.
set_input_delay -clock CLKL -max 10.0 [get_ports DECL]
set_input_delay -clock CLKL -min 0.0 [get_ports DECL]
# SHIFT and RSTN come from the array's control, at least 1 ns after CLKL's rising edge, so that
# RSTN's release clears the removal check of the SDOUT flop.
set_input_delay -clock CLKL -max 10.0 [get_ports {SHIFT RSTN}]
set_input_delay -clock CLKL -min 1.0 [get_ports {SHIFT RSTN}]
# SDIN is the neighbour's SDOUT, launched on its CLKL's rising edge, which leads or lags this one
# by up to 20 ns; its tree, flop and wire add up to 2 ns.
set_input_delay -clock CLKL -max 22.0 [get_ports SDIN]
set_input_delay -clock CLKL -min -20.0 [get_ports SDIN]

# OUTPUTS
# The neighbour samples SDOUT on its CLKL's falling edge, up to 20 ns early or late; its input path
# and setup take up to 2 ns.
set_output_delay -clock CLKL -clock_fall -max 22.0 [get_ports SDOUT]
set_output_delay -clock CLKL -clock_fall -min -20.0 [get_ports SDOUT]
# STATE is read after the frame's last count, many cycles later; it is given the half cycle up to
# the next rising edge.
set_output_delay -clock CLKL -max 0.0 [get_ports STATE*]
set_output_delay -clock CLKL -min 0.0 [get_ports STATE*]
