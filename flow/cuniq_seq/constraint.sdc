# CUNIQ power-up sequencer (rtl/cuniq_seq.sv): constraints for the stock OpenROAD flow on
# sky130hd and for any STA of its layout. Units are the Liberty's: ns and pF.
#
# Port budgets count from the mean clock arrival at the registers (signoff's sdc.tcl): plain
# '-clock CLK' before the tree, '-clock CLK -reference_pin <register clock pin>' once
# ::clock_tree_built is set. The flow sources this file again after clock tree synthesis
# (flow/cuniq_seq/post_cts.tcl) for that reason.

# The benches run CLK from the 24 MHz reference (41.7 ns); it is timed at 50 MHz, so every
# path keeps at least 21 ns of margin at the real rate.
set clk_period 20.0
create_clock -name CLK -period $clk_period [get_ports CLK]
# the reference's jitter and the tree's unmodelled spread: 0.25 ns for setup, 0.05 ns for hold
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# on-chip variation: 5% on every cell and net delay, early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# every input, the clock too, is driven by a kit buffer of drive 4; each output drives the
# input of a kit cell (the receiver's reset buffer, READY's consumer) and its wire, 10 fF
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]
set async_inputs [get_ports {RST_N EN}]

# EN and RST_N come from outside the CLK domain at any time. They get a budget against CLK
# all the same (4 ns late, 0.1 ns early), so that every port has one clock.
set_input_delay {*}$outside -max 4.0 $async_inputs
set_input_delay {*}$outside -min 0.1 $async_inputs

# DIV_RST and READY: 4 ns of the cycle for the wire and the receiving cell, none early
set_output_delay {*}$outside -max 4.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# EN and RST_N are asynchronous: from them to the registers, what holds is a bound on the wire
# from the pin, not a relation to one edge of CLK. EN reaches its synchroniser's first
# register, RST_N the asynchronous clears of both synchronisers, whose release the reset
# synchroniser takes onto CLK (recovery). The bound, 10 ns, includes the 4 ns input budget
# and the reference pin's clock arrival, which OpenSTA keeps in despite -ignore_clock_latency
# (1.3 ns at the slow corner), and the register's setup or recovery time: about 3 ns are left
# at the slow corner for the input buffer and its wires.
set sync_pins [concat [all_registers -data_pins] [all_registers -async_pins]]
set_max_delay -ignore_clock_latency 10.0 -from $async_inputs -to $sync_pins
# No hold or removal check relates an asynchronous edge to a register's clock: the
# synchronisers take the metastability that such a check would forbid.
set_false_path -hold -from $async_inputs -to $sync_pins
# EN also reaches READY = ready_q & EN through one gate. That path keeps its setup and hold
# checks under the port budgets above: READY must fall within the 12 ns that the two 4 ns
# budgets leave of the period, and no sooner than the receiving side's hold allows.
