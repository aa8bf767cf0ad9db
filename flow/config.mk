export PLATFORM = asap7
export DESIGN_NAME = gt_logic

export VERILOG_FILES = $(addprefix $(GANGTRACK_ROOT)/rtl/, \
  gt_deser.sv gt_cdr.sv gt_trim.sv gt_adapt.sv gt_prbs.sv gt_seq.sv gt_regs.sv gt_logic.sv)
export SDC_FILE = $(dir $(DESIGN_CONFIG))constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export ASAP7_USE_VT = SLVT

# synthesis at the slow corner, repair and timing at both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 50
export PLACE_DENSITY = 0.60
export HOLD_SLACK_MARGIN = 10
export NUM_CORES = 2
export SKIP_REPORT_METRICS = 1
export GPL_ROUTABILITY_DRIVEN = 0
# The global router's step has computed pin access already and stored it in the database.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access
export SYNTH_ARGS = -noabc
export ADDER_MAP_FILE =
export REMOVE_ABC_BUFFERS = 1
