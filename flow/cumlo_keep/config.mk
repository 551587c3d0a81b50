export DESIGN_NAME = cumlo_keep
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = rtl/cumlo_keep.sv
export SDC_FILE = flow/cumlo_keep/constraint.sdc

# the platform's power straps need a core about 56 um wide
export CORE_UTILIZATION = 20

include flow/common.mk
