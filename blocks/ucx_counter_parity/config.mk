# OpenROAD-flow-scripts design config of ucx_counter_parity, read by the flow's
# Makefile through flow/build_block (make block), which passes the library's
# views from the spec: UCRUX_ROOT (this repository), UCRUX_LEFS, UCRUX_GDS,
# UCRUX_TYP_LIBS, UCRUX_SLOW_LIBS, UCRUX_FAST_LIBS, UCRUX_SLICE_SITE,
# UCRUX_CORNERS and UCRUX_PDN_HOOK.
export DESIGN_NAME     = ucx_counter_parity
export DESIGN_NICKNAME = ucx_counter_parity
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(UCRUX_ROOT)/blocks/ucx_counter_parity/ucx_counter_parity.v
export SDC_FILE      = $(UCRUX_ROOT)/blocks/ucx_counter_parity/constraint.sdc

# The library's views, through the platform's own variables.
export ADDITIONAL_LEFS      = $(UCRUX_LEFS)
export ADDITIONAL_GDS       = $(UCRUX_GDS)
export ADDITIONAL_TYP_LIBS  = $(UCRUX_TYP_LIBS)
export ADDITIONAL_SLOW_LIBS = $(UCRUX_SLOW_LIBS)
export ADDITIONAL_FAST_LIBS = $(UCRUX_FAST_LIBS)
export ADDITIONAL_SITES     = $(UCRUX_SLICE_SITE)
export CORNERS              = $(UCRUX_CORNERS)
export UCRUX_SLICE_SITE
export PRE_DETAIL_ROUTE_TCL = $(UCRUX_PDN_HOOK)

# Floor plan: room for the slices among the kit cells (placement and routing
# passed at these on the first build; the report gives the utilisation reached).
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
