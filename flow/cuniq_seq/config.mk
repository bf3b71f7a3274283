# CUNIQ power-up sequencer on the stock OpenROAD-flow-scripts, platform sky130hd.
# Run through flow/run.py, which passes WORK_HOME, NUM_CORES and the tools' paths:
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<run folder>

CUNIQ_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CUNIQ_ROOT     := $(abspath $(CUNIQ_FLOW_DIR)/../..)

export DESIGN_NAME     = cuniq_seq
export DESIGN_NICKNAME = cuniq_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(CUNIQ_ROOT)/rtl/cuniq_seq.sv
export SDC_FILE      = $(CUNIQ_FLOW_DIR)/constraint.sdc
# SystemVerilog (int unsigned parameters, size casts): Yosys' built-in slang front end
export SYNTH_HDL_FRONTEND = slang
# ABC's target in ps. Left unset, the flow takes the SDC's clk_period as it stands (20, in ns)
# and ABC maps for 20 ps.
export ABC_CLOCK_PERIOD_IN_PS = 20000

# The flow erases SDC_FILE after synthesis; the post-CTS hook sources the SDC again under
# this name, so that the port budgets move onto the built tree.
export CUNIQ_SEQ_SDC = $(SDC_FILE)

# Timing corners at the receiver's rail ends, 1.3 to 1.65 V. Slow: ss, 1.28 V, -40 C, the
# kit's only ss view at or below 1.3 V (cold is the slow end at this low rail). Fast: ff,
# 1.65 V, 100 C, not -40 C: at 1.65 V the hot view is the faster one (386 of the 414 cells'
# first delay entries are shorter, 5.6% on average), and 100 C lies nearer the project's
# 70 C ff corner. Synthesis keeps the platform's LIB_FILES (tt, 1.8 V), which its
# config.mk sets after this file.
CUNIQ_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CUNIQ_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(CUNIQ_HD_LIB)/sky130_fd_sc_hd__ff_100C_1v65.lib

# About 10 registers and 30 cells: a fixed 60 um x 60 um die. The core, about 5 um in from
# its edge on the site grid (0.46 um sites, 2.72 um rows), leaves room for the hold buffers,
# and the met4/met5 grid (27 um pitch) crosses it twice.
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.06 5.44 54.74 54.4

# Left to itself, buffer_ports picks the delay cell clkdlybuf4s50_1 for every port (4.4 ns at
# the slow corner, on RST_N and READY too): the ports get plain buffers of drive 2.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Hold is repaired to 0.1 ns beyond zero, at both corners, against the derated delays.
export HOLD_SLACK_MARGIN = 0.1
# The flow's own post-CTS repair would run with the pre-tree port budgets; post_cts.tcl
# sources the SDC again on the built tree and then repairs.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CUNIQ_FLOW_DIR)/post_cts.tcl

# conb_1 beside some cells breaks npc.2 in the kit's DRC: pad it before every legalisation
export PRE_DETAIL_PLACE_TCL = $(CUNIQ_FLOW_DIR)/pad_conb.tcl
export PRE_CTS_TCL          = $(CUNIQ_FLOW_DIR)/pad_conb.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CUNIQ_FLOW_DIR)/pad_conb.tcl

# each corner's worst setup and hold slack after routing, for flow/run.py
export POST_FINAL_REPORT_TCL = $(CUNIQ_FLOW_DIR)/corners.tcl
