# jewdac_ctrl: timing constraints for the controller's OpenROAD flow on sky130hd (ORFS).
# Units are the Liberty's: ns and pF. Only ports and library cells are named here, never a
# module's pin, because the layout is timed flat.

# 10 MHz: the DAC's mode changes (range, trim, power-up) settle in about 10 to 35 us and a code
# step in about 2 us, so the controller only counts cycles between them; 100 ns per cycle keeps
# the wait counters short and leaves the slow corner's paths far inside the period.
set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]

# Margin for the tree's skew and the source's jitter: 0.25 ns on setup, 0.05 ns on hold.
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Inputs: the write port (wr_en, wr_addr, wr_data) and start come from the host's logic on the
# same clock; they arrive at most 20 % of the period after the edge and hold at least 2 % of it.
# rst_n is asynchronous by design (the RTL's two-flop synchroniser times its release), and so is
# ready, the DAC's bias-ready (two flops synchronise it); both keep the same bounds, so that their
# paths to the first flop stay short, rather than false paths.
# Each input is driven as by a buf_4 of the host's logic.
set io_max_pct 0.20
set io_min_pct 0.02
set data_inputs [all_inputs -no_clocks]
set_input_delay -clock clk -max [expr {$clk_period * $io_max_pct}] $data_inputs
set_input_delay -clock clk -min [expr {$clk_period * $io_min_pct}] $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $data_inputs

# Outputs: d, t, rng and pd drive the DAC's decoder, drivers, trim switches and bias; the status
# outputs go back to the host's logic. Each has 20 % of the period for the wire and the receiving
# gate.
set_output_delay -clock clk -max [expr {$clk_period * $io_max_pct}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# About 10 fF on each output: the input gates of the DAC's transistor-level decoder and drivers
# (or of the host's logic) and the wire to them.
set_load 0.010 [all_outputs]
