export DESIGN_NAME = cumlo_search
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = rtl/cumlo_search.sv
export SDC_FILE = flow/cumlo_search/constraint.sdc

export CORE_UTILIZATION = 30

include flow/common.mk
